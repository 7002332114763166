// Offset calibration
module offset_cal (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        abort_i,
  input  logic        start_i,
  input  logic [2:0]  op_i,
  input  logic [7:0]  offset_load_i,
  output logic        done_o,
  output logic        rail_o,
  output logic        no_signal_o,
  output logic        win_start_o,
  output logic        win_short_o,
  output logic [1:0]  win_stop_o,
  output logic [1:0]  win_mask_o,
  input  logic        win_done_i,
  input  logic [11:0] win_error_even_i,
  input  logic [11:0] win_error_odd_i,
  input  logic [11:0] win_ones_even_i,
  input  logic [11:0] win_ones_odd_i,
  output logic [8:0]  meandac_o,
  output logic [7:0]  offset_o,
  output logic        autozero_o,
  output logic [7:0]  trim_even_o,
  output logic [7:0]  trim_odd_o
);

  import rx_pkg::*;

  // Half of a 64-word window's bits, over both slicers and over one. The ones searches count 64 words, which
  // still hold more ones than zeros of PRBS7 in each slicer's bits when error-free.
  localparam logic [12:0] HalfBoth = 13'd1024;
  localparam logic [11:0] HalfOne = 12'd512;

  // Mean DAC code before the first calibration
  localparam logic [8:0] MeandacStart = 9'd256;

  // Each search holds a pass end and a fail end, and every probe at their midpoint replaces one of them. Lane 0
  // searches the offset, the mean DAC or trim E, lane 1 trim O. The ones searches end with the fail end, the
  // first code past half ones, and the edge searches with the pass end, the last error-free code.
  typedef enum logic [1:0] {
    StIdle,
    StProbe,
    StWait,
    StNext
  } state_e;

  // Sequence
  state_e      state_q, state_d;
  logic [2:0]  op_q, op_d;
  logic        lower_q, lower_d;

  // Searches of both lanes
  logic [1:0][10:0] pass_q, pass_d;
  logic [1:0][10:0] fail_q, fail_d;
  logic [1:0][10:0] centre_q, centre_d;
  logic [1:0][10:0] upper_q, upper_d;
  logic [1:0]  lanes_q, lanes_d;
  logic [1:0]  pass_moved_q, pass_moved_d;
  logic [1:0]  fail_moved_q, fail_moved_d;
  logic        rail_q, rail_d;
  logic        no_signal_q, no_signal_d;
  logic        done_q, done_d;

  // Codes
  logic [8:0]  meandac_q, meandac_d;
  logic [7:0]  offset_q, offset_d;
  logic        autozero_q, autozero_d;
  logic [1:0][7:0] trim_q, trim_d;

  logic        edge_op;
  point_t      resolution;
  logic [1:0][10:0] probe;
  logic [1:0]  active;
  logic [1:0]  active_next;
  logic [1:0]  passed;
  logic [12:0] ones_both;
  logic [11:0] errors_worst;
  logic        edge_rail;

  assign edge_op = (op_q == OpFineMean) || (op_q == OpTrim);
  assign resolution = edge_op ? 11'sd2 : 11'sd1;
  assign ones_both = {1'b0, win_ones_even_i} + {1'b0, win_ones_odd_i};
  assign errors_worst = (win_error_even_i > win_error_odd_i) ? win_error_even_i : win_error_odd_i;

  // An edge search that found no edge ends on a rail. The mean DAC's eye may be wider than the reach, so its
  // search is a rail only where it ran to the DAC's own end; short of that the eye is wide, and its centre lies
  // between the found edge and the last error-free code of the reach.
  assign edge_rail = (op_q == OpFineMean) ?
                     (!fail_moved_q[0] && ((fail_q[0] == 11'sd512) || (fail_q[0] == -11'sd1))) :
                     ((fail_moved_q & lanes_q) != lanes_q);

  for (genvar s = 0; s < 2; s++) begin : gen_lane
    assign probe[s] = midpoint(pass_q[s], fail_q[s]);
    assign active[s] = lanes_q[s] && searching(pass_q[s], fail_q[s], resolution);
  end

  // Decide whether each probe passed
  always_comb begin
    passed = '0;
    unique case (op_q)
      OpZero:       passed[0] = (ones_both <= HalfBoth);
      OpCoarseMean: passed[0] = (ones_both > HalfBoth);
      OpCoarseTrim: passed = {win_ones_odd_i <= HalfOne, win_ones_even_i <= HalfOne};
      OpFineMean:   passed[0] = (errors_worst <= OpenErrors);
      OpTrim:       passed = {win_error_odd_i <= OpenErrors, win_error_even_i <= OpenErrors};
      default:      passed = '0;
    endcase
  end

  always_comb begin
    state_d = state_q;
    op_d = op_q;
    lower_d = lower_q;
    pass_d = pass_q;
    fail_d = fail_q;
    centre_d = centre_q;
    upper_d = upper_q;
    lanes_d = lanes_q;
    pass_moved_d = pass_moved_q;
    fail_moved_d = fail_moved_q;
    rail_d = rail_q;
    no_signal_d = no_signal_q;
    done_d = 1'b0;
    active_next = '0;
    meandac_d = meandac_q;
    offset_d = offset_q;
    autozero_d = autozero_q;
    trim_d = trim_q;

    unique case (state_q)
      // Set up the operation
      StIdle: begin
        if (start_i) begin
          op_d = op_i;
          lower_d = 1'b0;
          rail_d = 1'b0;
          no_signal_d = 1'b0;
          pass_moved_d = '0;
          fail_moved_d = '0;
          lanes_d = 2'b01;
          state_d = StNext;
          unique case (op_i)
            // Offset over its range, with CTLE2's inputs shorted and both trims at 0
            OpZero: begin
              autozero_d = 1'b1;
              trim_d[0] = '0;
              trim_d[1] = '0;
              meandac_d = MeandacStart;
              pass_d[0] = -11'sd128;
              fail_d[0] = 11'sd128;
            end
            // Mean DAC over its range, fewer ones as the code rises
            OpCoarseMean: begin
              pass_d[0] = 11'sd0;
              fail_d[0] = 11'sd512;
            end
            // Both trims over their range
            OpCoarseTrim: begin
              lanes_d = 2'b11;
              for (int s = 0; s < 2; s++) begin
                pass_d[s] = -11'sd128;
                fail_d[s] = 11'sd128;
              end
            end
            // Upper edges first, within reach of the present codes
            OpFineMean: begin
              centre_d[0] = {2'b00, meandac_q};
              pass_d[0] = {2'b00, meandac_q};
              fail_d[0] = minimum({2'b00, meandac_q} + EdgeReach, 11'sd512);
            end
            OpTrim: begin
              lanes_d = 2'b11;
              for (int s = 0; s < 2; s++) begin
                centre_d[s] = from_signed(trim_q[s]);
                pass_d[s] = from_signed(trim_q[s]);
                fail_d[s] = minimum(from_signed(trim_q[s]) + EdgeReach, 11'sd128);
              end
            end
            OpLoadOffset: begin
              offset_d = offset_load_i;
              done_d = 1'b1;
              state_d = StIdle;
            end
            default: begin
              done_d = 1'b1;
              state_d = StIdle;
            end
          endcase
        end
      end

      // Apply the probes and open a window
      StProbe: begin
        unique case (op_q)
          OpZero:       offset_d = to_signed(probe[0]);
          OpCoarseMean: meandac_d = to_unsigned(probe[0]);
          OpFineMean:   meandac_d = to_unsigned(probe[0]);
          default: begin
            for (int s = 0; s < 2; s++) begin
              trim_d[s] = active[s] ? to_signed(probe[s]) : to_signed(centre_q[s]);
            end
          end
        endcase
        state_d = StWait;
      end

      // Move one end of each searching lane to its probe
      StWait: begin
        if (win_done_i) begin
          // Tell a dark input by the coarse trims' first probe. Both trims are then at 0, where the coarse mean DAC
          // left half the ones.
          if ((op_q == OpCoarseTrim) && (pass_moved_q == '0) && (fail_moved_q == '0)) begin
            no_signal_d = (ones_both < ShortFewestOnes) || (ones_both > ShortMostOnes);
          end
          for (int s = 0; s < 2; s++) begin
            if (active[s]) begin
              if (passed[s]) begin
                pass_d[s] = probe[s];
                pass_moved_d[s] = 1'b1;
              end else begin
                fail_d[s] = probe[s];
                fail_moved_d[s] = 1'b1;
              end
            end
          end
          for (int s = 0; s < 2; s++) begin
            active_next[s] = lanes_q[s] && searching(pass_d[s], fail_d[s], resolution);
          end
          if (active_next != '0) begin
            state_d = StProbe;
          end else begin
            state_d = StNext;
          end
        end
      end

      // Start the next phase or finish
      StNext: begin
        if (active != '0) begin
          state_d = StProbe;
        end else begin
          // Take a ones search's result and tell whether it found its crossing
          unique case (op_q)
            OpZero: begin
              offset_d = to_signed(fail_q[0]);
              autozero_d = 1'b0;
              rail_d = !pass_moved_q[0] || !fail_moved_q[0];
            end
            OpCoarseMean: begin
              meandac_d = to_unsigned(fail_q[0]);
              no_signal_d = !pass_moved_q[0];
              rail_d = !fail_moved_q[0];
            end
            OpCoarseTrim: begin
              for (int s = 0; s < 2; s++) begin
                trim_d[s] = to_signed(fail_q[s]);
              end
              rail_d = (pass_moved_q & fail_moved_q) != 2'b11;
            end
            default: begin
            end
          endcase

          if (edge_op && !lower_q) begin
            // Search the lower edges from the same centres
            lower_d = 1'b1;
            fail_moved_d = '0;
            rail_d = rail_q || edge_rail;
            for (int s = 0; s < 2; s++) begin
              upper_d[s] = pass_q[s];
              pass_d[s] = centre_q[s];
              fail_d[s] = (op_q == OpFineMean) ? maximum(centre_q[s] - EdgeReach, -11'sd1)
                                                : maximum(centre_q[s] - EdgeReach, -11'sd129);
            end
          end else begin
            // Set each code to the midpoint of its edges
            if (edge_op) begin
              rail_d = rail_q || edge_rail;
              if (op_q == OpFineMean) begin
                meandac_d = to_unsigned(midpoint(upper_q[0], pass_q[0]));
              end else begin
                for (int s = 0; s < 2; s++) begin
                  trim_d[s] = to_signed(midpoint(upper_q[s], pass_q[s]));
                end
              end
            end
            done_d = 1'b1;
            state_d = StIdle;
          end
        end
      end

      default: begin
        state_d = StIdle;
      end
    endcase

    if (abort_i) begin
      state_d = StIdle;
      autozero_d = 1'b0;
      done_d = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= StIdle;
      op_q <= OpZero;
      lower_q <= 1'b0;
      for (int s = 0; s < 2; s++) begin
        pass_q[s] <= '0;
        fail_q[s] <= '0;
        centre_q[s] <= '0;
        upper_q[s] <= '0;
        trim_q[s] <= '0;
      end
      lanes_q <= '0;
      pass_moved_q <= '0;
      fail_moved_q <= '0;
      rail_q <= 1'b0;
      no_signal_q <= 1'b0;
      done_q <= 1'b0;
      meandac_q <= MeandacStart;
      offset_q <= '0;
      autozero_q <= 1'b0;
    end else begin
      state_q <= state_d;
      op_q <= op_d;
      lower_q <= lower_d;
      pass_q <= pass_d;
      fail_q <= fail_d;
      centre_q <= centre_d;
      upper_q <= upper_d;
      trim_q <= trim_d;
      lanes_q <= lanes_d;
      pass_moved_q <= pass_moved_d;
      fail_moved_q <= fail_moved_d;
      rail_q <= rail_d;
      no_signal_q <= no_signal_d;
      done_q <= done_d;
      meandac_q <= meandac_d;
      offset_q <= offset_d;
      autozero_q <= autozero_d;
    end
  end

  assign done_o = done_q;
  assign rail_o = rail_q;
  assign no_signal_o = no_signal_q;
  assign win_start_o = (state_q == StProbe);
  assign win_short_o = !edge_op;
  assign win_stop_o = (op_q == OpFineMean) ? StopAny : (op_q == OpTrim) ? StopMask : StopNone;
  assign win_mask_o = active;
  assign meandac_o = meandac_q;
  assign offset_o = offset_q;
  assign autozero_o = autozero_q;
  assign trim_even_o = trim_q[0];
  assign trim_odd_o = trim_q[1];

endmodule
