`timescale 1ns / 1ps
// ullint_clkbuf: the controller's clock root
module ullint_clkbuf (
    input  logic clk,
    output logic clk_o
);
`ifdef SYNTHESIS
  sky130_fd_sc_hd__clkbuf_2 u_root (.A(clk), .X(clk_o));
`else
  assign clk_o = clk;
`endif
endmodule
