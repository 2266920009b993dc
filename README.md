# ullint: duty-cycled switched-capacitor integrator on sky130

Datasheet: [docs/datasheet.md](docs/datasheet.md) (pins, conditions, timing, operation, results, curves).

ullint is a stray-insensitive switched-capacitor integrator IP for a loop-powered sensor transmitter
on SKY130: 50 kS/s from one 1.8 V supply (1.62 to 1.98 V, -40 to 105 C), at most 22 uW on average,
with double dynamic switching bias (the op-amp's P-side and N-side bias rails are pulled off between
charge transfers, so the amplifier draws current for 2.5 us of each 20 us sample) and a power-up
offset calibration: a 6-bit trim DAC on the op-amp's folding nodes, a StrongARM comparator and a
SystemVerilog successive-approximation search.

Integrator law (non-inverting): vout[n+1] = vout[n] + (Cs/Ci)(vin - vcm + Vos), Cs/Ci = 1 pF / 4 pF.

## Block diagram

```
          +------------------------- integrator -------------------------+
 vin ---->| S1 p1_in --+                                                  |
 vcm ---->| S2 p2_cm --+-- Cs 1 pF --+-- S3 p2 --> sum --(-) ota_cfc ----+--+--> vout (2 pF next stage)
          |            S4 p1 to vcm -+      Ci 4 pF and reset T-switch     |  |
          |                                 between sum and vout           |  +-- S5 hold --> vhold (1 pF MIM) --+
 iref --->| ddsb_bias --> vbn vbp vcn vcp --> ota_cfc, trim_dac           |  +-- S6 samp --> vsamp (1 pF MIM) --+
          | trim_dac  --> fold_a / fold_b (folding nodes of ota_cfc)      |        sa_comp (vsamp vs vhold) <--+--> cmp
          +---------------------------------------------------------------+
 clk, rst_n, cal_en, clr --> ullint_ctrl --> p1 p1_in p2 p2_cm rst_int hold samp bp_en bn_en strobe
                                             trim[5:0] done vout_valid
```

## Results

Figures from `make check` in a fresh clone by `.ci/run` with an empty HOME (2026-12-25, commit
ec6cb06, 8 cores: 20 m 19 s wall, 143 minutes of CPU; again at commit 8bc9a35 with every figure the
same, 19 m 50 s, 140 minutes): `signoff run` on signoff/ota_cfc.toml,
signoff/ddsb_bias.toml and signoff/ullint.toml. Verdicts: **SIGNOFF PASS** on all three. Corners: tt
1.8 V 27 C; ss 1.62 V -40 C; ff 1.98 V 105 C. View: **extracted** means ota_cfc and ddsb_bias from
their drawn layouts (Magic, kit rules) and the other cells (trim_dac, tgate, sa_comp, kit cells)
from their schematics, which signoff labels "met on the schematic", since only the op-amp and its
bias are drawn; **model** the real-number model (model/ullint_model.sv) with parameters from
transistor runs of the same corner and seed; **logic** the controller's RTL or routed block.
Whole-channel rows run the transistors with the controller's RTL in d_cosim (Icarus). The datasheet
(docs/datasheet.md) has the full table with each figure's bench.

| row | limit | tt / ss / ff | view |
|---|---|---|---|
| power (average, logic included, bench reference excluded) | <= 22 uW (stretch 12) | 7.48 uW at tt | extracted |
| ota_gain (DC gain over vout 0.5..1.1 V) | >= 60 dB | 73.3 / 72.1 / 70.3 dB | extracted |
| phase_margin (transfer loop, 2 pF) | >= 60 deg | 85.3 / 90.6 / 83.3 deg | extracted |
| settling (0.2 V to 0.1 % from bias on) | <= 1000 ns | 743 / 840 / 745 ns | extracted |
| droop (17.5 us off, 105 C) | <= 1 mV | 0.079 / 0.050 / 0.127 mV | extracted |
| cal_cycles (2 seeds a corner) | <= 220 | 195.07 | extracted, RTL in d_cosim |
| offset_cal (worst of 20 seeds) | <= 1.5 mV | 0.53 / 0.61 / 0.61 mV | model |
| offset_pretrim (reported, worst of 20 seeds) | <= 15.75 mV | 2.86 / 2.76 / 2.94 mV | model |
| comparator_offset (sigma, 30 seeds) | <= 2 mV | 0.81 / 0.79 / 0.89 mV | schematic |
| function_tt, function (gain ratio) | 0.98..1.02 | 0.99975 / 0.99984 / 0.99981 | extracted, RTL in d_cosim |
| model_match (10 mV, 64 cycles) | <= 2 % | 0.081 / 0.057 / 0.042 % | model and extracted |
| logic_bench, logic_reset | 0 | 0 failures (231139 checks), 0 unknown outputs | logic (RTL in the model) |
| flow_violations, flow_slack_slow, flow_slack_fast (5 % derate) | 0, >= 0 ns | 0, 0.262 ns, 0.104 ns | logic, routed with extracted parasitics |
| noise (stretch, an estimate from .noise and kT/C) | <= 120 uV | 125.9 uV: missed | extracted |
| ota_gain and bias_restore, each block alone (ota_cfc.toml, ddsb_bias.toml) | >= 60 dB, <= 1000 ns | 74.5 / 73.7 / 71.3 dB; 235 / 222 / 268 ns | extracted (drawn block alone) |

The project's own rows (signoff/ullint.toml), all met in that run: offset at the final code on
transistors 0.33 / 0.42 / 0.47 mV (cal_residual, worst of 2 seeds); the search over planted offsets of
-12..+12 mV on the model 0.52 / 0.47 / 0.58 mV (offset_cal_span); the trim DAC's DNL 0.33 / 0.35 /
0.30 LSB (20 seeds), 0.043 / 0.040 / 0.046 LSB on nominal devices, its step 0.57 / 0.52 / 0.66 mV at
most, its reach 13.5 / 11.8 / 16.2 mV at least; droop at ff, 1.62 V 0.32 mV; tgate Ron 16.2 kohm at
ss; comparator decision 2.6 / 3.8 / 2.0 ns; the power run's sequence (p2 1.50 us, bias 2.50 us).
Planted faults, each caught: a trim DAC bit-4 wiring slip (offset_dc_dnl_nominal), the trim DAC's
two top bits crossed (offset_cal_span, the model's search), a layout slip in ota_cfc (LVS), the
search's comparator sense reversed (logic_bench).

The crossings (ss at 1.98 V; ff at 1.62 V; ss at 105 C; ff at 1.62 V and -40 C; ss with low and ff
with high resistance and capacitance) were run once outside CI on the same netlists by `make
crossings`: every row met; the table is in docs/notes.md. What is not met is listed in
signoff/pending, which CI prints: the noise stretch row and four aims of the architecture (op-amp
on-current 23 uA against 18; settling within 800 ns at ss, 840 ns; the trim DAC's held line; op-amp
Gm 137.6 uS at tt against 140).

![The channel at tt: offset search, then a 10 mV DC input integrated](docs/demo_tt.png)

The plot above is generated: `make demo` (meas/demo.py) draws it from the calibrate bench at tt with
ota_cfc and ddsb_bias extracted and the other cells schematic, nominal devices, the controller's RTL
in d_cosim (2026-12-25): the next stage's samples of vout and the trim code; the search ends at code
31 after 195.07 cycles, then the channel integrates 10 mV at 2.38 mV a sample (residual offset
0.48 mV). The datasheet's settling and gain curves at tt, ss and ff (`make plots`) and the run behind
every PNG in docs/ are listed in docs/plots.md.

Layouts (generated by layout/plot.py from the GDS that `make layout` draws, the controller's by
flow/layout_png.py from the GDS of `make flow`; 2026-12-25):

| ota_cfc (39 x 60 um, 2351 um2) | ddsb_bias (51 x 51 um, 2586 um2) | ullint_ctrl routed (75 x 75 um, `make flow`) |
|---|---|---|
| ![ota_cfc layout](docs/ota_cfc_layout.png) | ![ddsb_bias layout](docs/ddsb_bias_layout.png) | ![ullint_ctrl layout](docs/ctrl_layout.png) |

sa_comp (50 x 77 um, 3846 um2; the comparator with its two 1 pF hold capacitors, mirror-symmetric,
input pair as a cross-quad; 2026-12-26). Alone on its extracted layout (`signoff run
signoff/sa_comp.toml`): SIGNOFF PASS, sa_offset sigma 0.80 / 0.78 / 0.83 mV at tt / ss / ff (30
samples, limit 2; 1.22 / 1.19 / 1.38 on its schematic); in the channel's decision path (comp_offset at
tt, 30 samples, sa_comp extracted) 0.92 mV and 3.6 ns, against 1.06 mV and 2.6 ns on the schematic the
same day (docs/notes.md, Layout of sa_comp). The channel's rows in the table above ran with sa_comp's
schematic.

![sa_comp layout](docs/sa_comp_layout.png)

## Set-up and the two commands

The project runs on a machine with the chip tools on PATH (xschem, ngspice 45 with d_cosim,
Icarus Verilog, Yosys, Magic, Netgen, KLayout, OpenROAD with OpenSTA and OpenROAD-flow-scripts in
`$FLOW_HOME`, the sign-off command `signoff`) and the sky130A kit in
`$PDK_ROOT` (default /opt/pdk). `bash .ci/run` installs the rest (Debian and Python packages) and
then runs the tests; after that:

    make demo     # the channel at typical: calibrates, integrates a DC input, prints, writes build/demo/demo.png (about 14 minutes)
    make check    # the tests: build, pytest, signoff run on each configuration, then signoff/pending (about 20 minutes on 8 cores)

`make build` makes the netlists from the xschem leaves, the controller's d_cosim and kit-cell builds,
the layouts of ota_cfc, ddsb_bias, tgate and sa_comp (Magic scripts in layout/) and the benches' control sources
(build/benches/, from the timing table rtl/ctrl_timing.py); nothing generated is committed
but the plots, each of which names its generator. Longer runs outside CI: `make crossings` (each
block's shortest bench at the crossings, about 20 minutes on 4 cores) and `make power-ff` (the power
bench at the fast corner, about 9 minutes); `make plots` (the settle and gain benches at tt, ss and ff,
three at once, and the datasheet's curves drawn into docs/, about 2 minutes).

## Sign-off

The project needs the sign-off command `signoff` (`signoff help`). `make check` runs `signoff run`
on signoff/ota_cfc.toml, signoff/ddsb_bias.toml and signoff/ullint.toml, in that order; the last line
of each is its verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything
that failed stands in `signoff/pending`, the one list of open items (rows not met yet, aims of the
architecture not met, and parts of the specification not built yet), which CI prints. The limits
are the specification's, in signoff/*.limits.toml (locked copies, unchanged); the other files in
signoff/ add the cells, their layouts, the benches, the project's own rows and the planted faults
(tests/faults/: a trim DAC wiring slip caught by offset_dc_dnl_nominal, the trim DAC's top two bits
crossed caught by offset_cal_span, a layout slip in ota_cfc caught by LVS, the offset search's
comparator sense reversed caught by logic_bench).

## Files

| folder | holds |
|---|---|
| xschem/ | leaf cells, one a file: ota_cfc, ddsb_bias, trim_dac, tgate, sa_comp (sizes explained beside the devices) |
| layout/ | Magic scripts that draw ota_cfc, ddsb_bias, tgate and sa_comp with the kit's device procedures; the plot script |
| spice/ | upper levels: integrator, ullint_analog, ullint (with the controller through d_cosim), ctrl_cosim |
| rtl/ | ullint_ctrl (sequencer and offset search), its clock cells, its timing table (ctrl_timing.py), the synthesis script and the kit-cell netlist generator |
| benches/ | ngspice decks, one a bench; figure names are the locked limits'; controls.py (the control sources of settle, droop and bias_restore, from the timing table); crossings.sh |
| meas/ | measurement code (Python) where a deck can't do it: power, offset_dc, noise, the demo plot, the datasheet's plots, the model's benches (model_match, cal_model, logic), the flow |
| model/ | the real-number model (ullint_model, with the controller inside), its runs, and the logic bench (logic_tb, run by meas/logic.py) |
| tests/ | pytest: measurement code, the logic bench and the controller (kit-cell netlist, builds); inputs in tests/cases/; planted faults in tests/faults/ |
| signoff/ | the configurations that CI runs (every one of them), the locked limits, the open items |
| docs/ | datasheet.md, model.md (the real-number model), design.md (what each source file does), benches.md (each bench: what it holds, how its figures are computed, its cost), notes.md (design failures, attempts, the crossings table, run times), review.md (review table), plots.md (each PNG's generator and run), the PNGs |
