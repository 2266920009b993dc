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

Figures from `make check` in a fresh clone by `.ci/run` with an empty HOME (2026-12-26, commit
0d688fc, 8 cores: 30 m 50 s wall, 214 minutes of CPU; again at commit f8ef30e, the same design, with
every figure the same, 30 m 57 s and 209 minutes beside `make demo`): `signoff run` on the seven configurations in
signoff/, each drawn leaf alone (ota_cfc, ddsb_bias, tgate, int_caps, trim_dac, sa_comp) and then the
whole channel (ullint). Verdicts: **SIGNOFF PASS** on all seven. Corners: tt 1.8 V 27 C; ss 1.62 V
-40 C; ff 1.98 V 105 C. View: **extracted** means every leaf (op-amp, switched bias, switch, capacitor
array, trim DAC, comparator with its hold capacitors) from its drawn layout (Magic, kit rules) and
the kit's inverters from the kit's own layouts, extracted; only the wiring between leaves is an
estimate (spice/); **model** the real-number model (model/ullint_model.sv) with parameters from
extracted transistor runs of the same corner and seed; **logic** the controller's RTL or routed
block. Whole-channel rows run the transistors with the controller's RTL in d_cosim (Icarus). The
datasheet (docs/datasheet.md) has the full table with each figure's bench.

| row | limit | tt / ss / ff | view |
|---|---|---|---|
| power (average, logic included, bench reference excluded) | <= 22 uW (stretch 12) | 7.51 uW at tt | extracted (the controller's kit cells unextracted) |
| ota_gain (DC gain over vout 0.5..1.1 V) | >= 60 dB | 73.3 / 72.0 / 70.4 dB | extracted |
| phase_margin (transfer loop, 2 pF) | >= 60 deg | 84.4 / 90.2 / 82.6 deg | extracted |
| settling (0.2 V to 0.1 % from bias on) | <= 1000 ns | 798 / 832 / 716 ns | extracted |
| droop (17.5 us off, 105 C) | <= 1 mV | 0.108 / 0.019 / 0.111 mV | extracted |
| cal_cycles (2 seeds a corner) | <= 220 | 195.07 | extracted, RTL in d_cosim |
| offset_cal (worst of 20 seeds) | <= 1.5 mV | 0.55 / 0.57 / 0.68 mV | model |
| offset_pretrim (reported, worst of 20 seeds) | <= 15.75 mV | 3.13 / 3.00 / 3.34 mV | model |
| comparator_offset (sigma, 30 seeds, decision path) | <= 2 mV | 0.93 / 0.96 / 1.00 mV | extracted |
| function_tt, function (gain ratio) | 0.98..1.02 | 0.99966 / 0.99964 / 0.99961 | extracted, RTL in d_cosim |
| model_match (10 mV, 64 cycles) | <= 2 % | 0.154 / 0.101 / 0.054 % | model and extracted |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | logic (RTL in the model) |
| flow_violations, flow_slack_slow, flow_slack_fast (5 % derate) | 0, >= 0 ns | 0, 0.262 ns, 0.104 ns | logic, routed with extracted parasitics |
| noise (stretch, an estimate from .noise and kT/C) | <= 120 uV | 124.4 uV: missed | extracted |

Each drawn leaf alone (its own configuration, one locked row on its extracted layout; DRC clean in the
kit's KLayout deck and Magic's full rules, LVS matched):

| leaf | row | limit | tt / ss / ff | area |
|---|---|---|---|---|
| ota_cfc | ota_gain | >= 60 dB | 73.4 / 72.1 / 70.4 dB | 2351 um2 |
| ddsb_bias | bias_restore | <= 1000 ns | 235 / 222 / 268 ns | 2586 um2 |
| tgate | tgate_ron | <= 20 kohm | 1.81 / 16.83 / 1.09 kohm | 65 um2 |
| int_caps | cap_ratio | <= 0.5 % | 0.016 / 0.014 / 0.018 % | 9516 um2 |
| trim_dac | dac_dnl (worst of 20 seeds) | <= 0.5 LSB | 0.37 / 0.42 / 0.33 LSB | 18626 um2 |
| sa_comp | sa_offset (sigma of 30 seeds) | <= 2 mV | 0.80 / 0.78 / 0.83 mV | 3846 um2 |

The project's own rows (signoff/ullint.toml), all met in that run: offset at the final code on
transistors 0.60 / 0.56 / 0.43 mV (cal_residual, worst of 2 seeds); the search over planted offsets of
-12..+12 mV on the model 0.49 / 0.42 / 0.50 mV (offset_cal_span); the trim DAC's DNL in the channel
0.41 / 0.48 / 0.36 LSB (20 seeds), 0.109 / 0.117 / 0.100 LSB on nominal devices, its step
0.571 / 0.495 / 0.685 mV at most, its reach 13.8 / 11.2 / 17.3 mV at least; droop at ff, 1.62 V
0.13 mV; tgate Ron 16.8 kohm at ss; comparator decision 3.6 / 5.2 / 2.8 ns;
the power run's sequence (p2 1.50 us, bias 2.50 us). Planted faults,
each caught: a trim DAC bit-4 wiring slip drawn alike in schematic and layout (offset_dc_dnl_nominal),
the trim DAC's two top bits crossed (offset_cal_span, the model's search), a layout slip in ota_cfc
(LVS), the search's comparator sense reversed (logic_bench).

The crossings (ss at 1.98 V; ff at 1.62 V; ss at 105 C; ff at 1.62 V and -40 C; ss with low and ff
with high resistance and capacitance) are run outside CI by `make crossings`, each block's shortest
bench and each drawn leaf's bench on the same extracted netlists: every row met at every crossing (the settling aim of 800 ns, not a row, missed at ff with high
resistance and capacitance, 819 ns, as at ss). The table is in
docs/notes.md. What is not met is listed in signoff/pending, which CI prints: the noise stretch row;
aims and budgets of the architecture (settling within 800 ns at ss; the trim DAC's held line; the
DAC's DNL budget at 3 sigma; the comparator's decision at a 0.5 V common mode); two review findings
(RV-5, RV-7); and the low-pass top ullint_lpf, not built yet.

![The channel at tt: offset search, then a 10 mV DC input integrated](docs/demo_tt.png)

The plot above is generated: `make demo` (meas/demo.py) draws it from the calibrate bench at tt,
every leaf extracted, nominal devices, the controller's RTL in d_cosim (2026-12-26, commit f8ef30e,
19 m 02 s wall beside a CI run): the next stage's samples of vout and the trim code; the search ends
at code 33 after 195.07 cycles, then the channel integrates 10 mV at 2.50 mV a sample (residual
offset 0.003 mV). `make demo` prints the controller's code as the simulation reaches it.
The datasheet's settling and gain curves at tt, ss and ff (`make plots`) and the run behind every
PNG in docs/ are listed in docs/plots.md.

Layouts (generated by layout/plot.py from the GDS that `make layout` draws, the controller's by
flow/layout_png.py from the GDS of `make flow`; leaves 2026-12-25 and -26):

| ota_cfc (39 x 60 um) | ddsb_bias (51 x 51 um) | sa_comp with its hold capacitors (50 x 77 um) |
|---|---|---|
| ![ota_cfc layout](docs/ota_cfc_layout.png) | ![ddsb_bias layout](docs/ddsb_bias_layout.png) | ![sa_comp layout](docs/sa_comp_layout.png) |

| trim_dac (169 x 110 um) | int_caps (98 x 97 um) | tgate (5 x 14 um) | ullint_ctrl routed (75 x 75 um) |
|---|---|---|---|
| ![trim_dac layout](docs/trim_dac_layout.png) | ![int_caps layout](docs/int_caps_layout.png) | ![tgate layout](docs/tgate_layout.png) | ![ullint_ctrl layout](docs/ctrl_layout.png) |

## Set-up and the two commands

The project runs on a machine with the chip tools on PATH (xschem, ngspice 45 with d_cosim,
Icarus Verilog, Yosys, Magic, Netgen, KLayout, OpenROAD with OpenSTA and OpenROAD-flow-scripts in
`$FLOW_HOME`, the sign-off command `signoff`) and the sky130A kit in
`$PDK_ROOT` (default /opt/pdk). `bash .ci/run` installs the rest (Debian and Python packages) and
then runs the tests; after that:

    make demo     # the channel at typical: calibrates, integrates a DC input, prints, writes build/demo/demo.png (about 20 minutes)
    make check    # the tests: build, pytest, signoff run on each configuration, then signoff/pending (about 31 minutes on 8 cores, 214 minutes of CPU)

`make build` makes the netlists from the xschem leaves, the controller's d_cosim and kit-cell builds,
the layouts of the six leaves (Magic scripts in layout/) and the benches' control sources
(build/benches/, from the timing table rtl/ctrl_timing.py); nothing generated is committed
but the plots, each of which names its generator. Longer runs outside CI: `make crossings` (each
block's shortest bench and each leaf's bench at the crossings, about 15 minutes on 6 cores) and `make power-ff` (the power
bench at the fast corner, about 9 minutes); `make plots` (the settle and gain benches at tt, ss and ff,
three at once, and the datasheet's curves drawn into docs/, about 2 minutes).

## Sign-off

The project needs the sign-off command `signoff` (`signoff help`). `make check` runs `signoff run`
on every configuration in signoff/: ota_cfc, ddsb_bias, tgate, int_caps, trim_dac and sa_comp (each
drawn leaf alone, kind analog) and then ullint (the whole channel, kind models), in that order; the
last line of each is its verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`, the one list of open items (rows not met yet,
aims of the architecture not met, and parts of the specification not built yet), which CI prints. The
limits are the specification's, in signoff/*.limits.toml (locked copies, unchanged); the other files
in signoff/ add the cells, their layouts, the benches, the project's own rows and the planted faults
(tests/faults/: a trim DAC wiring slip caught by offset_dc_dnl_nominal, the trim DAC's top two bits
crossed caught by offset_cal_span, a layout slip in ota_cfc caught by LVS, the offset search's
comparator sense reversed caught by logic_bench). Design runs (crossings' passives corners, device
probes, the trim levels of RV-7) live in benches/design.toml, which CI does not run.

## Files

| folder | holds |
|---|---|
| xschem/ | leaf cells, one a file: ota_cfc, ddsb_bias, trim_dac, tgate, sa_comp, int_caps (sizes explained beside the devices) |
| layout/ | Magic scripts that draw each leaf (ota_cfc, ddsb_bias, tgate, int_caps, trim_dac, sa_comp) with the kit's device procedures, most through the shared draw.tcl; the plot script |
| spice/ | upper levels: integrator, ullint_analog, ullint (with the controller through d_cosim), ctrl_cosim |
| rtl/ | ullint_ctrl (sequencer and offset search), its clock cells, its timing table (ctrl_timing.py), the synthesis script and the kit-cell netlist generator |
| benches/ | ngspice decks, one a bench; figure names are the locked limits'; controls.py (the control sources of settle, droop and bias_restore, from the timing table); crossings.sh; design.toml (design runs, never in CI) |
| meas/ | measurement code (Python) where a deck can't do it: power, offset_dc, dac_levels, noise, trim_levels, the demo plot, the datasheet's plots, the model's benches (model_match, cal_model, logic), the flow |
| model/ | the real-number model (ullint_model, with the controller inside), its runs, and the logic bench (logic_tb, run by meas/logic.py) |
| tests/ | pytest: measurement code, the logic bench and the controller (kit-cell netlist, builds); inputs in tests/cases/; planted faults in tests/faults/ |
| signoff/ | the configurations that CI runs (every one of them), the locked limits, the open items |
| docs/ | datasheet.md, model.md (the real-number model), design.md (what each source file does), benches.md (each bench: what it holds, how its figures are computed, its cost), notes.md (design failures, attempts, the crossings table, run times), review.md (review table), plots.md (each PNG's generator and run), the PNGs |
