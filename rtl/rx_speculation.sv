// Resolves the loop-unrolled first tap and assembles the 16-bit word.
// The demux words change just after the rising edge of ck250, so we capture them on the falling
// edge and retime them on the rising edge, which leaves a whole cycle for the select chain and
// the calibration. The eight bits of a cycle are taken in line order (odd q0, even q0, odd q1,
// ...), each from the +h1 or -h1 slicer of its phase as the bit before it was 1 or 0. Two cycles
// make a word, word[0] being the oldest bit.
module rx_speculation (
    input  logic        ck250,
    input  logic        rst_n,
    input  logic [15:0] demux,
    output logic [15:0] aligned,
    output logic [7:0]  bits,
    output logic        bits_first,
    output logic [15:0] word,
    output logic        word_valid
);

  logic [15:0] captured;
  logic [7:0]  resolved;
  logic [7:0]  first_half;
  logic        previous;
  logic        second_half;

  // Line position i comes from the odd streams (slicers 2, 3) when i is even and from the even
  // streams (slicers 0, 1) when i is odd, always from demux output q[i / 2].
  function automatic logic [7:0] resolve(input logic [15:0] words, input logic first_previous);
    logic chosen;
    int   plus;
    resolve = '0;
    chosen  = first_previous;
    for (int i = 0; i < 8; i++) begin
      plus = (i % 2 == 0) ? 8 + i / 2 : i / 2;
      chosen = chosen ? words[plus] : words[plus + 4];
      resolve[i] = chosen;
    end
  endfunction

  always_ff @(negedge ck250 or negedge rst_n) begin
    if (!rst_n) captured <= '0;
    else captured <= demux;
  end

  assign resolved = resolve(aligned, previous);

  always_ff @(posedge ck250 or negedge rst_n) begin
    if (!rst_n) begin
      aligned     <= '0;
      previous    <= 1'b0;
      bits        <= '0;
      bits_first  <= 1'b0;
      second_half <= 1'b0;
      first_half  <= '0;
      word        <= '0;
      word_valid  <= 1'b0;
    end else begin
      aligned     <= captured;
      previous    <= resolved[7];
      bits        <= resolved;
      bits_first  <= !second_half;
      second_half <= !second_half;
      word_valid  <= second_half;
      if (second_half) word <= {resolved, first_half};
      else first_half <= resolved;
    end
  end

endmodule
