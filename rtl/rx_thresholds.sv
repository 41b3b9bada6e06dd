// DAC codes for the taps, the delay bias and the four slicer thresholds, registered at the pins.
// Each threshold is TRIM + sign * H1 + SCAN clamped to +-255, with sign +1 for the +h1 slicers
// (0 and 2) and -1 for the -h1 slicers (1 and 3). The DACs take sign and magnitude. While the
// offset calibration runs, the taps, H1 and SCAN are applied as zero. en_long is registered with
// the tap pins, so it falls on the same edge as the pins of the TAP3 and TAP4 that entering the
// short-channel mode clears.
module rx_thresholds #(
    parameter logic [29:0] TAP_RESET = '0,
    parameter logic [4:0]  DELAY_RESET = 5'd16
) (
    input  logic        ck250,
    input  logic        rst_n,
    input  logic        cal_busy,
    input  logic        short_channel,
    input  logic [29:0] taps,
    input  logic [4:0]  delay,
    input  logic [27:0] trims,
    input  logic [6:0]  h1,
    input  logic [8:0]  scan,
    output logic [29:0] tap_dac,
    output logic [35:0] thr_dac,
    output logic [4:0]  delay_code,
    output logic        en_long,
    output logic        clamped
);

  localparam logic signed [10:0] LIMIT = 11'sd255;

  function automatic logic [5:0] tap_code(input logic [5:0] tap);
    tap_code = {tap[5], 5'(tap[5] ? -tap : tap)};
  endfunction

  function automatic logic [29:0] encode_taps(input logic [29:0] values);
    for (int k = 0; k < 5; k++) encode_taps[6 * k +: 6] = tap_code(values[6 * k +: 6]);
  endfunction

  logic [29:0]        tap_next;
  logic [35:0]        thr_next;
  logic               clamped_next;
  logic signed [10:0] sum;
  logic signed [10:0] limited;
  logic signed [10:0] h1_applied;
  logic signed [10:0] scan_applied;

  assign tap_next = cal_busy ? '0 : encode_taps(taps);

  always_comb begin
    h1_applied   = cal_busy ? '0 : 11'(signed'({1'b0, h1}));
    scan_applied = cal_busy ? '0 : 11'(signed'(scan));
    thr_next     = '0;
    clamped_next = 1'b0;
    for (int k = 0; k < 4; k++) begin
      sum = 11'(signed'(trims[7 * k +: 7])) + scan_applied;
      sum = (k % 2 == 0) ? sum + h1_applied : sum - h1_applied;
      if (sum > LIMIT) limited = LIMIT;
      else if (sum < -LIMIT) limited = -LIMIT;
      else limited = sum;
      if (limited != sum) clamped_next = 1'b1;
      thr_next[9 * k +: 9] = {limited < 0, 8'(limited < 0 ? -limited : limited)};
    end
  end

  always_ff @(posedge ck250 or negedge rst_n) begin
    if (!rst_n) begin
      tap_dac    <= encode_taps(TAP_RESET);
      thr_dac    <= '0;
      delay_code <= DELAY_RESET;
      en_long    <= 1'b1;
      clamped    <= 1'b0;
    end else begin
      tap_dac    <= tap_next;
      thr_dac    <= thr_next;
      delay_code <= delay;
      en_long    <= !short_channel;
      clamped    <= clamped_next;
    end
  end

endmodule
