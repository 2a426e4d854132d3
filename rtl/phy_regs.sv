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

  // The lane at head, read through the lane view
  output logic                read_request,
  output logic                error_request,
  output logic [3:0]          read_lane,
  input  logic [3:0]          head,
  input  logic [3:0]          error_head,
  input  logic                posting,
  input  logic                view_trained,
  input  logic                view_failed,
  input  logic                view_aborted,
  input  logic [3:0]          view_fail_state,
  input  logic                view_margin_done,
  input  logic                view_margin_failed,
  input  logic [1:0]          view_margin_cause,
  input  logic [27:0]         view_trim,
  input  logic [6:0]          view_trim_mon,
  input  logic [5:0]          view_rtrim,
  input  logic [5:0]          view_deskew,
  input  logic [4:0]          view_bitslip,
  input  logic                view_word_delay,
  input  logic [2:0]          view_mon_phase,
  input  logic [5:0]          view_scan_deskew,
  input  logic [15:0]         view_errors,
  input  logic                view_locked,
  input  logic [11:0]         ring_flips,
  input  logic [27:0]         ring_levels,
  input  logic [6:0]          ring_upper,
  input  logic [6:0]          ring_lower,
  input  logic [5:0]          ring_width,
  input  logic [6:0]          ring_trim_mon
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

  logic       captured;
  logic       at_lane;

  assign write_now    = psel && penable && pwrite;
  assign read_now     = psel && !pwrite && !captured && (!lane_space || at_lane);
  assign lane_space   = paddr[11:9] == 3'b001;
  assign lane         = paddr[8:5];
  assign word         = paddr[4:2];
  assign at_lane      = (word == 3'd6) ? error_head == lane : head == lane && !posting;
  assign read_request  = psel && !pwrite && lane_space && word != 3'd6 && !captured;
  assign error_request = psel && !pwrite && lane_space && word == 3'd6 && !captured;
  assign read_lane    = lane;
  assign pready       = pwrite || !lane_space || captured;
  assign pslverr      = 1'b0;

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
  // A lane word is read when its lane comes to head, which the result ring
  // turns to while pready is held low. The differences and eye figures are
  // formed once, after the lane view.

  logic [2:0] cause;
  logic [2:0] margin_cause;
  logic [4:0] lane_state;

  always @(*) begin
    case (view_fail_state)
      4'd1, 4'd2, 4'd3: cause = 3'd1;
      4'd4:             cause = 3'd2;
      4'd5:             cause = 3'd3;
      4'd6:             cause = 3'd4;
      default:          cause = 3'd1;
    endcase
    if (view_aborted)
      cause = 3'd5;
    if (!view_failed)
      cause = 3'd0;
    case (view_margin_cause)
      2'd1:    margin_cause = 3'd1;
      2'd2:    margin_cause = 3'd6;
      2'd3:    margin_cause = 3'd7;
      default: margin_cause = 3'd0;
    endcase
  end

  assign lane_state = view_failed ? 5'd15 : lane_enable[head] ? {1'b0, train_state} : 5'd0;

  // Levels are the last DAC code at which the monitor still decided 1. The
  // idle code is given as the first that decides 0, the others as their
  // distance from the idle read.
  logic [6:0] idle_raw;
  logic [6:0] idle_code;
  logic [7:0] ones_diff;
  logic [7:0] zeros_diff;
  logic [7:0] alt_diff;

  assign idle_raw   = ring_levels[6:0];
  assign idle_code  = (idle_raw == 7'd127) ? 7'd127 : idle_raw + 7'd1;
  assign ones_diff  = {1'b0, ring_levels[13:7]}  - {1'b0, idle_raw};
  assign zeros_diff = {1'b0, ring_levels[20:14]} - {1'b0, idle_raw};
  assign alt_diff   = {1'b0, ring_levels[27:21]} - {1'b0, idle_raw};

  // Eye: the upper code is the first above the flat count, the lower the
  // lowest on it, so the height is their difference
  logic [6:0] upper_code;
  logic [7:0] eye_height;
  logic [7:0] eye_centre;

  assign upper_code = (ring_upper == 7'd127) ? 7'd127 : ring_upper + 7'd1;
  assign eye_height = (upper_code > ring_lower) ? {1'b0, upper_code} - {1'b0, ring_lower} : 8'd0;
  assign eye_centre = ({1'b0, upper_code} + {1'b0, ring_lower}) >> 1;

  logic [31:0] lane_read;
  logic [31:0] read_word;

  always @(*) begin
    case (word)
      3'd0: lane_read = {4'd0, view_fail_state, 3'd0, lane_state, 5'd0,
                         margin_cause, 1'b0, cause, view_margin_failed, view_margin_done,
                         view_failed, view_trained};
      3'd1: lane_read = {1'b0, view_trim[27:21], 1'b0, view_trim[20:14],
                         1'b0, view_trim[13:7], 1'b0, view_trim[6:0]};
      3'd2: lane_read = {10'd0, view_rtrim, 1'b0, ring_trim_mon, 1'b0, view_trim_mon};
      3'd3: lane_read = {2'd0, view_scan_deskew, 1'b0, view_mon_phase, 3'd0, view_word_delay,
                         3'd0, view_bitslip, 2'd0, view_deskew};
      3'd4: lane_read = {alt_diff, zeros_diff, ones_diff, 1'b0, idle_code};
      3'd5: lane_read = {1'b0, ring_lower, 1'b0, upper_code, 2'd0, ring_width, eye_height};
      3'd6: lane_read = {view_locked, 15'd0, view_errors};
      default: lane_read = {9'd0, eye_centre[6:0], 2'd0, ring_flips[11:6], 2'd0, ring_flips[5:0]};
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
    if (!rst_n) begin
      prdata   <= 32'd0;
      captured <= 1'b0;
    end else if (read_now) begin
      prdata   <= read_word;
      captured <= 1'b1;
    end else if (!psel || (penable && pready))
      captured <= 1'b0;
  end

endmodule
