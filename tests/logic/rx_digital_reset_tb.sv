// Reset test of rx_digital: no output may be unknown on any cycle after reset release.
`timescale 1ns / 1ps

module rx_digital_reset_tb;

  import rx_map_pkg::*;

  localparam real DEMUX_DELAY = 0.6;
  localparam int RESET_CYCLES = 5;
  localparam int CHECK_CYCLES = 3200;

`include "rx_digital_harness.svh"

  // PRBS7 on every slicer of a phase, eight line bits a cycle
  logic [6:0] prbs = 7'h7F;
  always @(posedge ck250) begin
    logic [15:0] next;
    for (int i = 0; i < 8; i++) begin
      for (int s = 0; s < 2; s++) begin
        if (i % 2 == 0) next[4 * (2 + s) + i / 2] = prbs[6];
        else next[4 * s + i / 2] = prbs[6];
      end
      prbs = {prbs[5:0], prbs[6] ^ prbs[5]};
    end
    demux <= #(DEMUX_DELAY) next;
  end

  // unknown outputs, one count per output and cycle
  int unknown_outputs = 0;
  int checked = 0;
  initial begin
    #(PERIOD * RESET_CYCLES + PERIOD / 4) rst_n = 1'b1;
    repeat (CHECK_CYCLES) begin
      @(posedge ck250);
      #0.2;
      unknown_outputs += int'($isunknown(read_data)) + int'($isunknown(tap_dac))
          + int'($isunknown(thr_dac)) + int'($isunknown(delay_code)) + int'($isunknown(en_long))
          + int'($isunknown(word)) + int'($isunknown(word_valid));
      checked++;
    end
    $display("cycles_checked = %0d", checked);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // bus traffic after release
  initial begin
    logic [15:0] value;
    wait (rst_n);
    bus_write(TAP0, 16'hFFF0);
    bus_write(DELAY, 16'd20);
    bus_write(H1, 16'd30);
    bus_write(SCAN, -16'sd12);
    bus_write(WINDOW, 16'd8);
    bus_read(STATUS, value);
    bus_read(TAP0 + 5'd1, value);
    bus_write(CONTROL, 16'(1) << CAL_START);
    repeat (40) bus_read(STATUS, value);
    bus_write(CONTROL, 16'(1) << COUNT_START);
    repeat (40) bus_read(ERRORS, value);
    bus_write(CONTROL, 16'(1) << SHORT_CHANNEL);
    bus_write(TAP0 + 5'd3, 16'd5);
    bus_write(CONTROL, 16'(1) << CAL_START);
    repeat (10) bus_read(STATUS, value);
    bus_write(CONTROL, 16'(1) << SHORT_CHANNEL);
    bus_read(CONTROL, value);
    bus_read(5'h1F, value);
  end

endmodule
