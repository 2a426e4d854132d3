// ---------------------------------------------------------------------------
// gear_tx.sv  32-bit core word to 8 bits on ckw
// ---------------------------------------------------------------------------
// The core clock is phase[1] of the shared ckw counter, so the core word is
// taken at phase 3, two ckw cycles clear of either core edge. The registers
// carry data alone and flush within a word, so neither is reset.

module gear_tx (
  input  logic        ckw,
  input  logic [1:0]  phase,
  input  logic [31:0] word,
  output logic [7:0]  tx_word
);

  logic [23:0] hold;

  always_ff @(posedge ckw) begin
    case (phase)
      2'd3: begin
        hold    <= word[31:8];
        tx_word <= word[7:0];
      end
      2'd0:    tx_word <= hold[7:0];
      2'd1:    tx_word <= hold[15:8];
      default: tx_word <= hold[23:16];
    endcase
  end

endmodule
