// ---------------------------------------------------------------------------
// prbs_check.sv  self-synchronising PRBS7 and PRBS31 checker
// ---------------------------------------------------------------------------
// Every received bit is compared with the XOR of the received bits at its
// taps, so the checker needs no seed. A line error at bit n raises the
// flags of bits n, n+6 and n+7 (PRBS7) or n, n+28 and n+31 (PRBS31), and one
// of them is always even, so the even flags alone miss no single error.
// A 32-bit word of either sequence always holds a one, and an all-ones word
// after another always raises flags, so a dead lane never reads as
// error-free, and the checker locks only on two clean words in a row.

module prbs_check (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        poly31,
  input  logic [31:0] word,
  input  logic [31:0] previous,
  input  logic        count_en,
  input  logic        clear,
  output logic        error_any,
  output logic        locked,
  output logic [15:0] errors
);

  logic [62:0] stream;
  logic [15:0] flags;
  logic        failing;

  // Error flags of the even bits
  assign stream = {word, previous[31:1]};

  for (genvar i = 0; i < 16; i++) begin : flag
    assign flags[i] = stream[31 + 2 * i] ^ (poly31 ? stream[2 * i] ^ stream[2 * i + 3]
                                                   : stream[24 + 2 * i] ^ stream[25 + 2 * i]);
  end

  assign failing = |flags || !(|word);

  // Lock and count of failing words, which stops at 2^15
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      error_any <= 1'b1;
      locked    <= 1'b0;
      errors    <= 16'd0;
    end else begin
      error_any <= failing;
      if (clear)
        locked <= 1'b0;
      else if (!failing && !error_any)
        locked <= 1'b1;
      if (clear)
        errors <= 16'd0;
      else if (count_en && failing && !errors[15])
        errors <= errors + 16'd1;
    end
  end

endmodule
