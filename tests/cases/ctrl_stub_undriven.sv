`timescale 1ns / 1ps
// Test input for tests/test_logic.py: a stand-in for ullint_ctrl whose outputs hold the reset
// values, except p2, which nothing drives. The reset test of model/logic_tb.sv must count p2 as
// an unknown output and fail.
module ullint_ctrl (
    input  logic       clk, rst_n, cal_en, clr, cmp,
    output logic       p1, p1_in, p2, p2_cm, rst_int, hold, samp, bp_en, bn_en, strobe,
    output logic [5:0] trim,
    output logic       done, vout_valid
);
  assign {p1, p1_in, p2_cm, rst_int, hold, samp, bp_en, bn_en, strobe} = 9'b1_0_1_1_0_0_0_0_0;
  assign trim = 6'd32;
  assign {done, vout_valid} = 2'b00;
endmodule
