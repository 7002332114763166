// Signal monitor
module signal_monitor (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [31:0] word_i,
  output logic        done_o,
  output logic        signal_o
);

  import rx_pkg::*;

  // Words of a window, counted back to back from reset whatever training or the scan does
  localparam int unsigned WindowWords = 128;
  localparam int unsigned WordBits = $clog2(WindowWords);

  logic [WordBits-1:0] words_q, words_d;
  logic [12:0] ones_q, ones_d;
  logic        done_q, done_d;
  logic        signal_q, signal_d;

  logic [12:0] ones_sum;

  // Count the word's ones over both slicers, each half at most 16
  assign ones_sum = ones_q + {8'd0, count_ones(word_i & EvenBits)} + {8'd0, count_ones(word_i & OddBits)};

  always_comb begin
    words_d = words_q + WordBits'(1);
    ones_d = ones_sum;
    done_d = 1'b0;
    signal_d = signal_q;

    // Judge the window on its last word and start the next
    if (words_q == WordBits'(WindowWords - 1)) begin
      ones_d = '0;
      done_d = 1'b1;
      signal_d = (ones_sum >= FewestOnes) && (ones_sum <= MostOnes);
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      words_q <= '0;
      ones_q <= '0;
      done_q <= 1'b0;
      signal_q <= 1'b0;
    end else begin
      words_q <= words_d;
      ones_q <= ones_d;
      done_q <= done_d;
      signal_q <= signal_d;
    end
  end

  assign done_o = done_q;
  assign signal_o = signal_q;

endmodule
