`timescale 1ns / 1ps
// logic_tb: self-checking bench of the controller in the real-number model
module logic_tb;
  `include "ctrl_timing.svh"

  localparam real TCLK = 500.0;     // ns, 2 MHz
  localparam real VCM = 0.8;
  localparam int TICKS = 40;        // ticks a cycle
  localparam int LAST_SEARCH = 193; // last search cycle; 194 is the final reset
  localparam int CAL_END = 195;     // first cycle with done high
  localparam int RAMP = 30;         // transfers between the store and the decision of a trial
  localparam int N_OUT = 18;        // outputs checked in every tick
  localparam int MAX_LIST = 8;      // entries of a +clr or +rstc list

  // ---- build the channel: the model, with the controller inside ---------------------------------
  // rst_n starts low with no event at time 0: the outputs must be defined before any clock edge;
  // vin is far from vcm, so any leak of the input into the search shows
  real vin = VCM + 0.03, vcm = VCM, vout;
  logic clk = 1'b0, rst_n = 1'b0, cal_en = 1'b0, clr = 1'b0;
  logic done, vout_valid;
  logic [5:0] trim;

  ullint_model dut (.*);

  always #(TCLK / 2) clk = !clk;

  // ---- name the checked outputs as the timing table does ----------------------------------------
  function automatic logic [N_OUT-1:0] outs();
    return {dut.p1, dut.p1_in, dut.p2, dut.p2_cm, dut.rst_int, dut.hold, dut.samp, dut.bp_en,
            dut.bn_en, dut.strobe, trim, done, vout_valid};
  endfunction

  function automatic string name_of(input int i);   // bit N_OUT - 1 - i of outs()
    case (i)
      0: return "p1";
      1: return "p1_in";
      2: return "p2";
      3: return "p2_cm";
      4: return "rst_int";
      5: return "hold";
      6: return "samp";
      7: return "bp_en";
      8: return "bn_en";
      9: return "strobe";
      16: return "done";
      17: return "vout_valid";
      default: return $sformatf("t%0d", 15 - i);
    endcase
  endfunction

  // ---- keep the timing table's windows by kind of cycle, mode and output ---------------------------
  typedef enum {K_OFF, K_START, K_RESET, K_STORE, K_INTEG, K_DECIDE, K_NORM} kind_e;
  localparam int N_KIND = 7;
  function automatic string kind_name(input int kd);
    case (kd)
      K_OFF: return "off";
      K_START: return "start";
      K_RESET: return "reset";
      K_STORE: return "store";
      K_INTEG: return "integrate";
      K_DECIDE: return "decide";
      default: return "normal";
    endcase
  endfunction

  logic [TICKS-1:0] win [0:2*N_KIND*N_OUT-1];   // kind, calibration mode, output index
  bit from_table [0:N_OUT-1];

  // map each table output to a checked output; every checked output but trim and done has one
  task automatic read_table();
    int j;
    for (int i = 0; i < N_OUT; i++) from_table[i] = 1'b0;
    for (int t = 0; t < N_TABLE; t++) begin
      j = -1;
      for (int i = 0; i < N_OUT; i++) if (name_of(i) == table_output(t)) j = i;
      if (j < 0 || from_table[j]) $fatal(1, "timing table: output %s is not one of the bench's", table_output(t));
      from_table[j] = 1'b1;
      for (int kd = 0; kd < N_KIND; kd++)
        for (int calm = 0; calm < 2; calm++)
          win[(kd * 2 + calm) * N_OUT + j] = table_window(kind_name(kd), calm[0], t);
    end
    for (int i = 0; i < N_OUT; i++)   // trim is 10..15, done 16
      if (!from_table[i] && !(i >= 10 && i <= 16)) $fatal(1, "timing table: no window for %s", name_of(i));
  endtask

  // ---- read the case from the plusargs -------------------------------------------------------------
  int vos_uv, vos2_uv, vcmp_uv, lsb_uv, end_cycle;
  int restart_n = -1, restart_k = -1;
  int clr_n [0:MAX_LIST-1], clr_k [0:MAX_LIST-1], rstc [0:MAX_LIST-1];
  int n_clr = 0, n_rstc = 0;
  string items [0:MAX_LIST-1];
  int n_items;

  // read +NAME=INTEGER: absent, dflt or fatal if required; garbled, fatal
  function automatic int int_arg(input string name, input int dflt, input bit required);
    string s;
    int v;
    if (!$value$plusargs({name, "=%s"}, s)) begin
      if (required) $fatal(1, "missing +%s=N", name);
      return dflt;
    end
    if ($sscanf(s, "%d", v) != 1 || $sformatf("%0d", v) != s) $fatal(1, "+%s=%s is not an integer", name, s);
    return v;
  endfunction

  // split +NAME=A,B,... into items
  task automatic list_arg(input string name);
    string s;
    int from;
    n_items = 0;
    if (!$value$plusargs({name, "=%s"}, s)) return;
    from = 0;
    for (int i = 0; i <= s.len(); i++) begin
      if (i == s.len() || s.substr(i, i) == ",") begin
        if (n_items == MAX_LIST) $fatal(1, "+%s: more than %0d entries", name, MAX_LIST);
        items[n_items] = s.substr(from, i - 1);
        n_items++;
        from = i + 1;
      end
    end
  endtask

  // read CYCLE.TICK
  task automatic cycle_tick(input string s, input string name, output int n, output int k);
    if ($sscanf(s, "%d.%d", n, k) != 2 || $sformatf("%0d.%0d", n, k) != s || n < 0 || k < 0 || k >= TICKS)
      $fatal(1, "+%s: '%s' is not CYCLE.TICK", name, s);
  endtask

  task automatic read_case();
    string s;
    int n, k;
    n = int_arg("cal_en", 0, 1);
    if (n != 0 && n != 1) $fatal(1, "+cal_en=%0d: 0 or 1", n);
    cal_en = n[0];
    vos_uv = int_arg("vos_uv", 0, 1);
    vos2_uv = int_arg("vos2_uv", vos_uv, 0);
    vcmp_uv = int_arg("vcmp_uv", 0, 0);
    lsb_uv = int_arg("lsb_uv", 500, 0);
    if (lsb_uv <= 0) $fatal(1, "+lsb_uv=%0d: the trim step must be positive", lsb_uv);
    if ($value$plusargs("restart=%s", s)) begin
      cycle_tick(s, "restart", n, k);
      restart_n = n;
      restart_k = k;
    end
    list_arg("clr");
    for (int i = 0; i < n_items; i++) begin
      s = items[i];
      cycle_tick(s, "clr", n, k);
      clr_n[i] = n;
      clr_k[i] = k;
      if (i > 0 && clr_n[i] * TICKS + clr_k[i] <= clr_n[i-1] * TICKS + clr_k[i-1] + 1)
        $fatal(1, "+clr: requests must be in time order, a tick apart");
    end
    n_clr = n_items;
    list_arg("rstc");
    for (int i = 0; i < n_items; i++) begin
      s = items[i];
      if ($sscanf(s, "%d", n) != 1 || $sformatf("%0d", n) != s) $fatal(1, "+rstc: '%s' is not a cycle", s);
      rstc[i] = n;
    end
    n_rstc = n_items;
    end_cycle = cal_en ? 200 : 12;
    if (n_clr > 0 && clr_n[n_clr-1] + 3 > end_cycle) end_cycle = clr_n[n_clr-1] + 3;
  endtask

  // ---- set the model's offset, trim levels and comparator offset -----------------------------------
  // vos is the input-referred offset at the DAC's zero, between codes 31 and 32:
  // offset_at(c) = d0 / g + lev[c] - lev[code_ref] = vos + lev[c]
  task automatic set_model(input int offset_uv);
    real vos;
    vos = offset_uv * 1e-6;
    for (int c = 0; c < 64; c++) dut.lev[c] = (real'(c) - 31.5) * lsb_uv * 1e-6;
    dut.code_ref = 32;
    dut.d0 = dut.g * (vos + dut.lev[32]);
    dut.vrst = vos + dut.lev[32];
    dut.vos_cmp = vcmp_uv * 1e-6;
    search_codes();
  endtask

  // ---- search on the offset alone ------------------------------------------------------------------
  // answer a trial at code c as the comparator does: the ramp of RAMP transfers of the offset
  // (vsamp - vhold) against the comparator's own offset
  function automatic bit cmp_at(input logic [5:0] c);
    return RAMP * dut.g * dut.offset_at(c) > dut.vos_cmp;
  endfunction

  logic [5:0] codes [0:6];          // the code after m decisions, MSB first
  task automatic search_codes();
    logic [5:0] c;
    c = 6'd32;
    codes[0] = c;
    for (int b = 5; b >= 0; b--) begin
      if (cmp_at(c)) c[b] = 1'b0;
      if (b > 0) c[b-1] = 1'b1;
      codes[6-b] = c;
    end
  endtask

  // find where the search must end: the largest code whose trial the comparator keeps (0 if none)
  function automatic int settled_code();
    int c;
    c = 0;
    for (int i = 0; i < 64; i++) if (!cmp_at(6'(i))) c = i;
    return c;
  endfunction

  // ---- expect the outputs by cycle (0: the bias-start cycle) and tick -----------------------------
  function automatic bit is_rstc(input int n);
    for (int i = 0; i < n_rstc; i++) if (rstc[i] == n) return 1'b1;
    return 1'b0;
  endfunction

  function automatic kind_e kind_of(input int n);
    if (n < 0) return K_OFF;
    if (n == 0) return K_START;
    if (n == 1) return K_RESET;
    if (cal_en && n <= LAST_SEARCH) begin
      case ((n - 2) % 32)
        0: return K_RESET;
        1: return K_STORE;
        31: return K_DECIDE;
        default: return K_INTEG;
      endcase
    end
    if (cal_en && n == LAST_SEARCH + 1) return K_RESET;   // final reset, normal mode
    if (is_rstc(n)) return K_RESET;
    return K_NORM;
  endfunction

  // tell calibration mode: the biased reset before the search and the search cycles
  function automatic bit calm_of(input int n);
    return cal_en && n >= 1 && n <= LAST_SEARCH;
  endfunction

  function automatic logic [N_OUT-1:0] expected(input int n, input int k);
    logic [N_OUT-1:0] want;
    int row, m;
    row = (int'(kind_of(n)) * 2 + int'(calm_of(n))) * N_OUT;
    for (int i = 0; i < N_OUT; i++) if (from_table[i]) want[N_OUT-1-i] = win[row + i][k];
    // count the decisions made: decision m at the edge into tick 6 of cycle 33 + 32 m
    m = 0;
    if (cal_en && n >= 0) for (int i = 0; i < 6; i++) if (n > 33 + 32 * i || (n == 33 + 32 * i && k >= 6)) m++;
    want[7:2] = codes[m];
    want[1] = cal_en && n >= CAL_END;
    return want;
  endfunction

  // ---- compare every output in the middle of every tick --------------------------------------------
  int checks = 0, failures = 0, unknown = 0, done_cycle = -1, shown = 0;
  logic [N_OUT-1:0] last_bad = '0, last_level = '0;

  task automatic compare(input logic [N_OUT-1:0] want, input string where);
    logic [N_OUT-1:0] got, bad;
    got = outs();
    for (int i = 0; i < N_OUT; i++) bad[i] = (got[i] !== want[i]);
    checks++;
    for (int i = 0; i < N_OUT; i++) begin
      if (got[N_OUT-1-i] !== 1'b0 && got[N_OUT-1-i] !== 1'b1) begin
        unknown++;
        if (unknown <= 10) $display("UNKNOWN %s is %b at %s", name_of(i), got[N_OUT-1-i], where);
      end
    end
    // require vout to be a settled value whenever vout_valid is high
    if (vout_valid === 1'b1 && vout != vout) begin
      unknown++;
      $display("UNKNOWN vout is not a number while vout_valid is high, at %s", where);
    end
    // show a failure where it starts or changes, not in every tick it lasts
    if (bad != 0 || (vout_valid === 1'b1 && vout != vout)) begin
      failures++;
      if (shown < 20 && (bad !== last_bad || (got & bad) !== last_level))
        for (int i = 0; i < N_OUT; i++)
          if (bad[N_OUT-1-i]) begin
            shown++;
            $display("FAIL %s is %b, expected %b, at %s", name_of(i), got[N_OUT-1-i], want[N_OUT-1-i], where);
          end
    end
    last_bad = bad;
    last_level = got & bad;
  endtask

  // find the position in the sequence: clock edges since rst_n rose; cycle 0 starts at the third
  int e = 0;
  always @(posedge clk) if (rst_n === 1'b1) e = e + 1;

  int n_now = -1, k_now = -1;
  always @(negedge clk) begin
    if (rst_n !== 1'b1 || e < 3) begin
      n_now = -1;
      k_now = -1;
      compare(expected(-1, 0), $sformatf("reset, %0t", $time));
    end else begin
      n_now = (e - 3) / TICKS;
      k_now = (e - 3) % TICKS;
      compare(expected(n_now, k_now), $sformatf("cycle %0d tick %0d", n_now, k_now));
      if (done === 1'b1 && done_cycle < 0) done_cycle = n_now;
    end
  end

  // ---- run the reset test or a case --------------------------------------------------------------
  // wait for the middle of tick k of cycle n
  task automatic at_tick(input int n, input int k);
    while (!(n_now == n && k_now == k)) @(negedge clk);
    #1;
  endtask

  task automatic release_reset();
    #100;                             // away from the clock edges
    e = 0;
    rst_n = 1'b1;
  endtask

  task automatic finish();
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown);
    $display("final_code = %0d", trim);
    $display("done_cycle = %0d", done_cycle);
    $display("END");
    $finish;
  endtask

  // check the end of the case: the code where the search must end, done and its cycle
  task automatic check_final();
    int want;
    want = cal_en ? settled_code() : 32;
    checks++;
    if (trim !== 6'(want) || done !== cal_en) begin
      failures++;
      $display("FAIL final code %0d, done %b; expected code %0d, done %b", trim, done, want, cal_en);
    end
    checks++;
    if (done_cycle != (cal_en ? CAL_END : -1)) begin
      failures++;
      $display("FAIL done rose in cycle %0d, expected %0d", done_cycle, cal_en ? CAL_END : -1);
    end
  endtask

  // ask for a biased reset: clr high for one clock from the middle of tick k of cycle n
  task automatic request(input int n, input int k);
    at_tick(n, k);
    clr = 1'b1;
    @(negedge clk) clr = 1'b0;
  endtask

  initial begin
    read_table();
    for (int m = 0; m < 7; m++) codes[m] = 6'd32;

    // test the reset: outputs defined from time 0, through reset and 20 cycles after release,
    // after each clock edge as well as in the middle of each tick
    if ($test$plusargs("reset")) begin
      #1 compare(expected(-1, 0), "time 1 ns, before any clock edge");
      repeat (5) @(negedge clk);
      release_reset();
      while (n_now < 20) @(posedge clk) begin
        #1 compare(outs(), "after the edge");
      end
      finish();
    end

    // run a case: calibration (or not) with its requests or restart, then the final check
    else begin
      read_case();
      repeat (3) @(negedge clk);
      set_model(vos_uv);
      release_reset();
      if (restart_n >= 0) begin
        at_tick(restart_n, restart_k);
        #100 rst_n = 1'b0;
        #1 compare(expected(-1, 0), "1 ns after rst_n fell");
        set_model(vos2_uv);
        repeat (3) @(negedge clk);
        done_cycle = -1;
        release_reset();
      end
      for (int i = 0; i < n_clr; i++) request(clr_n[i], clr_k[i]);
      at_tick(end_cycle, 0);
      check_final();
      finish();
    end
  end

  // stop a case that hangs
  initial begin
    #30ms;
    $display("FAIL time-out");
    failures++;
    finish();
  end
endmodule
