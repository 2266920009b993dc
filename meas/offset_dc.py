"""offset_dc: the trim DAC's figures from the DC offset deck's log."""

import math
import os
import re
import sys
from pathlib import Path

CODES = 64
LINE = re.compile(r"^\s*os_code_(\d+)_mv\s*=\s*(\S+)\s*$", re.MULTILINE)
POINTS = re.compile(r"^\s*os_points\s*=\s*(\S+)\s*$", re.MULTILINE)
FALLBACK = "Transient op started"


def read_offsets(text):
    """The 64 offsets (mV) in code order from the deck's log; anything missing or garbled raises."""
    if FALLBACK in text:
        raise ValueError("an operating point came from ngspice's transient fallback, not a DC solution")
    points = POINTS.findall(text)
    if points != [str(CODES)]:
        raise ValueError(f"the log does not end its table with 'os_points = {CODES}' once: {points}")
    found = {}
    for code_text, value_text in LINE.findall(text):
        code = int(code_text)
        if len(code_text) != 2 or not 0 <= code < CODES:
            raise ValueError(f"os_code_{code_text}_mv is not a code of a 6-bit DAC")
        if code in found:
            raise ValueError(f"os_code_{code_text}_mv is printed twice")
        try:
            value = float(value_text)
        except ValueError:
            raise ValueError(f"os_code_{code_text}_mv = {value_text} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"os_code_{code_text}_mv = {value_text} is not finite")
        found[code] = value
    missing = [c for c in range(CODES) if c not in found]
    if missing:
        raise ValueError(f"no offset for codes {missing}")
    return [found[c] for c in range(CODES)]


def figures(os_mv):
    """The deck's figures from the 64 offsets (mV), as a dict of name to value."""
    if len(os_mv) != CODES:
        raise ValueError(f"{len(os_mv)} offsets, not {CODES}")
    step = (os_mv[CODES - 1] - os_mv[0]) / (CODES - 1)
    if step == 0:
        raise ValueError("the offset is the same at codes 0 and 63: the DAC does not move it")
    pre = (os_mv[31] + os_mv[32]) / 2
    dnl = [(os_mv[k] - os_mv[k - 1]) / step - 1 for k in range(1, CODES)]
    inl = [(os_mv[k] - os_mv[0]) / step - k for k in range(CODES)]
    worst = max(range(len(dnl)), key=lambda i: abs(dnl[i]))
    lo, hi = min(os_mv[0], os_mv[-1]), max(os_mv[0], os_mv[-1])
    return {
        "offset_pre_mv": pre,
        "step_mv": step,
        "step_mid_mv": os_mv[32] - os_mv[31],
        "dnl_max_lsb": abs(dnl[worst]),
        "dnl_code": worst + 1,
        "inl_max_lsb": max(abs(x) for x in inl),
        "range_lo_mv": os_mv[0] - pre,
        "range_hi_mv": os_mv[-1] - pre,
        "reach_mv": min(-lo, hi),
    }


def main():
    # read the deck's log and print the DAC's figures
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    try:
        values = figures(read_offsets(log.read_text()))
    except (OSError, ValueError) as err:
        sys.exit(f"offset_dc: {log}: {err}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
