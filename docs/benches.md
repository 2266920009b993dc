# Benches

What each bench holds, how each printed figure is computed and what the bench costs, moved out of
the benches' headers so that each deck and measurement module begins with its title. The decks are
in benches/, the measurement code that a deck's own .meas can't do is in meas/; signoff/*.toml
names each bench's deck, command or post script. The figure names are the locked limits'.

## Fixtures

### benches/integrator_fixture.spice

What the integrator benches (settle, droop) share. The deck that includes it gives the source vin_s
(input level), the controls bp_en, bn_en, rst_int, p2, p2_cm, p1 and p1_in (its controls file,
build/benches/BENCH_controls.spice: the controller's timing table, each control through 1 kohm with
2 ns edges) and the parameter vcmv.

- the integrator on a fixed supply, loaded by its next stage (2 pF, two 1 pF MIM units);
- vcm and vin through 1 kohm; the 1 uA bench reference into iref from its own supply;
- trim code 32 (mid-scale).

### benches/channel_fixture.spice

What the whole-channel benches (function, calibrate) share. The deck that includes it gives vin
(with the source vin_s behind rin) and the parameters vcmv (vcm level), calv (cal_en level) and trst
(rst_n's rising edge).

- the channel ullint (transistors, controller through d_cosim), from a supply ramp of 0 to vdd in
  10 us through 0.5 ohm;
- vcm through 1 kohm; the 1 uA bench reference into iref from its own supply (no power figure);
- the 2 MHz clock with 2 ns edges from 12 us, and rst_n, cal_en, clr, each through 1 kohm;
- the next stage: a 2 pF sampling capacitor (two 1 pF MIM units) behind a tgate that is closed
  while vout_valid is high.

### benches/gain_fixture.spice

What the gain benches (gain, gain_pairs) share: ota_cfc + ddsb_bias + trim_dac at code 32 (t5 = 1),
bias enables high through 1 kohm, inp on vcm = 0.8 V through 1 kohm, 2 pF next-stage load (two 1 pF
MIM units), and the servo that sets the output level (see gain). Separate supplies for the op-amp
with the DAC (vsupo) and for the bias generator (vsupb).

### benches/analog_fixture.spice

The channel's analog level (spice/ullint_analog.spice) for bench drives, used by model_match's ramp
run: vcm and vin through 1 kohm, the 1 uA bench reference, trim code 32 through 1 kohm, the
comparator's output on a kit inverter (as the controller's input cell), and the 2 pF next stage.

## gain (benches/gain.sp)

Open-loop DC gain of ota_cfc with its switched bias on, over a 0.5 to 1.1 V output.

- Holds ota_cfc + ddsb_bias + trim_dac at code 32 (t5 = 1), bias enables high through 1 kohm, inp
  on vcm = 0.8 V through 1 kohm, 2 pF next-stage load (two 1 pF MIM units): gain_fixture.spice.
- Servo (measuring fixture): a 1 GH inductor closes the loop at DC from out to inn through a level
  shift vsh, so out settles at vset = 0.8 V + vsh + Vos; a 1 F capacitor feeds the AC test signal
  into inn. At 1 Hz the inductor is open (6 Gohm against an output resistance of tens of Mohm) and
  the capacitor shorted, so v(out)/v(inn) is the open-loop gain below the first pole (about 1 kHz).
- gain_min_db: least gain over vset = 0.50, 0.55 .. 1.10 V; a point whose output misses its target
  by more than 5 mV (a failed operating point) counts as 0 dB.
- Also printed: the bias rails, the op-amp's supply current with the DAC (i_ota_ua) and the bias
  generator's (i_bias_ua, iref excluded), all at vout = 0.8 V. The input pairs' currents (DR-1) are
  device probes, which an extracted netlist renumbers: bench gain_pairs (benches/design.toml)
  prints them on the schematic.
- Writes gain_curve.txt in its run folder for `make plots` (meas/plots.py): vset and the gain in dB
  at each point, as judged (0 for a failed point).

Cost: with settle, at tt, ss and ff (`make plots`, six runs, three at once, core extracted,
2026-12-25): 1 m 38 s wall, 281 s of CPU for the six; gain alone not timed.

## gain_pairs (benches/gain_pairs.sp)

The input pairs' tail currents (DR-1: both pairs conduct at vcm = 0.8 V at every corner) at
vout = 0.8 V, in the gain bench's fixture. Device probes (@m...[id]) of the schematic's MTN and MTP:
a design run on the schematic (signoff sim benches/design.toml gain_pairs --schematic), not a CI
bench, since an extracted netlist renumbers its devices. Prints vout_v, i_pair_n_ua, i_pair_p_ua.

Cost: not timed (a design run, one operating point).

## ota_gain (benches/ota_gain.sp)

Open-loop DC gain of ota_cfc alone, over a 0.5 to 1.1 V output (hand-written deck). The bench holds
no other project cell, so that the row is met on ota_cfc's extracted layout: a fixture of kit devices
stands in for ddsb_bias and trim_dac.

- Bias fixture: ddsb_bias's on-state path, device for device, as drawn, without its switches (none
  carries current when on, but the vbp branch's foot switch MSP 1.5/0.15, kept): one 1 uA bench
  reference into the diode MB0 (1/1) gives vbn; MB1 (three 1/1 fingers) mirrors 3 uA into the vbp
  diode MPD (nine 0.84/2 lvt fingers, the unit of the op-amp's sources) under its cascode MPDC (5/1
  on vcp), each finger its own instance, since ngspice bins a device with nf > 1 by its total width
  and the drawn fingers extract one by one (until 2026-12-26 the fixture had two MB1 and six MPD
  fingers as nf > 1 devices, from an earlier ddsb_bias: 74.5 dB at tt, 73.3 with the fixture as
  drawn, signoff sim signoff/ota_cfc.toml ota_gain); MB2 (0.42/4)
  feeds the vcp diode (two 0.42/8 in series); MCM1/MCM2 copy that current into the vcn diode (two
  0.5/20 in series). So the rails follow ddsb_bias at every corner.
- Trim DAC at code 32 (fixture): its feed MF (three 0.84/2 lvt fingers on vbp, three instances, on
  the op-amp's supply as in the gain bench) into the diode of 30 1.0/20 units (gates and drains on
  one node: trim_dac's held line at DC, its switches on); 32 units sink from fold_a (bit 5) and 31
  from fold_b (bits 4..0), as trim_dac's units at that code (about 1.17 uA / 30 = 39 nA each at tt).
  The units' series switches are left out.
- Load: the next stage's 2 pF (two 1 pF MIM units); inp on vcm = 0.8 V through 1 kohm.
- Servo (measuring fixture), as in gain: a 1 GH inductor closes the loop at DC from out to inn
  through a level shift vsh, so out settles at vset = 0.8 V + vsh + Vos; a 1 F capacitor feeds the
  AC test signal into inn. At 1 Hz the inductor is open and the capacitor shorted, so
  v(out)/v(inn) is the open-loop gain below the first pole.
- gain_min_db: least gain over vset = 0.50, 0.55 .. 1.10 V; a point whose output misses its target
  by more than 5 mV (a failed operating point) counts as 0 dB.
- Also printed, at vout = 0.8 V: the fixture's rails (vbn_v, vbp_v, vcn_v, vcp_v), the op-amp's
  supply current with the DAC's (i_ota_ua: the sinks' current flows through the op-amp's sources,
  and the feed is on the same supply, as in the gain bench) and the DAC sinks' current on each side
  (i_dac_a_ua, i_dac_b_ua). No device probes: an extracted layout renumbers its devices.

Cost: not timed on its own; ota_cfc.toml's whole sign-off ran in under a minute in the CI run of
01be10e (docs/notes.md).

## bias_restore (benches/bias_restore.sp)

ddsb_bias alone, switched as in ullint, loaded by the gates that it drives there (hand-written
deck). The bench holds no other project cell, so that the row is met on ddsb_bias's extracted
layout.

- Supply: a ramp of 0 to vdd in 10 us through 0.5 ohm (power-up); the 1 uA bench reference into
  iref from its own supply.
- Enables as in the integrator (spice/integrator.spice): each from a source with 2 ns edges through
  1 kohm into a kit inv_1, then a kit inv_2; bp_b and bn_b are the inv_1 outputs. The enables come
  from the controller's timing table (make controls writes build/benches/bias_restore_controls.spice
  from the deck's `* cycles:` and `* controls:` lines; tick 500 ns, cycle 20 us, cycle 0 from time
  0): cycle 0 with the controller in reset (bias off) while the supply ramps, then bias on for
  2.5 us (ticks 0..4) of every 20 us, the first bias-on at 20 us.
- Loads: kit devices of the sizes that hang on each rail in ullint, gate on the rail, drain and
  source held by sources at their on-state levels (ota_cfc with ddsb_bias and trim_dac at code 32,
  buffer at vout 0.8 V, schematic operating point at tt: fold_a, fold_b vdd - 0.25 V, tp 1.07 V,
  tn 0.19 V, bfa, bfb 0.25 V, mir 0.66 V, out 0.8 V, the DAC's diode dd 0.66 V, the clamps' sources
  0 V), so that each gate's capacitance is its on-state one:
  - vbn: MTN (nfet 14/1 nf=14), MQSA, MQSB (nfet 2/0.5)
  - vbp: MTP (pfet lvt 4.2/2 nf=5), MSA, MSB (pfet lvt 23.52/2 nf=28), MF (pfet lvt 2.52/2 nf=3)
  - vcn: MCNA, MCNB (nfet 4/1)
  - vcp: MCA, MCB (pfet 8/1 nf=2)
- Cycles 0..9 (bias-on at 20 + 20 k us); the figures come from the last, cycle 9 (tb = 200 us).
- restore_ns: from the bias-on edge (the enable source's rising edge) to the last time that vbn or
  vbp lies outside +-0.5 mV of its settled level, its value at the bias-off edge (tb + 2.5 us, just
  before the enable source falls); the worse rail. restore_vbn_ns, restore_vbp_ns: each rail apart.
- vbn_v, vbp_v: the settled levels; vcn_v, vcp_v: the static rails at the same instant.
- vcn_step_mv, vcp_step_mv: |static rail at bias-on of cycle 9 - at bias-on of cycle 8|.
  restore_ns is printed only when both are under 0.1 mV (the static rails have settled from
  power-up); otherwise the deck says so and prints no restore_ns, so the row cannot be met.
- No device probes: an extracted layout renumbers its devices.

Cost: not timed on its own; ddsb_bias.toml's whole sign-off ran in under a minute in the CI run of
01be10e (docs/notes.md).

## loop (benches/loop.sp)

Stability of ota_cfc in the integrator's two feedback loops, bias on, trim code 32.

- Transfer loop (p2): Cs (1 pF) with its left plate on vcm through S2, its right plate on the
  summing node through S3; Ci (4 x 1 pF) from the summing node to out; 2 pF next-stage load; S4, S1
  and the reset T-switch open (T middle node on vcm).
- Reset loop (rst_int): the T-switch closed, so out feeds the summing node directly (unity
  feedback); S3 and S4 open.
- Cs and Ci are the int_caps leaf and the switches tgate cells, connected as in
  spice/integrator.spice, with the same estimated wire loads (the wiring between leaves only; the
  bottom plates' load to substrate comes with int_caps's extracted netlist). Enables come from 1 kohm sources;
  each loop has its own ddsb_bias and trim_dac.
- Each loop is broken at the op-amp's (-) input: a 1 F capacitor feeds the AC test signal into inn,
  a 1 GH inductor closes the loop at DC (transfer: from out, since Ci passes no DC; the summing node
  then sits on vcm through another 1 GH inductor; reset: from the summing node). The loop gain is
  T = -v(sum)/v(inn). The op-amp's input capacitance is left off the summing node: beta reads a
  little high, which is the pessimistic side for the phase margin.
- pm_deg, pm_reset_deg: 180 + phase of T where |T| = 1; ugf_mhz: that frequency for the transfer
  loop (ugf_reset_mhz for the reset loop); t0_db: the transfer loop gain at 100 Hz.

Cost: not timed on its own (it runs inside ullint's spec check, 976 s of CPU in the CI run of
01be10e, docs/notes.md).

## settle (benches/settle.sp)

The integrator from the bias-off state, output steps of +0.2 V and then -0.2 V.

- Controls from the controller's timing table (make controls writes
  build/benches/settle_controls.spice from the deck's `* cycles:` and `* controls:` lines; tick
  500 ns, cycle 20 us, cycle 0 from time 0).
- Cycles 0..3 reset Ci (rst_int in ticks 1..4): the trim DAC's held gate line needs a few on-phases
  after power-up, and the steps are measured in steady operation. Cycle 4 transfers
  vin = vcm + 0.8 V, sampled in cycle 3 (+0.2 V), while p1 samples vin = vcm - 0.8 V; cycle 5
  transfers that (-0.2 V).
- Two copies run side by side on the same controls:
  - xint (integrator_fixture.spice), its 2 pF next stage connected throughout: the row's case.
  - xch, the channel's case: its 2 pF next stage (vns) joins vout through a tgate only while
    vout_valid is high (ticks 2..4), and holds the previous sample otherwise, as in the channel.
- settle_ns: from the bias-on edge to the last time vout lies outside +-0.2 mV (0.1% of 0.2 V) of
  its value 5 ns before p2 opens; the worse of the two steps. settle_ch_ns: the same for xch's vout.
- ns_err_mv: the channel case's next stage, |its sample (vns 100 ns after vout_valid falls) - the
  row case's settled vout|, the worse step: what the next stage takes away.
- restore_ns: from the bias-on edge to the last time before the transfer (p2 closing, tick 1) that a
  switched rail (vbn, vbp) lies outside +-0.5 mV of its level at p2 closing (about 1% of the current
  of a device at gm/I = 15-28 /V); the worse rail and cycle. kick_mv: the largest excursion of a
  switched rail from that level while the transfer settles (tick 1 to tick 4): the transfer's
  fold-node swings reach the rails through the bias devices' gate-drain capacitance.
- dac_line_ns: from the bias-on edge to the last time the trim DAC's held gate line lies outside
  +-0.5 mV of its value 5 ns before p2 opens (0.5 mV there is 1.4% of a unit's current);
  dac_drop_mv: how far the line lies below that value at the end of the off-phase.
- Writes settle_wave.txt in its run folder for `make plots` (meas/plots.py): the row case's vout
  from 10 ns before each bias-on edge to 2.1 us after it, the simulator's own time points, with the
  time from the edge (tb).

Cost: see gain (`make plots` runs both: 281 s of CPU for six runs).

## droop (benches/droop.sp)

The integrator holding vout at 0.5 V and at 1.1 V through 17.5 us with the bias off.

- Controls from the controller's timing table (make controls writes
  build/benches/droop_controls.spice from the deck's `* cycles:` and `* controls:` lines; tick
  500 ns, cycle 20 us, cycle 0 from time 0).
- Cycle 0 resets Ci; cycles 1 and 2 transfer vin - vcm = -0.6 V (vout 0.8 -> 0.65 -> 0.5 V); cycle
  3 turns the bias on with no transfer; cycles 4..7 transfer +0.6 V (0.5 -> 1.1 V); cycle 8 again
  has no transfer.
- A cycle with no transfer is the channel's store cycle (the only one in which the bias comes on
  and the integrator holds): the sample before it is in calibration mode (p1_in off, p2_cm held
  on), so Cs's left plate stays on vcm (the input shorted inside). With the input sampled in that
  cycle instead, p2_cm's edge moved Cs's left plate by 0.6 V while its right plate floated, and the
  right plate's 1.4 V leaked through the open S3 into the summing node (3.4 mV at ff, 1.62 V,
  105 C): a sequence that the controller never makes. The store cycles here are in normal mode
  (p2_cm in ticks 1..4, p1_in in ticks 6..38), so that the next cycle transfers an input: the
  controller makes store cycles in calibration mode only.
- droop_mv: |vout 5 ns before tick 4 of a cycle with no transfer - vout at the same tick of the
  cycle before|, the worse of 0.5 V and 1.1 V. The row runs it at 105 C.
- The channel's case runs beside it on the same controls: a second integrator (xch, own vin, vcm and
  reference) whose 2 pF next stage (vns) joins vout through a tgate only while vout_valid is high
  (ticks 2..4), as in the channel. droop_ch_mv: the same figure taken at the next stage's samples
  (vns 100 ns after vout_valid falls); off_fall_mv: how far xch's vout falls over the off-phase
  (tick 5 to 5 ns before the next bias-on), the worse of 0.5 V and 1.1 V.

Cost: not timed on its own (it runs inside ullint's spec check, 976 s of CPU in the CI run of
01be10e, docs/notes.md).

## comp_offset (benches/comp_offset.sp)

Input offset and decision time of the decision path (S5, S6, and sa_comp with its two hold caps).

- A source standing for the integrator output (1 kohm) is stored on vhold by S5 (hold), then moved
  by a differential step and stored on vsamp by S6 (samp); the strobe fires with both caps isolated.
- Each decision: hold in ticks 1..3, the source moves, samp in ticks 4..6, strobe in tick 7, the
  source returns in tick 8 (the channel's store and sample cycles, pressed into one 9-tick period).
- Switch and strobe drives: kit inverters fed through 1 kohm with 1 ns edges; cmp drives a kit
  inverter.
- 1. Search: the step walks up a staircase over successive decisions. offset_mv is the step
  (vsamp - vhold as applied at the source) at which cmp turns from 0 to 1, midway between the last 0
  and the first 1, within the staircase's 0.25 mV. The staircase spans -6..+6 mV (more than 6
  sigma); an offset beyond it reads -6.125 or +6.125, never a failed measure.
- 2. Decision time: three more decisions at offset -1 mV, +1 mV, -1 mV; decision_ns is the longer of
  the two cmp edges, from the strobe's rise to cmp at half supply; an edge that never comes reads
  400 ns.
- reltol 1e-4: at the default 1e-3, decisions within 0.25 mV of the threshold came out in either
  order at ff (cmp changed three times on the staircase); 1e-5 and 1e-6 give the same offsets as
  1e-4.
- Other common modes: --at v0=0.5 (or 1.1). Known-answer check: --at dplant=0.002 moves offset_mv
  by -2 mV (the extra step is applied at the source, so the flip comes 2 mV lower on the staircase).
- Prints offset_mv and decision_ns.

Cost: about 6 s a run (90 runs in CI; 6.5 s wall, 7.3 s of CPU for the whole signoff sim at tt,
schematic, run build/style-after-comp_offset, 2026-12-25); the 49-decision staircase takes 5.2 s of
the 6.0 s of analysis (docs/notes.md).

## sa_offset (benches/sa_offset.sp)

Input offset and decision time of sa_comp alone, with its two hold capacitors (hand-written deck). The
bench holds no other project cell, so that the row sa_offset is met on sa_comp's extracted layout.

- Inputs: inn on a source at v0 (0.8 V) and inp on a source at v0 plus the staircase, each through
  1 kohm into its 1 pF hold capacitor (time constant 1 ns), so a step has settled long before the
  strobe. The strobe comes from a pulse through 1 kohm and two kit inverters (inv_1, then inv_2), as in
  the channel; cmp drives a kit inverter.
- Each decision as in comp_offset (a 9-tick period): inp moves at tick 3.25, the strobe rises at
  tick 7 for one tick, inp returns at tick 8.5.
- 1. Search: the step walks up a staircase of 49 decisions from -6 to +6 mV in 0.25 mV. offset_mv
  (signed: inp - inn at which cmp turns to 1) lies midway between the last 0 and the first 1. No
  offset_mv is printed, so the row fails, when the threshold lies outside the staircase or cmp
  changes more than three times (near the threshold a decision may come out either way within the
  simulator's accuracy; a change or two more there still place the offset within a step).
- 2. Decision time: three decisions at offset -1, +1, -1 mV on a 0.2 ns step; decision_ns is the
  longer of the two cmp edges from the strobe's rise.
- reltol 1e-4 (comp_offset's note). Known-answer check: `--at dplant=0.002` moves offset_mv by
  -2 mV (-0.125 to -2.125 on the schematic at tt); `--at dplant=0.01` prints no offset_mv.
- Prints offset_mv and decision_ns.

Cost: about 6 s a run; sa_comp.toml's whole sign-off (90 runs, two at once) 3 m 8 s wall, 6 m 5 s of
CPU (2026-12-26).

## tgate_ron (benches/tgate_ron.sp)

On-resistance of the tgate switch at 0.5, 0.8 and 1.1 V.

- Three closed switches, each held at one level by two sources 10 mV apart behind 1 kohm each. The
  drop across the switch itself over the current through it is Ron (the 1 kohm cancels out).
- en and en_b come from kit inverters fed through 1 kohm, as in the channel.
- Prints ron_kohm (worst of the three) and each level's figure.

Cost: one operating point: the whole signoff sim at ss took 0.79 s wall, 1.5 s of CPU (signoff sim
signoff/ullint.toml tgate_ron --corner ss --samples 0, schematic, run build/style-after-tgate_ron,
2026-12-25).
The same deck is tgate.toml's bench (row tgate_ron at every corner, the switch alone on its extracted
layout) and ullint.toml's (the project's row at ss).

## dac_levels (benches/dac_levels.sp, post script meas/dac_levels.py)

The trim DAC alone (signoff/trim_dac.toml, row dac_dnl): fold_a and fold_b held by bench sources at
the op-amp's folding-node level (vdd - 0.24 V, read from the gain bench's operating point at vout =
0.8 V), vbp from a fixture of kit devices as ddsb_bias gives it while on (one instance a drawn
finger), bn_en high and the trim bits from kit inverters as in the channel. It steps the code 0..63
and prints each code's I(fold_a) - I(fold_b) (i_code_NN_na); meas/dac_levels.py reads the 64
levels (a missing, repeated or garbled one stops it), refuses a current that falls with the code
(crossed steering) and prints dnl_max_lsb (largest |DNL| over the 63 transitions, in LSB of the
sample's own mean step), dnl_code, inl_max_lsb, step_na and fs_na; the reading and the linearity
are meas/offset_dc.py's, shared. Tests: tests/test_dac_levels.py.

Cost: about 7 s a run; trim_dac.toml's 60 runs 54 s on 8 cores in CI (2026-12-26).

## trim_levels (command bench meas/trim_levels.py; benches/design.toml, design runs only)

The trim DAC's level in a transfer against its DC level (RV-7): the offset_dc deck on the die, then a
four-transfer run of the integrator (benches/integrator_fixture.spice with the trim bits of the
code, driven by the timing table, gear and reltol 1e-4, as cal_model's transfer run) at codes 0,
16, 32, 48 and 63. Prints each code's level_tr (d0(code) - d0(32)) / (Cs/Ci), level_dc (os(code) -
os(32)), their difference in LSB of the DC mean step (level_err), the transfer run's reset level
against the DC deck's at the same code (reset_gap: the same die), and level_err_max_lsb. Tests:
tests/test_trim_levels.py (a transfer level twice the DC one reads -32 and +31 LSB at codes 0 and 63,
the sign follows the transfer, the LSB is the sample's own step, a missing reference code and a DAC
that does not move fail; the fixture sets each bit of the code and refuses another fixture's form).

Cost: about 50 s of one core at tt (2026-12-26).

## cap_ratio (benches/cap_ratio.sp)

Charge gain of the capacitor array int_caps alone (signoff/int_caps.toml, row cap_ratio): the charge
into the summing node per volt on Cs's driven plate (csl) over that per volt on vout; 1/4 by design.

- Two copies of int_caps, each with csr and sum held together at vcm = 0.8 V by one source (as S3
  joins them in the transfer, with the op-amp holding the summing node), through a 0 V meter on each.
  Copy A: csl driven through 1 kohm (DC vdd/2, the input range's middle), vout held at 0.8 V through
  1 kohm; copy B: vout driven, csl held.
- One AC point at 10 kHz, where the source resistances (1 kohm against 1 to 4 pF, 4 ns) change the
  charge by under 1e-6: each holding source's current is j w times the charge per volt, and
  g = Re(i_A / i_B), ratio_error_pct = 100 |g / 0.25 - 1|. Coupling from csl or vout into csr or sum
  (in the extracted netlist) enters g; coupling to vss goes to the driving sources and does not.
- Also printed: g_quad (the ratio's quadrature part, about 5e-5 from the source resistances), cs_pf
  and ci_pf (from the same currents), csr_share_a and sum_share_b (the share of copy A's charge that
  enters through csr, of copy B's through sum: 1 when the plates are wired as meant).

Cost: one AC point; the whole signoff run of signoff/int_caps.toml (DRC, LVS, extraction, three
corners) took about 10 s wall (2026-12-26).

## function (benches/function.sp)

The whole channel (transistors, controller through d_cosim) from a supply ramp, cal_en = 0. Eight
transfers of vin - vcm = +50 mV, then eight of -50 mV. Supplies, controls and the next stage (2 pF,
connected only while vout_valid is high) are in channel_fixture.spice.

- gain_ratio: the step per transfer over (Cs/Ci)(vin - vcm), with the offset cancelled by the two
  signs:

      gain_ratio = (s_up - s_down) / (2 x 0.25 x 50 mV)
      s = (vout after the 8th transfer of a sign - vout after the 1st) / 7

  each vout taken 5 ns before p2 opens. Also printed: offset_in_mv = (s_up + s_down) / 2 / 0.25.
- Timing: rst_n rises at 15.1 us; cycle 0 (bias start) begins at the third clock edge after it
  (16.5 us), cycle 1 is the biased reset, and transfer k falls in cycle k+1. vin changes sign at
  tick 2 of the 8th transfer's cycle: after the p1 that fed it, before the p1 that feeds the 9th.

Cost: 18 periods of the whole channel at about 3 s a period (docs/notes.md, measured without the
analog clock buffer); the run itself not timed since.

## calibrate (benches/calibrate.sp)

The whole channel (transistors, controller through d_cosim) from a supply ramp with cal_en = 1; the
run stops when done rises, then goes on for ten normal cycles with the final code, integrating
vin - vcm = 10 mV (during the search S1 is open, so vin does not reach Cs).

- cal_cycles: (done's rising edge - rst_n's rising edge) / 20 us. The run allows at most 225
  cycles after reset release (4.52 ms) and stops at done.
- trim_code: the code on t5..t0 at done.
- residual_mv: |input-referred offset at the final code| = |ramp per transfer / (Cs/Ci) - 10 mV|,
  the ramp taken from vout 5 ns before p2 opens, over the 2nd to the 9th transfers after done.
  Also printed: residual_signed_mv and step_mv (the ramp per transfer).
- Writes calibrate_wave.txt (vns, the next stage's sample of vout; done; the trim bits) in its run
  folder for `make demo`'s plot; linearize fills the file to 4.52 ms, past the run's end 200 us
  after done, with zeros.
- Solver: KLU, the same figures as the default sparse solver in about a tenth less time. The
  clock's breakpoints set most of the time points (docs/notes.md, DR-9): no step option helps.
- The controller's cosim wrapper prints each change of the trim code and of done with its simulated
  time into the run's log as the run goes (`make demo` prints them).
- The bench may run 40 minutes in signoff sim and 120 in signoff run (minutes = 40, times signoff
  run's patience of 3): with every leaf extracted a run takes 17-19 minutes of one core alone and
  passed 30 when eight runs shared eight cores in CI.

### make demo (meas/demo.py)

Runs the calibrate bench at tt through the sign-off command (`signoff sim signoff/ullint.toml
calibrate --corner tt --samples 0 --out build/demo`), printing the controller's progress lines from
the run's log every 5 s (meas/demo.py's progress_lines, tested in tests/test_demo.py), then plots the run's vout (the next stage's
samples) and trim code to build/demo/demo.png. Usage: python3 -m meas.demo. It reads
calibrate_wave.txt: wrdata writes each vector beside its own time column; every time column must
agree and every line must hold 16 numbers; a missing, empty or garbled file stops it. The file runs
on past the simulation's end with zeros: the plot keeps what was simulated (up to 200 us after
done).

Cost (signoff sim, core extracted, RTL in d_cosim, KLU, 2026-12-25): 12 m 39 s wall and 725 s of CPU
at tt, 12 m 33 s and 719 s at ss (docs/notes.md). `make demo` (calibrate at tt): 13 m 54 s wall, 822
s of CPU.

## offset_dc (benches/offset_dc.sp, post script meas/offset_dc.py)

The integrator's input-referred offset and the trim DAC's level at every code, in DC.

- The integrator sits in its reset loop with the input shorted, every control held static through
  1 kohm: rst_int = 1 (the reset T-switch closes sum to vout: unity feedback), p2_cm = 1 and p1 = 1
  (both plates of Cs on vcm), p2 = 0, p1_in = 0, bp_en = bn_en = 1 (bias on; the DAC's held gate
  line follows its diode while bn_en is high). vin and vcm on 0.8 V through 1 kohm each, the 1 uA
  bench reference into iref, vout loaded by its next stage (2 pF, two 1 pF MIM units).
- With unity feedback, vout - vcm is the op-amp's input-referred offset plus the DAC's level (the
  op-amp's 70 dB of gain leaves 0.03% of it out). vout - vcm is recorded at every code 0..63.
- Sign convention: a higher code moves vout up (the DAC sinks more from fold_a, as a higher inp
  would), so os(63) > os(0) and step_mv > 0. Known answer, signoff sim at tt on the schematic, no
  mismatch: os(0) = -15.56 mV, os(63) = +15.44 mV, step_mv = 0.492 mV, step_mid_mv = 0.470 mV.
- The deck prints (names fixed): os_code_NN_mv = vout - vcm at code NN (00..63), in mV, one line a
  code, in code order; then os_points = 64, the number of codes read.
- Method: one DC operating point at code 0 (gmin stepping), then one transient in which the code
  steps 0, 1, .., 63, 7 us a code (100 ns edges; 5 us until trim_dac was drawn, when its slower
  nodes left 1.0 uV of drift in a dwell's last microsecond at ff); vout - vcm is read at the end of each code's
  dwell. A settled state with constant sources solves the DC equations: these are the offsets of 64
  separate operating points within 0.1 uV, in under a third of the time (docs/notes.md, DR-9).
- Options: straight to gmin stepping for the first op (direct Newton never converges here); gear,
  as the trapezoidal rule rang on stiff nodes at long steps (readings 1-2 uV off); trtol 20 and
  KLU: the same readings in less time (docs/notes.md, DR-9); noinit: no listing of the first op in
  the log.
- Refused (exit code 1, no figures): vout still moving by more than 1 uV over a dwell's last
  microsecond; vout - vcm outside +-100 mV (no loop at rest is there: the trim range is +-20 mV at
  ff); code 63's transient reading more than 1 uV from its own DC operating point; a transient that
  stops short. ngspice's transient fallback for a hard op ("Transient op started": not a DC
  solution) is refused by the post script, which reads this deck's log.
- The deck reaches no node inside the trim DAC or the op-amp: only the integrator's ports.

The post script meas.offset_dc reads run.log in $SIGNOFF_DIR and prints "name = value" lines. With
os(c) the 64 offsets in mV, steps in LSB of the sample's own mean step:

    offset_pre_mv = (os(31) + os(32)) / 2            offset with the DAC's level at zero (offset binary)
    step_mv       = (os(63) - os(0)) / 63            mean step, signed as measured
    step_mid_mv   = os(32) - os(31)                  the step at mid-scale
    DNL(k)        = (os(k) - os(k-1)) / step - 1     k = 1..63, in LSB of the sample's mean step
    INL(k)        = (os(k) - os(0)) / step - k       k = 0..63, against the line through the end codes
    dnl_max_lsb, inl_max_lsb = the largest |DNL|, |INL|
    dnl_code      = the code k whose transition from k-1 holds the largest |DNL|
    range_lo_mv   = os(0) - offset_pre_mv,  range_hi_mv = os(63) - offset_pre_mv
    reach_mv      = min(-min(os(0), os(63)), max(os(0), os(63)))

reach_mv is the nearer end of the trim range seen from zero offset: negative when both ends have
the same sign, i.e. no code can cancel the offset. The script exits non-zero when the log is
missing, garbled or incomplete (os_points = 64 once, every code once, each a finite number), when
os(0) = os(63) (the DAC does not move the offset), or when an operating point came from ngspice's
transient fallback ("Transient op started"), which is not a DC solution.

Cost (signoff sim --samples 0, core extracted, 2026-12-25): ngspice alone 4.7 / 4.0 / 4.8 s of CPU
at tt / ss / ff; the whole signoff sim, extraction included, 6.9 / 6.6 / 7.2 s (docs/notes.md).

## power (command bench meas/power.py)

Average supply power of the channel at 50 kS/s, bench reference excluded (the power rows). Run as
a command bench (`python3 -m meas.power`, once for each corner and sample). It writes two decks in
$SIGNOFF_DIR around $SIGNOFF_HEADER and $SIGNOFF_NETLIST and runs them as two ngspice processes at
once, one thread each:

- analog.sp: the analog level (spice/ullint_analog.spice) with the controller through d_cosim
  (spice/ctrl_cosim.spice, build/ctrl/ullint_ctrl.vvp), as in the channel benches; normal mode
  (cal_en = 0), vin = vcm + 10 mV, 2 pF on vout. I_analog is the average of the analog supply over
  ten whole samples, cycles 4 to 13 (past the held trim line's settling).
- logic.sp: the controller as the kit's cells (build/ctrl/ullint_ctrl_gates.spice) alone, on its
  own supply, each output that reaches a switch driver or a trim inverter in ullint_analog loading
  one kit inv_1, as there (done and vout_valid drive nothing in the channel). I_logic is its
  supply's average over cycle 2, the first normal sample.

Both runs: the corner's vdd, the clock (2 MHz, 2 ns edges) and rst_n through 1 kohm; rst_n rises
at 0.6 us, between clock edges; cycle 0 (bias start) begins at the third rising edge after it
(1.75 us), cycle 1 is the biased reset, normal cycles follow.

    power_analog_uw = vdd I_analog,  power_logic_uw = vdd I_logic,  power_uw = the sum.

The averages are trapezoidal between the time points (for ngspice's trapezoidal rule this is the
charge that it integrated), interpolated at the window's ends. An ammeter's current is positive
from the supply into the circuit, so a negative average is a wiring or sign fault and stops the
bench.

The step control of logic.sp. At ngspice's default control (reltol 1e-3, chgtol 1e-14, trtol 7,
the largest step the print step) the kit flip-flops take wrong states: steps of 0.5 to 1.2 ns
within the clock's 2 ns edge carry the clock root and the flip-flops' own clock inverters through
their whole transition in one step, and the solution lands in the other state of a latch
(docs/notes.md, power bench). chgtol 1e-15 with trtol 1 fixes it at 2.3 times this run's cost
(17.7 against 7.6 minutes at tt). Here the default control is kept and a source that drives nothing
but a resistor puts breakpoints every 0.5 ns from 0.5 ns before to 0.5 ns after each clock edge
(ramp ends included): ngspice starts its step afresh at each breakpoint (a tenth of the interval,
then doubling), so no step inside an edge exceeds about 0.25 ns, and the quiet rest of the clock
period keeps the default control's long steps.

The sequence of logic.sp is checked against the controller's timing table (expected_outputs of
rtl/ctrl_timing.py) in the middle of every tick from before the reset release to the end of the
averaged sample: levels above 0.9 vdd are 1, below 0.1 vdd 0, anything between is wrong. Printed
with the powers: p2_us, bias_us, rst_us, p1_us (the time that p2, bp_en, rst_int and p1 are above
vdd/2 in the averaged sample: 1.5, 2.5, 0 and 16 us by the table) and sequence_errors. The analog
run's d_cosim sequence in its window is checked the same way. A wrong sequence, a failed ngspice
run, or any missing or garbled input exits non-zero.

Cost: 7.6 min wall, 8.4 min CPU at tt; the kit-cell controller with breakpoints at the clock edges
about 2.4 minutes a sample, the analog level with the d_cosim controller about 4 s a sample
(docs/notes.md).

## noise (command bench meas/noise.py)

Input-referred noise of one integrator sample, an estimate. ngspice has no periodic noise analysis
and its devices are silent in transient, so the figure is an estimate from two parts, and is
printed as such:

    v_in^2 = 2 k T / Cs  +  v_sum^2

- 2kT/Cs: the switches' thermal noise sampled on Cs, once at the end of p1 and once at the end of
  p2.
- v_sum: the summing node's noise in the charge-transfer loop from the op-amp and its bias
  generator, from .noise integrated over F_LOW..F_HIGH (10 kHz: below about 1/(the 20 us period)
  the reset and the duty cycle remove the noise; 1 GHz: far past the loop's bandwidth). When p2
  opens, Cs leaves with the charge Cs v_sum, which enters Ci as the signal's charge Cs (vin - vcm)
  does: v_sum is therefore already referred to the input.

The deck's Cs and Ci are the int_caps leaf, csr tied to sum (S3 closed in p2); it lists int_caps in
its cells, so the extracted array is used once ullint.toml gives int_caps its layout.

Run as a command bench: writes a deck in $SIGNOFF_DIR around $SIGNOFF_HEADER and $SIGNOFF_NETLIST,
runs ngspice, prints amp_uv, ktc_uv and "noise_uv = ...", and exits non-zero if anything fails.

Cost: not timed on its own (it runs inside ullint's spec check, 976 s of CPU in the CI run of
01be10e, docs/notes.md).

## model_match, cal_model (command benches meas/model_match.py, meas/cal_model.py)

model_match runs the real-number model against the transistors (`python3 -m meas.model_match`,
once for each corner); cal_model gives the offset after calibration by the controller's search on
the model (`python3 -m meas.cal_model`, once for each corner and sample). Their formulas and the
runs' sequences are in docs/model.md.

Cost (CI run of ec6cb06, eight runs at once; read from each run's log and its files' times):
model_match 3.2-3.4 minutes of CPU a corner (block run 0.9, ramp 2.3-2.5, the two at once); cal_model
23 s a sample on average, 27 s at most (the offset_dc deck 4.7 s, the transfer run 10.6 s, the
comp_offset deck 6.1 s, the model's two runs 1.9 s, on average over the 63 runs).

## logic (command bench meas/logic.py)

The controller's self-checking bench around the model, every case and the reset test
(`python3 -m meas.logic`); what the bench checks and its cases are in docs/notes.md (Logic bench).

Cost: about 13 s wall on one core (0.5 s a calibration case), 20 s through signoff (docs/notes.md).

## crossings (benches/crossings.sh, make crossings)

Each block's shortest bench once at the crossings that the specification's ranges allow, outside
CI. Supply and temperature crossings move a corner of signoff/ullint.toml with --at; the passives
crossings are corners of benches/design.toml. Each run's own table (signoff sim's spec/table.md) is
gathered into build/crossings/table.md; the figures are read there and recorded in docs/notes.md. A
failed run fails the target. Usage: benches/crossings.sh [JOBS] (default 4 runs at once); the
benches run are CROSS_BENCHES (default gain loop settle droop comp_offset tgate_ron offset_dc
sa_offset dac_levels cap_ratio). The drawn leaves' benches (sa_offset, dac_levels, cap_ratio) run
from benches/design.toml, which lists them, with their rows' mismatch samples (30, 20, none).

Cost: about 20 minutes on 4 cores (README).
