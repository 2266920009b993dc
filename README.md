# ullint: duty-cycled switched-capacitor integrator on sky130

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

All figures below come from the runs of `signoff run signoff/ullint.toml` behind `make check`
(2026-12-25; the last in a fresh clone by `.ci/run`, which gave the same figures), on the
**schematic**: no block is drawn yet, so the rows that the
specification sets on extracted layout are held to the schematic for now and stay open for the
layout (signoff/pending). Whole-channel rows run the transistors with the controller's RTL in
d_cosim (Icarus); the power row runs the controller as the kit's cells. Corners: tt 1.8 V 27 C;
ss 1.62 V -40 C; ff 1.98 V 105 C. Verdict of that run: every failure is an item of signoff/pending
(SIGNOFF OPEN), so nothing is signed off yet.

| row | limit | worst figure | where | state |
|---|---|---|---|---|
| power (average, bench reference excluded) | <= 22 uW | 6.06 uW (analog 5.02, logic 1.04) | tt | met by the figure, but not valid yet: the bench's kit-cell controller left its sequence (row power_sequence_p2 open, docs/notes.md) |
| ota_gain (DC gain over vout 0.5..1.1 V) | >= 60 dB | 71.6 dB (71.6..75.7) | ff | met, schematic |
| phase_margin (transfer loop, 2 pF) | >= 60 deg | 85.8 deg (85.8..94.6) | ff | met, schematic |
| settling (0.2 V to 0.1% from bias on) | <= 1000 ns | 909 ns (855..909) | ss | met, schematic |
| cal_cycles (2 seeds a corner) | <= 220 | 195.07 | every sample | met, schematic with RTL |
| offset_cal (model) | <= 1.5 mV | - | - | open: the model is not built |
| droop (17.5 us off, 105 C) | <= 1 mV | 0.136 mV (0.075..0.136) | ff | met, schematic |
| comparator_offset (sigma, 30 seeds) | <= 2 mV | 0.89 mV (0.79..0.89) | ff | met, schematic |
| function_tt (gain ratio) | 0.98..1.02 | 0.99984 | tt | met, schematic with RTL |
| function (gain ratio) | 0.98..1.02 | 0.99984..0.99995 | tt, ss, ff | met, schematic with RTL |
| model_match | <= 2 % | - | - | open: the model is not built |
| logic_bench, logic_reset | 0 | - | - | open: the logic command bench is not built |
| flow_violations, flow_slack_slow, flow_slack_fast | 0, >= 0 ns | - | - | open: the flow script is not built |
| power_stretch (stretch) | <= 12 uW | 6.06 uW | tt | as power: not valid yet |
| noise (stretch, an estimate from .noise and kT/C) | <= 120 uV | 125.6 uV | tt | missed, schematic |
| offset_pretrim (reported) | <= 15.75 mV | - | - | open: cal_model is not built |
| cal_residual (project's row: offset at the final code) | <= 1.5 mV | 0.84 mV (0.29..0.84) | ff, seed 2 | met, schematic with RTL |
| tgate_ron (project's row, at 0.8 V) | <= 20 kohm | 16.2 kohm | ss | met, schematic |
| comparator_decision (project's row, 1 mV, 0.8 V common mode) | <= 100 ns | 3.8 ns | ss | met, schematic |
| power_sequence_p2 (project's row: p2 a sample in the power run) | 1.45..1.55 us | 0 | tt | missed: the kit cells at ngspice's default step control leave the sequence |
| power_sequence_bias (project's row: bias pulse a sample in the power run) | 2.45..2.55 us | 2.50 us | tt | met, schematic |

Other figures of the same run (schematic): trim codes 32..35 after calibration (calibrate, two seeds
at each corner); the channel's input-referred offset at mid code -0.13 / -0.11 / +0.34 mV at tt / ss /
ff with no mismatch (function, offset_in_mv). The controller as kit cells, checked against its timing
table at a tight step control (make rtl-gates-check, tt, 4 cycles), draws 1.03 uW. From design runs of single benches, not rows: op-amp
plus DAC on-current 17.7 uA (gain, tt); comparator decision 66 ns at 0.5 V common mode at ss, -40 C
(comp_offset with its common mode moved).

![The channel at tt: offset search, then a 10 mV DC input integrated](docs/demo_tt.png)

The plot above is generated: `make demo` (meas/demo.py) draws it from the calibrate bench at tt on
the schematic, nominal devices (2026-12-25): the next stage's samples of vout and the trim code;
the search ends at code 32 after 195 cycles, then the channel integrates 10 mV at 2.47 mV a sample.

## Set-up and the two commands

The project runs on a machine with the chip tools on PATH (xschem, ngspice 45 with d_cosim,
Icarus Verilog, Yosys, the sign-off command `signoff`) and the sky130A kit in `$PDK_ROOT`
(default /opt/pdk). `bash .ci/run` installs the rest (Debian and Python packages) and then runs
the tests; after that:

    make demo     # the channel at typical: calibrates, integrates a DC input, prints, writes build/demo/demo.png (about 12 minutes)
    make check    # the tests: build, pytest, signoff run on signoff/ullint.toml, then signoff/pending (about 11 minutes on 8 cores)

`make build` makes the netlists from the xschem leaves and the controller's d_cosim and kit-cell
builds; nothing generated is committed.

## Sign-off

The project needs the sign-off command `signoff` (`signoff help`). `make check` runs
`signoff run signoff/ullint.toml`, whose last line is the verdict: only **SIGNOFF PASS** is
signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the one list
of open items (rows not met yet, and parts of the specification not built yet), which CI prints.
The limits are the specification's, in `signoff/ullint.limits.toml` (a locked copy, unchanged);
`signoff/ullint.toml` adds the cells, the benches and the project's own rows.

## Files

| folder | holds |
|---|---|
| xschem/ | leaf cells, one a file: ota_cfc, ddsb_bias, trim_dac, tgate, sa_comp (sizes explained beside the devices) |
| spice/ | upper levels: integrator, ullint_analog, ullint (with the controller through d_cosim), ctrl_cosim |
| rtl/ | ullint_ctrl (sequencer and offset search), its clock cells, the synthesis script and the kit-cell netlist generator |
| benches/ | ngspice decks, one a bench; figure names are the locked limits' |
| meas/ | measurement code (Python) where a deck can't do it: the noise estimate |
| tests/ | pytest: measurement code and the controller (Icarus benches, reset test); inputs in tests/cases/ |
| signoff/ | the configuration, the locked limits, the open items |
| docs/ | notes.md (design failures, attempts, run times), review.md (review table) |
