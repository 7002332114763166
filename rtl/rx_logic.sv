// Receiver logic
module rx_logic (
  input  logic        clk1g_i,
  input  logic        clk500_i,
  input  logic        rst_ni,
  input  logic [15:0] d16_i,

  input  logic        psel_i,
  input  logic        penable_i,
  input  logic        pwrite_i,
  input  logic [7:0]  paddr_i,
  input  logic [31:0] pwdata_i,
  output logic [31:0] prdata_o,
  output logic        pready_o,
  output logic        pslverr_o,

  output logic [31:0] word_o,
  output logic        busy_o,
  output logic [8:0]  meandac_o,
  output logic [7:0]  offset_o,
  output logic        autozero_o,
  output logic [7:0]  trim_even_o,
  output logic [7:0]  trim_odd_o,
  output logic [3:0]  ctle_o,
  output logic [63:1] delay_lines_o
);

  // Resets of the two clock domains
  logic        rst_1g_n, rst_500_n;

  logic [31:0] word;

  // Checker
  logic        prbs15, invert, reseed_command, clear, window_reseed, locked, lost_lock;
  logic [31:0] error_bits, error_even, error_odd, words;

  // Signal monitor
  logic        signal, signal_done;

  // Window
  logic        abort, win_start, win_short, win_reseed, win_done, hold;
  logic [1:0]  win_stop, win_mask;
  logic [11:0] win_error_even, win_error_odd, win_ones_even, win_ones_odd;

  // Sequence and registers
  logic        train_start, scan_start, train_busy, scan_busy;
  logic [3:0]  status, step;
  logic [1:0]  scan_status;
  logic [15:0] train_cycles;
  logic [3:0]  start_ctle;
  logic [5:0]  start_delay;
  logic [3:0]  timeout_step, timeout_shift;

  // Offset calibration
  logic        cal_start, cal_done, cal_rail, cal_no_signal, cal_win_start, cal_win_short;
  logic [2:0]  cal_op;
  logic [7:0]  cal_offset_load;
  logic [1:0]  cal_win_stop, cal_win_mask;
  logic [8:0]  cal_meandac;
  logic [7:0]  cal_offset, cal_trim_even, cal_trim_odd;
  logic        cal_autozero;

  // CTLE search
  logic        ctle_start, ctle_busy, ctle_done, ctle_no_eye, ctle_rail, ctle_win_start;
  logic [3:0]  ctle_code, ctle_index;
  logic [7:0]  ctle_offset;
  logic [15:0] ctle_edges;

  // Delay centring
  logic        phase_start, phase_rule, phase_busy, phase_done, phase_realign;
  logic        phase_win_start, phase_win_short, phase_win_reseed;
  logic [1:0]  phase_win_stop;
  logic [11:0] phase_tolerance;
  logic [5:0]  phase_delay;

  // Margin scan
  logic        scan_seq_start, scan_seq_busy, scan_done, scan_win_start, scan_win_reseed, scan_rotate;
  logic [1:0]  scan_win_stop, scan_win_mask;
  logic [7:0]  scan_trim_even, scan_trim_odd;
  logic [5:0]  scan_delay, scan_index;
  logic [31:0] scan_edges;
  logic [23:0] scan_errors;

  // Codes
  logic [8:0]  train_meandac;
  logic [7:0]  train_offset, train_trim_even, train_trim_odd;
  logic        train_autozero;
  logic [3:0]  train_ctle;
  logic [5:0]  train_delay, delay_target, delay_code;
  logic        delay_arrived;

  // Release the reset in each clock domain on its own clock. rx_deser2 takes clk1g's reset for all its registers:
  // clk500 rises just after clk1g falls, so its word register sees the release half a clk1g period later.
  rst_sync u_rst_sync_1g (
    .clk_i  (clk1g_i),
    .rst_ni,
    .rst_no (rst_1g_n)
  );

  rst_sync u_rst_sync_500 (
    .clk_i  (clk500_i),
    .rst_ni,
    .rst_no (rst_500_n)
  );

  rx_deser2 u_deser2 (
    .clk1g_i,
    .clk500_i,
    .rst_ni (rst_1g_n),
    .d16_i,
    .word_o (word)
  );

  prbs_chk u_prbs_chk (
    .clk_i        (clk500_i),
    .rst_ni       (rst_500_n),
    .word_i       (word),
    .prbs15_i     (prbs15),
    .invert_i     (invert),
    .reseed_i     (reseed_command || window_reseed),
    .clear_i      (clear),
    .locked_o     (locked),
    .lost_o       (lost_lock),
    .error_o      (error_bits),
    .error_even_o (error_even),
    .error_odd_o  (error_odd),
    .words_o      (words)
  );

  signal_monitor u_signal_monitor (
    .clk_i    (clk500_i),
    .rst_ni   (rst_500_n),
    .word_i   (word),
    .done_o   (signal_done),
    .signal_o (signal)
  );

  // Hold each window's settling until the delay line has reached its code
  assign hold = !delay_arrived;

  win_count u_win_count (
    .clk_i        (clk500_i),
    .rst_ni       (rst_500_n),
    .abort_i      (abort),
    .start_i      (win_start),
    .short_i      (win_short),
    .stop_i       (win_stop),
    .mask_i       (win_mask),
    .reseed_i     (win_reseed),
    .hold_i       (hold),
    .word_i       (word),
    .error_i      (error_bits),
    .reseed_o     (window_reseed),
    .done_o       (win_done),
    .error_even_o (win_error_even),
    .error_odd_o  (win_error_odd),
    .ones_even_o  (win_ones_even),
    .ones_odd_o   (win_ones_odd)
  );

  offset_cal u_offset_cal (
    .clk_i            (clk500_i),
    .rst_ni           (rst_500_n),
    .abort_i          (abort),
    .start_i          (cal_start),
    .op_i             (cal_op),
    .offset_load_i    (cal_offset_load),
    .done_o           (cal_done),
    .rail_o           (cal_rail),
    .no_signal_o      (cal_no_signal),
    .win_start_o      (cal_win_start),
    .win_short_o      (cal_win_short),
    .win_stop_o       (cal_win_stop),
    .win_mask_o       (cal_win_mask),
    .win_done_i       (win_done),
    .win_error_even_i (win_error_even),
    .win_error_odd_i  (win_error_odd),
    .win_ones_even_i  (win_ones_even),
    .win_ones_odd_i   (win_ones_odd),
    .meandac_o        (cal_meandac),
    .offset_o         (cal_offset),
    .autozero_o       (cal_autozero),
    .trim_even_o      (cal_trim_even),
    .trim_odd_o       (cal_trim_odd)
  );

  ctle_search u_ctle_search (
    .clk_i            (clk500_i),
    .rst_ni           (rst_500_n),
    .abort_i          (abort),
    .start_i          (ctle_start),
    .start_code_i     (start_ctle),
    .start_offset_i   (cal_offset),
    .busy_o           (ctle_busy),
    .done_o           (ctle_done),
    .no_eye_o         (ctle_no_eye),
    .rail_o           (ctle_rail),
    .win_start_o      (ctle_win_start),
    .win_done_i       (win_done),
    .win_error_even_i (win_error_even),
    .win_error_odd_i  (win_error_odd),
    .ctle_o           (ctle_code),
    .offset_o         (ctle_offset),
    .index_i          (ctle_index),
    .edges_o          (ctle_edges)
  );

  delay_search u_delay_search (
    .clk_i            (clk500_i),
    .rst_ni           (rst_500_n),
    .abort_i          (abort),
    .start_i          (phase_start),
    .rule_i           (phase_rule),
    .tolerance_i      (phase_tolerance),
    .start_delay_i    (start_delay),
    .busy_o           (phase_busy),
    .done_o           (phase_done),
    .realign_o        (phase_realign),
    .win_start_o      (phase_win_start),
    .win_short_o      (phase_win_short),
    .win_stop_o       (phase_win_stop),
    .win_reseed_o     (phase_win_reseed),
    .win_done_i       (win_done),
    .win_error_even_i (win_error_even),
    .win_error_odd_i  (win_error_odd),
    .delay_o          (phase_delay)
  );

  scan_seq u_scan_seq (
    .clk_i            (clk500_i),
    .rst_ni           (rst_500_n),
    .abort_i          (abort),
    .start_i          (scan_seq_start),
    .trim_even_i      (cal_trim_even),
    .trim_odd_i       (cal_trim_odd),
    .delay_i          (start_delay),
    .busy_o           (scan_seq_busy),
    .done_o           (scan_done),
    .win_start_o      (scan_win_start),
    .win_stop_o       (scan_win_stop),
    .win_mask_o       (scan_win_mask),
    .win_reseed_o     (scan_win_reseed),
    .win_done_i       (win_done),
    .win_error_even_i (win_error_even),
    .win_error_odd_i  (win_error_odd),
    .trim_even_o      (scan_trim_even),
    .trim_odd_o       (scan_trim_odd),
    .delay_o          (scan_delay),
    .rotate_i         (scan_rotate),
    .index_o          (scan_index),
    .edges_o          (scan_edges),
    .errors_o         (scan_errors)
  );

  rx_ctrl u_rx_ctrl (
    .clk_i              (clk500_i),
    .rst_ni             (rst_500_n),
    .train_start_i      (train_start),
    .scan_start_i       (scan_start),
    .timeout_step_i     (timeout_step),
    .timeout_shift_i    (timeout_shift),
    .busy_o             (train_busy),
    .scan_busy_o        (scan_busy),
    .status_o           (status),
    .step_o             (step),
    .scan_status_o      (scan_status),
    .train_cycles_o     (train_cycles),
    .abort_o            (abort),
    .start_ctle_o       (start_ctle),
    .start_delay_o      (start_delay),
    .cal_start_o        (cal_start),
    .cal_op_o           (cal_op),
    .cal_offset_o       (cal_offset_load),
    .cal_done_i         (cal_done),
    .cal_rail_i         (cal_rail),
    .cal_no_signal_i    (cal_no_signal),
    .cal_win_start_i    (cal_win_start),
    .cal_win_short_i    (cal_win_short),
    .cal_win_stop_i     (cal_win_stop),
    .cal_win_mask_i     (cal_win_mask),
    .cal_meandac_i      (cal_meandac),
    .cal_offset_i       (cal_offset),
    .cal_autozero_i     (cal_autozero),
    .cal_trim_even_i    (cal_trim_even),
    .cal_trim_odd_i     (cal_trim_odd),
    .ctle_start_o       (ctle_start),
    .ctle_busy_i        (ctle_busy),
    .ctle_done_i        (ctle_done),
    .ctle_no_eye_i      (ctle_no_eye),
    .ctle_rail_i        (ctle_rail),
    .ctle_win_start_i   (ctle_win_start),
    .ctle_code_i        (ctle_code),
    .ctle_offset_i      (ctle_offset),
    .phase_start_o      (phase_start),
    .phase_rule_o       (phase_rule),
    .phase_tolerance_o  (phase_tolerance),
    .phase_busy_i       (phase_busy),
    .phase_done_i       (phase_done),
    .phase_realign_i    (phase_realign),
    .phase_win_start_i  (phase_win_start),
    .phase_win_short_i  (phase_win_short),
    .phase_win_stop_i   (phase_win_stop),
    .phase_win_reseed_i (phase_win_reseed),
    .phase_delay_i      (phase_delay),
    .scan_start_o       (scan_seq_start),
    .scan_busy_i        (scan_seq_busy),
    .scan_done_i        (scan_done),
    .scan_win_start_i   (scan_win_start),
    .scan_win_stop_i    (scan_win_stop),
    .scan_win_mask_i    (scan_win_mask),
    .scan_win_reseed_i  (scan_win_reseed),
    .scan_trim_even_i   (scan_trim_even),
    .scan_trim_odd_i    (scan_trim_odd),
    .scan_delay_i       (scan_delay),
    .win_start_o        (win_start),
    .win_short_o        (win_short),
    .win_stop_o         (win_stop),
    .win_mask_o         (win_mask),
    .win_reseed_o       (win_reseed),
    .win_done_i         (win_done),
    .win_error_even_i   (win_error_even),
    .win_error_odd_i    (win_error_odd),
    .win_ones_even_i    (win_ones_even),
    .win_ones_odd_i     (win_ones_odd),
    .meandac_o          (train_meandac),
    .offset_o           (train_offset),
    .autozero_o         (train_autozero),
    .trim_even_o        (train_trim_even),
    .trim_odd_o         (train_trim_odd),
    .ctle_o             (train_ctle),
    .delay_o            (train_delay)
  );

  rx_regs u_rx_regs (
    .clk_i              (clk500_i),
    .rst_ni             (rst_500_n),
    .psel_i,
    .penable_i,
    .pwrite_i,
    .paddr_i,
    .pwdata_i,
    .prdata_o,
    .pready_o,
    .pslverr_o,
    .train_busy_i       (train_busy),
    .scan_busy_i        (scan_busy),
    .status_i           (status),
    .step_i             (step),
    .scan_status_i      (scan_status),
    .train_cycles_i     (train_cycles),
    .locked_i           (locked),
    .lost_lock_i        (lost_lock),
    .signal_i           (signal),
    .signal_done_i      (signal_done),
    .train_start_o      (train_start),
    .scan_start_o       (scan_start),
    .reseed_o           (reseed_command),
    .clear_o            (clear),
    .prbs15_o           (prbs15),
    .invert_o           (invert),
    .timeout_step_o     (timeout_step),
    .timeout_shift_o    (timeout_shift),
    .error_even_i       (error_even),
    .error_odd_i        (error_odd),
    .words_i            (words),
    .ctle_index_o       (ctle_index),
    .ctle_edges_i       (ctle_edges),
    .scan_rotate_o      (scan_rotate),
    .scan_index_i       (scan_index),
    .scan_edges_i       (scan_edges),
    .scan_errors_i      (scan_errors),
    .train_meandac_i    (train_meandac),
    .train_offset_i     (train_offset),
    .train_autozero_i   (train_autozero),
    .train_trim_even_i  (train_trim_even),
    .train_trim_odd_i   (train_trim_odd),
    .train_ctle_i       (train_ctle),
    .train_delay_i      (train_delay),
    .delay_code_i       (delay_code),
    .meandac_o,
    .offset_o,
    .autozero_o,
    .trim_even_o,
    .trim_odd_o,
    .ctle_o,
    .delay_o            (delay_target)
  );

  delay_ctl u_delay_ctl (
    .clk_i     (clk500_i),
    .rst_ni    (rst_500_n),
    .target_i  (delay_target),
    .code_o    (delay_code),
    .lines_o   (delay_lines_o),
    .arrived_o (delay_arrived)
  );

  assign word_o = word;
  assign busy_o = train_busy || scan_busy;

endmodule
