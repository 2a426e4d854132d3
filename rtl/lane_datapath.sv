// ---------------------------------------------------------------------------
// lane_datapath.sv  codes, counts and results of one lane
// ---------------------------------------------------------------------------

module lane_datapath (
  input  logic        clk,
  input  logic        rst_n,

  // Sequencer
  input  logic        start,
  input  logic        enable,
  input  logic [15:0] phase,
  input  logic [3:0]  state,
  input  logic [2:0]  step,
  input  logic        search_load,
  input  logic [6:0]  bit_now,
  input  logic        search_invert,
  input  logic        refine_first,
  input  logic        refine_second,
  input  logic        search_finish,
  input  logic        measure_load,
  input  logic        accumulate,
  input  logic        sampling,
  input  logic        measure_done,
  input  logic [9:0]  preload,
  input  logic [5:0]  index,
  input  logic        sub_first,
  input  logic        sub_last,
  input  logic        sub_all,
  input  logic [6:0]  dac_test,
  input  logic        timeout,
  input  logic [2:0]  timeout_cause,
  input  logic        abort,
  input  logic        skip_margin,
  input  logic [3:0]  copy_start,

  // Lane-serial results
  input  logic        posting,
  input  logic        post_write,
  input  logic        post_rotate,
  input  logic        post_fail,
  input  logic [5:0]  post_code,
  input  logic [2:0]  post_phase,
  input  logic [5:0]  post_width,
  input  logic [3:0]  post_copy,
  output logic        map_bit,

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
  output logic        oe,
  output logic [4:0]  bitslip,
  output logic        word_delay,

  // Status and results
  output logic        live,
  output logic        trained,
  output logic        failed,
  output logic [2:0]  cause,
  output logic [3:0]  fail_state,
  output logic        margin_done,
  output logic        margin_failed,
  output logic [2:0]  margin_cause,
  output logic [6:0]  trim_mon_store,
  output logic [11:0] flips,
  output logic [27:0] levels,
  output logic [6:0]  eye_upper,
  output logic [6:0]  eye_lower,
  output logic [5:0]  width,
  output logic        eye_open,
  output logic [6:0]  search_value,
  output logic [2:0]  scan_phase,
  output logic [5:0]  scan_deskew
);

  // -------------------------------------------------------------------------
  // Encodings
  // -------------------------------------------------------------------------

  localparam int P_IDLE       = 0;
  localparam int P_MON_TRIM   = 1;
  localparam int P_REF_SWEEP  = 2;
  localparam int P_DATA_TRIM  = 3;
  localparam int P_DESKEW     = 4;
  localparam int P_FRAME      = 5;
  localparam int P_ALIGN      = 6;
  localparam int P_PAD_TRIM   = 7;
  localparam int P_LEVEL      = 8;
  localparam int P_EYE_CENTRE = 9;
  localparam int P_EYE_UP     = 10;
  localparam int P_EYE_DOWN   = 11;
  localparam int P_WIDTH_UP   = 12;
  localparam int P_WIDTH_DOWN = 13;
  localparam int P_MISSION    = 14;

  localparam logic [2:0] C_NONE    = 3'd0;
  localparam logic [2:0] C_TRIM    = 3'd1;
  localparam logic [2:0] C_DESKEW  = 3'd2;
  localparam logic [2:0] C_FRAMING = 3'd3;
  localparam logic [2:0] C_ALIGN   = 3'd4;
  localparam logic [2:0] C_TIMEOUT = 3'd5;
  localparam logic [2:0] C_LEVEL   = 3'd6;

  localparam logic [31:0] FRAME_WORD  = 32'h0000ffff;
  localparam logic [31:0] MARKER_WORD = 32'ha55ac33c;

  logic trimming;
  logic in_margin;
  logic on_monitor;

  assign trimming   = phase[P_MON_TRIM] | phase[P_DATA_TRIM] | phase[P_PAD_TRIM];
  assign in_margin  = phase[P_PAD_TRIM] | phase[P_LEVEL] | phase[P_EYE_CENTRE] | phase[P_EYE_UP]
                    | phase[P_EYE_DOWN] | phase[P_WIDTH_UP] | phase[P_WIDTH_DOWN];
  assign on_monitor = phase[P_MON_TRIM] | in_margin;

  // -------------------------------------------------------------------------
  // Monitor copy and synchroniser
  // -------------------------------------------------------------------------

  // copy_bins holds the MON_COPY bits of the lane's monitor phase, one a
  // quarter of the deskew range
  logic [3:0] copy_bins;
  logic [1:0] mon_sync;
  logic       mon_sample;

  always_ff @(posedge clk)
    mon_sync <= {mon_sync[0], copy_bins[mon_deskew[5:4]] ? m1 : m0};

  assign mon_sample = mon_sync[1];

  // -------------------------------------------------------------------------
  // Count of ones, preloaded so that its sign and zero give the decision
  // -------------------------------------------------------------------------

  logic       sample;
  logic [9:0] count;
  logic       seen_error;
  logic       frame_match;
  logic       high;
  logic       on_target;
  logic       below;
  logic       nearer_up;

  always @(*) begin
    if (on_monitor)
      sample = mon_sample;
    else if (phase[P_REF_SWEEP])
      sample = step[0] ? &rx_aligned[3:0] : |rx_aligned[3:0];
    else
      sample = rx_aligned[step[1:0]];
  end

  always_ff @(posedge clk) begin
    if (measure_load) begin
      if (!accumulate)
        count <= preload;
      seen_error  <= 1'b0;
      frame_match <= 1'b1;
    end else if (sampling) begin
      count       <= count + {9'd0, sample};
      seen_error  <= seen_error | error_any;
      frame_match <= frame_match & (rx_aligned == FRAME_WORD);
    end
  end

  assign high      = !count[9];
  assign below     = count[9];
  assign on_target = count == 10'd0;

  // -------------------------------------------------------------------------
  // Successive approximation register
  // -------------------------------------------------------------------------
  // Every search sets one trial bit after another from the top. A trim code
  // is sign and magnitude, so its top trial (code +0) finds the side of the
  // flip and the rest its magnitude on that side.

  logic [6:0] search;
  logic [6:0] searched;
  logic       search_sign;
  logic       pass;
  logic       sub_value;
  logic       sub_acc;
  logic       combined;
  logic [5:0] stepped;

  assign search_value = search;

  // The width search runs over deskew codes, each position on the near
  // side of the scan start taken as open
  logic near_side;

  always @(*) begin
    search_sign = phase[P_REF_SWEEP] ? search[5] : search[6];
    near_side      = phase[P_WIDTH_DOWN] ? search[5:0] >= scan_deskew : search[5:0] <= scan_deskew;
    case (1'b1)
      phase[P_REF_SWEEP]:                        pass = high ^ search_sign;
      phase[P_LEVEL]:                            pass = combined;
      phase[P_EYE_UP]:                           pass = !below;
      phase[P_EYE_DOWN]:                         pass = below | on_target;
      phase[P_WIDTH_UP], phase[P_WIDTH_DOWN]:    pass = near_side | combined;
      default:                                   pass = !(high ^ search_sign);
    endcase
  end

  // Sum of the counts at the code and one step up against the samples
  assign nearer_up = search[6] ? (!count[9] && !on_target) : count[9];
  assign stepped   = search[5:0] + (refine_second ? 6'h3f : 6'h01);

  always_ff @(posedge clk) begin
    if (!rst_n)
      search <= 7'd0;
    else if (search_load)
      case (1'b1)
        phase[P_REF_SWEEP], phase[P_WIDTH_UP]:  search <= 7'b0100000;
        phase[P_WIDTH_DOWN]:                     search <= 7'b0011111;
        phase[P_EYE_DOWN]:                       search <= 7'b0111111;
        default:                                 search <= 7'b1000000;
      endcase
    else if (measure_done && refine_first)
      search[5:0] <= stepped;
    else if (measure_done && refine_second && !nearer_up)
      search[5:0] <= stepped;
    else if (measure_done && bit_now != 7'd0 && sub_last)
      for (int b = 0; b < 7; b++) begin
        if (bit_now[b] && !pass)
          search[b] <= search_invert;
        if (b < 6 && bit_now[b + 1])
          search[b] <= !search_invert;
      end
  end

  // Several measurements of one trial, at the width's two test codes or
  // under the level reads' patterns, joined by AND or OR
  assign sub_value = (phase[P_WIDTH_UP] || phase[P_WIDTH_DOWN]) ? on_target : high;
  assign combined  = sub_first ? sub_value : sub_all ? sub_acc & sub_value : sub_acc | sub_value;

  always_ff @(posedge clk)
    if (measure_done)
      sub_acc <= combined;

  // -------------------------------------------------------------------------
  // Flips and the deskew pass map
  // -------------------------------------------------------------------------
  // A flip found on the positive side lies at index 32 + m, on the negative
  // side at 31 - m, where index 0 is rtrim -31. The map keeps one pass bit
  // a deskew code, code 0 in bit 0 after the sweep, and rotates while the
  // sequencer reads it.

  logic [5:0]  flip_index;
  logic [63:0] pass_map;

  assign flip_index = {search[5], search[4:0] ^ {5{!search[5]}}};
  assign map_bit    = pass_map[0];

  always_ff @(posedge clk)
    if (phase[P_DESKEW] && measure_done)
      pass_map <= {!seen_error, pass_map[63:1]};
    else if (post_rotate)
      pass_map <= {pass_map[0], pass_map[63:1]};

  // -------------------------------------------------------------------------
  // Level reads
  // -------------------------------------------------------------------------
  // Each read keeps the highest DAC code at which the monitor still decides
  // 1. Ones takes a trial as high when any of the four run patterns reads
  // high, so it is the highest of them, zeros when all do, so the lowest,
  // and alt when either 1010 pattern does.

  logic [6:0] level_idle;
  logic [6:0] level_ones;
  logic [6:0] level_zeros;
  logic [6:0] level_alt;

  assign levels = {level_alt, level_zeros, level_ones, level_idle};

  // -------------------------------------------------------------------------
  // Lane status and results
  // -------------------------------------------------------------------------

  logic search_fails;
  logic level_out;

  assign search_fails = phase[P_REF_SWEEP] ? search[4:0] == 5'd31 : search[5:0] == 6'd63;
  assign level_out    = search == 7'd0 || search == 7'd127;

  task automatic fail(input logic [2:0] why);
    live       <= 1'b0;
    failed     <= 1'b1;
    cause      <= why;
    fail_state <= state;
  endtask

  task automatic margin_fail(input logic [2:0] why);
    if (!margin_failed) begin
      margin_failed <= 1'b1;
      margin_cause  <= why;
    end
  endtask

  always_ff @(posedge clk) begin
    if (!rst_n || start) begin
      live          <= rst_n && enable;
      trained       <= 1'b0;
      failed        <= 1'b0;
      cause         <= C_NONE;
      fail_state    <= 4'd0;
      margin_done   <= 1'b0;
      margin_failed <= 1'b0;
      margin_cause  <= C_NONE;
      framed        <= 1'b0;
      eye_open      <= 1'b0;
    end else if (live) begin
      if (abort && !trained)
        fail(C_TIMEOUT);
      else if (timeout && !trained)
        fail(timeout_cause);
      else if (timeout && in_margin) begin
        margin_fail(timeout_cause);
        margin_done <= 1'b1;
      end else begin

        // Searches that end without a flip
        if (measure_done && refine_first && search_fails) begin
          if (phase[P_PAD_TRIM])
            margin_fail(C_TRIM);
          else
            fail(C_TRIM);
        end
        if (search_finish && phase[P_REF_SWEEP] && search_fails)
          fail(C_TRIM);
        if (search_finish && phase[P_LEVEL] && level_out)
          margin_fail(C_LEVEL);

        // Deskew, framing and alignment
        if (post_write && post_fail)
          fail(C_DESKEW);
        if (phase[P_FRAME] && measure_done && !framed && frame_match)
          framed <= 1'b1;
        if (phase[P_FRAME] && measure_done && !framed && !frame_match && index == 6'd31)
          fail(C_FRAMING);
        if (phase[P_ALIGN] && align_done) begin
          if (align_ok) begin
            trained     <= 1'b1;
            margin_done <= skip_margin;
          end else
            fail(C_ALIGN);
        end

        // Eye scan
        if (phase[P_EYE_CENTRE] && measure_done)
          eye_open <= on_target;
        if (phase[P_MISSION])
          margin_done <= 1'b1;
      end
    end
  end

  // Results, taken in the cycle after a search ends
  always_ff @(posedge clk) begin
    if (!rst_n || start) begin
      trim_mon_store <= 7'h40;
      flips        <= 12'd0;
      level_idle   <= 7'd0;
      level_ones   <= 7'd0;
      level_zeros  <= 7'd0;
      level_alt    <= 7'd0;
      eye_upper    <= 7'd63;
      eye_lower    <= 7'd64;
      width        <= 6'd0;
      scan_phase   <= 3'd0;
      scan_deskew  <= 6'd32;
      copy_bins    <= copy_start;
      bitslip      <= 5'd0;
      word_delay   <= 1'b0;
    end else if (live) begin
      // The amp trim is kept aside through the pad trim and level reads,
      // and the two change places when the eye scan starts
      if (phase[P_PAD_TRIM] && search_load)
        trim_mon_store <= trim_mon;
      if (phase[P_EYE_CENTRE] && measure_load)
        trim_mon_store <= trim_mon;
      if (search_finish && phase[P_REF_SWEEP] && !step[0])
        flips[5:0] <= flip_index;
      if (search_finish && phase[P_REF_SWEEP] && step[0])
        flips[11:6] <= flip_index;
      if (phase[P_FRAME] && !framed)
        bitslip <= index[4:0];
      if (phase[P_ALIGN] && align_done && align_ok)
        word_delay <= align_delay;
      if (post_write && phase[P_ALIGN]) begin
        scan_phase  <= post_phase;
        scan_deskew <= post_code;
        copy_bins   <= post_copy;
      end
      if (post_write && phase[P_WIDTH_DOWN]) begin
        scan_deskew <= post_code;
        width       <= post_width;
      end
      if (search_finish && phase[P_LEVEL])
        case (step[1:0])
          2'd0:    level_idle  <= search;
          2'd1:    level_ones  <= search;
          2'd2:    level_zeros <= search;
          default: level_alt   <= search;
        endcase
      if (search_finish && eye_open) begin
        if (phase[P_WIDTH_UP])
          width <= search[5:0];
        if (phase[P_EYE_UP])
          eye_upper <= search;
        if (phase[P_EYE_DOWN])
          eye_lower <= search;
      end
    end
  end

  // -------------------------------------------------------------------------
  // Codes
  // -------------------------------------------------------------------------
  // Every code is a register loaded from the search or the results, so the
  // analog side sees one clean change a write.

  always_ff @(posedge clk) begin
    if (!rst_n || start) begin
      trim       <= {4{7'h40}};
      trim_mon   <= 7'h40;
      rtrim      <= 6'h20;
      deskew     <= 6'd32;
      mon_deskew <= 6'd32;
      dac        <= 7'd64;
    end else if (live) begin
      for (int k = 0; k < 4; k++)
        if (phase[P_DATA_TRIM] && step[1:0] == k && !search_load)
          trim[7 * k +: 7] <= search;
      if ((phase[P_MON_TRIM] || phase[P_PAD_TRIM]) && !search_load)
        trim_mon <= search;
      else if (phase[P_EYE_CENTRE] && measure_load)
        trim_mon <= trim_mon_store;
      if (post_write && phase[P_REF_SWEEP])
        rtrim <= post_code;
      else if (phase[P_REF_SWEEP] && !posting && !search_load)
        rtrim <= search[5:0];
      if (post_write && phase[P_DESKEW])
        deskew <= post_code;
      else if (phase[P_DESKEW] && !posting)
        deskew <= index;
      if ((phase[P_WIDTH_UP] || phase[P_WIDTH_DOWN]) && !search_load)
        mon_deskew <= search[5:0];
      else
        mon_deskew <= scan_deskew;
      if ((phase[P_LEVEL] || phase[P_EYE_UP] || phase[P_EYE_DOWN]) && !search_load)
        dac <= search;
      else if (phase[P_WIDTH_UP] || phase[P_WIDTH_DOWN])
        dac <= dac_test;
      else
        dac <= 7'd64;
    end
  end

  // oe parks the driver, so it is reset asynchronously: the core clock
  // comes from the received clock and may not run while rst_n is low.
  logic drive;

  assign drive = phase[P_DESKEW] | phase[P_FRAME] | phase[P_ALIGN] | (phase[P_LEVEL] && step != 3'd0)
               | phase[P_EYE_CENTRE] | phase[P_EYE_UP] | phase[P_EYE_DOWN]
               | phase[P_WIDTH_UP] | phase[P_WIDTH_DOWN] | phase[P_MISSION];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      oe <= 1'b0;
    else
      oe <= live && drive;

  // The upper half of the marker lies eight bits from the framing word's,
  // so it alone tells the two apart
  assign marker_seen = phase[P_ALIGN] && framed && rx_aligned[31:16] == MARKER_WORD[31:16];
  assign mon_phase   = scan_phase;

endmodule
