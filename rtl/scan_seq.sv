// Margin scan sequencer
module scan_seq (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        abort_i,
  input  logic        start_i,
  input  logic [7:0]  trim_even_i,
  input  logic [7:0]  trim_odd_i,
  input  logic [5:0]  delay_i,
  output logic        busy_o,
  output logic        done_o,
  output logic        win_start_o,
  output logic [1:0]  win_stop_o,
  output logic [1:0]  win_mask_o,
  output logic        win_reseed_o,
  input  logic        win_done_i,
  input  logic [11:0] win_error_even_i,
  input  logic [11:0] win_error_odd_i,
  output logic [7:0]  trim_even_o,
  output logic [7:0]  trim_odd_o,
  output logic [5:0]  delay_o,
  input  logic        rotate_i,
  output logic [5:0]  index_o,
  output logic [31:0] edges_o,
  output logic [23:0] errors_o
);

  import rx_pkg::*;

  // Resolution of an edge search
  localparam point_t Resolution = 11'sd2;

  // Entries of the result store, one a delay code
  localparam int unsigned Entries = 64;
  localparam int unsigned IndexWidth = $clog2(Entries);
  localparam int unsigned CountWidth = $clog2(Entries + 1);

  typedef enum logic [2:0] {
    StIdle,
    StCentre,
    StCentreWait,
    StProbe,
    StWait,
    StNext,
    StReturn,
    StReturnWait
  } state_e;

  // Delay codes, the one scanned and the trained one
  state_e      state_q, state_d;
  logic [5:0]  delay_q, delay_d;
  logic [5:0]  home_q, home_d;

  // Edge searches of slicer E (lane 0) and slicer O (lane 1)
  logic        lower_q, lower_d;
  logic [1:0]  lanes_q, lanes_d;
  logic [1:0][10:0] centre_q, centre_d;
  logic [1:0][10:0] pass_q, pass_d;
  logic [1:0][10:0] fail_q, fail_d;
  logic [1:0][7:0] upper_q, upper_d;
  logic [1:0][7:0] trim_q, trim_d;
  logic [1:0][11:0] errors_q, errors_d;
  logic        done_q, done_d;

  // Result store, a ring of entries with the head at 0 and no read multiplexer. Entry i holds delay code
  // index_q + i, and a code holds a result of the last scan if it is below count_q.
  logic [55:0] entries_q [Entries];
  logic [55:0] entry;
  logic [IndexWidth-1:0] index_q, index_d;
  logic [CountWidth-1:0] count_q, count_d;
  logic        begin_scan;
  logic        store;
  logic        rotate;
  logic        shift;
  logic        head_valid;

  logic [1:0][10:0] probe;
  logic [1:0]  active;
  logic [1:0]  passed;
  logic [1:0][7:0] lower_edge;

  for (genvar s = 0; s < 2; s++) begin : gen_lane
    assign probe[s] = midpoint(pass_q[s], fail_q[s]);
    assign active[s] = lanes_q[s] && searching(pass_q[s], fail_q[s], Resolution);
    assign lower_edge[s] = lanes_q[s] ? to_signed(pass_q[s]) : to_signed(centre_q[s]);
  end

  assign passed = {win_error_odd_i == '0, win_error_even_i == '0};

  always_comb begin
    state_d = state_q;
    delay_d = delay_q;
    home_d = home_q;
    lower_d = lower_q;
    lanes_d = lanes_q;
    centre_d = centre_q;
    pass_d = pass_q;
    fail_d = fail_q;
    upper_d = upper_q;
    trim_d = trim_q;
    errors_d = errors_q;
    done_d = 1'b0;
    begin_scan = 1'b0;
    store = 1'b0;

    unique case (state_q)
      StIdle: begin
        if (start_i) begin
          begin_scan = 1'b1;
          centre_d[0] = from_signed(trim_even_i);
          centre_d[1] = from_signed(trim_odd_i);
          home_d = delay_i;
          delay_d = '0;
          state_d = StCentre;
        end
      end

      // Count errors at the centre trims, seeding the checker afresh at each delay code
      StCentre: begin
        trim_d[0] = to_signed(centre_q[0]);
        trim_d[1] = to_signed(centre_q[1]);
        state_d = StCentreWait;
      end

      StCentreWait: begin
        if (win_done_i) begin
          errors_d[0] = win_error_even_i;
          errors_d[1] = win_error_odd_i;
          lanes_d = passed;
          lower_d = 1'b0;
          for (int s = 0; s < 2; s++) begin
            pass_d[s] = centre_q[s];
            fail_d[s] = minimum(centre_q[s] + EdgeReach, 11'sd128);
          end
          state_d = StNext;
        end
      end

      StProbe: begin
        for (int s = 0; s < 2; s++) begin
          trim_d[s] = active[s] ? to_signed(probe[s]) : to_signed(centre_q[s]);
        end
        state_d = StWait;
      end

      StWait: begin
        if (win_done_i) begin
          for (int s = 0; s < 2; s++) begin
            if (active[s]) begin
              if (passed[s]) begin
                pass_d[s] = probe[s];
              end else begin
                fail_d[s] = probe[s];
              end
            end
          end
          state_d = StNext;
        end
      end

      StNext: begin
        if (active != '0) begin
          state_d = StProbe;
        end else if (!lower_q) begin
          // Search the lower edges from the same centres
          lower_d = 1'b1;
          for (int s = 0; s < 2; s++) begin
            upper_d[s] = lanes_q[s] ? to_signed(pass_q[s]) : to_signed(centre_q[s]);
            pass_d[s] = centre_q[s];
            fail_d[s] = maximum(centre_q[s] - EdgeReach, -11'sd129);
          end
        end else begin
          // Keep this delay code's edges and move on
          store = 1'b1;
          if (delay_q == 6'd63) begin
            state_d = StReturn;
            delay_d = home_q;
          end else begin
            state_d = StCentre;
            delay_d = delay_q + 6'd1;
          end
        end
      end

      // Return to the trained codes and seed the checker there
      StReturn: begin
        trim_d[0] = to_signed(centre_q[0]);
        trim_d[1] = to_signed(centre_q[1]);
        state_d = StReturnWait;
      end

      StReturnWait: begin
        if (win_done_i) begin
          done_d = 1'b1;
          state_d = StIdle;
        end
      end

      default: begin
        state_d = StIdle;
      end
    endcase

    if (abort_i) begin
      state_d = StIdle;
      done_d = 1'b0;
      begin_scan = 1'b0;
      store = 1'b0;
    end
  end

  // Rotate the store by one on a read while idle, or push this delay code's entry in at the tail. The scan visits
  // delay codes 0 to 63 in order from an empty store, so after a full scan the head is code 0 again.
  assign rotate = rotate_i && (state_q == StIdle) && !done_q && !begin_scan;
  assign shift = store || rotate;
  assign entry = {errors_q[1], errors_q[0], lower_edge[1], upper_q[1], lower_edge[0], upper_q[0]};

  always_comb begin
    index_d = index_q;
    count_d = count_q;
    if (begin_scan) begin
      index_d = '0;
      count_d = '0;
    end else if (shift) begin
      index_d = index_q + 1'b1;
      if (store && (count_q != CountWidth'(Entries))) begin
        count_d = count_q + 1'b1;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= StIdle;
      delay_q <= '0;
      home_q <= '0;
      lower_q <= 1'b0;
      lanes_q <= '0;
      for (int s = 0; s < 2; s++) begin
        centre_q[s] <= '0;
        pass_q[s] <= '0;
        fail_q[s] <= '0;
        upper_q[s] <= '0;
        trim_q[s] <= '0;
        errors_q[s] <= '0;
      end
      done_q <= 1'b0;
    end else begin
      state_q <= state_d;
      delay_q <= delay_d;
      home_q <= home_d;
      lower_q <= lower_d;
      lanes_q <= lanes_d;
      centre_q <= centre_d;
      pass_q <= pass_d;
      fail_q <= fail_d;
      upper_q <= upper_d;
      trim_q <= trim_d;
      errors_q <= errors_d;
      done_q <= done_d;
    end
  end

  // Move every entry one place to the head. The entries have no reset, to keep them small, so the count masks
  // the codes that the last scan has not stored.
  always_ff @(posedge clk_i) begin
    if (shift) begin
      for (int i = 0; i < Entries - 1; i++) begin
        entries_q[i] <= entries_q[i + 1];
      end
      entries_q[Entries - 1] <= store ? entry : entries_q[0];
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      index_q <= '0;
      count_q <= '0;
    end else begin
      index_q <= index_d;
      count_q <= count_d;
    end
  end

  assign head_valid = CountWidth'(index_q) < count_q;

  assign busy_o = (state_q != StIdle) || done_q;
  assign done_o = done_q;
  assign win_start_o = (state_q == StCentre) || (state_q == StProbe) || (state_q == StReturn);
  assign win_stop_o = ((state_q == StCentre) || (state_q == StReturn)) ? StopNone : StopMask;
  assign win_mask_o = active;
  assign win_reseed_o = (state_q == StCentre) || (state_q == StReturn);
  assign trim_even_o = trim_q[0];
  assign trim_odd_o = trim_q[1];
  assign delay_o = delay_q;
  assign index_o = index_q;
  assign edges_o = head_valid ? entries_q[0][31:0] : '0;
  assign errors_o = head_valid ? entries_q[0][55:32] : '0;

endmodule
