"""offset_dc: the trim DAC's figures from the DC offset deck's log."""

import math
import os
import re
import sys
from pathlib import Path

CODES = 64
FALLBACK = "Transient op started"


def read_levels(text, name, unit):
    """The 64 levels printed as '<name>_code_NN_<unit> = X', in code order, from a deck's log, which
    ends its table with '<name>_points = 64'; anything missing or garbled raises."""
    if FALLBACK in text:
        raise ValueError("an operating point came from ngspice's transient fallback, not a DC solution")
    line = re.compile(rf"^\s*{name}_code_(\d+)_{unit}\s*=\s*(\S+)\s*$", re.MULTILINE)
    points = re.compile(rf"^\s*{name}_points\s*=\s*(\S+)\s*$", re.MULTILINE).findall(text)
    if points != [str(CODES)]:
        raise ValueError(f"the log does not end its table with '{name}_points = {CODES}' once: {points}")
    found = {}
    for code_text, value_text in line.findall(text):
        code = int(code_text)
        label = f"{name}_code_{code_text}_{unit}"
        if len(code_text) != 2 or not 0 <= code < CODES:
            raise ValueError(f"{label} is not a code of a 6-bit DAC")
        if code in found:
            raise ValueError(f"{label} is printed twice")
        try:
            value = float(value_text)
        except ValueError:
            raise ValueError(f"{label} = {value_text} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{label} = {value_text} is not finite")
        found[code] = value
    missing = [c for c in range(CODES) if c not in found]
    if missing:
        raise ValueError(f"no level for codes {missing}")
    return [found[c] for c in range(CODES)]


def read_offsets(text):
    """The 64 offsets (mV) in code order from the offset_dc deck's log."""
    return read_levels(text, "os", "mv")


def linearity(levels):
    """Mean step (levels[63] - levels[0]) / 63, in the levels' unit, and the largest |DNL| and |INL|
    (end-point line) in LSB of that step, with the code whose transition has the largest |DNL|."""
    if len(levels) != CODES:
        raise ValueError(f"{len(levels)} levels, not {CODES}")
    step = (levels[CODES - 1] - levels[0]) / (CODES - 1)
    if step == 0:
        raise ValueError("the level is the same at codes 0 and 63: the DAC does not move it")
    dnl = [(levels[k] - levels[k - 1]) / step - 1 for k in range(1, CODES)]
    inl = [(levels[k] - levels[0]) / step - k for k in range(CODES)]
    worst = max(range(len(dnl)), key=lambda i: abs(dnl[i]))
    return {
        "step": step,
        "dnl_max_lsb": abs(dnl[worst]),
        "dnl_code": worst + 1,
        "inl_max_lsb": max(abs(x) for x in inl),
    }


def figures(os_mv):
    """The deck's figures from the 64 offsets (mV), as a dict of name to value."""
    lin = linearity(os_mv)
    pre = (os_mv[31] + os_mv[32]) / 2
    lo, hi = min(os_mv[0], os_mv[-1]), max(os_mv[0], os_mv[-1])
    return {
        "offset_pre_mv": pre,
        "step_mv": lin["step"],
        "step_mid_mv": os_mv[32] - os_mv[31],
        "dnl_max_lsb": lin["dnl_max_lsb"],
        "dnl_code": lin["dnl_code"],
        "inl_max_lsb": lin["inl_max_lsb"],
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
