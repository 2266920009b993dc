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

Figures from `make check` in a fresh clone by `.ci/run` (2026-12-25, commit 01be10e): `signoff run` on
signoff/ota_cfc.toml, signoff/ddsb_bias.toml and signoff/ullint.toml. Corners: tt 1.8 V 27 C; ss 1.62 V
-40 C; ff 1.98 V 105 C. View: **extracted** means the drawn cells' extracted netlists (Magic, kit
rules) stand in for their schematics. In signoff/ullint.toml the core (ota_cfc and ddsb_bias) is
extracted and the other cells (trim_dac, tgate, sa_comp, kit cells) are schematics; signoff labels such
a run "met on the schematic", since not every cell of the bench is drawn. Whole-channel rows run the
transistors with the controller's RTL in d_cosim (Icarus); the power row also runs the controller as
the kit's cells.

Verdicts of that run: ota_cfc **SIGNOFF PASS** (DRC clean, LVS match, ota_gain met extracted);
ddsb_bias **SIGNOFF PASS** (the same, bias_restore met extracted); ullint SIGNOFF OPEN: every failure
is an item of signoff/pending (rows on the model, the logic bench and the flow, which are not built
yet), so ullint is not signed off.

| row | limit | figure (tt / ss / ff) | view and run |
|---|---|---|---|
| power (average, bench reference excluded) | <= 22 uW | 7.55 uW at tt (analog 6.48, logic 1.07); 9.42 uW at ff | tt: bench `power` (ten samples with the controller in d_cosim; the controller's kit cells alone, sequence checked: p2 1.50 us, bias 2.50 us a sample, 0 wrong levels), core extracted; ff: `make power-ff` once outside CI, before ddsb_bias was drawn (ota_cfc extracted, ddsb_bias schematic) |
| ota_gain (DC gain over vout 0.5..1.1 V) | >= 60 dB | 73.3 / 72.1 / 70.3 dB | bench `gain`, core extracted |
| ota_gain, op-amp alone | >= 60 dB | 74.5 / 73.7 / 71.3 dB | ota_cfc.toml bench `ota_gain`, ota_cfc extracted, bias from a fixture of kit devices |
| bias_restore, bias generator alone | <= 1000 ns | 235 / 222 / 268 ns | ddsb_bias.toml bench `bias_restore`, ddsb_bias extracted |
| phase_margin (transfer loop, 2 pF) | >= 60 deg | 85.3 / 90.6 / 83.3 deg | bench `loop`, core extracted |
| settling (0.2 V to 0.1 % from bias on) | <= 1000 ns | 743 / 840 / 745 ns | bench `settle`, core extracted (restore of the rails about 300 ns) |
| droop (17.5 us off, 105 C) | <= 1 mV | 0.079 / 0.050 / 0.127 mV | bench `droop`, core extracted |
| cal_cycles (2 seeds a corner) | <= 220 | 195.07 at every sample | bench `calibrate`, core extracted, RTL in d_cosim |
| comparator_offset (sigma, 30 seeds) | <= 2 mV | 0.81 / 0.79 / 0.89 mV | bench `comp_offset`, schematic (sa_comp is not drawn) |
| function_tt, function (gain ratio) | 0.98..1.02 | 0.99975 / 0.99984 / 0.99981 | bench `function`, core extracted, RTL in d_cosim |
| offset_cal (model) | <= 1.5 mV | - | open: the model is not built |
| model_match | <= 2 % | - | open: the model is not built |
| logic_bench, logic_reset | 0 | 0 failures in 231139 checks, 0 unknown outputs | bench `logic` (meas/logic.py: the RTL inside the real-number model in Icarus, 30 cases and the reset test), `signoff sim --corner tt` once outside CI, 2026-12-25 |
| flow_violations, flow_slack_slow, flow_slack_fast | 0, >= 0 ns | - | open: the flow script is not built |
| power_stretch (stretch) | <= 12 uW | 7.55 uW | as power |
| noise (stretch, an estimate from .noise and kT/C) | <= 120 uV | 125.9 uV: missed | bench `noise`, core extracted |
| offset_pretrim (reported) | <= 15.75 mV | - | open: cal_model is not built |
| cal_residual (project's row: offset at the final code) | <= 1.5 mV | 0.42 / 0.40 / 0.61 mV (worst of 2 seeds) | bench `calibrate`, core extracted |
| droop_ff_1v62 (project's row: the crossing ff, 1.62 V, 105 C) | <= 1 mV | 0.32 mV | bench `droop`, core extracted |
| tgate_ron (project's row, at 0.8 V) | <= 20 kohm | 16.2 kohm at ss | bench `tgate_ron`, schematic |
| comparator_decision (project's row, 1 mV) | <= 100 ns | 2.6 / 3.8 / 2.0 ns | bench `comp_offset`, schematic |
| power_sequence_p2, power_sequence_bias (project's rows) | 1.45..1.55 us, 2.45..2.55 us | 1.50 us, 2.50 us at tt | bench `power`, the kit-cell controller |
| offset_dc_dnl (project's row, 20 seeds) | <= 0.5 LSB | worst 0.33 / 0.35 / 0.30 LSB | deck `offset_dc`, core extracted |
| offset_dc_dnl_nominal (project's row, systematic) | <= 0.2 LSB | 0.04 / 0.04 / 0.05 LSB | deck `offset_dc`, nominal devices, core extracted |
| offset_dc_reach (project's row, 20 seeds) | >= 0 mV | least 13.5 / 11.8 / 16.2 mV | deck `offset_dc`, core extracted |
| offset_dc_step (project's row, 20 seeds) | <= 0.7 mV | mean 0.52 / 0.47 / 0.60 mV, greatest 0.66 at ff | deck `offset_dc`, core extracted |

The crossings (ss at 1.98 V; ff at 1.62 V; ss at 105 C; ff at 1.62 V and -40 C; ss with low and ff
with high resistance and capacitance) were run once outside CI on the same netlists by `make
crossings`: every row met; the table is in docs/notes.md. What is not met yet is listed in
signoff/pending, which CI prints: besides the parts not built, the noise stretch row and four aims of
the architecture (op-amp on-current 23 uA against 18; settling within 800 ns at ss, 840 ns; the trim
DAC's held line; op-amp Gm and slew not measured since the op-amp was resized).

![The channel at tt: offset search, then a 10 mV DC input integrated](docs/demo_tt.png)

The plot above is generated: `make demo` (meas/demo.py) draws it from the calibrate bench at tt with
ota_cfc and ddsb_bias extracted and the other cells schematic, nominal devices, the controller's RTL
in d_cosim (2026-12-25): the next stage's samples of vout and the trim code; the search ends at code
31 after 195.07 cycles, then the channel integrates 10 mV at 2.38 mV a sample (residual offset
0.48 mV). The datasheet's settling and gain curves at tt, ss and ff (`make plots`) and the run behind
every PNG in docs/ are listed in docs/plots.md.

Layouts (generated by layout/plot.py from the GDS that `make layout` draws; 2026-12-25):

| ota_cfc (39 x 60 um, 2351 um2) | ddsb_bias (51 x 51 um, 2586 um2) |
|---|---|
| ![ota_cfc layout](docs/ota_cfc_layout.png) | ![ddsb_bias layout](docs/ddsb_bias_layout.png) |

## Set-up and the two commands

The project runs on a machine with the chip tools on PATH (xschem, ngspice 45 with d_cosim,
Icarus Verilog, Yosys, Magic, Netgen, KLayout, the sign-off command `signoff`) and the sky130A kit in
`$PDK_ROOT` (default /opt/pdk). `bash .ci/run` installs the rest (Debian and Python packages) and
then runs the tests; after that:

    make demo     # the channel at typical: calibrates, integrates a DC input, prints, writes build/demo/demo.png (about 12 minutes)
    make check    # the tests: build, pytest, signoff run on each configuration, then signoff/pending (about 18 minutes on 8 cores)

`make build` makes the netlists from the xschem leaves, the controller's d_cosim and kit-cell builds,
the layouts of ota_cfc and ddsb_bias (Magic scripts in layout/) and the benches' control sources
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
(tests/faults/: a trim DAC wiring slip caught by offset_dc_dnl_nominal, a layout slip in ota_cfc
caught by LVS, the offset search's comparator sense reversed, caught by logic_bench).

## Files

| folder | holds |
|---|---|
| xschem/ | leaf cells, one a file: ota_cfc, ddsb_bias, trim_dac, tgate, sa_comp (sizes explained beside the devices) |
| layout/ | Magic scripts that draw ota_cfc and ddsb_bias with the kit's device procedures; the plot script |
| spice/ | upper levels: integrator, ullint_analog, ullint (with the controller through d_cosim), ctrl_cosim |
| rtl/ | ullint_ctrl (sequencer and offset search), its clock cells, its timing table (ctrl_timing.py), the synthesis script and the kit-cell netlist generator |
| benches/ | ngspice decks, one a bench; figure names are the locked limits'; controls.py (the control sources of settle, droop and bias_restore, from the timing table); crossings.sh |
| meas/ | measurement code (Python) where a deck can't do it: power, offset_dc, noise, the demo plot, the datasheet's plots, the model's benches (model_match, cal_model, logic), the flow |
| model/ | the real-number model (ullint_model, with the controller inside), its runs, and the logic bench (logic_tb, run by meas/logic.py) |
| tests/ | pytest: measurement code, the logic bench and the controller (kit-cell netlist, builds); inputs in tests/cases/; planted faults in tests/faults/ |
| signoff/ | the configurations, the locked limits, the open items; design.toml (design runs only, never in CI) |
| docs/ | datasheet.md, model.md (the real-number model), design.md (what each source file does), benches.md (each bench: what it holds, how its figures are computed, its cost), notes.md (design failures, attempts, the crossings table, run times), review.md (review table), plots.md (each PNG's generator and run), the PNGs |
