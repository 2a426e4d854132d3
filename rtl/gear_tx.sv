// ---------------------------------------------------------------------------
// gear_tx.sv  32-bit core word to 8 bits on ckw, with the pattern mux
// ---------------------------------------------------------------------------
// The core clock is phase[1] of the shared ckw counter, so the core word is
// taken at phase 3, two ckw cycles clear of either core edge, and its upper
// bytes shift down one a cycle. The PRBS and fixed-pattern bytes arrive on
// ckw already, so only tx_data passes the hold register. The registers
// carry data alone and flush within a word, so neither is reset.

module gear_tx (
  input  logic        ckw,
  input  logic [1:0]  phase,
  input  logic [31:0] word,
  input  logic        send_word,
  input  logic        send_prbs,
  input  logic [7:0]  prbs_byte,
  input  logic [7:0]  fixed_byte,
  output logic [7:0]  tx_word
);

  logic [23:0] hold;
  logic [7:0]  word_byte;

  assign word_byte = (phase == 2'd3) ? word[7:0] : hold[7:0];

  always_ff @(posedge ckw) begin
    if (send_word)
      hold <= (phase == 2'd3) ? word[31:8] : {hold[23:16], hold[23:8]};
    tx_word <= send_word ? word_byte : send_prbs ? prbs_byte : fixed_byte;
  end

endmodule
