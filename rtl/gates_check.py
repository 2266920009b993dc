#!/usr/bin/env python3
"""Check of the controller's kit-cell netlist in ngspice against its timing table."""
import argparse
import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ctrl_timing import OUTPUTS, TICK, TICKS, expected_outputs  # noqa: E402  (the timing table)


def read_wrdata(path, names):
    """Rows of (time, {name: value}) from ngspice wrdata with wr_singlescale."""
    rows = []
    with open(path) as f:
        for line in f:
            fields = line.split()
            if not fields:
                continue
            vals = [float(x) for x in fields]
            if len(vals) != len(names) + 1:
                raise ValueError(f"{path}: {len(vals)} columns, expected {len(names) + 1}")
            rows.append((vals[0], dict(zip(names, vals[1:]))))
    if not rows:
        raise ValueError(f"{path}: no data")
    return rows


def sample(rows, t):
    """Values at the data row nearest to t (rows in time order)."""
    if t < rows[0][0] or t > rows[-1][0]:
        raise ValueError(f"time {t} outside the data")
    lo, hi = 0, len(rows) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if rows[mid][0] <= t:
            lo = mid
        else:
            hi = mid
    return rows[lo][1] if t - rows[lo][0] <= rows[hi][0] - t else rows[hi][1]


def compare(rows, t0, cycles, vdd, cal_en, codes=(32,), clr_cycles=()):
    """Mismatches of the logic levels (threshold vdd/2) against the table, in the middle of every
    tick from cycle 0 to `cycles` - 1. t0 is the time of the edge that starts cycle 0."""
    bad = []
    for n in range(cycles):
        for k in range(TICKS):
            t = t0 + (n * TICKS + k + 0.5) * TICK
            got = sample(rows, t)
            want = expected_outputs(n, k, cal_en, codes, clr_cycles)
            for name in OUTPUTS:
                v = got[name]
                level = 1 if v > 0.9 * vdd else 0 if v < 0.1 * vdd else None
                if level != want[name]:
                    bad.append((n, k, name, v, want[name]))
    return bad


DECK = """ullint_ctrl_gates check: kit cells, tt, 1.8 V, 27 C
.lib {pdk}/libs.tech/combined/sky130.lib.spice tt
.include {gates}
{inv_cell}
.param vdd={vdd}
.temp 27
vdd vdd 0 {{vdd}}
vdl vdl 0 {{vdd}}
vss vss 0 0
* inputs through 1 kohm, 2 ns edges; clk rises at 250 ns + i x 500 ns
vclk clks 0 pulse(0 {{vdd}} 249n 2n 2n 248n 500n)
rclk clks clk 1k
vrst rsts 0 pwl(0 0 {t_rel} 0 {t_rel2} {{vdd}})
rrst rsts rst_n 1k
vcal cals 0 {cal_level}
rcal cals cal_en 1k
vclr clrs 0 pwl({clr_pwl})
rclr clrs clr 1k
vcmp cmps 0 0
rcmp cmps cmp 1k
x1 clk rst_n cal_en clr cmp {ports} vdd vss ullint_ctrl_gates
* each output drives a kit inverter, as the switch drivers do (own supply vdl)
{loads}
.control
set num_threads=1
* the kit's flip-flops need a tight time-step control: with ngspice's defaults (trtol = 7,
* chgtol = 1e-14) the steps run over their internal transitions and they take wrong states.
* chgtol = 1e-15 with trtol = 1 gives the same states and supply current (within 1%) as
* method = gear, chgtol = 1e-16, trtol = 0.5, in a third of the time.
option {options}
tran {step} {stop}
rusage all
meas tran iavg avg i(vdd) from={m_from} to={m_to}
let p_clk = -v(clks)*i(vclk)
meas tran pclk avg p_clk from={m_from} to={m_to}
print iavg pclk
linearize {ports}
set wr_singlescale
wrdata {data} {ports}
.endc
.end
"""


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dir", default="build/ctrl")
    ap.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    ap.add_argument("--pdk", default=os.environ.get("PDK", "sky130A"))
    ap.add_argument("--cycles", type=int, default=4, help="cycles after release (clr in cycle 2)")
    ap.add_argument("--options", default="reltol=1e-3 chgtol=1e-15 trtol=1",
                    help="ngspice options of the run")
    ap.add_argument("--step", default="50n", help="transient step, also the largest time step")
    ap.add_argument("--work", default="gates_check", help="run folder under DIR")
    args = ap.parse_args(argv)

    # find the kit-cell netlist and the kit's cells
    gates = os.path.abspath(os.path.join(args.dir, "ullint_ctrl_gates.spice"))
    if not os.path.isfile(gates):
        print(f"gates_check: {gates} missing (make rtl)", file=sys.stderr)
        return 1
    pdk = os.path.join(args.pdk_root, args.pdk)
    cells = os.path.join(pdk, "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    work = os.path.abspath(os.path.join(args.dir, args.work))
    os.makedirs(work, exist_ok=True)

    # time the release, the clr request and the measured sample; write the deck
    vdd = 1.8
    cycles = args.cycles
    t_rel = 1.1e-6                     # rst_n rises between clock edges
    t0 = 250e-9 + 4 * TICK             # edges at 1.25, 1.75 us sync; 2.25 us starts cycle 0
    clr_at = t0 + (2 * TICKS + 12.3) * TICK     # clr high for one clock in cycle 2
    clr_pwl = f"0 0 {clr_at:.9g} 0 {clr_at + 2e-9:.9g} {vdd} {clr_at + TICK:.9g} {vdd} {clr_at + TICK + 2e-9:.9g} 0"
    stop = t0 + cycles * TICKS * TICK + TICK
    m_from, m_to = t0 + 2 * TICKS * TICK, t0 + 3 * TICKS * TICK     # cycle 2, normal, one sample
    data = os.path.join(work, "outputs.txt")
    from gates2spice import kit_cells
    inv_cell = "* the load cell, copied unchanged from the kit's SPICE file\n" + kit_cells(cells)[1]["sky130_fd_sc_hd__inv_1"]
    loads = "\n".join(f"xl_{p} {p} vss vss vdl vdl {p}_b sky130_fd_sc_hd__inv_1" for p in OUTPUTS)
    deck = DECK.format(pdk=pdk, gates=gates, inv_cell=inv_cell, vdd=vdd, t_rel=f"{t_rel:.9g}",
                       t_rel2=f"{t_rel + 2e-9:.9g}", cal_level=0, clr_pwl=clr_pwl,
                       ports=" ".join(OUTPUTS), loads=loads, step=args.step, stop=f"{stop:.9g}",
                       m_from=f"{m_from:.9g}", m_to=f"{m_to:.9g}", data=data,
                       options=args.options)
    deck_path = os.path.join(work, "gates_check.sp")
    with open(deck_path, "w") as f:
        f.write(deck)
    if os.path.exists(data):
        os.remove(data)

    # run ngspice and read its measurements
    start = time.time()
    run = subprocess.run(["ngspice", "-b", deck_path], capture_output=True, text=True, cwd=work)
    wall = time.time() - start
    log = run.stdout + run.stderr
    with open(os.path.join(work, "gates_check.log"), "w") as f:
        f.write(log)
    if run.returncode != 0 or not os.path.exists(data):
        print(f"gates_check: ngspice failed (see {work}/gates_check.log)", file=sys.stderr)
        return 1
    meas = dict(re.findall(r"^(iavg|pclk)\s*=\s*([-+0-9.eE]+)", log, re.M))
    ttime = re.search(r"Total analysis time.*?=\s*([0-9.]+)", log)
    if set(meas) != {"iavg", "pclk"} or not ttime:
        print("gates_check: measurements missing from the ngspice log", file=sys.stderr)
        return 1

    # compare every output with the timing table, then print the figures
    rows = read_wrdata(data, OUTPUTS)
    bad = compare(rows, t0, cycles, vdd, cal_en=0, clr_cycles=(3,))
    for n, k, name, v, want in bad[:20]:
        print(f"MISMATCH cycle {n} tick {k}: {name} = {v:.3f} V, expected {want}")
    iavg = -float(meas["iavg"])
    samples = (stop - 0.0) / (TICKS * TICK)
    print(f"gates_mismatches = {len(bad)}")
    print(f"gates_checked_points = {cycles * TICKS * len(OUTPUTS)}")
    print(f"gates_idd_ua = {iavg * 1e6:.4f}")
    print(f"gates_power_uw = {iavg * vdd * 1e6:.4f}")
    print(f"gates_clk_input_power_uw = {float(meas['pclk']) * 1e6:.4f}")
    print(f"gates_analysis_s = {float(ttime.group(1)):.2f}")
    print(f"gates_s_per_sample = {float(ttime.group(1)) / samples:.2f}")
    print(f"gates_wall_s = {wall:.1f}")
    return 0 if not bad else 1


if __name__ == "__main__":
    sys.exit(main())
