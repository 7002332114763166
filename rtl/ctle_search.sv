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

  typedef enum logic [2:0] {
    StIdle,
    StCode,
    StProbe,
    StWait,
    StNext,
    StDone
  } state_e;

  // The start point's own window, then the upper and lower edges from it
  typedef enum logic [1:0] {
    PhStart,
    PhUpper,
    PhLower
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

  // Starting offsets, the first code's midpoint and the last open code's
  point_t     home_q, home_d;
  point_t     last_centre_q, last_centre_d;

  // Widest code so far
  logic [3:0] best_code_q, best_code_d;
  point_t     best_width_q, best_width_d;
  point_t     best_middle_q, best_middle_d;
  logic       best_rail_q, best_rail_d;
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

  assign probe = (phase_q == PhStart) ? centre_q : midpoint(pass_q, fail_q);
  assign width = upper_q - pass_q;
  assign middle = midpoint(upper_q, pass_q);
  assign open_eye = (width >= LeastOpening);
  assign passed = (win_error_even_i <= OpenErrors) && (win_error_odd_i <= OpenErrors);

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
    home_d = home_q;
    last_centre_d = last_centre_q;
    best_code_d = best_code_q;
    best_width_d = best_width_q;
    best_middle_d = best_middle_q;
    best_rail_d = best_rail_q;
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
          best_code_d = start_code_i;
          best_width_d = '0;
          best_middle_d = from_signed(start_offset_i);
          best_rail_d = 1'b0;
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
            default: begin
              if (passed) begin
                pass_d = probe;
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
          phase_d = PhLower;
          pass_d = centre_q;
          fail_d = maximum(centre_q - Reach, -11'sd129);
          fail_moved_d = 1'b0;
        end else begin
          // Keep this code's edges and compare its opening
          upper_edge_d[code_q] = to_signed(upper_q);
          lower_edge_d[code_q] = to_signed(pass_q);
          if (open_eye) begin
            last_centre_d = middle;
            if (code_q == first_code_q) begin
              home_d = middle;
            end
          end
          if (width > best_width_q) begin
            best_code_d = code_q;
            best_width_d = width;
            best_middle_d = middle;
            best_rail_d = upper_rail_q || !fail_moved_q;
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
            state_d = StDone;
          end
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
      home_q <= '0;
      last_centre_q <= '0;
      best_code_q <= '0;
      best_width_q <= '0;
      best_middle_q <= '0;
      best_rail_q <= 1'b0;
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
      home_q <= home_d;
      last_centre_q <= last_centre_d;
      best_code_q <= best_code_d;
      best_width_q <= best_width_d;
      best_middle_q <= best_middle_d;
      best_rail_q <= best_rail_d;
      offset_q <= offset_d;
      done_q <= done_d;
      upper_edge_q <= upper_edge_d;
      lower_edge_q <= lower_edge_d;
    end
  end

  // Busy holds through the done cycle, so the kept codes never give way to older ones
  assign busy_o = (state_q != StIdle) || done_q;
  assign done_o = done_q;
  assign no_eye_o = (best_width_q < LeastOpening);
  assign rail_o = best_rail_q;
  assign win_start_o = (state_q == StProbe);
  assign ctle_o = code_q;
  assign offset_o = offset_q;
  assign edges_o = {lower_edge_q[index_i], upper_edge_q[index_i]};

endmodule
