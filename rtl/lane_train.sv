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
  input  logic                 clear_errors,

  // Lane status
  output logic [5*LANES-1:0]   lane_state,
  output logic [LANES-1:0]     trained,
  output logic [LANES-1:0]     failed,
  output logic [LANES-1:0]     margin_done,
  output logic [3:0]           state,
  output logic [17:0]          state_limit,

  // Register reads: one lane at a time, the lane at head
  input  logic                 read_request,
  input  logic                 error_request,
  input  logic [3:0]           read_lane,
  output logic [3:0]           head,
  output logic [3:0]           error_head,
  output logic                 posting,
  output logic                 view_trained,
  output logic                 view_failed,
  output logic                 view_aborted,
  output logic [3:0]           view_fail_state,
  output logic                 view_margin_done,
  output logic                 view_margin_failed,
  output logic [1:0]           view_margin_cause,
  output logic [27:0]          view_trim,
  output logic [6:0]           view_trim_mon,
  output logic [5:0]           view_rtrim,
  output logic [5:0]           view_deskew,
  output logic [4:0]           view_bitslip,
  output logic                 view_word_delay,
  output logic [2:0]           view_mon_phase,
  output logic [5:0]           view_scan_deskew,
  output logic [15:0]          view_errors,
  output logic [11:0]          ring_flips,
  output logic [27:0]          ring_levels,
  output logic [6:0]           ring_upper,
  output logic [6:0]           ring_lower,
  output logic [5:0]           ring_width,
  output logic [6:0]           ring_trim_mon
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

  localparam logic [3:0] P_IDLE    = 4'd0;
  localparam logic [3:0] P_PRBS7   = 4'd1;
  localparam logic [3:0] P_FRAME   = 4'd3;
  localparam logic [3:0] P_MISSION = 4'd15;

  // Cycles of a measurement beyond its settling and sample counts, with the
  // cycle that ends each search
  localparam logic [8:0]  OVERHEAD    = 9'd6;
  localparam logic [17:0] ALIGN_LIMIT = 18'd256;

  // Allowance for the lane-serial work of a state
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
  logic       search_finish;
  logic [6:0] search_first;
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
  logic       widthing;

  assign search_invert = state == S_WIDTH_DOWN || state == S_EYE_DOWN;
  assign widthing      = state == S_WIDTH_UP || state == S_WIDTH_DOWN;
  assign trimming      = state == S_MON_TRIM || state == S_DATA_TRIM || state == S_PAD_TRIM;
  assign searching     = trimming || state == S_REF_SWEEP || state == S_LEVEL || state == S_EYE_UP
                      || state == S_EYE_DOWN || widthing;

  always @(*) begin
    case (state)
      S_REF_SWEEP, S_WIDTH_UP: search_first = 7'b0100000;
      S_WIDTH_DOWN:            search_first = 7'b0011111;
      S_EYE_DOWN:              search_first = 7'b0111111;
      default:                 search_first = 7'b1000000;
    endcase
  end

  // Measurements a trial: the width's two test codes, the four run
  // patterns of the ones and zeros reads and the two 1010 patterns
  always @(*) begin
    if (widthing || (state == S_LEVEL && step == 3'd3))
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
  logic [8:0] preload;
  logic [8:0] half_length;

  always @(*) begin
    half_length = ({1'b0, length} + 9'd1) >> 1;
    if (refine != 2'd0)
      preload = -{1'b0, length};
    else if (state >= S_EYE_CENTRE && state <= S_WIDTH_DOWN)
      preload = -{1'b0, eye_target};
    else
      preload = -half_length;
  end

  // DAC: the search, or the width's test codes about the monitor's zero
  logic [7:0] floor_half;
  logic [6:0] dac_test;
  logic [6:0] dac_rest;
  logic       dac_searched;

  always @(*) begin
    floor_half = eye_floor >> 1;
    if (sub[0])
      dac_test = (floor_half < 8'd64) ? 7'd64 + floor_half[6:0] : 7'd127;
    else
      dac_test = (floor_half < 8'd64) ? 7'd64 - floor_half[6:0] : 7'd0;
    dac_rest     = widthing ? dac_test : 7'd64;
    dac_searched = (state == S_LEVEL || state == S_EYE_UP || state == S_EYE_DOWN) && !search_load;
  end

  // Deskew sweep: a passing run ending before code index counts when it
  // is at least a quarter UI long, so its start must not pass run_limit
  logic [5:0] min_run;
  logic       run_real;
  logic [5:0] run_limit;

  assign min_run   = (half_ui < 6'd2) ? 6'd1 : {1'b0, half_ui[5:1]};
  assign run_real  = index >= min_run;
  assign run_limit = index - min_run;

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
  // Lane view
  // -------------------------------------------------------------------------
  // The lane-serial circuit and the register reads see the live state of
  // one lane at a time, the lane at head, through one indexed mux.

  localparam int VIEW = 7 + 6 + 6 + 2 + 4 + 3 + 2 + 5 + 1;

  logic [LANES-1:0]   live;
  logic [LANES-1:0]   aborted;
  logic [LANES-1:0]   margin_failed;
  logic [LANES-1:0]   eye_open;
  logic [LANES-1:0]   nearer;
  logic [LANES-1:0]   last_pass;
  logic [LANES-1:0]   seen_fail;
  logic [LANES-1:0]   have_eye;
  logic [4*LANES-1:0] fail_state;
  logic [2*LANES-1:0] margin_cause;
  logic [7*LANES-1:0] search_value;
  logic [6*LANES-1:0] mark;
  logic [5*LANES-1:0] pending;
  logic [VIEW-1:0]    lane_view [LANES];

  logic [6:0] view_search;
  logic [5:0] view_mark;
  logic       view_live;
  logic       view_open;
  logic       view_nearer;
  logic       view_last_pass;
  logic       view_seen_fail;
  logic       view_have_eye;

  for (genvar i = 0; i < LANES; i++) begin : pack
    assign lane_view[i] = {search_value[7 * i +: 7], mark[6 * i +: 6], live[i], eye_open[i],
                           nearer[i], last_pass[i], seen_fail[i], have_eye[i], trained[i], failed[i],
                           fail_state[4 * i +: 4], aborted[i], margin_done[i], margin_failed[i],
                           margin_cause[2 * i +: 2], bitslip[5 * i +: 5], word_delay[i]};
  end

  assign {view_search, view_mark, view_live, view_open, view_nearer, view_last_pass, view_seen_fail,
          view_have_eye, view_trained, view_failed, view_fail_state, view_aborted,
          view_margin_done, view_margin_failed, view_margin_cause, view_bitslip,
          view_word_delay} = lane_view[head];

  // -------------------------------------------------------------------------
  // Lane-serial results
  // -------------------------------------------------------------------------
  // Results that need arithmetic, and every code and result that is read
  // back, are formed here for the lane at head, one lane a cycle, while the
  // result ring turns by one lane. The state and step name the work: the
  // codes after each search, the reference midway between the flips, the
  // deskew code from the run tracker, the scan start, the level and eye
  // reads, and the width and its middle.

  // Fields of a result entry
  localparam int R_SCAN_PHASE  = 0;
  localparam int R_SCAN_DESKEW = 3;
  localparam int R_DESKEW      = 9;
  localparam int R_RTRIM       = 15;
  localparam int R_TRIM        = 21;
  localparam int R_TRIM_PAD    = 49;
  localparam int R_TRIM_AMP    = 56;
  localparam int R_WIDTH       = 63;
  localparam int R_LOWER       = 69;
  localparam int R_UPPER       = 76;
  localparam int R_LEVELS      = 83;
  localparam int R_FLIP_LOW    = 111;
  localparam int R_FLIP_HIGH   = 117;
  localparam int RESULT        = 123;

  localparam logic [RESULT-1:0] RESULT_RESET = {6'd0, 6'd0, 28'd0, 7'd63, 7'd64, 6'd0, 7'h40, 7'h40,
                                                {4{7'h40}}, 6'h20, 6'd32, 6'd32, 3'd0};

  logic [3:0]       post_count;
  logic             post_last;
  logic             rotate;
  logic [LANES-1:0] post_write;
  logic             post_fail;
  logic [5:0]       post_code;
  logic [6:0]       post_trim;
  logic [2:0]       post_phase;
  logic [3:0]       post_copy;
  logic [5:0]       deskew_code;

  logic [LANES-1:0] folding;
  logic             error_rotate;

  assign error_rotate = count_errors || (error_request && read_lane != error_head);

  assign post_last = posting && post_count == 4'(LANES - 1);
  assign rotate    = posting || (read_request && read_lane != head);

  always @(*) begin
    post_write          = '0;
    post_write[head]    = posting;
    folding             = '0;
    folding[error_head] = error_rotate;
  end

  always_ff @(posedge clk) begin
    if (!rst_n)
      head <= 4'd0;
    else if (rotate)
      head <= head + 4'd1;
    if (!posting)
      post_count <= 4'd0;
    else
      post_count <= post_count + 4'd1;
  end

  // Result ring: entry 0 belongs to the lane at head, and the entry that
  // leaves it re-enters at the far end with the new result
  logic [RESULT-1:0] ring [LANES];
  logic [RESULT-1:0] result;
  logic [RESULT-1:0] result_next;

  assign result = ring[0];

  always_ff @(posedge clk) begin
    if (!rst_n || start)
      for (int j = 0; j < LANES; j++)
        ring[j] <= RESULT_RESET;
    else if (rotate) begin
      for (int j = 0; j < LANES - 1; j++)
        ring[j] <= ring[j + 1];
      ring[LANES - 1] <= result_next;
    end
  end

  // Count of failing words. A ring of its own keeps each lane's count and
  // turns every cycle while errors are counted, and the failing words that
  // wait in the lane are added as it passes error_head. A read of the count
  // waits for its lane.
  logic [15:0] error_ring [LANES];
  logic [16:0] error_sum;
  logic [4:0]  view_pending;

  assign view_pending = pending[5 * error_head +: 5];
  assign error_sum    = {1'b0, error_ring[0]} + {12'd0, view_pending};
  assign view_errors  = error_sum[16] ? 16'hffff : error_sum[15:0];

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      error_head <= 4'd0;
      for (int j = 0; j < LANES; j++)
        error_ring[j] <= 16'd0;
    end else if (start || clear_errors) begin
      for (int j = 0; j < LANES; j++)
        error_ring[j] <= 16'd0;
    end else if (error_rotate) begin
      error_head <= error_head + 4'd1;
      for (int j = 0; j < LANES - 1; j++)
        error_ring[j] <= error_ring[j + 1];
      error_ring[LANES - 1] <= view_errors;
    end
  end


  assign ring_flips       = {result[R_FLIP_HIGH +: 6], result[R_FLIP_LOW +: 6]};
  assign ring_levels      = result[R_LEVELS +: 28];
  assign ring_upper       = result[R_UPPER +: 7];
  assign ring_lower       = result[R_LOWER +: 7];
  assign ring_width       = result[R_WIDTH +: 6];
  assign ring_trim_mon    = result[R_TRIM_PAD +: 7];
  assign view_trim_mon    = result[R_TRIM_AMP +: 7];
  assign view_trim        = result[R_TRIM +: 28];
  assign view_rtrim       = result[R_RTRIM +: 6];
  assign view_deskew      = result[R_DESKEW +: 6];
  assign view_scan_deskew = result[R_SCAN_DESKEW +: 6];
  assign view_mon_phase   = result[R_SCAN_PHASE +: 3];

  // Reference midway between the lowest and highest flip. A flip found on
  // the positive side lies at index 32 + m, on the negative side at 31 - m,
  // where index 0 is rtrim -31.
  logic [5:0] flip_now;
  logic [6:0] flip_sum;
  logic [5:0] flip_mid;
  logic [5:0] mid_code;

  assign flip_now = {view_search[5], view_search[4:0] ^ {5{!view_search[5]}}};
  assign flip_sum = {1'b0, result[R_FLIP_LOW +: 6]} + {1'b0, flip_now};
  assign flip_mid = flip_sum[6:1];
  assign mid_code = (flip_mid >= 6'd31) ? {1'b1, flip_mid[4:0] + 5'd1} : {1'b0, ~flip_mid[4:0]};

  // Deskew code from the tracker: the centre of the earliest passing run
  // with failing codes on both sides, else of the first failing run moved
  // by half a UI the way that stays in range. With no such run, the
  // failing run reaches from the first failing code to the start of the
  // run that ends the sweep.
  logic [6:0] eye_sum;
  logic [5:0] gap_last;
  logic [6:0] gap_centre;
  logic [6:0] deskew_pick;
  logic       any_pass;

  always @(*) begin
    eye_sum    = {1'b0, view_search[5:0]} + {1'b0, view_mark} - 7'd1;
    gap_last   = view_last_pass ? view_search[5:0] - 6'd1 : 6'd63;
    gap_centre = ({1'b0, view_mark} + {1'b0, gap_last}) >> 1;
    any_pass   = !view_seen_fail || view_have_eye || view_mark != 6'd0 || view_last_pass;
    if (!view_seen_fail)
      deskew_pick = 7'd32;
    else if (view_have_eye)
      deskew_pick = eye_sum >> 1;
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
    scan_at = {2'd0, result[R_DESKEW +: 6]} + {scan_shift[6], scan_shift} + 8'd64;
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
  logic [5:0] width_now;

  assign edge_sum  = {1'b0, result[R_WIDTH +: 6]} + {1'b0, view_search[5:0]};
  assign width_now = view_open ? result[R_WIDTH +: 6] - view_search[5:0] + 6'd1 : 6'd0;

  // A trim search ends on the code before its flip. The refinement then
  // counts there and one step further out, and the lane goes back a step
  // where the flip lies nearer to the code before it.
  logic [5:0] step_up;
  logic [5:0] step_back;
  logic [6:0] trim_found;

  assign step_up    = view_search[5:0] + 6'd1;
  assign step_back  = view_search[5:0] - 6'd1;
  assign trim_found = {view_search[6], view_nearer ? view_search[5:0] : step_back};

  always @(*) begin
    post_fail  = 1'b0;
    post_trim  = result[R_TRIM_AMP +: 7];
    post_phase = scan_from_phase;
    post_copy  = mon_copy[4 * scan_from_phase +: 4];
    case (state)
      S_MON_TRIM, S_DATA_TRIM,
      S_PAD_TRIM:  post_code = (refine == 2'd1) ? step_up : step_back;
      S_REF_SWEEP: post_code = mid_code;
      S_DESKEW: begin
        post_code = deskew_pick[5:0];
        post_fail = !any_pass;
      end
      S_ALIGN:     post_code = scan_from_deskew;
      default:     post_code = view_open ? edge_sum[6:1] : result[R_SCAN_DESKEW +: 6];
    endcase
    deskew_code = posting ? post_code : index;
  end

  // The entry of the lane at head with the new result of the state
  always @(*) begin
    result_next = result;
    if (posting && view_live)
      case (state)
        S_MON_TRIM:
          if (refine == 2'd2)
            result_next[R_TRIM_AMP +: 7] = trim_found;
        S_REF_SWEEP:
          if (step == 3'd0)
            result_next[R_FLIP_LOW +: 6] = flip_now;
          else begin
            result_next[R_FLIP_HIGH +: 6] = flip_now;
            result_next[R_RTRIM +: 6]     = mid_code;
          end
        S_DATA_TRIM:
          if (refine == 2'd2)
            result_next[R_TRIM + 7 * step[1:0] +: 7] = trim_found;
        S_DESKEW:
          result_next[R_DESKEW +: 6] = deskew_pick[5:0];
        S_ALIGN: begin
          result_next[R_SCAN_DESKEW +: 6] = scan_from_deskew;
          result_next[R_SCAN_PHASE +: 3]  = scan_from_phase;
        end
        S_PAD_TRIM:
          if (refine == 2'd2)
            result_next[R_TRIM_PAD +: 7] = trim_found;
        S_LEVEL:
          result_next[R_LEVELS + 7 * step[1:0] +: 7] = view_search;
        S_WIDTH_UP:
          if (view_open)
            result_next[R_WIDTH +: 6] = view_search[5:0];
        S_WIDTH_DOWN: begin
          result_next[R_WIDTH +: 6]       = width_now;
          result_next[R_SCAN_DESKEW +: 6] = post_code;
        end
        S_EYE_UP:
          if (view_open)
            result_next[R_UPPER +: 7] = view_search;
        S_EYE_DOWN:
          if (view_open)
            result_next[R_LOWER +: 7] = view_search;
        default: ;
      endcase
  end

  // -------------------------------------------------------------------------
  // Sequencer
  // -------------------------------------------------------------------------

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
    state  <= next;
    step   <= 3'd0;
    index  <= 6'd0;
    refine <= 2'd0;
  endtask

  always_ff @(posedge clk) begin
    measure_load  <= 1'b0;
    search_load   <= 1'b0;
    search_finish <= 1'b0;
    if (!rst_n) begin
      posting       <= 1'b0;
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
      posting <= 1'b0;
      enter(S_MON_TRIM);
      mission_ready <= 1'b0;
      begin_search(3'd6);
    end else if (timeout) begin
      posting <= 1'b0;
      state   <= trained != '0 ? S_MISSION : S_IDLE;
      mission_ready <= 1'b0;
      measure_load  <= trained != '0;
    end else if (state != S_IDLE && !any_live) begin
      posting <= 1'b0;
      state   <= S_IDLE;
    end else if (posting) begin

      // Lane-serial work, then the state goes on
      if (post_last && refine == 2'd1) begin
        posting      <= 1'b0;
        refine       <= 2'd2;
        accumulate   <= 1'b1;
        measure_load <= 1'b1;
      end else if (post_last) begin
        posting <= 1'b0;
        case (state)
          S_MON_TRIM: begin
            enter(S_REF_SWEEP);
            begin_search(3'd5);
          end
          S_DATA_TRIM:
            if (step != 3'd3) begin
              step <= step + 3'd1;
              begin_search(3'd6);
            end else begin
              enter(S_DESKEW);
              measure_load <= 1'b1;
            end
          S_PAD_TRIM: begin
            enter(S_LEVEL);
            begin_search(3'd6);
          end
          S_REF_SWEEP:
            if (step == 3'd0) begin
              step <= 3'd1;
              begin_search(3'd5);
            end else begin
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
          S_LEVEL:
            if (step != 3'd3) begin
              step <= step + 3'd1;
              begin_search(3'd6);
            end else begin
              enter(S_EYE_CENTRE);
              measure_load <= 1'b1;
            end
          S_WIDTH_UP: begin
            enter(S_WIDTH_DOWN);
            begin_search(3'd5);
          end
          S_WIDTH_DOWN: begin
            enter(S_EYE_UP);
            begin_search(3'd6);
          end
          S_EYE_UP: begin
            enter(S_EYE_DOWN);
            begin_search(3'd6);
          end
          default: begin
            enter(S_MISSION);
            measure_load <= 1'b1;
          end
        endcase
      end
    end else if (search_finish) begin

      // Next search, step or state, in the cycle after a search ends
      case (state)
        S_FRAME:
          if (all_framed || index == 6'd31)
            enter(S_ALIGN);
          else begin
            index        <= index + 6'd1;
            measure_load <= 1'b1;
          end
        S_EYE_CENTRE: begin
          enter(S_WIDTH_UP);
          begin_search(3'd5);
        end
        default:
          posting <= 1'b1;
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
          end else if (refine == 2'd1)
            posting <= 1'b1;
          else
            search_finish <= 1'b1;
      endcase
    end else if (state == S_ALIGN && align_done)
      posting <= 1'b1;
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
      .search_first  (search_first),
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
      .deskew_code   (deskew_code),
      .run_real      (run_real),
      .run_limit     (run_limit),
      .sub_first     (sub == 2'd0),
      .sub_last      (sub_last),
      .sub_all       (sub_all),
      .dac_searched  (dac_searched),
      .dac_rest      (dac_rest),
      .timeout       (timeout),
      .abort         (abort),
      .skip_margin   (skip_margin),
      .copy_start    (mon_copy[3:0]),
      .posting       (posting),
      .post_write    (post_write[i]),
      .post_fail     (post_fail),
      .post_code     (post_code),
      .post_trim     (post_trim),
      .post_phase    (post_phase),
      .post_copy     (post_copy),
      .rx_aligned    (rx_aligned[32 * i +: 32]),
      .error_any     (error_any[i]),
      .count_errors  (count_errors),
      .clear_errors  (clear_errors || start),
      .folding       (folding[i]),
      .pending       (pending[5 * i +: 5]),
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
      .deskew        (deskew[6 * i +: 6]),
      .mon_deskew    (mon_deskew[6 * i +: 6]),
      .mon_phase     (mon_phase[3 * i +: 3]),
      .dac           (dac[7 * i +: 7]),
      .oe            (oe[i]),
      .bitslip       (bitslip[5 * i +: 5]),
      .word_delay    (word_delay[i]),
      .live          (live[i]),
      .trained       (trained[i]),
      .failed        (failed[i]),
      .aborted       (aborted[i]),
      .fail_state    (fail_state[4 * i +: 4]),
      .margin_done   (margin_done[i]),
      .margin_failed (margin_failed[i]),
      .margin_cause  (margin_cause[2 * i +: 2]),
      .eye_open      (eye_open[i]),
      .nearer        (nearer[i]),
      .search_value  (search_value[7 * i +: 7]),
      .scan_deskew   (),
      .last_pass     (last_pass[i]),
      .seen_fail     (seen_fail[i]),
      .have_eye      (have_eye[i]),
      .mark          (mark[6 * i +: 6])
    );

    assign lane_state[5 * i +: 5] = failed[i] ? {1'b0, S_FAILED} : live[i] ? {1'b0, state} : 5'd0;

  end

endmodule
