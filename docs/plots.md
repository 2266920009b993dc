# Plots

The PNGs in docs/ are generated; none is drawn by hand. Each names its generator and run in its own
PNG comment (tEXt Comment) and below. The runs named 2026-12-25 took ota_cfc and ddsb_bias from
their extracted layouts (Magic, kit rules) and every other cell (trim_dac, tgate, sa_comp, the kit's
cells) from its schematic; signoff labels such a run "met on the schematic". Runs named 2026-12-26 or
later take every leaf and the kit's inverters from their extracted layouts.
Corners as the runs name them: tt 1.8 V, 27 C; ss 1.62 V, -40 C, resistors and capacitors high; ff
1.98 V, 105 C, resistors and capacitors low.

- **docs/settle_corners.png**: the settle bench's row case (vout of the integrator with its 2 pF next
  stage) from the bias-on edge, the +0.2 V step (solid) and the -0.2 V step (dashed) at tt, ss and
  ff, as the error from the final value (vout 5 ns before p2 opens) in mV, linear inside the 0.1 %
  band (+-0.2 mV) and logarithmic beyond; each corner's printed settle_ns in the legend and as a
  vertical line: 798.4 / 832.4 / 715.9 ns at tt / ss / ff. Made by `make plots` (meas/plots.py from
  the bench's settle_wave.txt in build/plots/settle-tt, -ss, -ff: `signoff sim signoff/ullint.toml
  settle --corner X`), 2026-12-26, commit 0d688fc's design; every leaf and the kit's inverters
  extracted. (The notes below on the tt wave's ringing are from the run of 2026-12-25, with only
  ota_cfc and ddsb_bias drawn.) The
  script recomputes each corner's settle time from the written wave and refuses a wave whose
  figure differs from the printed settle_ns. At tt the rising step's vout alternates by up to 1.3 mV
  from one 10 ns time point to the next between 700 and 760 ns: the trapezoidal rule's ringing (the
  same run with method = gear, by hand, shows a smooth 1.6 mV overshoot and gives settle_ns 745.0
  against 742.9 ns).
- **docs/gain_vout.png**: the gain bench's open-loop DC gain of ota_cfc (with ddsb_bias, the trim
  DAC at code 32, 2 pF) at each of its 13 output levels from 0.5 to 1.1 V at tt, ss and ff, with the
  60 dB limit; least 73.33 / 72.00 / 70.39 dB at tt / ss / ff. Made by `make plots` (meas/plots.py
  from the bench's gain_curve.txt in build/plots/gain-tt, -ss, -ff: `signoff sim signoff/ullint.toml
  gain --corner X`), 2026-12-26; every leaf extracted. The script
  refuses a curve whose least point differs from the printed gain_min_db.
- **docs/demo_tt.png**: the whole channel at tt from a supply ramp: the next stage's samples of vout
  and the trim code through the offset search, then 10 mV of DC input integrated. Made by `make demo`
  (meas/demo.py from calibrate_wave.txt of `signoff sim signoff/ullint.toml calibrate --corner tt
  --samples 0 --out build/demo`, nominal devices, the controller's RTL in d_cosim), build/demo/demo.png
  copied to docs/, 2026-12-26 (commit f8ef30e); every leaf and the kit's inverters extracted. The run
  printed cal_cycles 195.07, trim_code 33, residual_mv 0.0035 (signed +0.0035), step_mv 2.50.
- **docs/ota_cfc_layout.png, docs/ddsb_bias_layout.png**: the drawn blocks' layouts. Made by `make
  layout-png` (layout/plot.py from build/layout/CELL.gds of `make layout`), 2026-12-25.
- **docs/tgate_layout.png, docs/int_caps_layout.png, docs/trim_dac_layout.png**: the other drawn
  leaves' layouts. Made by `make layout-png` (layout/plot.py from build/layout/CELL.gds of `make
  layout`), 2026-12-26. layout/plot.py draws neither met5 nor the MIM's top-plate layer, so
  int_caps's picture shows the plates and the met2 lines but not csr's and sum's met5 lines.
- **docs/sa_comp_layout.png**: sa_comp's layout. Made by layout/plot.py from build/layout/sa_comp.gds
  of `make layout` (`$PYTHON_EXE layout/plot.py build/layout/sa_comp.gds docs/sa_comp_layout.png`),
  2026-12-26.
- **docs/ctrl_layout.png**: the controller's routed block. Made by flow/layout_png.py from the GDS of
  `make flow`, 2026-12-25.

Run time on this machine (shared with other runs): `make plots` 1 m 38 s wall, 281 s of CPU (three
runs at once); `make demo` 13 m 54 s wall, 822 s of CPU.
