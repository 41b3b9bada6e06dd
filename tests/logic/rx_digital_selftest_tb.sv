// Functional self-check of rx_digital against known answers.
`timescale 1ns / 1ps

module rx_digital_selftest_tb;

  import rx_map_pkg::*;

  localparam int POLL_LIMIT = 4096;

  typedef enum {
    PRBS,
    CONSTANT,
    SLICERS
  } source_t;

`include "rx_digital_harness.svh"

  int failures = 0;

  task automatic check(input logic condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  task automatic expect_value(input int got, input int want, input string what);
    check(got == want, $sformatf("%s: got %0d, expected %0d", what, got, want));
  endtask

  // Demux source. In PRBS mode the slicer that the previous resolved bit does not select gets the
  // inverted bit, so only a correct select chain in the right line order recovers the stream. The
  // stretch clears the 1 just before the six zeros of PRBS7, which makes exactly seven zeros.
  source_t     source = CONSTANT;
  logic        constant_bit = 1'b0;
  real         offset[4] = '{0.0, 0.0, 0.0, 0.0};
  int          alternating = -1;
  logic [6:0]  prbs = 7'h7F;
  logic        line_previous = 1'b0;
  logic        resync = 1'b1;
  int          flips_armed = 0;
  logic        stretch_armed = 1'b0;
  logic [7:0]  cycle_bits[$];

  function automatic int threshold_code(input logic [8:0] pins);
    return pins[8] ? -int'(pins[7:0]) : int'(pins[7:0]);
  endfunction

  always @(posedge ck250) begin
    logic [15:0] next;
    logic [7:0]  line;
    logic        bit_value;
    int          plus;
    #0.3;
    next = '0;
    line = '0;
    for (int i = 0; i < 8; i++) begin
      plus = (i % 2 == 0) ? 8 + i / 2 : i / 2;
      case (source)
        PRBS: begin
          bit_value = prbs[6];
          if (stretch_armed && prbs == 7'b1000000) begin
            bit_value = 1'b0;
            stretch_armed = 1'b0;
          end
          prbs = {prbs[5:0], prbs[6] ^ prbs[5]};
          if (flips_armed > 0) begin
            bit_value = !bit_value;
            flips_armed--;
          end
          next[plus]     = resync || line_previous ? bit_value : !bit_value;
          next[plus + 4] = resync || !line_previous ? bit_value : !bit_value;
          resync = 1'b0;
          line_previous = bit_value;
          line[i] = bit_value;
        end
        CONSTANT: begin
          next[plus] = constant_bit;
          next[plus + 4] = constant_bit;
        end
        default: ;
      endcase
    end
    if (source == SLICERS) begin
      for (int k = 0; k < 4; k++)
        for (int q = 0; q < 4; q++)
          next[4 * k + q] = k == alternating ? q % 2 == 0
              : threshold_code(thr_dac[9 * k +: 9]) + offset[k] < 0.0;
    end
    cycle_bits.push_front(line);
    if (cycle_bits.size() > 16) void'(cycle_bits.pop_back());
    demux <= #(0.3) next;
  end

  // words against the line bits, at the latency found on the first word of a PRBS stretch
  int  word_latency = -1;
  int  words_checked = 0;
  int  word_errors = 0;
  int  valid_run = 0;
  int  valid_samples = 0;
  logic valid_before = 1'b0;
  always @(posedge ck250) begin
    #0.2;
    if (rst_n) valid_samples++;
    if (valid_samples > 1 && valid_before == word_valid) valid_run++;
    valid_before = word_valid;
    if (source != PRBS || cycle_bits.size() < 16) word_latency = -1;
    else if (word_valid) begin
      if (word_latency < 0) begin
        for (int k = 1; k < 12 && word_latency < 0; k++)
          if (word == {cycle_bits[k], cycle_bits[k + 1]}) word_latency = k;
      end else begin
        words_checked++;
        if (word != {cycle_bits[word_latency], cycle_bits[word_latency + 1]}) word_errors++;
      end
    end
  end

  task automatic expect_read(input logic [4:0] where, input logic [15:0] want, input string what);
    logic [15:0] got;
    bus_read(where, got);
    check(got === want, $sformatf("%s: read 0x%04h at 0x%02h, expected 0x%04h", what, got, where,
                                  want));
  endtask

  // count window; flips and a stretched zero run are armed once the window has opened
  task automatic count_window(output logic [15:0] errors, output logic [15:0] status,
                              input int flips = 0, input logic stretch = 1'b0);
    int polls;
    bus_write(CONTROL, 16'(1) << COUNT_START);
    bus_read(STATUS, status);
    check(status[6:4] == 3'b000, "count_start clears count_done, prbs_locked and clamped");
    repeat (40) @(posedge ck250);
    flips_armed   = flips;
    stretch_armed = stretch;
    polls = 0;
    do begin
      bus_read(STATUS, status);
      polls++;
    end while (!status[COUNT_DONE] && polls < POLL_LIMIT);
    check(status[COUNT_DONE], "count window ends");
    check(flips_armed == 0 && !stretch_armed, "line changes made inside the window");
    bus_read(ERRORS, errors);
  endtask

  // Calibration with a read of STATUS on every cycle. The write lands on edge T0 and the read on
  // edge T0 + n shows the state after edge T0 + n - 1, so the calibration took n - 1 cycles. The
  // alternating slicer can be stopped during the settling cycles of a given step.
  task automatic calibrate(output int cycles, output logic [15:0] status, input int last_tie = -1,
                           input logic [15:0] mode = '0);
    int reads;
    logic [15:0] first;
    bus_write(CONTROL, 16'(1) << CAL_START | mode);
    address = STATUS;
    read = 1'b1;
    reads = 0;
    do begin
      @(posedge ck250);
      #1 reads++;
      if (reads == 1) first = read_data;
      if (reads == 100) check(tap_dac == '0, "taps applied as zero during calibration");
      if (last_tie >= 0 && reads == 12 * (last_tie + 1) + 1) alternating = -1;
    end while (read_data[CAL_BUSY] && reads < POLL_LIMIT);
    read = 1'b0;
    status = read_data;
    cycles = reads - 1;
    check(first[3:0] == 4'b0001, "cal_start sets cal_busy and clears cal_done, fail, timeout");
  endtask

  task automatic expect_trims(input int want0, want1, want2, want3, input string what);
    logic [15:0] got0, got1, got2, got3;
    bus_read(TRIM0, got0);
    bus_read(TRIM0 + 5'd1, got1);
    bus_read(TRIM0 + 5'd2, got2);
    bus_read(TRIM0 + 5'd3, got3);
    expect_value(int'(signed'(got0)), want0, {what, " TRIM0"});
    expect_value(int'(signed'(got1)), want1, {what, " TRIM1"});
    expect_value(int'(signed'(got2)), want2, {what, " TRIM2"});
    expect_value(int'(signed'(got3)), want3, {what, " TRIM3"});
  endtask

  logic [15:0] value;
  logic [15:0] status;
  int          cycles;

  initial begin
    #(PERIOD * 5 + PERIOD / 4) rst_n = 1'b1;

    // reset values
    expect_read(CONTROL, 16'h0000, "reset CONTROL");
    expect_read(STATUS, 16'h0000, "reset STATUS");
    expect_read(TAP0, 16'h0000, "reset TAP0");
    expect_read(TAP0 + 5'd1, 16'd24, "reset TAP1");
    for (int k = 2; k < 5; k++) expect_read(TAP0 + 5'(k), 16'h0000, "reset TAPn");
    expect_read(DELAY, 16'd16, "reset DELAY");
    for (int k = 0; k < 4; k++) expect_read(TRIM0 + 5'(k), 16'h0000, "reset TRIMn");
    expect_read(H1, 16'h0000, "reset H1");
    expect_read(SCAN, 16'h0000, "reset SCAN");
    expect_read(ERRORS, 16'h0000, "reset ERRORS");
    expect_read(WINDOW, 16'd127, "reset WINDOW");
    check(tap_dac == 30'(6'b011000) << 6, "reset tap_dac");
    check(delay_code == 5'd16 && en_long && thr_dac == '0, "reset delay_code, en_long, thr_dac");

    // saturation and sign-magnitude pins
    bus_write(TAP0, -16'sd32);
    expect_read(TAP0, -16'sd31, "TAP0 = -32");
    check(tap_dac[5:0] == 6'b111111, "TAP0 = -31 on the DAC pins");
    bus_write(TAP0, 16'd40);
    expect_read(TAP0, 16'd31, "TAP0 = 40");
    bus_write(TAP0 + 5'd4, 16'h8000);
    expect_read(TAP0 + 5'd4, -16'sd31, "TAP4 = -32768");
    bus_write(TAP0 + 5'd2, -16'sd5);
    @(posedge ck250);
    #1 check(tap_dac[17:12] == 6'b100101, "TAP2 = -5 on the DAC pins");
    bus_write(DELAY, -16'sd5);
    expect_read(DELAY, 16'd0, "DELAY = -5");
    bus_write(DELAY, 16'd100);
    expect_read(DELAY, 16'd31, "DELAY = 100");
    check(delay_code == 5'd31, "delay_code follows DELAY");
    bus_write(TRIM0, -16'sd100);
    expect_read(TRIM0, -16'sd64, "TRIM0 = -100");
    bus_write(TRIM0, 16'd100);
    expect_read(TRIM0, 16'd63, "TRIM0 = 100");
    bus_write(H1, -16'sd3);
    expect_read(H1, 16'd0, "H1 = -3");
    bus_write(H1, 16'd200);
    expect_read(H1, 16'd127, "H1 = 200");
    bus_write(SCAN, 16'd300);
    expect_read(SCAN, 16'd255, "SCAN = 300");
    bus_write(SCAN, -16'sd300);
    expect_read(SCAN, -16'sd255, "SCAN = -300");
    bus_write(WINDOW, 16'd0);
    expect_read(WINDOW, 16'd1, "WINDOW = 0");
    bus_write(WINDOW, 16'hFFFF);
    expect_read(WINDOW, 16'hFFFF, "WINDOW = 65535");
    expect_read(5'h10, 16'h0000, "unmapped 0x10");
    expect_read(5'h1F, 16'h0000, "unmapped 0x1F");

    // freeze
    bus_write(CONTROL, 16'hFFF4);
    expect_read(CONTROL, 16'h0004, "CONTROL with freeze and the unused bits");
    bus_write(TAP0 + 5'd3, 16'd9);
    bus_write(DELAY, 16'd3);
    bus_write(TRIM0 + 5'd1, 16'd9);
    bus_write(H1, 16'd9);
    bus_write(SCAN, 16'd9);
    bus_write(WINDOW, 16'd127);
    expect_read(TAP0 + 5'd3, 16'd0, "TAP3 frozen");
    expect_read(DELAY, 16'd31, "DELAY frozen");
    expect_read(TRIM0 + 5'd1, 16'd0, "TRIM1 frozen");
    expect_read(H1, 16'd127, "H1 frozen");
    expect_read(SCAN, -16'sd255, "SCAN frozen");
    expect_read(WINDOW, 16'd127, "WINDOW written while frozen");
    bus_write(CONTROL, 16'h0000);

    // a write and a read in the same cycle read the old value
    @(posedge ck250);
    #1 address = TAP0 + 5'd3;
    write_data = 16'd7;
    write = 1'b1;
    read = 1'b1;
    @(posedge ck250);
    #1 write = 1'b0;
    read = 1'b0;
    expect_value(int'(read_data), 0, "read with a write in the same cycle");
    expect_read(TAP0 + 5'd3, 16'd7, "TAP3 after the shared cycle");

    // thresholds and clamp
    bus_write(TRIM0, 16'd50);
    for (int k = 1; k < 4; k++) bus_write(TRIM0 + 5'(k), 16'd0);
    bus_write(H1, 16'd60);
    bus_write(SCAN, 16'd200);
    @(posedge ck250);
    #1 check(thr_dac == {9'd140, 9'd255, 9'd140, 9'd255},
             "thresholds 310, 140, 260, 140 clamped to 255");
    source = PRBS;
    resync = 1'b1;
    count_window(value, status);
    expect_value(int'(value), 0, "clamped window ERRORS");
    check(status[CLAMPED] && status[PRBS_LOCKED], "clamped window flags");
    bus_write(SCAN, -16'sd200);
    @(posedge ck250);
    #1 check(thr_dac == {9'h100 | 9'd255, 9'h100 | 9'd140, 9'h100 | 9'd255, 9'h100 | 9'd90},
             "thresholds -90, -255 clamped, -140, -255 clamped");
    bus_write(SCAN, 16'd0);
    @(posedge ck250);
    #1 check(thr_dac == {9'h100 | 9'd60, 9'd60, 9'h100 | 9'd60, 9'd110},
             "thresholds 110, -60, 60, -60");

    // checker
    count_window(value, status);
    expect_value(int'(value), 0, "clean PRBS ERRORS");
    check(status[PRBS_LOCKED] && !status[CLAMPED], "clean PRBS locked and unclamped");
    count_window(value, status, 1);
    expect_value(int'(value), 3, "one flipped bit");
    count_window(value, status, 2);
    expect_value(int'(value), 4, "two adjacent flipped bits");
    count_window(value, status, 0, 1'b1);
    expect_value(int'(value), 16'hFFFF, "seven zeros in a row");
    bus_write(WINDOW, 16'd2);
    count_window(value, status);
    check(value == 0 && status[PRBS_LOCKED], "WINDOW 2 holds a run of 32");
    bus_write(WINDOW, 16'd1);
    count_window(value, status);
    check(value == 16'hFFFF && !status[PRBS_LOCKED], "WINDOW 1 never locks");
    bus_write(WINDOW, 16'd127);
    source = CONSTANT;
    constant_bit = 1'b0;
    count_window(value, status);
    check(value == 16'hFFFF && status[PRBS_LOCKED], "all zeros saturate though predicted");
    constant_bit = 1'b1;
    count_window(value, status);
    check(value == 16'hFFFF && !status[PRBS_LOCKED], "all ones saturate unlocked");
    source = PRBS;
    resync = 1'b1;
    repeat (300) @(posedge ck250);
    check(word_latency > 0 && words_checked > 100 && word_errors == 0,
          $sformatf("words carry the line bits (latency %0d, %0d words, %0d wrong)",
                    word_latency, words_checked, word_errors));
    check(valid_run == 0, "word_valid alternates");

    // calibration forces taps, H1 and SCAN to zero while it runs
    bus_write(H1, 16'd40);
    bus_write(SCAN, 16'd30);
    source = SLICERS;
    offset = '{20.3, -10.6, 0.4, -40.2};
    calibrate(cycles, status);
    expect_value(cycles, 432, "calibration cycles");
    expect_value(int'(status[3:0]), 4'b0010, "calibration STATUS");
    expect_trims(-21, 10, -1, 40, "calibrated");
    expect_read(H1, 16'd40, "H1 kept through calibration");

    offset = '{-100.0, -10.6, 100.0, -40.2};
    calibrate(cycles, status);
    expect_value(cycles, 432 - 2 * 7 * 12, "calibration cycles with two failed slicers");
    expect_value(int'(status[3:0]), 4'b0110, "failed calibration STATUS");
    expect_trims(63, 10, -64, 40, "failed");

    offset = '{20.3, -10.6, 0.4, -40.2};
    alternating = 1;
    calibrate(cycles, status);
    expect_value(cycles, 1728, "cycles to time-out");
    expect_value(int'(status[3:0]), 4'b1010, "timed-out calibration STATUS");
    expect_trims(-21, -64, -64, 40, "timed-out");

    // 108 ties on slicer 1 put the last step on cycle 1728, one more leaves slicer 3 short of it
    calibrate(cycles, status, 9 + 107);
    expect_value(cycles, 1728, "cycles with 108 ties");
    expect_value(int'(status[3:0]), 4'b0010, "STATUS after a last step on cycle 1728");
    expect_trims(-21, 10, -1, 40, "108 ties");
    alternating = 1;
    calibrate(cycles, status, 9 + 108);
    expect_value(cycles, 1728, "cycles with 109 ties");
    expect_value(int'(status[3:0]), 4'b1010, "STATUS with 109 ties");
    expect_trims(-21, 10, -1, 41, "109 ties");

    // short-channel mode from a calibrated lane with TAP3 and TAP4 set
    offset = '{20.3, -10.6, 0.4, -40.2};
    alternating = -1;
    calibrate(cycles, status);
    expect_value(int'(status[3:0]), 4'b0010, "calibration before the mode");
    bus_write(TAP0 + 5'd2, 16'd5);
    bus_write(TAP0 + 5'd3, 16'd9);
    bus_write(TAP0 + 5'd4, -16'sd7);
    @(posedge ck250);
    #1 check(tap_dac[29:12] == {6'b100111, 6'b001001, 6'b000101}, "TAP2 to TAP4 pins before the mode");

    bus_write(CONTROL, 16'(1) << SHORT_CHANNEL);
    check(en_long && tap_dac[29:18] != '0, "en_long and the tap pins wait for the next edge");
    @(posedge ck250);
    #1 check(!en_long && tap_dac[29:18] == '0, "en_long low and TAP3, TAP4 pins zero on one edge");
    check(tap_dac[17:0] == {6'b000101, 6'b011000, 6'b011111}, "TAP0 to TAP2 pins kept");
    expect_read(CONTROL, 16'h0008, "CONTROL in the short-channel mode");
    bus_read(STATUS, value);
    check(value[3:0] == 4'b0000 && value[RECAL], "entering the mode clears cal_done and sets recal");
    expect_read(TAP0 + 5'd3, 16'h0000, "TAP3 in the mode");
    expect_read(TAP0 + 5'd4, 16'h0000, "TAP4 in the mode");
    bus_write(TAP0 + 5'd3, 16'd12);
    bus_write(TAP0 + 5'd4, -16'sd12);
    bus_write(TAP0 + 5'd2, -16'sd6);
    expect_read(TAP0 + 5'd3, 16'h0000, "TAP3 written in the mode");
    expect_read(TAP0 + 5'd4, 16'h0000, "TAP4 written in the mode");
    expect_read(TAP0 + 5'd2, -16'sd6, "TAP2 written in the mode");
    check(tap_dac[29:18] == '0 && tap_dac[17:12] == 6'b100110, "tap pins after writes in the mode");

    calibrate(cycles, status, -1, 16'(1) << SHORT_CHANNEL);
    expect_value(cycles, 432, "calibration cycles in the mode");
    expect_value(int'(status[3:0]), 4'b0010, "calibration STATUS in the mode");
    check(!status[RECAL], "cal_start clears recal");
    check(!en_long, "en_long low after calibration in the mode");
    expect_trims(-21, 10, -1, 40, "short-channel");

    bus_write(CONTROL, 16'(1) << COUNT_START | 16'(1) << SHORT_CHANNEL);
    bus_write(CONTROL, 16'(1) << FREEZE | 16'(1) << SHORT_CHANNEL);
    expect_read(CONTROL, 16'h000C, "CONTROL with freeze in the mode");
    bus_read(STATUS, value);
    check(value[3:0] == 4'b0010 && !value[RECAL], "writes that keep the mode keep cal_done");
    check(!en_long, "en_long low while the mode is kept");

    // leaving the mode
    bus_write(CONTROL, 16'h0000);
    @(posedge ck250);
    #1 check(en_long && tap_dac[29:18] == '0, "en_long high after the mode, TAP3 and TAP4 still zero");
    bus_read(STATUS, value);
    check(value[3:0] == 4'b0000 && value[RECAL], "leaving the mode clears cal_done and sets recal");
    expect_read(TAP0 + 5'd3, 16'h0000, "TAP3 after the mode");
    bus_write(TAP0 + 5'd3, 16'd9);
    expect_read(TAP0 + 5'd3, 16'd9, "TAP3 written after the mode");

    // a change of mode stops a running calibration
    bus_write(CONTROL, 16'(1) << CAL_START);
    repeat (50) @(posedge ck250);
    bus_read(STATUS, value);
    check(value[CAL_BUSY] && !value[RECAL], "calibration running");
    bus_write(CONTROL, 16'(1) << SHORT_CHANNEL);
    bus_read(STATUS, value);
    check(value[3:0] == 4'b0000 && value[RECAL], "a change of mode stops the calibration");
    check(tap_dac[23:18] == '0 && tap_dac[17:12] == 6'b100110, "taps applied again in the mode");

    // cal_start in the write that leaves the mode calibrates in the long mode
    calibrate(cycles, status);
    expect_value(cycles, 432, "calibration cycles leaving the mode");
    expect_value(int'(status[3:0]), 4'b0010, "STATUS of a calibration that leaves the mode");
    check(!status[RECAL] && en_long, "no recal and en_long high");

    // entering while frozen
    bus_write(TAP0 + 5'd4, 16'd3);
    bus_write(CONTROL, 16'(1) << FREEZE);
    bus_write(CONTROL, 16'(1) << FREEZE | 16'(1) << SHORT_CHANNEL);
    expect_read(TAP0 + 5'd4, 16'h0000, "TAP4 after entering the mode frozen");
    check(!en_long && tap_dac[29:24] == '0, "TAP4 pins zero after entering the mode frozen");
    bus_write(CONTROL, 16'h0000);

    $display("selftest_failures = %0d", failures);
    $finish;
  end

endmodule
