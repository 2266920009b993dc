# ullint review table

Each finding of the plan's design review (DR-n) and of its second review (SR-n), with the test or run
that answers it and its state. "Answered" means the named bench or test exists and was run as stated
in docs/notes.md; "open" says where the answer will come from.

## First review (DR-1..DR-9)

| item | finding, in short | answered by | state |
|---|---|---|---|
| DR-1 | the PMOS pair and mid-rail switches do not conduct at vcm 0.8 V at ss, 1.62 V, -40 C | ota_cfc: P pair and tail pfet_01v8_lvt, well on the common source; tgate: lvt halves. Bench `gain` prints i_pair_n_ua and i_pair_p_ua at every corner; bench `tgate_ron` prints the switch's Ron at 0.5, 0.8 and 1.1 V (the project's row tgate_ron, at most 20 kohm at ss) | answered on the schematic: P pair 1.81-1.92 uA and N pair 9.7-10.4 uA at tt, ss, ff; Ron 16.2 kohm at 0.8 V at ss |
| DR-2 | the comparator compared a driven node with a floating capacitor | S5/vhold and S6/vsamp identical (spice/ullint_analog.spice); bench `comp_offset` measures the whole decision path (S5, S6, both capacitors, sa_comp) | answered on the schematic: sigma 0.81 / 0.79 / 0.89 mV at tt / ss / ff (30 samples each) |
| DR-3 | the power row did not count the logic | bench `power` runs the controller's synthesised netlist as the kit's cells on vdd with its own ammeter, printing power_uw and power_logic_uw | open: the bench exists and counts the logic on vdd, but its kit-cell controller leaves its sequence at ngspice's default step control (row power_sequence_p2 in signoff/pending); the controller alone draws 1.03 uW at tt in a checked gate-level run (make rtl-gates-check) |
| DR-4 | the offset budget left out the DAC's DNL; the trim range shrinks when cold | cal_model (per-seed DNL, offset before and after trim at every corner) | open: the model and cal_model are not built (signoff/pending) |
| DR-5 | the DAC's matching area on a switched rail breaks the bias restore | trim_dac takes its gate bias from a diode of its own, samples and holds it, with series switches on bn_en; bench `settle` prints restore_ns (vbn, vbp), dac_line_ns and settle_ns at every corner | answered on the schematic: settle 855 / 909 / 861 ns at tt / ss / ff. The DAC's held line needs about four on-phases after power-up (docs/notes.md) |
| DR-6 | reset left the integrator undefined | ullint_ctrl: while rst_n is low, rst_int, p2_cm and p1 closed and the bias off; one biased reset cycle after release. tests/test_ctrl.py (reset test: every output known; reset state); `function` and `calibrate` start from a supply ramp | answered: tests pass; function and calibrate met at tt, ss, ff. The row logic_reset waits for the logic command bench (signoff/pending) |
| DR-7 | the model missed per-cycle injection, leakage and the code's half LSB | model_match printing g, d0, d1 | open: the model is not built (signoff/pending) |
| DR-8 | a unit slip in the leakage budgets | bench `droop` at 105 C at every corner; `calibrate` residual at ff | answered on the schematic: droop 0.08 / 0.08 / 0.14 mV at tt / ss / ff, all at 105 C; calibrate residual at ff 0.41-0.84 mV (two samples) |
| DR-9 | CI time had no budget | cost of one whole-channel period and the CI run's time, recorded in docs/notes.md | answered: docs/notes.md, 'Simulation cost' |

## Second review (SR-1..SR-3)

| item | finding, in short | answered by | state |
|---|---|---|---|
| SR-1 | the integrator could not be restarted without losing its trim; no reset cycle followed the last calibration ramp | ullint_ctrl input `clr` (one biased reset cycle, trim and done kept); one biased reset cycle at the final code before done (195 cycles in all). tests/test_ctrl.py checks both, on the RTL and on the kit-cell netlist | fixed |
| SR-2 | calibration on transistors could pick a wrong code and still meet every row (comparator polarity undefined; final code never integrated) | cmp = 1 defined as vsamp > vhold (sa_comp, ullint_ctrl, tests/test_ctrl.py); bench `calibrate` integrates ten cycles past done at the final code and prints residual_mv, held by the project's row cal_residual (at most 1.5 mV) | fixed: residual 0.29-0.84 mV over two samples at each of tt, ss, ff (schematic) |
| SR-3 | the next stage could not tell when vout is driven | ullint_ctrl output `vout_valid` (ticks 2..4 of each driven cycle); `function` and `calibrate` connect their 2 pF next stage only while it is high | fixed: function met at tt, ss, ff with the switched load |
