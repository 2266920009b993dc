# ullint review table

Each finding of the plan's design review (DR-n) and of its second review (SR-n), with the test or run
that answers it and its state. "Answered" means the named bench or test exists and was run as stated
in docs/notes.md or in the CI run that README's results table names; "open" says where the answer will come from.

## First review (DR-1..DR-9)

| item | finding, in short | answered by | state |
|---|---|---|---|
| DR-1 | the PMOS pair and mid-rail switches do not conduct at vcm 0.8 V at ss, 1.62 V, -40 C | ota_cfc: P pair and tail pfet_01v8_lvt, well on the common source; tgate: lvt halves. Bench `gain` prints i_pair_n_ua and i_pair_p_ua at every corner; bench `tgate_ron` prints the switch's Ron at 0.5, 0.8 and 1.1 V (the project's row tgate_ron, at most 20 kohm at ss) | answered on the schematic: P pair 1.81-1.92 uA and N pair 9.7-10.4 uA at tt, ss, ff; Ron 16.2 kohm at 0.8 V at ss. Every leaf drawn (CI run of 0d688fc, 2026-12-26): the tgate extracted 16.8 kohm at ss (tgate.toml and ullint.toml), its nfet fingers widened to 0.6 um after the extracted 0.5 um fingers read 19.8 kohm (docs/notes.md, tgate) |
| DR-2 | the comparator compared a driven node with a floating capacitor | S5/vhold and S6/vsamp identical (spice/ullint_analog.spice); bench `comp_offset` measures the whole decision path (S5, S6, both capacitors, sa_comp) | answered on the schematic: sigma 0.81 / 0.79 / 0.89 mV at tt / ss / ff (30 samples each). Extracted (CI run of 0d688fc): the decision path 0.93 / 0.96 / 1.00 mV, sa_comp with its hold capacitors alone (sa_comp.toml) 0.80 / 0.78 / 0.83 mV |
| DR-3 | the power row did not count the logic | bench `power` (meas/power.py): the analog level with the controller in d_cosim, and the controller's synthesised netlist as the kit's cells alone on its own supply, driving the loads it drives in the channel; prints power_uw, power_analog_uw, power_logic_uw | answered: 7.48 uW at tt, of which the logic 1.08 uW, from a run that keeps the timing table (RV-1 below; CI run of ec6cb06, core extracted). Extracted leaves (CI run of 0d688fc): 7.51 uW (analog 6.43, logic 1.08) |
| DR-4 | the offset budget left out the DAC's DNL; the trim range shrinks when cold | cal_model (meas/cal_model.py): for each seed and corner the offset_dc deck (DNL, step, reach per seed), a four-transfer run (the transfer's offset), the comp_offset deck, then the controller's search on the model; rows offset_cal, offset_pretrim (stretch), offset_dc_dnl/reach/step and offset_cal_span (planted offsets over the cold trim range) | answered (CI run of ec6cb06, the model with parameters from extracted-core runs of each seed): offset after calibration at most 0.53 / 0.61 / 0.61 mV over 20 seeds at tt / ss / ff (limit 1.5); before trim at most 2.9 mV; DNL at most 0.35 LSB, reach at least 11.8 mV (the cold range holds the pre-trim offsets with 8.9 mV to spare). Every leaf extracted (CI run of 0d688fc): offset after calibration at most 0.55 / 0.57 / 0.68 mV, before trim at most 3.13 / 3.00 / 3.34 mV, DNL at most 0.41 / 0.48 / 0.36 LSB (the DAC's units enlarged to 1.0/20 after one die read 0.529), reach at least 13.8 / 11.2 / 17.3 mV. The budget DNL 0.5 LSB at 3 sigma stays missed (signoff/pending: budget_dac_dnl) |
| DR-5 | the DAC's matching area on a switched rail breaks the bias restore | trim_dac takes its gate bias from a diode of its own, samples and holds it, with series switches on bn_en; bench `settle` prints restore_ns (vbn, vbp), dac_line_ns and settle_ns at every corner | answered on the extracted core: restore about 300 ns (settle) and 222-268 ns (bias_restore, ddsb_bias alone); settle 743 / 840 / 745 ns at tt / ss / ff. The held line: RV-3 below. Every leaf extracted (CI run of 0d688fc): settle 798 / 832 / 716 ns |
| DR-6 | reset left the integrator undefined | ullint_ctrl: while rst_n is low, rst_int, p2_cm and p1 closed and the bias off; one biased reset cycle after release. The logic bench (model/logic_tb.sv, bench `logic`): the reset test counts unknown outputs from the first instant; `function` and `calibrate` start from a supply ramp | answered: logic_reset met (0 unknown outputs) and logic_bench met (0 failures in 231139 checks, rst_n low in mid-calibration among its cases), CI run of ec6cb06; function and calibrate met at tt, ss, ff |
| DR-7 | the model missed per-cycle injection, leakage and the code's half LSB | model/ullint_model.sv with d0(code) = d0 + g (lev[code] - lev[32]); bench `model_match` (block run of the integrator at code 32: three output levels and two input levels, fitted; the analog level's 64-transfer ramp at 10 mV) printing ramp_error_pct, g, d0, d1 | answered (CI run of ec6cb06): ramp_error_pct 0.081 / 0.057 / 0.042 % at tt / ss / ff (limit 2); g 0.24997 / 0.24995 / 0.24995, d0 -54 / -31 / -60 uV a transfer, d1 -4.2e-5 / -4.2e-5 / -5.7e-5. The runs resolve a transfer with gear at reltol 1e-4: at the default control d0 came out up to 77 uV off (docs/notes.md). Every leaf extracted (CI run of 0d688fc): ramp_error_pct 0.154 / 0.101 / 0.054 %, g 0.24993 / 0.24991 / 0.24990, d0 -164 / -106 / -187 uV, d1 -4.4e-5 / -4.4e-5 / -5.8e-5. RV-7 below: each code's level in a transfer is 1.7-1.9 % above the DC level that the model takes |
| DR-8 | a unit slip in the leakage budgets | bench `droop` at 105 C at every corner; `calibrate` residual at ff | answered with the core extracted: droop 0.079 / 0.050 / 0.127 mV at tt / ss / ff, all at 105 C; 0.32 mV at ff, 1.62 V (row droop_ff_1v62); calibrate residual at ff 0.34-0.47 mV (two samples; CI run of ec6cb06). Every leaf extracted (CI run of 0d688fc): droop 0.108 / 0.019 / 0.111 mV, 0.13 mV at ff, 1.62 V; calibrate residual at ff at most 0.43 mV |
| DR-9 | CI time had no budget | cost of one whole-channel period and the CI run's time, recorded in docs/notes.md | answered: docs/notes.md, 'Simulation cost': CI 19 m 50 s wall and 140 minutes of CPU on 8 cores (commit 8bc9a35) |

## Second review (SR-1..SR-3)

| item | finding, in short | answered by | state |
|---|---|---|---|
| SR-1 | the integrator could not be restarted without losing its trim; no reset cycle followed the last calibration ramp | ullint_ctrl input `clr` (one biased reset cycle, trim and done kept); one biased reset cycle at the final code before done (195 cycles in all). tests/test_ctrl.py checks both, on the RTL and on the kit-cell netlist | fixed |
| SR-2 | calibration on transistors could pick a wrong code and still meet every row (comparator polarity undefined; final code never integrated) | cmp = 1 defined as vsamp > vhold (sa_comp, ullint_ctrl, tests/test_ctrl.py); bench `calibrate` integrates ten cycles past done at the final code and prints residual_mv, held by the project's row cal_residual (at most 1.5 mV) | fixed: residual 0.29-0.84 mV over two samples at each of tt, ss, ff (schematic) |
| SR-3 | the next stage could not tell when vout is driven | ullint_ctrl output `vout_valid` (ticks 2..4 of each driven cycle); `function` and `calibrate` connect their 2 pF next stage only while it is high | fixed: function met at tt, ss, ff with the switched load |

## Review of the first landing (RV-1..RV-3) and of the work orders (WR-1..WR-5)

Figures are from `signoff sim` or `signoff run` on this project (2026-12-25), each with its view:
"extracted" where the drawn cells' extracted netlists replace their schematics, "schematic" otherwise.

| item | finding, in short | answered by | state |
|---|---|---|---|
| RV-1 | the power row stood on a run whose kit-cell controller never closed p2 | bench `power` (command): the analog level with the controller in d_cosim over ten samples, and the kit-cell controller alone at a step control that keeps its sequence; rows power, power_sequence_p2, power_sequence_bias in the same run | answered: power 7.48 uW at tt (analog 6.41, logic 1.08) with p2 1.50 us and the bias pulse 2.50 us a sample and no wrong level in the kit-cell run (CI run of ec6cb06, core extracted); 9.42 uW at ff (`make power-ff`, once outside CI, ota_cfc extracted and ddsb_bias still schematic) |
| RV-2 | 6 % settling margin before layout; vout drifts in the off-phase; restore 680-720 ns | bench `settle` (settle_ns, restore_ns judged before the transfer, kick_mv, and the channel's case settle_ch_ns, ns_err_mv with the next stage switched by vout_valid); bench `droop` (droop_mv with 2 pF, droop_ch_mv and off_fall_mv in the channel's case); the crossings table (docs/notes.md, `make crossings`) | answered for the row, the aim missed at ss: settle_ns 743 / 840 / 745 ns at tt / ss / ff with the core extracted (CI run), restore about 300 ns (bias_restore on ddsb_bias alone: 235 / 222 / 268 ns, extracted); at the crossings 746..847 ns (docs/notes.md). The 800 ns aim is missed at ss (840 ns), at ss with 105 C (847 ns) and at ff_rchi (833 ns) after three recorded attempts (signoff/pending, settle_aim_800ns). The off-phase drift and the turn-on dip: docs/notes.md (off-phase, RV-2) |
| RV-3 | the trim DAC's held gate line falls 61-82 mV in every off-phase and climbs back through the transfer | bench `settle` (dac_line_ns, dac_drop_mv); deck `offset_dc` (step, range, DNL per seed, rows offset_dc_dnl, offset_dc_reach, offset_dc_step) | partly answered: the diode's units share the line, so the charge taken at bias-off is given back at bias-on; dac_line_ns 1.87 -> 1.24 us (tt, schematic), the line 0.12 mV from its DC level when p2 opens (tt). Not met: the line still falls 63-82 mV in the off-phase and is about 10 mV low when p2 closes; two more attempts (units cut at their sources; a faster diode loop) are recorded in docs/notes.md and not kept (signoff/pending, held_dac_line) |
| WR-1 | device probes by name void extracted runs | gain.sp has no device probes; bench `gain_pairs` (benches/design.toml, schematic only, never in CI) prints i_pair_n_ua and i_pair_p_ua | fixed: gain runs on the extracted op-amp in CI |
| WR-2 | the power bench's kit-cell part cost about 26-28 minutes | bench `power`: the two parts run as two processes at once; the kit-cell part's step control (docs/notes.md, ullint_ctrl) | answered: the kit-cell part keeps its sequence at the default step control with breakpoints every 0.5 ns across each clock edge; it takes about 9 minutes of one core at tt, beside the analog part (about 1 minute) |
| WR-3 | a trim-step row of 0.4-0.6 mV at every corner can't hold | deck `offset_dc`, run for each seed inside the command bench `cal_model`: the step printed per corner (offset_dc_step, at most 0.7 mV, the project's row), rows on DNL (offset_dc_dnl, at most 0.5 LSB) and range (offset_dc_reach, at least 0) | answered with the core extracted (CI run of ec6cb06, 20 samples a corner): step at most 0.565 / 0.516 / 0.656 mV at tt / ss / ff, worst DNL 0.33 / 0.35 / 0.30 LSB, least reach 13.5 / 11.8 / 16.2 mV; nominal DNL at most 0.046 LSB |
| WR-5 | a passives crossing can't be an `at` row | corners ss_rclo and ff_rchi in benches/design.toml (never signoff run), run by `make crossings` with the supply and temperature crossings (`--at` on ullint.toml's corners); the one crossing miss kept as the row droop_ff_1v62 | answered: table in docs/notes.md (Crossings) |
| WR-4 | the same seed is another die in another deck | cal_model's decks (offset_dc, transfer run) instantiate the integrator first, as the channel does; codes and offsets side by side in docs/notes.md (Model against the calibrate bench) | answered in part (CI run of ec6cb06, read from each run folder): the integrator is the first instance drawn in the offset_dc deck, cal_model's transfer run and the calibrate bench's channel, so seed k draws its devices alike; within cal_model the transfer run's reset level equals the offset_dc deck's at code 32 to 0.03 mV in every sample (reset_gap_mv). Against the calibrate bench's two seeds a corner the model picks the same code in 5 of 6 (tt 31, 35; ss 31, 35; ff 31) and code 35 where the transistors picked 33 at ff seed 2; at equal codes the offsets differ by 0.03 to 0.25 mV (calibrate runs at ngspice's default tolerance; docs/notes.md). The comparator is drawn in another deck (comp_offset), so its die differs: not the same seed there |

## Review of the corners, layout and model landings (RV-4..RV-8)

| item | finding, in short | answered by | state |
|---|---|---|---|
| RV-4 | a configuration in signoff/ that CI never runs | the design-run configuration moved to benches/design.toml; `make check` runs every configuration in signoff/ (ota_cfc, ddsb_bias, tgate, int_caps, trim_dac, sa_comp, ullint) | fixed |
| RV-5 | the calibrate bench decides and reads its residual at ngspice's default tolerance | not answered: calibrate still runs at the default tolerance; the offset row is the model's (cal_model, resolved with gear and reltol 1e-4) | open (signoff/pending: calibrate_tolerance) |
| RV-6 | the demo is silent for eleven minutes | the controller's cosim wrapper prints each change of the trim code and of done; meas/demo.py prints those lines as the run goes (tests/test_demo.py reads them) | fixed; seen in the calibrate runs' logs (each change of the code with its simulated time) |
| RV-7 | the held trim line, stated by what it must achieve: each code's level in a transfer against offset_dc's DC level | bench trim_levels of benches/design.toml (meas/trim_levels.py, tests/test_trim_levels.py): offset_dc and a four-transfer run at codes 0, 16, 32, 48, 63 of the same die | measured, not met: the transfer's level is 1.7 / 1.9 / 1.8 % above the DC level at tt / ss / ff, 0.53-0.63 LSB at codes 0 and 63 (trim_dac schematic, 2026-12-26; docs/notes.md); traced in part to the held line (+1.1 %, vbp's tail) and to Cs's right-plate capacitance, which a DAC change would not remove; open (signoff/pending: trim_level_transfer) |
| RV-8 | the plan's Gm and on-current budgets against the design as built | architecture.md's budgets follow the design (Gm >= 130 uS, on-current <= 25 uA); gain bench's i_ota_ua | closed: 137.6 uS (ota_gm, design run) and 23.2 uA at tt; both items left signoff/pending. The noise stretch row's three attempts: docs/notes.md (Rows and budgets not met), the row still missed |

## Review of the plan for the drawn channel and the low-pass (LR-1..LR-4)

| item | finding, in short | answered by | state |
|---|---|---|---|
| LR-1 | the low-pass step would measure the op-amps' offsets as gain | the low-pass top and its step bench | open: ullint_lpf is not built yet (signoff/pending: ullint_lpf) |
| LR-2 | the planted fault trim_dac_bit4_swap patched only the schematic, which the drawn channel no longer simulates | tests/faults/trim_dac_bit4_swap.patch changes the schematic and layout/trim_dac.tcl alike (LVS still matches, the extracted netlist carries the slip); trim_dac_top_bits_swap patches the integrator's instance line | fixed: on a patched copy with trim_dac extracted, offset_dc's nominal DNL 66.0 LSB at tt (limit 0.2; signoff sim, 2026-12-26); the faults check of the CI run below |
| LR-3 | the low-pass breaks CI's time on a 2-core machine | the low-pass top's benches and their CI time | open: ullint_lpf is not built yet |
| LR-4 | the low-pass rows' f0 and Q depend on how the step is fitted | the low-pass step bench's fit | open: ullint_lpf is not built yet |

## Corrections to the datasheet (DS-1)

| item | finding, in short | answered by | state |
|---|---|---|---|
| DS-1 | Features' op-amp gain above 70 dB held at the corners only | docs/datasheet.md, Features: the least gain at the corners and over the crossings (`make crossings`, docs/notes.md) | fixed; the 60 dB row holds everywhere |
