`timescale 1ns / 1ps
// ullint model runs for the model's benches
module model_run;
  localparam real TCLK = 500.0;   // ns, 2 MHz

  real vin = 0.81, vcm = 0.8, vout;
  logic clk = 1'b0, rst_n = 1'b0, cal_en = 1'b0, clr = 1'b0;
  logic done, vout_valid;
  logic [5:0] trim;

  ullint_model dut (.*);

  always #(TCLK / 2) clk = !clk;

  string params;
  bit ramp_mode = 1'b0;
  int n_out = 0, n_max, vdc_uv, k;
  real plant, lo_mv, hi_mv, step_mv, worst, off;

  // print the settled output of every transfer: vout 5 ns before S3 opens
  always @(negedge dut.p2) if (ramp_mode) begin
    n_out = n_out + 1;
    $display("vout_%0d = %.9f", n_out, vout);
  end

  // run one calibration from reset; return the final code
  task automatic calibrate(output int cycles);
    realtime t0;
    rst_n = 1'b0;
    cal_en = 1'b1;
    #(3 * TCLK);
    @(negedge clk) rst_n = 1'b1;
    t0 = $realtime;
    fork
      begin
        wait (done === 1'b1);
      end
      begin
        #(300 * 40 * TCLK);
        $fatal(1, "model_run: calibration did not end in 300 cycles");
      end
    join_any
    disable fork;
    cycles = int'(($realtime - t0) / (40 * TCLK));
  endtask

  initial begin
    int cycles;
    // read the parameters
    if (!$value$plusargs("params=%s", params)) $fatal(1, "model_run: +params=FILE is missing");
    dut.load(params);
    // run the ramp (+ramp): normal mode, vin = vcm + vdc, n_max transfers
    if ($test$plusargs("ramp")) begin
        if (!$value$plusargs("vdc_uv=%d", vdc_uv)) $fatal(1, "model_run: +vdc_uv=N is missing");
        if (!$value$plusargs("transfers=%d", n_max)) $fatal(1, "model_run: +transfers=N is missing");
        vin = vcm + vdc_uv * 1e-6;
        ramp_mode = 1'b1;
        #(2.75 * TCLK) rst_n = 1'b1;
        wait (n_out == n_max);
        #(TCLK);
    end
    // run the search from reset (+cal), input shorted inside
    else if ($test$plusargs("cal")) begin
        calibrate(cycles);
        $display("cal_cycles = %0d", cycles);
        $display("trim_code = %0d", trim);
        $display("offset_cal_mv = %.6f", 1e3 * dut.offset_at(trim));
    end
    // run the search over planted offsets lo..hi mV (+span), the sample's code levels kept
    else if ($test$plusargs("span")) begin
        if (!$value$plusargs("lo_mv=%f", lo_mv) || !$value$plusargs("hi_mv=%f", hi_mv) ||
            !$value$plusargs("step_mv=%f", step_mv))
          $fatal(1, "model_run: +lo_mv, +hi_mv and +step_mv are needed");
        worst = 0.0;
        for (plant = lo_mv; plant <= hi_mv + 1e-9; plant = plant + step_mv) begin
          // move the offset so that at the DAC's zero level it is the planted one
          off = plant * 1e-3 - (dut.offset_at(31) + dut.offset_at(32)) / 2.0;
          dut.d0 = dut.d0 + dut.g * off;
          dut.vrst = dut.vrst + off;
          calibrate(cycles);
          $display("span: planted %.3f mV, code %0d, offset after calibration %.6f mV", plant, trim,
                   1e3 * dut.offset_at(trim));
          if ($abs(dut.offset_at(trim)) > worst) worst = $abs(dut.offset_at(trim));
        end
        $display("offset_span_mv = %.6f", 1e3 * worst);
    end
    else $fatal(1, "model_run: one of +ramp, +cal, +span is needed");
    $display("END");
    $finish;
  end
endmodule
