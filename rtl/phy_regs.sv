// ---------------------------------------------------------------------------
// phy_regs.sv  APB register block on the core clock
// ---------------------------------------------------------------------------

module phy_regs #(
  parameter int LANES = 16
) (
  input  logic                clk,
  input  logic                rst_n,

  // APB
  input  logic [11:0]         paddr,
  input  logic                psel,
  input  logic                penable,
  input  logic                pwrite,
  input  logic [31:0]         pwdata,
  output logic [31:0]         prdata,
  output logic                pready,
  output logic                pslverr,

  // Global settings
  output logic                start,
  output logic                clear_errors,
  output logic                skip_margin,
  output logic [1:0]          pattern_select,
  output logic [15:0]         lane_enable,
  output logic [15:0]         lock_wait,
  output logic [7:0]          settle,
  output logic [7:0]          ref_settle,
  output logic [7:0]          trim_samples,
  output logic [7:0]          scan_samples,
  output logic [7:0]          deskew_cycles,
  output logic [7:0]          frame_cycles,
  output logic [5:0]          half_ui,
  output logic [7:0]          eye_floor,
  output logic [7:0]          eye_target,
  output logic [6:0]          scan_shift,
  output logic [31:0]         mon_copy,
  output logic [15:0]         timeout_total,

  // Global status
  input  logic [3:0]          global_status,
  input  logic [15:0]         failed_lanes,
  input  logic [19:0]         train_cycles,
  input  logic [3:0]          train_state,
  input  logic [17:0]         state_limit,

  // Lane status and results, lane i in bits [i*w +: w]
  input  logic [LANES-1:0]    trained,
  input  logic [LANES-1:0]    failed,
  input  logic [LANES-1:0]    margin_done,
  input  logic [LANES-1:0]    margin_failed,
  input  logic [3*LANES-1:0]  cause,
  input  logic [3*LANES-1:0]  margin_cause,
  input  logic [4*LANES-1:0]  fail_state,
  input  logic [28*LANES-1:0] trim,
  input  logic [7*LANES-1:0]  trim_mon,
  input  logic [7*LANES-1:0]  trim_mon_store,
  input  logic [6*LANES-1:0]  rtrim,
  input  logic [6*LANES-1:0]  deskew,
  input  logic [5*LANES-1:0]  bitslip,
  input  logic [LANES-1:0]    word_delay,
  input  logic [3*LANES-1:0]  scan_phase,
  input  logic [6*LANES-1:0]  scan_deskew,
  input  logic [28*LANES-1:0] levels,
  input  logic [7*LANES-1:0]  eye_upper,
  input  logic [7*LANES-1:0]  eye_lower,
  input  logic [6*LANES-1:0]  width,
  input  logic [16*LANES-1:0] errors,
  input  logic [LANES-1:0]    locked,
  input  logic [12*LANES-1:0] flips
);

  // -------------------------------------------------------------------------
  // Map
  // -------------------------------------------------------------------------

  localparam logic [11:0] A_CTRL          = 12'h000;
  localparam logic [11:0] A_STATUS        = 12'h004;
  localparam logic [11:0] A_LANE_ENABLE   = 12'h008;
  localparam logic [11:0] A_LOCK_WAIT     = 12'h00c;
  localparam logic [11:0] A_SETTLE        = 12'h010;
  localparam logic [11:0] A_COUNTS        = 12'h014;
  localparam logic [11:0] A_SCAN          = 12'h018;
  localparam logic [11:0] A_MON_COPY      = 12'h01c;
  localparam logic [11:0] A_TIMEOUT       = 12'h020;
  localparam logic [11:0] A_STATE_TIMEOUT = 12'h024;
  localparam logic [11:0] A_TRAIN_CYCLES  = 12'h02c;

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

  always_ff @(posedge clk) begin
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
          A_MON_COPY: mon_copy      <= pwdata;
          A_TIMEOUT:  timeout_total <= pwdata[15:0];
          default: ;
        endcase
      end
    end
  end

  // -------------------------------------------------------------------------
  // Reads, registered in the setup phase
  // -------------------------------------------------------------------------
  // Every lane field is picked by one indexed mux on the lane number, and
  // the differences and eye figures are formed once, after it.

  logic [2:0]  pick_cause;
  logic [2:0]  pick_margin_cause;
  logic [4:0]  pick_state;
  logic [3:0]  pick_fail_state;
  logic [27:0] pick_trim;
  logic [6:0]  pick_mon_amp;
  logic [6:0]  pick_mon_pad;
  logic [5:0]  pick_rtrim;
  logic [5:0]  pick_deskew;
  logic [4:0]  pick_bitslip;
  logic [2:0]  pick_scan_phase;
  logic [5:0]  pick_scan_deskew;
  logic [27:0] pick_levels;
  logic [6:0]  pick_upper;
  logic [6:0]  pick_lower;
  logic [5:0]  pick_width;
  logic [15:0] pick_errors;
  logic [11:0] pick_flips;

  assign pick_cause        = cause[3 * lane +: 3];
  assign pick_margin_cause = margin_cause[3 * lane +: 3];
  assign pick_state        = failed[lane] ? 5'd15 : lane_enable[lane] ? {1'b0, train_state} : 5'd0;
  assign pick_fail_state   = fail_state[4 * lane +: 4];
  assign pick_trim         = trim[28 * lane +: 28];
  assign pick_mon_amp      = trim_mon[7 * lane +: 7];
  assign pick_mon_pad      = trim_mon_store[7 * lane +: 7];
  assign pick_rtrim        = rtrim[6 * lane +: 6];
  assign pick_deskew       = deskew[6 * lane +: 6];
  assign pick_bitslip      = bitslip[5 * lane +: 5];
  assign pick_scan_phase   = scan_phase[3 * lane +: 3];
  assign pick_scan_deskew  = scan_deskew[6 * lane +: 6];
  assign pick_levels       = levels[28 * lane +: 28];
  assign pick_upper        = eye_upper[7 * lane +: 7];
  assign pick_lower        = eye_lower[7 * lane +: 7];
  assign pick_width        = width[6 * lane +: 6];
  assign pick_errors       = errors[16 * lane +: 16];
  assign pick_flips        = flips[12 * lane +: 12];

  // Levels are the last DAC code at which the monitor still decided 1. The
  // idle code is given as the first that decides 0, the others as their
  // distance from the idle read.
  logic [6:0] idle_raw;
  logic [6:0] idle_code;
  logic [7:0] ones_diff;
  logic [7:0] zeros_diff;
  logic [7:0] alt_diff;

  assign idle_raw   = pick_levels[6:0];
  assign idle_code  = (idle_raw == 7'd127) ? 7'd127 : idle_raw + 7'd1;
  assign ones_diff  = {1'b0, pick_levels[13:7]}  - {1'b0, idle_raw};
  assign zeros_diff = {1'b0, pick_levels[20:14]} - {1'b0, idle_raw};
  assign alt_diff   = {1'b0, pick_levels[27:21]} - {1'b0, idle_raw};

  // Eye: the upper code is the first above the flat count, the lower the
  // lowest on it, so the height is their difference
  logic [6:0] upper_code;
  logic [7:0] eye_height;
  logic [7:0] eye_width;
  logic [7:0] eye_centre;

  assign upper_code = (pick_upper == 7'd127) ? 7'd127 : pick_upper + 7'd1;
  assign eye_height = (upper_code > pick_lower) ? {1'b0, upper_code} - {1'b0, pick_lower} : 8'd0;
  assign eye_width  = {2'd0, pick_width};
  assign eye_centre = ({1'b0, upper_code} + {1'b0, pick_lower}) >> 1;

  logic [31:0] lane_read;
  logic [31:0] read_word;

  always @(*) begin
    case (word)
      3'd0: lane_read = {3'd0, 1'b0, pick_fail_state, 3'd0, pick_state, 5'd0, pick_margin_cause,
                         1'b0, pick_cause, margin_failed[lane], margin_done[lane], failed[lane],
                         trained[lane]};
      3'd1: lane_read = {1'b0, pick_trim[27:21], 1'b0, pick_trim[20:14],
                         1'b0, pick_trim[13:7], 1'b0, pick_trim[6:0]};
      3'd2: lane_read = {10'd0, pick_rtrim, 1'b0, pick_mon_pad, 1'b0, pick_mon_amp};
      3'd3: lane_read = {2'd0, pick_scan_deskew, 1'b0, pick_scan_phase, 3'd0, word_delay[lane],
                         3'd0, pick_bitslip, 2'd0, pick_deskew};
      3'd4: lane_read = {alt_diff, zeros_diff, ones_diff, 1'b0, idle_code};
      3'd5: lane_read = {1'b0, pick_lower, 1'b0, upper_code, eye_width, eye_height};
      3'd6: lane_read = {locked[lane], 15'd0, pick_errors};
      default: lane_read = {9'd0, eye_centre[6:0], 2'd0, pick_flips[11:6], 2'd0, pick_flips[5:0]};
    endcase
  end

  always @(*) begin
    read_word = 32'd0;
    if (lane_space)
      read_word = lane_read;
    else begin
      case (paddr)
        A_CTRL:          read_word = {26'd0, pattern_select, 1'b0, skip_margin, 2'd0};
        A_STATUS:        read_word = {failed_lanes, 12'd0, global_status};
        A_LANE_ENABLE:   read_word = {16'd0, lane_enable};
        A_LOCK_WAIT:     read_word = {16'd0, lock_wait};
        A_SETTLE:        read_word = {16'd0, ref_settle, settle};
        A_COUNTS:        read_word = {frame_cycles, deskew_cycles, scan_samples, trim_samples};
        A_SCAN:          read_word = {1'b0, scan_shift, eye_target, eye_floor, 2'd0, half_ui};
        A_MON_COPY:      read_word = mon_copy;
        A_TIMEOUT:       read_word = {16'd0, timeout_total};
        A_STATE_TIMEOUT: read_word = {4'd0, train_state, 6'd0, state_limit};
        A_TRAIN_CYCLES:  read_word = {12'd0, train_cycles};
        default:         read_word = 32'd0;
      endcase
    end
  end

  always_ff @(posedge clk) begin
    if (!rst_n)
      prdata <= 32'd0;
    else if (read_now)
      prdata <= read_word;
  end

endmodule
