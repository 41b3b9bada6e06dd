// Register bus of the lane: control, status, codes and the error count.
// Code writes take write_data as a signed number and saturate it to the register's range, and
// freeze makes them ignored. cal_start and count_start are decoded straight from the bus, so the
// calibration and the checker act on the same edge as the write. Entering the short-channel mode
// clears TAP3 and TAP4, which then ignore writes, and any change of mode sets recal until the
// next cal_start.
module rx_registers #(
    parameter logic [29:0] TAP_RESET = '0,
    parameter logic [4:0]  DELAY_RESET = 5'd16
) (
    input  logic        ck250,
    input  logic        rst_n,
    input  logic [4:0]  address,
    input  logic [15:0] write_data,
    input  logic        write,
    input  logic        read,
    output logic [15:0] read_data,

    input  logic        cal_busy,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic        cal_timeout,
    input  logic [3:0]  cal_trim_write,
    input  logic [27:0] cal_trim_value,
    input  logic        count_done,
    input  logic        prbs_locked,
    input  logic        window_clamped,
    input  logic [15:0] errors,

    output logic        cal_start,
    output logic        count_start,
    output logic        short_channel,
    output logic        mode_change,
    output logic [29:0] taps,
    output logic [4:0]  delay,
    output logic [27:0] trims,
    output logic [6:0]  h1,
    output logic [8:0]  scan,
    output logic [15:0] window_words
);

  import rx_map_pkg::*;

  function automatic logic signed [15:0] limit(input logic signed [15:0] value,
                                               input logic signed [15:0] low,
                                               input logic signed [15:0] high);
    if (value < low) limit = low;
    else if (value > high) limit = high;
    else limit = value;
  endfunction

  // taps behind delay cells 3 and 4
  localparam int FIRST_LONG_TAP = 3;

  logic freeze;
  logic recal;
  logic code_write;
  logic [15:0] register_value;

  logic [5:0] tap_saturated;
  logic [4:0] delay_saturated;
  logic [6:0] trim_saturated;
  logic [6:0] h1_saturated;
  logic [8:0] scan_saturated;

  assign cal_start   = write && address == CONTROL && write_data[CAL_START];
  assign count_start = write && address == CONTROL && write_data[COUNT_START];
  assign mode_change = write && address == CONTROL && write_data[SHORT_CHANNEL] != short_channel;
  assign code_write  = write && !freeze;

  // saturated write values
  assign tap_saturated   = 6'(limit(signed'(write_data), -16'sd31, 16'sd31));
  assign delay_saturated = 5'(limit(signed'(write_data), 16'sd0, 16'sd31));
  assign trim_saturated  = 7'(limit(signed'(write_data), -16'sd64, 16'sd63));
  assign h1_saturated    = 7'(limit(signed'(write_data), 16'sd0, 16'sd127));
  assign scan_saturated  = 9'(limit(signed'(write_data), -16'sd255, 16'sd255));

  // read decode
  always_comb begin
    register_value = '0;
    case (address)
      CONTROL: begin
        register_value[FREEZE]        = freeze;
        register_value[SHORT_CHANNEL] = short_channel;
      end
      STATUS: begin
        register_value[CAL_BUSY]    = cal_busy;
        register_value[CAL_DONE]    = cal_done;
        register_value[CAL_FAIL]    = cal_fail;
        register_value[CAL_TIMEOUT] = cal_timeout;
        register_value[COUNT_DONE]  = count_done;
        register_value[PRBS_LOCKED] = prbs_locked;
        register_value[CLAMPED]     = window_clamped;
        register_value[RECAL]       = recal;
      end
      DELAY: register_value = {11'd0, delay};
      H1: register_value = {9'd0, h1};
      SCAN: register_value = 16'(signed'(scan));
      ERRORS: register_value = errors;
      WINDOW: register_value = window_words;
      default: begin
        for (int k = 0; k < 5; k++)
          if (address == TAP0 + 5'(k)) register_value = 16'(signed'(taps[6 * k +: 6]));
        for (int k = 0; k < 4; k++)
          if (address == TRIM0 + 5'(k)) register_value = 16'(signed'(trims[7 * k +: 7]));
      end
    endcase
  end

  always_ff @(posedge ck250 or negedge rst_n) begin
    if (!rst_n) read_data <= '0;
    else if (read) read_data <= register_value;
  end

  // Trims belong to the calibration while it runs, so bus writes to them are ignored then. The
  // calibration loads them even when the codes are frozen, as its trials would be lost otherwise.
  always_ff @(posedge ck250 or negedge rst_n) begin
    if (!rst_n) begin
      freeze        <= 1'b0;
      short_channel <= 1'b0;
      recal         <= 1'b0;
      taps          <= TAP_RESET;
      delay         <= DELAY_RESET;
      trims         <= '0;
      h1            <= '0;
      scan          <= '0;
      window_words  <= 16'd127;
    end else begin
      if (write && address == CONTROL) begin
        freeze        <= write_data[FREEZE];
        short_channel <= write_data[SHORT_CHANNEL];
      end

      // The trims only hold for the mode they were taken in. A cal_start in the same write as the
      // change calibrates in the new mode already.
      if (cal_start) recal <= 1'b0;
      else if (mode_change) recal <= 1'b1;
      if (write && address == WINDOW) window_words <= write_data == '0 ? 16'd1 : write_data;

      if (code_write) begin
        for (int k = 0; k < 5; k++)
          if (address == TAP0 + 5'(k) && !(short_channel && k >= FIRST_LONG_TAP))
            taps[6 * k +: 6] <= tap_saturated;
        if (address == DELAY) delay <= delay_saturated;
        if (address == H1) h1 <= h1_saturated;
        if (address == SCAN) scan <= scan_saturated;
      end

      // entering the short-channel mode, frozen or not
      if (mode_change && write_data[SHORT_CHANNEL]) taps[6 * FIRST_LONG_TAP +: 12] <= '0;

      for (int k = 0; k < 4; k++) begin
        if (cal_trim_write[k]) trims[7 * k +: 7] <= cal_trim_value[7 * k +: 7];
        else if (code_write && !cal_busy && address == TRIM0 + 5'(k))
          trims[7 * k +: 7] <= trim_saturated;
      end
    end
  end

endmodule
