// APB register block
module rx_regs (
  input  logic        clk_i,
  input  logic        rst_ni,

  input  logic        psel_i,
  input  logic        penable_i,
  input  logic        pwrite_i,
  input  logic [7:0]  paddr_i,
  input  logic [31:0] pwdata_i,
  output logic [31:0] prdata_o,
  output logic        pready_o,
  output logic        pslverr_o,

  input  logic        train_busy_i,
  input  logic        scan_busy_i,
  input  logic [3:0]  status_i,
  input  logic [3:0]  step_i,
  input  logic [1:0]  scan_status_i,
  input  logic [15:0] train_cycles_i,
  input  logic        locked_i,
  input  logic        lost_lock_i,
  input  logic        signal_i,
  input  logic        signal_done_i,
  output logic        train_start_o,
  output logic        scan_start_o,
  output logic        reseed_o,
  output logic        clear_o,
  output logic        prbs15_o,
  output logic        invert_o,
  output logic [3:0]  timeout_step_o,
  output logic [3:0]  timeout_shift_o,

  input  logic [31:0] error_even_i,
  input  logic [31:0] error_odd_i,
  input  logic [31:0] words_i,

  output logic [3:0]  ctle_index_o,
  input  logic [15:0] ctle_edges_i,
  output logic        scan_rotate_o,
  input  logic [5:0]  scan_index_i,
  input  logic [31:0] scan_edges_i,
  input  logic [23:0] scan_errors_i,

  input  logic [8:0]  train_meandac_i,
  input  logic [7:0]  train_offset_i,
  input  logic        train_autozero_i,
  input  logic [7:0]  train_trim_even_i,
  input  logic [7:0]  train_trim_odd_i,
  input  logic [3:0]  train_ctle_i,
  input  logic [5:0]  train_delay_i,
  input  logic [5:0]  delay_code_i,
  output logic [8:0]  meandac_o,
  output logic [7:0]  offset_o,
  output logic        autozero_o,
  output logic [7:0]  trim_even_o,
  output logic [7:0]  trim_odd_o,
  output logic [3:0]  ctle_o,
  output logic [5:0]  delay_o
);

  // Register addresses
  localparam logic [7:0] AddrCommand = 8'h00;
  localparam logic [7:0] AddrChecker = 8'h04;
  localparam logic [7:0] AddrStatus = 8'h08;
  localparam logic [7:0] AddrOverride = 8'h0c;
  localparam logic [7:0] AddrSetA = 8'h10;
  localparam logic [7:0] AddrSetB = 8'h14;
  localparam logic [7:0] AddrCodesA = 8'h18;
  localparam logic [7:0] AddrCodesB = 8'h1c;
  localparam logic [7:0] AddrErrorsEven = 8'h20;
  localparam logic [7:0] AddrErrorsOdd = 8'h24;
  localparam logic [7:0] AddrWords = 8'h28;
  localparam logic [7:0] AddrTrainTime = 8'h2c;
  localparam logic [7:0] AddrCtleIndex = 8'h30;
  localparam logic [7:0] AddrCtleEdges = 8'h34;
  localparam logic [7:0] AddrScanIndex = 8'h38;
  localparam logic [7:0] AddrScanEdges = 8'h3c;
  localparam logic [7:0] AddrScanErrors = 8'h40;
  localparam logic [7:0] AddrTimeout = 8'h44;

  logic        busy;
  logic        setup;
  logic        access;
  logic        writable;
  logic        readable;
  logic        refuse_q, refuse_d;
  logic        error_q, error_d;
  logic        rotate_q, rotate_d;
  logic [31:0] read_data;
  logic [31:0] prdata_q, prdata_d;
  logic        write;
  logic        unused_pwdata;

  logic        refused_q, refused_d;
  logic        lost_lock_q, lost_lock_d;
  logic        lost_signal_q, lost_signal_d;
  logic [1:0]  checker_q, checker_d;
  logic [6:0]  override_q, override_d;
  logic [24:0] set_a_q, set_a_d;
  logic [29:0] set_b_q, set_b_d;
  logic [3:0]  ctle_index_q, ctle_index_d;
  logic [7:0]  timeout_q, timeout_d;
  logic [3:0]  command_q, command_d;

  logic [8:0]  meandac_q;
  logic [7:0]  offset_q;
  logic        autozero_q;
  logic [7:0]  trim_even_q;
  logic [7:0]  trim_odd_q;
  logic [3:0]  ctle_q;
  logic [5:0]  delay_q;

  assign busy = train_busy_i || scan_busy_i;
  assign unused_pwdata = ^pwdata_i[31:30];
  assign setup = psel_i && !penable_i;
  assign access = psel_i && penable_i;

  // Decode the address
  always_comb begin
    writable = 1'b0;
    readable = 1'b1;
    unique case (paddr_i)
      AddrCommand, AddrChecker, AddrStatus, AddrOverride, AddrSetA, AddrSetB, AddrCtleIndex,
      AddrTimeout: writable = 1'b1;
      AddrCodesA, AddrCodesB, AddrErrorsEven, AddrErrorsOdd, AddrWords, AddrTrainTime,
      AddrCtleEdges, AddrScanIndex, AddrScanEdges, AddrScanErrors: writable = 1'b0;
      default: readable = 1'b0;
    endcase
  end

  always_comb begin
    read_data = '0;
    unique case (paddr_i)
      AddrChecker:    read_data = {30'd0, checker_q};
      AddrStatus:     read_data = {13'd0, lost_signal_q, lost_lock_q, refused_q, 3'd0, signal_i, locked_i,
                                   scan_status_i, train_busy_i, step_i, status_i};
      AddrOverride:   read_data = {25'd0, override_q};
      AddrSetA:       read_data = {7'd0, set_a_q};
      AddrSetB:       read_data = {2'd0, set_b_q};
      AddrCodesA:     read_data = {7'd0, autozero_q, offset_q, 7'd0, meandac_q};
      AddrCodesB:     read_data = {2'd0, delay_code_i, 4'd0, ctle_q, trim_odd_q, trim_even_q};
      AddrErrorsEven: read_data = error_even_i;
      AddrErrorsOdd:  read_data = error_odd_i;
      AddrWords:      read_data = words_i;
      AddrTrainTime:  read_data = {16'd0, train_cycles_i};
      AddrCtleIndex:  read_data = {28'd0, ctle_index_q};
      AddrCtleEdges:  read_data = {16'd0, ctle_edges_i};
      AddrScanIndex:  read_data = {26'd0, scan_index_i};
      AddrScanEdges:  read_data = scan_edges_i;
      AddrScanErrors: read_data = {4'd0, scan_errors_i[23:12], 4'd0, scan_errors_i[11:0]};
      AddrTimeout:    read_data = {24'd0, timeout_q};
      default:        read_data = '0;
    endcase
  end

  // Decide in the setup phase, refusing every write while training or the scan runs. A read of SCAN_ERRORS
  // while idle rotates the scan's store as its access phase ends, after the read data is taken.
  always_comb begin
    prdata_d = prdata_q;
    refuse_d = refuse_q;
    error_d = error_q;
    rotate_d = 1'b0;
    if (setup) begin
      prdata_d = pwrite_i ? '0 : read_data;
      refuse_d = pwrite_i && readable && busy;
      error_d = !readable || (pwrite_i && (!writable || busy));
      rotate_d = !pwrite_i && (paddr_i == AddrScanErrors) && !busy;
    end
  end

  assign write = access && pwrite_i && !error_q;

  always_comb begin
    refused_d = refused_q;
    lost_lock_d = lost_lock_q;
    lost_signal_d = lost_signal_q;
    checker_d = checker_q;
    override_d = override_q;
    set_a_d = set_a_q;
    set_b_d = set_b_q;
    ctle_index_d = ctle_index_q;
    timeout_d = timeout_q;
    command_d = '0;

    if (access && refuse_q) begin
      refused_d = 1'b1;
    end

    if (write) begin
      unique case (paddr_i)
        AddrCommand:   command_d = pwdata_i[3:0];
        AddrChecker:   checker_d = pwdata_i[1:0];
        AddrStatus: begin
          refused_d = refused_q && !pwdata_i[16];
          lost_lock_d = lost_lock_q && !pwdata_i[17];
          lost_signal_d = lost_signal_q && !pwdata_i[18];
        end
        AddrOverride:  override_d = pwdata_i[6:0];
        AddrSetA:      set_a_d = {pwdata_i[24:16], 7'd0, pwdata_i[8:0]};
        AddrSetB:      set_b_d = {pwdata_i[29:24], 4'd0, pwdata_i[19:0]};
        AddrCtleIndex: ctle_index_d = pwdata_i[3:0];
        AddrTimeout:   timeout_d = pwdata_i[7:0];
        default: begin
        end
      endcase
    end

    // Note a loss of lock or of signal while neither training nor the scan runs, which both move the codes past
    // the eye on purpose. An event wins over a clear in the same cycle.
    if (lost_lock_i && !busy) begin
      lost_lock_d = 1'b1;
    end
    if (signal_done_i && !signal_i && !busy) begin
      lost_signal_d = 1'b1;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      prdata_q <= '0;
      refuse_q <= 1'b0;
      error_q <= 1'b0;
      rotate_q <= 1'b0;
      refused_q <= 1'b0;
      lost_lock_q <= 1'b0;
      lost_signal_q <= 1'b0;
      checker_q <= '0;
      override_q <= '0;
      set_a_q <= '0;
      set_b_q <= '0;
      ctle_index_q <= '0;
      timeout_q <= '0;
      command_q <= '0;
    end else begin
      prdata_q <= prdata_d;
      refuse_q <= refuse_d;
      error_q <= error_d;
      rotate_q <= rotate_d;
      refused_q <= refused_d;
      lost_lock_q <= lost_lock_d;
      lost_signal_q <= lost_signal_d;
      checker_q <= checker_d;
      override_q <= override_d;
      set_a_q <= set_a_d;
      set_b_q <= set_b_d;
      ctle_index_q <= ctle_index_d;
      timeout_q <= timeout_d;
      command_q <= command_d;
    end
  end

  // Register the codes to the lane, each from its override or from training
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      meandac_q <= 9'd256;
      offset_q <= '0;
      autozero_q <= 1'b0;
      trim_even_q <= '0;
      trim_odd_q <= '0;
      ctle_q <= 4'd8;
      delay_q <= '0;
    end else begin
      meandac_q <= override_q[0] ? set_a_q[8:0] : train_meandac_i;
      offset_q <= override_q[1] ? set_a_q[23:16] : train_offset_i;
      autozero_q <= override_q[2] ? set_a_q[24] : train_autozero_i;
      trim_even_q <= override_q[3] ? set_b_q[7:0] : train_trim_even_i;
      trim_odd_q <= override_q[4] ? set_b_q[15:8] : train_trim_odd_i;
      ctle_q <= override_q[5] ? set_b_q[19:16] : train_ctle_i;
      delay_q <= override_q[6] ? set_b_q[29:24] : train_delay_i;
    end
  end

  assign prdata_o = prdata_q;
  assign pready_o = 1'b1;
  assign pslverr_o = access && error_q;
  assign train_start_o = command_q[0];
  assign scan_start_o = command_q[1];
  assign reseed_o = command_q[2];
  assign clear_o = command_q[3];
  assign prbs15_o = checker_q[0];
  assign invert_o = checker_q[1];
  assign ctle_index_o = ctle_index_q;
  assign scan_rotate_o = rotate_q;
  assign timeout_step_o = timeout_q[3:0];
  assign timeout_shift_o = timeout_q[7:4];
  assign meandac_o = meandac_q;
  assign offset_o = offset_q;
  assign autozero_o = autozero_q;
  assign trim_even_o = trim_even_q;
  assign trim_odd_o = trim_odd_q;
  assign ctle_o = ctle_q;
  assign delay_o = delay_q;

endmodule
