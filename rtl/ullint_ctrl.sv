`timescale 1ns / 1ps
// ullint_ctrl: sequencer and offset search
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
