# Design notes by file

What each source file does and why, moved out of the files' headers so that each begins with
its title. The datasheet (docs/datasheet.md) has the pins, the timing and the operation;
docs/benches.md has the benches, their figures and the measurement code.

## rtl/ullint_ctrl.sv

The sequencer and the offset search. Its timing (which output is high in which tick of each kind of
cycle) is written once, in rtl/ctrl_timing.py, against which the RTL is checked (the logic bench and
tests/test_ctrl.py); the datasheet (docs/datasheet.md) gives it to the user.

- Every switch and bias output comes from a flip-flop (then one gate that forces its reset value
  while rst_n is low) and changes only at the clock edge that starts its tick, so no decoding glitch
  reaches a switch. The outputs take their reset values straight from rst_n as well as from the
  registers' asynchronous reset, so they are defined from the first instant rst_n is low.
- hold and samp open at tick 3, a tick before p2: S3's injection at tick 4 must not reach vsamp,
  which vhold (stored with no transfer) never sees. Only decide cycles strobe the comparator: its
  kickback reaches vout through the open S5 and S6 and moved each normal transfer by -0.07 mV
  (docs/notes.md).
- The search: cmp is taken at the edge into tick 6 of the 30th integration of a bit; cmp = 1
  (vsamp > vhold: offset plus trim positive) clears the bit, cmp = 0 keeps it, and the next bit is
  set at the same edge. It starts from the reset code 32 (MSB set).
- Flip-flops: 9 on the free-running clock (synchronizer 2, tick 6, clr request 1); 14 on an event
  clock that runs only at the 9 edges a sample where an output can change (cycle state 3, done 1,
  switch outputs 10; bp_en and bn_en share one); 14 search registers (cycle 5, bit 3, code 6) on a
  clock that runs only at the 2 search edges of a calibration cycle and never after done. Both gated
  clocks come from kit clock-gate cells (ullint_clkgate), fed like every flip-flop on the
  free-running clock from one kit clock buffer (ullint_clkbuf). Each register's update condition is
  also written out in its process, so the function does not rest on the gating.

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
Cs and Ci are the leaf int_caps (xschem/int_caps.sch, drawn by layout/int_caps.tcl): cap_mim_m3_1
units of 1 pF (W = L = 22.2 um: (22.2 + 0.15)^2 x 2 fF/um2 = 1.0 pF), Cs one unit, Ci four, top plate
(c0) on the summing-node side (csr, sum), bottom plate (c1) on a driven node (csl, vout); its vss
takes the array's dummies and p-tap ring. The bottom plates' capacitance to substrate belongs to
int_caps: its extracted netlist has it (21 fF on csl, 82 fF on vout), its schematic does not.
The loads here (C*_w) are estimates of the wiring between the leaves only (5 fF a node, 8 fF on
sum, 3 fF on the T's middle node), to be replaced when the channel is drawn.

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
The integrator, the hold and sample switches S5 and S6 and the StrongARM comparator, which holds the
two 1 pF capacitors (S5 + 1 pF, S6 + 1 pF, identical so that injection and kickback are common mode at
the comparator, DR-2).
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

## rtl/ctrl_timing.py

ullint_ctrl timing table: the one written copy of rtl/ullint_ctrl.sv's timing; docs/notes.md
(Timing table) says what reads it.

## rtl/synth.tcl

Synthesis of ullint_ctrl to the kit's cells (sky130_fd_sc_hd, typical Liberty), for the
controller's kit-cell netlist (build/ctrl/ullint_ctrl_gates.spice, written from the JSON by
rtl/gates2spice.py). Run by rtl/rtl.mk: `yosys -c rtl/synth.tcl`, with

    CTRL_LIB  the Liberty file
    CTRL_SRC  the RTL files, space separated
    CTRL_OUT  the output folder

It writes ullint_ctrl_syn_stat.txt (cell count and area), ullint_ctrl_syn.json and
ullint_ctrl_syn.v into CTRL_OUT.

## rtl/gates2spice.py

Generates build/ctrl/ullint_ctrl_gates.spice: the controller as the kit's cells. Reads the Yosys
netlist of ullint_ctrl (write_json, mapped to sky130_fd_sc_hd by rtl/synth.tcl) and writes
`.subckt ullint_ctrl_gates` with one X line per kit cell, pins in the order of the kit's SPICE
subcircuits (VPWR and VPB on vdd, VGND and VNB on vss). The kit cells that it uses follow, copied
unchanged from the kit's SPICE file, so the netlist needs only the device models.

    usage: gates2spice.py NETLIST.json KIT_CELLS.spice OUT.spice

## rtl/gates_check.py

Check of the controller's kit-cell netlist in ngspice against its timing table (`make
rtl-gates-check`). Generates a deck in DIR/gates_check/ that runs ullint_ctrl_gates
(DIR/ullint_ctrl_gates.spice) with the kit's models (typical, 1.8 V, 27 C): clk and inputs through
1 kohm with 2 ns edges, a kit inverter (sky130_fd_sc_hd__inv_1, on its own supply) on every output
as the switch drivers load it, rst_n released, cal_en = 0, a clr request in cycle 2. Every output is
compared in the middle of every tick with the timing table (expected_outputs of
rtl/ctrl_timing.py); the run prints the mismatches, the run time per 20 us sample and the
controller's average supply current and power over a normal cycle. A run of the default 4 cycles
takes about 25 minutes on one core (about 6 minutes of analysis per 20 us sample, 1.5 minutes to
expand the netlist, 2.3 GB of memory).

    usage: gates_check.py [--dir build/ctrl] [--pdk-root $PDK_ROOT]

## benches/controls.py

Writes a bench's control sources from the controller's timing table (rtl/ctrl_timing.py) and the
deck's own `* cycles:` and `* controls:` lines (`make controls`: OUT is
build/benches/BENCH_controls.spice). What each bench does with them is in docs/benches.md.

    usage: controls.py DECK OUT

## layout/draw.tcl

Drawing procedures and the drawing itself, shared by the block scripts layout/ota_cfc.tcl,
layout/ddsb_bias.tcl, layout/tgate.tcl, layout/trim_dac.tcl and layout/sa_comp.tcl (hand-written). A block script sets its
tables (cell, outdir, devices, groups, trunks, railorder, and where it has them straps, pins, caps,
capplan, bare, grouporder) and then sources this file, which draws the block and writes
build/layout/CELL.gds; the block scripts' sections below say how a block is drawn. grouporder
({GROUP ORDER ...}) gives a group a rail order of its own in place of railorder; an island's fifth
field, flip, puts its first finger's drain before its source (a one-finger island drawn as the mirror
of its twin). Neither changes a block that does not use it. trimrails 1 (layout/trim_dac.tcl) draws
each rail only over its own net's strips and out to its trunk (vss rails full width). The kinds are
nfet, nfetlvt, pfet, pfetlvt and pfethvt; an island of more than one finger at L < 0.26 um (where the
kit alternates the gate contacts above and below the diffusion, under the strips' wires) is drawn
with every gate contact on top and the pads joined into one bar, so its gates must be one net (the
script stops otherwise); two strips of one net on one rail closer than 0.46 um get their via pads
joined.

## layout/ota_cfc.tcl

```
ota_cfc layout: the complementary folded-cascode op-amp drawn in Magic by script (hand-written).
Run by `make layout`:
  magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ota_cfc.tcl
writes build/layout/ota_cfc.gds (and the .mag cells beside it). LAYOUT_DRC=1 in the environment
also runs Magic's full DRC and prints its findings; LAYOUT_RAILS=1 lists every rail (to place trunks).

Every transistor is drawn by the kit's own device procedure (sky130::sky130_fd_pr__*_draw, one
diffusion an "island", no guard ring, gate contacts on top only), in a cell of its own, placed by its
origin. A group of rows sits in one guard ring (the kit's sky130::subconn_guard_draw, a p-tap ring,
for nfets; sky130::nwell_draw, an n-well with an n-tap ring, for pfets). Wires are straight boxes
and Magic's contact types:
  m1 vertical    each source/drain strip down to its net's rail, each gate contact up to its rail
  m2 horizontal  rails: a row's strip rails below it, its gate rails above it
  m3 vertical    trunks joining the rails of one net (a via2 wherever a trunk crosses a rail of its
                 own net); the supply trunks run over the rings' sides
  m4 horizontal  straps joining trunks of one net that lie in different columns
Port labels are on the m3 trunks of the top cell.

To follow a schematic change: edit the device table, the islands' finger patterns, the trunks and
straps. The script stops when a device's fingers in the patterns differ from its dnf, when a dummy
is not shorted, when two groups, two rails or two trunks of different nets come too near, or when a
trunk or strap finds nothing of its net.
```

## layout/ddsb_bias.tcl

```
ddsb_bias layout: the switched bias generator drawn in Magic by script (hand-written).
Run by `make layout`:
  magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ddsb_bias.tcl
writes build/layout/ddsb_bias.gds (and its .mag cells, ddsb_bias*, beside it). LAYOUT_DRC=1 in the
environment also runs Magic's full DRC and prints its findings (LAYOUT_DRCBOX=1 their boxes, in um);
LAYOUT_RAILS=1 lists every rail.

The same way of drawing as layout/ota_cfc.tcl: every transistor by the kit's own device procedure
(sky130::sky130_fd_pr__*_draw, one diffusion an "island", no guard ring, gate contacts on top
only), in a cell of its own, placed by its origin; a group of rows in one guard ring (a p-tap ring,
sky130::subconn_guard_draw, for nfets; an n-well with an n-tap ring, sky130::nwell_draw, for
pfets); straight wires of Magic's contact types:
  m1 vertical    each source/drain strip down to its net's rail, each gate contact up to its rail
  m2 horizontal  rails: a row's strip rails below it, its gate rails above it
  m3 vertical    trunks joining the rails of one net (a via2 wherever a trunk crosses a rail of its
                 own net); the supply trunks run over the rings' sides
  m4             stubs from a trunk onto a capacitor's top plate (below)
Added here: the two 1 pF MIM capacitors (the kit's sky130_fd_pr__cap_mim_m3_1_draw, w = l = 22.2,
one cell placed twice). The kit fills m3 (the bottom plate, 24.06 x 22.6 um) and m4 (the top plate,
and a strip on the right side where the bottom plate comes up through via3), so they sit below the
transistors, out of the trunks' way: a trunk of a capacitor's bottom net runs on into its m3; a
trunk of its top net stops 1.3 um short of it (capm.11: 1.34 um from the capm, which lies 0.2 um
inside the bottom plate, to other m3) and goes on as an m4 stub (via3) onto the top plate; no other
trunk comes within 1.2 um of a bottom plate.
Strips of a net that joins only two series devices on one diffusion (cpx, cmx, cnx) are left bare.
Ports are labelled on their m3 trunks in the top cell; bp_en_b, which no device takes, on a pin of
its own.

To follow a schematic change: edit the device table, the islands' finger patterns and the trunks
(no m4 straps here: where a net's trunks lie in two columns, a row's rail joins them). The script
stops when a device's fingers in the patterns differ from its dnf, when a dummy is not shorted, when
two groups, two rails or two trunks of different nets come too near, when a trunk comes too near a
capacitor of other nets, or when a trunk finds nothing of its net.
```

## layout/tgate.tcl

```
tgate layout: the transmission-gate switch drawn in Magic by script (hand-written), with
layout/draw.tcl, by `make layout`; writes build/layout/tgate.gds.

Two groups: the pfet M2 in an n-well ring (vdd), the nfet M1 below it in a p-tap ring (vss), each
beside a dummy island with every terminal on its ring's net (LVS drops it; its strips give the ring
net the rail that the supply trunk takes). M1's two 0.6 um fingers share their drain strip on b, the
held side. Rails and trunks put a and b apart (the supply rail between their rails, the gate trunks
between their trunks): what couples a to b goes round the open switch onto the held node.
```

## layout/trim_dac.tcl

```
trim_dac layout: the 6-bit current trim DAC drawn in Magic by script (hand-written), with
layout/draw.tcl (trimrails 1: a row's rails run only over their own net's strips and out to its
trunk, so the unit drains and the diode's drain carry no more rail than they need), by `make layout`;
writes build/layout/trim_dac.gds.

The 93 units (63 and the diode's 30, each one 0.5/20 finger, one device in the extracted netlist)
in 19 rows of a left pair, a centre single and a right pair, dummies at the rows' ends and a dummy
row above and below; the plan is a map of letters, point-symmetric about MU0, which the script
checks (every device's count and centroid) before it draws. The array is cut into three p-tap rings
(latch-up distance). The switches stand in a column beside it, one row a bit (MAk | MSk | MBk,
mirrored so that fold_a and fold_b take the outer strips), the feed MF below them in an n-well.
gline reaches the switch column only at MSG.

To follow a schematic change: edit the device table, the map and the trunks; the script stops when
a device's units in the map differ from its dnf or a centroid leaves the centre.
```

## layout/int_caps.tcl

```
int_caps layout: the integrator's capacitor array drawn in Magic by script (hand-written), run by
`make layout` as the other blocks; writes build/layout/int_caps.gds and its .mag cells (int_caps*).
LAYOUT_DRC=1 (and LAYOUT_DRCBOX=1) print Magic's full DRC.

A script of its own, not layout/draw.tcl (whose rows, rails and m3 trunks serve transistors: an m3
trunk can't reach the middle unit, m3 being the bottom plates' layer), with draw.tcl's conventions
and its five small procedures. Each capacitor size is drawn once by the kit's procedure
(sky130::sky130_fd_pr__cap_mim_m3_1_draw) and placed by its origin:
  5 x 5 plates: the middle 3 x 3 of 22.2 um units (Cs in the middle, the four Ci on the diagonals,
  dummies on the rest), round them edge dummies as long as a unit and 5 um across (5 x 5 at the
  corners); met3 plates 1.2 um apart across, 1.6 um apart down (room for the top plates' via4)
  met2 below   csl and vout: a via2 column in each unit's met3 margin right of its capm
  met3         bottom plates
  met4         top plates; a stub up from each used top plate to its via4; every dummy wholly
               covered (top plate on bottom plate: shorted, dropped by LVS), joined to a frame over
               the p-tap ring (vss)
  met5 above   csr and sum
The kit's p-tap guard ring round the array ties the substrate to vss; via stacks join it to the
frame. Ports: csr, vout leave at the top, sum, csl at the bottom, labelled at their ends on their
metal; vss on the frame.
To follow a schematic change: edit the plan (letters S, I, d) and the nets of each letter; the script
stops unless it places 1 Cs and 4 Ci.
```

## layout/sa_comp.tcl

```
sa_comp layout: the StrongARM comparator, its inverters and set-reset latch and its two 1 pF hold
capacitors drawn in Magic by script (hand-written), with layout/draw.tcl. Run by `make layout`;
writes build/layout/sa_comp.gds. LAYOUT_DRC=1 also runs Magic's full DRC, LAYOUT_RAILS=1 lists every
rail.

Mirror-symmetric about one vertical axis (x = 25.06 um, between the two capacitors): the A side
(inp, da, xa, s, qb) left of it, the B side right. From the top: the core's pfets (P) and nfets (NL),
each side's inverter and NOR gate in two small groups beside them (LPA/LNA, LPB/LNB, the B side's the
mirror image of the A side's), the input pair as a cross-quad in two rows of a ring each (NP1: M1 then
M2; NP2: M2 then M1), then C1 (inp) and C2 (inn) side by side, top plates on the inputs, bottom plates
on vss. Rail orders per group (grouporder) put each pair's rails among alike neighbours and exchange
the sides between P and NL and between NP1 and NP2; trunks of a pair sit at mirror positions; m4
straps carry xa and xb out to their columns and qb and cmp across the top. inp and inn run only
through the pair's rows to the capacitors, away from strobe, cmp and the latch's nets.

To follow a schematic change: edit the device table, the islands and the trunks; group positions,
trunk and strap coordinates are numbers (um) worked out from the printed rings so that every group is
centred on the axis. After a change compare each pair net's extracted capacitance with its mirror's
(build/extracted/sa_comp.spice from `signoff extract signoff/sa_comp.toml sa_comp`): the offset moves
about 1 mV per fF of imbalance on da/db and up to 8 mV per fF between xa/xb and strobe.
```

## layout/plot.py

Generates docs/CELL_layout.png (ota_cfc, ddsb_bias, sa_comp): a plot of a drawn block's layout
(build/layout/CELL.gds) in the kit's KLayout colours, with the implant and marker layers hidden. Run
by `make layout-png` with $PYTHON_EXE (the Python that has the klayout module). Usage: plot.py
LAYOUT.gds OUT.png.

## Makefile

    make build      netlists from the xschem leaves, the controller for d_cosim, the controller's
                    gates, the layouts, the benches' control sources
    make demo       the channel at typical: calibrates, integrates a DC input, prints results,
                    writes a PNG
    make check      the test command: build, pytest, signoff run on each configuration,
                    signoff/pending
    make crossings  each block's shortest bench at the supply, temperature and passives crossings
                    (outside CI)
    make power-ff   the power bench once at the fast corner (outside CI; the power rows are set at tt)
    make flow       the controller through the stock OpenROAD flow to a routed block, timed
                    (build/flow)
    make plots      the datasheet's settling and gain curves at tt, ss and ff (docs/plots.md)

## tests/

- test_controls.py: the timing table (rtl/ctrl_timing.py) and the benches' control sources drawn
  from it (benches/controls.py): known corners of short sequences, the hand-written sources they
  replace, an ngspice run of a generated file, and the failures on a wrong kind, control or deck.
- test_ctrl.py: the controller ullint_ctrl: the logic bench around the model (meas/logic.py,
  model/logic_tb.sv) on the synthesised kit-cell netlist, the builds of rtl/rtl.mk, the kit-cell
  SPICE netlist, and the d_cosim model in ngspice. The bench's runs on the RTL, its reader and the
  slips it catches are tested in tests/test_logic.py.
- test_logic.py: meas.logic and the bench around the model (model/logic_tb.sv): the reader on
  typed-in outputs, the generated timing table, the command on the RTL, and slips in copies of the
  RTL that it must catch.
- test_model.py: the real-number model (model/ullint_model.sv, model/model_run.sv) and the model's
  measurements (meas/model_match.py, meas/cal_model.py).
- test_demo.py: meas.demo: its reading of the calibrate bench's wave file.
- test_flow.py: meas.flow: its readers of the flow's route reports and of the timing runs, on
  typed-in excerpts.
- test_noise.py: meas.noise: the estimate's arithmetic and its reading of an ngspice log.
- test_offset_dc.py: meas.offset_dc: the DAC's figures from the 64 offsets, and its reading of the
  deck's log.
- test_plots.py: meas.plots: its reading of the settle and gain runs and the settling time it draws.
- test_power.py: meas.power: its averages, pulse widths and sequence check on signals with known
  answers, its reading of ngspice's waveform files, its decks, and its failures.
