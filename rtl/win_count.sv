// Counting window
module win_count (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        abort_i,
  input  logic        start_i,
  input  logic        short_i,
  input  logic [1:0]  stop_i,
  input  logic [1:0]  mask_i,
  input  logic        reseed_i,
  input  logic        hold_i,
  input  logic [31:0] word_i,
  input  logic [31:0] error_i,
  output logic        reseed_o,
  output logic        done_o,
  output logic [11:0] error_even_o,
  output logic [11:0] error_odd_o,
  output logic [11:0] ones_even_o,
  output logic [11:0] ones_odd_o
);

  import rx_pkg::*;

  // Words of settling, the settling word that re-seeds the checker, and the words a window counts
  localparam int unsigned SettleWords = 16;
  localparam int unsigned ReseedWord = 6;
  localparam int unsigned LongWords = 128;
  localparam int unsigned ShortWords = 64;

  typedef enum logic [1:0] {
    StIdle,
    StSettle,
    StCount
  } state_e;

  // Request of the running window
  state_e      state_q, state_d;
  logic        short_q, short_d;
  logic [1:0]  stop_q, stop_d;
  logic [1:0]  mask_q, mask_d;
  logic        reseed_q, reseed_d;
  // Progress and counts
  logic [3:0]  settle_q, settle_d;
  logic [6:0]  words_q, words_d;
  logic        done_q, done_d;
  logic        reseed_pulse_q, reseed_pulse_d;
  logic [11:0] error_even_q, error_even_d;
  logic [11:0] error_odd_q, error_odd_d;
  logic [11:0] ones_even_q, ones_even_d;
  logic [11:0] ones_odd_q, ones_odd_d;
  logic [4:0]  word_ones_even_q, word_ones_odd_q;

  logic        last_word;
  logic [11:0] error_even_sum, error_odd_sum;
  logic [11:0] open_limit;
  logic        even_failed, odd_failed, stop_now;

  // Register the ones of each word, so they line up with the checker's registered errors
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      word_ones_even_q <= '0;
      word_ones_odd_q <= '0;
    end else begin
      word_ones_even_q <= count_ones(word_i & EvenBits);
      word_ones_odd_q <= count_ones(word_i & OddBits);
    end
  end

  assign last_word = short_q ? (words_q == 7'(ShortWords - 1)) : (words_q == 7'(LongWords - 1));
  assign error_even_sum = error_even_q + {7'd0, count_ones(error_i & EvenBits)};
  assign error_odd_sum = error_odd_q + {7'd0, count_ones(error_i & OddBits)};
  assign open_limit = short_q ? ShortOpenErrors : OpenErrors;
  assign even_failed = (error_even_sum > open_limit);
  assign odd_failed = (error_odd_sum > open_limit);

  always_comb begin
    unique case (stop_q)
      StopAny:  stop_now = even_failed || odd_failed;
      StopMask: stop_now = (mask_q != '0) && (even_failed || !mask_q[0]) && (odd_failed || !mask_q[1]);
      default:  stop_now = 1'b0;
    endcase
  end

  always_comb begin
    state_d = state_q;
    short_d = short_q;
    stop_d = stop_q;
    mask_d = mask_q;
    reseed_d = reseed_q;
    settle_d = settle_q;
    words_d = words_q;
    done_d = 1'b0;
    reseed_pulse_d = 1'b0;
    error_even_d = error_even_q;
    error_odd_d = error_odd_q;
    ones_even_d = ones_even_q;
    ones_odd_d = ones_odd_q;

    unique case (state_q)
      StIdle: begin
      end

      // Settle the codes, restarting while the delay line still walks
      StSettle: begin
        if (hold_i) begin
          settle_d = '0;
        end else begin
          settle_d = settle_q + 4'd1;
          reseed_pulse_d = reseed_q && (settle_q == 4'(ReseedWord));
          if (settle_q == 4'(SettleWords - 1)) begin
            state_d = StCount;
          end
        end
      end

      // Count errors and ones of each slicer
      StCount: begin
        error_even_d = error_even_sum;
        error_odd_d = error_odd_sum;
        ones_even_d = ones_even_q + {7'd0, word_ones_even_q};
        ones_odd_d = ones_odd_q + {7'd0, word_ones_odd_q};
        words_d = words_q + 7'd1;
        if (last_word || stop_now) begin
          done_d = 1'b1;
          state_d = StIdle;
        end
      end

      default: begin
        state_d = StIdle;
      end
    endcase

    if (start_i) begin
      state_d = StSettle;
      short_d = short_i;
      stop_d = stop_i;
      mask_d = mask_i;
      reseed_d = reseed_i;
      settle_d = '0;
      words_d = '0;
      error_even_d = '0;
      error_odd_d = '0;
      ones_even_d = '0;
      ones_odd_d = '0;
    end

    if (abort_i) begin
      state_d = StIdle;
      done_d = 1'b0;
      reseed_pulse_d = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= StIdle;
      short_q <= 1'b0;
      stop_q <= StopNone;
      mask_q <= '0;
      reseed_q <= 1'b0;
      settle_q <= '0;
      words_q <= '0;
      done_q <= 1'b0;
      reseed_pulse_q <= 1'b0;
      error_even_q <= '0;
      error_odd_q <= '0;
      ones_even_q <= '0;
      ones_odd_q <= '0;
    end else begin
      state_q <= state_d;
      short_q <= short_d;
      stop_q <= stop_d;
      mask_q <= mask_d;
      reseed_q <= reseed_d;
      settle_q <= settle_d;
      words_q <= words_d;
      done_q <= done_d;
      reseed_pulse_q <= reseed_pulse_d;
      error_even_q <= error_even_d;
      error_odd_q <= error_odd_d;
      ones_even_q <= ones_even_d;
      ones_odd_q <= ones_odd_d;
    end
  end

  assign reseed_o = reseed_pulse_q;
  assign done_o = done_q;
  assign error_even_o = error_even_q;
  assign error_odd_o = error_odd_q;
  assign ones_even_o = ones_even_q;
  assign ones_odd_o = ones_odd_q;

endmodule
