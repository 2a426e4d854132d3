// ---------------------------------------------------------------------------
// prbs_gen.sv  shared PRBS7 and PRBS31 words, a lane every 8 bits
// ---------------------------------------------------------------------------
// Bit 0 of a word goes first on the line. Lane i takes the stream of lane 0
// delayed by 8 i bits, so neighbours never share a phase of either sequence.

module prbs_gen #(
  parameter int LANES = 16
) (
  input  logic                clk,
  input  logic                rst_n,
  input  logic                poly31,
  output logic [32*LANES-1:0] lane_words
);

  localparam int HISTORY = 8 * (LANES - 1);

  logic [6:0]         state7;
  logic [30:0]        state31;
  logic [38:0]        stream7;
  logic [62:0]        stream31;
  logic [31:0]        word;
  logic [HISTORY-1:0] history;
  logic [HISTORY+31:0] window;

  // Recurrences out[n] = out[n-7] ^ out[n-6] and out[n-31] ^ out[n-28]
  assign stream7[6:0]   = state7;
  assign stream31[30:0] = state31;

  for (genvar i = 0; i < 32; i++) begin : step
    assign stream7[7 + i]   = stream7[i] ^ stream7[i + 1];
    assign stream31[31 + i] = stream31[i] ^ stream31[i + 3];
  end

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      state7  <= 7'h7f;
      state31 <= 31'h1d2c3b4a;
      word    <= 32'd0;
    end else begin
      state7  <= stream7[38:32];
      state31 <= stream31[62:32];
      word    <= poly31 ? stream31[62:31] : stream7[38:7];
    end
  end

  // Older bits of the stream, newest on top
  always_ff @(posedge clk)
    history <= {word, history[HISTORY-1:32]};

  assign window = {word, history};

  for (genvar i = 0; i < LANES; i++) begin : lane
    assign lane_words[32 * i +: 32] = window[HISTORY - 8 * i +: 32];
  end

endmodule
