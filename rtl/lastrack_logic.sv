// lastrack logic top

module lastrack_logic
  import lastrack_pkg::*;
(
    input  logic        clk_word,
    input  logic        clk_250,
    input  logic        rst_n,
    input  logic [15:0] tx_word,
    output logic        tx_ready,
    output logic [15:0] rx_word,
    output logic        rx_valid,
    input  logic        idle_req,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    output logic [15:0] reg_rdata,
    output logic [3:0]  tx_even,
    output logic [3:0]  tx_odd,
    output logic        fwd_en,
    output logic        sst_park,
    output logic        sst_mid,
    output logic        bias_en,
    output logic        rxck_en,
    output logic        pi_park,
    output logic [15:0] pi_w,
    output logic        pi_sign_i,
    output logic        pi_sign_q,
    output logic [4:0]  trim_de,
    output logic [4:0]  trim_do,
    output logic [4:0]  trim_ee,
    output logic [4:0]  trim_eo,
    output logic [5:0]  level,
    output logic [6:0]  offset_de,
    output logic [6:0]  offset_do,
    input  logic        rclk_250,
    input  logic        rclk_125,
    input  logic [3:0]  rx_de,
    input  logic [3:0]  rx_do,
    input  logic [3:0]  rx_ee,
    input  logic [3:0]  rx_eo
);

  logic rst_word_n, rst_recovered_n;

  // Settings from the register block
  logic [15:0] control;
  logic [3:0]  proportional_gain;
  logic [2:0]  integral_gain;
  logic [1:0]  decimation;
  logic [3:0]  detector_bias;
  logic [15:0] timeout_cal, timeout_acquire, timeout_centre, timeout_align;
  logic [5:0]  pi_override_code, level_override_code;
  logic [13:0] offset_override;
  logic [19:0] trim_override;
  logic        clear_errors;

  // Sequencer, calibration and idle control
  logic [2:0]  state, sequencer_source, source, idle_state;
  logic [2:0]  fault_phase;
  logic [1:0]  fault_slicer, cal_slicer;
  logic        ready, cal_active, calibrate, scanning, sequencer_search, cal_finished;
  logic        scan_request, count_request;
  logic [6:0]  trained_de, trained_do;
  logic [5:0]  hold_code, hold_fraction;
  logic [27:0] first_edges;
  logic [7:0]  scan_retries;
  logic        sequencer_bias_en, sequencer_sst_park, sequencer_sst_mid;
  logic        sequencer_fwd_en, sequencer_pi_park, sequencer_rxck_en;
  logic        freeze, search_toggle, fifo_run, restart, in_idle;
  logic [15:0] wake_count, burst_count;
  logic        vote_request;
  logic [7:0]  cal_retries;
  logic [19:0] trims;

  // Receive side in the clk_word domain
  logic [19:0] read_entry;
  logic        read_strobe, fifo_error;
  logic        marker_seen, delivered, slip, learned;
  logic [3:0]  boundary, learned_shift;
  logic [15:0] error_count;

  // Recovered domain
  logic [15:0] data_word, error_word;
  logic [7:0]  group_data, group_error;
  logic [1:0]  older_tail_data, older_tail_error;
  logic [1:0]  entry_kind, entry_mode;
  logic [15:0] entry_payload;
  logic [5:0]  code, code_gray, level_gray;
  logic        move_up, move_down;
  logic        level_full, freeze_echo, vote_done;
  logic [6:0]  vote_ones, odd_ones;

  // Crossings
  logic [41:0] word_controls, recovered_controls;
  logic        loop_override;
  logic [5:0]  loop_override_code, loop_override_fraction;
  logic [14:0] recovered_status, word_status;
  logic        loop_enable_r, level_enable_r, freeze_r, calibrate_r, pi_override_r, level_override_r;
  logic        search_toggle_r, count_request_r, mismatch_r;
  logic [3:0]  proportional_gain_r;
  logic [2:0]  integral_gain_r;
  logic [1:0]  decimation_r, vote_slicer_r;
  logic [3:0]  detector_bias_r;
  logic [5:0]  pi_override_code_r, pi_override_fraction_r, level_override_code_r;
  logic [5:0]  code_word, level_word;
  logic        level_full_word, freeze_echo_word, vote_done_word;

  reset_synchronizer word_reset (
      .clk         (clk_word),
      .rst_n       (rst_n),
      .synced_rst_n(rst_word_n)
  );

  reset_synchronizer recovered_reset (
      .clk         (rclk_125),
      .rst_n       (rst_n),
      .synced_rst_n(rst_recovered_n)
  );

  register_block registers (
      .clk_word           (clk_word),
      .rst_n              (rst_word_n),
      .reg_addr           (reg_addr),
      .reg_wdata          (reg_wdata),
      .reg_write          (reg_write),
      .reg_rdata          (reg_rdata),
      .control            (control),
      .pi_override_code   (pi_override_code),
      .trim_override      (trim_override),
      .level_override_code(level_override_code),
      .offset_override    (offset_override),
      .proportional_gain  (proportional_gain),
      .integral_gain      (integral_gain),
      .decimation         (decimation),
      .detector_bias      (detector_bias),
      .timeout_cal        (timeout_cal),
      .timeout_acquire    (timeout_acquire),
      .timeout_centre     (timeout_centre),
      .timeout_align      (timeout_align),
      .clear_errors       (clear_errors),
      .state              (state),
      .in_idle            (in_idle),
      .fault_phase        (fault_phase),
      .fault_slicer       (fault_slicer),
      .level_full         (level_full_word),
      .slip               (slip),
      .fifo_error         (fifo_error),
      .learned            (learned),
      .boundary           (boundary),
      .learned_shift      (learned_shift),
      .pi_code            (code_word),
      .trims              (trims),
      .level              (level_word),
      .offsets            ({offset_do, offset_de}),
      .first_edges        (first_edges),
      .scan_retries       (scan_retries),
      .error_count        (error_count),
      .wake_count         (wake_count),
      .burst_count        (burst_count),
      .cal_finished       (cal_finished),
      .cal_slicer         (cal_slicer),
      .cal_retries        (cal_retries),
      .idle_state         (idle_state)
  );

  bringup_sequencer sequencer (
      .clk_word       (clk_word),
      .rst_n          (rst_word_n),
      .run            (control[CONTROL_RUN]),
      .offset_override(control[CONTROL_OFFSET_OVERRIDE]),
      .timeout_cal    (timeout_cal),
      .timeout_acquire(timeout_acquire),
      .timeout_centre (timeout_centre),
      .timeout_align  (timeout_align),
      .cal_finished   (cal_finished),
      .cal_slicer     (cal_slicer),
      .code           (code_word),
      .level          (level_word),
      .marker_seen    (marker_seen),
      .scan_done_toggle(vote_done_word),
      .scan_count_de  (vote_ones),
      .scan_count_do  (odd_ones),
      .state          (state),
      .fault_phase    (fault_phase),
      .fault_slicer   (fault_slicer),
      .ready          (ready),
      .cal_active     (cal_active),
      .calibrate      (calibrate),
      .scanning       (scanning),
      .scan_request_toggle(scan_request),
      .offset_de      (trained_de),
      .offset_do      (trained_do),
      .hold_code      (hold_code),
      .hold_fraction  (hold_fraction),
      .first_edges    (first_edges),
      .scan_retries   (scan_retries),
      .search_request (sequencer_search),
      .source         (sequencer_source),
      .bias_en        (sequencer_bias_en),
      .sst_park       (sequencer_sst_park),
      .sst_mid        (sequencer_sst_mid),
      .fwd_en         (sequencer_fwd_en),
      .pi_park        (sequencer_pi_park),
      .rxck_en        (sequencer_rxck_en)
  );

  offset_calibration calibration (
      .clk_word       (clk_word),
      .rst_n          (rst_word_n),
      .active         (cal_active),
      .done_toggle    (vote_done_word),
      .ones           (vote_ones),
      .override_enable(control[CONTROL_TRIM_OVERRIDE]),
      .override_trims (trim_override),
      .request_toggle (vote_request),
      .slicer         (cal_slicer),
      .finished       (cal_finished),
      .retries        (cal_retries),
      .trim_de        (trim_de),
      .trim_do        (trim_do),
      .trim_ee        (trim_ee),
      .trim_eo        (trim_eo)
  );

  assign trims = {trim_eo, trim_ee, trim_do, trim_de};

  // Register the data slicers' offsets, or their override values
  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      offset_de <= OFFSET_ZERO_CODE;
      offset_do <= OFFSET_ZERO_CODE;
    end else if (control[CONTROL_OFFSET_OVERRIDE]) begin
      {offset_do, offset_de} <= offset_override;
    end else begin
      offset_de <= trained_de;
      offset_do <= trained_do;
    end
  end

  // Share the decision counter between the calibration's votes and the eye scan, which never overlap
  assign count_request = vote_request ^ scan_request;

  idle_control idle (
      .clk_word           (clk_word),
      .rst_n              (rst_word_n),
      .ready              (ready),
      .idle_req           (idle_req),
      .mode               (control[1:0]),
      .burst_enable       (control[CONTROL_BURST_ENABLE]),
      .delivered          (delivered),
      .freeze_acknowledged(freeze && freeze_echo_word),
      .sequencer_search   (sequencer_search),
      .sequencer_source   (sequencer_source),
      .sequencer_bias_en  (sequencer_bias_en),
      .sequencer_sst_park (sequencer_sst_park),
      .sequencer_sst_mid  (sequencer_sst_mid),
      .sequencer_fwd_en   (sequencer_fwd_en),
      .sequencer_pi_park  (sequencer_pi_park),
      .sequencer_rxck_en  (sequencer_rxck_en),
      .source             (source),
      .tx_ready           (tx_ready),
      .freeze             (freeze),
      .search_toggle      (search_toggle),
      .fifo_run           (fifo_run),
      .restart            (restart),
      .bias_en            (bias_en),
      .sst_park           (sst_park),
      .sst_mid            (sst_mid),
      .fwd_en             (fwd_en),
      .pi_park            (pi_park),
      .rxck_en            (rxck_en),
      .idle_state         (idle_state),
      .in_idle            (in_idle),
      .wake_count         (wake_count),
      .burst_count        (burst_count)
  );

  tx_gearbox transmitter (
      .clk_word(clk_word),
      .clk_250 (clk_250),
      .rst_n   (rst_word_n),
      .source  (source),
      .mode    (control[1:0]),
      .tx_word (tx_word),
      .tx_even (tx_even),
      .tx_odd  (tx_odd)
  );

  // Pass quasi-static controls into the recovered domain
  // Hold the loop at the code that the sequencer averaged while the eye scan runs
  assign loop_override      = control[CONTROL_PI_OVERRIDE] || scanning;
  assign loop_override_code = scanning ? hold_code : pi_override_code;
  assign loop_override_fraction = scanning ? hold_fraction : 6'd0;

  assign word_controls = {control[CONTROL_LOOP_ENABLE], control[CONTROL_LEVEL_ENABLE], freeze || calibrate || scanning,
                          calibrate, proportional_gain, integral_gain, decimation, detector_bias,
                          loop_override, loop_override_code, loop_override_fraction,
                          control[CONTROL_LEVEL_OVERRIDE], level_override_code,
                          search_toggle, count_request, scanning, cal_slicer};

  sync_bus #(.WIDTH(42)) controls_to_recovered (
      .clk  (rclk_125),
      .rst_n(rst_recovered_n),
      .in   (word_controls),
      .out  (recovered_controls)
  );

  assign {loop_enable_r, level_enable_r, freeze_r, calibrate_r,
          proportional_gain_r, integral_gain_r, decimation_r, detector_bias_r,
          pi_override_r, pi_override_code_r, pi_override_fraction_r,
          level_override_r, level_override_code_r,
          search_toggle_r, count_request_r, mismatch_r, vote_slicer_r} = recovered_controls;

  rx_gearbox receiver (
      .rclk_250        (rclk_250),
      .rclk_125        (rclk_125),
      .rst_n           (rst_recovered_n),
      .rx_de           (rx_de),
      .rx_do           (rx_do),
      .rx_ee           (rx_ee),
      .rx_eo           (rx_eo),
      .search_toggle   (search_toggle_r),
      .group_data      (group_data),
      .group_error     (group_error),
      .older_tail_data (older_tail_data),
      .older_tail_error(older_tail_error),
      .data_word       (data_word),
      .error_word      (error_word),
      .entry_kind      (entry_kind),
      .entry_mode      (entry_mode),
      .entry_payload   (entry_payload)
  );

  timing_loop loop (
      .rclk_250         (rclk_250),
      .rclk_125         (rclk_125),
      .rst_n            (rst_recovered_n),
      .group_data       (group_data),
      .group_error      (group_error),
      .older_tail_data  (older_tail_data),
      .older_tail_error (older_tail_error),
      .enable           (loop_enable_r),
      .freeze           (freeze_r),
      .proportional_gain(proportional_gain_r),
      .integral_gain    (integral_gain_r),
      .detector_bias    (detector_bias_r),
      .override_enable  (pi_override_r),
      .override_code    (pi_override_code_r),
      .override_fraction(pi_override_fraction_r),
      .code             (code),
      .move_up          (move_up),
      .move_down        (move_down)
  );

  pi_decoder decoder (
      .rclk_125 (rclk_125),
      .rst_n    (rst_recovered_n),
      .code     (code),
      .move_up  (move_up),
      .move_down(move_down),
      .pi_w     (pi_w),
      .pi_sign_i(pi_sign_i),
      .pi_sign_q(pi_sign_q)
  );

  level_adapt level_loop (
      .rclk_125       (rclk_125),
      .rst_n          (rst_recovered_n),
      .data_word      (data_word),
      .error_word     (error_word),
      .enable         (level_enable_r),
      .freeze         (freeze_r),
      .calibrate      (calibrate_r),
      .zero           (mismatch_r),
      .decimation     (decimation_r),
      .override_enable(level_override_r),
      .override_code  (level_override_code_r),
      .level          (level),
      .full_scale     (level_full)
  );

  decision_counter votes (
      .rclk_125      (rclk_125),
      .rst_n         (rst_recovered_n),
      .data_word     (data_word),
      .error_word    (error_word),
      .request_toggle(count_request_r),
      .slicer        (vote_slicer_r),
      .mismatch      (mismatch_r),
      .done_toggle   (vote_done),
      .ones          (vote_ones),
      .odd_ones      (odd_ones)
  );

  // Report codes in Gray code, which moves one bit a step, and echo the freeze
  always_ff @(posedge rclk_125 or negedge rst_recovered_n) begin
    if (!rst_recovered_n) begin
      code_gray   <= '0;
      level_gray  <= '0;
      freeze_echo <= 1'b0;
    end else begin
      code_gray   <= gray_from_binary(code);
      level_gray  <= gray_from_binary(level);
      freeze_echo <= freeze_r;
    end
  end

  assign recovered_status = {code_gray, level_gray, level_full, freeze_echo, vote_done};

  sync_bits #(.WIDTH(15)) status_to_word (
      .clk  (clk_word),
      .rst_n(rst_word_n),
      .in   (recovered_status),
      .out  (word_status)
  );

  assign code_word        = binary_from_gray(word_status[14:9]);
  assign level_word       = binary_from_gray(word_status[8:3]);
  assign level_full_word  = word_status[2];
  assign freeze_echo_word = word_status[1];
  assign vote_done_word   = word_status[0];

  rx_fifo #(.WIDTH(20)) fifo (
      .rclk_125       (rclk_125),
      .rst_recovered_n(rst_recovered_n),
      .write_data     ({entry_kind, entry_mode, entry_payload}),
      .clk_word       (clk_word),
      .rst_word_n     (rst_word_n),
      .run            (fifo_run),
      .read_data      (read_entry),
      .read_strobe    (read_strobe),
      .error          (fifo_error)
  );

  rx_deframer deframer (
      .clk_word     (clk_word),
      .rst_n        (rst_word_n),
      .entry        (read_entry),
      .entry_strobe (read_strobe),
      .word_taken   (tx_ready),
      .marker_sent  (source == SOURCE_MARKER1),
      .restart      (restart),
      .forget       (state != STATE_READY && state != STATE_ALIGN),
      .code         (code_word),
      .clear_errors (clear_errors),
      .rx_word      (rx_word),
      .rx_valid     (rx_valid),
      .marker_seen  (marker_seen),
      .delivered    (delivered),
      .slip         (slip),
      .boundary     (boundary),
      .learned_shift(learned_shift),
      .learned      (learned),
      .error_count  (error_count)
  );

endmodule
