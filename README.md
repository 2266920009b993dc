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

RESULTS_TABLE

## Set-up and the two commands

The project runs on a machine with the chip tools on PATH (xschem, ngspice 45 with d_cosim,
Icarus Verilog, Yosys, the sign-off command `signoff`) and the sky130A kit in `$PDK_ROOT`
(default /opt/pdk). `bash .ci/run` installs the rest (Debian and Python packages) and then runs
the tests; after that:

    make demo     # the channel at typical: calibrates, integrates a DC input, prints, writes build/demo/demo.png
    make check    # the tests: build, pytest, signoff run on signoff/ullint.toml, then signoff/pending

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
