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
  // Word clocks and resets
  // -------------------------------------------------------------------------
  // The dividers carry no reset, so the core clocks run while rst_n is low
  // and every core register takes its synchronous reset. Any start state
  // works, because each gearbox reads the count of its own divider.

  logic [1:0] tx_phase;
  logic [1:0] rx_phase;

`ifdef LACEYE_SIM
  // A register without a reset has no value in four-state simulation
  initial begin
    tx_phase = 2'd0;
    rx_phase = 2'd0;
  end
`endif

  always_ff @(posedge ckw)
    tx_phase <= tx_phase + 2'd1;

  always_ff @(posedge ckw_rx)
    rx_phase <= rx_phase + 2'd1;

  clock_buffer u_core_clock (.in (rx_phase[1]), .out (core_clk));
  clock_buffer u_tx_clock   (.in (tx_phase[1]), .out (tx_clk));

  // Reset synchronisers, set asynchronously because their clocks come from
  // the received and TX clocks, which may not run while rst_n is low
  logic [1:0] core_reset_sync;
  logic [1:0] txcore_reset_sync;
  logic       core_rst_n;
  logic       txcore_rst_n;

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
  logic [15:0]   timeout_total;
  logic [3:0]    global_status;
  logic [15:0]   failed_lanes;
  logic [19:0]   train_cycles;
  logic [3:0]    train_state;
  logic [17:0]   state_limit;

  // Lane status and the lane view
  logic [LANES-1:0]    lane_trained;
  logic [LANES-1:0]    lane_failed;
  logic [LANES-1:0]    lane_margin_done;
  logic [5*LANES-1:0]  lane_state;
  logic [5*LANES-1:0]  lane_bitslip;
  logic [LANES-1:0]    lane_word_delay;
  logic [LANES-1:0]    lane_locked;

  logic        read_request;
  logic        error_request;
  logic [3:0]  read_lane;
  logic [3:0]  head;
  logic [3:0]  error_head;
  logic        posting;
  logic        view_trained;
  logic        view_failed;
  logic        view_aborted;
  logic [3:0]  view_fail_state;
  logic        view_margin_done;
  logic        view_margin_failed;
  logic [1:0]  view_margin_cause;
  logic [27:0] view_trim;
  logic [6:0]  view_trim_mon;
  logic [5:0]  view_rtrim;
  logic [5:0]  view_deskew;
  logic [4:0]  view_bitslip;
  logic        view_word_delay;
  logic [2:0]  view_mon_phase;
  logic [5:0]  view_scan_deskew;
  logic [15:0] view_errors;
  logic        view_locked;
  logic [11:0] ring_flips;
  logic [27:0] ring_levels;
  logic [6:0]  ring_upper;
  logic [6:0]  ring_lower;
  logic [5:0]  ring_width;
  logic [6:0]  ring_trim_mon;

  assign view_locked = lane_locked[error_head];

  phy_regs #(.LANES (LANES)) u_regs (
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
    .timeout_total  (timeout_total),
    .global_status  (global_status),
    .failed_lanes   (failed_lanes),
    .train_cycles   (train_cycles),
    .train_state    (train_state),
    .state_limit    (state_limit),
    .read_request       (read_request),
    .error_request      (error_request),
    .read_lane          (read_lane),
    .head               (head),
    .error_head         (error_head),
    .posting            (posting),
    .view_trained       (view_trained),
    .view_failed        (view_failed),
    .view_aborted       (view_aborted),
    .view_fail_state    (view_fail_state),
    .view_margin_done   (view_margin_done),
    .view_margin_failed (view_margin_failed),
    .view_margin_cause  (view_margin_cause),
    .view_trim          (view_trim),
    .view_trim_mon      (view_trim_mon),
    .view_rtrim         (view_rtrim),
    .view_deskew        (view_deskew),
    .view_bitslip       (view_bitslip),
    .view_word_delay    (view_word_delay),
    .view_mon_phase     (view_mon_phase),
    .view_scan_deskew   (view_scan_deskew),
    .view_errors        (view_errors),
    .view_locked        (view_locked),
    .ring_flips         (ring_flips),
    .ring_levels        (ring_levels),
    .ring_upper         (ring_upper),
    .ring_lower         (ring_lower),
    .ring_width         (ring_width),
    .ring_trim_mon      (ring_trim_mon)
  );

  // -------------------------------------------------------------------------
  // Training control: lock wait, start, time-out, end of training
  // -------------------------------------------------------------------------

  localparam logic [1:0] G_IDLE = 2'd0;
  localparam logic [1:0] G_LOCK = 2'd1;
  localparam logic [1:0] G_RUN  = 2'd2;
  localparam logic [1:0] G_DONE = 2'd3;

  logic [1:0]       global_state;
  logic [15:0]      lock_count;
  logic             lane_start;
  logic             lane_abort;
  logic             running;
  logic [LANES-1:0] lane_framed;
  logic [LANES-1:0] lane_marker;
  logic             all_ended;
  logic             all_margined;

  assign all_ended    = ((lane_trained | lane_failed) & lane_enable) == lane_enable;
  assign all_margined = ((lane_margin_done | lane_failed) & lane_enable) == lane_enable;
  assign lane_abort   = global_state == G_RUN && train_cycles >= {4'd0, timeout_total};

  always_ff @(posedge core_clk) begin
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

  logic [1:0]       align_state;
  logic [6:0]       align_count;
  logic             marker_toggle;
  logic             first_seen;
  logic             second_cycle;
  logic [LANES-1:0] early;
  logic [LANES-1:0] late;
  logic             align_done;
  logic             align_ready;

  assign align_ready = ((lane_framed | lane_failed) & lane_enable) == lane_enable &&
                       (lane_framed & lane_enable & ~lane_failed) != '0 && train_state == 4'd6;

  always_ff @(posedge core_clk) begin
    if (!core_rst_n) begin
      align_state   <= A_WAIT;
      align_count   <= 7'd0;
      marker_toggle <= 1'b0;
      first_seen    <= 1'b0;
      second_cycle  <= 1'b0;
      early         <= '0;
      late          <= '0;
      align_done    <= 1'b0;
    end else begin
      align_done <= 1'b0;
      if (lane_start) begin
        align_state <= A_WAIT;
        early       <= '0;
        late        <= '0;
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
            if (!first_seen && (lane_marker & lane_framed) != '0) begin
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
  // Training sequencer and lanes
  // -------------------------------------------------------------------------

  logic [3:0]          pattern;
  logic                count_errors;
  logic                mon_select;
  logic [32*LANES-1:0] rx_aligned;
  logic [LANES-1:0]    error_any;

  lane_train #(.LANES (LANES)) u_train (
    .clk           (core_clk),
    .rst_n         (core_rst_n),
    .enable        (lane_enable),
    .start         (lane_start),
    .abort         (lane_abort),
    .skip_margin   (skip_margin),
    .settle        (settle),
    .ref_settle    (ref_settle),
    .trim_samples  (trim_samples),
    .scan_samples  (scan_samples),
    .deskew_cycles (deskew_cycles),
    .frame_cycles  (frame_cycles),
    .half_ui       (half_ui),
    .eye_floor     (eye_floor),
    .eye_target    (eye_target),
    .scan_shift    (scan_shift),
    .mon_copy      (mon_copy),
    .rx_aligned    (rx_aligned),
    .error_any     (error_any),
    .m0            (m0),
    .m1            (m1),
    .framed        (lane_framed),
    .marker_seen   (lane_marker),
    .align_done    (align_done),
    .align_ok      (early | late),
    .align_delay   (late != '0 ? early : '0),
    .trim          (trim),
    .trim_mon      (trim_mon),
    .rtrim         (rtrim),
    .deskew        (deskew),
    .mon_deskew    (mon_deskew),
    .mon_phase     (mon_phase),
    .dac           (dac),
    .mon_sel       (mon_select),
    .oe            (oe),
    .pattern       (pattern),
    .bitslip       (lane_bitslip),
    .word_delay    (lane_word_delay),
    .count_errors  (count_errors),
    .clear_errors  (clear_errors),
    .lane_state    (lane_state),
    .trained       (lane_trained),
    .failed        (lane_failed),
    .margin_done   (lane_margin_done),
    .state         (train_state),
    .state_limit   (state_limit),
    .read_request       (read_request),
    .error_request      (error_request),
    .read_lane          (read_lane),
    .head               (head),
    .error_head         (error_head),
    .posting            (posting),
    .view_trained       (view_trained),
    .view_failed        (view_failed),
    .view_aborted       (view_aborted),
    .view_fail_state    (view_fail_state),
    .view_margin_done   (view_margin_done),
    .view_margin_failed (view_margin_failed),
    .view_margin_cause  (view_margin_cause),
    .view_trim          (view_trim),
    .view_trim_mon      (view_trim_mon),
    .view_rtrim         (view_rtrim),
    .view_deskew        (view_deskew),
    .view_bitslip       (view_bitslip),
    .view_word_delay    (view_word_delay),
    .view_mon_phase     (view_mon_phase),
    .view_scan_deskew   (view_scan_deskew),
    .view_errors        (view_errors),
    .ring_flips         (ring_flips),
    .ring_levels        (ring_levels),
    .ring_upper         (ring_upper),
    .ring_lower         (ring_lower),
    .ring_width         (ring_width),
    .ring_trim_mon      (ring_trim_mon)
  );

  assign mon_sel = {LANES{mon_select}};

  // -------------------------------------------------------------------------
  // TX core domain: pattern, marker and the shared words
  // -------------------------------------------------------------------------

  logic [3:0]  pattern_sync [2];
  logic [1:0]  select_sync [2];
  logic [2:0]  marker_sync;
  logic        marker_now;
  logic        tx_prbs;
  logic        tx_poly31;
  logic        tx_core;
  logic [31:0] tx_fixed;

  always_ff @(posedge tx_clk) begin
    if (!txcore_rst_n) begin
      pattern_sync[0] <= 4'd0;
      pattern_sync[1] <= 4'd0;
      select_sync[0]  <= 2'd0;
      select_sync[1]  <= 2'd0;
      marker_sync     <= 3'b000;
    end else begin
      pattern_sync[0] <= pattern;
      pattern_sync[1] <= pattern_sync[0];
      select_sync[0]  <= pattern_select;
      select_sync[1]  <= select_sync[0];
      marker_sync     <= {marker_sync[1:0], marker_toggle};
    end
  end

  assign marker_now = marker_sync[2] ^ marker_sync[1];
  assign tx_poly31  = pattern_sync[1] == 4'd2 || (pattern_sync[1] == 4'd15 && select_sync[1] == 2'd1);
  assign tx_prbs    = pattern_sync[1] == 4'd1 || pattern_sync[1] == 4'd2
                   || (pattern_sync[1] == 4'd15 && select_sync[1][1] == 1'b0);
  assign tx_core    = pattern_sync[1] == 4'd15 && select_sync[1] == 2'd2;

  always_ff @(posedge tx_clk) begin
    case (pattern_sync[1])
      4'd3:    tx_fixed <= marker_now ? MARKER_WORD : FRAME_WORD;
      4'd4:    tx_fixed <= 32'hffff0000;
      4'd5:    tx_fixed <= 32'h00ffff00;
      4'd6:    tx_fixed <= 32'hff0000ff;
      4'd7:    tx_fixed <= 32'haaaaaaaa;
      4'd8:    tx_fixed <= 32'h55555555;
      default: tx_fixed <= 32'd0;
    endcase
  end

  // -------------------------------------------------------------------------
  // TX bytes on ckw: the fixed word and the PRBS stream, shared by every lane
  // -------------------------------------------------------------------------
  // The selects and the fixed word cross at phase 3 with the core words, two
  // ckw cycles clear of either TX core edge, and change only there.

  logic                send_word_held;
  logic                send_prbs_held;
  logic                poly31_held;
  logic                send_word;
  logic                send_prbs;
  logic [23:0]         fixed_hold;
  logic [7:0]          fixed_byte;
  logic [8*LANES-1:0]  prbs_bytes;

  always_ff @(posedge ckw) begin
    if (tx_phase == 2'd3) begin
      send_word_held <= tx_core;
      send_prbs_held <= tx_prbs;
      poly31_held    <= tx_poly31;
    end
    fixed_hold <= (tx_phase == 2'd3) ? tx_fixed[31:8] : {fixed_hold[23:16], fixed_hold[23:8]};
  end

  assign send_word  = (tx_phase == 2'd3) ? tx_core : send_word_held;
  assign send_prbs  = (tx_phase == 2'd3) ? tx_prbs : send_prbs_held;
  assign fixed_byte = (tx_phase == 2'd3) ? tx_fixed[7:0] : fixed_hold[7:0];

  prbs_gen #(.LANES (LANES)) u_gen (
    .ckw        (ckw),
    .rst_n      (txcore_rst_n),
    .poly31     (poly31_held),
    .lane_bytes (prbs_bytes)
  );

  // -------------------------------------------------------------------------
  // Lane data paths
  // -------------------------------------------------------------------------

  logic check_poly31;

  assign check_poly31 = pattern == 4'd15 && pattern_select == 2'd1;

  for (genvar i = 0; i < LANES; i++) begin : lane

    logic [31:0] previous;

    gear_tx u_gear_tx (
      .ckw        (ckw),
      .phase      (tx_phase),
      .word       (tx_data[32 * i +: 32]),
      .send_word  (send_word),
      .send_prbs  (send_prbs),
      .prbs_byte  (prbs_bytes[8 * i +: 8]),
      .fixed_byte (fixed_byte),
      .tx_word    (tx_word[8 * i +: 8])
    );

    gear_rx u_gear_rx (
      .ckw_rx     (ckw_rx),
      .phase      (rx_phase),
      .rx_word    (rx_word[8 * i +: 8]),
      .clk        (core_clk),
      .bitslip    (lane_bitslip[5 * i +: 5]),
      .word_delay (lane_word_delay[i]),
      .aligned    (rx_aligned[32 * i +: 32]),
      .previous   (previous),
      .data       (rx_data[32 * i +: 32])
    );

    prbs_check u_check (
      .clk       (core_clk),
      .rst_n     (core_rst_n),
      .poly31    (check_poly31),
      .word      (rx_aligned[32 * i +: 32]),
      .previous  (previous),
      .clear     (clear_errors || lane_start),
      .error_any (error_any[i]),
      .locked    (lane_locked[i])
    );

  end

endmodule
