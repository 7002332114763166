// Delay line control
module delay_ctl (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [5:0]  target_i,
  output logic [5:0]  code_o,
  output logic [63:1] lines_o,
  output logic        arrived_o
);

  logic [5:0]  code_q, code_d;
  logic [63:1] lines_q, lines_d;

  // Step one line a cycle towards the target
  always_comb begin
    code_d = code_q;
    if (target_i > code_q) begin
      code_d = code_q + 6'd1;
    end else if (target_i < code_q) begin
      code_d = code_q - 6'd1;
    end
  end

  // Decode to a thermometer code, line k high when k is at most the code
  always_comb begin
    for (int k = 1; k < 64; k++) begin
      lines_d[k] = (6'(k) <= code_d);
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      code_q <= '0;
      lines_q <= '0;
    end else begin
      code_q <= code_d;
      lines_q <= lines_d;
    end
  end

  assign code_o = code_q;
  assign lines_o = lines_q;
  assign arrived_o = (code_q == target_i);

endmodule
