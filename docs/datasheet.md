# ullint datasheet

Duty-cycled switched-capacitor integrator with power-up offset calibration, sky130, 50 kS/s from
1.8 V.

ullint integrates the difference between its input and a reference, one charge transfer per sample:

    vout[n+1] = vout[n] + (Cs/Ci) (vin - vcm + Vos),   Cs/Ci = 1 pF / 4 pF

It is built for a loop-powered sensor transmitter, where every microwatt counts: the op-amp's bias
rails are switched off between transfers (double dynamic switching bias), so the amplifier draws
current for 2.5 us of each 20 us sample. At power-up a successive-approximation search trims the
offset Vos with a 6-bit current DAC on the op-amp's folding nodes, judged by a StrongARM comparator.

## Features

Figures from the results table below (CI run of 0d688fc, every leaf extracted).


- 50 kS/s (2 MHz clock, 40 ticks a sample), one supply of 1.62 to 1.98 V, -40 to 105 C
- average power 7.5 uW at 1.8 V, 27 C, logic included (limit 22 uW)
- stray-insensitive integrator: 1 pF sampling and 4 pF integrating MIM capacitors, transmission-gate
  switches, a reset T-switch
- complementary folded-cascode op-amp, DC gain over a 0.5 to 1.1 V output with 2 pF load at least
  70.4 dB at the tt, ss and ff corners and at least 64.4 dB over the supply, temperature and
  passives crossings (least at ff, 1.62 V, 105 C; `make crossings` at 0d688fc, every leaf extracted,
  docs/notes.md, Crossings); limit 60 dB
- offset calibration at power-up in 195 cycles (3.9 ms): input-referred offset after trim at most
  0.68 mV over 20 mismatch seeds at each corner (the model; limit 1.5 mV); 0.5 mV trim steps,
  +-15.75 mV range at 27 C
- a valid flag for the next stage's sampling, a synchronous restart (`clr`) that keeps the trim

## Pins

| pin | direction | level | function |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | analog and logic supply |
| vss | supply | 0 V | ground |
| vin | analog in | 0 to vdd | input; vin - vcm is integrated (disconnected inside during calibration) |
| vcm | analog in | 0.8 V | reference and output's start level; drive from at most 1 kohm |
| iref | analog in | 1 uA into the pin | bias reference (its power is not counted in the power figure) |
| vout | analog out | 0.5 to 1.1 V linear | integrator output; drives up to 2 pF; valid only while vout_valid is high |
| clk | logic in | 2 MHz | sample clock; one sample is 40 clock periods (ticks) |
| rst_n | logic in | active low | asynchronous reset, synchronised release; while low the bias is off and both capacitors are discharged |
| cal_en | logic in | static | 1: run the offset search after each reset release; 0: start at the mid code 32 |
| clr | logic in | synchronous | ask for one biased reset cycle (vout back to vcm + Vos); trim and done are kept |
| done | logic out | | calibration finished (stays low when cal_en = 0) |
| trim[5:0] (t5..t0) | logic out | | trim code, offset binary: level (code - 31.5) x 0.5 mV at 27 C |
| vout_valid | logic out | | vout is driven and settled: the next stage may sample only while it is high |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 105 | C |
| clock | | 2 | | MHz |
| sample rate | | 50 | | kS/s |
| vcm | | 0.8 | | V |
| iref | | 1 | | uA |
| load on vout | | 2 | 2 | pF |

## Normal operation

After rst_n rises, the channel starts its bias (cycle 0), resets its integrating capacitor with the
bias on (cycle 1), then integrates one sample every 40 ticks. Each sample (20 us):

| tick | 0 | 1 | 2 | 4 | 5 | 6 | 38 | 39 |
|---|---|---|---|---|---|---|---|---|
| bias (bp_en, bn_en) | on | | | | off | | | |
| transfer (S2 p2_cm, S3 p2) | | close | | S3 opens | S2 opens | | | |
| sampling (S4 p1, S1 p1_in) | | | | | | close | S4 opens | S1 opens |
| vout_valid | | | high | high | low | | | |

- The op-amp is on in ticks 0 to 4 (2.5 us of 20 us); its bias rails are restored in tick 0.
- The input is sampled on Cs in ticks 6 to 38 (bottom-plate sampling: the right plate's switch S4
  opens a tick before the left plate's S1) and transferred into Ci in ticks 1 to 3.
- The output is driven and settled in ticks 2 to 4. **The next stage samples vout only while
  vout_valid is high** (it connects its own capacitor then and opens it when vout_valid falls).
  Outside that window the op-amp is off and vout drifts (tens of mV at 105 C); it returns within
  the next transfer.

## Calibration (cal_en = 1)

After the biased reset, the controller runs a 6-bit successive-approximation search, most
significant bit first, starting from code 32. For each bit (32 cycles): a biased reset, a store
cycle (vout onto vhold), 30 transfers with the input shorted inside (Cs's left plate held on vcm),
vout onto vsamp in the 30th, and the comparator's decision at its tick 4: cmp = 1 (vsamp > vhold: the
offset plus the trim level is positive) clears the bit. After 30 transfers vsamp - vhold is 7.5 times
the input-referred offset, so the comparator's own offset counts 7.5 times less. A final biased reset
at the chosen code follows, and done rises at cycle 195 (3.9 ms after release). Normal cycles
follow with the trim code kept. Beyond the trim range the search ends at code 0 or 63. cal_en is read
at the end of cycle 1 and must be held until done.

## Special cases

- **Restart (clr)**: a request in any tick makes the next cycle a biased reset (vout back to
  vcm + Vos); trim and done are kept. A request during the start or search cycles is served by
  their own next reset cycle.
- **Reset (rst_n low)**: the bias is off, the reset T-switch, S2 and S4 are closed (Ci and Cs hold no
  charge), every other switch is open, trim = 32, done low, from the first instant, before any clock
  edge. Release is synchronised (two clock edges); a calibration interrupted by reset starts again
  after release.
- **cal_en = 0**: normal cycles from cycle 2 at code 32; done stays low.

## Results

All figures from one run: `bash .ci/run` (`make check`) in a fresh clone of commit 0d688fc with an
empty HOME, 2026-12-26, on 8 cores (repeated at f8ef30e, the same design: every figure the same): `signoff run` on the seven configurations in signoff/ (each drawn
leaf alone, then the whole channel), each **SIGNOFF PASS**. Corners: tt 1.8 V, 27 C; ss 1.62 V, -40 C,
resistors and capacitors high; ff 1.98 V, 105 C, low. View: **extracted** means every leaf of the
channel (op-amp, switched bias, switch, capacitor array, trim DAC, comparator with its hold
capacitors) from its drawn layout (Magic, kit rules) and the kit's inverters from the kit's layouts,
extracted; the wiring between leaves is an estimate; **model** means the real-number model with
parameters from extracted transistor runs of the same corner and sample; **logic** means the
controller's RTL or routed netlist. Mismatch: fixed seeds 1..N, the same seeds in every bench.

| figure | condition | limit | tt | ss | ff | view, bench |
|---|---|---|---|---|---|---|
| average power, logic included, bench reference excluded | 50 kS/s, normal mode | <= 22 uW (stretch 12) | 7.51 uW | | | extracted (the controller's kit cells not extracted), `power` (analog level with the controller in d_cosim; the controller's kit cells alone, sequence checked) |
| op-amp DC gain, least over vout 0.5 to 1.1 V | 2 pF | >= 60 dB | 73.3 | 72.0 | 70.4 | extracted, `gain` |
| phase margin of the transfer loop | 2 pF | >= 60 deg | 84.4 | 90.2 | 82.6 | extracted, `loop` |
| settling of a 0.2 V step to 0.1 %, from bias on | | <= 1000 ns | 798 | 832 | 716 | extracted, `settle` |
| output droop after 17.5 us with the bias off | 105 C | <= 1 mV | 0.108 | 0.019 | 0.111 | extracted, `droop` (0.13 mV at ff, 1.62 V) |
| gain ratio (step over (Cs/Ci)(vin - vcm)) | +-50 mV DC, whole channel | 0.98 to 1.02 | 0.99966 | 0.99964 | 0.99961 | extracted, `function` (RTL in d_cosim) |
| calibration time from reset release | 2 seeds a corner | <= 220 cycles | 195.07 | 195.07 | 195.07 | extracted, `calibrate` (RTL in d_cosim) |
| offset after calibration, worst of 20 seeds | input-referred, absolute | <= 1.5 mV | 0.55 | 0.57 | 0.68 | model, `cal_model` |
| offset before trim, worst of 20 seeds | input-referred, absolute | reported (<= 15.75 mV) | 3.13 | 3.00 | 3.34 | model, `cal_model` |
| offset after calibration, planted offsets -12..+12 mV | nominal devices | <= 1.5 mV | 0.49 | 0.42 | 0.50 | model, `cal_model` |
| offset at the final code on transistors, worst of 2 seeds | ten normal cycles after done | <= 1.5 mV | 0.60 | 0.56 | 0.43 | extracted, `calibrate` |
| trim DAC mean step, worst of 20 seeds | input-referred | <= 0.7 mV | 0.571 | 0.495 | 0.685 | extracted, the offset_dc deck in `cal_model` |
| trim DAC DNL, worst of 20 seeds (nominal) | in the channel | <= 0.5 LSB (0.2) | 0.41 (0.109) | 0.48 (0.117) | 0.36 (0.100) | extracted, offset_dc deck |
| trim reach, least of 20 seeds | distance from zero offset to the range's nearer end | >= 0 mV | 13.81 | 11.21 | 17.33 | extracted, offset_dc deck in `cal_model` |
| comparator offset, sigma of 30 seeds | decision path | <= 2 mV | 0.93 | 0.96 | 1.00 | extracted, `comp_offset` |
| comparator decision time | 1 mV, at vcm | <= 100 ns | 3.6 | 5.2 | 2.8 | extracted, `comp_offset` |
| switch on-resistance at 0.8 V | | <= 20 kohm | 1.81 | 16.83 | 1.09 | extracted, `tgate_ron` |
| model against transistors, 10 mV over 64 cycles | ramp error | <= 2 % | 0.154 | 0.101 | 0.054 | model and extracted, `model_match` |
| input-referred noise (estimate from .noise and kT/C) | | stretch 120 uV | 124.4 (missed) | | | extracted, `noise` |
| self-checking logic bench: failures | 30 cases | 0 | 0 | | | logic (RTL in the model), `logic` |
| unknown outputs after reset | Icarus | 0 | 0 | | | logic, `logic` |
| controller routed: violations; worst slack, 5 % derate | ss_n40C_1v60, ff_n40C_1v95 Liberty | 0; >= 0 ns | 0; 0.262 ns slow, 0.104 ns fast | | | routed layout with extracted parasitics, `flow` (stock OpenROAD flow, sky130hd) |
| op-amp alone: DC gain | ota_cfc.toml | >= 60 dB | 73.4 | 72.1 | 70.4 | extracted, `ota_gain` |
| switched bias alone: restore | ddsb_bias.toml | <= 1000 ns | 235 | 222 | 268 | extracted, `bias_restore` |
| capacitor array alone: charge gain error | int_caps.toml | <= 0.5 % | 0.016 | 0.014 | 0.018 | extracted, `cap_ratio` |
| trim DAC alone: DNL, worst of 20 seeds | trim_dac.toml | <= 0.5 LSB | 0.37 | 0.42 | 0.33 | extracted, `dac_levels` |
| comparator with its hold capacitors alone: offset sigma, 30 seeds | sa_comp.toml | <= 2 mV | 0.80 | 0.78 | 0.83 | extracted, `sa_offset` |

The model's parameters from its block runs (model_match, nominal devices): g = 0.24993 / 0.24991 / 0.24990, d0 = -164 / -106 / -187 uV a
transfer, d1 = -4.4e-05 / -4.4e-05 / -5.8e-05 at tt / ss / ff.

Not met: the noise stretch row (124.4 uV against 120); aims and budgets of the design plan that
are not rows (settling within 800 ns at ss; the trim DAC's held gate line; the DAC's DNL at 3 sigma;
the comparator's decision at a 0.5 V common mode at ss, 125 ns); the trim level in a transfer against
the DC level that the model takes (RV-7, 0.5-0.6 LSB at the range's ends); signoff/pending lists
each with its reason.

## Curves

Each plot is generated by a run of this project; docs/plots.md names the command, the run and the
view of each.

**Calibration and integration at tt** (whole channel from a supply ramp, transistors with the
controller's RTL in d_cosim; every leaf extracted): the next stage's samples of vout
through the search (each bit: a reset, then 30 transfers of the offset plus the trial's trim level),
then 10 mV of DC input integrated from done (cycle 195).

![calibration at tt](demo_tt.png)

**Settling at three corners** (settle bench, the integrator with its 2 pF next stage, from the bias-on
edge; +0.2 V step solid, -0.2 V step dashed; every leaf extracted):

![settling at tt, ss, ff](settle_corners.png)

**Op-amp DC gain against output level** (gain bench, tt, ss, ff; every leaf extracted):

![gain against vout](gain_vout.png)

**Layouts**: every leaf drawn in Magic by script: ota_cfc (39 x 60 um, common-centroid input pairs),
ddsb_bias (51 x 51 um), sa_comp with its two 1 pF hold capacitors (50 x 77 um, cross-quad input pair),
trim_dac (169 x 110 um, units and diode in a common-centroid array), int_caps (98 x 97 um, Cs in the
middle of Ci's four units, dummies round them), tgate (5 x 14 um); the controller routed by the stock
OpenROAD flow (75 x 75 um, 258 cells).

| ota_cfc | ddsb_bias | sa_comp |
|---|---|---|
| ![ota_cfc](ota_cfc_layout.png) | ![ddsb_bias](ddsb_bias_layout.png) | ![sa_comp](sa_comp_layout.png) |

| trim_dac | int_caps | tgate | ullint_ctrl |
|---|---|---|---|
| ![trim_dac](trim_dac_layout.png) | ![int_caps](int_caps_layout.png) | ![tgate](tgate_layout.png) | ![ullint_ctrl](ctrl_layout.png) |

## Model

A real-number SystemVerilog model (model/ullint_model.sv) instantiates the controller and models the
channel by the integrator law with per-corner parameters taken from short transistor runs; docs/model.md
gives its equations, parameters and what it leaves out.
