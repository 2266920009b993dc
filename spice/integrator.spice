* integrator: switched-capacitor integrator
.subckt integrator vin vcm vout iref p1 p1_in p2 p2_cm rst_int bp_en bn_en t5 t4 t3 t2 t1 t0 vdd vss

* --- drivers: in -> inv -> x_b -> inv -> x (kit cells, inv_1: a few fF of switch gates each)
xd1a  p1     vss vss vdd vdd p1_b    sky130_fd_sc_hd__inv_1
xd1b  p1_b   vss vss vdd vdd p1_d    sky130_fd_sc_hd__inv_1
xd2a  p1_in  vss vss vdd vdd p1i_b   sky130_fd_sc_hd__inv_1
xd2b  p1i_b  vss vss vdd vdd p1i_d   sky130_fd_sc_hd__inv_1
xd3a  p2     vss vss vdd vdd p2_b    sky130_fd_sc_hd__inv_1
xd3b  p2_b   vss vss vdd vdd p2_d    sky130_fd_sc_hd__inv_1
xd4a  p2_cm  vss vss vdd vdd p2c_b   sky130_fd_sc_hd__inv_1
xd4b  p2c_b  vss vss vdd vdd p2c_d   sky130_fd_sc_hd__inv_1
xd5a  rst_int vss vss vdd vdd rst_b  sky130_fd_sc_hd__inv_1
xd5b  rst_b  vss vss vdd vdd rst_d   sky130_fd_sc_hd__inv_1
* bias pulses: the enables drive the bias switches' gates (larger than a tgate's), so inv_2 last
xd6a  bp_en  vss vss vdd vdd bp_b    sky130_fd_sc_hd__inv_1
xd6b  bp_b   vss vss vdd vdd bp_d    sky130_fd_sc_hd__inv_2
xd7a  bn_en  vss vss vdd vdd bn_b    sky130_fd_sc_hd__inv_1
xd7b  bn_b   vss vss vdd vdd bn_d    sky130_fd_sc_hd__inv_2
* trim bits: static between decisions
xt5a  t5 vss vss vdd vdd t5_b sky130_fd_sc_hd__inv_1
xt5b  t5_b vss vss vdd vdd t5_d sky130_fd_sc_hd__inv_1
xt4a  t4 vss vss vdd vdd t4_b sky130_fd_sc_hd__inv_1
xt4b  t4_b vss vss vdd vdd t4_d sky130_fd_sc_hd__inv_1
xt3a  t3 vss vss vdd vdd t3_b sky130_fd_sc_hd__inv_1
xt3b  t3_b vss vss vdd vdd t3_d sky130_fd_sc_hd__inv_1
xt2a  t2 vss vss vdd vdd t2_b sky130_fd_sc_hd__inv_1
xt2b  t2_b vss vss vdd vdd t2_d sky130_fd_sc_hd__inv_1
xt1a  t1 vss vss vdd vdd t1_b sky130_fd_sc_hd__inv_1
xt1b  t1_b vss vss vdd vdd t1_d sky130_fd_sc_hd__inv_1
xt0a  t0 vss vss vdd vdd t0_b sky130_fd_sc_hd__inv_1
xt0b  t0_b vss vss vdd vdd t0_d sky130_fd_sc_hd__inv_1

* --- switches (tgate: a b en en_b vdd vss; b is its low-leakage side, put on the held node)
xs1   csl vin   p1i_d p1i_b vdd vss tgate
* S2 and S3 carry the transfer: two tgates each (repeated instances), so that their Ron
* (16 kohm at ss, -40 C, 1.62 V) in series with Cs adds 16 ns, not 32 ns, to the settling time constant
xs2a  csl vcm   p2c_d p2c_b vdd vss tgate
xs2b  csl vcm   p2c_d p2c_b vdd vss tgate
xs3a  csr sum   p2_d  p2_b  vdd vss tgate
xs3b  csr sum   p2_d  p2_b  vdd vss tgate
xs4   csr vcm   p1_d  p1_b  vdd vss tgate
* reset T-switch: two series halves, the middle held on vcm while open
xsr1  rmid sum  rst_d rst_b vdd vss tgate
xsr2  rmid vout rst_d rst_b vdd vss tgate
xsr3  rmid vcm  rst_b rst_d vdd vss tgate

* --- capacitors: the int_caps leaf (xschem/int_caps.sch, layout/int_caps.tcl): Cs one unit (csr top,
* csl bottom), Ci four units (sum top, vout bottom), 1 pF cap_mim_m3_1 units, bottom plates on the
* driven nodes; its dummies and p-tap ring on vss
xcaps csl csr sum vout vss int_caps

* --- op-amp, switched bias, trim DAC
xota  vcm sum vout fold_a fold_b vbn vbp vcn vcp vdd vss ota_cfc
xbias iref bp_d bp_b bn_d bn_b vbn vbp vcn vcp vdd vss ddsb_bias
xdac  fold_a fold_b vbp bn_d t5_d t4_d t3_d t2_d t1_d t0_d t5_b t4_b t3_b t2_b t1_b t0_b vdd vss trim_dac

* --- estimated loads: the wiring between the leaves only (about 5 fF a node at this size; sum, which
* reaches the op-amp, S3, the reset T and int_caps, 8 fF). The MIM bottom plates' load to substrate
* is int_caps's own: about 21 fF on csl and 82 fF on vout in its extracted netlist (layout/int_caps.tcl),
* none in its schematic
ccsl_w  csl  vss 5f
ccsr_w  csr  vss 5f
csum_w  sum  vss 8f
crmid_w rmid vss 3f
cvout_w vout vss 5f
.ends integrator
