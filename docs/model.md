# The real-number model

model/ullint_model.sv is a real-number SystemVerilog model of the whole channel, for records too
long for the transistors (the offset search over a mismatch run, full-range searches, the logic's
bench). Its ports are the IP's (vin, vcm and vout as reals). It instantiates the controller
rtl/ullint_ctrl.sv, as built, and models the analog level event by event on the controller's
switch outputs.

## Law

At each transfer (S3 closes; the loop settles within the transfer):

    vout[n+1] = vout[n] + g (vin - vcm) + d0(code) + d1 (vout[n] - vcm)
    d0(code)  = d0 + g (lev[code] - lev[code_ref])

- vin - vcm is what Cs sampled when S4 opened: the input in normal cycles, 0 in calibration (Cs's
  left plate held on vcm).
- A reset (rst_int) puts vout at vcm + vrst + lev[code] - lev[code_ref] (unity feedback: the offset
  at the present code).
- vhold and vsamp take vout when S5 and S6 open; at the strobe the comparator gives
  cmp = (vsamp - vhold > vos_cmp) after t_cmp.
- vout is clipped to vlo..vhi, and driven only while vout_valid is high; outside that window the
  port reads NaN, since the next stage may sample only then (in the off-phase the real output
  drifts, docs/notes.md).
- The input-referred offset at a code is d0(code) / g.

## Parameters and where each comes from

| parameter | meaning | model_match | cal_model |
|---|---|---|---|
| g | charge gain a transfer (Cs/Ci) | fitted, block run | 0.25, the capacitor ratio (g only scales the comparator's offset referred to the input) |
| d0 | vout step a transfer at code_ref, input shorted, vout at vcm | fitted, block run | the transfer run: mean of its 3rd and 4th steps |
| d1 | step per volt of vout - vcm (finite gain, leakage) | fitted, block run | 0 (vout stays within 0.1 V of vcm in a search; d1 is about -4e-5) |
| code_ref | code of the fit | 32 | 32 |
| vrst | vout - vcm in a reset at code_ref | block run | transfer run |
| lev[c] | input-referred offset at code c, unity feedback | nominal, (c - 31.5) x 0.5 mV (unused: the code stays 32) | the offset_dc deck, all 64 codes |
| vos_cmp | comparator offset at its inputs | 0 (unused in normal cycles) | the comp_offset deck |
| t_cmp | decision time | 3 ns | 3 ns |
| vlo, vhi | output limits | 0.3 V, 1.5 V: a design estimate (two saturation voltages of the cascodes from each rail), not measured | the same |

## What the model leaves out

- The first transfer after a reset carries the held trim line's settling: -0.093 mV of step at tt
  where later ones take -0.055 mV (cal_model's transfer run, nominal devices, resolved; a copy run by
  hand). Over 64 transfers that is 0.02% of the ramp (model_match gives 0.08% at tt); in a search
  it moves the offset referred through 30 transfers by about 0.005 mV.
- Settling, slew and the off-phase drift of vout (the model transfers at once; vout is undefined
  outside its valid window), noise, and the comparator's metastability.

## model_match (meas/model_match.py)

For each corner, two ngspice runs at once, each driven by the controller's timing table (sources
written by benches/controls.py from rtl/ctrl_timing.py, through 1 kohm with 2 ns edges: two reset
cycles, then normal cycles; code 32), each resolving a transfer with gear at reltol 1e-4:

- block run: the integrator alone (benches/integrator_fixture.spice) with its 2 pF next stage; vin - vcm for
  the transfers of cycles 2, 3, ...: 0 (four warm-up transfers, not fitted), 0 x 3, +0.2 V x 3,
  0 x 3, -0.2 V x 6, 0 x 3: the input shorted at three output levels (vcm, vcm + 0.15 V,
  vcm - 0.15 V) and two input levels between them. g, d0 and d1 by least squares over the 18 fitted
  steps; vrst from the reset cycle.
- ramp run: the analog level (benches/analog_fixture.spice: integrator, S5, S6 and their capacitors,
  comparator) with its 2 pF next stage, vin - vcm = 10 mV, 64 transfers.

vout is read 5 ns before S3 opens (and, for the start, before the reset switch opens). Then the
model runs the same 64 transfers in Icarus (model/model_run.sv, +ramp). Each ramp is its output
after each transfer less its start; ramp_error_pct is the largest gap between the two ramps over
the 64 transfers, in percent of the transistors' whole ramp.

## cal_model (meas/cal_model.py)

For each corner and fixed-seed sample, one after another on one core:

1. the offset_dc deck (benches/offset_dc.sp, as signoff runs it): vout - vcm at every code in unity
   feedback, input shorted: lev[c]; from it, meas/offset_dc.py's DNL, step and reach;
2. the transfer run: the integrator driven by the timing table's sources, as model_match's block
   run, four transfers with vin = vcm (d0, vrst);
3. the comp_offset deck (benches/comp_offset.sp): the decision path's offset, vos_cmp;
4. the model in Icarus: the controller's search from reset (+cal), and the search over planted
   offsets (+span).

Printed: offset_cal_mv = |d0(final code) / g|; offset_pre_mv = |d0(zero level) / g|, the DAC's zero
level being the mean of codes 31 and 32; offset_span_mv, the worst |offset after calibration| over
offsets planted from -12 to +12 mV in 0.37 mV steps (the model's d0 and vrst moved so that the offset
at the DAC's zero level is the planted one; the sample's trim levels and comparator offset kept);
the code, the cycles, and the DAC's figures.

The offset_dc deck and the transfer run both instantiate the integrator first, so a seed draws the
same devices in both: their reset levels at code 32 agree within 0.03 mV in all 63 runs of the CI run
of ec6cb06 (printed as reset_gap_mv). The transfer run resolves a transfer with gear at reltol 1e-4
(docs/notes.md, Transfer accuracy).

## The same seed in cal_model and the calibrate bench (WR-4)

The calibrate bench's channel instantiates the integrator first as well (the controller's d_cosim
bridge draws nothing), so seed k draws the same integrator there; the comparator is drawn in its own
deck in cal_model, another die. In the CI run of ec6cb06 the model picked the transistors' code in 5
of 6 samples; the table is in docs/notes.md (Model against the calibrate bench).
