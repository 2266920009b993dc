`timescale 1ns / 1ps
// ullint_ctrl: sequencer and power-up offset search of the ullint switched-capacitor integrator.
//
// One sample is 40 ticks of clk (2 MHz; a tick is one clock period, 500 ns). Every switch and
// bias output comes from a flip-flop (then one gate that forces its reset value while rst_n is
// low) and changes only at the clock edge that starts the tick named below, so no decoding
// glitch reaches a switch.
//
//   tick:     0         1               4              5                     6              38      39
//   normal    bias on   p2, p2_cm on    p2 off         p2_cm off, bias off   p1, p1_in on   p1 off  p1_in off
//                                                                            (trim changes)
//   reset     as normal, with rst_int in ticks 1..4 in place of p2
//   store     as normal, with hold in ticks 1..2 in place of p2
//   integrate as normal; in the 30th of a bit also samp in ticks 1..2, and strobe at tick 4;
//             hold and samp open at tick 3, a tick before p2: S3's injection at tick 4 must not
//             reach vsamp, which vhold (stored with no transfer) never sees;
//             no other cycle strobes: the comparator's kickback reaches vout through the
//             open S5 and S6 and moved each normal transfer by -0.07 mV (docs/notes.md)
//   vout_valid is high in ticks 2..4 of every cycle except the bias-start cycle.
//   Calibration mode (search cycles, and the biased reset before them when cal_en = 1):
//   p2_cm stays on and p1_in stays off, so Cs's left plate sits at vcm (input shorted inside).
//
// Sequence after rst_n rises (two-stage synchronizer: cycle 0 starts at the third clock edge):
//   cycle 0        bias-start: the reset state (rst_int, p2_cm, p1 closed) kept, bias in ticks 0..4
//   cycle 1        biased reset
//   cal_en = 1:    cycles 2..193, MSB first, 32 cycles a bit: reset, store, 30 integrations;
//                  cmp is taken at the edge into tick 6 of the 30th integration:
//                  cmp = 1 (vsamp > vhold: offset plus trim positive) clears the bit, cmp = 0 keeps
//                  it, and the next bit is set at the same edge. The search starts from the reset
//                  code 32 (MSB set). Beyond the trim range it ends at code 0 or 63.
//                  cycle 194: one biased reset at the final code, in normal mode;
//                  cycle 195: done rises, normal cycles follow.
//   cal_en = 0:    normal cycles from cycle 2 at the reset code 32; done stays low.
//   cal_en is read at the end of cycle 1 and must be held from then until done.
//   clr (synchronous, any tick): the next cycle to start is a biased reset; trim and done are
//   kept. A request made during the start or search cycles is served by their own next reset cycle.
//
// While rst_n is low: bias off, rst_int, p2_cm and p1 closed (Ci and Cs hold no charge), every
// other switch open, trim = 32, done low. The outputs take these values straight from rst_n as
// well as from the registers' asynchronous reset, so they are defined from the first instant
// rst_n is low, before any clock edge.
//
// Flip-flops: 9 on the free-running clock (synchronizer 2, tick 6, clr request 1); 14 on an event
// clock that runs only at the 9 edges a sample where an output can change (cycle state 3, done 1,
// switch outputs 10; bp_en and bn_en share one); 14 search registers (cycle 5, bit 3, code 6) on a
// clock that runs only at the 2 search edges of a calibration cycle and never after done.
// Both gated clocks come from kit clock-gate cells (ullint_clkgate), fed like every flip-flop on
// the free-running clock from one kit clock buffer (ullint_clkbuf). Each register's update
// condition is also written out in its process, so the function does not rest on the gating.
module ullint_ctrl (
    input  logic       clk,         // 2 MHz, 40 ticks a sample
    input  logic       rst_n,       // asynchronous assert, synchronized release
    input  logic       cal_en,      // run the offset search after reset (static)
    input  logic       clr,         // request one biased reset cycle at the next cycle start
    input  logic       cmp,         // comparator: 1 means vsamp > vhold (the ramp rose)
    output logic       p1,          // S4: Cs right plate to vcm (sampling)
    output logic       p1_in,       // S1: Cs left plate to vin (sampling)
    output logic       p2,          // S3: Cs right plate to the summing node (transfer)
    output logic       p2_cm,       // S2: Cs left plate to vcm (transfer)
    output logic       rst_int,     // reset T-switch across Ci
    output logic       hold,        // S5: vout onto the start-level capacitor
    output logic       samp,        // S6: vout onto the sample capacitor
    output logic       bp_en,       // P bias group on
    output logic       bn_en,       // N bias group on
    output logic       strobe,      // comparator clock
    output logic [5:0] trim,        // trim code, offset binary (level (code - 31.5) x 0.5 mV)
    output logic       done,        // calibration finished
    output logic       vout_valid   // vout may be sampled by the next stage
);

  localparam logic [2:0] S_PRE = 3'd0;    // in reset; the next edge starts cycle 0
  localparam logic [2:0] S_START = 3'd1;  // bias-start cycle
  localparam logic [2:0] S_RST0 = 3'd2;   // biased reset after start
  localparam logic [2:0] S_CAL = 3'd3;    // search cycles and the final reset
  localparam logic [2:0] S_NORM = 3'd4;   // normal cycle
  localparam logic [2:0] S_RSTC = 3'd5;   // biased reset asked for by clr

  localparam logic [5:0] CODE_RESET = 6'd32;  // mid code: the search's first trial (MSB set)
  localparam logic [5:0] LAST_TICK = 6'd39;
  localparam logic [4:0] DECIDE_CYC = 5'd31;  // reset 0, store 1, integrations 2..31
  localparam logic [2:0] FIN_BIT = 3'd7;      // bit pointer past bit 0: final reset cycle

  // ---- clock root: one kit clock buffer before every flip-flop and clock gate ---------------
  logic clk_r;
  ullint_clkbuf u_clkbuf (.clk(clk), .clk_o(clk_r));

  // ---- reset synchronizer (asynchronous assert, release on the second edge) -----------------
  logic [1:0] rsync;
  always_ff @(posedge clk_r or negedge rst_n) begin
    if (!rst_n) rsync <= 2'b00;
    else rsync <= {rsync[0], 1'b1};
  end
  logic rst_i_n;
  assign rst_i_n = rsync[1];

  // ---- registers ------------------------------------------------------------------------------
  logic [5:0] tick;          // free-running
  logic       pend;          // free-running: clr request not yet served
  logic [2:0] st;            // event clock
  logic       done_q;        // event clock
  logic bias_q, rst_int_q, p2_q, p2_cm_q, p1_q, p1_in_q, hold_q, samp_q, strobe_q, valid_q;
  logic [4:0] cyc;           // search clock: cycle within a bit
  logic [2:0] bitn;          // search clock: bit under trial, 5..0, then FIN_BIT
  logic [5:0] code;          // search clock: trim code

  // ---- next state -----------------------------------------------------------------------------
  logic       last, req, fin, srch_step, decide_now;
  logic [5:0] tick_nx;
  logic [2:0] st_nx, bitn_nx;
  logic [4:0] cyc_nx;
  logic       done_nx, pend_nx;

  assign last = (tick == LAST_TICK);
  assign tick_nx = last ? 6'd0 : tick + 6'd1;
  assign req = pend | clr;
  assign fin = (bitn == FIN_BIT);
  assign srch_step = (st == S_CAL) && !fin && last;                       // a search cycle ends
  assign decide_now = (st == S_CAL) && !fin && (cyc == DECIDE_CYC) && (tick == 6'd5);  // into tick 6
  assign cyc_nx = srch_step ? cyc + 5'd1 : cyc;
  assign bitn_nx = (srch_step && cyc == DECIDE_CYC) ? bitn - 3'd1 : bitn;
  assign done_nx = done_q | ((st == S_CAL) && fin && last);

  always_comb begin
    st_nx = st;
    if (last) begin
      case (st)
        S_PRE:   st_nx = S_START;
        S_START: st_nx = S_RST0;
        S_RST0:  st_nx = cal_en ? S_CAL : (req ? S_RSTC : S_NORM);
        S_CAL:   if (fin) st_nx = req ? S_RSTC : S_NORM;
        default: st_nx = req ? S_RSTC : S_NORM;  // S_NORM, S_RSTC (and unused codes)
      endcase
    end
  end

  // ---- kind of the cycle in progress after the next edge ----------------------------------------
  logic fin_nx, in_cal, k_start, k_reset, k_store, k_integ, k_decide, k_normal, cal_m;
  assign fin_nx = (bitn_nx == FIN_BIT);
  assign in_cal = (st_nx == S_CAL) && !fin_nx;
  assign k_start = (st_nx == S_START);
  assign k_reset = (st_nx == S_RST0) || (st_nx == S_RSTC) ||
                   ((st_nx == S_CAL) && (fin_nx || cyc_nx == 5'd0));
  assign k_store = in_cal && (cyc_nx == 5'd1);
  assign k_integ = in_cal && (cyc_nx >= 5'd2);
  assign k_decide = in_cal && (cyc_nx == DECIDE_CYC);
  assign k_normal = (st_nx == S_NORM);
  assign cal_m = in_cal || ((st_nx == S_RST0) && cal_en) || k_start;

  // a request is served by the first reset cycle that starts after it
  assign pend_nx = (last && (k_start || k_reset)) ? 1'b0 : req;

  // ---- tick windows of the next tick --------------------------------------------------------------
  logic w_0_4, w_1_2, w_1_3, w_1_4, w_2_4, w_4, w_6_37, w_6_38;
  assign w_0_4 = (tick_nx <= 6'd4);
  assign w_1_2 = (tick_nx >= 6'd1) && (tick_nx <= 6'd2);
  assign w_1_3 = (tick_nx >= 6'd1) && (tick_nx <= 6'd3);
  assign w_1_4 = (tick_nx >= 6'd1) && (tick_nx <= 6'd4);
  assign w_2_4 = (tick_nx >= 6'd2) && (tick_nx <= 6'd4);
  assign w_4 = (tick_nx == 6'd4);
  assign w_6_37 = (tick_nx >= 6'd6) && (tick_nx <= 6'd37);
  assign w_6_38 = (tick_nx >= 6'd6) && (tick_nx <= 6'd38);

  // ---- clock gates ----------------------------------------------------------------------------------
  // event clock: edges into ticks 0..6, 38 and 39 (the only ones where an output, the cycle
  // state or done can change)
  logic en_evt, en_srch, gclk_evt, gclk_srch;
  assign en_evt = last || (tick <= 6'd5) ||
                  (tick == 6'd37) || (tick == 6'd38);
  assign en_srch = srch_step || decide_now;

  ullint_clkgate u_cg_evt (.clk(clk_r), .en(en_evt), .gclk(gclk_evt));
  ullint_clkgate u_cg_srch (.clk(clk_r), .en(en_srch), .gclk(gclk_srch));

  // ---- free-running registers --------------------------------------------------------------------
  always_ff @(posedge clk_r or negedge rst_i_n) begin
    if (!rst_i_n) begin
      tick <= LAST_TICK;
      pend <= 1'b0;
    end else begin
      tick <= tick_nx;
      pend <= pend_nx;
    end
  end

  // ---- event-clock registers: cycle state, done, outputs ------------------------------------------
  always_ff @(posedge gclk_evt or negedge rst_i_n) begin
    if (!rst_i_n) begin
      st <= S_PRE;
      done_q <= 1'b0;
      bias_q <= 1'b0;
      rst_int_q <= 1'b1;
      p2_q <= 1'b0;
      p2_cm_q <= 1'b1;
      p1_q <= 1'b1;
      p1_in_q <= 1'b0;
      hold_q <= 1'b0;
      samp_q <= 1'b0;
      strobe_q <= 1'b0;
      valid_q <= 1'b0;
    end else begin
      st <= st_nx;
      done_q <= done_nx;
      bias_q <= w_0_4;
      rst_int_q <= k_start || (k_reset && w_1_4);
      p2_q <= (k_normal || k_integ) && w_1_3;
      p2_cm_q <= cal_m || w_1_4;
      p1_q <= k_start || w_6_37;
      p1_in_q <= !cal_m && w_6_38;
      hold_q <= k_store && w_1_2;    // open at tick 3, a tick before p2 opens (S3's injection)
      samp_q <= k_decide && w_1_2;
      strobe_q <= k_decide && w_4;
      valid_q <= !k_start && w_2_4;
    end
  end

  // ---- search registers -----------------------------------------------------------------------------
  always_ff @(posedge gclk_srch or negedge rst_i_n) begin
    if (!rst_i_n) begin
      cyc <= 5'd0;
      bitn <= 3'd5;
      code <= CODE_RESET;
    end else if (srch_step) begin
      cyc <= cyc_nx;
      bitn <= bitn_nx;
    end else if (decide_now) begin
      for (int i = 0; i < 6; i++) begin
        if (int'(bitn) == i) code[i] <= !cmp;         // cmp = 1: offset plus trim positive, clear
        else if (int'(bitn) == i + 1) code[i] <= 1'b1;  // set the next bit for its trial
      end
    end
  end

  // ---- outputs: reset values straight from rst_n as well -------------------------------------------
  assign bp_en = rst_n & bias_q;
  assign bn_en = rst_n & bias_q;
  assign rst_int = !rst_n | rst_int_q;
  assign p2 = rst_n & p2_q;
  assign p2_cm = !rst_n | p2_cm_q;
  assign p1 = !rst_n | p1_q;
  assign p1_in = rst_n & p1_in_q;
  assign hold = rst_n & hold_q;
  assign samp = rst_n & samp_q;
  assign strobe = rst_n & strobe_q;
  assign trim = rst_n ? code : CODE_RESET;
  assign done = rst_n & done_q;
  assign vout_valid = rst_n & valid_q;

endmodule
