// PRBS7 checker over the resolved bits, with a count window started from the register bus.
// Every bit is predicted from the received bits seven and six before it (x^7 + x^6 + 1), so the
// checker needs no seed and runs all the time. A window opens SETTLE cycles after count_start at
// the first bit of a word and covers a whole number of words. It is saturated (ERRORS = 0xFFFF)
// when no run of 32 correct predictions lies inside it or when it holds seven zeros in a row.
module rx_prbs_checker #(
    parameter int SETTLE = 8
) (
    input  logic        ck250,
    input  logic        rst_n,
    input  logic [7:0]  bits,
    input  logic        bits_first,
    input  logic        count_start,
    input  logic [15:0] window_words,
    input  logic        clamped,
    output logic [15:0] errors,
    output logic        count_done,
    output logic        prbs_locked,
    output logic        window_clamped
);

  localparam int SETTLE_WIDTH = $clog2(SETTLE + 1);

  // A lock run is longer than the 8 bits of a cycle and a zero run is shorter, which the run
  // logic below relies on. Runs are kept only up to these limits.
  localparam int LOCK_RUN = 32;
  localparam int ZERO_RUN = 7;

  // clear bits before the first mark, from the oldest bit, and after the last one
  function automatic logic [3:0] clear_before(input logic [7:0] marks);
    clear_before = 4'd8;
    for (int i = 7; i >= 0; i--) if (marks[i]) clear_before = 4'(i);
  endfunction

  function automatic logic [3:0] clear_after(input logic [7:0] marks);
    clear_after = 4'd8;
    for (int i = 0; i < 8; i++) if (marks[i]) clear_after = 4'(7 - i);
  endfunction

  logic [6:0]              history;
  logic [SETTLE_WIDTH-1:0] settle;
  logic                    pending;
  logic                    active;
  logic [16:0]             remaining;
  logic [15:0]             count;
  logic [5:0]              run;
  logic [2:0]              zeros;
  logic                    locked;
  logic                    seven_zeros;
  logic                    clamp_seen;

  logic [14:0] line;
  logic [7:0]  mismatch;
  logic        starting;
  logic        counting;
  logic        finishing;
  logic [5:0]  run_sum;
  logic        run_reached;
  logic [5:0]  run_next;
  logic [3:0]  zeros_sum;
  logic        zeros_inside;
  logic        zeros_reached;
  logic [2:0]  zeros_next;
  logic [16:0] count_sum;
  logic [15:0] count_next;
  logic        locked_next;
  logic        seven_next;
  logic        clamp_next;

  // prediction, oldest bit in line[0]
  assign line     = {bits, history};
  assign mismatch = bits ^ line[7:0] ^ line[8:1];

  // window bookkeeping
  assign starting  = pending && settle == '0 && bits_first;
  assign counting  = starting || active;
  assign finishing = counting && remaining == 17'd1;

  // Correct predictions, counted from the window's own first bit. A lock run that ends in this
  // cycle began before it, so it reaches the limit exactly when the old run plus the leading
  // correct bits do.
  assign run_sum     = (starting ? 6'd0 : run) + 6'(clear_before(mismatch));
  assign run_reached = run_sum >= 6'(LOCK_RUN);
  assign run_next    = mismatch != '0 ? 6'(clear_after(mismatch))
                     : run_reached ? 6'(LOCK_RUN) : run_sum;

  // Zero runs, also inside the window only. A run of seven may lie within the cycle.
  assign zeros_sum = 4'(starting ? 3'd0 : zeros) + clear_before(bits);
  always_comb begin
    zeros_inside = 1'b0;
    for (int first = 1; first <= 8 - ZERO_RUN; first++)
      if (bits[first +: ZERO_RUN] == '0) zeros_inside = 1'b1;
  end
  assign zeros_reached = zeros_sum >= 4'(ZERO_RUN) || zeros_inside;
  assign zeros_next    = bits != '0 ? 3'(clear_after(bits))
                       : zeros_reached ? 3'(ZERO_RUN) : 3'(zeros_sum);

  assign count_sum   = {1'b0, starting ? 16'd0 : count} + 17'($countones(mismatch));
  assign count_next  = count_sum[16] ? 16'hFFFF : count_sum[15:0];
  assign locked_next = (locked && !starting) || run_reached;
  assign seven_next  = (seven_zeros && !starting) || zeros_reached;
  assign clamp_next  = (clamp_seen && !starting) || clamped;

  always_ff @(posedge ck250 or negedge rst_n) begin
    if (!rst_n) begin
      history        <= '0;
      settle         <= '0;
      pending        <= 1'b0;
      active         <= 1'b0;
      remaining      <= '0;
      count          <= '0;
      run            <= '0;
      zeros          <= '0;
      locked         <= 1'b0;
      seven_zeros    <= 1'b0;
      clamp_seen     <= 1'b0;
      errors         <= '0;
      count_done     <= 1'b0;
      prbs_locked    <= 1'b0;
      window_clamped <= 1'b0;
    end else begin
      history <= line[14:8];

      if (count_start) begin
        settle         <= SETTLE_WIDTH'(SETTLE);
        pending        <= 1'b1;
        active         <= 1'b0;
        remaining      <= {window_words, 1'b0};
        count_done     <= 1'b0;
        prbs_locked    <= 1'b0;
        window_clamped <= 1'b0;
      end else begin
        if (pending && settle != '0) settle <= settle - 1'b1;

        if (counting) begin
          pending     <= 1'b0;
          active      <= !finishing;
          remaining   <= remaining - 17'd1;
          count       <= count_next;
          run         <= run_next;
          zeros       <= zeros_next;
          locked      <= locked_next;
          seven_zeros <= seven_next;
          clamp_seen  <= clamp_next;
        end

        if (finishing) begin
          errors         <= (locked_next && !seven_next) ? count_next : 16'hFFFF;
          count_done     <= 1'b1;
          prbs_locked    <= locked_next;
          window_clamped <= clamp_next;
        end
      end
    end
  end

endmodule
