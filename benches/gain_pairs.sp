* gain_pairs: the input pairs' tail currents
.include gain_fixture.spice

.control
* read the tail currents at the operating point
op
let i_n = abs(@m.xota.xmtn.msky130_fd_pr__nfet_01v8[id])*1e6
let i_p = abs(@m.xota.xmtp.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
echo "vout_v = $&v(out)"
echo "i_pair_n_ua = $&i_n"
echo "i_pair_p_ua = $&i_p"
.endc
.end
