// Training sequence
module rx_ctrl (
  input  logic        clk_i,
  input  logic        rst_ni,

  input  logic        train_start_i,
  input  logic        scan_start_i,
  input  logic [3:0]  timeout_step_i,
  input  logic [3:0]  timeout_shift_i,
  output logic        busy_o,
  output logic        scan_busy_o,
  output logic [3:0]  status_o,
  output logic [3:0]  step_o,
  output logic [1:0]  scan_status_o,
  output logic [15:0] train_cycles_o,
  output logic        abort_o,

  output logic [3:0]  start_ctle_o,
  output logic [5:0]  start_delay_o,

  output logic        cal_start_o,
  output logic [2:0]  cal_op_o,
  output logic [7:0]  cal_offset_o,
  input  logic        cal_done_i,
  input  logic        cal_rail_i,
  input  logic        cal_no_signal_i,
  input  logic        cal_win_start_i,
  input  logic        cal_win_short_i,
  input  logic [1:0]  cal_win_stop_i,
  input  logic [1:0]  cal_win_mask_i,
  input  logic [8:0]  cal_meandac_i,
  input  logic [7:0]  cal_offset_i,
  input  logic        cal_autozero_i,
  input  logic [7:0]  cal_trim_even_i,
  input  logic [7:0]  cal_trim_odd_i,

  output logic        ctle_start_o,
  input  logic        ctle_busy_i,
  input  logic        ctle_done_i,
  input  logic        ctle_no_eye_i,
  input  logic        ctle_rail_i,
  input  logic        ctle_win_start_i,
  input  logic [3:0]  ctle_code_i,
  input  logic [7:0]  ctle_offset_i,

  output logic        phase_start_o,
  output logic        phase_rule_o,
  output logic [11:0] phase_tolerance_o,
  input  logic        phase_busy_i,
  input  logic        phase_done_i,
  input  logic        phase_realign_i,
  input  logic        phase_win_start_i,
  input  logic        phase_win_short_i,
  input  logic [1:0]  phase_win_stop_i,
  input  logic        phase_win_reseed_i,
  input  logic [5:0]  phase_delay_i,

  output logic        scan_start_o,
  input  logic        scan_busy_i,
  input  logic        scan_done_i,
  input  logic        scan_win_start_i,
  input  logic [1:0]  scan_win_stop_i,
  input  logic [1:0]  scan_win_mask_i,
  input  logic        scan_win_reseed_i,
  input  logic [7:0]  scan_trim_even_i,
  input  logic [7:0]  scan_trim_odd_i,
  input  logic [5:0]  scan_delay_i,

  output logic        win_start_o,
  output logic        win_short_o,
  output logic [1:0]  win_stop_o,
  output logic [1:0]  win_mask_o,
  output logic        win_reseed_o,
  input  logic        win_done_i,
  input  logic [11:0] win_error_even_i,
  input  logic [11:0] win_error_odd_i,
  input  logic [11:0] win_ones_even_i,
  input  logic [11:0] win_ones_odd_i,

  output logic [8:0]  meandac_o,
  output logic [7:0]  offset_o,
  output logic        autozero_o,
  output logic [7:0]  trim_even_o,
  output logic [7:0]  trim_odd_o,
  output logic [3:0]  ctle_o,
  output logic [5:0]  delay_o
);

  import rx_pkg::*;

  // Statuses
  localparam logic [3:0] StatusIdle = 4'd0;
  localparam logic [3:0] StatusBusy = 4'd1;
  localparam logic [3:0] StatusDone = 4'd2;
  localparam logic [3:0] StatusNoSignal = 4'd3;
  localparam logic [3:0] StatusMeanRail = 4'd4;
  localparam logic [3:0] StatusOffsetRail = 4'd5;
  localparam logic [3:0] StatusTrimRail = 4'd6;
  localparam logic [3:0] StatusNoEye = 4'd7;
  localparam logic [3:0] StatusLockLost = 4'd8;
  localparam logic [3:0] StatusStepTimeout = 4'd9;
  localparam logic [3:0] StatusTrainTimeout = 4'd10;

  // Scan statuses
  localparam logic [1:0] ScanIdle = 2'd0;
  localparam logic [1:0] ScanBusy = 2'd1;
  localparam logic [1:0] ScanDone = 2'd2;
  localparam logic [1:0] ScanTimeout = 2'd3;

  // Steps, with step 1b numbered 8
  localparam logic [3:0] Step0 = 4'd0;
  localparam logic [3:0] Step1 = 4'd1;
  localparam logic [3:0] Step2 = 4'd2;
  localparam logic [3:0] Step3 = 4'd3;
  localparam logic [3:0] Step4 = 4'd4;
  localparam logic [3:0] Step5 = 4'd5;
  localparam logic [3:0] Step6 = 4'd6;
  localparam logic [3:0] Step7 = 4'd7;
  localparam logic [3:0] Step1b = 4'd8;

  // Errors of each slicer that a 64-word window, and a 128-word window, may hold until the mean DAC is
  // centred. The coarse steps leave each slicer where its weakest ones begin to flip, because a PRBS window
  // holds slightly more ones than zeros, so lock is judged by an error rate of at most 1 in 64 bits.
  localparam logic [11:0] AttemptTolerance = 12'd16;
  localparam logic [11:0] WindowTolerance = 12'd32;

  // Cycles of clk500: a window of 128 words and one of 64 words, each with its hand-over, and the delay walks of
  // the lock attempts and of a centring that applies the rule for code 0
  localparam int unsigned Window = 146;
  localparam int unsigned ShortWindow = 82;
  localparam int unsigned LockWalks = 63 + 5 * 56;
  localparam int unsigned RuleWalks = 318;

  // Worst case of each step with its check, as the training guide's table counts it, the last term of each its
  // control cycles between windows; and its time-out a quarter above it
  localparam int unsigned WorstZero = 8 * ShortWindow + 1;
  localparam int unsigned WorstCoarseMean = 9 * ShortWindow + 4;
  localparam int unsigned WorstCoarseTrim = 8 * ShortWindow + 4;
  localparam int unsigned WorstAttempts = 40 * ShortWindow + LockWalks + 3;
  localparam int unsigned WorstLock = WorstAttempts + 26 * ShortWindow + 2 * Window + RuleWalks + 14;
  localparam int unsigned WorstFineMean = 14 * Window + 6;
  localparam int unsigned WorstTrim = 14 * Window + 6;
  localparam int unsigned WorstCtle = 186 * Window + 97;
  localparam int unsigned WorstKeep = 14 * Window + 6;
  localparam int unsigned WorstPhase = 26 * ShortWindow + 2 * Window + RuleWalks + 16;
  localparam int unsigned TrainLimit = 50000;
  localparam int unsigned ScanLimit = 64 * 13 * Window * 5 / 4;

  typedef enum logic [3:0] {
    StIdle,
    StBegin,
    StEngine,
    StLock,
    StLockWait,
    StCentre,
    StJudge,
    StJudgeWait,
    StKeep,
    StKeepWait,
    StCheck,
    StCheckWait,
    StScanBegin,
    StScan
  } state_e;

  // Sequence and status
  state_e      state_q, state_d;
  logic [3:0]  step_q, step_d;
  logic [3:0]  status_q, status_d;
  logic [1:0]  scan_status_q, scan_status_d;

  // Codes that this block holds
  logic [3:0]  ctle_q, ctle_d;
  logic [5:0]  delay_q, delay_d;
  logic [7:0]  keep_offset_q, keep_offset_d;

  // Lock attempts and checks
  logic [2:0]  lock_code_q, lock_code_d;
  logic [2:0]  lock_delay_q, lock_delay_d;
  logic        forward_q, forward_d;
  logic        check_reseed_q, check_reseed_d;
  logic        retried_q, retried_d;

  // A failing search's status, held while a window tells it from a dark input
  logic [3:0]  verdict_q, verdict_d;

  // Time-outs
  logic [17:0] step_cycles_q, step_cycles_d;
  logic [15:0] train_cycles_q, train_cycles_d;
  logic        abort_q, abort_d;

  logic        own_start;
  logic        own_short;
  logic        own_reseed;
  logic [17:0] full_limit;
  logic [17:0] step_limit;
  logic [12:0] ones_both;
  logic        attempt_failed;
  logic        check_failed;
  logic        no_signal;
  logic        engine_done;
  logic        judging;

  function automatic logic [3:0] lock_ctle(logic [2:0] index);
    unique case (index)
      3'd0:    return 4'd8;
      3'd1:    return 4'd12;
      3'd2:    return 4'd4;
      3'd3:    return 4'd15;
      default: return 4'd0;
    endcase
  endfunction

  function automatic logic calibrates(logic [3:0] step);
    return (step == Step0) || (step == Step1) || (step == Step1b) || (step == Step3) ||
           (step == Step4) || (step == Step6);
  endfunction

  function automatic logic [17:0] limit(int unsigned worst);
    return 18'(worst + worst / 4);
  endfunction

  assign ones_both = {1'b0, win_ones_even_i} + {1'b0, win_ones_odd_i};
  assign attempt_failed = (win_error_even_i > AttemptTolerance) || (win_error_odd_i > AttemptTolerance);
  assign check_failed = (step_q == Step2) ?
                        ((win_error_even_i > WindowTolerance) || (win_error_odd_i > WindowTolerance)) :
                        ((win_error_even_i > OpenErrors) || (win_error_odd_i > OpenErrors));
  assign no_signal = (ones_both < FewestOnes) || (ones_both > MostOnes);
  assign judging = (state_q == StJudge) || (state_q == StJudgeWait);

  // Time-out of the running step, shortened by the TIMEOUT register's shift if it names this step
  always_comb begin
    unique case (step_q)
      Step0:   full_limit = limit(WorstZero);
      Step1:   full_limit = limit(WorstCoarseMean);
      Step1b:  full_limit = limit(WorstCoarseTrim);
      Step2:   full_limit = limit(WorstLock);
      Step3:   full_limit = limit(WorstFineMean);
      Step4:   full_limit = limit(WorstTrim);
      Step5:   full_limit = limit(WorstCtle);
      Step6:   full_limit = limit(WorstKeep);
      Step7:   full_limit = limit(WorstPhase);
      default: full_limit = limit(WorstZero);
    endcase
    step_limit = (step_q == timeout_step_i) ? (full_limit >> timeout_shift_i) : full_limit;
  end

  // End of the running step's search
  always_comb begin
    unique case (step_q)
      Step0, Step1, Step1b, Step3, Step4, Step6: engine_done = cal_done_i;
      Step5:                                     engine_done = ctle_done_i;
      Step2, Step7:                              engine_done = phase_done_i;
      default:                                   engine_done = 1'b0;
    endcase
  end

  always_comb begin
    state_d = state_q;
    step_d = step_q;
    status_d = status_q;
    scan_status_d = scan_status_q;
    ctle_d = ctle_q;
    delay_d = delay_q;
    keep_offset_d = keep_offset_q;
    lock_code_d = lock_code_q;
    lock_delay_d = lock_delay_q;
    forward_d = forward_q;
    check_reseed_d = check_reseed_q;
    retried_d = retried_q;
    verdict_d = verdict_q;
    step_cycles_d = step_cycles_q + 18'd1;
    train_cycles_d = train_cycles_q;
    abort_d = 1'b0;

    // Count the training's cycles
    if (busy_o) begin
      train_cycles_d = train_cycles_q + 16'd1;
    end

    unique case (state_q)
      StIdle: begin
        step_cycles_d = '0;
        if (train_start_i) begin
          step_d = Step0;
          status_d = StatusBusy;
          ctle_d = 4'd8;
          train_cycles_d = '0;
          state_d = StBegin;
        end else if (scan_start_i) begin
          scan_status_d = ScanBusy;
          state_d = StScanBegin;
        end
      end

      // Start the step's engine, or the lock attempts
      StBegin: begin
        step_cycles_d = '0;
        retried_d = 1'b0;
        check_reseed_d = 1'b0;
        if (step_q == Step2) begin
          lock_code_d = '0;
          lock_delay_d = '0;
          forward_d = 1'b1;
          state_d = StLock;
        end else begin
          state_d = StEngine;
        end
      end

      // End on a failing search, or go on to the check
      StEngine: begin
        if (engine_done) begin
          state_d = StCheck;
          unique case (step_q)
            Step0: begin
              if (cal_rail_i) begin
                status_d = StatusOffsetRail;
                state_d = StIdle;
              end else begin
                step_d = Step1;
                state_d = StBegin;
              end
            end
            Step1: begin
              if (cal_no_signal_i || cal_rail_i) begin
                status_d = cal_no_signal_i ? StatusNoSignal : StatusMeanRail;
                state_d = StIdle;
              end else begin
                step_d = Step1b;
                state_d = StBegin;
              end
            end
            Step1b: begin
              if (cal_no_signal_i) begin
                status_d = StatusNoSignal;
                state_d = StIdle;
              end else if (cal_rail_i) begin
                verdict_d = StatusTrimRail;
                state_d = StJudge;
              end else begin
                step_d = Step2;
                state_d = StBegin;
              end
            end
            Step3: begin
              if (cal_rail_i) begin
                verdict_d = StatusMeanRail;
                state_d = StJudge;
              end
            end
            Step4, Step6: begin
              if (cal_rail_i) begin
                verdict_d = StatusTrimRail;
                state_d = StJudge;
              end
            end
            Step5: begin
              if (ctle_no_eye_i || ctle_rail_i) begin
                verdict_d = ctle_no_eye_i ? StatusNoEye : StatusOffsetRail;
                state_d = StJudge;
              end else begin
                ctle_d = ctle_code_i;
                keep_offset_d = ctle_offset_i;
                state_d = StKeep;
              end
            end
            default: begin
              delay_d = phase_delay_i;
              check_reseed_d = phase_realign_i;
            end
          endcase
        end
      end

      // Try each CTLE code at delay codes 0 to 56, walking the delay back and forth
      StLock: begin
        ctle_d = lock_ctle(lock_code_q);
        delay_d = forward_q ? {lock_delay_q, 3'b000} : {~lock_delay_q, 3'b000};
        state_d = StLockWait;
      end

      StLockWait: begin
        if (win_done_i) begin
          if (!attempt_failed) begin
            state_d = StCentre;
          end else if (lock_delay_q != 3'd7) begin
            lock_delay_d = lock_delay_q + 3'd1;
            state_d = StLock;
          end else if (lock_code_q != 3'd4) begin
            lock_delay_d = '0;
            lock_code_d = lock_code_q + 3'd1;
            forward_d = !forward_q;
            state_d = StLock;
          end else begin
            verdict_d = StatusNoEye;
            state_d = StJudge;
          end
        end
      end

      // Centre the delay at once after lock
      StCentre: begin
        state_d = StEngine;
      end

      // Tell a dark input from a failing search by a whole window's ones, with both trims at 0. A trim search in
      // the dark centres each slicer on its noise, which reads as half ones; untrimmed, the mean DAC's current then
      // drives every slicer to one side.
      StJudge: begin
        state_d = StJudgeWait;
      end

      StJudgeWait: begin
        if (win_done_i) begin
          status_d = no_signal ? StatusNoSignal : verdict_q;
          state_d = StIdle;
        end
      end

      // Set the offset to the kept code's centre
      StKeep: begin
        state_d = StKeepWait;
      end

      StKeepWait: begin
        if (cal_done_i) begin
          state_d = StCheck;
        end
      end

      // Check the chosen point, seeding the checker again once on errors
      StCheck: begin
        state_d = StCheckWait;
      end

      StCheckWait: begin
        if (win_done_i) begin
          if (!check_failed) begin
            if (step_q == Step7) begin
              status_d = StatusDone;
              state_d = StIdle;
            end else begin
              step_d = step_q + 4'd1;
              state_d = StBegin;
            end
          end else if (!retried_q) begin
            retried_d = 1'b1;
            check_reseed_d = 1'b1;
            state_d = StCheck;
          end else begin
            status_d = no_signal ? StatusNoSignal : StatusLockLost;
            state_d = StIdle;
          end
        end
      end

      StScanBegin: begin
        state_d = StScan;
      end

      StScan: begin
        if (scan_done_i) begin
          scan_status_d = ScanDone;
          state_d = StIdle;
        end else if (step_cycles_q == 18'(ScanLimit)) begin
          scan_status_d = ScanTimeout;
          abort_d = 1'b1;
          state_d = StIdle;
        end
      end

      default: begin
        state_d = StIdle;
      end
    endcase

    // Time out the step, then the whole training. The delay code stays where a centring had it, so the delay line
    // does not walk once training has ended. The window that judges a failing search comes after the search and
    // counts only against the whole training.
    if (busy_o && (state_q != StBegin)) begin
      if (!judging && (step_cycles_q == step_limit)) begin
        status_d = StatusStepTimeout;
        abort_d = 1'b1;
        state_d = StIdle;
      end else if (train_cycles_q == 16'(TrainLimit - 1)) begin
        status_d = StatusTrainTimeout;
        abort_d = 1'b1;
        state_d = StIdle;
      end
      if (abort_d && phase_busy_i) begin
        delay_d = phase_delay_i;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= StIdle;
      step_q <= Step0;
      status_q <= StatusIdle;
      scan_status_q <= ScanIdle;
      ctle_q <= 4'd8;
      delay_q <= '0;
      keep_offset_q <= '0;
      lock_code_q <= '0;
      lock_delay_q <= '0;
      forward_q <= 1'b1;
      check_reseed_q <= 1'b0;
      retried_q <= 1'b0;
      verdict_q <= StatusIdle;
      step_cycles_q <= '0;
      train_cycles_q <= '0;
      abort_q <= 1'b0;
    end else begin
      state_q <= state_d;
      step_q <= step_d;
      status_q <= status_d;
      scan_status_q <= scan_status_d;
      ctle_q <= ctle_d;
      delay_q <= delay_d;
      keep_offset_q <= keep_offset_d;
      lock_code_q <= lock_code_d;
      lock_delay_q <= lock_delay_d;
      forward_q <= forward_d;
      check_reseed_q <= check_reseed_d;
      retried_q <= retried_d;
      verdict_q <= verdict_d;
      step_cycles_q <= step_cycles_d;
      train_cycles_q <= train_cycles_d;
      abort_q <= abort_d;
    end
  end

  // Engine commands
  always_comb begin
    unique case (step_q)
      Step0:   cal_op_o = OpZero;
      Step1:   cal_op_o = OpCoarseMean;
      Step1b:  cal_op_o = OpCoarseTrim;
      Step3:   cal_op_o = OpFineMean;
      default: cal_op_o = OpTrim;
    endcase
    if (state_q == StKeep) begin
      cal_op_o = OpLoadOffset;
    end
  end

  assign cal_start_o = ((state_q == StBegin) && calibrates(step_q)) || (state_q == StKeep);
  assign cal_offset_o = keep_offset_q;
  assign ctle_start_o = (state_q == StBegin) && (step_q == Step5);
  assign phase_start_o = ((state_q == StBegin) && (step_q == Step7)) || (state_q == StCentre);
  assign phase_rule_o = (step_q == Step2) || (step_q == Step7);
  assign phase_tolerance_o = (step_q == Step2) ? AttemptTolerance : ShortOpenErrors;
  assign scan_start_o = (state_q == StScanBegin);

  // Windows of this block and of the engines
  assign own_start = (state_q == StLock) || (state_q == StJudge) || (state_q == StCheck);
  assign own_short = (state_q == StLock);
  assign own_reseed = (state_q == StLock) || ((state_q == StCheck) && check_reseed_q);

  assign win_start_o = own_start || cal_win_start_i || ctle_win_start_i || phase_win_start_i ||
                       scan_win_start_i;
  assign win_short_o = own_start ? own_short :
                       cal_win_start_i ? cal_win_short_i :
                       phase_win_start_i ? phase_win_short_i : 1'b0;
  assign win_stop_o = cal_win_start_i ? cal_win_stop_i :
                      scan_win_start_i ? scan_win_stop_i :
                      phase_win_start_i ? phase_win_stop_i :
                      ctle_win_start_i ? StopAny : StopNone;
  assign win_mask_o = cal_win_start_i ? cal_win_mask_i : scan_win_start_i ? scan_win_mask_i : 2'b11;
  assign win_reseed_o = own_start ? own_reseed :
                        phase_win_start_i ? phase_win_reseed_i :
                        scan_win_start_i ? scan_win_reseed_i : 1'b0;

  // Codes of the training, each from the engine that searches it
  assign meandac_o = cal_meandac_i;
  assign offset_o = ctle_busy_i ? ctle_offset_i : cal_offset_i;
  assign autozero_o = cal_autozero_i;
  assign trim_even_o = judging ? '0 : scan_busy_i ? scan_trim_even_i : cal_trim_even_i;
  assign trim_odd_o = judging ? '0 : scan_busy_i ? scan_trim_odd_i : cal_trim_odd_i;
  assign ctle_o = ctle_busy_i ? ctle_code_i : ctle_q;
  assign delay_o = phase_busy_i ? phase_delay_i : scan_busy_i ? scan_delay_i : delay_q;

  assign start_ctle_o = ctle_q;
  assign start_delay_o = delay_q;
  assign busy_o = (state_q != StIdle) && (state_q != StScanBegin) && (state_q != StScan);
  assign scan_busy_o = (state_q == StScanBegin) || (state_q == StScan);
  assign status_o = status_q;
  assign step_o = step_q;
  assign scan_status_o = scan_status_q;
  assign train_cycles_o = train_cycles_q;
  assign abort_o = abort_q;

endmodule
