// Offset calibration of the four slicers, one after another, on the quiet TIA output.
// Each step loads a trial trim, waits SETTLE_CAL cycles and takes the majority of DECISIONS
// decisions of that slicer's own stream, retaking the step on an exact tie. The two ends of the
// trim range are tried first and must disagree, then a successive approximation on trim + 64
// finds the trim where the slicer turns over. A cycle counter stops a calibration at TIMEOUT, and
// cal_stop (a change of mode) ends one without cal_done and clears the flags of the last.
module rx_offset_cal #(
    parameter int SETTLE_CAL = 4,
    parameter int DECISIONS = 32,
    parameter int TIMEOUT = 1728
) (
    input  logic        ck250,
    input  logic        rst_n,
    input  logic        cal_start,
    input  logic        cal_stop,
    input  logic [15:0] decisions,
    output logic        cal_busy,
    output logic        cal_done,
    output logic        cal_fail,
    output logic        cal_timeout,
    output logic [3:0]  trim_write,
    output logic [27:0] trim_value
);

  localparam int STEP_CYCLES = SETTLE_CAL + DECISIONS / 4;
  localparam int STEP_WIDTH = $clog2(STEP_CYCLES);
  localparam int ONES_WIDTH = $clog2(DECISIONS + 1);
  localparam int CYCLE_WIDTH = $clog2(TIMEOUT);
  localparam logic [6:0] TRIM_LOW = 7'h40;
  localparam logic [6:0] TRIM_HIGH = 7'h3F;

  typedef enum logic [1:0] {
    LOW_END,
    HIGH_END,
    APPROXIMATE
  } stage_t;

  stage_t                 stage;
  logic [1:0]             slicer;
  logic [2:0]             bit_index;
  logic [6:0]             approximation;
  logic                   low_result;
  logic [STEP_WIDTH-1:0]  step_cycle;
  logic [ONES_WIDTH-1:0]  ones;
  logic [CYCLE_WIDTH-1:0] cycles;

  logic [3:0]            stream;
  logic [ONES_WIDTH-1:0] ones_next;
  logic [4:0]            count_is;
  logic [4:0]            tie_at;
  logic [4:0]            result_at;
  logic                  collecting;
  logic                  step_end;
  logic                  tie;
  logic                  result;
  logic                  timed_out;
  logic [1:0][6:0]       kept_for;
  logic [1:0][6:0]       kept_trim_for;
  logic [1:0][6:0]       probe_trim_for;
  logic [1:0][6:0]       trial_for;
  logic [1:0]            end_for;
  logic [1:0]            fail_for;
  logic [6:0]            kept;
  logic [6:0]            next_trial;
  logic                  slicer_end;
  logic                  fail_now;
  logic                  finished;

  // The trim is u - 64 for u = 0..127, which in 7-bit two's complement is u with its top bit
  // flipped.
  function automatic logic [6:0] trim_of(input logic [6:0] u);
    trim_of = {~u[6], u[5:0]};
  endfunction

  // The majority is decided for each count this cycle can add (0 to 4) alongside the count itself,
  // which then only selects, so the decision does not wait for the sum.
  always_comb begin
    for (int count = 0; count <= 4; count++) begin
      count_is[count]  = (collecting ? ONES_WIDTH'($countones(stream)) : '0) == ONES_WIDTH'(count);
      tie_at[count]    = ONES_WIDTH'(ones + ONES_WIDTH'(count)) == ONES_WIDTH'(DECISIONS / 2);
      result_at[count] = ONES_WIDTH'(ones + ONES_WIDTH'(count)) > ONES_WIDTH'(DECISIONS / 2);
    end
  end

  // majority of the step
  assign stream     = decisions[4 * slicer +: 4];
  assign collecting = step_cycle >= STEP_WIDTH'(SETTLE_CAL);
  assign ones_next  = ones + (collecting ? ONES_WIDTH'($countones(stream)) : '0);
  assign step_end   = step_cycle == STEP_WIDTH'(STEP_CYCLES - 1);
  assign tie        = |(count_is & tie_at);
  assign result     = |(count_is & result_at);
  assign timed_out  = cycles == CYCLE_WIDTH'(TIMEOUT - 1);
  assign finished   = step_end && !tie && slicer_end && slicer == 2'd3;

  // The step's result comes last, through the majority count, so the approximation and the next
  // trim are worked out for both results ahead of it and the result only selects (index 1 is a
  // result of 1).
  for (genvar outcome = 0; outcome < 2; outcome++) begin : per_result
    assign kept_for[outcome]       = approximation | (outcome == 1 ? 7'(1) << bit_index : 7'd0);
    assign kept_trim_for[outcome]  = trim_of(kept_for[outcome]);
    assign probe_trim_for[outcome] = trim_of(kept_for[outcome] | 7'(1) << (bit_index - 3'd1));
  end

  always_comb begin
    for (int outcome = 0; outcome < 2; outcome++) begin
      trial_for[outcome] = '0;
      end_for[outcome]   = 1'b0;
      fail_for[outcome]  = 1'b0;
      case (stage)
        LOW_END: trial_for[outcome] = TRIM_HIGH;
        HIGH_END: begin
          if ((outcome == 1) == low_result) begin
            fail_for[outcome]  = 1'b1;
            end_for[outcome]   = 1'b1;
            trial_for[outcome] = outcome == 1 ? TRIM_HIGH : TRIM_LOW;
          end else begin
            trial_for[outcome] = 7'h00;  // u = 64
          end
        end
        default: begin
          end_for[outcome]   = bit_index == 3'd0;
          trial_for[outcome] = end_for[outcome] ? kept_trim_for[outcome] : probe_trim_for[outcome];
        end
      endcase
    end
  end

  assign kept       = kept_for[result];
  assign next_trial = trial_for[result];
  assign slicer_end = end_for[result];
  assign fail_now   = fail_for[result];

  // trim loads into the register block; every slicer starts at the low end
  always_comb begin
    trim_write = '0;
    trim_value = {4{TRIM_LOW}};
    if (cal_start) begin
      trim_write[0] = 1'b1;
    end else if (cal_busy && !cal_stop && step_end && !tie) begin
      trim_write[slicer] = 1'b1;
      trim_value[7 * slicer +: 7] = next_trial;
      if (slicer_end && slicer != 2'd3) trim_write[slicer + 2'd1] = 1'b1;
    end
  end

  always_ff @(posedge ck250 or negedge rst_n) begin
    if (!rst_n) begin
      cal_busy      <= 1'b0;
      cal_done      <= 1'b0;
      cal_fail      <= 1'b0;
      cal_timeout   <= 1'b0;
      stage         <= LOW_END;
      slicer        <= '0;
      bit_index     <= '0;
      approximation <= '0;
      low_result    <= 1'b0;
      step_cycle    <= '0;
      ones          <= '0;
      cycles        <= '0;
    end else if (cal_start) begin
      cal_busy    <= 1'b1;
      cal_done    <= 1'b0;
      cal_fail    <= 1'b0;
      cal_timeout <= 1'b0;
      stage       <= LOW_END;
      slicer      <= '0;
      step_cycle  <= '0;
      ones        <= '0;
      cycles      <= '0;
    end else if (cal_stop) begin
      cal_busy    <= 1'b0;
      cal_done    <= 1'b0;
      cal_fail    <= 1'b0;
      cal_timeout <= 1'b0;
    end else if (cal_busy) begin
      cycles <= cycles + 1'b1;

      if (!step_end) begin
        step_cycle <= step_cycle + 1'b1;
        ones       <= ones_next;
      end else begin
        step_cycle <= '0;
        ones       <= '0;

        if (!tie) begin
          case (stage)
            LOW_END: begin
              low_result <= result;
              stage      <= HIGH_END;
            end
            HIGH_END: begin
              stage         <= APPROXIMATE;
              bit_index     <= 3'd6;
              approximation <= '0;
            end
            default: begin
              bit_index     <= bit_index - 3'd1;
              approximation <= kept;
            end
          endcase

          if (fail_now) cal_fail <= 1'b1;

          if (slicer_end) begin
            stage  <= LOW_END;
            slicer <= slicer + 2'd1;
          end
        end
      end

      // A step that ends on the last counted cycle still takes effect, so its slicer may move on
      // to the next trial first. Only a calibration that ends with that step has no time-out.
      if (finished || timed_out) begin
        cal_busy <= 1'b0;
        cal_done <= 1'b1;
      end
      if (timed_out && !finished) cal_timeout <= 1'b1;
    end
  end

endmodule
