`timescale 1ns / 1ps
// ullint_clkgate: integrated clock gate (latch on the low phase, then AND).
// gclk pulses only for clock edges whose preceding low phase saw en high; en may change
// anywhere in the high phase without a glitch on gclk.
// Synthesis (-D SYNTHESIS) maps it to the kit's cell sky130_fd_sc_hd__dlclkp_1; simulation uses
// the same function written out.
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
