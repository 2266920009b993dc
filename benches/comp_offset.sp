comp_offset: offset and decision time of the decision path

.param v0=0.8                 $ level of the source (integrator start level, vcm)
.param tick=500n              $ controller tick
.param dplant=0               $ known-answer check: extra step at the source, not in the staircase
* reltol 1e-4: at 1e-3, decisions near the threshold came out in either order at ff
.option reltol=1e-4
.csparam v0={v0}
.csparam tick={tick}
.csparam dplant={dplant}
.csparam vsup={vdd}

vdd vdd 0 {vdd}
vss vss 0 0

* source standing for the integrator output, 1 kohm source impedance; waveform set in .control
vsrc src 0 pwl(0 {v0} 1u {v0})
rsrc src vo 1k

* drives: pulse -> 1 kohm -> kit inverter (en_b) -> kit inverter (en)
vhs hs 0 pulse(0 {vdd} {tick} 1n 1n {2*tick} {9*tick})
rhs hs hs_i 1k
xih1 hs_i vss vss vdd vdd hold_b sky130_fd_sc_hd__inv_1
xih2 hold_b vss vss vdd vdd hold sky130_fd_sc_hd__inv_1
vss_s ss 0 pulse(0 {vdd} {4*tick} 1n 1n {2*tick} {9*tick})
rss ss ss_i 1k
xis1 ss_i vss vss vdd vdd samp_b sky130_fd_sc_hd__inv_1
xis2 samp_b vss vss vdd vdd samp sky130_fd_sc_hd__inv_1
vst st 0 pulse(0 {vdd} {7*tick} 1n 1n {tick} {9*tick})
rst st st_i 1k
xit1 st_i vss vss vdd vdd strobe_b sky130_fd_sc_hd__inv_1
xit2 strobe_b vss vss vdd vdd strobe sky130_fd_sc_hd__inv_2

* S5 and S6 (b, the low-leakage side, on the held nodes)
xs5 vo vhold hold hold_b vdd vss tgate
xs6 vo vsamp samp samp_b vdd vss tgate

* the comparator holds the two 1 pF MIM caps (top plates on vsamp and vhold)
xcomp vsamp vhold strobe cmp vdd vss sa_comp
* next stage: a kit inverter
xiload cmp vss vss vdd vdd cmp_b sky130_fd_sc_hd__inv_1

.control
* set the constants first: vectors made after a tran belong to its plot and are gone after the next one
let tk = tick
let tp = 9*tk
let vh = 0.5*vsup
let tlin = tk/4
let tfine = 0.2n
let tmx = 5n
let od = 1m
let nwin = floor(400n/tfine)
* build the staircase: nstep decisions from -range in steps of dstep (volts)
let range = 6m
let dstep = 0.25m
let nstep = 49
let w = vector(2 + 8*nstep)
let w[0] = 0
let w[1] = v0
let k = 0
while k < nstep
  let t0 = k*tp
  let st = -range + k*dstep + dplant
  let j = 2 + 8*k
  let w[j] = t0 + 3.25*tk
  let w[j+1] = v0
  let w[j+2] = t0 + 3.25*tk + 10n
  let w[j+3] = v0 + st
  let w[j+4] = t0 + 8.5*tk
  let w[j+5] = v0 + st
  let w[j+6] = t0 + 8.5*tk + 10n
  let w[j+7] = v0
  let k = k + 1
end
* run the staircase
alter @vsrc[pwl] = w
save cmp strobe
let tstop = nstep*tp
tran $&tlin $&tstop
linearize cmp
* read cmp in tick 8 of each decision, after the strobe, and count the 0s
let n0 = 0
let nflip = 0
let prev = 0
let k = 0
while k < nstep
  let c = v(cmp)[floor((k*tp + 8.75*tk)/tlin + 0.5)]
  let b = 0
  if c > vh
    let b = 1
  else
    let n0 = n0 + 1
  end
  if k > 0
    if b <> prev
      let nflip = nflip + 1
    end
  end
  let prev = b
  let k = k + 1
end
* place the offset midway between the last 0 and the first 1
let off = -range + (n0 - 0.5)*dstep
let offmv = off*1000
echo "comp_offset: $&n0 of $&nstep decisions gave 0; cmp changed $&nflip times (1 on a clean staircase)"
set offset_found = "$&off"
set offset_mv_found = "$&offmv"
* build three decisions at 1 mV either side of the offset found
setplot const
let off = $offset_found
let w2 = vector(2 + 8*3)
let w2[0] = 0
let w2[1] = v0
let k = 0
while k < 3
  let t0 = k*tp
  let st = off + dplant - od
  if k = 1
    let st = off + dplant + od
  end
  let j = 2 + 8*k
  let w2[j] = t0 + 3.25*tk
  let w2[j+1] = v0
  let w2[j+2] = t0 + 3.25*tk + 10n
  let w2[j+3] = v0 + st
  let w2[j+4] = t0 + 8.5*tk
  let w2[j+5] = v0 + st
  let w2[j+6] = t0 + 8.5*tk + 10n
  let w2[j+7] = v0
  let k = k + 1
end
* run them on a fine step
alter @vsrc[pwl] = w2
let tstop2 = 3*tp
tran $&tfine $&tstop2 0 $&tmx
linearize cmp strobe
* time each edge: in a 400 ns window from the strobe's rise, the time above half supply of strobe
* and cmp (rising edge), cmp below half supply (falling edge); the window less the time after the edge
let nwin = floor(400n/tfine)
let i1 = floor((tp + 7*tk)/tfine)
let i2 = i1 + nwin
let seg_s = v(strobe)[i1,i2]
let seg_c = v(cmp)[i1,i2]
let above = seg_s gt vh
let ns1 = mean(above)*length(above)
let above = seg_c gt vh
let nc1 = mean(above)*length(above)
let trise = (ns1 - nc1)*tfine
let i1 = floor((2*tp + 7*tk)/tfine)
let i2 = i1 + nwin
let seg_s = v(strobe)[i1,i2]
let seg_c = v(cmp)[i1,i2]
let above = seg_s gt vh
let ns2 = mean(above)*length(above)
let below = seg_c lt vh
let nc2 = mean(below)*length(below)
let tfall = (ns2 - nc2)*tfine
* take the longer edge
let tdec = trise
if tfall > tdec
  let tdec = tfall
end
let tdecns = tdec*1e9
echo "comp_offset: cmp rises $&trise s, falls $&tfall s after the strobe at 1 mV overdrive"
echo "offset_mv = $offset_mv_found"
echo "decision_ns = $&tdecns"
.endc
.end
