"""ullint_ctrl timing table."""

TICK = 500e-9              # s, one clk period
TICK_NS = 500              # the same in ns, for exact edge times
TICKS = 40                 # ticks a sample
CAL_END = 195              # first cycle with done high when cal_en = 1
CODE_RESET = 32            # trim code after reset: the search's first trial

# the ticks (0..39) in which each output is high, by kind of cycle; "-" never.
# off: rst_n low (the reset state, with no clock needed); start: the bias-start cycle.
TABLE = """
kind       bp_en  bn_en  rst_int  p2_cm  p2   p1    p1_in  hold  samp  strobe  vout_valid
off        -      -      0-39     0-39   -    0-39  -      -     -     -       -
start      0-4    0-4    0-39     0-39   -    0-39  -      -     -     -       -
reset      0-4    0-4    1-4      1-4    -    6-37  6-38   -     -     -       2-4
store      0-4    0-4    -        1-4    -    6-37  6-38   1-2   -     -       2-4
integrate  0-4    0-4    -        1-4    1-3  6-37  6-38   -     -     -       2-4
decide     0-4    0-4    -        1-4    1-3  6-37  6-38   -     1-2   4       2-4
normal     0-4    0-4    -        1-4    1-3  6-37  6-38   -     -     -       2-4
"""

# calibration mode: Cs's left plate stays on vcm (the input shorted inside)
CAL_MODE = {"p2_cm": "0-39", "p1_in": "-"}

OUTPUTS = ["p1", "p1_in", "p2", "p2_cm", "rst_int", "hold", "samp", "bp_en", "bn_en", "strobe",
           "t5", "t4", "t3", "t2", "t1", "t0", "done", "vout_valid"]


def _ticks(cell):
    """The set of ticks that a cell of the table names: "-", "K" or "A-B" with A <= B in 0..39."""
    if cell == "-":
        return frozenset()
    first, dash, last = cell.partition("-")
    if not (first.isdigit() and (not dash or last.isdigit())):
        raise ValueError(f"timing table: '{cell}' is not a tick window")
    a, b = int(first), int(last) if dash else int(first)
    if not a <= b < TICKS:
        raise ValueError(f"timing table: '{cell}' is not a window within ticks 0..{TICKS - 1}")
    return frozenset(range(a, b + 1))


def parse_table(text, cal_mode):
    """{kind: {output: ticks}} and {output: ticks} for calibration mode, from the table's text."""
    rows = [line.split() for line in text.strip().splitlines()]
    head = rows[0]
    if head[0] != "kind" or len(set(head)) != len(head):
        raise ValueError("timing table: the first row must name the kind column and distinct outputs")
    kinds = {}
    for row in rows[1:]:
        if len(row) != len(head):
            raise ValueError(f"timing table: row '{' '.join(row)}' has {len(row)} cells, {len(head)} wanted")
        if row[0] in kinds:
            raise ValueError(f"timing table: kind {row[0]} twice")
        kinds[row[0]] = {name: _ticks(cell) for name, cell in zip(head[1:], row[1:])}
    unknown = set(cal_mode) - set(head[1:])
    if unknown:
        raise ValueError(f"timing table: calibration mode names outputs not in the table: {sorted(unknown)}")
    return kinds, {name: _ticks(cell) for name, cell in cal_mode.items()}


# read the table once, at import
WINDOWS, CAL_WINDOWS = parse_table(TABLE, CAL_MODE)
KINDS = tuple(WINDOWS)
SWITCHED = tuple(WINDOWS["normal"])       # the outputs that the table gives tick by tick


def levels(kind, calm, k):
    """Levels (0/1) of the table's outputs in tick k of a cycle of this kind; calm: calibration
    mode. The bias-start and reset-state rows are the same in either mode."""
    if kind not in WINDOWS:
        raise ValueError(f"unknown cycle kind '{kind}' (known: {', '.join(KINDS)})")
    if not (isinstance(k, int) and 0 <= k < TICKS):
        raise ValueError(f"tick {k!r} outside 0..{TICKS - 1}")
    row = WINDOWS[kind]
    if calm and kind not in ("off", "start"):
        row = row | CAL_WINDOWS
    return {name: int(k in ticks) for name, ticks in row.items()}


def cycle_kind(n, cal_en, clr_cycles=()):
    """Kind of cycle n (cycle 0 starts at the third clock edge after rst_n rises) and whether it
    runs in calibration mode (p2_cm held on, p1_in off)."""
    if n == 0:
        return "start", True
    if n == 1:
        return "reset", bool(cal_en)
    if cal_en and n <= 193:
        j = (n - 2) % 32
        kind = {0: "reset", 1: "store", 31: "decide"}.get(j, "integrate")
        return kind, True
    if cal_en and n == 194:
        return "reset", False          # final reset, normal mode
    if n in clr_cycles:
        return "reset", False
    return "normal", False


def expected_outputs(n, k, cal_en, codes=(CODE_RESET,), clr_cycles=()):
    """Expected output levels (0/1) in the middle of tick k of cycle n (n < 0: before cycle 0,
    the reset state). codes[m] is the trim code after m decisions (codes[0] = 32); decision m is
    made at the edge into tick 6 of cycle 33 + 32 m."""
    if n < 0:
        out = levels("off", False, k)
        code, done = CODE_RESET, 0
    else:
        kind, calm = cycle_kind(n, cal_en, clr_cycles)
        out = levels(kind, calm, k)
        decisions = sum(1 for m in range(6) if cal_en and (n > 33 + 32 * m or (n == 33 + 32 * m and k >= 6)))
        code = codes[min(decisions, len(codes) - 1)]
        done = int(bool(cal_en) and n >= CAL_END)
    out["done"] = done
    for b in range(6):
        out[f"t{b}"] = (code >> b) & 1
    return {name: out[name] for name in OUTPUTS}
