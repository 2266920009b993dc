`timescale 1ns / 1ps
// ullint_ctrl_cosim: the controller for d_cosim
module ullint_ctrl_cosim (
    input  logic [4:0]  din,
    output logic [17:0] dout
);
  logic p1, p1_in, p2, p2_cm, rst_int, hold, samp, bp_en, bn_en, strobe, done, vout_valid;
  logic [5:0] trim;

  ullint_ctrl u_ctrl (
      .clk(din[4]), .rst_n(din[3]), .cal_en(din[2]), .clr(din[1]), .cmp(din[0]),
      .p1(p1), .p1_in(p1_in), .p2(p2), .p2_cm(p2_cm), .rst_int(rst_int), .hold(hold),
      .samp(samp), .bp_en(bp_en), .bn_en(bn_en), .strobe(strobe), .trim(trim), .done(done),
      .vout_valid(vout_valid)
  );

  assign dout = {p1, p1_in, p2, p2_cm, rst_int, hold, samp, bp_en, bn_en, strobe, trim, done,
                 vout_valid};

  // report the search on the simulator's output as it runs (each change of the code or of done), so
  // that a long channel run shows its progress (meas/demo.py prints these lines)
  always @(trim or done)
    $display("ullint_ctrl_cosim: %0.1f us: trim code %0d%s", $realtime / 1000.0, trim,
             done === 1'b1 ? ", done" : "");
endmodule
