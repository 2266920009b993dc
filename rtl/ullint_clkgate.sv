`timescale 1ns / 1ps
// ullint_clkgate: integrated clock gate
module ullint_clkgate (
    input  logic clk,
    input  logic en,
    output logic gclk
);
`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 u_icg (.CLK(clk), .GATE(en), .GCLK(gclk));
`else
  logic en_l;
  always_latch begin
    if (!clk) en_l = en;
  end
  assign gclk = clk & en_l;
`endif
endmodule
