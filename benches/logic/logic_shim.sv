// ---------------------------------------------------------------------------
// logic_shim.sv  one word a lane a core cycle to and from phy_top
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module logic_shim (
  input  logic          rst_n,
  input  logic [11:0]   paddr,
  input  logic          psel,
  input  logic          penable,
  input  logic          pwrite,
  input  logic [31:0]   pwdata,
  output logic [31:0]   prdata,
  output logic          pready,
  output logic          pslverr,
  input  logic [511:0]  rx_words,
  input  logic [31:0]   monitor,
  input  logic          data_mode,
  output logic          word_clk,
  output logic          core_clk,
  output logic [511:0]  tx_words,
  output logic [511:0]  rx_data,
  output logic [1039:0] codes,
  output logic [15:0]   code_epoch,
  output logic [15:0]   lanes_ended
);

  // Word clocks, ckw_rx 180 ps after ckw
  logic ckw    = 1'b0;
  logic ckw_rx = 1'b0;

  always #250 ckw = !ckw;

  initial begin
    #180;
    forever #250 ckw_rx = !ckw_rx;
  end

  logic          tx_clk;
  logic [127:0]  tx_word;
  logic [127:0]  rx_word;
  logic [15:0]   oe;
  logic [447:0]  trim;
  logic [111:0]  trim_mon;
  logic [95:0]   rtrim;
  logic [95:0]   deskew;
  logic [95:0]   mon_deskew;
  logic [47:0]   mon_phase;
  logic [111:0]  dac;
  logic [15:0]   mon_sel;
  logic [511:0]  tx_data;
  logic [31:0]   tx_count = '0;

  phy_top u_phy (
    .ckw        (ckw),
    .ckw_rx     (ckw_rx),
    .rst_n      (rst_n),
    .core_clk   (core_clk),
    .tx_clk     (tx_clk),
    .paddr      (paddr),
    .psel       (psel),
    .penable    (penable),
    .pwrite     (pwrite),
    .pwdata     (pwdata),
    .prdata     (prdata),
    .pready     (pready),
    .pslverr    (pslverr),
    .tx_data    (tx_data),
    .rx_data    (rx_data),
    .tx_word    (tx_word),
    .oe         (oe),
    .rx_word    (rx_word),
    .trim       (trim),
    .trim_mon   (trim_mon),
    .rtrim      (rtrim),
    .deskew     (deskew),
    .mon_deskew (mon_deskew),
    .mon_phase  (mon_phase),
    .dac        (dac),
    .mon_sel    (mon_sel),
    .m0         (monitor[15:0]),
    .m1         (monitor[31:16])
  );

  // Lanes trained or failed, read by the bench every cycle in one access
  assign lanes_ended = u_phy.lane_trained | u_phy.lane_failed;

  // Core data: the same count on every lane
  always @(posedge tx_clk)
    tx_count <= tx_count + 32'd1;

  assign tx_data = data_mode ? {16{tx_count}} : '0;

  // TX bytes to words on the bench word clock, RX words to bytes on ckw_rx
  logic [1:0] tx_slot = 2'd0;
  logic [1:0] rx_slot = 2'd0;

  assign word_clk = tx_slot[1];

  always @(posedge ckw)
    tx_slot <= tx_slot + 2'd1;

  always @(posedge ckw_rx)
    rx_slot <= rx_slot + 2'd1;

  for (genvar i = 0; i < 16; i++) begin : lane
    logic [23:0] tx_bytes = '0;
    logic [31:0] tx_held  = '0;
    logic [31:0] rx_held  = '0;
    logic [7:0]  rx_byte  = '0;

    assign tx_words[32 * i +: 32] = tx_held;
    assign rx_word[8 * i +: 8]    = rx_byte;

    always @(posedge ckw) begin
      case (tx_slot)
        2'd0:    tx_bytes[7:0]   <= tx_word[8 * i +: 8];
        2'd1:    tx_bytes[15:8]  <= tx_word[8 * i +: 8];
        2'd2:    tx_bytes[23:16] <= tx_word[8 * i +: 8];
        default: tx_held         <= {tx_word[8 * i +: 8], tx_bytes};
      endcase
    end

    always @(posedge ckw_rx) begin
      case (rx_slot)
        2'd0: begin
          rx_held <= rx_words[32 * i +: 32];
          rx_byte <= rx_words[32 * i +: 8];
        end
        2'd1:    rx_byte <= rx_held[15:8];
        2'd2:    rx_byte <= rx_held[23:16];
        default: rx_byte <= rx_held[31:24];
      endcase
    end
  end

  // Codes of every lane and a count of their changes
  logic [1039:0] codes_last = '0;

  initial code_epoch = '0;

  for (genvar i = 0; i < 16; i++) begin : code
    assign codes[65 * i +: 65] = {mon_sel[i], oe[i], dac[7 * i +: 7], mon_phase[3 * i +: 3],
                                  mon_deskew[6 * i +: 6], deskew[6 * i +: 6], rtrim[6 * i +: 6],
                                  trim_mon[7 * i +: 7], trim[28 * i +: 28]};
  end

  always @(posedge ckw) begin
    if (codes !== codes_last) begin
      codes_last <= codes;
      code_epoch <= code_epoch + 16'd1;
    end
  end

endmodule
