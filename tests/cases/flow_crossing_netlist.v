// rx_logic's ports around one crossing register pair, for timing the constraints alone
module rx_logic (clk1g_i, clk500_i, rst_ni, d16_i, psel_i, penable_i, pwrite_i, paddr_i, pwdata_i, prdata_o,
                 pready_o, pslverr_o, word_o, busy_o, meandac_o, offset_o, autozero_o, trim_even_o, trim_odd_o,
                 ctle_o, delay_lines_o);
  input clk1g_i;
  input clk500_i;
  input rst_ni;
  input [15:0] d16_i;
  input psel_i;
  input penable_i;
  input pwrite_i;
  input [7:0] paddr_i;
  input [31:0] pwdata_i;
  output [31:0] prdata_o;
  output pready_o;
  output pslverr_o;
  output [31:0] word_o;
  output busy_o;
  output [8:0] meandac_o;
  output [7:0] offset_o;
  output autozero_o;
  output [7:0] trim_even_o;
  output [7:0] trim_odd_o;
  output [3:0] ctle_o;
  output [63:1] delay_lines_o;

  wire pair_qn, pair_q, word_qn;

  // pair on clk1g rising, word on clk500 rising
  DFFHQNx1_ASAP7_75t_R pair (.CLK(clk1g_i), .D(d16_i[0]), .QN(pair_qn));
  INVx1_ASAP7_75t_R pair_inverter (.A(pair_qn), .Y(pair_q));
  DFFHQNx1_ASAP7_75t_R word (.CLK(clk500_i), .D(pair_q), .QN(word_qn));
  INVx1_ASAP7_75t_R word_inverter (.A(word_qn), .Y(word_o[0]));
endmodule
