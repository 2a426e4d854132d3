// ---------------------------------------------------------------------------
// gear_rx.sv  8 bits on ckw_rx to 32-bit core words
// ---------------------------------------------------------------------------
// The assembled word changes at phase 3 of the shared ckw_rx counter, two
// ckw_rx cycles clear of the core edge at phase 1.

module gear_rx (
  input  logic        ckw_rx,
  input  logic        rx_rst_n,
  input  logic [1:0]  phase,
  input  logic [7:0]  rx_word,
  input  logic        clk,
  input  logic        rst_n,
  input  logic [4:0]  bitslip,
  input  logic        word_delay,
  output logic [31:0] aligned,
  output logic [31:0] data
);

  logic [23:0] bytes;
  logic [31:0] assembled;
  logic [31:0] current;
  logic [31:0] previous;
  logic [63:0] stream;
  logic [31:0] delayed;

  // Byte assembly on ckw_rx
  always_ff @(posedge ckw_rx or negedge rx_rst_n) begin
    if (!rx_rst_n) begin
      bytes     <= 24'd0;
      assembled <= 32'd0;
    end else begin
      case (phase)
        2'd0:    bytes[7:0]   <= rx_word;
        2'd1:    bytes[15:8]  <= rx_word;
        2'd2:    bytes[23:16] <= rx_word;
        default: assembled    <= {rx_word, bytes};
      endcase
    end
  end

  // Bit-slip and word delay on the core clock
  assign stream = {current, previous};

  assign aligned = stream[bitslip +: 32];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      current  <= 32'd0;
      previous <= 32'd0;
      delayed  <= 32'd0;
    end else begin
      current  <= assembled;
      previous <= current;
      delayed  <= aligned;
    end
  end

  assign data = word_delay ? delayed : aligned;

endmodule
