`timescale 1ns/1ps

// nesaf_encoder for ngspice's d_cosim with Icarus. The shim keeps each port in one 32-bit word,
// so TH arrives in two ports. Keep the port order: the SPICE side lists the nodes in it.
module nesaf_encoder_cosim (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [32:1] th_low,
  input  logic [63:33] th_high,
  output logic [5:0]  d
);
  nesaf_encoder encoder (
    .clk(clk),
    .rst_n(rst_n),
    .th({th_high, th_low}),
    .d(d)
  );
endmodule
