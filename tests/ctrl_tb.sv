`timescale 1ns / 1ps
// ctrl_tb: self-checking Icarus bench of ullint_ctrl.
//
// A behavioural integrator and comparator close the calibration loop: each transfer (p2
// falling) moves vout by (Cs/Ci)(sampled input + Vos + trim level), trim level (code - 31.5) x
// 0.5 mV; hold and samp take vout when they open; the strobe's rising edge sets
// cmp = (vsamp > vhold) 40 ns later, held until the next strobe.
// The expected outputs come from the timing table written out per cycle number and tick, apart
// from the design: cycle 0 is the bias-start cycle and starts at the third clock edge after rst_n
// rises (two-stage synchronizer); every output is compared in the middle of every tick.
// The expected code comes from the search done on Vos alone, and the final code must be the
// largest code whose level leaves Vos + level <= 0 (0 and 63 beyond the range).
//
// Plusargs: +scenario=NAME (cal, restart, clr, clr_final, nocal, reset) and, for all but reset,
//           +vos_uv=N (offset in microvolts). A missing or unreadable plusarg is fatal.
// Prints:   checks = N, failures = N, unknown_outputs = N, final_code = N, done_cycle = N, END.
module ctrl_tb;
  localparam real TCLK = 500.0;       // ns, 2 MHz
  localparam real VCM = 0.8;
  localparam int NCAL_END = 195;      // first cycle with done high (194 + the final reset cycle)

  // ---- design under test ----------------------------------------------------------------------
  // rst_n starts low with no event at time 0 (as a simulator's inputs start in d_cosim): the
  // outputs must still be defined before the first clock edge
  logic clk = 1'b0, rst_n = 1'b0, cal_en = 1'b0, clr = 1'b0, cmp = 1'b0;
  logic p1, p1_in, p2, p2_cm, rst_int, hold, samp, bp_en, bn_en, strobe, done, vout_valid;
  logic [5:0] trim;

  ullint_ctrl dut (.*);

  always #(TCLK / 2) clk = !clk;

  // ---- scenario ---------------------------------------------------------------------------------
  string scenario;
  int vos_uv;
  real vos, vin;
  int rstc_a = -1, rstc_b = -1;       // cycles expected to be clr reset cycles

  // ---- behavioural integrator and comparator ------------------------------------------------
  real vout = VCM, vhold = 0.0, vsamp = 0.0, qs = 0.0;
  function automatic real level(input logic [5:0] c);
    return (real'(c) - 31.5) * 0.5e-3;
  endfunction
  always @(negedge p1) qs = p1_in ? (vin - VCM) : 0.0;   // what Cs sampled
  always @(negedge p2) vout = vout + 0.25 * (qs + vos + level(trim));
  always @(negedge rst_int) vout = VCM + vos + level(trim);
  always @(negedge hold) vhold = vout;
  always @(negedge samp) vsamp = vout;
  always @(posedge strobe) begin
    #40;
    cmp = (vsamp > vhold);
  end

  // ---- position in the timing table -----------------------------------------------------------
  int e = 0;                          // clock edges since rst_n rose
  always @(posedge clk) if (rst_n === 1'b1) e = e + 1;

  // the search on Vos alone: code after the first `m` decisions
  function automatic logic [5:0] ref_code(input int m);
    logic [5:0] c = 6'd32;
    for (int b = 5; b >= 0 && (5 - b) < m; b--) begin
      if (vos + level(c) > 0.0) c[b] = 1'b0;
      if (b > 0) c[b-1] = 1'b1;
    end
    return c;
  endfunction

  typedef enum {K_START, K_RESET, K_STORE, K_INTEG, K_DECIDE, K_NORM} kind_e;

  function automatic kind_e kind_of(input int n);
    if (n == 0) return K_START;
    if (n == 1) return K_RESET;
    if (cal_en && n <= 193) begin
      case ((n - 2) % 32)
        0: return K_RESET;
        1: return K_STORE;
        31: return K_DECIDE;
        default: return K_INTEG;
      endcase
    end
    if (cal_en && n == 194) return K_RESET;     // final reset, normal mode
    if (n == rstc_a || n == rstc_b) return K_RESET;
    return K_NORM;
  endfunction

  // calibration mode: p2_cm held on, p1_in off (start cycle, then the biased reset and the
  // search cycles when cal_en = 1)
  function automatic bit calm_of(input int n);
    return (n == 0) || (cal_en && n >= 1 && n <= 193);
  endfunction

  // expected {p1, p1_in, p2, p2_cm, rst_int, hold, samp, bp_en, bn_en, strobe, trim, done, valid}
  function automatic logic [17:0] expected(input int n, input int k);
    bit calm = calm_of(n);
    kind_e kd = kind_of(n);
    bit st = (kd == K_START);
    logic x_p1 = st ? 1'b1 : (k >= 6 && k <= 37);
    logic x_p1_in = (st || calm) ? 1'b0 : (k >= 6 && k <= 38);
    logic x_p2 = (kd == K_NORM || kd == K_INTEG || kd == K_DECIDE) && k >= 1 && k <= 3;
    logic x_p2_cm = (st || calm) ? 1'b1 : (k >= 1 && k <= 4);
    logic x_rst = st ? 1'b1 : (kd == K_RESET && k >= 1 && k <= 4);
    logic x_hold = (kd == K_STORE) && k >= 1 && k <= 2;
    logic x_samp = (kd == K_DECIDE) && k >= 1 && k <= 2;
    logic x_bias = (k <= 4);
    logic x_strobe = (kd == K_DECIDE) && k == 4;
    logic x_valid = !st && k >= 2 && k <= 4;
    logic x_done = cal_en && n >= NCAL_END;
    int m = 0;                        // decisions made: edge into tick 6 of cycles 33 + 32 i
    logic [5:0] x_trim;
    if (cal_en) for (int i = 0; i < 6; i++) if (n > 33 + 32 * i || (n == 33 + 32 * i && k >= 6)) m++;
    x_trim = ref_code(m);
    return {x_p1, x_p1_in, x_p2, x_p2_cm, x_rst, x_hold, x_samp, x_bias, x_bias, x_strobe,
            x_trim, x_done, x_valid};
  endfunction

  localparam logic [17:0] RESET_OUT = {1'b1, 1'b0, 1'b0, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0,
                                       6'd32, 1'b0, 1'b0};
  function automatic string name_of(input int i);   // bit 17 - i of the output vector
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

  function automatic logic [17:0] outs();
    return {p1, p1_in, p2, p2_cm, rst_int, hold, samp, bp_en, bn_en, strobe, trim, done, vout_valid};
  endfunction

  int checks = 0, failures = 0, unknown = 0, done_cycle = -1;

  task automatic compare(input logic [17:0] want, input string where);
    logic [17:0] got = outs();
    checks++;
    for (int i = 0; i < 18; i++) begin
      if (got[17-i] !== 1'b0 && got[17-i] !== 1'b1) begin
        unknown++;
        if (unknown <= 10) $display("UNKNOWN %s = %b at %s", name_of(i), got[17-i], where);
      end
    end
    if (got !== want) begin
      failures++;
      if (failures <= 20)
        for (int i = 0; i < 18; i++)
          if (got[17-i] !== want[17-i])
            $display("FAIL %s = %b, expected %b, at %s", name_of(i), got[17-i], want[17-i], where);
    end
  endtask

  // compare in the middle of every tick
  int n_now = -1, k_now = -1;
  always @(negedge clk) begin
    if (rst_n !== 1'b1 || e < 3) begin
      n_now = -1;
      k_now = -1;
      compare(RESET_OUT, $sformatf("reset, %0t", $time));
    end else begin
      n_now = (e - 3) / 40;
      k_now = (e - 3) % 40;
      compare(expected(n_now, k_now), $sformatf("cycle %0d tick %0d", n_now, k_now));
      if (done === 1'b1 && done_cycle < 0) done_cycle = n_now;
    end
  end

  task automatic at_tick(input int n, input int k);   // returns in the middle of tick k of cycle n
    while (!(n_now == n && k_now == k)) @(negedge clk);
    #1;
  endtask

  task automatic release_reset();
    #100;                              // away from the clock edges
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

  // the code that the search must end at: the largest whose level leaves Vos + level <= 0
  function automatic int settled_code();
    int c = -1;
    for (int i = 0; i < 64; i++) if (vos + level(6'(i)) <= 0.0) c = i;
    return (c < 0) ? 0 : c;
  endfunction

  task automatic check_final();
    int want = settled_code();
    checks++;
    if (trim !== 6'(want) || done !== 1'b1) begin
      failures++;
      $display("FAIL final code %0d done %b, expected code %0d and done 1", trim, done, want);
    end
    checks++;
    if (done_cycle != NCAL_END) begin
      failures++;
      $display("FAIL done rose in cycle %0d, expected %0d", done_cycle, NCAL_END);
    end
  endtask

  initial begin
    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "missing +scenario=NAME");
    if (scenario != "reset") begin
      if (!$value$plusargs("vos_uv=%d", vos_uv) || $isunknown(vos_uv))
        $fatal(1, "missing or unreadable +vos_uv=N");
    end else vos_uv = 0;
    vos = vos_uv * 1e-6;
    vin = VCM + 0.03;                  // a large input: any leak of vin into the search shows

      // ---- reset test: outputs defined from the first instant rst_n is low ----------------------
      if (scenario == "reset") begin
        #1 compare(RESET_OUT, "time 1 ns, before any clock edge");
        repeat (5) @(negedge clk);
        release_reset();
        while (n_now < 20) @(posedge clk) begin
          #1 compare(outs(), "after the edge");   // counts unknowns on the other clock phase too
        end
        finish();
      end

      // ---- calibration with the behavioural loop ------------------------------------------------
      else if (scenario == "cal") begin
        cal_en = 1'b1;
        repeat (3) @(negedge clk);
        release_reset();
        at_tick(33, 7);                // first decision made at the edge into tick 6 of cycle 33
        checks++;
        if (trim !== ((vos + level(6'd32) > 0.0) ? 6'd16 : 6'd48)) begin
          failures++;
          $display("FAIL first decision: code %0d for Vos %0d uV", trim, vos_uv);
        end
        at_tick(200, 0);
        check_final();
        finish();
      end

      // ---- rst_n low in mid-calibration restarts everything -------------------------------------
      else if (scenario == "restart") begin
        cal_en = 1'b1;
        repeat (3) @(negedge clk);
        release_reset();
        at_tick(100, 17);
        #100 rst_n = 1'b0;
        #1 compare(RESET_OUT, "1 ns after rst_n fell in mid-calibration");
        repeat (3) @(negedge clk);
        done_cycle = -1;
        release_reset();
        at_tick(200, 0);
        check_final();
        finish();
      end

      // ---- clr: one biased reset cycle, trim and done kept ---------------------------------------
      else if (scenario == "clr") begin
        cal_en = 1'b1;
        repeat (3) @(negedge clk);
        release_reset();
        at_tick(1, 20);                // during the biased reset before the search: served by
        clr = 1'b1;                    // the search's first reset cycle
        @(negedge clk) clr = 1'b0;
        at_tick(50, 20);               // during the search: served by the search's next reset
        clr = 1'b1;
        @(negedge clk) clr = 1'b0;
        at_tick(197, 12);              // one clock wide, mid-cycle
        rstc_a = 198;
        clr = 1'b1;
        @(negedge clk) clr = 1'b0;
        at_tick(203, 39);              // seen at the edge that starts cycle 204
        rstc_b = 204;
        clr = 1'b1;
        @(negedge clk) clr = 1'b0;
        at_tick(206, 0);
        check_final();
        finish();
      end
      else if (scenario == "clr_final") begin
        cal_en = 1'b1;
        repeat (3) @(negedge clk);
        release_reset();
        at_tick(194, 20);              // during the final reset: one more reset cycle follows
        rstc_a = 195;
        clr = 1'b1;
        @(negedge clk) clr = 1'b0;
        at_tick(198, 0);
        check_final();
        finish();
      end
      else if (scenario == "nocal") begin
        cal_en = 1'b0;
        repeat (3) @(negedge clk);
        release_reset();
        at_tick(1, 10);                // during the biased reset: a reset cycle follows it
        rstc_a = 2;
        clr = 1'b1;
        @(negedge clk) clr = 1'b0;
        at_tick(5, 30);
        rstc_b = 6;
        clr = 1'b1;
        @(negedge clk) clr = 1'b0;
        at_tick(12, 0);
        checks++;
        if (trim !== 6'd32 || done !== 1'b0) begin
          failures++;
          $display("FAIL with cal_en = 0: code %0d done %b", trim, done);
        end
        finish();
      end

      else $fatal(1, "unknown scenario %s", scenario);
  end

  initial begin
    #30ms;
    $display("FAIL time-out");
    failures++;
    finish();
  end
endmodule
