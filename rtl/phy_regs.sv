// ---------------------------------------------------------------------------
// phy_regs.sv  APB register block on the core clock
// ---------------------------------------------------------------------------

module phy_regs (
  input  logic          clk,
  input  logic          rst_n,

  // APB
  input  logic [11:0]   paddr,
  input  logic          psel,
  input  logic          penable,
  input  logic          pwrite,
  input  logic [31:0]   pwdata,
  output logic [31:0]   prdata,
  output logic          pready,
  output logic          pslverr,

  // Global settings
  output logic          start,
  output logic          clear_errors,
  output logic          skip_margin,
  output logic [1:0]    pattern_select,
  output logic [15:0]   lane_enable,
  output logic [15:0]   lock_wait,
  output logic [7:0]    settle,
  output logic [7:0]    ref_settle,
  output logic [7:0]    trim_samples,
  output logic [7:0]    scan_samples,
  output logic [7:0]    deskew_cycles,
  output logic [7:0]    frame_cycles,
  output logic [5:0]    half_ui,
  output logic [7:0]    eye_floor,
  output logic [7:0]    eye_target,
  output logic [6:0]    scan_shift,
  output logic [31:0]   mon_copy,
  output logic [15:0]   timeout_trim,
  output logic [15:0]   timeout_deskew,
  output logic [15:0]   timeout_frame,
  output logic [15:0]   timeout_align,
  output logic [15:0]   timeout_margin,
  output logic [15:0]   timeout_total,

  // Status
  input  logic [3:0]    global_status,
  input  logic [15:0]   failed_lanes,
  input  logic [19:0]   train_cycles,
  input  logic [4095:0] lane_words
);

  // -------------------------------------------------------------------------
  // Map
  // -------------------------------------------------------------------------

  localparam logic [11:0] A_CTRL         = 12'h000;
  localparam logic [11:0] A_STATUS       = 12'h004;
  localparam logic [11:0] A_LANE_ENABLE  = 12'h008;
  localparam logic [11:0] A_LOCK_WAIT    = 12'h00c;
  localparam logic [11:0] A_SETTLE       = 12'h010;
  localparam logic [11:0] A_COUNTS       = 12'h014;
  localparam logic [11:0] A_SCAN         = 12'h018;
  localparam logic [11:0] A_MON_COPY     = 12'h01c;
  localparam logic [11:0] A_TIMEOUT_0    = 12'h020;
  localparam logic [11:0] A_TIMEOUT_1    = 12'h024;
  localparam logic [11:0] A_TIMEOUT_2    = 12'h028;
  localparam logic [11:0] A_TRAIN_CYCLES = 12'h02c;

  logic       write_now;
  logic       read_now;
  logic       lane_space;
  logic [3:0] lane;
  logic [2:0] word;

  assign write_now  = psel && penable && pwrite;
  assign read_now   = psel && !penable && !pwrite;
  assign lane_space = paddr[11:9] == 3'b001;
  assign lane       = paddr[8:5];
  assign word       = paddr[4:2];
  assign pready     = 1'b1;
  assign pslverr    = 1'b0;

  // -------------------------------------------------------------------------
  // Writes
  // -------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start          <= 1'b0;
      clear_errors   <= 1'b0;
      skip_margin    <= 1'b0;
      pattern_select <= 2'd0;
      lane_enable    <= 16'hffff;
      lock_wait      <= 16'd100;
      settle         <= 8'd16;
      ref_settle     <= 8'd64;
      trim_samples   <= 8'd16;
      scan_samples   <= 8'd127;
      deskew_cycles  <= 8'd8;
      frame_cycles   <= 8'd4;
      half_ui        <= 6'd21;
      eye_floor      <= 8'd8;
      eye_target     <= 8'd63;
      scan_shift     <= 7'd0;
      mon_copy       <= 32'h0000_0000;
      timeout_trim   <= 16'd4000;
      timeout_deskew <= 16'd4000;
      timeout_frame  <= 16'd2000;
      timeout_align  <= 16'd4000;
      timeout_margin <= 16'd30000;
      timeout_total  <= 16'd25000;
    end else begin
      start        <= 1'b0;
      clear_errors <= 1'b0;
      if (write_now) begin
        case (paddr)
          A_CTRL: begin
            start          <= pwdata[0];
            clear_errors   <= pwdata[1];
            skip_margin    <= pwdata[2];
            pattern_select <= pwdata[5:4];
          end
          A_LANE_ENABLE: lane_enable <= pwdata[15:0];
          A_LOCK_WAIT:   lock_wait   <= pwdata[15:0];
          A_SETTLE: begin
            settle     <= pwdata[7:0];
            ref_settle <= pwdata[15:8];
          end
          A_COUNTS: begin
            trim_samples  <= pwdata[7:0];
            scan_samples  <= pwdata[15:8];
            deskew_cycles <= pwdata[23:16];
            frame_cycles  <= pwdata[31:24];
          end
          A_SCAN: begin
            half_ui    <= pwdata[5:0];
            eye_floor  <= pwdata[15:8];
            eye_target <= pwdata[23:16];
            scan_shift <= pwdata[30:24];
          end
          A_MON_COPY: mon_copy <= pwdata;
          A_TIMEOUT_0: begin
            timeout_trim   <= pwdata[15:0];
            timeout_deskew <= pwdata[31:16];
          end
          A_TIMEOUT_1: begin
            timeout_frame <= pwdata[15:0];
            timeout_align <= pwdata[31:16];
          end
          A_TIMEOUT_2: begin
            timeout_margin <= pwdata[15:0];
            timeout_total  <= pwdata[31:16];
          end
          default: ;
        endcase
      end
    end
  end

  // -------------------------------------------------------------------------
  // Reads, registered in the setup phase
  // -------------------------------------------------------------------------

  logic [31:0] read_word;
  logic [31:0] lane_word [16];
  logic [31:0] lane_read;

  // Binary mux trees, word of every lane first and then the lane
  function automatic logic [31:0] pick8(input logic [255:0] words, input logic [2:0] select);
    logic [127:0] half;
    logic [63:0]  quarter;
    half    = select[2] ? words[255:128] : words[127:0];
    quarter = select[1] ? half[127:64]   : half[63:0];
    return select[0] ? quarter[63:32] : quarter[31:0];
  endfunction

  for (genvar i = 0; i < 16; i++) begin : pick
    assign lane_word[i] = pick8(lane_words[256 * i +: 256], word);
  end

  always @(*) begin
    lane_read = 32'd0;
    for (int i = 0; i < 16; i++)
      if (lane == i[3:0])
        lane_read = lane_word[i];
  end

  always_comb begin
    read_word = 32'd0;
    if (lane_space)
      read_word = lane_read;
    else begin
      case (paddr)
        A_CTRL:         read_word = {26'd0, pattern_select, 1'b0, skip_margin, 2'd0};
        A_STATUS:       read_word = {failed_lanes, 12'd0, global_status};
        A_LANE_ENABLE:  read_word = {16'd0, lane_enable};
        A_LOCK_WAIT:    read_word = {16'd0, lock_wait};
        A_SETTLE:       read_word = {16'd0, ref_settle, settle};
        A_COUNTS:       read_word = {frame_cycles, deskew_cycles, scan_samples, trim_samples};
        A_SCAN:         read_word = {1'b0, scan_shift, eye_target, eye_floor, 2'd0, half_ui};
        A_MON_COPY:     read_word = mon_copy;
        A_TIMEOUT_0:    read_word = {timeout_deskew, timeout_trim};
        A_TIMEOUT_1:    read_word = {timeout_align, timeout_frame};
        A_TIMEOUT_2:    read_word = {timeout_total, timeout_margin};
        A_TRAIN_CYCLES: read_word = {12'd0, train_cycles};
        default:        read_word = 32'd0;
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      prdata <= 32'd0;
    else if (read_now)
      prdata <= read_word;
  end

endmodule
