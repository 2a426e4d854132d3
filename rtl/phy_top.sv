// ---------------------------------------------------------------------------
// phy_top.sv  sixteen lanes, word alignment, registers and gearboxes
// ---------------------------------------------------------------------------

module phy_top (
  input  logic         ckw,
  input  logic         ckw_rx,
  input  logic         rst_n,
  output logic         core_clk,
  output logic         tx_clk,

  // APB on core_clk
  input  logic [11:0]  paddr,
  input  logic         psel,
  input  logic         penable,
  input  logic         pwrite,
  input  logic [31:0]  pwdata,
  output logic [31:0]  prdata,
  output logic         pready,
  output logic         pslverr,

  // Core data, tx_data on tx_clk and rx_data on core_clk
  input  logic [511:0] tx_data,
  output logic [511:0] rx_data,

  // Analog interface, lane i in bits [i*w +: w]
  output logic [127:0] tx_word,
  output logic [15:0]  oe,
  input  logic [127:0] rx_word,
  output logic [447:0] trim,
  output logic [111:0] trim_mon,
  output logic [95:0]  rtrim,
  output logic [95:0]  deskew,
  output logic [95:0]  mon_deskew,
  output logic [47:0]  mon_phase,
  output logic [111:0] dac,
  output logic [15:0]  mon_sel,
  input  logic [15:0]  m0,
  input  logic [15:0]  m1
);

  localparam int          LANES        = 16;
  localparam logic [6:0]  ALIGN_WINDOW = 7'd64;
  localparam logic [31:0] FRAME_WORD   = 32'h0000ffff;
  localparam logic [31:0] MARKER_WORD  = 32'ha55ac33c;

  // -------------------------------------------------------------------------
  // Lane seeds
  // -------------------------------------------------------------------------
  // Lane i starts 8 i + 7 bits into the PRBS7 sequence of state 1, so
  // neighbours are 8 bits apart and no two lanes share a phase.

  function automatic logic [6:0] seed7(input int lane);
    logic [6:0] state;
    logic [6:0] history;
    state   = 7'd1;
    history = 7'd0;
    for (int n = 0; n < 8 * lane + 7; n++) begin
      if (n >= 8 * lane)
        history[n - 8 * lane] = state[6];
      state = {state[5:0], state[6] ^ state[5]};
    end
    return history;
  endfunction

  function automatic logic [30:0] seed31(input int lane);
    logic [30:0] state;
    logic [30:0] history;
    state   = 31'h1d2c3b4a;
    history = 31'd0;
    for (int n = 0; n < 8 * lane + 31; n++) begin
      if (n >= 8 * lane)
        history[n - 8 * lane] = state[30];
      state = {state[29:0], state[30] ^ state[27]};
    end
    return history;
  endfunction

  // -------------------------------------------------------------------------
  // Resets and word clocks
  // -------------------------------------------------------------------------

  logic [1:0] tx_reset_sync;
  logic [1:0] rx_reset_sync;
  logic [1:0] core_reset_sync;
  logic [1:0] txcore_reset_sync;
  logic       tx_rst_n;
  logic       rx_rst_n;
  logic       core_rst_n;
  logic       txcore_rst_n;
  logic [1:0] tx_phase;
  logic [1:0] rx_phase;

  always_ff @(posedge ckw or negedge rst_n)
    if (!rst_n) tx_reset_sync <= 2'b00;
    else        tx_reset_sync <= {tx_reset_sync[0], 1'b1};

  always_ff @(posedge ckw_rx or negedge rst_n)
    if (!rst_n) rx_reset_sync <= 2'b00;
    else        rx_reset_sync <= {rx_reset_sync[0], 1'b1};

  assign tx_rst_n = tx_reset_sync[1];
  assign rx_rst_n = rx_reset_sync[1];

  always_ff @(posedge ckw or negedge tx_rst_n)
    if (!tx_rst_n) tx_phase <= 2'd0;
    else           tx_phase <= tx_phase + 2'd1;

  always_ff @(posedge ckw_rx or negedge rx_rst_n)
    if (!rx_rst_n) rx_phase <= 2'd0;
    else           rx_phase <= rx_phase + 2'd1;

  assign core_clk = rx_phase[1];
  assign tx_clk   = tx_phase[1];

  always_ff @(posedge core_clk or negedge rst_n)
    if (!rst_n) core_reset_sync <= 2'b00;
    else        core_reset_sync <= {core_reset_sync[0], 1'b1};

  always_ff @(posedge tx_clk or negedge rst_n)
    if (!rst_n) txcore_reset_sync <= 2'b00;
    else        txcore_reset_sync <= {txcore_reset_sync[0], 1'b1};

  assign core_rst_n   = core_reset_sync[1];
  assign txcore_rst_n = txcore_reset_sync[1];

  // -------------------------------------------------------------------------
  // Registers
  // -------------------------------------------------------------------------

  logic          start;
  logic          clear_errors;
  logic          skip_margin;
  logic [1:0]    pattern_select;
  logic [15:0]   lane_enable;
  logic [15:0]   lock_wait;
  logic [7:0]    settle;
  logic [7:0]    ref_settle;
  logic [7:0]    trim_samples;
  logic [7:0]    scan_samples;
  logic [7:0]    deskew_cycles;
  logic [7:0]    frame_cycles;
  logic [5:0]    half_ui;
  logic [7:0]    eye_floor;
  logic [7:0]    eye_target;
  logic [6:0]    scan_shift;
  logic [31:0]   mon_copy;
  logic [15:0]   timeout_trim;
  logic [15:0]   timeout_deskew;
  logic [15:0]   timeout_frame;
  logic [15:0]   timeout_align;
  logic [15:0]   timeout_margin;
  logic [15:0]   timeout_total;
  logic [3:0]    global_status;
  logic [15:0]   failed_lanes;
  logic [19:0]   train_cycles;
  logic [4095:0] lane_words;

  phy_regs u_regs (
    .clk            (core_clk),
    .rst_n          (core_rst_n),
    .paddr          (paddr),
    .psel           (psel),
    .penable        (penable),
    .pwrite         (pwrite),
    .pwdata         (pwdata),
    .prdata         (prdata),
    .pready         (pready),
    .pslverr        (pslverr),
    .start          (start),
    .clear_errors   (clear_errors),
    .skip_margin    (skip_margin),
    .pattern_select (pattern_select),
    .lane_enable    (lane_enable),
    .lock_wait      (lock_wait),
    .settle         (settle),
    .ref_settle     (ref_settle),
    .trim_samples   (trim_samples),
    .scan_samples   (scan_samples),
    .deskew_cycles  (deskew_cycles),
    .frame_cycles   (frame_cycles),
    .half_ui        (half_ui),
    .eye_floor      (eye_floor),
    .eye_target     (eye_target),
    .scan_shift     (scan_shift),
    .mon_copy       (mon_copy),
    .timeout_trim   (timeout_trim),
    .timeout_deskew (timeout_deskew),
    .timeout_frame  (timeout_frame),
    .timeout_align  (timeout_align),
    .timeout_margin (timeout_margin),
    .timeout_total  (timeout_total),
    .global_status  (global_status),
    .failed_lanes   (failed_lanes),
    .train_cycles   (train_cycles),
    .lane_words     (lane_words)
  );

  // -------------------------------------------------------------------------
  // Training control: lock wait, start, time-out, end of training
  // -------------------------------------------------------------------------

  localparam logic [1:0] G_IDLE = 2'd0;
  localparam logic [1:0] G_LOCK = 2'd1;
  localparam logic [1:0] G_RUN  = 2'd2;
  localparam logic [1:0] G_DONE = 2'd3;

  logic [1:0]  global_state;
  logic [15:0] lock_count;
  logic        lane_start;
  logic        lane_abort;
  logic        running;
  logic [15:0] lane_trained;
  logic [15:0] lane_failed;
  logic [15:0] lane_margin_done;
  logic [15:0] lane_framed;
  logic [15:0] lane_marker;
  logic        all_ended;
  logic        all_margined;

  assign all_ended    = ((lane_trained | lane_failed) & lane_enable) == lane_enable;
  assign all_margined = ((lane_margin_done | lane_failed) & lane_enable) == lane_enable;
  assign lane_abort   = global_state == G_RUN && train_cycles >= {4'd0, timeout_total};

  always_ff @(posedge core_clk or negedge core_rst_n) begin
    if (!core_rst_n) begin
      global_state <= G_IDLE;
      lock_count   <= 16'd0;
      lane_start   <= 1'b0;
      running      <= 1'b0;
      train_cycles <= 20'd0;
    end else begin
      lane_start <= 1'b0;
      if (start) begin
        global_state <= G_LOCK;
        lock_count   <= 16'd0;
        running      <= 1'b0;
      end else begin
        case (global_state)
          G_LOCK: begin
            lock_count <= lock_count + 16'd1;
            if (lock_count + 16'd1 >= lock_wait) begin
              global_state <= G_RUN;
              lane_start   <= 1'b1;
              train_cycles <= 20'd0;
            end
          end
          G_RUN: begin
            running <= 1'b1;
            if (running && all_ended)
              global_state <= G_DONE;
            else if (train_cycles != 20'hfffff)
              train_cycles <= train_cycles + 20'd1;
          end
          default: ;
        endcase
      end
    end
  end

  assign global_status = {|(lane_failed & lane_enable),
                          global_state == G_DONE && all_margined,
                          global_state == G_DONE,
                          global_state == G_LOCK || global_state == G_RUN};
  assign failed_lanes  = lane_failed & lane_enable;

  // -------------------------------------------------------------------------
  // Word alignment across lanes
  // -------------------------------------------------------------------------
  // One marker word goes out on every lane in one TX core cycle. Lanes that
  // see it in the first cycle of arrival while others see it one cycle later
  // are delayed by one word.

  localparam logic [1:0] A_WAIT = 2'd0;
  localparam logic [1:0] A_SEND = 2'd1;
  localparam logic [1:0] A_OVER = 2'd2;

  logic [1:0]  align_state;
  logic [6:0]  align_count;
  logic        marker_toggle;
  logic        first_seen;
  logic        second_cycle;
  logic [15:0] early;
  logic [15:0] late;
  logic        align_done;
  logic        align_ready;

  assign align_ready = ((lane_framed | lane_failed) & lane_enable) == lane_enable &&
                       (lane_framed & lane_enable) != 16'd0;

  always_ff @(posedge core_clk or negedge core_rst_n) begin
    if (!core_rst_n) begin
      align_state   <= A_WAIT;
      align_count   <= 7'd0;
      marker_toggle <= 1'b0;
      first_seen    <= 1'b0;
      second_cycle  <= 1'b0;
      early         <= 16'd0;
      late          <= 16'd0;
      align_done    <= 1'b0;
    end else begin
      align_done <= 1'b0;
      if (lane_start) begin
        align_state <= A_WAIT;
        early       <= 16'd0;
        late        <= 16'd0;
      end else begin
        case (align_state)
          A_WAIT: if (align_ready) begin
            marker_toggle <= !marker_toggle;
            align_count   <= 7'd0;
            first_seen    <= 1'b0;
            second_cycle  <= 1'b0;
            align_state   <= A_SEND;
          end
          A_SEND: begin
            align_count <= align_count + 7'd1;
            if (!first_seen && (lane_marker & lane_framed) != 16'd0) begin
              early        <= lane_marker & lane_framed;
              first_seen   <= 1'b1;
              second_cycle <= 1'b1;
            end else if (second_cycle) begin
              late         <= lane_marker & lane_framed;
              second_cycle <= 1'b0;
            end
            if (align_count == ALIGN_WINDOW) begin
              align_done  <= 1'b1;
              align_state <= A_OVER;
            end
          end
          default: ;
        endcase
      end
    end
  end

  // -------------------------------------------------------------------------
  // TX core domain: pattern select and marker
  // -------------------------------------------------------------------------

  logic [1:0] select_sync [2];
  logic [2:0] marker_sync;
  logic       marker_now;

  always_ff @(posedge tx_clk or negedge txcore_rst_n) begin
    if (!txcore_rst_n) begin
      select_sync[0] <= 2'd0;
      select_sync[1] <= 2'd0;
      marker_sync    <= 3'b000;
    end else begin
      select_sync[0] <= pattern_select;
      select_sync[1] <= select_sync[0];
      marker_sync    <= {marker_sync[1:0], marker_toggle};
    end
  end

  assign marker_now = marker_sync[2] ^ marker_sync[1];

  // -------------------------------------------------------------------------
  // Lanes
  // -------------------------------------------------------------------------

  logic [79:0] lane_state;

  for (genvar i = 0; i < LANES; i++) begin : lane

    logic [3:0]  pattern;
    logic [3:0]  pattern_sync [2];
    logic [31:0] prbs_word;
    logic [31:0] tx_core_word;
    logic [31:0] core_data;
    logic        tx_poly31;
    logic [31:0] rx_aligned;
    logic [4:0]  bitslip;
    logic        word_delay;
    logic        error_any;
    logic        locked;
    logic [23:0] errors;
    logic        count_errors;
    logic        check_poly31;
    logic [4:0]  state;
    logic        failed;
    logic [2:0]  cause;
    logic [4:0]  fail_state;
    logic        margin_failed;
    logic [2:0]  margin_cause;
    logic [6:0]  trim_mon_amp;
    logic [6:0]  trim_mon_pad;
    logic [11:0] flips;
    logic [6:0]  level_idle;
    logic [6:0]  level_ones;
    logic [6:0]  level_zeros;
    logic [6:0]  level_alt;
    logic [7:0]  eye_height;
    logic [7:0]  eye_width;
    logic [6:0]  eye_center;
    logic [2:0]  scan_phase;
    logic [5:0]  scan_deskew;
    logic [7:0]  ones_diff;
    logic [7:0]  zeros_diff;
    logic [7:0]  alt_diff;

    // TX pattern on the TX core clock
    always_ff @(posedge tx_clk or negedge txcore_rst_n) begin
      if (!txcore_rst_n) begin
        pattern_sync[0] <= 4'd0;
        pattern_sync[1] <= 4'd0;
      end else begin
        pattern_sync[0] <= pattern;
        pattern_sync[1] <= pattern_sync[0];
      end
    end

    assign tx_poly31 = pattern_sync[1] == 4'd2 ||
                       (pattern_sync[1] == 4'd15 && select_sync[1] == 2'd1);

    prbs_gen #(.SEED7(seed7(i)), .SEED31(seed31(i))) u_gen (
      .clk    (tx_clk),
      .rst_n  (txcore_rst_n),
      .poly31 (tx_poly31),
      .word   (prbs_word)
    );

    assign core_data = tx_data[32 * i +: 32];

    // gear_tx takes the word two ckw cycles after the TX core edge, so the
    // pattern mux needs no register of its own
    always_comb begin
      case (pattern_sync[1])
        4'd1, 4'd2: tx_core_word = prbs_word;
        4'd3:       tx_core_word = marker_now ? MARKER_WORD : FRAME_WORD;
        4'd4:       tx_core_word = 32'hffff0000;
        4'd5:       tx_core_word = 32'h00ffff00;
        4'd6:       tx_core_word = 32'hff0000ff;
        4'd7:       tx_core_word = 32'haaaaaaaa;
        4'd8:       tx_core_word = 32'h55555555;
        4'd15:      tx_core_word = (select_sync[1] == 2'd2) ? core_data : prbs_word;
        default:    tx_core_word = 32'd0;
      endcase
    end

    gear_tx u_gear_tx (
      .ckw     (ckw),
      .rst_n   (tx_rst_n),
      .phase   (tx_phase),
      .word    (tx_core_word),
      .tx_word (tx_word[8 * i +: 8])
    );

    // RX
    gear_rx u_gear_rx (
      .ckw_rx     (ckw_rx),
      .rx_rst_n   (rx_rst_n),
      .phase      (rx_phase),
      .rx_word    (rx_word[8 * i +: 8]),
      .clk        (core_clk),
      .rst_n      (core_rst_n),
      .bitslip    (bitslip),
      .word_delay (word_delay),
      .aligned    (rx_aligned),
      .data       (rx_data[32 * i +: 32])
    );

    assign check_poly31 = pattern == 4'd15 && pattern_select == 2'd1;

    prbs_check u_check (
      .clk       (core_clk),
      .rst_n     (core_rst_n),
      .poly31    (check_poly31),
      .word      (rx_aligned),
      .count_en  (count_errors),
      .clear     (clear_errors || lane_start),
      .error_any (error_any),
      .locked    (locked),
      .errors    (errors)
    );

    lane_train u_train (
      .clk            (core_clk),
      .rst_n          (core_rst_n),
      .enable         (lane_enable[i]),
      .start          (lane_start),
      .abort          (lane_abort),
      .skip_margin    (skip_margin),
      .settle         (settle),
      .ref_settle     (ref_settle),
      .trim_samples   (trim_samples),
      .scan_samples   (scan_samples),
      .deskew_cycles  (deskew_cycles),
      .frame_cycles   (frame_cycles),
      .half_ui        (half_ui),
      .eye_floor      (eye_floor),
      .eye_target     (eye_target),
      .scan_shift     (scan_shift),
      .mon_copy       (mon_copy),
      .timeout_trim   (timeout_trim),
      .timeout_deskew (timeout_deskew),
      .timeout_frame  (timeout_frame),
      .timeout_align  (timeout_align),
      .timeout_margin (timeout_margin),
      .rx_aligned     (rx_aligned),
      .error_any      (error_any),
      .m0             (m0[i]),
      .m1             (m1[i]),
      .framed         (lane_framed[i]),
      .marker_seen    (lane_marker[i]),
      .align_done     (align_done),
      .align_ok       (early[i] || late[i]),
      .align_delay    (early[i] && late != 16'd0),
      .trim           (trim[28 * i +: 28]),
      .trim_mon       (trim_mon[7 * i +: 7]),
      .rtrim          (rtrim[6 * i +: 6]),
      .deskew         (deskew[6 * i +: 6]),
      .mon_deskew     (mon_deskew[6 * i +: 6]),
      .mon_phase      (mon_phase[3 * i +: 3]),
      .dac            (dac[7 * i +: 7]),
      .mon_sel        (mon_sel[i]),
      .oe             (oe[i]),
      .pattern        (pattern),
      .bitslip        (bitslip),
      .word_delay     (word_delay),
      .count_errors   (count_errors),
      .state          (state),
      .trained        (lane_trained[i]),
      .failed         (failed),
      .cause          (cause),
      .fail_state     (fail_state),
      .margin_done    (lane_margin_done[i]),
      .margin_failed  (margin_failed),
      .margin_cause   (margin_cause),
      .trim_mon_amp   (trim_mon_amp),
      .trim_mon_pad   (trim_mon_pad),
      .flips          (flips),
      .level_idle     (level_idle),
      .level_ones     (level_ones),
      .level_zeros    (level_zeros),
      .level_alt      (level_alt),
      .eye_height     (eye_height),
      .eye_width      (eye_width),
      .eye_center     (eye_center),
      .scan_phase     (scan_phase),
      .scan_deskew    (scan_deskew)
    );

    assign lane_failed[i]        = failed;
    assign lane_state[5 * i +: 5] = state;

    // Register words of the lane
    assign ones_diff  = {1'b0, level_ones}  - {1'b0, level_idle};
    assign zeros_diff = {1'b0, level_zeros} - {1'b0, level_idle};
    assign alt_diff   = {1'b0, level_alt}   - {1'b0, level_idle};

    assign lane_words[256 * i +: 256] = {
      {18'd0, flips[11:6], 2'd0, flips[5:0]},
      {locked, 7'd0, errors},
      {9'd0, eye_center, eye_width, eye_height},
      {alt_diff, zeros_diff, ones_diff, 1'b0, level_idle},
      {2'd0, scan_deskew, 1'b0, scan_phase, 3'd0, word_delay, 3'd0, bitslip, 2'd0, deskew[6 * i +: 6]},
      {10'd0, rtrim[6 * i +: 6], 1'b0, trim_mon_pad, 1'b0, trim_mon_amp},
      {1'b0, trim[28 * i + 21 +: 7], 1'b0, trim[28 * i + 14 +: 7],
       1'b0, trim[28 * i + 7 +: 7],  1'b0, trim[28 * i +: 7]},
      {3'd0, fail_state, 3'd0, state, 5'd0, margin_cause, 1'b0, cause,
       margin_failed, lane_margin_done[i], failed, lane_trained[i]}
    };

  end

endmodule
