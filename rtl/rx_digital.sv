// Logic of the receive lane: speculation select, register bus, PRBS7 checker, offset calibration
// and the DAC codes.
module rx_digital #(
    parameter int SETTLE = 8,
    parameter int SETTLE_CAL = 4,
    parameter int DECISIONS = 32,
    parameter int CAL_TIMEOUT = 1728
) (
    input  logic        ck250,
    input  logic        rst_n,
    input  logic [15:0] demux,
    input  logic [4:0]  address,
    input  logic [15:0] write_data,
    input  logic        write,
    input  logic        read,
    output logic [15:0] read_data,
    output logic [29:0] tap_dac,
    output logic [35:0] thr_dac,
    output logic [4:0]  delay_code,
    output logic        en_long,
    output logic [15:0] word,
    output logic        word_valid
);

  // TAP1 = +24, every other tap 0
  localparam logic [29:0] TAP_RESET = 30'(24) << 6;
  localparam logic [4:0] DELAY_RESET = 5'd16;

  logic [15:0] decisions;
  logic [7:0]  bits;
  logic        bits_first;

  logic        cal_start;
  logic        count_start;
  logic        short_channel;
  logic        mode_change;
  logic [29:0] taps;
  logic [4:0]  delay;
  logic [27:0] trims;
  logic [6:0]  h1;
  logic [8:0]  scan;
  logic [15:0] window_words;

  logic        cal_busy;
  logic        cal_done;
  logic        cal_fail;
  logic        cal_timeout;
  logic [3:0]  cal_trim_write;
  logic [27:0] cal_trim_value;

  logic        clamped;
  logic [15:0] errors;
  logic        count_done;
  logic        prbs_locked;
  logic        window_clamped;

  rx_speculation speculation (
      .ck250,
      .rst_n,
      .demux,
      .aligned(decisions),
      .bits,
      .bits_first,
      .word,
      .word_valid
  );

  rx_registers #(
      .TAP_RESET  (TAP_RESET),
      .DELAY_RESET(DELAY_RESET)
  ) registers (
      .ck250,
      .rst_n,
      .address,
      .write_data,
      .write,
      .read,
      .read_data,
      .cal_busy,
      .cal_done,
      .cal_fail,
      .cal_timeout,
      .cal_trim_write,
      .cal_trim_value,
      .count_done,
      .prbs_locked,
      .window_clamped,
      .errors,
      .cal_start,
      .count_start,
      .short_channel,
      .mode_change,
      .taps,
      .delay,
      .trims,
      .h1,
      .scan,
      .window_words
  );

  rx_offset_cal #(
      .SETTLE_CAL(SETTLE_CAL),
      .DECISIONS (DECISIONS),
      .TIMEOUT   (CAL_TIMEOUT)
  ) offset_cal (
      .ck250,
      .rst_n,
      .cal_start,
      .cal_stop  (mode_change),
      .decisions,
      .cal_busy,
      .cal_done,
      .cal_fail,
      .cal_timeout,
      .trim_write(cal_trim_write),
      .trim_value(cal_trim_value)
  );

  rx_prbs_checker #(
      .SETTLE(SETTLE)
  ) prbs_checker (
      .ck250,
      .rst_n,
      .bits,
      .bits_first,
      .count_start,
      .window_words,
      .clamped,
      .errors,
      .count_done,
      .prbs_locked,
      .window_clamped
  );

  rx_thresholds #(
      .TAP_RESET  (TAP_RESET),
      .DELAY_RESET(DELAY_RESET)
  ) thresholds (
      .ck250,
      .rst_n,
      .cal_busy,
      .short_channel,
      .taps,
      .delay,
      .trims,
      .h1,
      .scan,
      .tap_dac,
      .thr_dac,
      .delay_code,
      .en_long,
      .clamped
  );

endmodule
