// Lane logic under co-simulation
`timescale 1ps / 1ps

module lane_logic #(
  parameter logic [32*32-1:0] LastWords = '0
) (
  input  logic        clk1g_i,
  input  logic        clk500_i,
  input  logic        rst_ni,
  input  logic        armed_i,
  input  logic [15:0] d16_i,
  output logic [31:0] word_o,
  output logic        last_word_o
);

  localparam int unsigned LastWordCount = 32;

  rx_deser2 u_rx_deser2 (
    .clk1g_i,
    .clk500_i,
    .rst_ni,
    .d16_i,
    .word_o
  );

  // Flag a word that may end the payload
  always_comb begin
    last_word_o = 1'b0;
    for (int unsigned index = 0; index < LastWordCount; index++) begin
      if (armed_i && word_o == LastWords[32*index +: 32]) begin
        last_word_o = 1'b1;
      end
    end
  end

endmodule
