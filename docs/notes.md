# ullint design notes

Design failures met on the way (what failed, its cause, its fix), attempts at missed limits, and the
cost of the simulations. Figures name the run that made them and their view. The older entries
(before the blocks were drawn) are from the schematic unless they say otherwise; since 2026-12-26 every
leaf is drawn and the channel's rows run on the extracted leaves (section "The whole channel drawn").

## Design failures

### tgate
- Ron: the smallest lvt devices (nfet 0.42 um, pfet 0.84 um) gave 46 kohm at 0.8 V at ss, 1.62 V,
  -40 C (budget 20, DR-1); 0.42 um lvt nfet fingers are about 3x weaker per um than 0.5 um ones.
  Fix: nfet 1.0 um as two 0.5 um fingers, pfet 1.68 um: 16.2 kohm (bench tgate_ron at ss).
- Leakage: one nfet finger leaked 1.9 pA net out of the held side at ff, 105 C (budget 1.5 pA on the
  hold capacitor, DR-8). Fix: two fingers with the shared drain on side b, which goes on the held
  node: 0.3 pA (dev run at ff, 105 C).
- Drawn (layout/tgate.tcl, 2026-12-26): the extracted switch read 19.8 kohm at 0.8 V at ss, where the
  schematic read 16.2 (`signoff run signoff/tgate.toml`, tgate_ron at ss). Cause: ngspice picks a
  kit model bin by a device's total W, so the schematic's W = 1.0, nf = 2 ran the bin of a 1.0 um
  finger, while the layout extracts two 0.5 um fingers (bin 0.42..0.55 um), weaker at 0.8 V with body
  bias (a flat deck of the kit's devices gave 19.8 kohm for two 0.5 um fingers, 16.1 for W = 1.0,
  nf = 2). Fix: M1 1.2/0.15, nf = 2 (0.6 um fingers, bin 0.55..0.64 um): 16.8 kohm extracted at ss
  (1.81 at tt, 1.09 at ff). Its cost: the held side's net leakage at ff, 105 C, 1.98 V, read from the
  extracted netlist with b held at 0.8 V and a at 0.5 or 1.1 V (an ngspice deck by hand): 1.43 pA into
  b, against 0.44 pA that the W = 1.2 schematic gives (bins again); inside the 1.5 pA budget (DR-8),
  with 5 % to spare.
- Layout, first cut: with the kit's alternating gate contacts at L = 0.15 the second finger's
  contact lay under the diffusion, where the strip wires run: a and b shorted (LVS). Fix (draw.tcl):
  such islands are drawn with every gate contact on top and the pads joined into one bar. The two
  strips of the vss dummy on one rail left a 0.12 um m1 notch between their via pads (met1.2). Fix:
  pads of one net on one rail closer than 0.46 um are joined. The a and b rails and trunks side by
  side coupled 2.3 fF across the open switch; with the supply rail between their rails and the gate
  trunks between their trunks, 0.96 fF.

### sa_comp
- Hysteresis: an SR latch of NANDs hung straight on the StrongARM outputs loaded them unequally
  with its state: 2.25 mV of hysteresis on a rising staircase. Fix: inverters, then a NOR latch:
  under 0.1 mV either way.
- Floating tail: during precharge the tail node coupled inp to inn through the pair's gate
  capacitance, so a move of vsamp shifted the isolated vhold: about 1 mV of systematic offset at ss,
  0.5 V. Fix: the tail is held at vdd while strobe is low.
- Slow decision at low common mode: the tail precharge kicked both inputs down 60-80 mV at 0.5 V, ss,
  -40 C: 97 ns against the 100 ns budget. Fix: latch nfets lvt 4/1, latch pfets 2/0.5: 66 ns.
- Idle leakage: pfet_01v8 leaks about 0.1 uA/um when off at ff, 105 C: 280 nA idle. Fix: hvt pfets
  where they are off while idle: 1.8 nA.
- Bench: at ngspice's default reltol (1e-3) decisions within 0.25 mV of the threshold came out in
  either order. Fix: the comp_offset deck sets reltol = 1e-4 (1e-5 and 1e-6 give the same offsets).

### ota_cfc, ddsb_bias, trim_dac
- Bias switch off at ss: a pfet series switch in the vbp branch, passing about 1.0 V, was off at ss,
  -40 C; the op-amp collapsed and its operating point failed. Fix: an nfet foot switch on bp_en.
- Missing model: nfet_01v8 0.42/20 has no usable model at ss, -40 C ("Pclm < 0", fatal). Fix: W = 0.5
  um for the long devices.
- Low gain from lvt devices: lvt cascodes (gm ro about 25) and lvt sources at low VSD gave 53-55 dB.
  Fix: regular pfet cascodes, longer sinks, more VDS margin: about 75 dB (bench gain at tt).
- Mirror ratios drifted with corner: unmatched finger widths and VDS starved the folding branch at
  ss. Fix: identical unit fingers and a cascoded vbp diode.
- Gain collapse at ss, 105 C, 1.62 V: the strong-inversion vcp diode (L = 32) tracked the
  weak-inversion cascode poorly with temperature: 49 dB at vout 1.1 V. Fix: L = 16 composite:
  68.5 dB (bench gain, crossing ss at 105 C).
- vcp kicked vbp: each bias turn-on kicked vcp by about 40 mV, which through the vbp diode's cascode
  left the P tail 2% off 400 ns after bias on at ss. Fix: 1 pF MIM on vcp and on vcn.
- Slow recovery after large steps: a 0.2 V step starved the mirror, the folding node fell to about
  0.2 V and settling overran by about 100 ns. Fix: clamp devices on the folding nodes and current
  moved from the P tail to the top sources (settle at tt from 1001 to 903 ns).

### Off-phase hold, turn-on and the held trim line (RV-2, RV-3)
Traced in design runs of the settle deck (tt, schematic) with the op-amp's device currents saved:
- vout sank about 5 nA in the off-phase (40 mV over the off-phase at tt, 135 mV at ff, 105 C, with
  2 pF on it; 0.4 V in the channel): with the bias off, the bottom mirror is off and bfb rises to vcn
  less a VGS (0.45 V), where the clamp MQB (a 0.42/2 nfet diode on bfb) conducts: MCNB carried 5.0 nA
  from out into bfb and MQB sank 4.8 nA of it. Removing the clamps cut the drift 15-fold but cost
  40 ns of settling (bfb swings to 1.77 V in a step). Fix: the clamps' sources go to vss through
  MQSA, MQSB (2/0.5, gate vbn), on only while the bias is. Off-phase fall of vout (settle deck, 2 pF
  connected): 40 -> 7.7 mV (tt), 5.3 -> 4.1 mV (ss), 135 -> 4.4 mV (ff, 105 C); settle_ns unchanged.
  In the channel's case (droop deck, next stage switched by vout_valid, 105 C) vout now falls 46 /
  101 / 21 mV over the off-phase at tt / ss / ff (it fell 0.75 V at tt, 105 C before).
- Turn-on dip: most of the 57 mV was the off-phase drift above; measured from the level just before
  bias-on, vout dips 10-13 mV at every corner and is back within 0.2 us, before p2 closes. The folding
  nodes still fall to 0.12-0.25 V for about 100 ns: the N tail's rail vbn is back in about 60 ns and
  vbp in about 220 ns (0.8 pF of source gates slewed by 2 uA). Tried: a long vbn switch (L = 6 and
  20 um) to slow the N side (dip 10.8 -> 8.5 mV, vbp's restore 30 ns later: not kept); stronger fold
  clamps MRA, MRB (1/0.5 and 3/0.5: fold nodes held at 0.28 / 0.40 V, dip 9.7 / 9.3 mV, no settling
  gain: not kept); current-limited fold clamps switched by vbp (no change to the drift: the clamps
  were not its cause; not kept). Left as it is: the dip ends before the transfer.
- restore_ns read 680-810 ns because the settle deck judged the rails up to p2's opening: the rails
  are back within 0.5 mV 220-250 ns after bias on, then the transfer's fold-node swings kick them
  4.5-9.4 mV through the bias devices' gate-drain capacitance. The deck now prints the restore
  (judged before the transfer) and the kick (kick_mv) apart.
- Restore at ss with ota_cfc drawn: restore_ns 437 ns (budget 400). vbn lagged MB0's node by 25 mV at
  100 ns (MSWN, the least nfet, passes 0.73 V with 0.9 V of gate drive at ss, -40 C) and overshot 6 mV
  as the N tail came on; vbp reached its level only at 350 ns (2 uA into about 1 pF with the drawn
  sources' wiring). Fix: MSWN 1/0.15, MB1 three fingers of MB0 (3.1 uA, MPD nine fingers, MSP
  1.5/0.15): restore_ns 298 / 299 / 304 ns at tt / ss / ff (settle deck, ota_cfc extracted, the rest
  schematic), settle_ns 774 / 840 / 753 ns; 1 uA more while the bias is on (about 0.2 uW).
- Held trim line (RV-3): gline fell 70 mV at every bias-off and took the whole on-phase to climb
  back. Two causes, found from gline's waveform: (1) at bias-off each unit's drain falls to vss and its
  channel leaves saturation, taking charge from the gate line (about a third of the channel charge of
  63 units at VGS - VT of about 0.1 V: 150-200 fC); (2) the diode MDD's gates were on its own node dd,
  which fell to 0 in every off-phase, so at bias-on MSG shared gline's charge with 12 discharged diode
  gates and the 0.39 uA feed recharged both over 2 us. Fix: the diode's units have their gates on
  gline and only their drains on dd, so every unit on the line leaves and re-enters saturation
  together and gives back at bias-on what it took at bias-off; the feed MF is three fingers (1.17 uA)
  for the loop's gm, and the diode 30 units so that Iu = 39 nA (mean step 0.491 mV at tt over 20
  samples; 27 units gave 0.546 mV, offset_dc). dac_line_ns
  1.87 us -> 1.24 us (tt, settle deck): the line stops moving (within 0.1 mV of its end-of-on-phase
  level) about 1.5 us after bias on, before p2 opens at tick 4, where the transfer's end value is set
  (design run with a 36-unit diode). At tt the line lies 0.12 mV from its DC level (offset_dc's case)
  when p2 opens (settle deck and a DC operating point, 30-unit diode): 0.4 % of Iu, about 0.12 LSB
  at the ends of the range. Not met: the architecture's 'within a tenth of an LSB through the
  off-phase and the transfer' (0.13 mV of gate voltage for a tenth of an LSB at the range's ends, in
  weak inversion): the line still falls 63-82 mV (dac_drop_mv) in every off-phase, while the units
  are off, and is about 10 mV low when p2 closes. No topology that cuts the units' current with
  the bias off and keeps their channel charge was found in the time given; listed in signoff/pending.
  Baseline for the attempts below (signoff sim signoff/ullint.toml settle --corner tt, 2026-12-25,
  ota_cfc and ddsb_bias extracted, trim_dac schematic, run build/dac/base): dac_drop_mv 73.4, dac_line_ns 1265,
  settle_ns 742.9, restore_ns 301.7.
- Held trim line, attempt 2 (not kept): the units' current cut at their sources instead of their
  drains. Each bit's units had their drains on the steering node sk (the series switch gone from the
  drain side) and their sources on uk, with a source switch MSk (0.42/0.15, one per unit: mult = 2^k,
  so every unit sees the same drop) to vss; the diode MDD had the same switch (mult = 30) on its
  sources. Same bench and corner (run build/dac/srcsw): dac_drop_mv 0, but only because the line
  rose: it stood at 1.086 V at the end of the off-phase against 0.652 V when on (+434 mV);
  dac_line_ns 1245, settle_ns 743.0, restore_ns 301.0. Cause: with the source switch open, a unit's
  source rises and its gate, floating on gline, follows through the channel's gate-source capacitance
  (the units sit in moderate inversion at 39 nA, VGS 0.65 V, so that capacitance is most of the gate's):
  the units bootstrap, stay on and carry the sources, the line and the folding nodes' charge along
  until the sources reach the folding nodes (fold_a fell from 1.56 to 0.67 V just after bias-off, design
  run). At bias-on the sources return to vss and the line comes back to within 2 mV at once, so
  the on-phase was as before: the line's recovery in the transfer is set at bias-on (below), not by
  the off-phase state. A floating gate cannot hold its unit off from the source side.
- Held trim line, attempt 3 (not kept): a faster diode loop. What the waveforms showed (design runs of
  the settle deck, tt, gline and dd saved): at bias-on the line comes back to within 21 mV of its level
  within 3 ns, then falls another 20 mV in the first 100 ns (the fold nodes dip to 0.19 V and the units'
  drains with them, and the diode sinks from gline while vbp and MF come back), and the diode loop
  takes it up with a time constant of about 0.26 us (the line's gate load over the diode's gm), which
  sets dac_line_ns. Two design runs backed this: an ideal source closing MSG 300 ns after bias-on gave
  dac_line_ns 1013 (the units' part of the dip stays, and the loop still sets the tail); 30 dummy units
  on gline with source and drain on a local inverter of bn_en (vss while on, vdd while off), whose
  channel charge offsets the units', left the line 4.6 mV above its level in the off-phase (28 would
  null it) but did not change the dip at bias-on, and their gate load slowed the loop (dac_line_ns
  1645). Change: the feed MF from three to six 0.84/2 lvt fingers (W 5.04, nf 6: 2.34 uA at tt) and
  the diode MDD from 30 to 60 units: Iu stays 39 nA (nominal step 0.503 mV with either, offset_dc
  with --samples 0, runs build/dac/odc_base_nom and build/dac/odc_d60), the loop's gm doubles for
  1.3 times the line's gate load (123 unit gates against 93). Figures (signoff sim settle, trim_dac
  schematic, ota_cfc and ddsb_bias extracted): at tt (run build/dac/d60) dac_line_ns 1265 -> 934,
  dac_drop_mv 73.4 (unchanged: the units still leave saturation at bias-off), settle_ns 742.9 ->
  773.8, restore_ns 301.7 -> 306.5 (the feed's three more fingers on vbp; the settle cost was not
  traced further); at ss (run build/dac/d60_ss) settle_ns 837.5, restore_ns 313.6, dac_line_ns 1029,
  dac_drop_mv 65.4. offset_dc at tt (20 samples, run build/dac/odc_d60): mean step 0.515 mV (worst
  0.565, at most 0.7; 0.491 with the 30-unit diode, other mismatch draws), worst DNL 0.33 LSB (at most 0.5), the offset at least 13.7 mV inside the
  range, nominal DNL 0.043 LSB; ss and ff not rerun. Cost: 1.17 uA more while the bias is on, about
  0.26 uW on average (2.5 us in 20 us; estimated, the power bench not rerun). benches/ota_gain.sp's
  DAC fixture follows (six feed fingers, 60 diode units): at DC the feed's current on the op-amp's
  supply doubles, i_ota_ua 22.60 -> 23.76 uA, the units' current is unchanged (i_dac_a_ua 1.252) and
  gain_min_db stays 74.48 dB (signoff sim signoff/ota_cfc.toml ota_gain, tt, ota_cfc extracted, runs
  build/dac/gain_base and build/dac/gain_d60). Still not met: the line falls 73 mV in every
  off-phase and is about 0.9 us from within 0.5 mV of its end value after bias-on; the dip at bias-on
  (fold nodes and the diode while vbp returns) is what remains to remove. Not kept: it leaves the
  aim unmet, costs 0.26 uW and 31 ns of settling at tt that were not traced, and was not run at ff
  nor through calibrate; trim_dac stays with three feed fingers and a 30-unit diode. The held line
  stays in signoff/pending with its best figures.
- The trim level in a transfer against the DC level (RV-7): bench trim_levels of
  benches/design.toml (meas/trim_levels.py; design runs only): the offset_dc deck, then a four-transfer
  run of the integrator (timing table, gear, reltol 1e-4) at codes 0, 16, 32, 48 and 63; each code's
  level (d0(code) - d0(32)) / (Cs/Ci) against os(code) - os(32) of the same die. Runs `signoff sim
  benches/design.toml trim_levels --samples 0 --corner tt|ss|ff` (2026-12-26, ota_cfc and ddsb_bias
  extracted, trim_dac and tgate schematic): the transfer's level is 1.7 / 1.9 / 1.8 % larger than the
  DC level at tt / ss / ff, in LSB of the DC mean step at codes 0, 16, 48, 63: -0.53, -0.26, +0.30,
  +0.54 (tt), -0.54, -0.26, +0.27, +0.63 (ss), -0.56, -0.27, +0.28, +0.53 (ff); the reset level of
  each run equals the DC level of its code within 0.05 mV (the same die). Not within the 0.1 LSB that
  RV-7 asks, except within about six codes of 32. Traced at tt, code 0 and 63 (design runs on copies
  of the run's decks, nodes saved): (1) the held line stands 0.38 mV above its DC level when p2 opens
  (0.6534 against 0.6530 V), since vbp is still 0.48 mV from its DC level there and the feed MF
  follows it: about 1.1 % more unit current; (2) the summing node's deviation at p2's opening is
  within 0.06 mV of the DC offset at both codes, but the transfer moves vout by about 1.2 % more than
  Cs/Ci times it, and 10 fF more on Cs's right plate (csr) raises the ratio from 1.017 to 1.047: the
  charge that csr's own capacitance (switch junctions, the top plate's wiring) takes as it moves from
  vcm to the summing node counts in an offset's transfer and not in a signal's. Not understood: with
  the DAC's vbp held at its DC value by a bench source (the line then equal to its DC level at p2's
  opening) the ratio rose to 1.03, where (1) alone would bring it to about 1.006. Not fixed: (2) is the
  integrator's, not the DAC's, so cascoded units would not close it; listed in signoff/pending
  (trim_level_transfer). The model takes d0 at code 32 from a transfer and the other codes' levels
  from the DC deck, so its level is off by at most 0.1 LSB for the pre-trim offsets of the 60 seeds
  (at most 2.9 mV, six codes) and by up to 0.4 LSB at the ends of offset_cal_span's planted range.

### Settling margin (RV-2)
The 800 ns aim at every corner was tried on the schematic (settle deck, signoff sim):
- Attempt 1: top sources MSA, MSB from 22 to 28 fingers (rising slew current 7.7 -> 9.8 uA): settle at
  ss 882 -> 843 ns (0.5 mV criterion, design deck).
- Attempt 2: with it, the N tail from 11 to 14 fingers (Gm and falling slew): 818 ns at ss, 758 ns at
  tt (0.5 mV criterion); with the settle deck's 0.2 mV criterion 787 / 855 / 794 ns at tt / ss / ff.
  Kept: op-amp plus DAC on-current 22.6 uA (was 17.7), about 0.9 uW more on average.
- Attempt 3: top sources 34 and 40 fingers (schematic, ss, 0.5 mV criterion): 822 -> 800 -> 789 ns
  on the rising step, 796 -> 780 -> 788 ns on the falling one: not kept (2 and 4 uA more while on
  for 20-30 ns).
- With ota_cfc extracted (the rest schematic): 784 / 832 / 732 ns at tt / ss / ff; with the faster
  restore of ddsb_bias (below) 774 / 840 / 753 ns.
What is left at ss is about 200 ns of slew (0.33 V at 1.9 V/us after the transfer's wrong-way kick)
and a linear tail slowed by the bias rails' recovery from the transfer's kick (kick_mv 5-13 mV; vcn and
vcp recover through their 0.18 uA branches). Faster rails would need more static current in the
vcn/vcp branches, which the off-phase budget (0.5 uA) does not allow.

### Layout of ota_cfc (layout/ota_cfc.tcl)
- LVS counted the dummies: dummies with the gate on a rail and source and drain shorted on a signal
  node stay devices (13 nfet groups against 9); only dummies with gate, source and drain on one net
  are dropped. Fix: every dummy fully shorted, rows ordered so that the end strips are source strips
  (input pairs AABBBBAA, the sources in two-finger units with vdd at the ends).
- Magic LU.3: a p-diffusion lay more than 15 um from an n-tap in one 34 um wide vdd ring. Fix: two
  rings (sources; cascodes, tail and clamps).
- A GDS with no transistors while Magic exited 0: cells saved by a path were not found by getcell.
  Fix: the script works inside build/layout and saves by bare name; the make target checks for a
  fresh GDS and for error lines, since Magic exits 0 after a Tcl error.
- Stale geometry: `load ota_cfc` read the previous run's .mag and drew over it. Fix: old .mag and
  .gds are deleted first.
- fold_a and fold_b rails side by side coupled 26 fF. Fix: rail order A side, quiet rail, B side, and
  the fold trunks apart: 3.3 fF.
- Redraw for the resized op-amp: the clamps and their switches in one row made group N2 too wide and
  the script stopped (groups of different nets too close). Fix: the clamps in the MCNA/MCNB row, their
  switches below them in the MKA/MKB row.
- Extracted against schematic: the kit's corner threshold shift delvto scales with an instance's total
  w, not w/nf, so a device drawn as separate fingers differs from its nf = N schematic instance: the
  op-amp's supply current is -6 % at ss and +4.5 % at ff extracted (ota_gain bench).

### Layout of ddsb_bias (layout/ddsb_bias.tcl)
- vcp, a static cascode gate held by 1 pF, had its PD gate rail beside the switched vbp and bp_en
  rails over 23 um: 4 and 3 fF. Fix: rail order vcp (next to the devices), vdd, the rest, bp_en; the
  vcp trunk 1.3 um from vbp's: 1.9 and 0.3 fF.
- Redraw for the resized bias (MSWN 1/0.15, MB1 3/1 nf=3, MSP 1.5/0.15, MPD 7.56/2 nf=9): the
  trunks stood at fixed x and fell inside the widened PD group. Fix: trunks and the bp_en_b pin are
  placed from the groups' sides (PD.r+0.83, NM.l+0.93, ...).
- The script refused two trunks 0.3 um apart (bn_en, bn_en_b), the m3 spacing itself, by float
  rounding. Fix: the check allows 0.299 um.
- LVS: pfet_01v8_lvt 2 in the layout against 1, 17 nets against 16. With nine MPD fingers the
  island's right end strip is pdx, so the right dummy (gate on its strips' net) had its gate rail on
  pdx with nothing joining it to pdx's strip rail: a floating gate, so not a dropped dummy. Fix: a pdx
  trunk in PD joins the two rails. pdx's gate rail lies between vbp and bp_en (bp_en to pdx 3.2 fF);
  with it next to vdd instead restore_ns moved by under 1 ns, so the order was kept.
- MB1:MB0 is 3:1, which has no common centroid in one row: MB1's three 1/1 islands about MB0 (BABB),
  dummies on vss at both ends; MB1's centroid lies 2/3 of an island pitch from MB0's.
- Result (signoff run signoff/ddsb_bias.toml, extracted layout, c parasitics): SIGNOFF PASS; DRC 0
  errors (the kit's KLayout deck and Magic's full rules), LVS match, 2586 um2, 293.7 fF of wiring;
  bias_restore restore_ns 235 / 222 / 268 ns at tt / ss / ff (vbp the slower rail; vbn 117 / 140 /
  102 ns), against the limit of 1000 ns and the aim of 400 ns.
- Channel with ota_cfc and ddsb_bias both extracted (signoff sim signoff/ullint.toml settle --corner
  ss, the rest schematic): settle_ns 840, restore_ns 313, kick_mv 11.4; with only ota_cfc extracted
  840 and about 300.

- The two block scripts held the same 200 lines of drawing code. Fix: it lives in layout/draw.tcl,
  which each block script sources after its tables. Checked: the 27 .mag cells that `make layout`
  writes are the same line for line before and after, timestamps aside; `signoff run` on
  signoff/ota_cfc.toml and signoff/ddsb_bias.toml gave SIGNOFF PASS, and the planted layout fault,
  now a patch of draw.tcl, was caught by lvs (2026-12-25).

### Layout of int_caps (layout/int_caps.tcl)
- A script of its own, not draw.tcl: an m3 trunk can't reach Cs, which has units on all four sides
  (m3 is the bottom plates' layer). The plates' nets leave below (met2: csl, vout, via2 in the met3
  margin right of each capm) and above (met5: csr, sum), so the plates shield the driven nets from
  the held ones; every Cs and Ci unit has a dummy on each side. Edge dummies 5 um across, not a
  unit's 22 um: 9,516 um2 instead of about 15,600.
- Dummies: LVS drops them. Both plates on vss (met4 over the whole dummy joins its top plate to the
  kit's via3 strip), and signoff's compare drops a device whose ends are one net: 25 MIM devices
  extracted, 20 of them vss to vss, LVS match with the five of the schematic. No dummy in the
  schematic; vss is a port for the dummies and the p-tap ring.
- Magic "Can't overlap those layers" at each via4 placed at a top plate's centre: the whole met4 top
  plate lies over the kit's MIM contact (mimcc), which Magic can't stack a via on. Fix: the via4 just
  above each plate, joined to it by a met4 stub (as draw.tcl's stubs), the rows 1.6 um apart
  instead of 1.2.
- The vss label fell on a via stack of the p-tap ring (Magic moved it to via3). Fix: on the met4
  frame's corner.
- signoff refused the first cap_ratio deck: it never used {vdd}, which the row's corners set, and the
  locked row has no reason to give. Fix: csl's DC level is vdd/2, the middle of the input range (the
  kit's MIM model has no voltage coefficient, so only the operating point moves).
- ngspice "indexing a scalar (frequency)" in the one-point AC run. Fix: frequency without an index.
- Extraction adds 44.0 fF from each unit's top plate to its bottom plate (met4 over met3 through the
  capm; ddsb_bias's extracted netlist has 63.6 fF vcp to vdd and 65.5 fF vcn to vss beside its two
  units, that and their wiring): Cs reads 1.043 pF and Ci 4.173 pF
  at tt extracted, 0.999 and 3.996 on the schematic (cap_ratio's cs_pf, ci_pf). Every unit carries
  the same, so the ratio keeps; the channel's capacitors are 4.4% larger extracted. What differs:
  sum to vout 176.82 fF against 4 x 44.04 = 176.15 for Cs's pair: 0.67 fF where met5 sum crosses the
  Ci's met3 margins, the ratio error of 0.016%. csl to sum 0.005 fF, csr to vout 0.003 fF, csl to
  vout 0.26 fF; bottom plates to vss (the substrate under the p-tap ring) 21.4 fF on csl, 82.3 on
  vout (the old estimates: 25 a unit).
- Result (signoff run -j 2 signoff/int_caps.toml, extracted layout, c parasitics, 2026-12-26): SIGNOFF
  PASS; DRC 0 errors (the kit's KLayout deck and Magic's full rules), LVS match, 9516 um2, 387.5 fF
  of wiring; cap_ratio ratio_error_pct 0.0156 / 0.0139 / 0.0176 % at tt / ss / ff (g 0.249961 /
  0.249965 / 0.249956), against 0.5 %; on the schematic (signoff sim signoff/int_caps.toml cap_ratio
  --schematic) 1.2e-6 / 1.5e-6 / 0.9e-6 % (g 0.25).
- Channel at tt (signoff sim signoff/ullint.toml BENCH --corner tt, ota_cfc and ddsb_bias extracted,
  2026-12-26), with the five capacitors and their bottom-plate estimates in spice/integrator.spice
  (before), with int_caps's schematic and the wiring estimates only (schematic), and with int_caps
  extracted (a copy of signoff/ullint.toml with int_caps's layout key, not kept):
  settle_ns 742.8 / 767.1 / 774.2 (restore_ns 307.4 / 305.8 / 304.1); loop pm_deg 84.70 / 84.57 /
  85.05, ugf_mhz 6.21 / 6.44 / 6.03, pm_reset_deg 73.80 / 73.03 / 73.76; noise_uv 125.9 / 125.9 /
  124.1 (amp_uv 87.0 / 87.0 / 84.4; the noise deck had no bottom-plate estimates). The schematic
  lost 100 fF on vout and 25 fF on csl; extracted, both come back and Cs and Ci grow 4.4%. Why
  settle_ns rises by 24 ns with less load on vout was not traced; the margin at tt is 226 ns.
  At ss with int_caps extracted (the same copy, --corner ss): settle_ns 857.3, restore_ns 313.1,
  against 840 in signoff/pending's settle_aim_800ns (before int_caps); the ss runs before and with
  the schematic were not made.

### Layout of trim_dac (layout/trim_dac.tcl)
- Plan: the 93 units (63 and the diode's 30) in 19 rows of a left pair, a centre single and a right
  pair (a pair is two 0.5/20 fingers about their shared drain strip; the single stands on its own
  diffusion on the array's axis), a dummy at both ends of every row and a dummy row above and below;
  the map is point-symmetric about MU0 (the middle row's single), and the script refuses a map whose
  counts or centroids are off. From Magic's extraction (the device positions in its flat.ext): every
  bit's centroid lies on MU0's gate within 0.005 um, the diode's 0.15 um below it (its rows +-1 and
  +-9 carry one rail fewer). The switches stand in a column beside the array, a row a bit (MAk | MSk |
  MBk between dummies on vss), the feed MF below them.
- LU.2 (Magic's full rules, 104 errors): one p-tap ring round the whole array left its middle rows
  more than 15 um from a tap. Fix: three rings of seven rows, cut symmetric about the middle row.
- met2.2 (16 errors): a unit drain's rail from the array and its rail from the switch column, both
  drawn out to one trunk between them, lay 0.08 um apart; before that the script refused the
  column's vss rail running into the array's gline rail. Fix: each such net has a trunk beside the
  column and one over the array, joined by an m4 strap; the column's vss joins the array's by a
  strap above the block.
- fold_a and fold_b unequal: the first cut gave them 11.0 and 13.9 fF of wiring; bn_en's trunk beside
  fold_a's coupled 2.1 fF into it (0.03 fF into fold_b), the unit drains' rails beside fold_b's 5 fF.
  Fix: fold_a and fold_b trunks mirrored next to the column, the bit lines one column out, bn_en 4 um
  away; vss dummies at both ends of every switch row (their rails also tie the column's ring, tied
  only through the substrate before); the rail order steering node, fold_a, vss, fold_b, unit drain:
  12.0 and 11.4 fF (fold_a to bn_en 0.83 fF, to t_k 1.30 fF; fold_b to t_k_b 1.08 fF).
- gline coupled 93 fF into the unit drains while their rails lay first below the diffusion. Fix: vss
  first below the diffusion: 17 fF.
- Held line slower with the block drawn: with every rail the row's whole width and the array's
  trunks at its left end, the diode's drain dd carried 472 fF of wiring (the schematic estimated
  2 fF), u5 282 fF, gline 1.0 pF (10 fF estimated). dd falls in every off-phase and shares its charge
  with gline when MSG closes. Settle deck (signoff sim settle of a temporary copy of ullint.toml with
  trim_dac's layout key, against signoff/ullint.toml; ota_cfc and ddsb_bias extracted; 2026-12-26):
  at tt dac_line_ns 1614 against 1264 with trim_dac's schematic, settle_ns 797.9 against 742.8,
  restore_ns 327.8 against 303.9; at ss dac_line_ns 1943 against 1259, settle_ns 794.4 against 834.5.
  Fix: layout/draw.tcl's new option trimrails (a block's choice, off by default: a rail only over its
  own connections and out to its trunk, vss's aside; the 31 .mag cells of ota_cfc, ddsb_bias and
  tgate are unchanged line for line, timestamps aside) and the trunks of dd and the unit drains over
  the centre column, their straps above the array: dd 119 fF, u5 133 fF, gline 894 fF. Same runs:
  at tt dac_line_ns 1474, settle_ns 783.2, restore_ns 319.4, dac_drop_mv 66.8 (73.5 on the schematic);
  at ss 1180, 805.1, 329.1, 58.9 (1259, 834.5, 311.5, 65.3). Left: at tt the line comes back 210 ns
  later than on the schematic; gline's 0.9 pF lies in the units' gate contacts and their rails (the
  rail pitch is draw.tcl's).
- dac_dnl missed on the first cut (signoff run -j 2 signoff/trim_dac.toml, 2026-12-26, extracted):
  SIGNOFF FAIL, 0.70 / 0.78 / 0.62 LSB at tt / ss / ff, all at sample 11 (ss sample 17 0.50). Cause:
  the circuit's spread, not the drawing. dac_levels on the schematic (signoff sim --schematic, tt,
  --seed 1, 2, 3: 60 samples) gives a sigma of 0.19 LSB for the DNL at code 32 (3 sigma 0.57, against
  DR-4's 0.5 LSB at 3 sigma) and one sample above 0.5 (0.52); the first cut's 60 extracted samples
  a sigma of 0.18 to 0.26 by set and two above 0.5. Extraction numbers the devices in its own order, so sample k is another die than
  on the schematic: of nine 20-sample sets at tt (schematic, first and final cut, seeds 1-3) four
  have a sample above 0.455, which fails at ss (ss reads about 1.1 times tt). The final cut (the same
  units; its devices numbered otherwise by the switch rows' dummies) draws a passing set at seeds
  1-20; with --seed 3 it reads 0.47 at tt and 0.518 at ss. Not fixed: the circuit is the schematic's.
  Design run (not kept): units 1.0/20, twice the gate area (the table's W column doubled, the same
  map; LVS match, LU.2 fails with seven-row rings): sigma 0.148 at code 32, worst 0.40 / 0.46 / 0.34
  over samples 1-20 (signoff run of a configuration in build/), at twice the gate load on gline,
  whose recovery RV-7 is measuring.
- MF drawn as three 0.84/2 fingers (the schematic's nf = 3 device simulates the 2.52 um bin):
  offset_dc with --samples 0 at tt (temporary copy of ullint.toml, trim_dac extracted) gives a mean
  step of 0.5040 mV and a DNL of 0.0427 LSB, against 0.5032 mV and 0.0429 LSB with trim_dac's
  schematic (signoff/ullint.toml, same day; README: 0.043 LSB).
- Bench dac_levels: the folding nodes held at vdd - 0.24 V, the level of the gain fixture at vout
  0.8 V (a copy of benches/gain.sp printing v(fold_a), v(fold_b), ota_cfc, ddsb_bias and trim_dac
  extracted: 1.561 / 1.422 / 1.710 V at tt / ss / ff; ota_gain.sp's nodeset of 1.4 V is only a
  start); vbp from a kit copy of ddsb_bias's on-state branch (1.181 / 0.814 / 1.563 V, the gain
  fixture's 1.180 / 0.813 / 1.563); a DC operating point a code, refused unless the inverters and
  bn_en reached their levels.
- Result (signoff run -j 2 signoff/trim_dac.toml, 2026-12-26, extracted layout, c parasitics):
  SIGNOFF PASS; DRC 0 errors (the kit's KLayout deck and Magic's full rules), LVS match, 16146 um2
  (169.4 x 95.2 um), 1347 fF of wiring; dac_dnl worst 0.430 / 0.469 / 0.390 LSB at tt / ss / ff,
  all at sample 7 (means 0.18 / 0.20 / 0.16), a passing draw as above; nominal (signoff sim
  dac_levels --samples 0): mean step 79.96 / 75.81 / 84.67 nA, full scale 5038 / 4776 / 5334 nA,
  DNL 0.035 / 0.031 / 0.037 LSB. Not run: the whole channel with trim_dac extracted, other than the
  settle and offset_dc runs above.

### Layout of sa_comp (layout/sa_comp.tcl)
- The hold capacitors moved into sa_comp (C1 on inp, C2 on inn, top plates on the held nodes) and its
  Cw loads out. The kit's MIM model has a mismatch of its own, so each seed draws another die:
  comp_offset on the schematic reads 1.06 / 1.02 / 1.10 mV at tt / ss / ff (`signoff sim
  signoff/ullint.toml comp_offset --corner X --samples 30`, 2026-12-26), 0.81 / 0.79 / 0.89 before. A
  sigma of 30 samples carries about 13 % of standard error: 100 seeds of sa_offset at tt read 1.01 mV
  on the schematic and 0.88 mV extracted (`signoff sim signoff/sa_comp.toml sa_offset --corner tt
  --samples 100`, with and without --schematic, the final layout).
- First draw: the pair's rows stacked their strip rails da, vss, tail, db, so tail lay beside db's
  rail only (db-tail 12.9 fF, da-tail 7.4 fF): nominal offset +2.6 / +1.9 / -2.6 mV at tt / ss / ff
  extracted, -0.125 mV on the schematic (sa_offset, `--samples 0`). Fix: a rail order per group
  (draw.tcl's grouporder): tail between da and db, NP2's order NP1's with the sides exchanged, as its
  fingers are: -0.375 mV at every corner.
- The offset moves about 1 mV per fF of da-xa imbalance and 6 to 8 mV per fF of xa/xb-strobe
  imbalance (the integration phase gains only about 6 before the latch): with every extracted
  coupling set equal to its mirror's, in a copy of the netlist, the offset came back to the
  schematic's -0.01 mV (tt, 0.02 mV staircase). Causes met: strobe's gate wires crossing xa's rail
  only; a trunk of a pair longer than its mirror's beside a common neighbour (da's 4.5 um longer than
  db's, beside xa's: +1.4 fF); one-finger islands always drawn source first, so that M4 was a copy of
  M3, not its mirror, and other nets faced each other across the gaps (da-s 0.71 fF, db-r 0.36).
  Fixes: strobe's rail next to the devices, the pairs' rails as a palindrome, NL's order P's with the
  sides exchanged, trunks 1 um apart; draw.tcl's island flag flip (drain first) on the B side;
  dummies on vss beside Mt.
- Decision with 1 mV at ss, 1.62 V, -40 C and a 0.5 V common mode (the architecture's budget,
  100 ns; comp_offset `--at v0=0.5` on a copy of ullint.toml with sa_comp's layout): 160 ns extracted,
  59 ns on the schematic. The wiring put 29 fF on xa and xb and 25 to 28 fF on s, r, qb and cmp (the
  schematic estimated 2 fF); each inverter's output rail beside its input's (xa-s 9.4 fF, Miller)
  cost 28 ns alone (couplings zeroed in a copy of the extracted netlist).
- With xa's rail beside qb's instead (10.4 fF), decisions alternated near the threshold (cmp changed
  9 times on sa_offset's staircase at tt): qb and cmp hold the last decision and kicked it into the
  next. Fix: each side's inverter and NOR gate in two groups of their own beside the core (LPA/LNA,
  LPB/LNB, mirror images; m4 straps for xa, xb, qb, cmp), so that s, r, qb and cmp have no rail in the
  core: 132 ns; s and r 10.07 fF each.
- xa's rail beside xb's in the middle of each stack (5.6 fF): the supply rail between them, P and NL
  mirrored: 125 ns (xa, xb 22.3 fF). The 100 ns budget stays missed (Rows and budgets not met).
- sa_offset's staircase toggled at the threshold at ff, within the simulator's accuracy (cmp changed
  3 times in 6 of 30 samples of an earlier draw; the same run outside signoff's start-up file, once).
  Fix: the deck gives no offset_mv only when cmp changes more than three times or the threshold lies
  outside the staircase (checked with `--at dplant=0.01`: no offset_mv).
- inp's and inn's gate rails lie side by side in each pair row: 7.6 fF between the held nodes (0.7 %).
  comp_offset's first decision follows an operating point where both caps float at 0.81 V; at
  v0 = 0.5 V S6's sampling step couples -2.2 mV into the isolated vhold, so that decision comes out 1
  and only the falling edge is timed. In the channel vhold follows 0.7 % of vsamp's change between
  two samples. Couplings of inp and inn to strobe, cmp, qb, s and r: none extracted; to xa, xb 0.007 fF.
- Bins: M1/M2's 6 um fingers use nfet_01v8_lvt's 5.05..7 um bin, the schematic's W = 48, nf = 8 its
  7..100 um bin; the kit's Vt mismatch scales with total area, so each device's sigma is the same
  (0.56 mV). Every other device is drawn as one finger, as in the schematic.
- Result (`signoff run -j 2 signoff/sa_comp.toml`, extracted layout, c parasitics, 2026-12-26): SIGNOFF
  PASS; DRC 0 errors (the kit's KLayout deck and Magic's full rules), LVS match, 3846 um2 (50.12 x
  76.73 um), 307 fF of wiring (57.8 and 57.9 fF of it from the top plates to vss). sa_offset sigma
  0.80 / 0.78 / 0.83 mV at tt / ss / ff (30 samples, limit 2), mean +0.32 / +0.28 / +0.55 mV, decision
  3.3 / 4.9 / 2.7 ns (mean); on the schematic 1.22 / 1.19 / 1.38 mV (`--schematic --samples 30`).
  Nominal offset +0.175 / +0.175 / +0.425 mV extracted (0.05 mV staircase), -0.01 mV on the schematic.
- Channel's decision path with sa_comp extracted, tgate on its schematic (comp_offset `--corner tt
  --samples 30` on a copy of ullint.toml with sa_comp's layout key, not committed, 2026-12-26): offset
  sigma 0.92 mV, decision 3.6 ns (3.4..3.6 over the samples, sigma 0.09 ns); on the schematic the same
  day 1.06 mV and 2.6 ns (sigma 0.10 ns). At ss (nominal): 5.2 / 5.0 ns at 0.8 / 1.1 V, 125 ns at 0.5 V
  (schematic 3.4 / 5.0 / 59 ns). Not run: comp_offset's samples at ss and ff extracted, the crossings.
- layout/draw.tcl gained two options, both additive: grouporder (a rail order per group) and an
  island's fifth field flip. The 31 .mag cells of ota_cfc, ddsb_bias and tgate are the same line for
  line before and after, timestamps aside; `signoff run -j 2 signoff/ota_cfc.toml` gave SIGNOFF PASS,
  its planted draw.tcl fault caught by lvs (2026-12-26).

### offset_dc deck
- In ngspice's control language `let const.x = ...` cannot create a vector in the const plot: `RHS
  "abs(const.osv)" invalid`. Fix: every result vector is made in const before the loop.
- Direct Newton does not converge for these operating points (nor from a .nodeset, a dc sweep from
  the last code, or itl1 = 1000); each takes gmin stepping, about 12 s a sample. A failed point voids
  the run, and the post script refuses ngspice's transient fallback ('Transient op started').
- The first DAC (one feed finger, 12-unit diode) had a step sigma of 7-9 % with the same sample low at
  every corner (the shared feed and diode), and a mid-scale DNL sigma of about 0.21 LSB against the
  0.12 in the schematic's note (the units are near weak inversion, gm/Id well above the 14/V
  assumed). With three feed fingers and a 30-unit diode: step sigma 4 % and worst DNL 0.41 LSB.

### Model against the calibrate bench (WR-4)

Read from the run folders of the CI run of commit ec6cb06 (build/signoff/ullint/spec/calibrate/ and
cal_model/, seeds 1 and 2 at each corner): the transistors' final code and the offset measured over
ten normal cycles after done (calibrate, default tolerances), against the model's code and its offset
at the transistors' code (cal_model's model.params: d0 / g + lev[code] - lev[32]).

| corner, seed | transistors: code, offset (mV) | model: code, offset (mV) | model at the transistors' code (mV) |
|---|---|---|---|
| tt 1 | 31, -0.330 | 31, -0.535 | -0.535 |
| tt 2 | 35, +0.076 | 35, -0.172 | -0.172 |
| ss 1 | 31, -0.420 | 31, -0.341 | -0.341 |
| ss 2 | 35, -0.285 | 35, -0.259 | -0.259 |
| ff 1 | 31, -0.344 | 31, -0.584 | -0.584 |
| ff 2 | 33, -0.470 | 35, +0.078 | -1.023 |

The same code in 5 of 6 (independent dies would scatter over several codes: the pre-trim offsets of
the 60 seeds reach 2.9 mV, six codes); at equal codes the offsets differ by 0.03 to 0.25 mV, of the
order of the calibrate bench's transfer error at the default tolerance (above, Transfer accuracy).
At ff seed 2 the codes differ by two and the offsets at code 33 by 0.55 mV: not traced. The
comparator is drawn in its own deck (comp_offset), another die than the channel's at the same seed.

## Crossings
- droop missed at ff, 1.62 V, 105 C: 3.36 mV (limit 1). Traced: in the bench's cycle with no transfer,
  p2_cm's edge moved Cs's left plate by 0.6 V while its right plate floated (p1 and p2 open), so the
  right plate sat at 1.4 V, 0.22 V from the open S3's pfet gate (vdd = 1.62 V), and leaked about 7 nA
  into the summing node (vout fell 3 mV during the bias-on phase while sum held). The controller never
  makes that sequence: its only cycle with the bias on and no transfer is the store cycle, whose
  input is shorted inside (p1_in off, p2_cm on). Fix: the droop deck's cycles with no transfer follow
  the store cycle; 0.32 mV there. Kept as the project's row droop_ff_1v62.
- droop at -40 C printed 0.023 mV, which signoff refused as a possibly missing unit prefix; right
  (leakage falls about 1000-fold from 105 C): the bench lists droop_mv in as_printed.

### ullint_ctrl
- Too many flip-flops: Yosys recoded the 3-bit cycle state one-hot (40 flip-flops). Fix: synth -nofsm:
  37, of which 9 on the free-running clock (budget 20); 14 on an event clock that runs at the 9 edges
  a sample where an output can change; 14 search registers on a clock that stops at done.
- The clock-gate cell was not found: read_slang does not define SYNTHESIS, and the kit cell needs
  read_liberty -lib first. Fix: both in rtl/synth.tcl.
- Unknown outputs at time 0: with rst_n low from time 0 and no event (as d_cosim's inputs start),
  the edge-triggered reset never fired. Fix: the outputs take their reset values from rst_n directly.
- Wrong flip-flop states in ngspice: at its default step control (trtol 7, chgtol 1e-14) the kit
  flip-flops of the gate netlist skipped counts and flipped on the wrong edge (a 5-cell counter gave
  26 wrong states in 100 cycles). Fix for the gate-level check (make rtl-gates-check): chgtol 1e-15,
  trtol 1 (0 of 2880 outputs wrong, 1.027 uW at tt); it costs about 5.5 minutes a sample. The power
  bench's logic run uses a cheaper fix (below, power bench).
- A 2 ns edge at the flip-flops' clock pins is past the kit's limit. Fix: one kit clkbuf_2 at the
  clock root (rtl/ullint_clkbuf.sv).

### Power bench (meas/power.py)
- The power row was not valid: at ngspice's default step control the kit-cell controller left its
  sequence (p2 never closed in the averaged window). Traced on the controller alone (kit cells, an
  inv_1 on each loaded output, tt, rst_n released at 0.6 us, 22.5 us): the tick counter missed the
  count at the edge from tick 11 to 12 of cycle 0 (three bits change). The first step after the clock
  source's ramp breakpoint was 0.58 ns, the next 1.15 ns; in the first, with the clock root clk_r still
  at 0 V, tick_0's dfstp_1 (and tick_1's) went to its other state: slave node a_1032_413 1.80 -> 0.10 V,
  master node a_476_47 1.79 -> 0.04 V; the second step carried clk_r from 0 to 1.67 V and the flip-flops'
  own clock inverters through their whole transition, and loaded that state. Cause: the default
  truncation control never shortens these steps, since the cells' internal nodes hold a few fC, below
  chgtol (10 fC), and trtol 7 relaxes the bound further; only breakpoints set the step. In between, the
  trapezoidal rule rings on the stiff internal nodes (the supply current alternates +-11 uA from step
  to step in the quiet part of each period).
- Tried on that run (decks of the logic run made by hand, ngspice -b, one thread; wrong levels or
  counts against the timing table to the end of cycle 0 / analysis time): default 34 / 104 s; method gear 113 / 175 s; xmu 0.2 38 / 91 s; trtol 1 34 / 217 s; chgtol
  1e-15 95 / 315 s; chgtol 1e-15 with trtol 3 34 / 292 s; reltol 1e-4 34 / 272 s; chgtol 1e-15 with trtol
  1 (the gate check's control) 0 / 504 s, with gear 0 / 535 s; a largest step of 5 ns 0 / 176 s; one
  extra breakpoint 0.1 ns into each rising ramp (a short first step, long steps through the
  transition) 153 / 105 s; breakpoints every 0.6 ns from 0.8 ns before to 0.6 ns after each rising ramp
  0 / 103 s; every 50 ps over both edges 0 / 587 s (after each breakpoint ngspice starts again at a
  tenth of the interval, so a dense grid costs about four points an interval).
- Fix: the logic run keeps the default tolerances and a source that drives only a resistor puts
  breakpoints every 0.5 ns from 0.5 ns before to 0.5 ns after each clock ramp, rising and falling. The
  longest step inside an edge is then 0.256 ns (the tt run below); 0 wrong levels of the 18 outputs in
  the middle of every tick from before the reset release to the end of the first normal sample
  (cycles 0, 1 and 2), at tt and at ff.
- The bench is one command (meas/power.py), two ngspice processes at once, one thread each: the analog
  level with the controller in d_cosim over 14 samples (I_analog averaged over cycles 4 to 13, ten
  samples), and the controller's kit-cell netlist alone over 62 us (I_logic averaged over cycle 2).
  Run time (meas/power.py's timing.txt; logic and analog run at once): at tt (signoff sim --corner
  tt, the machine otherwise idle) analog 0.87 min, logic 7.56 min, so 7.6 min wall and 8.4 min CPU for
  the bench; in `signoff run --only spec --items 'power*'` at tt, with three other ngspice runs on the
  machine, logic 9.0 min; at ff (make power-ff) analog 0.89 min, logic 6.73 min.
- Figures (signoff sim signoff/ullint.toml power, 2026-12-25; ota_cfc from its extracted layout,
  ddsb_bias, trim_dac, tgate, sa_comp and the kit inverters from their schematics, the controller as
  the kit's cell netlists without wiring): at tt power_uw 7.52 uW (analog 6.45, logic 1.07), p2_us 1.50,
  bias_us 2.50, rst_us 0, p1_us 16.0; the same in `signoff run signoff/ullint.toml --only spec --items
  'power*'` (rows power, power_sequence_p2, power_sequence_bias met at tt). At ff (make power-ff,
  signoff sim --corner ff, same netlists): power_uw 9.42 uW (analog 7.63, logic 1.79), p2_us 1.50,
  bias_us 2.50, 0 wrong levels; the power rows are set at tt only, so this figure gates nothing.
- The logic current at the default tolerances is a little high: the same logic deck with chgtol
  1e-15, trtol 1 and no breakpoints (17.7 min on one core at tt, 0 wrong levels) gives 1.020 uW over
  the same sample against the bench's 1.072 uW (+5%, +0.05 uW on power_uw). Over cycle 0 of the 22.5 us
  runs the breakpoint variants read 0.98 to 1.05 uW against 0.998 uW (tight control, trapezoidal) and
  0.991 uW (tight control, gear): the trapezoidal rule's ringing in the supply current moves the
  average by a few percent. Gear with the same breakpoints read 1.017 uW (+2%) at 9% more time; not
  taken, as the error is small beside the margin and on the high side.

### integrator and channel
- Settling missed at ss (1082 ns against 1000): the transfer switches' Ron (16 kohm each at ss,
  -40 C, 1.62 V) in series with Cs added 32 ns to the settling time constant, and the bench began
  with the trim DAC's held gate line still 110 mV low. Fix: S2 and S3 are two tgates each
  (16 ns); the settle bench runs four reset cycles first, as the channel always does after power-up.
  Settle then 855 / 909 / 861 ns at tt / ss / ff (signoff sim, schematic).
- Calibration chose code 30 where 31 or 32 was best (residual 0.76 mV at tt, nominal): hold and samp
  opened at the same clock edge as p2, so S3's charge injection reached vsamp (taken in a transfer
  cycle) but never vhold (taken in a store cycle with no transfer). Fix: hold and samp open at tick 3,
  a tick before p2, as the timing table says; the controller's event clock now also runs at that
  edge. Calibrate at tt then gives code 32 and a residual of 0.10 mV.
- The trim DAC's held gate line needs about four on-phases after power-up. With cal_en = 0 the first
  transfers after reset release therefore see a trim level a little off; with cal_en = 1 the search
  starts long after. Left as it is; stated in the datasheet to come.

- vout is not held while the bias is off: in the calibrate run at tt (schematic, waveform of
  build/demo) it falls from about 0.8 V to about 0.4 V over the off-phase and is restored at each bias
  on; the summing node follows through Ci, so Ci's charge is kept (droop row met, 0.08-0.14 mV). The
  output is therefore valid only while vout_valid is high (SR-3), which the datasheet must say. Not
  changed; the cause (which device discharges the output with the bias off) is not yet traced.

### Model (model/ullint_model.sv) and the comparator's strobe
- The model's first match missed: ramp_error_pct 2.77% at tt (model_match, ota_cfc and ddsb_bias
  extracted, nominal devices): the analog level's ramp rose 2.424 mV a transfer where the block run
  (the integrator alone) gave 2.491 mV. Traced by 6-cycle runs of the same deck: with the comparator's
  strobe held low the analog level gave 2.4915 mV a transfer, the integrator's figure. Cause: the
  controller strobed the comparator at tick 4 of every normal cycle (the plan's table), and its
  kickback reached vout through the open S5 and S6, -0.067 mV a transfer, -0.27 mV referred to the
  input. Calibration could not see it (the search's integrations are not strobed), so it stood as an
  offset after trim. Fix: the strobe only in decide cycles (rtl/ullint_ctrl.sv, rtl/ctrl_timing.py);
  model_match then 0.25% at tt and 0.10% at ss.
- cal_model takes d0 from a four-transfer run of each sample and the code levels from the DC deck
  (below: the transfer's offset differs from the DC one by the switches' charge injection).

### Transfer accuracy of the simulator (model_match, cal_model)
- cal_model's d0 at tt (nominal devices, the four-transfer run) came out +21 uV a step at ngspice's
  default tolerances, where the channel's calibrate bench implied about +5 uV and model_match's earlier
  block run (driven by the d_cosim controller, whose clock edges force many more time points) -9 uV.
  The same run with tighter control (a copy of cal_model's transfer.sp from run build/cm2-tt, by hand):
  20 ns largest step +25 uV; gear -14 uV; reltol 1e-4 -60 uV; reltol 1e-5 -56.1 uV; gear with reltol
  1e-4 -54.5 uV; gear with 1e-5 -56.2 uV. Cause: a transfer moves vout by tens of uV against 0.8 V,
  below what the default reltol (1e-3) resolves in charge. Fix: model_match's and cal_model's runs use
  gear with reltol 1e-4 (within 2 uV of the tightest, twice the time points). The channel benches
  at the default control carry an error of that kind: the d_cosim-driven block run was 47 uV a step
  off (0.19 mV referred to the input), so calibrate's decisions and residual_mv may be a few tenths
  of a mV off at tt (not measured directly); function's gain ratio takes the difference of two input
  signs, which cancels an offset-like error. Not changed there: at twice the time the six calibrate
  runs would take about 140 of CI's 150 minutes of CPU, and the offset row is the model's (cal_model,
  resolved).
- The transfer's offset is not the unity-feedback one: resolved, at tt on nominal devices, a transfer
  at code 32 gives -0.22 mV referred to the input where the DC deck gives +0.219 mV: the switches'
  charge injection, which a DC operating point can't see.

### Benches
- In ngspice's control language `>` and `<` redirect output, so `let x = a > b` cut the line and
  the settle deck failed with "RHS invalid". Fix: `gt` and `lt`.
- The bias rails' restore was first judged with vcn and vcp as well: these are not switched but held
  by 1 pF each, and drift a few mV over a sample, which made restore_ns read 1.4-1.9 us while every
  tail current was within 0.7% at 400 ns. Fix: restore_ns is judged on the switched rails (vbn,
  vbp); the DAC's held gate line is printed apart as dac_line_ns.
- noise: the first estimate referred the op-amp's output noise to the input by Ci/Cs (448 uV). The
  charge that Cs leaves with when p2 opens is Cs times the summing node's noise, so the summing
  node's noise is already input-referred. Fix: .noise on v(sum): 125.6 uV at tt (stretch 120, missed).
- The settle deck's wave for `make plots` (settle_wave.txt, written after its prints) first ended at
  1.993 us after the edge, short of the final value's time (1.995 us): ngspice's cutout keeps only the
  points before the first one past its end, and they lie up to 10 ns apart. Fix: the window runs to
  2.1 us. Both decks' run.log at tt are the same line for line before and after their writes (signoff
  sim settle and gain, 2026-12-25, core extracted).
- The settle deck at tt: after the slew, the rising step's vout alternates by up to 1.3 mV from one
  10 ns time point to the next (700-760 ns after bias on), and settle_ns (742.9 ns) is the last such
  point out of the band. Cause: the trapezoidal rule's ringing; the same run with method = gear (a copy
  of signoff's run.sp, by hand) shows a smooth 1.6 mV overshoot and gives settle_ns 745.0 ns. Not
  changed: the bench's figure moves by 2 ns, far inside the 1000 ns limit.

### Timing table (rtl/ctrl_timing.py)
- Where it lives: the controller's timing is written once, in rtl/ctrl_timing.py: TABLE gives the
  ticks in which each switch, bias and valid output is high in each kind of cycle (off, that is rst_n
  low; start, reset, store, integrate, decide, normal), CAL_MODE calibration mode's p2_cm and p1_in;
  cycle_kind and expected_outputs add the controller's order of cycles, the trim code and done. The
  RTL is held to it by tests/test_ctrl.py (the d_cosim model, a whole calibration and two normal
  cycles, every output in the middle of every tick); rtl/gates_check.py and meas/power.py check the
  kit-cell controller against the same expected_outputs. benches/controls.py writes the control
  sources of settle, droop and bias_restore (build/benches/BENCH_controls.spice, `make controls`,
  part of `make build`, never committed) from each deck's `* cycles:` and `* controls:` lines: a PWL
  source a control, 0 V at time 0, each change at its tick's start with a 2 ns edge, through 1 kohm.
  A deck that names an unknown kind or control, or runs past its cycles, stops the build; a missing
  file stops signoff. tests/test_controls.py checks the table (known levels; a garbled table
  fails), the generator (p2's corners for one normal cycle, no p2 in a store cycle, calibration
  mode's p2_cm and p1_in, settle's rst_int and droop's p2 equal to the hand-written PWL they
  replace, every control of the three benches against the table in every tick, a generated file read
  by ngspice, a wrong kind, control or deck failing). The logic bench (model/logic_tb.sv) reads the
  table's windows from a header that meas/logic.py writes from it at each build (below).
- The hand-written copies had drifted by 2 ns: a PULSE source (the bias enables and p1 in
  integrator_fixture.spice and bias_restore.sp; vout_valid; settle's p2, p2_cm and p1_in) falls 2 ns
  after its tick's start (its width counts from the end of the rise), a PWL source (rst_int; droop's
  p2, p2_cm and p1_in) at it. So at tick 5 the bias and vout_valid went off 2 ns after rst_int
  opened (in droop also after p2_cm); the controller changes all of them at one clock edge, as its
  d_cosim model drives the channel benches. Now every edge starts at its tick. Two other changes follow the table: droop's
  calibration-mode cycles hold p2_cm from tick 0 (it was from tick 1) and the normal-mode store cycle
  after one opens it in tick 0, as the controller does after its last search cycle; vout_valid is
  high in ticks 2..4 of the first cycle too (a reset cycle, not the bias-start cycle).
- Figures before (commit 9f6354b) and after, `signoff sim signoff/ullint.toml settle|droop` and
  `signoff sim signoff/ddsb_bias.toml bias_restore`, --corner tt, 2026-12-25; ota_cfc and ddsb_bias
  extracted, the other cells schematic; droop at 105 C, and at 105 C and 1.62 V for droop_ff_1v62:

  | figure | before | after |
  |---|---|---|
  | settle: settle_ns, settle_ch_ns | 742.880, 1212.82 | 742.879, 1212.89 |
  | settle: ns_err_mv, restore_ns, kick_mv | 0.367, 301.71, 10.746 | 0.372, 300.97, 10.746 |
  | settle: dac_line_ns, dac_drop_mv | 1264.81, 73.436 | 1264.81, 73.440 |
  | droop 105 C: droop_mv, droop_ch_mv, off_fall_mv | 0.078790, 0.013398, 33.6532 | 0.078786, 0.081261, 33.6508 |
  | droop 105 C, 1.62 V: the same | 0.170353, 0.016972, 51.7932 | 0.170311, 0.060227, 51.7365 |
  | bias_restore: restore_ns (vbn, vbp) | 235.313 (117.313, 235.313) | 235.313 (117.313, 235.313) |

  Traced with ngspice on signoff's run.sp of the new decks, sources swapped back by hand: with the
  old sources, settle gives the old figures to the last digit and droop within 3.2 uV, so the decks'
  rearrangement changes nothing; settle without vout_valid in cycle 0 gives the new figures, and so
  does droop with the old p2_cm. The differences come from the 2 ns. droop_ch_mv, the channel case's
  next-stage samples, hangs on the order of bias-off, vout_valid-off and p2_cm-off at tick 5: 0.0134
  mV with the bias and vout_valid 2 ns late (the old decks), 0.0056 with only the bias late, 0.0813
  with all at once; it stays far below the 1 mV of the row, but its value below 0.1 mV means little.
  Every vout level in droop moved by -0.29 mV at 105 C (-0.18 mV at 1.62 V; settle -0.14 mV): the
  charge that Ci keeps at the end of a reset cycle depends on whether the op-amp goes off with
  rst_int's opening or 2 ns after (with only the bias 2 ns late, the old levels come back).
  droop_mv, a difference of two levels, moved by 4 nV at 105 C and 42 nV at 1.62 V.
- Simulation cost is unchanged (ngspice's own counts, rusage, on copies of signoff's run.sp, tt, one
  thread, before and after run side by side): settle 12771 time points and 38163 iterations against
  12773 and 38226 before (72 s against 78 s of analysis); droop at 105 C (the transient run twice in
  that copy) 9518 time points and 29613 iterations against 9514 and 29656; in the signoff runs droop
  took 51.6 s of analysis at 105 C before and after, 51.2 and 54.1 s at 1.62 V, and bias_restore 21 s
  of wall time both times.

### Logic bench (model/logic_tb.sv, meas/logic.py)
- Coverage: the controller's RTL inside the real-number model (model/ullint_model.sv instantiates
  ullint_ctrl) in Icarus. In the middle of every tick 18 outputs (switches, bias enables, strobe,
  vout_valid, trim, done) are compared with the timing table's windows (a header that meas/logic.py
  writes from rtl/ctrl_timing.py at each build, never committed), the code after each decision of
  the search done on the offset alone (the model's offset_at(code) and comparator: a trial is
  cleared when 30 Cs/Ci offset_at(code) exceeds vos_cmp), and done from cycle 195; at the end the
  final code, done and done's cycle; vout must be a number while vout_valid is high. 30 cases,
  each with its known answer beside it in meas/logic.py (judged there as two more checks): offsets
  of both signs; 10 uV above and below the flip level of each bit; +-20 mV (ends at 0 and 63); trim
  steps of 0.6 and 0.45 mV; comparator offsets of +3 and -6 mV, which move the last decision (26
  where 25 without, 45 where 46); rst_n low in cycle 100, then a fresh search on another offset;
  clr in each kind of cycle (start, reset, store, integrate, decide: no cycle changes; final reset,
  normal: the next cycle is a biased reset; tick 39: the next cycle itself); cal_en = 0 with and
  without clr. The reset test counts unknown outputs from 1 ns with rst_n low since time 0 (no
  event), through reset and 20 cycles, mid-tick and 1 ns after each rising edge; unknown_outputs
  sums it and every case.
- It replaces tests/ctrl_tb.sv (a behavioural integrator around the bare controller): each of its
  checks is here, with the model's comparator and trim levels in the loop, so keeping both would be
  a duplicate. tests/test_ctrl.py runs this bench on the synthesised kit-cell netlist (a module
  named ullint_ctrl, in place of the RTL); tests/test_logic.py the command, its reader and slips.
- Figures: `signoff sim signoff/ullint.toml logic --corner tt --out build/logic-sim` (2026-12-25,
  RTL in the model, Icarus 13): failures = 0, checks = 231139, unknown_outputs = 0; logic_bench and
  logic_reset met. The kit-cell netlist passes every case and the reset test (tests/test_ctrl.py).
  No controller bug found. Run time: 13 s on one core (0.5 s a calibration case), 20 s through
  signoff sim; the kit-cell runs about 15 s.
- Planted fault tests/faults/ctrl_cmp_polarity.patch (the search keeps a bit when cmp = 1): on a
  patched copy the command gives 189888 failures (every calibration ends at 0 or 63).
  `signoff run --only faults` was started and stopped: it first runs every row of the
  configuration on a clean copy (the transient benches at every corner), about a whole sign-off run.
- vvp crashed (segmentation fault, no output) when an automatic task called from another passed
  elements of module-level arrays as output arguments. Fix: local variables, copied after the
  call. Icarus 13 has no unpacked array parameters (the generated table is a function instead).

## Crossings

`make crossings` (benches/crossings.sh; signoff sim, one thread a run, fixed seeds), 2026-12-25, after
both ota_cfc and ddsb_bias were drawn: their **extracted** netlists, the other cells (trim_dac,
tgate, sa_comp, kit cells) as schematics. Each block's shortest bench once at each crossing that the
specification's ranges allow: the supply and temperature crossings move a corner of
signoff/ullint.toml with `--at`; the passives crossings are corners of benches/design.toml (ss devices
with low resistance and capacitance at ss's 1.62 V, -40 C; ff devices with high at ff's 1.98 V, 105 C),
which CI never runs. The droop bench sets 105 C itself (and droop_ff_1v62 also 1.62 V), so its
figures are at 105 C in every line. comparator_offset is the sigma of 30 samples; offset_dc's figures
are the worst of 20 samples. All rows met at every crossing.

| crossing | ota_gain dB | phase_margin deg | settling ns | restore ns | droop mV | droop_ff_1v62 mV | comparator sigma mV | decision ns | tgate Ron kohm | DAC DNL LSB | reach mV | step mV |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.98 V, -40 C | 76.2 | 86.4 | 770.8 | 293.1 | 0.093 | 0.093 | 0.73 | 2.0 | 1.87 | 0.34 | 12.75 | 0.551 |
| ff, 1.62 V, 105 C | 64.3 | 84.9 | 745.8 | 316.7 | 0.319 | 0.319 | 0.98 | 3.0 | 3.07 | 0.31 | 15.25 | 0.621 |
| ss, 1.62 V, 105 C | 66.8 | 90.4 | 847.1 | 332.7 | 0.050 | 0.050 | 0.92 | 3.8 | 7.07 | 0.28 | 15.86 | 0.632 |
| ff, 1.62 V, -40 C | 71.3 | 86.1 | 760.5 | 284.7 | 0.027 | 0.027 | 0.81 | 3.4 | 3.20 | 0.40 | 10.89 | 0.479 |
| ss_rclo (ss, low R and C) | 72.1 | 87.8 | 756.6 | 311.1 | 0.064 | 0.064 | 0.79 | 3.8 | 16.24 | 0.35 | 11.85 | 0.516 |
| ff_rchi (ff, high R and C) | 70.3 | 85.3 | 833.0 | 306.7 | 0.100 | 0.251 | 0.92 | 2.0 | 1.47 | 0.30 | 16.19 | 0.656 |

Limits: ota_gain >= 60 dB, phase_margin >= 60 deg, settling <= 1000 ns, droop <= 1 mV, comparator
sigma <= 2 mV, decision <= 100 ns, and the project's rows tgate_ron <= 20 kohm, offset_dc_dnl <= 0.5
LSB, offset_dc_reach >= 0, offset_dc_step <= 0.7 mV. The settling aim of 800 ns is missed at ss,
105 C (847 ns) and at ff_rchi (833 ns), as at the ss corner itself (840 ns).
Again with every leaf drawn (`make crossings` at commit 0d688fc, 2026-12-26, 14 m 19 s wall, 97
minutes of CPU, 6 runs at once, but each leaf bench's samples then ran side by side as well, more
runs than cores; benches/crossings.sh now gives every signoff sim -j 1; every leaf and the kit's
inverters extracted): the same benches, and each drawn
leaf's own bench from benches/design.toml with its row's samples (sa_offset sigma of 30, dac_levels
worst DNL of 20, cap_ratio). offset_dc gives the nominal DNL here (its 20-sample rows are
cal_model's, which the crossings do not run). Every row met at every crossing; the settling aim of
800 ns is missed at ff_rchi (818.7 ns) as at ss.

| crossing | ota_gain dB | phase_margin deg | settling ns | droop mV | droop_ff_1v62 mV | comparator sigma mV | decision ns | tgate Ron kohm | DAC DNL nominal LSB | sa_offset sigma mV | dac_dnl LSB | cap_ratio % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.98 V, -40 C | 76.1 | 85.5 | 799.7 | 0.268 | 0.268 | 0.94 | 3.6 | 1.40 | 0.116 | 0.78 | 0.41 | 0.014 |
| ff, 1.62 V, 105 C | 64.4 | 83.8 | 760.3 | 0.125 | 0.125 | 1.02 | 4.2 | 2.40 | 0.101 | 0.94 | 0.33 | 0.018 |
| ss, 1.62 V, 105 C | 66.7 | 89.9 | 791.3 | 0.019 | 0.019 | 0.99 | 4.8 | 6.59 | 0.107 | 0.85 | 0.33 | 0.014 |
| ff, 1.62 V, -40 C | 71.4 | 84.8 | 774.6 | 0.074 | 0.074 | 0.92 | 3.8 | 2.42 | 0.116 | 0.82 | 0.43 | 0.018 |
| ss_rclo (ss, low R and C) | 72.0 | 87.5 | 767.1 | 0.021 | 0.021 | 0.93 | 5.6 | 16.83 | 0.117 | 0.79 | 0.42 | 0.018 |
| ff_rchi (ff, high R and C) | 70.4 | 84.5 | 818.7 | 0.088 | 0.101 | 1.01 | 2.8 | 1.09 | 0.100 | 0.84 | 0.33 | 0.014 |

Limits: as above, and the leaves' rows sa_offset sigma <= 2 mV, dac_dnl <= 0.5 LSB, cap_ratio <= 0.5 %.

An earlier pass on the schematic found the one crossing miss (droop at ff, 1.62 V, 105 C; below),
kept as the row droop_ff_1v62.

## Controller's routed block (make flow)

What runs: `make flow` (meas/flow.py) takes rtl/ullint_ctrl.sv and its two clock cells through the stock
OpenROAD-flow-scripts as installed ($FLOW_HOME, platform sky130hd; flow/config.mk, flow/ullint_ctrl.sdc,
flow/post_cts.tcl) to a finished block in build/flow, repairing at the kit's slow and fast Liberty
(ss_n40C_1v60, ff_n40C_1v95) with a hold margin of 0.1 ns; the port budgets are re-read against the
built tree's mean arrival before repair. It then times the routed netlist with the flow's extracted
parasitics (OpenRCX SPEF) in OpenSTA (flow/sta.tcl), once with each Liberty alone, the committed SDC
read with the tree built and a 5% derate (late slower, early faster, cells and nets). The bench `flow`
of signoff/ullint.toml runs the same command.

Figures (make flow, 2026-12-25, routed layout with extracted parasitics; `signoff sim
signoff/ullint.toml flow` gave the same):
- violations 0: the detailed router's final report is empty (its last iteration 0, after 106, 51 and
  48) and the antenna check after routing finds 0 nets.
- slack_slow_ns 0.254: the worst is a removal check (rsync[1] to cyc[2], the internal reset's
  release); worst setup 298.03 ns (rst_n to bn_en). slack_fast_ns 0.095: removal rsync[1] to tick[5];
  worst setup 299.24 ns. The same block at other kit Liberty (flow/sta.tcl by hand), setup / hold in
  ns: ss_n40C_1v40 296.76 / 0.266, ss_100C_1v60 298.26 / 0.320, ff_100C_1v95 299.23 / 0.102,
  tt_025C_1v80 298.96 / 0.179.
- Cells: synthesis 217 cells, 2127 um2. Finished: 258 cells and 70 taps (37 flip-flops, 2 clock gates,
  19 clkbuf_2 of the clock tree, 29 buffers of the flow's repair, 22 of them at the ports, 171 other
  gates); cell area 2552 um2, core 5107 um2, die 74.9 x 74.9 um, utilisation 50%.
- The kit's KLayout deck (sky130A_mr.drc, front and back end) on its GDS, run once by hand: 0 items.
- Power as the flow reports it (report_power at the slow Liberty, its default activity, every clock
  edge through both gates): 1.62 uW, 0.93 of it in the clock tree. Not a row: the power bench's logic
  run has the netlist of rtl/synth.tcl, without the tree and port buffers.

Run time (/usr/bin/time -v, 3 OpenROAD threads, the machine shared): `make flow` 1 m 40 s wall, 134 s
user + 11 s system; `signoff sim signoff/ullint.toml flow --out build/flow-sim` 1 m 47 s wall, 139 s +
12 s; `signoff run signoff/ullint.toml --only spec --items 'flow*' -j 3` 1 m 45 s wall, 141 s + 11 s.
Detailed routing takes 42 s of it, global routing 13 s (the flow's own table).

Design failures:
- Clock tree power: the tree builder's own choice, clkbuf_16 at root and leaves, drew 3.38 uW in the
  clock group of 4.11 uW (report_power as above; a run before the -nofsm fix below, 40 flip-flops and
  2 clock gates on the tree). Cause: the builder sizes for drive, which a 2 MHz clock does not need.
  Fix: CTS_BUF_LIST = clkbuf_2: 0.91 of 1.64 uW in the run with only that changed, cell area 3078
  down to 2759 um2, both slacks still positive.
- Recoded cycle state: the flow's synthesis made the 3-bit cycle state one-hot (6 registers, 40
  flip-flops). Fix: SYNTH_ARGS = -nofsm, as rtl/synth.tcl has it: 37 flip-flops, 2552 um2.
- Not changed: the tree builder removes the RTL's root buffer (u_clkbuf, clkbuf_2) and drives the
  registers and gates from its own clkbuf_2 tree, so every clock pin still sees a kit buffer's edge;
  the flow puts a clkdlybuf4s15_1 on each port.

## The whole channel drawn

Every leaf has a layout script (layout/) and a configuration of kind analog (signoff/) whose one
locked row holds that leaf alone; ullint.toml gives every leaf its layout key, and the kit's inverters
(the switches' and trim bits' drivers) their own layouts, extracted (parasitics "c"), so every row of
ullint.toml simulates extracted netlists; only the wiring between leaves (estimates in spice/) and the
controller (RTL through d_cosim; the kit-cell netlist, unextracted, in the power bench's logic run)
are not drawn. The layout sections above give each leaf's failures; the runs of each leaf's own
configuration (`signoff run signoff/LEAF.toml` in the CI run of commit 0d688fc, 2026-12-26,
extracted):

| leaf | row (locked) | tt | ss | ff | area um2 |
|---|---|---|---|---|---|
| tgate | tgate_ron <= 20 kohm | 1.81 | 16.83 | 1.09 | 65 |
| int_caps | cap_ratio <= 0.5 % | 0.016 | 0.014 | 0.018 | 9516 |
| trim_dac | dac_dnl <= 0.5 LSB, worst of 20 (1.0/20 units; 0.430, 0.469, 0.390 and 16146 um2 with the first 0.5/20) | 0.372 | 0.424 | 0.326 | 18626 |
| sa_comp | sa_offset sigma <= 2 mV, 30 samples | 0.80 | 0.78 | 0.83 | 3846 |

What the drawing taught, beyond each block:
- Model bins: ngspice picks a kit model bin by a device's total W, so a schematic device of nf > 1
  runs the bin of one wide finger, while its layout extracts nf narrow fingers in another bin. The
  tgate's Ron (16.2 -> 19.8 kohm at ss) and its leakage (0.44 -> 1.43 pA at ff, 105 C) moved for this
  alone; benches/ota_gain.sp's bias fixture now draws one instance a finger (MB1, MPD, the DAC feed),
  as ddsb_bias and trim_dac are drawn (73.3 dB at tt, 74.5 with the old fixture).
- Magic adds about 44 fF per MIM unit from top plate to bottom plate beside the kit's device (as in
  ddsb_bias): extracted, Cs reads 1.043 pF and Ci 4.173 pF; the ratio holds (every unit carries it).
- The offset_dc deck's 5 us a code left 1.0 uV of drift in a dwell's last microsecond at ff, sample
  20, once trim_dac was extracted (its nodes settle with about 1.2 us; 0.007-0.04 uV on the
  schematic): the run was refused by its own guard. Fix: 7 us a code (0.003 uV from the DC point at
  code 63 on that sample).
- The planted fault trim_dac_bit4_swap, now a patch of the schematic and the layout script alike
  (LR-2), was not caught in the first whole run: its build was still `make netlists`, so the patched
  layout script never ran. Fix: `make netlists layout`.
- The DAC's DNL missed on one die: the whole CI run of commit f6e82c6 (every leaf extracted) read
  offset_dc_dnl 0.529 LSB at ss, sample 5 (limit 0.5; 0.08-0.53 over the 60 dies): with trim_dac
  extracted the seeds draw other dice than on the schematic, and the DAC's own budget (DNL 0.5 LSB at
  3 sigma, DR-4) was not met: dac_levels on the schematic, 60 samples at ss, DNL at code 32 with a
  sigma of 0.183 LSB. Fix: units (and the diode's) 1.0/20 in place of 0.5/20, twice the area (L = 40
  has no model): sigma 0.155, worst of 60 0.40 LSB against 0.48 (the same runs); rows after it
  (2026-12-26, extracted): dac_dnl worst 0.424 LSB (`signoff run signoff/trim_dac.toml`), and
  `signoff run signoff/ullint.toml --only spec --items 'offset*'`: offset_dc_dnl worst 0.477 (ss,
  sample 5), offset_dc_step 0.685 mV at most (ff, sample 2; limit 0.7), reach at least 11.2 mV,
  offset_cal 0.677 mV at most, offset_cal_span 0.50 mV, nominal DNL 0.10-0.12 LSB. Its costs: the
  nominal DNL at code 32 rose from 0.03-0.04 to 0.11 LSB (dac_levels, ss, schematic and extracted
  alike), not traced: widening bit 5's switches MS5, MA5, MB5 to 1.68 um raised it to 0.157 (schematic),
  so it is not their drop; the 3 sigma budget stays missed (0.58 either way; signoff/pending);
  gline's load doubles: dac_line_ns 1167 -> 1527 ns at tt (settle, schematic), settle_ns unchanged
  (775 ns). The array grew to five p-tap rings (LU.2 with the taller rows): 169 x 110 um.
- RV-7 again with trim_dac drawn (1.0/20 units; bench trim_levels, `signoff sim benches/design.toml
  trim_levels --samples 0 --corner tt|ss|ff`, 2026-12-26, every leaf extracted): the transfer's level
  is 3.1 / 2.9 / 3.3 % above the DC level at tt / ss / ff (0.98 / 0.94 / 1.04 LSB at codes 0 and 63,
  0.49 / 0.47 / 0.49 at 16 and 48), against 1.7-1.9 % with the 0.5/20 units on the schematic; and the
  reset level of each run now differs from the DC level by up to 0.24 / 0.39 / 0.08 mV at codes 0
  and 63 (0.05 before): the line, loaded by twice the gate area, is further from its DC level when
  the bias goes off. The larger units bought DNL (the rows) at the price of the level in a transfer,
  which no row holds; the model's levels at the range's ends are off by about 1 LSB (0.5 mV), near
  code 32 (the 60 dies' codes, within about six of it) by at most 0.2 LSB. Not fixed (signoff/pending).
- `make check` ran only ullint.toml after the leaves' list moved below the line that names their
  configurations (a `:=` assignment expands at once). Fix: the list stands above it.

## Simulation cost (DR-9)

Measured with `signoff sim` on this machine (one ngspice thread a run):
- One whole-channel period (ullint with the controller in d_cosim): about 7.5 s with an analog clock
  buffer (two kit inverters) at the clock pin, 3 s without it (function at tt: 18 periods in 2 m 15 s
  with it). The clock buffer's 80 edges a period set most of the time points, so the controller's
  d_cosim input bridge now takes the pin straight; the controller's own clock cells are simulated as
  transistors in the power bench.
- calibrate (205 periods, stops at done): 10 m 54 s at tt. The row cal_cycles takes two samples at each
  of three corners: six such runs.
- Power bench (meas/power.py, two ngspice at once): 7.6 min wall, 8.4 min CPU at tt; the controller
  as kit cells with breakpoints at the clock edges costs about 2.4 minutes a sample (20 us), the
  analog level with the d_cosim controller about 4 s a sample.
- The whole CI (`bash .ci/run` in a fresh clone with an empty HOME, 8 cores), earlier runs of
  2026-12-25: 10 m 46 s and 9 m 45 s wall, 68-70 min of CPU, before the core was drawn. With ota_cfc and
  ddsb_bias drawn and extracted, the power bench as its command and offset_dc (20 samples a corner):
  20 m 44 s wall and 158 min of CPU (commit bfe252a), past the 150-minute aim; the planted trim DAC
  fault reran offset_dc's 60 samples (about 20 min of CPU) and offset_dc's failed Newton attempts
  cost a fifth of each run. Fix: offset_dc goes straight to gmin stepping (the same offsets), and the
  fault is judged on the nominal DNL row (three runs). Last run (commit 01be10e, /usr/bin/time -v
  around .ci/run): 17 m 35 s wall, 7760 s user + 82 s system = 131 min of CPU; build and pytest (113
  tests) under a minute, ota_cfc.toml and ddsb_bias.toml under a minute each, ullint's spec check
  976 s, its faults check 28 s. The six calibrate runs (about 13 minutes each with the core extracted
  and eight runs at once) and the power bench's kit-cell run (8.1 minutes) are the longest parts.
  After the layout rule became one pattern rule, once more (commit 3cdc27e): 17 m 42 s wall,
  7814 s user + 83 s system = 132 min of CPU, green, every figure as in the run of 01be10e. On
  a 2-core machine about 65-70 minutes are to be expected (CPU time over 2), past the 30-minute aim.
- With the model, its benches, the logic bench and the flow (commit ec6cb06, `bash .ci/run` in a
  fresh clone with an empty HOME, /usr/bin/time -v): 20 m 19 s wall, 8472 s user + 123 s system = 143
  minutes of CPU, green; ullint's spec check 1067 s, its faults check 48 s. cal_model's 63 runs take
  about 25 s each, model_match about 3 minutes a corner, the flow about 2.5 minutes; the six calibrate
  runs stay the largest part (about 12 minutes each).
- Once more at commit 8bc9a35 (the same benches; layout plotting, measurement helpers, docs changed):
  19 m 50 s wall, 8254 s user + 119 s system = 140 minutes of CPU, green, every value in
  spec/values.csv the same as at ec6cb06. On a 2-core machine about 70 minutes are to be expected
  (CPU time over 2), past the 30-minute aim.
- Every leaf drawn and extracted (commit 0d688fc, `bash .ci/run` in a fresh clone with an empty
  HOME, /usr/bin/time -v): 30 m 50 s wall, 12637 s user + 178 s system = 214 minutes of CPU, green
  (SIGNOFF PASS on all seven configurations); the six leaf configurations take about 3 minutes
  together, ullint's spec check the rest. The calibrate bench is the largest part: 17.2 minutes of
  one core alone at tt (signoff sim, nominal devices, 2026-12-26) against 12.1 with only the core
  drawn; eight runs at once on eight cores stretched each past the 30 minutes that signoff allows a
  run by default, so the bench may take 40 minutes in signoff sim (`make demo`) and 120 in signoff
  run (minutes = 40, times its patience of 3). A run before that (commit 44529bd) lost all six
  calibrate runs to the time-out at about 3240 us of their 4100, 45 m 16 s wall; `make demo` (signoff
  sim, 20 minutes at minutes = 20) was cut at 3240 us while `make crossings` shared the machine. On a 2-core
  machine about 110 minutes are to be expected (CPU time over 2), past the 30-minute aim. Again at
  commit f8ef30e (calibrate's allowance 40 minutes, docs only otherwise), beside `make demo` on the
  same machine: 30 m 57 s wall, 12388 s user + 173 s system, green, spec/values.csv the same line for
  line as at 0d688fc.
- offset_dc, what took the time: 64 operating points, each by dynamic gmin stepping (about 300
  Newton iterations, 0.2 s at tt). Direct Newton fails even when started from the converged solution:
  a dc sweep of one source standing for the code (bits from behavioural sources) gave the same
  offsets in the same time, every point falling back to gmin stepping (six points at code 0 took
  1776 iterations; itl2 = 2000 and the KLU solver the same), so a dc sweep or a .nodeset start costs
  as much as a fresh op.
- offset_dc, tried on the tt netlist of run build/cost-od-tt-old (ngspice alone, core extracted): one
  op at code 0, then one transient in which the code steps 0..63 with vout - vcm read at the end of
  each dwell (a settled state with constant sources solves the DC equations). Trapezoidal, 100 ns
  largest step: within 0.2 uV of the ops, 7101 points, 12.7 s; 1 to 5 us steps: 3.3-3.9 s but 1.2-1.8
  uV off and still moving 2-3 uV in the dwell's last quarter (the trapezoidal rule rings on stiff
  nodes at long steps). Gear: within 0.05 uV with dwells of 4, 5 and 10 us, 1615 points of which 220
  rejected; trtol 20: 1144 points, none rejected, the same readings; 100 ns code edges in place of
  10 ns: 987 points; KLU: about 7% less time, the same readings. Kept: gear, trtol 20, KLU, 5 us a
  code, 100 ns edges, with two guards that void a run: vout - vcm moving more than 1 uV over a
  dwell's last microsecond (seen 0.007 / 0.043 / 0.024 uV at tt / ss / ff) and code 63 more than
  1 uV from its own DC operating point (seen at most 0.011 uV).
- offset_dc, result (signoff sim signoff/ullint.toml offset_dc --samples 0 at each corner, ota_cfc
  and ddsb_bias extracted, the rest schematic; runs build/cost-od-CORNER-old and -new, 2026-12-25):
  ngspice alone 16.9 / 29.2 / 15.6 s of CPU before, 4.7 / 4.0 / 4.8 s after at tt / ss / ff (the
  whole signoff sim, extraction included, 18.1 / 29.7 / 17.0 s before, 6.9 / 6.6 / 7.2 s after).
  Largest difference in any code's offset 0.01 / 0.1 / 0.01 uV; on the two mismatch samples at tt
  (--samples 2, runs build/cost-od-mc-old and -new) 0.01 uV, and the rows' figures the same
  (offset_dc_dnl 0.13711 and 0.20336 LSB, reach 13.543 and 16.6 mV, step 0.47671 and 0.53274 mV);
  nominal DNL 0.0428956 / 0.0399011 / 0.0455757 LSB (0.0397636 at ss before: 0.07 uV in one step).
  The planted fault trim_dac_bit4_swap is still caught: nominal DNL 66.0 LSB at tt (one run on a
  patched copy, outside signoff's faults check).
- calibrate, what takes the time (a 300 us run from the tt netlist of build/cost-cal-tt-old, ngspice
  alone, 54 s; search cycles 2 to 13 counted): 1405 time points a 20 us period, 2.9 Newton
  iterations a point, 2121 equations. The 2 MHz clock's 80 edges a period set 1200 of them: ngspice
  lands on both corners of each 2 ns edge and takes four steps inside it, restarts after a
  breakpoint at a tenth of the step before (0.16 ns), and lets a step at most double, so each half
  clock period takes 15 points (up to 84 ns) whatever the circuit does. A quiet tick costs 30 points:
  the off-phase's 31 quiet ticks 930 (two thirds of the period), the on-phase (ticks 0 to 6) 412,
  tick 38 45. One point is rejected at every clock edge (1151 in the run, 1152 edges): the
  controller's input bridge posts the clock 1 ns after the crossing, behind the step already taken.
- calibrate, tried on that 300 us run (vout 5 ns before each p2 opening compared with the default
  run's): a larger largest step changes nothing, as the longest step (84 ns) stays under the 200 ns
  of `tran 200n`; trtol 20 and itl4 20 or 40: the same points, iterations and waveform (the
  truncation error never limits a step here); minbreak 3 ns: no change; saving only vout and p2: no
  change in time; bypass = 1: vout 164 uV off at the transfers, not kept; KLU: the same waveform,
  6-10% less time, kept. What would shorten the run is fewer breakpoints at the clock (its source or
  the controller's input bridge), which the bench keeps as they are.
- calibrate, result (signoff sim signoff/ullint.toml calibrate --samples 0, core extracted, RTL in
  d_cosim, 2026-12-25): at tt 13 m 28 s wall and 797 s of CPU before (run build/cost-cal-tt-old),
  12 m 39 s and 725 s with KLU (build/cost-cal-tt-klu, not at the same time as the first); at ss, both
  at once, 15 m 08 s and 872 s before (build/cost-cal-ss-old), 12 m 33 s and 719 s after
  (build/cost-cal-ss-klu). Every figure the same to its last printed digit: at tt cal_cycles 195.070,
  trim_code 31, residual_mv 0.578743 (signed -0.578743), step_mv 2.35531; at ss 195.070, 32, 0.126457
  (signed -0.126457), 2.46839.
- comp_offset (about 6 s a run, 90 runs): the 49-decision staircase takes 5.2 s of the 6.0 s of
  analysis, 287 points a decision, half of them at the strobe and its release (ticks 7 and 8: the
  latch's regeneration at reltol 1e-4). A largest step of 500 ns in place of 125 ns: 4% fewer points,
  the same figures; not kept, no clear cut. A coarse staircase before a fine one would take fewer
  decisions but changes the sequence of decisions the offset is read from; not tried.
- Expected effect on CI (estimated from the runs above, CI not rerun): offset_dc's 63 runs about 15 s
  of CPU less each, calibrate's six runs 70-150 s less each: about 25 of the 132 CPU-minutes.
- `make plots` (settle and gain at tt, ss and ff, three runs at once, core extracted; 2026-12-25,
  machine shared): 1 m 38 s wall, 281 s of CPU. `make demo` (calibrate at tt, core extracted): 13 m 54 s
  wall, 822 s of CPU.

## Rows and budgets not met

- Comparator decision at ss, 1.62 V, -40 C and a 0.5 V common mode with 1 mV (architecture budget
  100 ns, not a row; comparator_decision is met at 0.8 V): 125 ns with sa_comp extracted, 59 ns on its
  schematic (comp_offset `--at v0=0.5`, 2026-12-26). Tried in the layout (Layout of sa_comp): the
  logic out of the core, the latch nodes' neighbours (160 -> 132 -> 125 ns). In the 132 ns draw, a
  copy of the extracted netlist without any wiring capacitance decided in 58 ns, without the latch
  nodes' alone in 95 ns: a latch drawn with local wires, not rails across the row, or a stronger latch
  or inverters, would be the next attempts. At 0.8 V, where the calibration decides, 5.2 ns.

- noise (stretch, 120 uV): 125.6 uV at tt on the schematic, an estimate (meas/noise.py): kT/C of the
  two sampling phases on 1 pF, 91.0 uV, and the summing node's noise in the transfer loop, 86.5 uV,
  integrated from 10 kHz to 1 GHz, 1/f noise included; 125.9 uV (91.0 and 87.0) in the CI run of
  01be10e with the core extracted.
- noise, where it comes from (the noise deck of `signoff sim signoff/ullint.toml noise --corner tt`,
  2026-12-26, ota_cfc and ddsb_bias extracted, rerun by hand with ngspice's per-device summary and
  the extracted devices grouped by their nets and sizes): of the op-amp's 87.0 uV at the summing node
  (power shares) the N pair 44.5 %, the bottom mirror MKA/MKB 29.0 % (47 uV; its 1/f part 14 uV of
  each device's 33), the P sources MSA/MSB with the P tail 12.1 %, the iref diode MB0 (through vbn)
  3.5 %, the P pair 2.4 %. 120 uV needs the op-amp at 78.2 uV: 19 % of its noise power off.
- noise, attempt 1 (design runs, not kept): the bottom mirror's size, the lever that the plan names
  (its gm against the pairs'). Each run: `signoff sim signoff/ullint.toml noise|gain|settle
  --schematic` with MKA/MKB changed in the op-amp's netlist (build/noise_try/, 2026-12-26; the
  schematic, so the core is not extracted): noise at tt, least gain at ss / tt / ff, settle at ss.
  4/2 as built: 125.7 uV, 71.6 / 73.5 / 70.8 dB, 842 ns. 4/4: 126.8 uV. 4/8: 143.2 uV, 71.1 / 71.7 /
  65.9 dB, 791 ns. 8/2: 127.4 uV. 2/2: 123.5 uV, 71.3 / 73.1 / 69.5 dB, 840 ns. 1/2: 121.4 uV (op-amp
  80.3), 70.2 / 69.8 / 65.3 dB, 843 ns. 1/1: 127.3 uV. The noise does not follow gm/Id and area as a
  square law would: longer devices fall in other model bins, whose noise is larger. Best 121.4 uV,
  missed, for 5.5 dB of gain at ff.
- noise, attempt 2 (not kept): with MKA/MKB at 1/2, the iref diode MB0 from 1/1 to 2/2 (MB1 6/2,
  nf = 3, keeping the ratio), to cut its 1/f noise on vbn: 120.3 uV (op-amp 78.6), but MB2 (0.42/4),
  which mirrors MB0 into the cascode bias, then set vcn 60 mV low and the gain fell to 48.5 / 53.0 /
  53.8 dB at ss / tt / ff, settle 1136 ns at ss.
- noise, attempt 3 (not kept): as attempt 2 with MB2 0.84/8 (its W/L kept): 120.4 uV, gain 52.0 /
  53.3 / 51.6 dB, settle 1044 ns at ss: the diode's VGS moves with its length (vbn 0.664 -> 0.640 V at
  tt) and every bias that mirrors it moves too. The bias chain would have to be resized as one, and
  ddsb_bias and ota_cfc drawn again, for about 1 % of noise on a stretch row; stopped here. The row
  stays printed as missed at 125.9 uV (the last CI run's figure). Seen on the way: MKA/MKB at 4/8 gave
  settle_ns 791 ns at ss (842 as built), the one change that met the 800 ns aim there, at 5 dB of
  gain at ff and 17 uV of noise; not kept, not run at the crossings.
- Budgets of the architecture that are not rows, as measured before the settling attempts resized
  the op-amp: Gm 130 uS (budget 140) and rising slew about 1.8 V/us (budget 2.2) with 17.7 uA of
  op-amp plus DAC current. After the resizing (28 source fingers, 14 tail fingers; Settling margin
  above) the op-amp plus DAC draw 23.2 uA (gain bench, tt, op-amp extracted), past the 18 uA budget;
  Gm and slew were not measured again. Settling meets its row with 160 ns of margin at ss (840 ns,
  core extracted).

- Measured again after the resizing (2026-12-25): Gm 137.6 / 151.6 / 118.3 uS at tt / ss / ff (bench
  ota_gm in benches/design.toml: the op-amp with its bias and DAC in the gain fixture, output shorted
  for AC, 1 kHz; `signoff sim benches/design.toml ota_gm --corner X`, op-amp and bias extracted):
  the 140 uS budget (typical) is missed by 2% at tt, and stays listed. Slew, read from the settle
  bench's waves of the CI run of ec6cb06 (meas/plots.py's slew_rate: from the transfer's wrong-way
  kick to the final value, the mean slope between 20% and 60% of the way): rising 2.63 / 2.24 / 2.98
  V/us, falling 3.21 / 2.73 / 3.68 V/us at tt / ss / ff, core extracted: the 2.2 V/us budget is met
  at every corner.