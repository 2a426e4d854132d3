// ---------------------------------------------------------------------------
// lane_datapath.sv  codes, count and status of one lane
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
  input  logic [6:0]  search_first,
  input  logic [6:0]  bit_now,
  input  logic        search_invert,
  input  logic        refine_first,
  input  logic        refine_second,
  input  logic        search_finish,
  input  logic        measure_load,
  input  logic        accumulate,
  input  logic        sampling,
  input  logic        measure_done,
  input  logic [8:0]  preload,
  input  logic [5:0]  index,
  input  logic [5:0]  deskew_code,
  input  logic        run_real,
  input  logic [5:0]  run_limit,
  input  logic        sub_first,
  input  logic        sub_last,
  input  logic        sub_all,
  input  logic        dac_searched,
  input  logic [6:0]  dac_rest,
  input  logic        timeout,
  input  logic        abort,
  input  logic        skip_margin,
  input  logic [3:0]  copy_start,

  // Lane-serial results
  input  logic        posting,
  input  logic        post_write,
  input  logic        post_fail,
  input  logic [5:0]  post_code,
  input  logic [6:0]  post_trim,
  input  logic [2:0]  post_phase,
  input  logic [3:0]  post_copy,

  // Received data and monitor
  input  logic [31:0] rx_aligned,
  input  logic        error_any,
  input  logic        count_errors,
  input  logic        clear_errors,
  input  logic        folding,
  output logic [4:0]  pending,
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

  // Status and the values that the lane-serial circuit reads
  output logic        live,
  output logic        trained,
  output logic        failed,
  output logic        aborted,
  output logic [3:0]  fail_state,
  output logic        margin_done,
  output logic        margin_failed,
  output logic [1:0]  margin_cause,
  output logic        eye_open,
  output logic        nearer,
  output logic [6:0]  search_value,
  output logic [5:0]  scan_deskew,
  output logic        last_pass,
  output logic        seen_fail,
  output logic        have_eye,
  output logic [5:0]  mark
);

  // -------------------------------------------------------------------------
  // Encodings
  // -------------------------------------------------------------------------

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

  localparam logic [1:0] M_TRIM  = 2'd1;
  localparam logic [1:0] M_LEVEL = 2'd2;
  localparam logic [1:0] M_EYE   = 2'd3;

  localparam logic [31:0] FRAME_WORD  = 32'h0000ffff;
  localparam logic [15:0] MARKER_HIGH = 16'ha55a;

  logic in_margin;
  logic on_monitor;
  logic widthing;
  logic trimming;

  assign in_margin  = phase[P_PAD_TRIM] | phase[P_LEVEL] | phase[P_EYE_CENTRE] | phase[P_EYE_UP]
                    | phase[P_EYE_DOWN] | phase[P_WIDTH_UP] | phase[P_WIDTH_DOWN];
  assign on_monitor = phase[P_MON_TRIM] | in_margin;
  assign widthing   = phase[P_WIDTH_UP] | phase[P_WIDTH_DOWN];
  assign trimming   = phase[P_MON_TRIM] | phase[P_DATA_TRIM] | phase[P_PAD_TRIM];

  // -------------------------------------------------------------------------
  // Monitor copy and synchroniser
  // -------------------------------------------------------------------------

  // copy_bins holds the MON_COPY bits of the lane's monitor phase, one a
  // quarter of the deskew range
  logic [3:0] copy_bins;
  logic [1:0] mon_sync;

  always_ff @(posedge clk)
    mon_sync <= {mon_sync[0], copy_bins[mon_deskew[5:4]] ? m1 : m0};

  // -------------------------------------------------------------------------
  // Count of ones, preloaded so that its sign and zero give the decision
  // -------------------------------------------------------------------------

  logic       sample;
  logic [8:0] count;
  logic       seen_error;
  logic       frame_match;
  logic       high;
  logic       on_target;

  always @(*) begin
    if (on_monitor)
      sample = mon_sync[1];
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
      count       <= count + {8'd0, sample};
      seen_error  <= seen_error | error_any;
      frame_match <= frame_match & (rx_aligned == FRAME_WORD);
    end
  end

  assign high      = !count[8];
  assign on_target = count == 9'd0;

  // -------------------------------------------------------------------------
  // Successive approximation register
  // -------------------------------------------------------------------------
  // Every search sets one trial bit after another from the top. A trim code
  // is sign and magnitude, so its top trial (code +0) finds the side of the
  // flip and the rest its magnitude on that side. During the deskew sweep
  // the register holds the start of the lane's present passing run.

  logic [6:0] search;
  logic       search_sign;
  logic       near_side;
  logic       pass;
  logic       sub_value;
  logic       sub_acc;
  logic       combined;
  logic       nearer_up;
  logic       run_starts;

  assign search_value = search;
  assign nearer       = nearer_up;
  assign search_sign  = phase[P_REF_SWEEP] ? search[5] : search[6];

  // The width search runs over deskew codes, each position on the near
  // side of the scan start taken as open
  assign near_side = phase[P_WIDTH_DOWN] ? search[5:0] >= scan_deskew : search[5:0] <= scan_deskew;

  always @(*) begin
    case (1'b1)
      phase[P_REF_SWEEP]:                     pass = high ^ search_sign;
      phase[P_LEVEL]:                         pass = combined;
      phase[P_EYE_UP]:                        pass = high;
      phase[P_EYE_DOWN]:                      pass = !high | on_target;
      phase[P_WIDTH_UP], phase[P_WIDTH_DOWN]: pass = near_side | combined;
      default:                                pass = !(high ^ search_sign);
    endcase
  end

  // Sum of the counts at the code and one step up against the samples.
  // The step up and back is formed by the lane-serial circuit.
  assign nearer_up  = search[6] ? (high && !on_target) : !high;
  assign run_starts = phase[P_DESKEW] && measure_done && !seen_error && !last_pass && !have_eye;

  always_ff @(posedge clk) begin
    if (!rst_n)
      search <= 7'd0;
    else if (search_load)
      search <= search_first;
    else if (run_starts)
      search[5:0] <= index;
    else if (post_write && trimming && (refine_first || !nearer_up))
      search[5:0] <= post_code;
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
  assign sub_value = widthing ? on_target : high;
  assign combined  = sub_first ? sub_value : sub_all ? sub_acc & sub_value : sub_acc | sub_value;

  always_ff @(posedge clk)
    if (measure_done)
      sub_acc <= combined;

  // -------------------------------------------------------------------------
  // Failing words since the lane last passed head
  // -------------------------------------------------------------------------
  // The error ring turns every cycle while errors are counted, so at most
  // 16 failing words wait here before they are added to the lane's count.

  always_ff @(posedge clk) begin
    if (!rst_n || clear_errors)
      pending <= 5'd0;
    else if (folding)
      pending <= {4'd0, count_errors && error_any};
    else if (count_errors && error_any)
      pending <= pending + 5'd1;
  end

  // -------------------------------------------------------------------------
  // Deskew run tracker
  // -------------------------------------------------------------------------
  // Every lane sweeps the same code in step, so the tracker keeps only the
  // start of the present passing run (in search), the first failing code,
  // and the end of the first passing run with failing codes on both sides
  // that is long enough to count (mark, one past its last code). The
  // lane-serial circuit forms the code from them.

  logic run_long;

  assign run_long = run_real && search[5:0] <= run_limit;

  always_ff @(posedge clk) begin
    if (!rst_n || start) begin
      last_pass <= 1'b0;
      seen_fail <= 1'b0;
      have_eye  <= 1'b0;
      mark      <= 6'd0;
    end else if (phase[P_DESKEW] && measure_done) begin
      last_pass <= !seen_error;
      if (seen_error && !seen_fail) begin
        seen_fail <= 1'b1;
        mark      <= index;
      end
      if (seen_error && last_pass && search[5:0] != 6'd0 && run_long && !have_eye) begin
        have_eye <= 1'b1;
        mark     <= index;
      end
    end
  end

  // -------------------------------------------------------------------------
  // Lane status
  // -------------------------------------------------------------------------

  logic search_fails;
  logic level_out;

  assign search_fails = phase[P_REF_SWEEP] ? search[4:0] == 5'd31 : search[5:0] == 6'd63;
  assign level_out    = search == 7'd0 || search == 7'd127;

  task automatic fail();
    live       <= 1'b0;
    failed     <= 1'b1;
    fail_state <= state;
  endtask

  task automatic margin_fail(input logic [1:0] why);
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
      aborted       <= 1'b0;
      fail_state    <= 4'd0;
      margin_done   <= 1'b0;
      margin_failed <= 1'b0;
      margin_cause  <= 2'd0;
      framed        <= 1'b0;
      eye_open      <= 1'b0;
    end else if (live) begin
      if (abort && !trained) begin
        fail();
        aborted <= 1'b1;
      end else if (timeout && !trained)
        fail();
      else if (timeout && in_margin) begin
        margin_fail(phase[P_PAD_TRIM] ? M_TRIM : phase[P_LEVEL] ? M_LEVEL : M_EYE);
        margin_done <= 1'b1;
      end else begin

        // Searches that end without a flip
        if (measure_done && refine_first && search_fails) begin
          if (phase[P_PAD_TRIM])
            margin_fail(M_TRIM);
          else
            fail();
        end
        if (search_finish && phase[P_REF_SWEEP] && search_fails)
          fail();
        if (search_finish && phase[P_LEVEL] && level_out)
          margin_fail(M_LEVEL);

        // Deskew, framing and alignment
        if (post_write && post_fail)
          fail();
        if (phase[P_FRAME] && measure_done && !framed && frame_match)
          framed <= 1'b1;
        if (phase[P_FRAME] && measure_done && !framed && !frame_match && index == 6'd31)
          fail();
        if (phase[P_ALIGN] && align_done) begin
          if (align_ok) begin
            trained     <= 1'b1;
            margin_done <= skip_margin;
          end else
            fail();
        end

        // Eye scan
        if (phase[P_EYE_CENTRE] && measure_done)
          eye_open <= on_target;
        if (phase[P_MISSION])
          margin_done <= 1'b1;
      end
    end
  end

  // -------------------------------------------------------------------------
  // Codes
  // -------------------------------------------------------------------------
  // Every code is a register loaded from the search or the lane-serial
  // circuit, so the analog side sees one clean change a write.

  always_ff @(posedge clk) begin
    if (!rst_n || start) begin
      trim        <= {4{7'h40}};
      trim_mon    <= 7'h40;
      rtrim       <= 6'h20;
      deskew      <= 6'd32;
      mon_deskew  <= 6'd32;
      dac         <= 7'd64;
      scan_deskew <= 6'd32;
      mon_phase   <= 3'd0;
      copy_bins   <= copy_start;
      bitslip     <= 5'd0;
      word_delay  <= 1'b0;
    end else if (live) begin
      for (int k = 0; k < 4; k++)
        if (phase[P_DATA_TRIM] && step[1:0] == k && !search_load)
          trim[7 * k +: 7] <= search;
      if ((phase[P_MON_TRIM] || phase[P_PAD_TRIM]) && !search_load)
        trim_mon <= search;
      else if (post_write && phase[P_LEVEL] && step[1:0] == 2'd3)
        trim_mon <= post_trim;
      if (post_write && phase[P_REF_SWEEP] && step[0])
        rtrim <= post_code;
      else if (phase[P_REF_SWEEP] && !posting && !search_load)
        rtrim <= search[5:0];
      if ((post_write || !posting) && phase[P_DESKEW])
        deskew <= deskew_code;
      if (widthing && !search_load)
        mon_deskew <= search[5:0];
      else
        mon_deskew <= scan_deskew;
      dac <= dac_searched ? search : dac_rest;
      if (post_write && (phase[P_ALIGN] || phase[P_WIDTH_DOWN]))
        scan_deskew <= post_code;
      if (post_write && phase[P_ALIGN]) begin
        mon_phase <= post_phase;
        copy_bins <= post_copy;
      end
      if (phase[P_FRAME] && !framed)
        bitslip <= index[4:0];
      if (phase[P_ALIGN] && align_done && align_ok)
        word_delay <= align_delay;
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
  // whose upper half is zero, so its eight ones alone tell the two apart
  assign marker_seen = phase[P_ALIGN] && framed && (rx_aligned[31:16] & MARKER_HIGH) == MARKER_HIGH;

endmodule
