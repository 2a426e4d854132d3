// ---------------------------------------------------------------------------
// lane_train.sv  per-lane trim, deskew, framing and margin sequencer
// ---------------------------------------------------------------------------

module lane_train (
  input  logic        clk,
  input  logic        rst_n,

  // Global control
  input  logic        enable,
  input  logic        start,
  input  logic        abort,
  input  logic        skip_margin,
  input  logic [7:0]  settle,
  input  logic [7:0]  ref_settle,
  input  logic [7:0]  trim_samples,
  input  logic [7:0]  scan_samples,
  input  logic [7:0]  deskew_cycles,
  input  logic [7:0]  frame_cycles,
  input  logic [5:0]  half_ui,
  input  logic [7:0]  eye_floor,
  input  logic [7:0]  eye_target,
  input  logic [6:0]  scan_shift,
  input  logic [31:0] mon_copy,
  input  logic [15:0] timeout_trim,
  input  logic [15:0] timeout_deskew,
  input  logic [15:0] timeout_frame,
  input  logic [15:0] timeout_align,
  input  logic [15:0] timeout_margin,

  // Received data and monitor
  input  logic [31:0] rx_aligned,
  input  logic        error_any,
  input  logic        m0,
  input  logic        m1,

  // Word alignment
  output logic        framed,
  output logic        marker_seen,
  input  logic        align_done,
  input  logic        align_ok,
  input  logic        align_delay,

  // Analog and datapath codes
  output logic [27:0] trim,
  output logic [6:0]  trim_mon,
  output logic [5:0]  rtrim,
  output logic [5:0]  deskew,
  output logic [5:0]  mon_deskew,
  output logic [2:0]  mon_phase,
  output logic [6:0]  dac,
  output logic        mon_sel,
  output logic        oe,
  output logic [3:0]  pattern,
  output logic [4:0]  bitslip,
  output logic        word_delay,
  output logic        count_errors,

  // Status and results
  output logic [4:0]  state,
  output logic        trained,
  output logic        failed,
  output logic [2:0]  cause,
  output logic [4:0]  fail_state,
  output logic        margin_done,
  output logic        margin_failed,
  output logic [2:0]  margin_cause,
  output logic [6:0]  trim_mon_amp,
  output logic [6:0]  trim_mon_pad,
  output logic [11:0] flips,
  output logic [6:0]  level_idle,
  output logic [6:0]  level_ones,
  output logic [6:0]  level_zeros,
  output logic [6:0]  level_alt,
  output logic [7:0]  eye_height,
  output logic [7:0]  eye_width,
  output logic [6:0]  eye_center,
  output logic [2:0]  scan_phase,
  output logic [5:0]  scan_deskew
);

  // -------------------------------------------------------------------------
  // Encodings
  // -------------------------------------------------------------------------

  localparam logic [4:0] S_IDLE       = 5'd0;
  localparam logic [4:0] S_MON_TRIM   = 5'd1;
  localparam logic [4:0] S_REF_SWEEP  = 5'd2;
  localparam logic [4:0] S_DATA_TRIM  = 5'd3;
  localparam logic [4:0] S_DESKEW     = 5'd4;
  localparam logic [4:0] S_FRAME      = 5'd5;
  localparam logic [4:0] S_ALIGN      = 5'd6;
  localparam logic [4:0] S_PAD_TRIM   = 5'd7;
  localparam logic [4:0] S_LEVEL      = 5'd8;
  localparam logic [4:0] S_EYE_CENTER = 5'd9;
  localparam logic [4:0] S_EYE_UP     = 5'd10;
  localparam logic [4:0] S_EYE_DOWN   = 5'd11;
  localparam logic [4:0] S_WIDTH_UP   = 5'd12;
  localparam logic [4:0] S_WIDTH_DOWN = 5'd13;
  localparam logic [4:0] S_MISSION    = 5'd14;
  localparam logic [4:0] S_FAILED     = 5'd15;

  localparam logic [2:0] C_NONE    = 3'd0;
  localparam logic [2:0] C_TRIM    = 3'd1;
  localparam logic [2:0] C_DESKEW  = 3'd2;
  localparam logic [2:0] C_FRAMING = 3'd3;
  localparam logic [2:0] C_ALIGN   = 3'd4;
  localparam logic [2:0] C_TIMEOUT = 3'd5;
  localparam logic [2:0] C_LEVEL   = 3'd6;

  localparam logic [3:0] P_IDLE    = 4'd0;
  localparam logic [3:0] P_PRBS7   = 4'd1;
  localparam logic [3:0] P_FRAME   = 4'd3;
  localparam logic [3:0] P_RUN     = 4'd3;   // first of the level patterns
  localparam logic [3:0] P_MISSION = 4'd15;

  localparam logic [31:0] FRAME_WORD  = 32'h0000ffff;
  localparam logic [31:0] MARKER_WORD = 32'ha55ac33c;

  // Signed search index 0..126 to sign-magnitude, index 63 is code zero
  function automatic logic [6:0] trim_code(input logic [7:0] index);
    if (index >= 8'd63)
      return {1'b1, index[5:0] - 6'd63};
    else
      return {1'b0, 6'd63 - index[5:0]};
  endfunction

  function automatic logic [5:0] ref_code(input logic [6:0] index);
    if (index >= 7'd31)
      return {1'b1, index[4:0] - 5'd31};
    else
      return {1'b0, 5'd31 - index[4:0]};
  endfunction

  // -------------------------------------------------------------------------
  // Monitor copy and synchroniser
  // -------------------------------------------------------------------------

  logic       copy_m1;
  logic [1:0] mon_sync;
  logic       mon_sample;

  assign copy_m1    = mon_copy[{mon_phase, mon_deskew[5:4]}];
  assign mon_sample = mon_sync[1];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      mon_sync <= 2'b00;
    else
      mon_sync <= {mon_sync[0], copy_m1 ? m1 : m0};
  end

  // -------------------------------------------------------------------------
  // Measurement: settle, then count
  // -------------------------------------------------------------------------

  logic       measure_start;
  logic       long_settle;
  logic       measure_busy;
  logic       measure_settling;
  logic       measure_done;
  logic [7:0] measure_left;
  logic [7:0] measure_length;
  logic [7:0] mon_ones;
  logic [7:0] slicer_ones [4];
  logic       seen_error;
  logic       frame_match;

  always @(*) begin
    case (state)
      S_DESKEW:                                         measure_length = deskew_cycles;
      S_FRAME:                                          measure_length = frame_cycles;
      S_EYE_CENTER, S_EYE_UP, S_EYE_DOWN,
      S_WIDTH_UP, S_WIDTH_DOWN:                         measure_length = scan_samples;
      default:                                          measure_length = trim_samples;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      measure_busy     <= 1'b0;
      measure_settling <= 1'b0;
      measure_done     <= 1'b0;
      measure_left     <= 8'd0;
      mon_ones         <= 8'd0;
      for (int k = 0; k < 4; k++)
        slicer_ones[k] <= 8'd0;
      seen_error       <= 1'b0;
      frame_match      <= 1'b0;
    end else begin
      measure_done <= 1'b0;
      if (measure_start) begin
        measure_busy     <= 1'b1;
        measure_settling <= 1'b1;
        measure_left     <= long_settle ? ref_settle : settle;
        mon_ones         <= 8'd0;
        for (int k = 0; k < 4; k++)
          slicer_ones[k] <= 8'd0;
        seen_error       <= 1'b0;
        frame_match      <= 1'b1;
      end else if (measure_busy) begin
        if (measure_settling) begin
          if (measure_left == 8'd0) begin
            measure_settling <= 1'b0;
            measure_left     <= (measure_length == 8'd0) ? 8'd1 : measure_length;
          end else
            measure_left <= measure_left - 8'd1;
        end else begin
          mon_ones <= mon_ones + {7'd0, mon_sample};
          for (int k = 0; k < 4; k++)
            slicer_ones[k] <= slicer_ones[k] + {7'd0, rx_aligned[k]};
          seen_error  <= seen_error | error_any;
          frame_match <= frame_match & (rx_aligned == FRAME_WORD);
          measure_left <= measure_left - 8'd1;
          if (measure_left == 8'd1) begin
            measure_busy <= 1'b0;
            measure_done <= 1'b1;
          end
        end
      end
    end
  end

  // Majority decisions over the count
  logic [3:0] slicer_high;
  logic       mon_high;
  logic       mon_on_target;
  logic       mon_below_target;

  always @(*) begin
    for (int k = 0; k < 4; k++)
      slicer_high[k] = {slicer_ones[k], 1'b0} >= {1'b0, measure_length};
    mon_high         = {mon_ones, 1'b0} >= {1'b0, measure_length};
    mon_on_target    = mon_ones == eye_target;
    mon_below_target = mon_ones < eye_target;
  end

  // -------------------------------------------------------------------------
  // Binary flip search
  // -------------------------------------------------------------------------
  // The search looks for the lowest index at which its predicate holds, with
  // the predicate false below and true above. lo == hi ends it.

  logic [7:0] search_lo;
  logic [7:0] search_hi;
  logic [7:0] search_mid;
  logic       predicate;
  logic [7:0] next_lo;
  logic [7:0] next_hi;
  logic       search_open;

  always @(*) begin
    search_mid = ({1'b0, search_lo} + {1'b0, search_hi}) >> 1;
    next_lo    = search_lo;
    next_hi    = search_hi;
    if (search_lo < search_hi) begin
      if (predicate)
        next_hi = search_mid;
      else
        next_lo = search_mid + 8'd1;
    end
    search_open = next_lo < next_hi;
  end

  // -------------------------------------------------------------------------
  // Sequencer registers
  // -------------------------------------------------------------------------

  logic [6:0]  index;
  logic [2:0]  step;
  logic        sub_point;
  logic        low_closed;
  logic [5:0]  flip_low;
  logic [5:0]  flip_high;
  logic [3:0]  flipped;
  logic [3:0]  flip_at_floor;
  logic [6:0]  trim_result [4];
  logic [5:0]  rtrim_result;
  logic [5:0]  deskew_result;
  logic [4:0]  slip_result;
  logic        delay_result;
  logic        mission_ready;

  // Deskew run tracking
  logic        last_pass;
  logic        solid;
  logic        fail_open;
  logic [5:0]  pass_count;
  logic [5:0]  pass_start;
  logic [5:0]  fail_start;
  logic        any_pass;
  logic        have_eye;
  logic [5:0]  eye_first;
  logic [5:0]  eye_last;
  logic        have_gap;
  logic [5:0]  gap_first;
  logic [5:0]  gap_last;

  // Monitor scan position
  logic [2:0]  base_phase;
  logic [5:0]  base_deskew;
  logic [6:0]  eye_upper;
  logic [5:0]  width_up;
  logic [5:0]  open_below;

  // Time-out
  logic [15:0] timer;
  logic [2:0]  phase_now;
  logic [2:0]  phase_last;
  logic [15:0] phase_limit;

  always @(*) begin
    case (state)
      S_MON_TRIM, S_REF_SWEEP, S_DATA_TRIM: begin phase_now = 3'd1; phase_limit = timeout_trim;   end
      S_DESKEW:                             begin phase_now = 3'd2; phase_limit = timeout_deskew; end
      S_FRAME:                              begin phase_now = 3'd3; phase_limit = timeout_frame;  end
      S_ALIGN:                              begin phase_now = 3'd4; phase_limit = timeout_align;  end
      S_PAD_TRIM, S_LEVEL, S_EYE_CENTER, S_EYE_UP,
      S_EYE_DOWN, S_WIDTH_UP, S_WIDTH_DOWN: begin phase_now = 3'd5; phase_limit = timeout_margin; end
      default:                              begin phase_now = 3'd0; phase_limit = 16'hffff;       end
    endcase
  end

  // Predicates of the searches
  always @(*) begin
    case (state)
      S_DATA_TRIM:               predicate = !slicer_high[step[1:0]];
      S_MON_TRIM, S_PAD_TRIM,
      S_LEVEL:                   predicate = !mon_high;
      S_EYE_UP:                  predicate = mon_below_target;
      S_EYE_DOWN:                predicate = mon_below_target || mon_on_target;
      S_WIDTH_UP, S_WIDTH_DOWN:  predicate = low_closed || !mon_on_target;
      default:                   predicate = 1'b0;
    endcase
  end

  // Reference midway between the lowest and highest flips. The sweep rises,
  // so the first slicer to flip gives the lowest and the last the highest.
  logic [6:0] flip_mid;
  logic [3:0] flipping;

  assign flip_mid = ({1'b0, flip_low} + {1'b0, flip_high}) >> 1;
  assign flipping = slicer_high & ~flipped;

  // Deskew runs
  logic       run_begins;
  logic       fail_begins;
  logic [5:0] run_first;
  logic [5:0] run_length;
  logic [5:0] min_run;

  assign run_begins  = index == 7'd0 || !last_pass;
  assign fail_begins = index == 7'd0 || (last_pass && (solid || pass_start == 6'd0));
  assign run_first   = run_begins ? index[5:0] : pass_start;
  assign run_length  = run_begins ? 6'd1 : pass_count + 6'd1;
  assign min_run     = (half_ui < 6'd2) ? 6'd1 : {1'b0, half_ui[5:1]};

  // Deskew centring: the earliest eye with failing codes on both sides, else
  // the failing run moved by half a UI the way that stays in range
  logic [6:0] gap_centre;
  logic [6:0] deskew_pick;
  logic       deskew_none;

  always @(*) begin
    gap_centre  = ({1'b0, gap_first} + {1'b0, gap_last}) >> 1;
    deskew_none = !any_pass;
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

  // Level of a pattern read, clamped to the DAC
  logic [6:0] level_read;
  assign level_read = (next_lo > 8'd127) ? 7'd127 : next_lo[6:0];

  assign open_below = next_lo[5:0] - 6'd1;

  // Scan start. The data deskew code is moved by SCAN_SHIFT so that the
  // monitor, which runs through mon_phsel, samples where the data slicers
  // do. The position is then carried over to a phase step (HALF_UI codes)
  // that leaves HALF_UI codes each way for the width. scan_at is offset by
  // 64 to stay unsigned.
  logic [7:0] scan_at;
  logic [7:0] scan_from;
  logic [2:0] scan_from_phase;
  logic [5:0] scan_from_deskew;

  always @(*) begin
    scan_at = {2'd0, deskew_result} + {scan_shift[6], scan_shift} + 8'd64;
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

  // Width test codes about the monitor's zero
  logic [7:0] floor_half;
  logic [7:0] test_low;
  logic [7:0] test_high;

  always @(*) begin
    floor_half = eye_floor >> 1;
    test_low   = (floor_half < 8'd64) ? 8'd64 - floor_half : 8'd0;
    test_high  = (floor_half < 8'd64) ? 8'd64 + floor_half : 8'd127;
  end

  // -------------------------------------------------------------------------
  // Sequencer
  // -------------------------------------------------------------------------

  task automatic search_init(input logic [7:0] lo, input logic [7:0] hi);
    search_lo <= lo;
    search_hi <= hi;
  endtask

  task automatic search_step();
    search_lo <= next_lo;
    search_hi <= next_hi;
  endtask

  task automatic fail(input logic [2:0] why);
    failed     <= 1'b1;
    cause      <= why;
    fail_state <= state;
    state      <= S_FAILED;
  endtask

  task automatic margin_end(input logic [2:0] why);
    margin_done   <= 1'b1;
    margin_failed <= why != C_NONE;
    margin_cause  <= why;
    state         <= S_MISSION;
    measure_start <= 1'b1;
  endtask

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= S_IDLE;
      trained       <= 1'b0;
      failed        <= 1'b0;
      cause         <= C_NONE;
      fail_state    <= S_IDLE;
      margin_done   <= 1'b0;
      margin_failed <= 1'b0;
      margin_cause  <= C_NONE;
      measure_start <= 1'b0;
      search_lo     <= 8'd0;
      search_hi     <= 8'd0;
      flip_low      <= 6'd0;
      flip_high     <= 6'd0;
      for (int k = 0; k < 4; k++)
        trim_result[k] <= 7'h40;
      index         <= 7'd0;
      step          <= 3'd0;
      sub_point     <= 1'b0;
      low_closed    <= 1'b0;
      flipped       <= 4'b0000;
      flip_at_floor <= 4'b0000;
      trim_mon_amp  <= 7'h40;
      trim_mon_pad  <= 7'h40;
      rtrim_result  <= 6'h20;
      deskew_result <= 6'd32;
      slip_result   <= 5'd0;
      delay_result  <= 1'b0;
      mission_ready <= 1'b0;
      long_settle   <= 1'b0;
      last_pass     <= 1'b0;
      solid         <= 1'b0;
      fail_open     <= 1'b0;
      pass_count    <= 6'd0;
      pass_start    <= 6'd0;
      fail_start    <= 6'd0;
      any_pass      <= 1'b0;
      have_eye      <= 1'b0;
      eye_first     <= 6'd0;
      eye_last      <= 6'd0;
      have_gap      <= 1'b0;
      gap_first     <= 6'd0;
      gap_last      <= 6'd0;
      base_phase    <= 3'd0;
      base_deskew   <= 6'd32;
      eye_upper     <= 7'd0;
      width_up      <= 6'd0;
      level_idle    <= 7'd0;
      level_ones    <= 7'd0;
      level_zeros   <= 7'd0;
      level_alt     <= 7'd0;
      eye_height    <= 8'd0;
      eye_width     <= 8'd0;
      eye_center    <= 7'd64;
      timer         <= 16'd0;
      phase_last    <= 3'd0;
    end else begin
      measure_start <= 1'b0;
      if (measure_done)
        long_settle <= 1'b0;

      // Phase timer
      phase_last <= phase_now;
      if (phase_now != phase_last)
        timer <= 16'd0;
      else if (timer != 16'hffff)
        timer <= timer + 16'd1;

      if (start && enable) begin
        state         <= S_MON_TRIM;
        trained       <= 1'b0;
        failed        <= 1'b0;
        cause         <= C_NONE;
        fail_state    <= S_IDLE;
        margin_done   <= 1'b0;
        margin_failed <= 1'b0;
        margin_cause  <= C_NONE;
        mission_ready <= 1'b0;
        for (int k = 0; k < 4; k++)
          trim_result[k] <= 7'h40;
        rtrim_result  <= 6'h20;
        deskew_result <= 6'd32;
        slip_result   <= 5'd0;
        delay_result  <= 1'b0;
        search_init(8'd0, 8'd127);
        measure_start <= 1'b1;
      end else if (abort && !trained && !failed && state != S_IDLE) begin
        fail(C_TIMEOUT);
      end else if (phase_now != 3'd0 && phase_now == phase_last && timer >= phase_limit) begin
        if (phase_now == 3'd5)
          margin_end(C_TIMEOUT);
        else
          fail(C_TIMEOUT);
      end else begin
        case (state)

          // Monitor trim on the amp output at DAC 64, idle line
          S_MON_TRIM: if (measure_done) begin
            search_step();
            if (search_open)
              measure_start <= 1'b1;
            else if (next_lo == 8'd0 || next_lo >= 8'd127)
              fail(C_TRIM);
            else begin
              trim_mon_amp  <= trim_code(next_lo);
              state         <= S_REF_SWEEP;
              index         <= 7'd0;
              flipped       <= 4'b0000;
              flip_at_floor <= 4'b0000;
              measure_start <= 1'b1;
            end
          end

          // Reference sweep with the data slicers at trim zero
          S_REF_SWEEP: begin
            if (measure_done) begin
              flipped <= flipped | flipping;
              if (flipping != 4'b0000 && flipped == 4'b0000)
                flip_low <= index[5:0];
              if ((flipped | flipping) == 4'b1111 && flipped != 4'b1111)
                flip_high <= index[5:0];
              if (index == 7'd0)
                flip_at_floor <= flipping;
              index <= index + 7'd1;
              if (index != 7'd62)
                measure_start <= 1'b1;
            end else if (index == 7'd63 && !measure_busy) begin
              if (flipped != 4'b1111 || flip_at_floor != 4'b0000)
                fail(C_TRIM);
              else begin
                // ref moves by up to half its range here, so the first
                // measurement waits the longer reference settling count
                rtrim_result  <= ref_code(flip_mid);
                long_settle   <= 1'b1;
                state         <= S_DATA_TRIM;
                step          <= 3'd0;
                search_init(8'd0, 8'd127);
                measure_start <= 1'b1;
              end
            end
          end

          // Data slicers one after another
          S_DATA_TRIM: if (measure_done) begin
            search_step();
            if (search_open)
              measure_start <= 1'b1;
            else if (next_lo == 8'd0 || next_lo >= 8'd127)
              fail(C_TRIM);
            else begin
              trim_result[step[1:0]] <= trim_code(next_lo);
              if (step != 3'd3) begin
                step          <= step + 3'd1;
                search_init(8'd0, 8'd127);
                measure_start <= 1'b1;
              end else begin
                state         <= S_DESKEW;
                index         <= 7'd0;
                last_pass     <= 1'b0;
                solid         <= 1'b0;
                fail_open     <= 1'b0;
                any_pass      <= 1'b0;
                have_eye      <= 1'b0;
                have_gap      <= 1'b0;
                measure_start <= 1'b1;
              end
            end
          end

          // Deskew sweep with the self-synchronising checker. A passing run
          // shorter than a quarter UI with failing codes on both sides is
          // taken as failing, because a code on the edge of a crossing can
          // pass one count by chance.
          S_DESKEW: begin
            if (measure_done) begin
              if (!seen_error) begin
                if (run_begins) begin
                  pass_start <= index[5:0];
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
                end else if (!solid && index == 7'd63) begin
                  any_pass <= 1'b1;
                  if (fail_open && !have_gap) begin
                    have_gap  <= 1'b1;
                    gap_first <= fail_start;
                    gap_last  <= run_first - 6'd1;
                  end
                end
              end else begin
                if (fail_begins)
                  fail_start <= index[5:0];
                if (last_pass && pass_start == 6'd0)
                  any_pass <= 1'b1;
                if (last_pass && solid && pass_start != 6'd0 && !have_eye) begin
                  have_eye  <= 1'b1;
                  eye_first <= pass_start;
                  eye_last  <= index[5:0] - 6'd1;
                end
                if (index == 7'd63 && !have_gap) begin
                  have_gap  <= 1'b1;
                  gap_first <= fail_begins ? 6'd63 : fail_start;
                  gap_last  <= 6'd63;
                end
                fail_open <= 1'b1;
                solid     <= 1'b0;
              end
              last_pass <= !seen_error;
              index     <= index + 7'd1;
              if (index != 7'd63)
                measure_start <= 1'b1;
            end else if (index == 7'd64 && !measure_busy) begin
              if (deskew_none)
                fail(C_DESKEW);
              else begin
                deskew_result <= deskew_pick[5:0];
                state         <= S_FRAME;
                index         <= 7'd0;
                measure_start <= 1'b1;
              end
            end
          end

          // Framing word at the final deskew code, one slip a measurement
          S_FRAME: if (measure_done) begin
            if (frame_match) begin
              slip_result <= index[4:0];
              state       <= S_ALIGN;
            end else if (index == 7'd31)
              fail(C_FRAMING);
            else begin
              index         <= index + 7'd1;
              measure_start <= 1'b1;
            end
          end

          // Marker word, shared with every lane
          S_ALIGN: if (align_done) begin
            if (align_ok) begin
              delay_result <= align_delay;
              trained      <= 1'b1;
              base_phase   <= scan_from_phase;
              base_deskew  <= scan_from_deskew;
              if (skip_margin)
                margin_end(C_NONE);
              else begin
                state         <= S_PAD_TRIM;
                search_init(8'd0, 8'd127);
                measure_start <= 1'b1;
              end
            end else
              fail(C_ALIGN);
          end

          // Monitor trimmed again on the idle pad
          S_PAD_TRIM: if (measure_done) begin
            search_step();
            if (search_open)
              measure_start <= 1'b1;
            else if (next_lo == 8'd0 || next_lo >= 8'd127)
              margin_end(C_TRIM);
            else begin
              trim_mon_pad  <= trim_code(next_lo);
              state         <= S_LEVEL;
              step          <= 3'd0;
              search_init(8'd0, 8'd128);
              measure_start <= 1'b1;
            end
          end

          // Level reads at the pad: idle, four runs of 16, two of 1010
          S_LEVEL: if (measure_done) begin
            search_step();
            if (search_open)
              measure_start <= 1'b1;
            else begin
              case (step)
                3'd0: level_idle <= level_read;
                3'd1: begin
                  level_ones  <= level_read;
                  level_zeros <= level_read;
                end
                3'd2, 3'd3, 3'd4: begin
                  if (next_lo > {1'b0, level_ones})
                    level_ones  <= level_read;
                  if (next_lo < {1'b0, level_zeros})
                    level_zeros <= level_read;
                end
                3'd5: level_alt <= level_read;
                default:
                  if (next_lo > {1'b0, level_alt})
                    level_alt <= level_read;
              endcase
              if (next_lo == 8'd0 || next_lo > 8'd127) begin
                margin_failed <= 1'b1;
                margin_cause  <= C_LEVEL;
              end
              if (step == 3'd6)
                state <= S_EYE_CENTER;
              else begin
                step <= step + 3'd1;
                search_init(8'd0, 8'd128);
              end
              measure_start <= 1'b1;
            end
          end

          // Eye on the amp output: flat count of ones against DAC code
          S_EYE_CENTER: if (measure_done) begin
            if (!mon_on_target) begin
              eye_height <= 8'd0;
              eye_width  <= 8'd0;
              eye_center <= 7'd64;
              margin_end(margin_failed ? margin_cause : C_NONE);
            end else begin
              state         <= S_WIDTH_UP;
              sub_point     <= 1'b0;
              search_init(8'd1, {2'd0, half_ui} + 8'd1);
              measure_start <= 1'b1;
            end
          end

          // Width: positions where both floor codes stay on the flat count
          S_WIDTH_UP, S_WIDTH_DOWN: if (measure_done) begin
            if (!sub_point) begin
              low_closed    <= !mon_on_target;
              sub_point     <= 1'b1;
              measure_start <= 1'b1;
            end else begin
              sub_point    <= 1'b0;
              search_step();
              if (search_open)
                measure_start <= 1'b1;
              else if (state == S_WIDTH_UP) begin
                width_up      <= next_lo[5:0] - 6'd1;
                state         <= S_WIDTH_DOWN;
                search_init(8'd1, {2'd0, half_ui} + 8'd1);
                measure_start <= 1'b1;
              end else begin
                // Height is read at the middle of the open positions
                eye_width     <= {2'd0, width_up} + {2'd0, next_lo[5:0]};
                base_deskew   <= base_deskew + {1'b0, width_up[5:1]} - {1'b0, open_below[5:1]};
                state         <= S_EYE_UP;
                search_init(8'd65, 8'd128);
                measure_start <= 1'b1;
              end
            end
          end

          // Height: flat count of ones against DAC code
          S_EYE_UP: if (measure_done) begin
            search_step();
            if (search_open)
              measure_start <= 1'b1;
            else begin
              eye_upper     <= next_lo[6:0] - 7'd1;
              state         <= S_EYE_DOWN;
              search_init(8'd0, 8'd65);
              measure_start <= 1'b1;
            end
          end

          S_EYE_DOWN: if (measure_done) begin
            search_step();
            if (search_open)
              measure_start <= 1'b1;
            else begin
              eye_height <= {1'b0, eye_upper} - {1'b0, next_lo[6:0]} + 8'd1;
              eye_center <= ({1'b0, eye_upper} + {1'b0, next_lo[6:0]}) >> 1;
              margin_end(margin_failed ? margin_cause : C_NONE);
            end
          end

          // Mission pattern, errors counted after one settling count
          S_MISSION: if (measure_done)
            mission_ready <= 1'b1;

          default: ;
        endcase
      end
    end
  end

  // -------------------------------------------------------------------------
  // Codes
  // -------------------------------------------------------------------------
  // Codes are set from the sequencer state and registered, so the analog
  // side sees one clean change a write.

  logic [6:0] trim_next [4];
  logic [6:0] trim_mon_next;
  logic [5:0] rtrim_next;
  logic [5:0] deskew_next;
  logic [5:0] mon_deskew_next;
  logic [2:0] mon_phase_next;
  logic [6:0] dac_next;
  logic       mon_sel_next;
  logic       oe_next;
  logic [3:0] pattern_next;
  logic [4:0] bitslip_next;
  logic [6:0] width_deskew;

  always @(*) begin
    for (int k = 0; k < 4; k++)
      trim_next[k] = (state == S_DATA_TRIM && step[1:0] == k) ? trim_code(search_mid) : trim_result[k];
    rtrim_next      = (state == S_REF_SWEEP && index <= 7'd62) ? ref_code(index) : rtrim_result;
    deskew_next     = (state == S_DESKEW && index <= 7'd63) ? index[5:0] : deskew_result;
    bitslip_next    = (state == S_FRAME) ? index[4:0] : slip_result;
    trim_mon_next   = trim_mon_amp;
    mon_sel_next    = 1'b0;
    dac_next        = 7'd64;
    oe_next         = 1'b0;
    pattern_next    = P_IDLE;
    mon_phase_next  = 3'd0;
    mon_deskew_next = 6'd32;

    if (state == S_WIDTH_UP)
      width_deskew = {1'b0, base_deskew} + search_mid[6:0];
    else if (state == S_WIDTH_DOWN)
      width_deskew = {1'b0, base_deskew} - search_mid[6:0];
    else
      width_deskew = {1'b0, base_deskew};

    case (state)
      S_MON_TRIM:  trim_mon_next = trim_code(search_mid);
      S_DESKEW: begin
        oe_next      = 1'b1;
        pattern_next = P_PRBS7;
      end
      S_FRAME, S_ALIGN: begin
        oe_next      = 1'b1;
        pattern_next = P_FRAME;
      end
      S_PAD_TRIM: begin
        trim_mon_next = trim_code(search_mid);
        mon_sel_next  = 1'b1;
      end
      S_LEVEL: begin
        trim_mon_next   = trim_mon_pad;
        mon_sel_next    = 1'b1;
        mon_phase_next  = base_phase;
        mon_deskew_next = base_deskew;
        dac_next        = (search_mid > 8'd127) ? 7'd127 : search_mid[6:0];
        oe_next         = step != 3'd0;
        pattern_next    = P_RUN + {1'b0, step} - 4'd1;
        if (step == 3'd0)
          pattern_next = P_IDLE;
      end
      S_EYE_CENTER, S_EYE_UP, S_EYE_DOWN, S_WIDTH_UP, S_WIDTH_DOWN: begin
        oe_next         = 1'b1;
        pattern_next    = P_PRBS7;
        mon_phase_next  = base_phase;
        mon_deskew_next = width_deskew[6] ? (state == S_WIDTH_UP ? 6'd63 : 6'd0) : width_deskew[5:0];
        if (state == S_EYE_UP || state == S_EYE_DOWN)
          dac_next = (search_mid > 8'd127) ? 7'd127 : search_mid[6:0];
        else if (state == S_WIDTH_UP || state == S_WIDTH_DOWN)
          dac_next = sub_point ? test_high[6:0] : test_low[6:0];
      end
      S_MISSION: begin
        oe_next      = 1'b1;
        pattern_next = P_MISSION;
      end
      default: ;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim       <= {4{7'h40}};
      trim_mon   <= 7'h40;
      rtrim      <= 6'h20;
      deskew     <= 6'd32;
      mon_deskew <= 6'd32;
      mon_phase  <= 3'd0;
      dac        <= 7'd64;
      mon_sel    <= 1'b0;
      oe         <= 1'b0;
      pattern    <= P_IDLE;
      bitslip    <= 5'd0;
      word_delay <= 1'b0;
    end else begin
      trim       <= {trim_next[3], trim_next[2], trim_next[1], trim_next[0]};
      trim_mon   <= trim_mon_next;
      rtrim      <= rtrim_next;
      deskew     <= deskew_next;
      mon_deskew <= mon_deskew_next;
      mon_phase  <= mon_phase_next;
      dac        <= dac_next;
      mon_sel    <= mon_sel_next;
      oe         <= oe_next;
      pattern    <= pattern_next;
      bitslip    <= bitslip_next;
      word_delay <= delay_result;
    end
  end

  // -------------------------------------------------------------------------
  // Outputs
  // -------------------------------------------------------------------------

  assign framed       = state == S_ALIGN;
  assign marker_seen  = state == S_ALIGN && rx_aligned == MARKER_WORD;
  assign count_errors = state == S_MISSION && mission_ready;
  assign flips        = {flip_high, flip_low};
  assign scan_phase   = base_phase;
  assign scan_deskew  = base_deskew;

endmodule
