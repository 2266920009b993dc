# Design notes by file

What each source file does and why, moved out of the files' headers so that each begins with
its title. The datasheet (docs/datasheet.md) has the pins, the timing and the operation.

## rtl/ullint_ctrl.sv

```
ullint_ctrl: sequencer and power-up offset search of the ullint switched-capacitor integrator.

One sample is 40 ticks of clk (2 MHz; a tick is one clock period, 500 ns). Every switch and
bias output comes from a flip-flop (then one gate that forces its reset value while rst_n is
low) and changes only at the clock edge that starts the tick named below, so no decoding
glitch reaches a switch.

  tick:     0         1               4              5                     6              38      39
  normal    bias on   p2, p2_cm on    p2 off         p2_cm off, bias off   p1, p1_in on   p1 off  p1_in off
                                                                           (trim changes)
  reset     as normal, with rst_int in ticks 1..4 in place of p2
  store     as normal, with hold in ticks 1..2 in place of p2
  integrate as normal; in the 30th of a bit also samp in ticks 1..2, and strobe at tick 4;
            hold and samp open at tick 3, a tick before p2: S3's injection at tick 4 must not
            reach vsamp, which vhold (stored with no transfer) never sees;
            no other cycle strobes: the comparator's kickback reaches vout through the
            open S5 and S6 and moved each normal transfer by -0.07 mV (docs/notes.md)
  vout_valid is high in ticks 2..4 of every cycle except the bias-start cycle.
  Calibration mode (search cycles, and the biased reset before them when cal_en = 1):
  p2_cm stays on and p1_in stays off, so Cs's left plate sits at vcm (input shorted inside).

Sequence after rst_n rises (two-stage synchronizer: cycle 0 starts at the third clock edge):
  cycle 0        bias-start: the reset state (rst_int, p2_cm, p1 closed) kept, bias in ticks 0..4
  cycle 1        biased reset
  cal_en = 1:    cycles 2..193, MSB first, 32 cycles a bit: reset, store, 30 integrations;
                 cmp is taken at the edge into tick 6 of the 30th integration:
                 cmp = 1 (vsamp > vhold: offset plus trim positive) clears the bit, cmp = 0 keeps
                 it, and the next bit is set at the same edge. The search starts from the reset
                 code 32 (MSB set). Beyond the trim range it ends at code 0 or 63.
                 cycle 194: one biased reset at the final code, in normal mode;
                 cycle 195: done rises, normal cycles follow.
  cal_en = 0:    normal cycles from cycle 2 at the reset code 32; done stays low.
  cal_en is read at the end of cycle 1 and must be held from then until done.
  clr (synchronous, any tick): the next cycle to start is a biased reset; trim and done are
  kept. A request made during the start or search cycles is served by their own next reset cycle.

While rst_n is low: bias off, rst_int, p2_cm and p1 closed (Ci and Cs hold no charge), every
other switch open, trim = 32, done low. The outputs take these values straight from rst_n as
well as from the registers' asynchronous reset, so they are defined from the first instant
rst_n is low, before any clock edge.

Flip-flops: 9 on the free-running clock (synchronizer 2, tick 6, clr request 1); 14 on an event
clock that runs only at the 9 edges a sample where an output can change (cycle state 3, done 1,
switch outputs 10; bp_en and bn_en share one); 14 search registers (cycle 5, bit 3, code 6) on a
clock that runs only at the 2 search edges of a calibration cycle and never after done.
Both gated clocks come from kit clock-gate cells (ullint_clkgate), fed like every flip-flop on
the free-running clock from one kit clock buffer (ullint_clkbuf). Each register's update
condition is also written out in its process, so the function does not rest on the gating.
```

## rtl/ullint_clkbuf.sv

ullint_clkbuf: the controller's clock root. The pin's clock reaches every flip-flop and clock
gate through this one kit clock buffer, so their clock pins see the buffer's sharp edges
whatever the edge at the pin (a slow pin edge into the flip-flops' own clock inverters lets a
toggling flip-flop race through). Synthesis (-D SYNTHESIS) maps it to sky130_fd_sc_hd__clkbuf_2
(9 flip-flops and 2 clock gates, about 25 fF); simulation passes the clock on.

## rtl/ullint_clkgate.sv

ullint_clkgate: integrated clock gate (latch on the low phase, then AND).
gclk pulses only for clock edges whose preceding low phase saw en high; en may change
anywhere in the high phase without a glitch on gclk.
Synthesis (-D SYNTHESIS) maps it to the kit's cell sky130_fd_sc_hd__dlclkp_1; simulation uses
the same function written out.

## rtl/ullint_ctrl_cosim.sv

```
ullint_ctrl_cosim: ullint_ctrl with one input vector and one output vector, the top module of
the Icarus build that ngspice's d_cosim runs (spice/ctrl_cosim.spice).
d_cosim hands over the vector's bits most significant first, in the order of the instance's
port list:
  din  = {clk, rst_n, cal_en, clr, cmp}
  dout = {p1, p1_in, p2, p2_cm, rst_int, hold, samp, bp_en, bn_en, strobe,
          trim[5], trim[4], trim[3], trim[2], trim[1], trim[0], done, vout_valid}
```

## spice/ctrl_cosim.spice

ullint_ctrl_cosim: the controller ullint_ctrl (rtl/ullint_ctrl.sv) for ngspice, run by Icarus
Verilog through d_cosim. Inputs cross at vdd/2 (adc_bridge); outputs are 0 / vdd with 2 ns edges
(dac_bridge), levels taken between each node and vss. Every output drives only logic inputs
(the kit inverters that drive the switches). The digital part draws no supply current: the power
bench runs the kit-cell netlist (ullint_ctrl_gates) for that.
Needs build/ctrl/ullint_ctrl.vvp (make rtl); $ROOT is the project's root.
Outputs t5..t0 are trim[5:0] (offset binary).

## spice/integrator.spice

integrator: stray-insensitive switched-capacitor integrator of ullint (upper level, hand-written SPICE).

vout[n+1] = vout[n] + (Cs/Ci) (vin - vcm + Vos), Cs = 1 pF, Ci = 4 pF (non-inverting).
p1:  S1 (p1_in) puts vin on Cs's left plate, S4 (p1) puts vcm on its right plate.
p2:  S2 (p2_cm) puts vcm on the left plate, S3 (p2) joins the right plate to the summing node.
rst_int closes the reset T-switch (sum to vout, unity feedback); while it is open the T's middle
node sits on vcm, so the leakage across the open T comes from a node at the summing node's level.
Every control arrives as one logic wire from the controller and is buffered here by two kit
inverters, which give both polarities with real edges; the trim bits likewise.
Capacitors are cap_mim_m3_1 units of 1 pF (W = L = 22.2 um: (22.2 + 0.15)^2 x 2 fF/um2 = 1.0 pF),
top plate (c0) on the summing-node side, bottom plate (c1) on a driven node.
Wire loads and the MIM bottom plates' capacitance to substrate are estimates (C*_w), to be
replaced by extraction.

## spice/ullint.spice

ullint: the whole channel, analog level plus the controller ullint_ctrl run through d_cosim
(Icarus). Upper level, hand-written SPICE.
The logic inputs (clk, rst_n, cal_en, clr) go straight to the controller, whose d_cosim input
bridges stand for its input cells; the benches drive them through 1 kohm with 2 ns edges. The
controller's own cells, clock input included, are simulated as transistors in the power bench
(ullint_ctrl_gates). An analog clock buffer here would cost about half of each period's
simulation time (docs/notes.md) and add nothing that the power bench does not show.

## spice/ullint_analog.spice

ullint_analog: the analog level of ullint (upper level, hand-written SPICE).
The integrator, the hold and sample paths (S5 + 1 pF, S6 + 1 pF, identical so that injection and
kickback are common mode at the comparator, DR-2) and the StrongARM comparator.
cmp = 1 means vsamp > vhold: the integrator ramp rose over the 30 transfers of a bit.

## rtl/rtl.mk

```
ullint_ctrl builds, included by the top Makefile. `make rtl` writes into $(CTRL_DIR):
  ullint_ctrl.vvp         Icarus build of ullint_ctrl_cosim, run by d_cosim (spice/ctrl_cosim.spice)
  ullint_ctrl_syn.json/.v Yosys netlist of ullint_ctrl in sky130_fd_sc_hd cells (typical Liberty)
  ullint_ctrl_syn_stat.txt  cell count and area
  ullint_ctrl_gates.spice `.subckt ullint_ctrl_gates`, the same netlist as kit cells for ngspice
`make rtl-gates-check` runs the kit-cell netlist in ngspice against the timing table and prints
its supply current (about 25 minutes on one core).
```
