// ---------------------------------------------------------------------------
// prbs_gen.sv  PRBS7 and PRBS31 words, 32 bits a cycle
// ---------------------------------------------------------------------------
// Bit 0 of word goes first on the line. Both generators run from reset, so
// the distance between lanes is fixed by their seeds.

module prbs_gen #(
  parameter logic [6:0]  SEED7  = 7'h7f,
  parameter logic [30:0] SEED31 = 31'h7fffffff
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        poly31,
  output logic [31:0] word
);

  logic [6:0]  history7;
  logic [30:0] history31;
  logic [38:0] stream7;
  logic [62:0] stream31;

  // Recurrences out[n] = out[n-7] ^ out[n-6] and out[n-31] ^ out[n-28]
  assign stream7[6:0]   = history7;
  assign stream31[30:0] = history31;

  for (genvar i = 0; i < 32; i++) begin : step
    assign stream7[7 + i]   = stream7[i] ^ stream7[i + 1];
    assign stream31[31 + i] = stream31[i] ^ stream31[i + 3];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history7  <= SEED7;
      history31 <= SEED31;
      word      <= 32'd0;
    end else begin
      history7  <= stream7[38:32];
      history31 <= stream31[62:32];
      word      <= poly31 ? stream31[62:31] : stream7[38:7];
    end
  end

endmodule
