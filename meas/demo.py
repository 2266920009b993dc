"""demo: the channel at typical. Calibrates from a supply ramp, then integrates a 10 mV DC input.

Runs the calibrate bench at tt through the sign-off command (`signoff sim`), prints its figures, and
plots the run's vout and trim code to build/demo/demo.png. Usage: python3 -m meas.demo
"""

import subprocess
import sys
from pathlib import Path

OUT = Path("build/demo")
WAVE = OUT / "spec/calibrate/tt/calibrate_wave.txt"
BITS = ("t5", "t4", "t3", "t2", "t1", "t0")


AFTER_DONE = 200e-6  # the calibrate bench runs on this long after done


def read_wave(path):
    """Columns of ngspice's wrdata of v(vns) v(done) v(t5)..v(t0): time, the next stage's sample of
    vout, done, trim code.

    wrdata writes each vector beside its own time column; every time column must agree, and every
    line must hold 16 numbers. A missing, empty or garbled file raises ValueError.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no wave file {path}")
    time, vout, done, code = [], [], [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            words = [float(word) for word in line.split()]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a line of numbers") from None
        if len(words) != 16 or len(set(words[0::2])) != 1:
            raise ValueError(f"{path}:{number}: expected 8 vectors on one time base")
        time.append(words[0])
        vout.append(words[1])
        done.append(words[3])
        code.append(words[5:16:2])
    if not time:
        raise ValueError(f"{path} holds no samples")
    high = max(max(row) for row in code + [[max(done)]])
    threshold = high / 2
    codes = [sum(1 << (5 - k) for k, level in enumerate(row) if level > threshold) for row in code]
    return time, vout, [level > threshold for level in done], codes


def plot(path, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, vout, done, codes = read_wave(path)
    # the file runs on past the simulation's end, with zeros: keep what was simulated
    first = next((t for t, d in zip(time, done) if d), None)
    if first is not None:
        keep = [t < first + AFTER_DONE - 1e-6 for t in time]
        time, vout, done, codes = ([x for x, k in zip(column, keep) if k] for column in (time, vout, done, codes))
    ms = [t * 1e3 for t in time]
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.2), dpi=100)
    top.plot(ms, vout, lw=0.6)
    top.set_ylabel("vout sampled (V)")
    first = next((t for t, d in zip(ms, done) if d), None)
    if first is not None:
        for axis in (top, bottom):
            axis.axvline(first, color="k", ls=":", lw=0.8)
        top.annotate("done", (first, max(vout)), ha="right", va="top", fontsize=8)
    bottom.step(ms, codes, where="post", lw=0.8)
    bottom.set_ylabel("trim code")
    bottom.set_xlabel("time (ms)")
    top.set_title("ullint at tt (schematic): offset search, then 10 mV DC integrated", fontsize=9)
    fig.tight_layout()
    fig.savefig(png)


def main():
    run = subprocess.run(["signoff", "sim", "signoff/ullint.toml", "calibrate", "--corner", "tt", "--samples", "0",
                          "--out", str(OUT)], text=True)
    if run.returncode != 0:
        sys.exit("the calibrate bench failed")
    plot(WAVE, OUT / "demo.png")
    print(f"plot: {OUT / 'demo.png'}")


if __name__ == "__main__":
    main()
