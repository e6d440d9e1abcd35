// A cut of a routed encoder netlist: TH1 and TH2 as the flow buffers them, TH3 on a plain buffer
// beside a second load, and TH4 to TH63 left out
module nesaf_encoder (clk, th, d);
 input clk;
 input [63:1] th;
 output [5:0] d;

 sky130_fd_sc_hd__clkdlybuf4s15_1 input12 (.A(th[1]),
    .X(net12));
 sky130_fd_sc_hd__clkdlybuf4s15_1 input13 (.A(th[2]),
    .X(net13));
 sky130_fd_sc_hd__buf_1 input14 (.A(th[3]),
    .X(net14));
 sky130_fd_sc_hd__nand2_1 _101_ (.A(th[3]),
    .B(net12),
    .Y(_001_));
endmodule
