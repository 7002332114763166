// Delay centring
module delay_search (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        abort_i,
  input  logic        start_i,
  input  logic        rule_i,
  input  logic [11:0] tolerance_i,
  input  logic [5:0]  start_delay_i,
  output logic        busy_o,
  output logic        done_o,
  output logic        realign_o,
  output logic        win_start_o,
  output logic        win_short_o,
  output logic [1:0]  win_stop_o,
  output logic        win_reseed_o,
  input  logic        win_done_i,
  input  logic [11:0] win_error_even_i,
  input  logic [11:0] win_error_odd_i,
  output logic [5:0]  delay_o
);

  import rx_pkg::*;

  // Spacing and count of the probes that look for the neighbouring eye
  localparam point_t HuntStep = 11'sd4;
  localparam logic [2:0] HuntProbes = 3'd6;

  // Edges of the first eye, the hunt for its neighbour, and the neighbour's near and far edges
  typedef enum logic [2:0] {
    PhLeft,
    PhRight,
    PhHunt,
    PhNear,
    PhFar
  } phase_e;

  typedef enum logic [2:0] {
    StIdle,
    StProbe,
    StWait,
    StNext,
    StDone
  } state_e;

  // Sequence and its settings
  state_e     state_q, state_d;
  phase_e     phase_q, phase_d;
  logic       rule_q, rule_d;
  logic [11:0] tolerance_q, tolerance_d;

  // Search ends and the edges found
  point_t     start_q, start_d;
  point_t     pass_q, pass_d;
  point_t     fail_q, fail_d;
  point_t     left_q, left_d;
  point_t     right_q, right_d;
  point_t     near_q, near_d;

  // Hunt for the neighbouring eye, up or down
  logic       up_q, up_d;
  point_t     hunt_q, hunt_d;
  logic [2:0] hunts_q, hunts_d;
  logic       realign_q, realign_d;

  logic [5:0] delay_q, delay_d;
  logic       done_q, done_d;

  point_t     probe;
  logic [5:0] target;
  logic       passed;
  point_t     first_span;
  point_t     other_span;

  function automatic logic in_range(point_t point);
    return (point >= 11'sd0) && (point <= 11'sd63);
  endfunction

  assign probe = midpoint(pass_q, fail_q);
  assign target = 6'((phase_q == PhHunt) ? hunt_q : probe);
  assign passed = (win_error_even_i <= tolerance_q) && (win_error_odd_i <= tolerance_q);

  // Spans of the first eye and of its neighbour, both as reached
  assign first_span = right_q - left_q;
  assign other_span = up_q ? (pass_q - near_q) : (near_q - pass_q);

  always_comb begin
    state_d = state_q;
    phase_d = phase_q;
    rule_d = rule_q;
    tolerance_d = tolerance_q;
    up_d = up_q;
    start_d = start_q;
    pass_d = pass_q;
    fail_d = fail_q;
    left_d = left_q;
    right_d = right_q;
    near_d = near_q;
    hunt_d = hunt_q;
    hunts_d = hunts_q;
    realign_d = realign_q;
    delay_d = delay_q;
    done_d = 1'b0;

    unique case (state_q)
      // Search the left edge first
      StIdle: begin
        if (start_i) begin
          rule_d = rule_i;
          tolerance_d = tolerance_i;
          realign_d = 1'b0;
          start_d = {5'd0, start_delay_i};
          phase_d = PhLeft;
          pass_d = {5'd0, start_delay_i};
          fail_d = -11'sd1;
          state_d = StNext;
        end
      end

      StProbe: begin
        delay_d = target;
        realign_d = realign_q || (phase_q == PhHunt);
        state_d = StWait;
      end

      StWait: begin
        if (win_done_i) begin
          state_d = StNext;
          if (phase_q == PhHunt) begin
            hunts_d = hunts_q + 3'd1;
            if (passed) begin
              // The checker now follows the neighbouring eye, so find its near edge
              phase_d = PhNear;
              pass_d = hunt_q;
              fail_d = up_q ? (hunt_q - HuntStep) : (hunt_q + HuntStep);
            end else begin
              hunt_d = up_q ? (hunt_q + HuntStep) : (hunt_q - HuntStep);
            end
          end else begin
            if (passed) begin
              pass_d = probe;
            end else begin
              fail_d = probe;
            end
            if (searching(pass_d, fail_d, 11'sd1)) begin
              state_d = StProbe;
            end
          end
        end
      end

      StNext: begin
        state_d = StProbe;
        unique case (phase_q)
          PhLeft: begin
            if (!searching(pass_q, fail_q, 11'sd1)) begin
              left_d = pass_q;
              phase_d = PhRight;
              pass_d = start_q;
              fail_d = 11'sd64;
            end
          end

          PhRight: begin
            if (!searching(pass_q, fail_q, 11'sd1)) begin
              right_d = pass_q;
              if (rule_q && (left_q == 11'sd0) && (pass_q != 11'sd63)) begin
                // Code 0 lies inside the eye, so look for the next eye up
                up_d = 1'b1;
                phase_d = PhHunt;
                hunts_d = '0;
                hunt_d = pass_q + HuntStep;
              end else if (rule_q && (left_q != 11'sd0) && (pass_q == 11'sd63)) begin
                up_d = 1'b0;
                phase_d = PhHunt;
                hunts_d = '0;
                hunt_d = left_q - HuntStep;
              end else begin
                delay_d = 6'(midpoint(left_q, pass_q));
                state_d = StDone;
              end
            end
          end

          PhHunt: begin
            if (!in_range(hunt_q) || (hunts_q == HuntProbes)) begin
              delay_d = 6'(midpoint(left_q, right_q));
              state_d = StDone;
            end
          end

          PhNear: begin
            if (!searching(pass_q, fail_q, 11'sd1)) begin
              near_d = pass_q;
              phase_d = PhFar;
              fail_d = up_q ? 11'sd64 : -11'sd1;
            end
          end

          PhFar: begin
            if (!searching(pass_q, fail_q, 11'sd1)) begin
              // Centre in the eye with the wider reachable span
              if (other_span > first_span) begin
                delay_d = 6'(midpoint(near_q, pass_q));
                realign_d = 1'b0;
              end else begin
                delay_d = 6'(midpoint(left_q, right_q));
              end
              state_d = StDone;
            end
          end

          default: begin
            state_d = StDone;
          end
        endcase
      end

      StDone: begin
        done_d = 1'b1;
        state_d = StIdle;
      end

      default: begin
        state_d = StIdle;
      end
    endcase

    if (abort_i) begin
      state_d = StIdle;
      done_d = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= StIdle;
      phase_q <= PhLeft;
      rule_q <= 1'b0;
      tolerance_q <= '0;
      up_q <= 1'b0;
      start_q <= '0;
      pass_q <= '0;
      fail_q <= '0;
      left_q <= '0;
      right_q <= '0;
      near_q <= '0;
      hunt_q <= '0;
      hunts_q <= '0;
      realign_q <= 1'b0;
      delay_q <= '0;
      done_q <= 1'b0;
    end else begin
      state_q <= state_d;
      phase_q <= phase_d;
      rule_q <= rule_d;
      tolerance_q <= tolerance_d;
      up_q <= up_d;
      start_q <= start_d;
      pass_q <= pass_d;
      fail_q <= fail_d;
      left_q <= left_d;
      right_q <= right_d;
      near_q <= near_d;
      hunt_q <= hunt_d;
      hunts_q <= hunts_d;
      realign_q <= realign_d;
      delay_q <= delay_d;
      done_q <= done_d;
    end
  end

  assign busy_o = (state_q != StIdle) || done_q;
  assign done_o = done_q;
  assign realign_o = realign_q;
  assign win_start_o = (state_q == StProbe);
  // Every probe counts 64 words, so the tolerance that rx_ctrl gives is per 64 words
  assign win_short_o = 1'b1;
  assign win_stop_o = (tolerance_q <= ShortOpenErrors) ? StopAny : StopNone;
  assign win_reseed_o = (phase_q == PhHunt);
  assign delay_o = delay_q;

endmodule
