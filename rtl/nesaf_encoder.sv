`timescale 1ns/1ps

// Thermometer-to-Gray encoder of the nesaf converter. TH[63:1] is taken on the falling CLK edge,
// half a period after the comparators decide, and single bubbles are removed by three-input
// majority with TH_0 = 1 and TH_64 = 0. The corrected word has one edge, whose position is the
// code. Its Gray word is held on the rising edge and appears on D at the next falling edge, so D
// shows the decision of rising edge n from 1.5 periods after that edge (12 ns at 125 MHz) until
// 2.5 periods after it.
module nesaf_encoder (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [63:1] th,
  output logic [5:0]  d
);
  logic [63:1] sampled;
  logic [64:0] padded;
  logic [64:0] corrected;
  logic [63:0] edge_at;
  logic [5:0]  gray;
  logic [5:0]  held;

  // capture
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      sampled <= '0;
    else
      sampled <= th;

  // bubble correction
  assign padded = {1'b0, sampled, 1'b1};

  always_comb begin
    corrected[0] = 1'b1;
    corrected[64] = 1'b0;
    for (int k = 1; k <= 63; k++)
      corrected[k] = padded[k - 1] & padded[k] | padded[k] & padded[k + 1] | padded[k - 1] & padded[k + 1];
  end

  // one-hot edge: the highest one under the lowest zero
  always_comb
    for (int k = 0; k <= 63; k++)
      edge_at[k] = corrected[k] & ~corrected[k + 1];

  // Gray word of the edge's position
  always_comb begin
    gray = '0;
    for (int k = 0; k <= 63; k++)
      if (edge_at[k])
        gray = gray | 6'(k ^ (k >> 1));
  end

  // A CLK fall that passes through x (1, x, 0) is two negedges in simulation. Holding the word
  // on the rising edge between the two falling-edge registers makes the second one harmless,
  // because both registers then load the same value twice.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      held <= '0;
    else
      held <= gray;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      d <= '0;
    else
      d <= held;
endmodule
