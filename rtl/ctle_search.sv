// CTLE code search
module ctle_search (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        abort_i,
  input  logic        start_i,
  input  logic [3:0]  start_code_i,
  input  logic [7:0]  start_offset_i,
  output logic        busy_o,
  output logic        done_o,
  output logic        no_eye_o,
  output logic        rail_o,
  output logic        win_start_o,
  input  logic        win_done_i,
  input  logic [11:0] win_error_even_i,
  input  logic [11:0] win_error_odd_i,
  output logic [3:0]  ctle_o,
  output logic [7:0]  offset_o,
  input  logic [3:0]  index_i,
  output logic [15:0] edges_o
);

  import rx_pkg::*;

  // Reach of an edge search from its start, and the least opening that counts as an eye. An eye at 200 uApp is
  // about 12 offset codes tall at the LA's input, and its centre moves by a code or two between CTLE codes, so
  // a reach of 32 codes each side finds every edge in five probes at 1 LSB.
  localparam point_t Reach = 11'sd32;
  localparam point_t LeastOpening = 11'sd4;

  // Codes of the widest openings at the 4e-3 contour that get zero-error edges, and the probes inward from each
  // 4e-3 edge. Each code's opening is then extrapolated to Q 7.03 from the two contours, at Q 2.46 and Q 3.40 in a
  // 128-word window, so each offset code between them costs 1 + (7.03 - 3.40) / (3.40 - 2.46) = 4.86 codes of
  // opening, 78 sixteenths.
  localparam int unsigned Finalists = 2;
  localparam int unsigned IndexBits = $clog2(Finalists);
  localparam logic [IndexBits-1:0] LastFinalist = IndexBits'(Finalists - 1);
  localparam logic [1:0] MostProbes = 2'd2;
  localparam logic [6:0] GapWeight = 7'd78;

  typedef logic signed [13:0] score_t;

  typedef enum logic [3:0] {
    StIdle,
    StCode,
    StProbe,
    StWait,
    StNext,
    StFinal,
    StSide,
    StTurn,
    StScore,
    StDone
  } state_e;

  // The start point's own window, then the upper and lower edges from it, then at the finalists the zero-error
  // edges inward from each
  typedef enum logic [2:0] {
    PhStart,
    PhUpper,
    PhLower,
    PhUpperClean,
    PhLowerClean
  } phase_e;

  // Walk over the codes
  state_e     state_q, state_d;
  phase_e     phase_q, phase_d;
  logic [3:0] code_q, code_d;
  logic [3:0] first_code_q, first_code_d;
  logic       down_q, down_d;

  // Edge search at one code
  point_t     pass_q, pass_d;
  point_t     fail_q, fail_d;
  logic       fail_moved_q, fail_moved_d;
  logic       upper_rail_q, upper_rail_d;
  point_t     centre_q, centre_d;
  point_t     upper_q, upper_d;
  logic       start_clean_q, start_clean_d;
  logic       pass_clean_q, pass_clean_d;
  logic       upper_clean_q, upper_clean_d;

  // Starting offsets, the first code's midpoint and the last open code's
  point_t     home_q, home_d;
  point_t     last_centre_q, last_centre_d;

  // Widest codes so far at the 4e-3 contour, widest first, each with its edges and whether their windows were
  // error-free
  logic [Finalists-1:0]       final_valid_q, final_valid_d;
  logic [Finalists-1:0][3:0]  final_code_q, final_code_d;
  point_t [Finalists-1:0]     final_width_q, final_width_d;
  point_t [Finalists-1:0]     final_upper_q, final_upper_d;
  point_t [Finalists-1:0]     final_lower_q, final_lower_d;
  logic [Finalists-1:0]       final_upper_clean_q, final_upper_clean_d;
  logic [Finalists-1:0]       final_lower_clean_q, final_lower_clean_d;
  logic [Finalists-1:0]       final_rail_q, final_rail_d;

  // Zero-error edges of the finalist in hand: its index, the side, and the probes inward of each side
  logic [IndexBits-1:0] index_q, index_d;
  logic       lower_side_q, lower_side_d;
  logic [1:0] gap_q, gap_d;
  logic [1:0] upper_gap_q, upper_gap_d;

  // Kept code by the extrapolated opening
  logic [3:0] best_code_q, best_code_d;
  point_t     best_middle_q, best_middle_d;
  logic       best_rail_q, best_rail_d;
  score_t     best_score_q, best_score_d;
  logic       best_found_q, best_found_d;
  logic [7:0] offset_q, offset_d;
  logic       done_q, done_d;

  // Edges of every code, for the registers
  logic [15:0][7:0] upper_edge_q, upper_edge_d;
  logic [15:0][7:0] lower_edge_q, lower_edge_d;

  point_t     probe;
  point_t     width;
  point_t     middle;
  logic       open_eye;
  logic       passed;
  logic       clean;
  logic       final_clean;
  point_t     final_edge;
  logic [3:0] total_gap;
  score_t     score;
  logic [Finalists-1:0] wider;
  logic [Finalists-1:0] insert;

  assign width = upper_q - pass_q;
  assign middle = midpoint(upper_q, pass_q);
  assign open_eye = (width >= LeastOpening);
  assign passed = (win_error_even_i <= OpenErrors) && (win_error_odd_i <= OpenErrors);
  assign clean = (win_error_even_i == '0) && (win_error_odd_i == '0);

  // Finalist in hand: its 4e-3 edge on the side searched, and the extrapolated opening in sixteenths of a code
  assign final_clean = lower_side_q ? final_lower_clean_q[index_q] : final_upper_clean_q[index_q];
  assign final_edge = lower_side_q ? final_lower_q[index_q] : final_upper_q[index_q];
  assign total_gap = {2'b00, upper_gap_q} + {2'b00, gap_q};
  assign score = (score_t'(final_width_q[index_q]) <<< 4) - score_t'(total_gap * GapWeight);

  always_comb begin
    unique case (phase_q)
      PhStart:      probe = centre_q;
      PhUpperClean: probe = final_edge - point_t'(gap_q);
      PhLowerClean: probe = final_edge + point_t'(gap_q);
      default:      probe = midpoint(pass_q, fail_q);
    endcase
  end

  // Rank this code's opening among the finalists, the first visited ahead on a tie
  for (genvar f = 0; f < Finalists; f++) begin : gen_wider
    assign wider[f] = open_eye && (!final_valid_q[f] || (width > final_width_q[f]));
    if (f == 0) begin : gen_first
      assign insert[f] = wider[f];
    end else begin : gen_next
      assign insert[f] = wider[f] && !wider[f - 1];
    end
  end

  always_comb begin
    state_d = state_q;
    phase_d = phase_q;
    code_d = code_q;
    first_code_d = first_code_q;
    down_d = down_q;
    pass_d = pass_q;
    fail_d = fail_q;
    fail_moved_d = fail_moved_q;
    upper_rail_d = upper_rail_q;
    centre_d = centre_q;
    upper_d = upper_q;
    start_clean_d = start_clean_q;
    pass_clean_d = pass_clean_q;
    upper_clean_d = upper_clean_q;
    home_d = home_q;
    last_centre_d = last_centre_q;
    final_valid_d = final_valid_q;
    final_code_d = final_code_q;
    final_width_d = final_width_q;
    final_upper_d = final_upper_q;
    final_lower_d = final_lower_q;
    final_upper_clean_d = final_upper_clean_q;
    final_lower_clean_d = final_lower_clean_q;
    final_rail_d = final_rail_q;
    index_d = index_q;
    lower_side_d = lower_side_q;
    gap_d = gap_q;
    upper_gap_d = upper_gap_q;
    best_code_d = best_code_q;
    best_middle_d = best_middle_q;
    best_rail_d = best_rail_q;
    best_score_d = best_score_q;
    best_found_d = best_found_q;
    offset_d = offset_q;
    done_d = 1'b0;
    upper_edge_d = upper_edge_q;
    lower_edge_d = lower_edge_q;

    unique case (state_q)
      StIdle: begin
        if (start_i) begin
          code_d = start_code_i;
          first_code_d = start_code_i;
          down_d = 1'b0;
          centre_d = from_signed(start_offset_i);
          home_d = from_signed(start_offset_i);
          last_centre_d = from_signed(start_offset_i);
          final_valid_d = '0;
          best_code_d = start_code_i;
          best_middle_d = from_signed(start_offset_i);
          best_rail_d = 1'b0;
          best_found_d = 1'b0;
          state_d = StCode;
        end
      end

      // Probe the start point first, so that no code inherits a pass from its neighbour
      StCode: begin
        phase_d = PhStart;
        state_d = StProbe;
      end

      StProbe: begin
        offset_d = to_signed(probe);
        state_d = StWait;
      end

      StWait: begin
        if (win_done_i) begin
          state_d = StNext;
          unique case (phase_q)
            PhStart: begin
              start_clean_d = clean;
              pass_clean_d = clean;
              if (passed) begin
                // Search the upper edge from the start
                phase_d = PhUpper;
                pass_d = centre_q;
                fail_d = minimum(centre_q + Reach, 11'sd128);
                fail_moved_d = 1'b0;
              end else begin
                // Closed at the start: both edges read the start
                phase_d = PhLower;
                upper_d = centre_q;
                upper_rail_d = 1'b0;
                pass_d = centre_q;
                fail_d = centre_q;
                fail_moved_d = 1'b1;
              end
            end
            // Step inward from a finalist's edge until a window holds no error, or the probes run out
            PhUpperClean, PhLowerClean: begin
              state_d = StTurn;
              if (!clean && (gap_q != MostProbes)) begin
                gap_d = gap_q + 2'd1;
                state_d = StProbe;
              end else if (!clean) begin
                // No clean window within reach: the gap counts one probe past the last
                gap_d = MostProbes + 2'd1;
              end
            end
            default: begin
              if (passed) begin
                pass_d = probe;
                pass_clean_d = clean;
              end else begin
                fail_d = probe;
                fail_moved_d = 1'b1;
              end
              if (searching(pass_d, fail_d, 11'sd1)) begin
                state_d = StProbe;
              end
            end
          endcase
        end
      end

      StNext: begin
        if (searching(pass_q, fail_q, 11'sd1)) begin
          state_d = StProbe;
        end else if (phase_q == PhUpper) begin
          // Search the lower edge from the same start
          upper_d = pass_q;
          upper_rail_d = !fail_moved_q;
          upper_clean_d = pass_clean_q;
          phase_d = PhLower;
          pass_d = centre_q;
          pass_clean_d = start_clean_q;
          fail_d = maximum(centre_q - Reach, -11'sd129);
          fail_moved_d = 1'b0;
        end else begin
          // Keep this code's edges and rank its opening
          upper_edge_d[code_q] = to_signed(upper_q);
          lower_edge_d[code_q] = to_signed(pass_q);
          if (open_eye) begin
            last_centre_d = middle;
            if (code_q == first_code_q) begin
              home_d = middle;
            end
          end
          for (int f = 0; f < Finalists; f++) begin
            if (wider[f]) begin
              if (f != Finalists - 1) begin
                final_valid_d[f + 1] = final_valid_q[f];
                final_code_d[f + 1] = final_code_q[f];
                final_width_d[f + 1] = final_width_q[f];
                final_upper_d[f + 1] = final_upper_q[f];
                final_lower_d[f + 1] = final_lower_q[f];
                final_upper_clean_d[f + 1] = final_upper_clean_q[f];
                final_lower_clean_d[f + 1] = final_lower_clean_q[f];
                final_rail_d[f + 1] = final_rail_q[f];
              end
              if (insert[f]) begin
                final_valid_d[f] = 1'b1;
                final_code_d[f] = code_q;
                final_width_d[f] = width;
                final_upper_d[f] = upper_q;
                final_lower_d[f] = pass_q;
                final_upper_clean_d[f] = upper_clean_q;
                final_lower_clean_d[f] = pass_clean_q;
                final_rail_d[f] = upper_rail_q || !fail_moved_q;
              end
            end
          end

          // Walk up from the first code to 15, then down from below it to 0
          state_d = StCode;
          centre_d = open_eye ? middle : last_centre_q;
          if (!down_q && (code_q != 4'd15)) begin
            code_d = code_q + 4'd1;
          end else if (!down_q && (first_code_q != 4'd0)) begin
            down_d = 1'b1;
            code_d = first_code_q - 4'd1;
            centre_d = (code_q == first_code_q && open_eye) ? middle : home_q;
            last_centre_d = (code_q == first_code_q && open_eye) ? middle : home_q;
          end else if (down_q && (code_q != 4'd0)) begin
            code_d = code_q - 4'd1;
          end else begin
            index_d = '0;
            state_d = StFinal;
          end
        end
      end

      // Take the finalists in turn, widest first, from the upper side
      StFinal: begin
        if (!final_valid_q[index_q]) begin
          state_d = StDone;
        end else begin
          code_d = final_code_q[index_q];
          lower_side_d = 1'b0;
          gap_d = '0;
          state_d = StSide;
        end
      end

      // Probe inward of the side's 4e-3 edge, unless its own window held no error; then the other side
      StSide: begin
        if (final_clean) begin
          gap_d = '0;
          state_d = StTurn;
        end else begin
          gap_d = 2'd1;
          if (lower_side_q) begin
            phase_d = PhLowerClean;
          end else begin
            phase_d = PhUpperClean;
          end
          state_d = StProbe;
        end
      end

      // Go on to the lower side, or score the finalist once both are done
      StTurn: begin
        if (!lower_side_q) begin
          upper_gap_d = gap_q;
          lower_side_d = 1'b1;
          state_d = StSide;
        end else begin
          state_d = StScore;
        end
      end

      // Keep the finalist with the widest extrapolated opening, the wider at 4e-3 on a tie
      StScore: begin
        if (!best_found_q || (score > best_score_q)) begin
          best_found_d = 1'b1;
          best_code_d = final_code_q[index_q];
          best_score_d = score;
          best_middle_d = midpoint(final_upper_q[index_q], final_lower_q[index_q]);
          best_rail_d = final_rail_q[index_q];
        end
        index_d = index_q + IndexBits'(1);
        if (index_q == LastFinalist) begin
          state_d = StDone;
        end else begin
          state_d = StFinal;
        end
      end

      // Apply the kept code at its own centre
      StDone: begin
        code_d = best_code_q;
        offset_d = to_signed(best_middle_q);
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
      phase_q <= PhStart;
      code_q <= 4'd8;
      first_code_q <= '0;
      down_q <= 1'b0;
      pass_q <= '0;
      fail_q <= '0;
      fail_moved_q <= 1'b0;
      upper_rail_q <= 1'b0;
      centre_q <= '0;
      upper_q <= '0;
      start_clean_q <= 1'b0;
      pass_clean_q <= 1'b0;
      upper_clean_q <= 1'b0;
      home_q <= '0;
      last_centre_q <= '0;
      final_valid_q <= '0;
      final_code_q <= '0;
      final_width_q <= '0;
      final_upper_q <= '0;
      final_lower_q <= '0;
      final_upper_clean_q <= '0;
      final_lower_clean_q <= '0;
      final_rail_q <= '0;
      index_q <= '0;
      lower_side_q <= 1'b0;
      gap_q <= '0;
      upper_gap_q <= '0;
      best_code_q <= '0;
      best_middle_q <= '0;
      best_rail_q <= 1'b0;
      best_score_q <= '0;
      best_found_q <= 1'b0;
      offset_q <= '0;
      done_q <= 1'b0;
      upper_edge_q <= '0;
      lower_edge_q <= '0;
    end else begin
      state_q <= state_d;
      phase_q <= phase_d;
      code_q <= code_d;
      first_code_q <= first_code_d;
      down_q <= down_d;
      pass_q <= pass_d;
      fail_q <= fail_d;
      fail_moved_q <= fail_moved_d;
      upper_rail_q <= upper_rail_d;
      centre_q <= centre_d;
      upper_q <= upper_d;
      start_clean_q <= start_clean_d;
      pass_clean_q <= pass_clean_d;
      upper_clean_q <= upper_clean_d;
      home_q <= home_d;
      last_centre_q <= last_centre_d;
      final_valid_q <= final_valid_d;
      final_code_q <= final_code_d;
      final_width_q <= final_width_d;
      final_upper_q <= final_upper_d;
      final_lower_q <= final_lower_d;
      final_upper_clean_q <= final_upper_clean_d;
      final_lower_clean_q <= final_lower_clean_d;
      final_rail_q <= final_rail_d;
      index_q <= index_d;
      lower_side_q <= lower_side_d;
      gap_q <= gap_d;
      upper_gap_q <= upper_gap_d;
      best_code_q <= best_code_d;
      best_middle_q <= best_middle_d;
      best_rail_q <= best_rail_d;
      best_score_q <= best_score_d;
      best_found_q <= best_found_d;
      offset_q <= offset_d;
      done_q <= done_d;
      upper_edge_q <= upper_edge_d;
      lower_edge_q <= lower_edge_d;
    end
  end

  // Busy holds through the done cycle, so the kept codes never give way to older ones
  assign busy_o = (state_q != StIdle) || done_q;
  assign done_o = done_q;
  assign no_eye_o = !final_valid_q[0];
  assign rail_o = best_rail_q;
  assign win_start_o = (state_q == StProbe);
  assign ctle_o = code_q;
  assign offset_o = offset_q;
  assign edges_o = {lower_edge_q[index_i], upper_edge_q[index_i]};

endmodule
