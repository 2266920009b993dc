`timescale 1ns / 1ps
// ullint real-number model
module ullint_model (
    input  real        vin,
    input  real        vcm,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic       clr,
    output real        vout,
    output logic       done,
    output logic [5:0] trim,
    output logic       vout_valid
);

  // ---- hold the parameters of one corner and die (defaults: the nominal design; load() sets them) ---
  real g = 0.25;          // charge gain per transfer, Cs/Ci
  real d0 = 0.0;          // vout step per transfer at code_ref, input shorted, vout at vcm (V)
  real d1 = 0.0;          // vout step per transfer per volt of vout - vcm (finite gain, leakage)
  int  code_ref = 32;     // trim code at which d0 and vrst were fitted
  real vrst = 0.0;        // vout - vcm during a reset at code_ref (unity feedback: the offset)
  real lev[0:63];         // input-referred offset at each trim code, unity feedback (V)
  real vos_cmp = 0.0;     // comparator: cmp = 1 when vsamp - vhold exceeds this (V)
  real t_cmp = 3.0;       // comparator decision time (ns)
  real vlo = 0.3;         // output limits, a cascode's two saturation voltages from each rail (V)
  real vhi = 1.5;

  initial for (int c = 0; c < 64; c++) lev[c] = (real'(c) - 31.5) * 0.5e-3;

  // ---- instantiate the controller, as built -----------------------------------------------------
  logic cmp = 1'b0;
  logic p1, p1_in, p2, p2_cm, rst_int, hold, samp, bp_en, bn_en, strobe;
  ullint_ctrl u_ctrl (.*);

  // ---- apply the integrator law -----------------------------------------------------------------
  //   vout[n+1] = vout[n] + g (vin - vcm) + d0(code) + d1 (vout[n] - vcm)
  //   d0(code)  = d0 + g (lev[code] - lev[code_ref])       offset moved by the trim level
  real vo = 0.8;          // the integrator's output, held between transfers
  real qs = 0.0;          // what Cs sampled: vin - vcm, or 0 with its left plate on vcm
  real vhold = 0.0, vsamp = 0.0;

  function automatic real clip(input real v);
    return (v < vlo) ? vlo : (v > vhi) ? vhi : v;
  endfunction

  function automatic real d0_at(input logic [5:0] c);
    return d0 + g * (lev[c] - lev[code_ref]);
  endfunction

  // sample the input when S4 opens
  always @(negedge p1) qs = p1_in ? (vin - vcm) : 0.0;

  // transfer Cs's charge when S3 closes (the loop settles within the transfer)
  always @(posedge p2) vo = clip(vo + g * qs + d0_at(trim) + d1 * (vo - vcm));

  // reset vout: unity feedback puts it at vcm plus the offset at the present code
  always @(posedge rst_int) vo = clip(vcm + vrst + (lev[trim] - lev[code_ref]));
  always @(negedge rst_n) vo = vcm;

  // store the start level and the sample when S5 and S6 open
  always @(negedge hold) vhold = vo;
  always @(negedge samp) vsamp = vo;

  // decide at the strobe, after the decision time
  always @(posedge strobe) cmp <= #(t_cmp) (vsamp - vhold > vos_cmp);

  // drive vout only while it is valid; outside that window it is not a settled output
  assign vout = vout_valid ? vo : 0.0 / 0.0;

  // ---- refer the offset at a code to the input: d0(code) / g ------------------------------------
  function automatic real offset_at(input logic [5:0] c);
    return d0_at(c) / g;
  endfunction

  // ---- read the parameters from a file: one "name value" a line, lev_NN for the code levels -----
  task automatic load(input string path);
    int fd, n, c;
    string name, line, digits;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "ullint_model: cannot open %s", path);
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      n = $sscanf(line, "%s %f", name, value);
      if (n != 2) $fatal(1, "ullint_model: %s: unreadable line: %s", path, line);
      if (name == "g") g = value;
      else if (name == "d0") d0 = value;
      else if (name == "d1") d1 = value;
      else if (name == "code_ref") code_ref = int'(value);
      else if (name == "vrst") vrst = value;
      else if (name == "vos_cmp") vos_cmp = value;
      else if (name == "t_cmp") t_cmp = value;
      else if (name == "vlo") vlo = value;
      else if (name == "vhi") vhi = value;
      else if (name.len() == 6 && name.substr(0, 3) == "lev_") begin
        digits = name.substr(4, 5);
        c = digits.atoi();
        if (c < 0 || c > 63) $fatal(1, "ullint_model: %s: no code %s", path, name);
        lev[c] = value;
      end else $fatal(1, "ullint_model: %s: unknown parameter %s", path, name);
    end
    $fclose(fd);
    if (g <= 0.0) $fatal(1, "ullint_model: %s: g = %g is not a gain", path, g);
  endtask

endmodule
