* controls_ok: a short known sequence for benches/controls.py (tests/test_controls.py)
* cycles: reset, normal, store cal, integrate cal x2, normal
* controls: p2 p2_cm p1_in hold bp_en
.param vdd=1.8
.include controls_ok_controls.spice
.control
tran 10n 120u 0 10n
set wr_singlescale
set wr_vecnames
wrdata controls_ok.txt v(p2) v(p2_cm) v(p1_in) v(hold) v(bp_en)
.endc
.end
