`timescale 1ns / 1ps
// ullint_clkbuf: the controller's clock root. The pin's clock reaches every flip-flop and clock
// gate through this one kit clock buffer, so their clock pins see the buffer's sharp edges
// whatever the edge at the pin (a slow pin edge into the flip-flops' own clock inverters lets a
// toggling flip-flop race through). Synthesis (-D SYNTHESIS) maps it to sky130_fd_sc_hd__clkbuf_2
// (9 flip-flops and 2 clock gates, about 25 fF); simulation passes the clock on.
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
