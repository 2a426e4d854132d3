// ---------------------------------------------------------------------------
// lane_train.sv  one training sequencer stepping every lane together
// ---------------------------------------------------------------------------

module lane_train #(
  parameter int LANES = 16
) (
  input  logic                 clk,
  input  logic                 rst_n,

  // Global control
  input  logic [LANES-1:0]     enable,
  input  logic                 start,
  input  logic                 abort,
  input  logic                 skip_margin,
  input  logic [7:0]           settle,
  input  logic [7:0]           ref_settle,
  input  logic [7:0]           trim_samples,
  input  logic [7:0]           scan_samples,
  input  logic [7:0]           deskew_cycles,
  input  logic [7:0]           frame_cycles,
  input  logic [5:0]           half_ui,
  input  logic [7:0]           eye_floor,
  input  logic [7:0]           eye_target,
  input  logic [6:0]           scan_shift,
  input  logic [31:0]          mon_copy,

  // Received data and monitor
  input  logic [32*LANES-1:0]  rx_aligned,
  input  logic [LANES-1:0]     error_any,
  input  logic [LANES-1:0]     m0,
  input  logic [LANES-1:0]     m1,

  // Word alignment
  output logic [LANES-1:0]     framed,
  output logic [LANES-1:0]     marker_seen,
  input  logic                 align_done,
  input  logic [LANES-1:0]     align_ok,
  input  logic [LANES-1:0]     align_delay,

  // Analog and datapath codes
  output logic [28*LANES-1:0]  trim,
  output logic [7*LANES-1:0]   trim_mon,
  output logic [6*LANES-1:0]   rtrim,
  output logic [6*LANES-1:0]   deskew,
  output logic [6*LANES-1:0]   mon_deskew,
  output logic [3*LANES-1:0]   mon_phase,
  output logic [7*LANES-1:0]   dac,
  output logic                 mon_sel,
  output logic [LANES-1:0]     oe,
  output logic [3:0]           pattern,
  output logic [5*LANES-1:0]   bitslip,
  output logic [LANES-1:0]     word_delay,
  output logic                 count_errors,

  // Status and results
  output logic [5*LANES-1:0]   lane_state,
  output logic [LANES-1:0]     trained,
  output logic [LANES-1:0]     failed,
  output logic [3*LANES-1:0]   cause,
  output logic [4*LANES-1:0]   fail_state,
  output logic [LANES-1:0]     margin_done,
  output logic [LANES-1:0]     margin_failed,
  output logic [3*LANES-1:0]   margin_cause,
  output logic [7*LANES-1:0]   trim_mon_store,
  output logic [12*LANES-1:0]  flips,
  output logic [28*LANES-1:0]  levels,
  output logic [7*LANES-1:0]   eye_upper,
  output logic [7*LANES-1:0]   eye_lower,
  output logic [6*LANES-1:0]   width,
  output logic [3*LANES-1:0]   scan_phase,
  output logic [6*LANES-1:0]   scan_deskew,
  output logic [3:0]           state,
  output logic [17:0]          state_limit
);

  // -------------------------------------------------------------------------
  // Encodings
  // -------------------------------------------------------------------------

  localparam logic [3:0] S_IDLE       = 4'd0;
  localparam logic [3:0] S_MON_TRIM   = 4'd1;
  localparam logic [3:0] S_REF_SWEEP  = 4'd2;
  localparam logic [3:0] S_DATA_TRIM  = 4'd3;
  localparam logic [3:0] S_DESKEW     = 4'd4;
  localparam logic [3:0] S_FRAME      = 4'd5;
  localparam logic [3:0] S_ALIGN      = 4'd6;
  localparam logic [3:0] S_PAD_TRIM   = 4'd7;
  localparam logic [3:0] S_LEVEL      = 4'd8;
  localparam logic [3:0] S_EYE_CENTRE = 4'd9;
  localparam logic [3:0] S_EYE_UP     = 4'd10;
  localparam logic [3:0] S_EYE_DOWN   = 4'd11;
  localparam logic [3:0] S_WIDTH_UP   = 4'd12;
  localparam logic [3:0] S_WIDTH_DOWN = 4'd13;
  localparam logic [3:0] S_MISSION    = 4'd14;
  localparam logic [3:0] S_FAILED     = 4'd15;

  localparam logic [2:0] C_TRIM    = 3'd1;
  localparam logic [2:0] C_DESKEW  = 3'd2;
  localparam logic [2:0] C_FRAMING = 3'd3;
  localparam logic [2:0] C_ALIGN   = 3'd4;
  localparam logic [2:0] C_LEVEL   = 3'd6;
  localparam logic [2:0] C_EYE     = 3'd7;

  localparam logic [3:0] P_IDLE    = 4'd0;
  localparam logic [3:0] P_PRBS7   = 4'd1;
  localparam logic [3:0] P_FRAME   = 4'd3;
  localparam logic [3:0] P_MISSION = 4'd15;

  // Cycles of a measurement beyond its settling and sample counts, with the
  // cycle that ends each search
  localparam logic [8:0]  OVERHEAD    = 9'd6;
  localparam logic [17:0] ALIGN_LIMIT = 18'd256;

  // Allowance for the lane-serial work of a state (65 cycles a lane at most)
  localparam logic [17:0] POST_CYCLES = 18'd2048;

  logic [15:0] phase;

  always @(*) begin
    phase        = 16'd0;
    phase[state] = 1'b1;
  end

  // -------------------------------------------------------------------------
  // Measurement: settle, then count
  // -------------------------------------------------------------------------

  logic       measure_load;
  logic       accumulate;
  logic       long_settle;
  logic       measure_busy;
  logic       settling;
  logic       sampling;
  logic       measure_done;
  logic [7:0] measure_left;
  logic [7:0] samples;
  logic [7:0] settle_count;
  logic [7:0] length;

  always @(*) begin
    case (state)
      S_DESKEW:                                   samples = deskew_cycles;
      S_FRAME:                                    samples = frame_cycles;
      S_EYE_CENTRE, S_EYE_UP, S_EYE_DOWN,
      S_WIDTH_UP, S_WIDTH_DOWN:                   samples = scan_samples;
      default:                                    samples = trim_samples;
    endcase
    length       = (samples == 8'd0) ? 8'd1 : samples;
    settle_count = (long_settle || state == S_REF_SWEEP) ? ref_settle : settle;
  end

  assign sampling = measure_busy && !settling;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      measure_busy <= 1'b0;
      settling     <= 1'b0;
      measure_done <= 1'b0;
      measure_left <= 8'd0;
    end else begin
      measure_done <= 1'b0;
      if (measure_load) begin
        measure_busy <= 1'b1;
        settling     <= 1'b1;
        measure_left <= settle_count;
      end else if (settling) begin
        if (measure_left == 8'd0) begin
          settling     <= 1'b0;
          measure_left <= length;
        end else
          measure_left <= measure_left - 8'd1;
      end else if (measure_busy) begin
        measure_left <= measure_left - 8'd1;
        if (measure_left == 8'd1) begin
          measure_busy <= 1'b0;
          measure_done <= 1'b1;
        end
      end
    end
  end

  // -------------------------------------------------------------------------
  // Search control
  // -------------------------------------------------------------------------

  logic       search_load;
  logic       search_invert;

  assign search_invert = state == S_WIDTH_DOWN || state == S_EYE_DOWN;
  logic       search_finish;
  logic [2:0] search_bit;
  logic [1:0] refine;
  logic [1:0] sub;
  logic       sub_last;
  logic       sub_all;
  logic [2:0] step;
  logic [5:0] index;
  logic [6:0] bit_now;
  logic       trimming;
  logic       searching;

  assign trimming  = state == S_MON_TRIM || state == S_DATA_TRIM || state == S_PAD_TRIM;
  assign searching = trimming || state == S_REF_SWEEP || state == S_LEVEL || state == S_EYE_UP
                  || state == S_EYE_DOWN || state == S_WIDTH_UP || state == S_WIDTH_DOWN;

  // Measurements a trial: the width's two test codes, the four run
  // patterns of the ones and zeros reads and the two 1010 patterns
  always @(*) begin
    if (state == S_WIDTH_UP || state == S_WIDTH_DOWN || (state == S_LEVEL && step == 3'd3))
      sub_last = sub == 2'd1;
    else if (state == S_LEVEL && step != 3'd0)
      sub_last = sub == 2'd3;
    else
      sub_last = 1'b1;
    sub_all = state != S_LEVEL || step == 3'd2;
  end

  always @(*) begin
    bit_now = 7'd0;
    if (searching && refine == 2'd0)
      bit_now[search_bit] = 1'b1;
  end

  // Count preload: the sign of the count then gives the majority, or the
  // refined nearer code, and zero the eye's flat count
  logic [9:0] preload;
  logic [8:0] half_length;

  always @(*) begin
    half_length = ({1'b0, length} + 9'd1) >> 1;
    if (refine != 2'd0)
      preload = -{2'd0, length};
    else if (state >= S_EYE_CENTRE && state <= S_WIDTH_DOWN)
      preload = -{2'd0, eye_target};
    else
      preload = -{1'b0, half_length};
  end

  // Width test codes about the monitor's zero
  logic [7:0] floor_half;
  logic [6:0] dac_test;

  always @(*) begin
    floor_half = eye_floor >> 1;
    if (sub[0])
      dac_test = (floor_half < 8'd64) ? 7'd64 + floor_half[6:0] : 7'd127;
    else
      dac_test = (floor_half < 8'd64) ? 7'd64 - floor_half[6:0] : 7'd0;
  end

  // -------------------------------------------------------------------------
  // Time-out of the present state
  // -------------------------------------------------------------------------
  // Each state's limit is its measurement length shifted up to at least
  // twice its number of measurements, so it follows every count register.

  logic [17:0] timer;
  logic [3:0]  timer_state;
  logic [8:0]  per_measure;
  logic [3:0]  shift;
  logic        timeout;
  logic [2:0]  timeout_cause;

  always @(*) begin
    per_measure = {1'b0, settle_count} + {1'b0, length} + OVERHEAD;
    case (state)
      S_MON_TRIM, S_PAD_TRIM, S_REF_SWEEP,
      S_WIDTH_UP, S_WIDTH_DOWN:             shift = 4'd5;
      S_EYE_UP, S_EYE_DOWN:                 shift = 4'd4;
      S_FRAME:                              shift = 4'd6;
      S_EYE_CENTRE:                         shift = 4'd1;
      S_LEVEL:                              shift = 4'd8;
      default:                              shift = 4'd7;
    endcase
    state_limit = ((state == S_ALIGN) ? ALIGN_LIMIT : {9'd0, per_measure} << shift) + POST_CYCLES;
    case (state)
      S_DESKEW:                             timeout_cause = C_DESKEW;
      S_FRAME:                              timeout_cause = C_FRAMING;
      S_ALIGN:                              timeout_cause = C_ALIGN;
      S_LEVEL:                              timeout_cause = C_LEVEL;
      S_EYE_CENTRE, S_EYE_UP, S_EYE_DOWN,
      S_WIDTH_UP, S_WIDTH_DOWN:             timeout_cause = C_EYE;
      default:                              timeout_cause = C_TRIM;
    endcase
  end

  assign timeout = state != S_IDLE && state != S_MISSION && timer_state == state
                && timer >= state_limit;

  always_ff @(posedge clk) begin
    timer_state <= state;
    if (!rst_n || timer_state != state)
      timer <= 18'd0;
    else if (timer != 18'h3ffff)
      timer <= timer + 18'd1;
  end

  // -------------------------------------------------------------------------
  // Lane-serial results
  // -------------------------------------------------------------------------
  // Results that need arithmetic once a state are formed here for one lane
  // a cycle and written back: the reference midway between the flips, the
  // deskew code from the pass map, the scan start and the middle of the
  // eye's width.

  localparam logic [2:0] J_NONE   = 3'd0;
  localparam logic [2:0] J_MID    = 3'd1;
  localparam logic [2:0] J_PICK   = 3'd2;
  localparam logic [2:0] J_SCAN   = 3'd3;
  localparam logic [2:0] J_MIDDLE = 3'd4;

  logic [2:0]       job;
  logic [3:0]       post_lane;
  logic [6:0]       post_bit;
  logic             posting;
  logic             post_step;
  logic [LANES-1:0] post_write;
  logic [LANES-1:0] post_rotate;
  logic             post_fail;
  logic [5:0]       post_code;
  logic [2:0]       post_phase;
  logic [5:0]       post_width;
  logic [3:0]       post_copy;
  logic             post_last;

  logic [12*LANES-1:0] lane_flips;
  logic [6*LANES-1:0]  lane_deskew;
  logic [6*LANES-1:0]  lane_scan_deskew;
  logic [6*LANES-1:0]  lane_width;
  logic [7*LANES-1:0]  lane_search;
  logic [LANES-1:0]    lane_eye_open;
  logic [LANES-1:0]    lane_map_bit;

  logic [11:0] read_flips;
  logic [5:0]  read_deskew;
  logic [5:0]  read_scan;
  logic [5:0]  read_width;
  logic [5:0]  read_down;
  logic        read_open;
  logic        read_map;

  assign read_flips  = lane_flips[12 * post_lane +: 12];
  assign read_deskew = lane_deskew[6 * post_lane +: 6];
  assign read_scan   = lane_scan_deskew[6 * post_lane +: 6];
  assign read_width  = lane_width[6 * post_lane +: 6];
  assign read_down   = lane_search[7 * post_lane +: 6];
  assign read_open   = lane_eye_open[post_lane];
  assign read_map    = lane_map_bit[post_lane];

  assign posting   = job != J_NONE;
  assign post_step = job == J_PICK ? post_bit == 7'd64 : posting;
  assign post_last = post_step && post_lane == 4'(LANES - 1);

  always @(*) begin
    post_write  = '0;
    post_rotate = '0;
    post_write[post_lane]  = post_step;
    post_rotate[post_lane] = job == J_PICK && !post_bit[6];
  end

  // Reference midway between the lowest and highest flip
  logic [6:0] flip_sum;
  logic [5:0] flip_mid;
  logic [5:0] mid_code;

  assign flip_sum = {1'b0, read_flips[5:0]} + {1'b0, read_flips[11:6]};
  assign flip_mid = flip_sum[6:1];
  assign mid_code = (flip_mid >= 6'd31) ? {1'b1, flip_mid[4:0] + 5'd1} : {1'b0, ~flip_mid[4:0]};

  // Deskew runs of one lane's map, code post_bit. A passing run shorter
  // than a quarter UI with failing codes on both sides is taken as failing,
  // because a code on the edge of a crossing can pass one count by chance.
  logic       last_pass;
  logic       solid;
  logic       fail_open;
  logic [5:0] pass_count;
  logic [5:0] pass_start;
  logic [5:0] fail_start;
  logic       any_pass;
  logic       have_eye;
  logic [5:0] eye_first;
  logic [5:0] eye_last;
  logic       have_gap;
  logic [5:0] gap_first;
  logic [5:0] gap_last;
  logic [5:0] code;
  logic       run_begins;
  logic       fail_begins;
  logic [5:0] run_first;
  logic [5:0] run_length;
  logic [5:0] min_run;

  assign code        = post_bit[5:0];
  assign run_begins  = code == 6'd0 || !last_pass;
  assign fail_begins = code == 6'd0 || (last_pass && (solid || pass_start == 6'd0));
  assign run_first   = run_begins ? code : pass_start;
  assign run_length  = run_begins ? 6'd1 : pass_count + 6'd1;
  assign min_run     = (half_ui < 6'd2) ? 6'd1 : {1'b0, half_ui[5:1]};

  always_ff @(posedge clk) begin
    if (job != J_PICK || post_bit == 7'd64) begin
      last_pass <= 1'b0;
      solid     <= 1'b0;
      fail_open <= 1'b0;
      any_pass  <= 1'b0;
      have_eye  <= 1'b0;
      have_gap  <= 1'b0;
    end else begin
      if (read_map) begin
        if (run_begins) begin
          pass_start <= code;
          pass_count <= 6'd1;
        end else if (pass_count != 6'd63)
          pass_count <= pass_count + 6'd1;
        if (!solid && run_length >= min_run) begin
          solid    <= 1'b1;
          any_pass <= 1'b1;
          if (fail_open && !have_gap) begin
            have_gap  <= 1'b1;
            gap_first <= fail_start;
            gap_last  <= run_first - 6'd1;
          end
          fail_open <= 1'b0;
        end else if (!solid && code == 6'd63) begin
          any_pass <= 1'b1;
          if (fail_open && !have_gap) begin
            have_gap  <= 1'b1;
            gap_first <= fail_start;
            gap_last  <= run_first - 6'd1;
          end
        end
      end else begin
        if (fail_begins)
          fail_start <= code;
        if (last_pass && pass_start == 6'd0)
          any_pass <= 1'b1;
        if (last_pass && solid && pass_start != 6'd0 && !have_eye) begin
          have_eye  <= 1'b1;
          eye_first <= pass_start;
          eye_last  <= code - 6'd1;
        end
        if (code == 6'd63 && !have_gap) begin
          have_gap  <= 1'b1;
          gap_first <= fail_begins ? 6'd63 : fail_start;
          gap_last  <= 6'd63;
        end
        fail_open <= 1'b1;
        solid     <= 1'b0;
      end
      last_pass <= read_map;
    end
  end

  // The earliest eye with failing codes on both sides, else the failing run
  // moved by half a UI the way that stays in range
  logic [6:0] gap_centre;
  logic [6:0] deskew_pick;

  always @(*) begin
    gap_centre = ({1'b0, gap_first} + {1'b0, gap_last}) >> 1;
    if (have_eye)
      deskew_pick = ({1'b0, eye_first} + {1'b0, eye_last}) >> 1;
    else if (!have_gap)
      deskew_pick = 7'd32;
    else if (gap_centre >= {1'b0, half_ui})
      deskew_pick = gap_centre - {1'b0, half_ui};
    else if (gap_centre + {1'b0, half_ui} <= 7'd63)
      deskew_pick = gap_centre + {1'b0, half_ui};
    else
      deskew_pick = 7'd63;
  end

  // Scan start. The data deskew code moved by SCAN_SHIFT puts the monitor,
  // which runs through mon_phsel, where the data slicers sample. The
  // position is then carried over whole phase steps (HALF_UI codes) so that
  // HALF_UI codes are left each way for the width. scan_at is offset by 64
  // to stay unsigned.
  logic [7:0] scan_at;
  logic [7:0] scan_from;
  logic [2:0] scan_from_phase;
  logic [5:0] scan_from_deskew;

  always @(*) begin
    scan_at = {2'd0, read_deskew} + {scan_shift[6], scan_shift} + 8'd64;
    if (scan_at < 8'd64) begin
      scan_from_phase = 3'd6;
      scan_from       = scan_at + {1'b0, half_ui, 1'b0};
    end else if (scan_at < 8'd64 + {2'd0, half_ui}) begin
      scan_from_phase = 3'd7;
      scan_from       = scan_at + {2'd0, half_ui};
    end else if (scan_at > 8'd127) begin
      scan_from_phase = 3'd2;
      scan_from       = scan_at - {1'b0, half_ui, 1'b0};
    end else if (scan_at + {2'd0, half_ui} > 8'd127) begin
      scan_from_phase = 3'd1;
      scan_from       = scan_at - {2'd0, half_ui};
    end else begin
      scan_from_phase = 3'd0;
      scan_from       = scan_at;
    end
    if (scan_from < 8'd64)
      scan_from_deskew = 6'd0;
    else if (scan_from > 8'd127)
      scan_from_deskew = 6'd63;
    else
      scan_from_deskew = scan_from[5:0];
  end

  // Width in positions between the open edges, and the middle, where the
  // eye's height is read
  logic [6:0] edge_sum;

  assign edge_sum = {1'b0, read_width} + {1'b0, read_down};

  always @(*) begin
    post_fail  = 1'b0;
    post_phase = scan_from_phase;
    post_copy  = mon_copy[4 * scan_from_phase +: 4];
    post_width = read_open ? read_width - read_down + 6'd1 : 6'd0;
    case (job)
      J_MID:    post_code = mid_code;
      J_PICK: begin
        post_code = deskew_pick[5:0];
        post_fail = !any_pass;
      end
      J_SCAN:   post_code = scan_from_deskew;
      default:  post_code = read_open ? edge_sum[6:1] : read_scan;
    endcase
  end

  always_ff @(posedge clk) begin
    if (!rst_n || start || post_last) begin
      post_lane <= 4'd0;
      post_bit  <= 7'd0;
    end else if (job == J_PICK) begin
      if (post_bit == 7'd64) begin
        post_bit  <= 7'd0;
        post_lane <= post_lane + 4'd1;
      end else
        post_bit <= post_bit + 7'd1;
    end else if (posting)
      post_lane <= post_lane + 4'd1;
  end

  // -------------------------------------------------------------------------
  // Sequencer
  // -------------------------------------------------------------------------

  logic [LANES-1:0] live;
  logic             any_live;
  logic             all_framed;
  logic             mission_ready;

  assign any_live   = live != '0;
  assign all_framed = (framed | ~live) == '1;

  task automatic begin_search(input logic [2:0] top);
    search_load   <= 1'b1;
    search_bit    <= top;
    refine        <= 2'd0;
    sub           <= 2'd0;
    measure_load  <= 1'b1;
  endtask

  task automatic enter(input logic [3:0] next);
    state <= next;
    step  <= 3'd0;
    index <= 6'd0;
  endtask

  always_ff @(posedge clk) begin
    measure_load  <= 1'b0;
    search_load   <= 1'b0;
    search_finish <= 1'b0;
    if (!rst_n) begin
      job           <= J_NONE;
      state         <= S_IDLE;
      step          <= 3'd0;
      index         <= 6'd0;
      search_bit    <= 3'd0;
      refine        <= 2'd0;
      sub           <= 2'd0;
      accumulate    <= 1'b0;
      long_settle   <= 1'b0;
      mission_ready <= 1'b0;
    end else if (start) begin
      job <= J_NONE;
      enter(S_MON_TRIM);
      mission_ready <= 1'b0;
      begin_search(3'd6);
    end else if (timeout) begin
      job   <= J_NONE;
      state <= trained != '0 ? S_MISSION : S_IDLE;
      mission_ready <= 1'b0;
      measure_load  <= trained != '0;
    end else if (state != S_IDLE && !any_live) begin
      job   <= J_NONE;
      state <= S_IDLE;
    end else if (posting) begin

      // Lane-serial work, then the state goes on
      if (post_last) begin
        job <= J_NONE;
        case (state)
          S_REF_SWEEP: begin
            enter(S_DATA_TRIM);
            long_settle <= 1'b1;
            begin_search(3'd6);
          end
          S_DESKEW: begin
            enter(S_FRAME);
            measure_load <= 1'b1;
          end
          S_ALIGN:
            if (skip_margin) begin
              enter(S_MISSION);
              measure_load <= 1'b1;
            end else begin
              enter(S_PAD_TRIM);
              begin_search(3'd6);
            end
          default: begin
            enter(S_EYE_UP);
            begin_search(3'd6);
          end
        endcase
      end
    end else if (search_finish) begin

      // Next search, step or state, in the cycle after a search ends
      case (state)
        S_MON_TRIM: begin
          enter(S_REF_SWEEP);
          begin_search(3'd5);
        end
        S_REF_SWEEP:
          if (step == 3'd0) begin
            step <= 3'd1;
            begin_search(3'd5);
          end else
            job <= J_MID;
        S_DATA_TRIM:
          if (step != 3'd3) begin
            step <= step + 3'd1;
            begin_search(3'd6);
          end else begin
            enter(S_DESKEW);
            measure_load <= 1'b1;
          end
        S_DESKEW:
          job <= J_PICK;
        S_FRAME:
          if (all_framed || index == 6'd31)
            enter(S_ALIGN);
          else begin
            index        <= index + 6'd1;
            measure_load <= 1'b1;
          end
        S_PAD_TRIM: begin
          enter(S_LEVEL);
          begin_search(3'd6);
        end
        S_LEVEL:
          if (step != 3'd3) begin
            step <= step + 3'd1;
            begin_search(3'd6);
          end else begin
            enter(S_EYE_CENTRE);
            measure_load <= 1'b1;
          end
        S_EYE_CENTRE: begin
          enter(S_WIDTH_UP);
          begin_search(3'd5);
        end
        S_WIDTH_UP: begin
          enter(S_WIDTH_DOWN);
          begin_search(3'd5);
        end
        S_WIDTH_DOWN:
          job <= J_MIDDLE;
        S_EYE_UP: begin
          enter(S_EYE_DOWN);
          begin_search(3'd6);
        end
        default: begin
          enter(S_MISSION);
          measure_load  <= 1'b1;
        end
      endcase

    end else if (measure_done) begin
      accumulate  <= 1'b0;
      long_settle <= 1'b0;
      case (state)
        S_DESKEW:
          if (index == 6'd63)
            search_finish <= 1'b1;
          else begin
            index        <= index + 6'd1;
            measure_load <= 1'b1;
          end
        S_FRAME, S_EYE_CENTRE:
          search_finish <= 1'b1;
        S_MISSION:
          mission_ready <= 1'b1;
        default:
          if (!sub_last) begin
            sub          <= sub + 2'd1;
            measure_load <= 1'b1;
          end else if (refine == 2'd0 && search_bit != 3'd0) begin
            search_bit   <= search_bit - 3'd1;
            sub          <= 2'd0;
            measure_load <= 1'b1;
          end else if (refine == 2'd0 && trimming) begin
            refine       <= 2'd1;
            measure_load <= 1'b1;
          end else if (refine == 2'd1) begin
            refine       <= 2'd2;
            accumulate   <= 1'b1;
            measure_load <= 1'b1;
          end else
            search_finish <= 1'b1;
      endcase
    end else if (state == S_ALIGN && align_done)
      job <= J_SCAN;
  end

  // -------------------------------------------------------------------------
  // TX pattern and monitor input
  // -------------------------------------------------------------------------

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      pattern <= P_IDLE;
      mon_sel <= 1'b0;
    end else begin
      mon_sel <= state == S_PAD_TRIM || state == S_LEVEL;
      case (state)
        S_DESKEW, S_EYE_CENTRE, S_EYE_UP, S_EYE_DOWN,
        S_WIDTH_UP, S_WIDTH_DOWN:           pattern <= P_PRBS7;
        S_FRAME, S_ALIGN:                   pattern <= P_FRAME;
        S_LEVEL:                            pattern <= (step == 3'd0) ? P_IDLE
                                                     : (step == 3'd3) ? 4'd7 + {2'd0, sub}
                                                     : P_FRAME + {2'd0, sub};
        S_MISSION:                          pattern <= P_MISSION;
        default:                            pattern <= P_IDLE;
      endcase
    end
  end

  assign count_errors = state == S_MISSION && mission_ready;

  // -------------------------------------------------------------------------
  // Lanes
  // -------------------------------------------------------------------------

  for (genvar i = 0; i < LANES; i++) begin : lane

    lane_datapath u_path (
      .clk           (clk),
      .rst_n         (rst_n),
      .start         (start),
      .enable        (enable[i]),
      .phase         (phase),
      .state         (state),
      .step          (step),
      .search_load   (search_load),
      .bit_now       (bit_now),
      .search_invert (search_invert),
      .refine_first  (refine == 2'd1),
      .refine_second (refine == 2'd2),
      .search_finish (search_finish),
      .measure_load  (measure_load),
      .accumulate    (accumulate),
      .sampling      (sampling),
      .measure_done  (measure_done),
      .preload       (preload),
      .index         (index),
      .sub_first     (sub == 2'd0),
      .sub_last      (sub_last),
      .sub_all       (sub_all),
      .dac_test      (dac_test),
      .timeout       (timeout),
      .timeout_cause (timeout_cause),
      .abort         (abort),
      .skip_margin   (skip_margin),
      .copy_start    (mon_copy[3:0]),
      .posting       (posting),
      .post_write    (post_write[i]),
      .post_rotate   (post_rotate[i]),
      .post_fail     (post_fail),
      .post_code     (post_code),
      .post_phase    (post_phase),
      .post_width    (post_width),
      .post_copy     (post_copy),
      .map_bit       (lane_map_bit[i]),
      .rx_aligned    (rx_aligned[32 * i +: 32]),
      .error_any     (error_any[i]),
      .m0            (m0[i]),
      .m1            (m1[i]),
      .framed        (framed[i]),
      .marker_seen   (marker_seen[i]),
      .align_done    (align_done),
      .align_ok      (align_ok[i]),
      .align_delay   (align_delay[i]),
      .trim          (trim[28 * i +: 28]),
      .trim_mon      (trim_mon[7 * i +: 7]),
      .rtrim         (rtrim[6 * i +: 6]),
      .deskew        (lane_deskew[6 * i +: 6]),
      .mon_deskew    (mon_deskew[6 * i +: 6]),
      .mon_phase     (mon_phase[3 * i +: 3]),
      .dac           (dac[7 * i +: 7]),
      .oe            (oe[i]),
      .bitslip       (bitslip[5 * i +: 5]),
      .word_delay    (word_delay[i]),
      .live          (live[i]),
      .trained       (trained[i]),
      .failed        (failed[i]),
      .cause         (cause[3 * i +: 3]),
      .fail_state    (fail_state[4 * i +: 4]),
      .margin_done   (margin_done[i]),
      .margin_failed (margin_failed[i]),
      .margin_cause  (margin_cause[3 * i +: 3]),
      .trim_mon_store (trim_mon_store[7 * i +: 7]),
      .flips         (lane_flips[12 * i +: 12]),
      .levels        (levels[28 * i +: 28]),
      .eye_upper     (eye_upper[7 * i +: 7]),
      .eye_lower     (eye_lower[7 * i +: 7]),
      .width         (lane_width[6 * i +: 6]),
      .eye_open      (lane_eye_open[i]),
      .search_value  (lane_search[7 * i +: 7]),
      .scan_phase    (scan_phase[3 * i +: 3]),
      .scan_deskew   (lane_scan_deskew[6 * i +: 6])
    );

    assign lane_state[5 * i +: 5] = failed[i] ? {1'b0, S_FAILED} : live[i] ? {1'b0, state} : 5'd0;

  end

  assign flips       = lane_flips;
  assign deskew      = lane_deskew;
  assign scan_deskew = lane_scan_deskew;
  assign width       = lane_width;

endmodule
