`timescale 1ns/1fs

// The nesaf converter as a chip's simulation sees it: the real-number model and the encoder
module nesaf_adc (
  input  real         VINP,
  input  real         VINN,
  input  logic        CLK,
  input  logic        rst_n,
  output logic [5:0]  D
);
  wire [63:1] th;
  real chain;

  nesaf_model model (
    .VINP(VINP),
    .VINN(VINN),
    .CLK(CLK),
    .TH(th),
    .VCHAIN(chain)
  );

  nesaf_encoder encoder (
    .clk(CLK),
    .rst_n(rst_n),
    .th(th),
    .d(D)
  );
endmodule
