# ullint design notes

Design failures met on the way (what failed, its cause, its fix), attempts at missed limits, and the
cost of the simulations. Figures name the run that made them; all are from the schematic (no block is
drawn yet) unless said otherwise.

## Design failures

### tgate
- Ron: the smallest lvt devices (nfet 0.42 um, pfet 0.84 um) gave 46 kohm at 0.8 V at ss, 1.62 V,
  -40 C (budget 20, DR-1); 0.42 um lvt nfet fingers are about 3x weaker per um than 0.5 um ones.
  Fix: nfet 1.0 um as two 0.5 um fingers, pfet 1.68 um: 16.2 kohm (bench tgate_ron at ss).
- Leakage: one nfet finger leaked 1.9 pA net out of the held side at ff, 105 C (budget 1.5 pA on the
  hold capacitor, DR-8). Fix: two fingers with the shared drain on side b, which goes on the held
  node: 0.3 pA (dev run at ff, 105 C).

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

### Benches
- In ngspice's control language `>` and `<` redirect output, so `let x = a > b` cut the line and
  the settle deck failed with "RHS invalid". Fix: `gt` and `lt`.
