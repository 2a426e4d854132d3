// ---------------------------------------------------------------------------
// gear_rx.sv  8 bits on ckw_rx to 32-bit core words, with bit-slip
// ---------------------------------------------------------------------------
// Bit-slip 8q + r moves the byte stream by r bits and delays it by q bytes
// on ckw_rx, so the core word needs no barrel shifter. The slip is
// quasi-static: it changes only between framing measurements, whose
// settling count covers the crossing. The assembled word changes at phase 3
// of the shared ckw_rx counter, two ckw_rx cycles clear of the core edge at
// phase 1. The registers carry data alone and flush within a few cycles, so
// none is reset.

module gear_rx (
  input  logic        ckw_rx,
  input  logic [1:0]  phase,
  input  logic [7:0]  rx_word,
  input  logic        clk,
  input  logic [4:0]  bitslip,
  input  logic        word_delay,
  output logic [31:0] aligned,
  output logic [31:0] previous,
  output logic [31:0] data
);

  logic [7:0]  last;
  logic [15:0] pair;
  logic [11:0] by4;
  logic [9:0]  by2;
  logic [7:0]  slipped;
  logic [7:0]  delay_line [3];
  logic [7:0]  delayed;
  logic [23:0] bytes;
  logic [31:0] assembled;

  // Bit slip within a byte, then whole bytes
  assign pair    = {rx_word, last};
  assign by4     = bitslip[2] ? pair[15:4] : pair[11:0];
  assign by2     = bitslip[1] ? by4[11:2]  : by4[9:0];
  assign slipped = bitslip[0] ? by2[9:1]   : by2[7:0];

  // The slipped byte enters the delay line q bytes from its end, so a
  // delay of q bytes passes q registers
  assign delayed = (bitslip[4:3] == 2'd0) ? slipped : delay_line[0];

  // Byte assembly on ckw_rx
  always_ff @(posedge ckw_rx) begin
    last          <= rx_word;
    delay_line[0] <= (bitslip[4:3] == 2'd1) ? slipped : delay_line[1];
    delay_line[1] <= (bitslip[4:3] == 2'd2) ? slipped : delay_line[2];
    delay_line[2] <= slipped;
    case (phase)
      2'd0:    bytes[7:0]   <= delayed;
      2'd1:    bytes[15:8]  <= delayed;
      2'd2:    bytes[23:16] <= delayed;
      default: assembled    <= {delayed, bytes};
    endcase
  end

  // Word delay on the core clock
  always_ff @(posedge clk) begin
    aligned  <= assembled;
    previous <= aligned;
  end

  assign data = word_delay ? previous : aligned;

endmodule
