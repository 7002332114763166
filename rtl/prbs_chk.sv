// PRBS checker
module prbs_chk #(
  parameter int unsigned CountWidth = 32
) (
  input  logic                  clk_i,
  input  logic                  rst_ni,
  input  logic [31:0]           word_i,
  input  logic                  prbs15_i,
  input  logic                  invert_i,
  input  logic                  reseed_i,
  input  logic                  clear_i,
  output logic                  locked_o,
  output logic                  lost_o,
  output logic [31:0]           error_o,
  output logic [CountWidth-1:0] error_even_o,
  output logic [CountWidth-1:0] error_odd_o,
  output logic [CountWidth-1:0] words_o
);

  import rx_pkg::*;

  // Errored words in a row that drop the lock flag while the checker runs free, and error-free words in a row that
  // raise it again. A slip or a lost light errs in every word; noise at an error ratio of 1e-3 errs in 3 % of them.
  localparam int unsigned BurstWords = 16;
  localparam int unsigned RunBits = $clog2(BurstWords);

  typedef enum logic [1:0] {
    StSeek,
    StConfirm,
    StLocked
  } state_e;

  // Seed, prediction and error bits
  state_e      state_q, state_d;
  logic        confirm_q, confirm_d;
  logic [14:0] history_q, history_d;
  logic [31:0] error_q, error_d;
  // Lock flag and the run of words against it
  logic               flag_q, flag_d;
  logic [RunBits-1:0] run_q, run_d;
  logic               lost_q, lost_d;

  logic [31:0] data;
  logic [31:0] predicted;
  logic        seed_nonzero;
  logic        match;

  logic [CountWidth-1:0] error_even_q, error_odd_q, words_q;

  // History bits whose sum predicts each bit of the next word, fifteen a bit, for PRBS7 and PRBS15
  function automatic logic [479:0] prbs_taps(logic long);
    logic [704:0] taps;
    for (int n = 0; n < 15; n++) begin
      taps[n * 15 +: 15] = 15'(1) << n;
    end
    for (int n = 15; n < 47; n++) begin
      taps[n * 15 +: 15] = long ? (taps[(n - 15) * 15 +: 15] ^ taps[(n - 14) * 15 +: 15])
                                : (taps[(n - 7) * 15 +: 15] ^ taps[(n - 6) * 15 +: 15]);
    end
    return taps[704:225];
  endfunction

  localparam logic [479:0] Taps7 = prbs_taps(1'b0);
  localparam logic [479:0] Taps15 = prbs_taps(1'b1);

  function automatic logic [CountWidth-1:0] add_saturating(logic [CountWidth-1:0] count,
                                                           logic [4:0] step);
    logic [CountWidth:0] sum;
    sum = {1'b0, count} + {{(CountWidth - 4){1'b0}}, step};
    return sum[CountWidth] ? {CountWidth{1'b1}} : sum[CountWidth-1:0];
  endfunction

  assign data = word_i ^ {32{invert_i}};

  // Predict the next word from the last 15 bits, oldest first
  for (genvar k = 0; k < 32; k++) begin : gen_predict
    assign predicted[k] = ^(history_q & (prbs15_i ? Taps15[k * 15 +: 15] : Taps7[k * 15 +: 15]));
  end

  // Reject a seed of zeros, which would predict zeros for ever
  assign seed_nonzero = prbs15_i ? (data[31:17] != '0) : (data[31:25] != '0);
  assign match = (data == predicted);

  always_comb begin
    state_d = state_q;
    confirm_d = confirm_q;
    history_d = predicted[31:17];
    error_d = '1;
    flag_d = 1'b0;
    run_d = '0;
    lost_d = 1'b0;

    unique case (state_q)
      StSeek: begin
        if (seed_nonzero) begin
          history_d = data[31:17];
          confirm_d = 1'b0;
          state_d = StConfirm;
        end
      end

      // Lock once a fresh seed has predicted two words, and seed again on a mismatch
      StConfirm: begin
        if (match) begin
          confirm_d = 1'b1;
          if (confirm_q) begin
            state_d = StLocked;
          end
        end else begin
          history_d = data[31:17];
          confirm_d = 1'b0;
          if (!seed_nonzero) begin
            state_d = StSeek;
          end
        end
      end

      StLocked: begin
        error_d = data ^ predicted;
      end

      default: begin
        state_d = StSeek;
      end
    endcase

    if (reseed_i) begin
      state_d = StSeek;
    end

    // Raise the flag on lock, then turn it over once a run of words disagrees with it
    if (state_d == StLocked) begin
      if (state_q != StLocked) begin
        flag_d = 1'b1;
      end else if (match == flag_q) begin
        flag_d = flag_q;
      end else if (run_q == RunBits'(BurstWords - 1)) begin
        flag_d = !flag_q;
        lost_d = flag_q;
      end else begin
        flag_d = flag_q;
        run_d = run_q + RunBits'(1);
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= StSeek;
      confirm_q <= 1'b0;
      history_q <= '0;
      error_q <= '1;
      flag_q <= 1'b0;
      run_q <= '0;
      lost_q <= 1'b0;
    end else begin
      state_q <= state_d;
      confirm_q <= confirm_d;
      history_q <= history_d;
      error_q <= error_d;
      flag_q <= flag_d;
      run_q <= run_d;
      lost_q <= lost_d;
    end
  end

  // Count errors of each slicer and the words checked
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      error_even_q <= '0;
      error_odd_q <= '0;
      words_q <= '0;
    end else if (clear_i) begin
      error_even_q <= '0;
      error_odd_q <= '0;
      words_q <= '0;
    end else begin
      error_even_q <= add_saturating(error_even_q, count_ones(error_q & EvenBits));
      error_odd_q <= add_saturating(error_odd_q, count_ones(error_q & OddBits));
      words_q <= add_saturating(words_q, 5'd1);
    end
  end

  assign locked_o = flag_q;
  assign lost_o = lost_q;
  assign error_o = error_q;
  assign error_even_o = error_even_q;
  assign error_odd_o = error_odd_q;
  assign words_o = words_q;

endmodule
