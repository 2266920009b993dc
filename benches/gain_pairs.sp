* gain_pairs: the input pairs' tail currents (DR-1: both pairs conduct at vcm = 0.8 V at every corner)
* at vout = 0.8 V, in the gain bench's fixture. Device probes (@m...[id]) of the schematic's MTN and
* MTP: a design run on the schematic (signoff sim signoff/design.toml gain_pairs --schematic), not a
* CI bench, since an extracted netlist renumbers its devices.
.include gain_fixture.spice

.control
op
let i_n = abs(@m.xota.xmtn.msky130_fd_pr__nfet_01v8[id])*1e6
let i_p = abs(@m.xota.xmtp.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
echo "vout_v = $&v(out)"
echo "i_pair_n_ua = $&i_n"
echo "i_pair_p_ua = $&i_p"
.endc
.end
