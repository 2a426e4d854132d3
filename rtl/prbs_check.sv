// ---------------------------------------------------------------------------
// prbs_check.sv  self-synchronising PRBS7 and PRBS31 checker
// ---------------------------------------------------------------------------
// Every received bit is compared with the XOR of the received bits at its
// taps, so the checker needs no seed. A line error at bit n raises the
// flags of bits n, n+6 and n+7 (PRBS7) or n, n+28 and n+31 (PRBS31), and one
// of them is always even, so the even flags alone miss no single error.
// A 32-bit word of either sequence always holds a one, and an all-ones word
// after another always raises flags, so a dead lane never reads as
// error-free, and the checker locks only on two clean words in a row. The
// failing words are counted by the lane datapath and the error ring.

module prbs_check (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        poly31,
  input  logic [31:0] word,
  input  logic [31:0] previous,
  input  logic        clear,
  output logic        error_any,
  output logic        locked
);

  logic [62:0] stream;
  logic [15:0] flags;
  logic        failing;

  // Error flags of the even bits. The flags are formed for every bit as
  // one vector, which simulates faster, and synthesis drops the odd ones.
  logic [31:0] every;

  assign stream = {word, previous[31:1]};
  assign every  = stream[62:31] ^ (poly31 ? stream[31:0] ^ stream[34:3]
                                          : stream[55:24] ^ stream[56:25]);

  for (genvar i = 0; i < 16; i++) begin : flag
    assign flags[i] = every[2 * i];
  end

  assign failing = |flags || !(|word);

  // Lock on two clean words in a row
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      error_any <= 1'b1;
      locked    <= 1'b0;
    end else begin
      error_any <= failing;
      if (clear)
        locked <= 1'b0;
      else if (!failing && !error_any)
        locked <= 1'b1;
    end
  end

endmodule
