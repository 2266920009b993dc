"""power: average supply power of the channel at 50 kS/s, bench reference excluded (the power rows).

Run as a command bench (`python3 -m meas.power`, once for each corner and sample). It writes two
decks in $SIGNOFF_DIR around $SIGNOFF_HEADER and $SIGNOFF_NETLIST and runs them as two ngspice
processes at once, one thread each:

  analog.sp  the analog level (spice/ullint_analog.spice) with the controller through d_cosim
             (spice/ctrl_cosim.spice, build/ctrl/ullint_ctrl.vvp), as in the channel benches;
             normal mode (cal_en = 0), vin = vcm + 10 mV, 2 pF on vout. I_analog is the average
             of the analog supply over ten whole samples, cycles 4 to 13.
  logic.sp   the controller as the kit's cells (build/ctrl/ullint_ctrl_gates.spice) alone, on its
             own supply, each output that reaches a switch driver or a trim inverter in
             ullint_analog loading one kit inv_1, as there (done and vout_valid drive nothing in
             the channel). I_logic is its supply's average over cycle 2, the first normal sample.

Both runs: the corner's vdd, the clock (2 MHz, 2 ns edges) and rst_n through 1 kohm; rst_n rises
at 0.6 us, between clock edges; cycle 0 (bias start) begins at the third rising edge after it
(1.75 us), cycle 1 is the biased reset, normal cycles follow.

  power_analog_uw = vdd I_analog,  power_logic_uw = vdd I_logic,  power_uw = the sum.

The step control of logic.sp. At ngspice's default control (reltol 1e-3, chgtol 1e-14, trtol 7,
the largest step the print step) the kit flip-flops take wrong states: steps of 0.5 to 1.2 ns
within the clock's 2 ns edge carry the clock root and the flip-flops' own clock inverters
through their whole transition in one step, and the solution lands in the other state of a
latch (docs/notes.md, power bench). chgtol 1e-15 with trtol 1 fixes it at 2.3 times this run's
cost (17.7 against 7.6 minutes at tt). Here the default control is kept and a source that drives nothing but a resistor puts
breakpoints every 0.5 ns from 0.5 ns before to 0.5 ns after each clock edge (ramp ends
included): ngspice starts its step afresh at each breakpoint (a tenth of the interval, then
doubling), so no step inside an edge exceeds about 0.25 ns, and the quiet rest of the clock
period keeps the default control's long steps.

The sequence of logic.sp is checked against the controller's timing table (expected_outputs of
rtl/ctrl_timing.py) in the middle of every tick from before the reset release to the end of the
averaged sample: levels above 0.9 vdd are 1, below 0.1 vdd 0, anything between is wrong. Printed
with the powers: p2_us, bias_us, rst_us, p1_us (the time that p2, bp_en, rst_int and p1 are above
vdd/2 in the averaged sample: 1.5, 2.5, 0 and 16 us by the table) and sequence_errors. The
analog run's d_cosim sequence in its window is checked the same way. A wrong sequence, a failed
ngspice run, or any missing or garbled input exits non-zero.
"""

import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "rtl"))
from ctrl_timing import OUTPUTS, TICK, TICKS, expected_outputs  # noqa: E402  (the controller's timing table)

SAMPLE = TICKS * TICK          # 20 us, 50 kS/s
CLK_DELAY = 249e-9             # the clock's first rising ramp starts here
CLK_EDGE = 2e-9                # rise and fall time of the clock and rst_n
T_RELEASE = 0.6e-6             # rst_n's rising ramp starts here, between clock edges
T_CYCLE0 = CLK_DELAY + CLK_EDGE / 2 + 3 * TICK   # the third rising edge after release: 1.75 us
VCM = 0.8
VIN_DELTA = 0.01               # vin - vcm, V
ANALOG_CYCLES = range(4, 14)   # ten whole normal samples, past the held trim line's settling
LOGIC_CYCLE = 2                # the first normal sample
GRID_STEP = 0.5e-9             # spacing of the forced breakpoints around each clock edge
GRID_REACH = 0.5e-9            # how far they reach before the ramp's start and after its end
HIGH, LOW = 0.9, 0.1           # logic levels, fractions of vdd
# the controller outputs that drive a kit inv_1 in ullint_analog (the first inverter of a switch
# driver, a bias-enable driver, the strobe driver, or a trim-bit driver)
LOADED = ["p1", "p1_in", "p2", "p2_cm", "rst_int", "hold", "samp", "bp_en", "bn_en", "strobe",
          "t5", "t4", "t3", "t2", "t1", "t0"]
PORTS = ("clk rst_n cal_en clr cmp p1 p1_in p2 p2_cm rst_int hold samp bp_en bn_en strobe "
         "t5 t4 t3 t2 t1 t0 done vout_valid")
VVP = ROOT / "build/ctrl/ullint_ctrl.vvp"
GATES = ROOT / "build/ctrl/ullint_ctrl_gates.spice"
COSIM = ROOT / "spice/ctrl_cosim.spice"
ANALOG = ROOT / "spice/ullint_analog.spice"
LOG_ERROR = re.compile(r"(?m)^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|^\s*error:|Timestep too small|"
                       r"simulation\(s\) aborted|no such vector|Unable to open input file")

SOURCES = """vsup  vsup 0 {{vdd}}
vcm   vcm_s 0 {vcm}
rcm   vcm_s vcm 1k
vin   vin_s 0 {vin}
rin   vin_s vin 1k
vclk  clk_s 0 pulse(0 {{vdd}} {clk_delay} {edge} {edge} {high} {tick})
rclk  clk_s clk 1k
vrst  rst_s 0 pwl(0 0 {t_rel} 0 {t_rel_end} {{vdd}})
rrst  rst_s rst_n 1k
vcal  cal_s 0 0
rcal  cal_s cal_en 1k
vclr  clr_s 0 0
rclr  clr_s clr 1k
"""

ANALOG_DECK = """* power, analog level: ullint_analog with the controller through d_cosim (generated by meas/power.py)
.include "{header}"
.include "{netlist}"
.include "{analog}"
* spice/ctrl_cosim.spice with the Icarus image linked into this folder
.include "ctrl_cosim.spice"
{sources}* the analog supply through its ammeter; the bench reference from its own supply (excluded)
vama  vsup vdda 0
vref  vref 0 {{vdd}}
iref  vref iref 1u
xctrl clk rst_n cal_en clr cmp p1 p1_in p2 p2_cm rst_int hold samp bp_en bn_en strobe
+ t5 t4 t3 t2 t1 t0 done vout_valid vdda 0 ullint_ctrl_cosim
xana  vin vcm vout iref p1 p1_in p2 p2_cm rst_int hold samp bp_en bn_en strobe
+ t5 t4 t3 t2 t1 t0 cmp vdda 0 ullint_analog
* next stage: 2 pF
xcl1  vout 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcl2  vout 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.control
set num_threads=1
save {vectors}
tran 200n {stop}
set wr_singlescale
set wr_vecnames
wrdata analog.txt {vectors}
.endc
.end
"""

LOGIC_DECK = """* power, logic: the controller as the kit's cells, alone (generated by meas/power.py)
.include "{header}"
.include "{netlist}"
.include "{gates}"
{sources}* the controller's supply through its ammeter; the loads on their own supply
vaml  vsup vddl 0
vlds  vlds 0 {{vdd}}
vcmp  cmp_s 0 0
rcmp  cmp_s cmp 1k
xctrl {ports} vddl 0 ullint_ctrl_gates
* each output as loaded in ullint_analog: one kit inv_1 (done and vout_valid drive nothing there)
{loads}
* step control: breakpoints only, around each clock edge (the source drives nothing but rgrid)
vgrid ngrid 0 pwl({grid})
rgrid ngrid 0 1k
.control
set num_threads=1
save {vectors}
tran 50n {stop}
set wr_singlescale
set wr_vecnames
wrdata logic.txt {vectors}
.endc
.end
"""


class PowerError(Exception):
    pass


# ---- reading and measuring --------------------------------------------------------------------

def read_columns(path):
    """{name: [values]} from an ngspice wrdata file written with wr_singlescale and wr_vecnames;
    the first column is time. Anything missing, short, garbled or not finite raises."""
    path = Path(path)
    if not path.is_file():
        raise PowerError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise PowerError(f"{path} holds no waveform")
    names = lines[0]
    if len(names) < 2 or len(set(names)) != len(names):
        raise PowerError(f"{path}: no header of distinct vector names")
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise PowerError(f"{path} line {number}: {len(fields)} fields, {len(names)} names")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise PowerError(f"{path} line {number}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise PowerError(f"{path} line {number}: {name} is not finite")
            columns[name].append(value)
    times = columns[names[0]]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise PowerError(f"{path}: time does not rise from line to line")
    return columns


def column(columns, name):
    """One vector, found whatever case ngspice gave its name."""
    for key, values in columns.items():
        if key.lower() == name.lower():
            return values
    raise PowerError(f"no vector {name} in the waveform (only {', '.join(columns)})")


def _check_window(t, t_from, t_to):
    if not t_from < t_to:
        raise PowerError(f"empty window {t_from:.9g} to {t_to:.9g} s")
    if t_from < t[0] or t_to > t[-1]:
        raise PowerError(f"window {t_from:.9g} to {t_to:.9g} s lies outside the run ({t[0]:.9g} to {t[-1]:.9g} s)")


def _at(t, y, x):
    """y at time x by linear interpolation (t rising)."""
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= x:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return y[lo]
    return y[lo] + (y[hi] - y[lo]) * (x - t[lo]) / (t[hi] - t[lo])


def average(t, y, t_from, t_to):
    """Time average of y over [t_from, t_to], trapezoidal between the time points (for ngspice's
    trapezoidal rule this is the charge that it integrated), interpolated at the window's ends."""
    _check_window(t, t_from, t_to)
    pts = [(t_from, _at(t, y, t_from))]
    pts += [(a, b) for a, b in zip(t, y) if t_from < a < t_to]
    pts.append((t_to, _at(t, y, t_to)))
    area = sum((x1 - x0) * (y0 + y1) / 2 for (x0, y0), (x1, y1) in zip(pts, pts[1:]))
    return area / (t_to - t_from)


def high_time(t, v, threshold, t_from, t_to):
    """Time within [t_from, t_to] that v is above threshold, crossings found by interpolation."""
    _check_window(t, t_from, t_to)
    pts = [(t_from, _at(t, v, t_from))]
    pts += [(a, b) for a, b in zip(t, v) if t_from < a < t_to]
    pts.append((t_to, _at(t, v, t_to)))
    total = 0.0
    for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
        a, b = y0 > threshold, y1 > threshold
        if a and b:
            total += x1 - x0
        elif a != b:
            cross = x0 + (threshold - y0) * (x1 - x0) / (y1 - y0)
            total += (x1 - cross) if b else (cross - x0)
    return total


def tick_time(cycle, tick):
    """Middle of tick `tick` of cycle `cycle` (cycle 0 starts at T_CYCLE0)."""
    return T_CYCLE0 + (cycle * TICKS + tick + 0.5) * TICK


def sequence_errors(columns, vdd, last_cycle, first_cycle=None, names=OUTPUTS):
    """[(cycle, tick, output, volts, wanted)] where the outputs differ from the timing table in the
    middle of a tick. With first_cycle None the check starts before the reset release (reset
    values wanted until cycle 0) and runs through last_cycle; else it covers first_cycle to
    last_cycle."""
    t = column(columns, "time")
    waves = {name: column(columns, f"v({name})") for name in names}
    if first_cycle is None:
        start = -round((T_CYCLE0 - CLK_DELAY) / TICK)       # the tick in progress at 0.25 us
        first = start
    else:
        first = first_cycle * TICKS
    bad = []
    for j in range(first, (last_cycle + 1) * TICKS):
        cycle, tick = divmod(j, TICKS)
        when = tick_time(0, j)
        if when < t[0] or when > t[-1]:
            raise PowerError(f"the run does not reach cycle {cycle} tick {tick} ({when:.9g} s)")
        want = expected_outputs(cycle if j >= 0 else -1, tick, cal_en=0)
        for name in names:
            volts = _at(t, waves[name], when)
            level = 1 if volts > HIGH * vdd else 0 if volts < LOW * vdd else None
            if level != want[name]:
                bad.append((cycle, tick, name, volts, want[name]))
    return bad


def sample_figures(columns, vdd, cycle):
    """The times (us) that p2, bp_en, rst_int and p1 are above vdd/2 in one sample."""
    t = column(columns, "time")
    t_from, t_to = T_CYCLE0 + cycle * SAMPLE, T_CYCLE0 + (cycle + 1) * SAMPLE
    return {key: 1e6 * high_time(t, column(columns, f"v({name})"), vdd / 2, t_from, t_to)
            for key, name in (("p2_us", "p2"), ("bias_us", "bp_en"), ("rst_us", "rst_int"), ("p1_us", "p1"))}


def supply_uw(columns, ammeter, vdd, t_from, t_to):
    """vdd times the ammeter's average current, in uW; its current is positive from the supply
    into the circuit, so a negative average is a wiring or sign fault and raises."""
    t = column(columns, "time")
    current = average(t, column(columns, f"i({ammeter})"), t_from, t_to)
    if current <= 0:
        raise PowerError(f"the average current of {ammeter} is {current:.4g} A: no supply current flows in")
    return 1e6 * vdd * current


def powers(analog_uw, logic_uw):
    if not (analog_uw > 0 and logic_uw > 0):
        raise PowerError("both supply powers must be positive")
    return {"power_uw": analog_uw + logic_uw, "power_analog_uw": analog_uw, "power_logic_uw": logic_uw}


# ---- the decks --------------------------------------------------------------------------------

def clock_grid(stop):
    """Breakpoint times: every GRID_STEP from GRID_REACH before each clock ramp's start to GRID_REACH
    after its end, for the rising and the falling edges, up to stop."""
    points = []
    per_edge = round((CLK_EDGE + 2 * GRID_REACH) / GRID_STEP)
    k = 0
    while CLK_DELAY + k * TICK < stop:
        for ramp in (CLK_DELAY + k * TICK, CLK_DELAY + k * TICK + TICK / 2):     # rising, falling
            for i in range(per_edge + 1):
                at = ramp - GRID_REACH + i * GRID_STEP
                if 0 < at < stop:
                    points.append(round(at, 15))
        k += 1
    return sorted(set(points))


def grid_pwl(points):
    """PWL pairs with a corner at every breakpoint (the value alternates between 0 and 1 mV)."""
    return " ".join(["0 0"] + [f"{p:.12g} {'1m' if i % 2 == 0 else '0'}" for i, p in enumerate(points)])


def sources_text():
    return SOURCES.format(vcm=VCM, vin=f"{VCM + VIN_DELTA:.6g}", clk_delay=f"{CLK_DELAY:.9g}",
                          edge=f"{CLK_EDGE:.9g}", high=f"{TICK / 2 - CLK_EDGE:.9g}", tick=f"{TICK:.9g}",
                          t_rel=f"{T_RELEASE:.9g}", t_rel_end=f"{T_RELEASE + CLK_EDGE:.9g}")


def cosim_text(text, image_name="ullint_ctrl.vvp"):
    """spice/ctrl_cosim.spice with its Icarus image taken from this folder (ngspice lowers the case
    of a path in sim_args; a link in the run folder keeps it short and lower-case)."""
    pattern = r'sim_args=\["\$ROOT/build/ctrl/ullint_ctrl\.vvp"\]'
    if len(re.findall(pattern, text)) != 1:
        raise PowerError("spice/ctrl_cosim.spice no longer names $ROOT/build/ctrl/ullint_ctrl.vvp once")
    return ("* generated by meas/power.py from spice/ctrl_cosim.spice: the image from the run folder\n"
            + re.sub(pattern, f'sim_args=["./{image_name}"]', text))


def analog_stop():
    return T_CYCLE0 + (ANALOG_CYCLES[-1] + 1) * SAMPLE + 2 * TICK


def logic_stop():
    return T_CYCLE0 + (LOGIC_CYCLE + 1) * SAMPLE + TICK / 2


def analog_deck(header, netlist):
    vectors = "i(vama) v(p1) v(p2) v(rst_int) v(bp_en) v(bn_en)"
    return ANALOG_DECK.format(header=header, netlist=netlist, analog=ANALOG, sources=sources_text(),
                              vectors=vectors, stop=f"{analog_stop():.9g}")


def logic_deck(header, netlist):
    loads = "\n".join(f"xl_{p} {p} 0 0 vlds vlds {p}_b sky130_fd_sc_hd__inv_1" for p in LOADED)
    vectors = "i(vaml) " + " ".join(f"v({p})" for p in OUTPUTS)
    return LOGIC_DECK.format(header=header, netlist=netlist, gates=GATES, sources=sources_text(),
                             ports=PORTS, loads=loads, grid=grid_pwl(clock_grid(logic_stop())),
                             vectors=vectors, stop=f"{logic_stop():.9g}")


# ---- the run ------------------------------------------------------------------------------------

def log_errors(text):
    return [m.group(0).strip() for m in LOG_ERROR.finditer(text)]


def run_both(folder, decks):
    """Start every deck at once (one ngspice, one thread each); wait; return {name: (log text,
    exit code, wall s, CPU s)}."""
    env = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    started = {}
    for name in decks:
        log = open(folder / f"{name}.log", "w")
        proc = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=env)
        started[name] = (proc, log, time.time())
    done = {}
    for name, (proc, log, start) in started.items():
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
        log.close()
        done[name] = ((folder / f"{name}.log").read_text(errors="replace"), proc.returncode,
                      time.time() - start, usage.ru_utime + usage.ru_stime)
    return done


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        sys.exit(f"meas.power runs as signoff's command bench: {error} is missing or not a number")
    for need in (VVP, GATES):
        if not need.is_file():
            sys.exit(f"meas.power: {need} is missing (make rtl)")
    try:
        image = folder / "ullint_ctrl.vvp"
        image.unlink(missing_ok=True)
        image.symlink_to(VVP)
        (folder / "ctrl_cosim.spice").write_text(cosim_text(COSIM.read_text()))
        (folder / "analog.sp").write_text(analog_deck(header, netlist))
        (folder / "logic.sp").write_text(logic_deck(header, netlist))
        for name in ("analog.txt", "logic.txt"):
            (folder / name).unlink(missing_ok=True)
        runs = run_both(folder, ["analog", "logic"])
        timing = []
        for name, (text, code, wall, cpu) in runs.items():
            timing.append(f"{name}: {wall / 60:.2f} min wall, {cpu / 60:.2f} min CPU")
            if code != 0 or log_errors(text):
                raise PowerError(f"ngspice failed on {name}.sp (exit {code}: {'; '.join(log_errors(text)[:2])}); see {name}.log")
        (folder / "timing.txt").write_text("\n".join(timing) + "\n")
        print("meas.power: " + "; ".join(timing), file=sys.stderr)

        logic = read_columns(folder / "logic.txt")
        bad = sequence_errors(logic, vdd, LOGIC_CYCLE)
        analog = read_columns(folder / "analog.txt")
        bad_analog = sequence_errors(analog, vdd, ANALOG_CYCLES[-1], ANALOG_CYCLES[0],
                                     names=("p1", "p2", "rst_int", "bp_en", "bn_en"))
        t_from = T_CYCLE0 + LOGIC_CYCLE * SAMPLE
        logic_uw = supply_uw(logic, "vaml", vdd, t_from, t_from + SAMPLE)
        a_from = T_CYCLE0 + ANALOG_CYCLES[0] * SAMPLE
        analog_uw = supply_uw(analog, "vama", vdd, a_from, a_from + len(ANALOG_CYCLES) * SAMPLE)
        figures = powers(analog_uw, logic_uw) | sample_figures(logic, vdd, LOGIC_CYCLE)
    except (PowerError, OSError) as error:
        sys.exit(f"meas.power: {error}")
    for cycle, tick, name, volts, want in (bad + bad_analog)[:20]:
        print(f"meas.power: cycle {cycle} tick {tick}: {name} = {volts:.3f} V, the table wants {want}", file=sys.stderr)
    for key in ("power_uw", "power_analog_uw", "power_logic_uw", "p2_us", "bias_us", "rst_us", "p1_us"):
        print(f"{key} = {figures[key]:.5g}")
    print(f"sequence_errors = {len(bad)}")
    if bad or bad_analog:
        sys.exit(f"meas.power: the controller left its timing table ({len(bad)} wrong levels in "
                 f"logic.sp, {len(bad_analog)} in analog.sp); its power figure is not valid")


if __name__ == "__main__":
    main()
