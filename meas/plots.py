"""Datasheet plots: settling and gain at three corners."""

import math
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}

# the settle deck: final value 5 ns before p2 opens (2 us after bias on), band 0.1 % of 0.2 V
SETTLE_END = 2e-6 - 5e-9
SETTLE_BAND = 2e-4
SETTLE_STEPS = ("+0.2 V step", "-0.2 V step")
# the gain deck: vset = 0.50, 0.55 .. 1.10 V
GAIN_POINTS = 13
GAIN_LIMIT_DB = 60.0


def run_folder(runs, bench, corner):
    return Path(runs) / f"{bench}-{corner}" / "spec" / bench / corner


def finite(word, where):
    """A finite number from a word, or ValueError."""
    try:
        value = float(word)
    except ValueError:
        raise ValueError(f"{where}: not a number: {word}") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: not a finite number: {word}")
    return value


def read_printed(log, name):
    """The figure the deck printed as 'name = number' in its run.log; missing, repeated with another
    value, or not a number raises ValueError."""
    log = Path(log)
    if not log.is_file():
        raise ValueError(f"no run log {log}")
    values = set()
    for line in log.read_text().splitlines():
        match = re.match(rf"\s*{re.escape(name)}\s*=\s*(\S+)\s*$", line)
        if match:
            values.add(finite(match.group(1), f"{log}: {name}"))
    if len(values) != 1:
        raise ValueError(f"{log}: {name} printed {'never' if not values else 'with different values'}")
    return values.pop()


def read_run_info(folder):
    """The corner line of the run's deck ('* run at tt, 1.8 V, 27 C') and the cells that the run
    took from extracted layouts (cells.spice: '* CELL, extracted by Magic')."""
    folder = Path(folder)
    deck, cells = folder / "run.sp", folder / "cells.spice"
    if not deck.is_file() or not cells.is_file():
        raise ValueError(f"{folder}: no run.sp or cells.spice")
    match = re.match(r"\* run at (\w+), (.+)$", deck.read_text().splitlines()[0] if deck.stat().st_size else "")
    if not match:
        raise ValueError(f"{deck}: no '* run at' line first")
    extracted = re.findall(r"^\* (\S+), extracted by Magic\s*$", cells.read_text(), re.M)
    return match.group(1), match.group(2), extracted


def read_settle_wave(path):
    """The settle deck's settle_wave.txt: rows of 'time tb time vout' (wrdata of tb and v(vout)), tb
    the time from the bias-on edge; each step's window starts where tb starts again. Returns one
    (tb, vout) pair of lists a step, the +0.2 V step first.

    A missing or garbled file, time columns that disagree, a window that does not reach from before the
    edge to the final value's time, or other than two windows raises ValueError."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no wave file {path}")
    windows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = [finite(word, f"{path}:{number}") for word in line.split()]
        if len(words) != 4 or words[0] != words[2]:
            raise ValueError(f"{path}:{number}: expected tb and vout on one time base")
        tb, vout = words[1], words[3]
        if not windows or tb < windows[-1][0][-1]:
            windows.append(([], []))
        elif tb == windows[-1][0][-1]:
            raise ValueError(f"{path}:{number}: time does not advance")
        windows[-1][0].append(tb)
        windows[-1][1].append(vout)
    if len(windows) != len(SETTLE_STEPS):
        raise ValueError(f"{path}: {len(windows)} windows, expected {len(SETTLE_STEPS)}")
    for tb, _ in windows:
        if tb[0] > 0 or tb[-1] < SETTLE_END:
            raise ValueError(f"{path}: a window spans {tb[0]:.3g}..{tb[-1]:.3g} s, not the bias-on edge to {SETTLE_END} s")
    return windows


def value_at(times, values, t):
    """Linear interpolation at t inside times (increasing), as ngspice's meas ... find at= does."""
    for k in range(1, len(times)):
        if times[k] >= t:
            t0, t1 = times[k - 1], times[k]
            return values[k - 1] + (values[k] - values[k - 1]) * (t - t0) / (t1 - t0)
    raise ValueError(f"{t} s lies past the wave's end")


def settle_time(tb, vout, end=SETTLE_END, band=SETTLE_BAND):
    """The settle deck's settle time of one step: its final value vf is vout at `end` after the edge;
    the time is the last time point after the edge and before `end` where |vout - vf| > band (0 if
    none). Returns (seconds, vf)."""
    final = value_at(tb, vout, end)
    outside = [t for t, v in zip(tb, vout) if 0 < t < end and abs(v - final) > band]
    return (max(outside) if outside else 0.0), final


def slew_rate(tb, vout, end=SETTLE_END, lo=0.2, hi=0.6):
    """The output's slew in one step (V/s, signed): after the edge the transfer first kicks vout the
    wrong way; from that extreme to the final value (vout at `end`), the mean slope between the lo
    and hi fractions of the way. A step that never crosses them raises ValueError."""
    final = value_at(tb, vout, end)
    after = [k for k, t in enumerate(tb) if 0 < t < end]
    if not after:
        raise ValueError("no point after the edge")
    start = value_at(tb, vout, 0.0) if tb[0] <= 0 else vout[0]
    rising = final > start
    kick = min(after, key=lambda k: vout[k]) if rising else max(after, key=lambda k: vout[k])

    # find the times at which vout passes the lo and hi fractions of the way from the kick
    def passing(frac):
        level = vout[kick] + frac * (final - vout[kick])
        for k in range(kick, len(tb) - 1):
            if (vout[k] - level) * (vout[k + 1] - level) <= 0 and vout[k] != vout[k + 1]:
                return tb[k] + (tb[k + 1] - tb[k]) * (level - vout[k]) / (vout[k + 1] - vout[k])
        raise ValueError(f"vout never passes {frac:.0%} of the way to its final value")
    t_lo, t_hi = passing(lo), passing(hi)
    if t_hi <= t_lo:
        raise ValueError("the step does not move from its kick to its final value")
    return (hi - lo) * (final - vout[kick]) / (t_hi - t_lo)


def read_gain_curve(path):
    """The gain deck's gain_curve.txt: a header 'vset_v gain_db', then vset in V and the gain in dB at
    each of the 13 points, vset rising. A missing or garbled file raises ValueError."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no gain curve {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != ["vset_v", "gain_db"]:
        raise ValueError(f"{path}: no 'vset_v gain_db' header")
    vset, gain = [], []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != 2:
            raise ValueError(f"{path}:{number}: expected vset and gain")
        v, g = (finite(word, f"{path}:{number}") for word in words)
        if vset and v <= vset[-1]:
            raise ValueError(f"{path}:{number}: vset does not rise")
        vset.append(v)
        gain.append(g)
    if len(vset) != GAIN_POINTS:
        raise ValueError(f"{path}: {len(vset)} points, expected {GAIN_POINTS}")
    return vset, gain


def load_settle(runs):
    """Each corner's two steps, its printed settle_ns, corner words and extracted cells. The worse
    step's settle time from the wave must equal the printed settle_ns (the wave is that run's)."""
    result = {}
    for corner in CORNERS:
        folder = run_folder(runs, "settle", corner)
        name, words, extracted = read_run_info(folder)
        if name != corner:
            raise ValueError(f"{folder}: a run at {name}, expected {corner}")
        steps = read_settle_wave(folder / "settle_wave.txt")
        printed = read_printed(folder / "run.log", "settle_ns")
        # check that the wave is the run's: its worse step gives the printed figure
        worst = max(settle_time(tb, v)[0] for tb, v in steps) * 1e9
        if abs(worst - printed) > 0.01:
            raise ValueError(f"{folder}: settle time {worst:.3f} ns from the wave, {printed:.3f} ns printed")
        result[corner] = (steps, printed, words, extracted)
    return result


def load_gain(runs):
    """Each corner's gain curve, its printed gain_min_db, corner words and extracted cells. The
    curve's least point must equal the printed gain_min_db."""
    result = {}
    for corner in CORNERS:
        folder = run_folder(runs, "gain", corner)
        name, words, extracted = read_run_info(folder)
        if name != corner:
            raise ValueError(f"{folder}: a run at {name}, expected {corner}")
        vset, gain = read_gain_curve(folder / "gain_curve.txt")
        printed = read_printed(folder / "run.log", "gain_min_db")
        # check that the curve is the run's: its least point is the printed figure
        if abs(min(gain) - printed) > 0.01:
            raise ValueError(f"{folder}: least gain {min(gain)} dB in the curve, {printed} dB printed")
        result[corner] = (vset, gain, printed, words, extracted)
    return result


def view_words(extracted_lists):
    """One view for every run of a figure: 'A and B extracted, other cells schematic'."""
    lists = [list(cells) for cells in extracted_lists]
    if not lists or any(sorted(cells) != sorted(lists[0]) for cells in lists):
        raise ValueError(f"the runs differ in their extracted cells: {lists}")
    return f"{' and '.join(lists[0])} extracted, other cells schematic" if lists[0] else "schematic"


def save_png(fig, png, comment):
    """The figure as a PNG of 64 colours (a third of the size), with a comment saying how it was made."""
    from PIL import Image, PngImagePlugin

    fig.tight_layout()
    fig.canvas.draw()
    image = Image.frombuffer("RGBA", fig.canvas.get_width_height(), fig.canvas.buffer_rgba())
    info = PngImagePlugin.PngInfo()
    info.add_text("Comment", comment)
    image.convert("RGB").quantize(64).save(png, pnginfo=info, optimize=True)


def draw_settle(data, png, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    view = view_words(entry[3] for entry in data.values())
    fig, axis = plt.subplots(figsize=(7, 4.2), dpi=100)
    # shade the band and mark the transfer's start (p2 closes at tick 1, 0.5 us after bias on)
    axis.axhspan(-SETTLE_BAND * 1e3, SETTLE_BAND * 1e3, color="0.85", lw=0, label="0.1 % band (+-0.2 mV)")
    axis.axvline(0.5, color="k", ls=":", lw=0.8)
    axis.annotate("p2 closes", (0.5, 150), xytext=(3, 0), textcoords="offset points", fontsize=7)
    # draw each corner's two steps as the error from their final values, and its settle_ns
    for corner, (steps, printed, words, _) in data.items():
        for (tb, vout), style, step in zip(steps, ("-", "--"), SETTLE_STEPS):
            _, final = settle_time(tb, vout)
            keep = [k for k, t in enumerate(tb) if t <= 1.5e-6]
            label = f"{corner} ({words}), settle_ns {printed:.0f}" if style == "-" else None
            axis.plot([tb[k] * 1e6 for k in keep], [(vout[k] - final) * 1e3 for k in keep], style,
                      color=COLOURS[corner], lw=0.9, label=label)
        axis.axvline(printed * 1e-3, color=COLOURS[corner], lw=0.6, alpha=0.6)
    # scale linearly inside the band and logarithmically beyond
    axis.set_yscale("symlog", linthresh=SETTLE_BAND * 1e3, linscale=0.6)
    axis.set_ylim(-400, 400)
    ticks = [-100, -10, -1, -0.2, 0, 0.2, 1, 10, 100]
    axis.set_yticks(ticks, [f"{tick:g}" for tick in ticks])
    axis.minorticks_off()
    axis.set_xlim(0, 1.5)
    axis.set_xlabel("time from bias on (us)")
    axis.set_ylabel("vout - final value (mV), log beyond +-0.2")
    axis.set_title(f"Settling, vout of the integrator (2 pF): tt, ss, ff; {view}\n"
                   "solid +0.2 V step, dashed -0.2 V step; vertical lines: settle_ns", fontsize=8)
    axis.legend(fontsize=7, loc="lower right")
    axis.grid(True, lw=0.3)
    save_png(fig, png, f"Generated by meas/plots.py (make plots) from {source}")
    plt.close(fig)


def draw_gain(data, png, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    view = view_words(entry[4] for entry in data.values())
    fig, axis = plt.subplots(figsize=(7, 4.2), dpi=100)
    for corner, (vset, gain, printed, words, _) in data.items():
        axis.plot(vset, gain, "o-", color=COLOURS[corner], ms=3, lw=1,
                  label=f"{corner} ({words}), least {printed:.1f} dB")
    axis.axhline(GAIN_LIMIT_DB, color="r", ls="--", lw=1, label="limit 60 dB")
    # show the limit and every point, a failed one (0 dB) too
    least = min(min(entry[1]) for entry in data.values())
    most = max(max(entry[1]) for entry in data.values())
    axis.set_ylim(min(55, least - 5), max(80, most + 2))
    axis.set_xlabel("output level vout (V)")
    axis.set_ylabel("open-loop DC gain (dB)")
    axis.set_title("Op-amp open-loop DC gain against output level (ota_cfc with ddsb_bias, trim code 32, 2 pF)\n"
                   f"tt, ss, ff; {view}", fontsize=8)
    axis.legend(fontsize=7, loc="lower center")
    axis.grid(True, lw=0.3)
    save_png(fig, png, f"Generated by meas/plots.py (make plots) from {source}")
    plt.close(fig)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 -m meas.plots RUNS DOCS")
    runs, docs = Path(argv[1]), Path(argv[2])
    # read every run first: a missing or garbled one stops before any PNG is written
    try:
        settle = load_settle(runs)
        gain = load_gain(runs)
    except ValueError as error:
        sys.exit(f"plots: {error}")
    command = "signoff sim signoff/ullint.toml {} --corner tt|ss|ff"
    draw_settle(settle, docs / "settle_corners.png", f"{runs}/settle-tt|ss|ff ({command.format('settle')})")
    draw_gain(gain, docs / "gain_vout.png", f"{runs}/gain-tt|ss|ff ({command.format('gain')})")
    for corner in CORNERS:
        slews = ", ".join(f"{slew_rate(tb, v) / 1e6:+.2f}" for tb, v in settle[corner][0])
        print(f"{corner}: settle_ns {settle[corner][1]:.1f}, slew {slews} V/us, gain_min_db {gain[corner][2]:.2f}")
    print(f"plots: {docs / 'settle_corners.png'}, {docs / 'gain_vout.png'}")


if __name__ == "__main__":
    main(sys.argv)
