// Deserialiser, 16 bits at 1 GHz to 32 bits at 500 MHz

module rx_deser2 (
  input  logic        clk1g_i,
  input  logic        clk500_i,
  input  logic        rst_ni,
  input  logic [15:0] d16_i,
  output logic [31:0] word_o
);

  logic [15:0] capture_q;
  logic [31:0] pair_d, pair_q;
  logic [31:0] word_q;

  // Capture opposite the launch edge
  always_ff @(negedge clk1g_i or negedge rst_ni) begin
    if (!rst_ni) begin
      capture_q <= '0;
    end else begin
      capture_q <= d16_i;
    end
  end

  // Shift the newest half in at the top
  assign pair_d = {capture_q, pair_q[31:16]};

  always_ff @(posedge clk1g_i or negedge rst_ni) begin
    if (!rst_ni) begin
      pair_q <= '0;
    end else begin
      pair_q <= pair_d;
    end
  end

  // Register the word
  always_ff @(posedge clk500_i or negedge rst_ni) begin
    if (!rst_ni) begin
      word_q <= '0;
    end else begin
      word_q <= pair_q;
    end
  end

  assign word_o = word_q;

endmodule
