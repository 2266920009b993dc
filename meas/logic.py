"""logic: the controller's self-checking bench around the model."""

import os
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "rtl"))
from ctrl_timing import CAL_END, KINDS, SWITCHED, TICKS, levels  # noqa: E402  (the timing table)

CTRL_RTL = [ROOT / "rtl/ullint_clkbuf.sv", ROOT / "rtl/ullint_clkgate.sv", ROOT / "rtl/ullint_ctrl.sv"]
MODEL = ROOT / "model/ullint_model.sv"
BENCH = ROOT / "model/logic_tb.sv"
HEADER = "ctrl_timing.svh"
FIGURES = ("checks", "failures", "unknown_outputs", "final_code", "done_cycle")
RUN_TIMEOUT = 300                  # s, one case (about 1 s on the RTL)
SHOWN = 5                          # failing checks printed for each failing case

# name, plusargs, and the known answer: the final code and the cycle in which done rises (-1:
# never). With the bench's levels (code - 31.5) x lsb and no comparator offset, the search ends at
# the largest code c with vos + (c - 31.5) lsb <= 0 (0 if none). The comparator decides on the
# ramp of 30 transfers, 30 x Cs/Ci = 7.5 times the offset, so its own offset vcmp moves that bound
# to vcmp / 7.5.
Case = namedtuple("Case", "name args code done_cycle")
CAL = ["+cal_en=1"]
CASES = [
    # both sides of zero: 31.5 - 3.1 / 0.5 = 25.3; 31.5 + 7.7 / 0.5 = 46.9
    Case("pos", CAL + ["+vos_uv=3100"], 25, CAL_END),
    Case("neg", CAL + ["+vos_uv=-7700"], 46, CAL_END),
    # 10 uV either side of the level of the code where each bit's decision flips (vos = -(c -
    # 31.5) x 0.5 mV): bit 5 at 32 (-250 uV), bit 4 at 16 (7750), bit 3 at 40 (-4250), bit 2 at 20
    # (5750), bit 1 at 42 (-5250), bit 0 at 21 (5250); above it the trial is cleared (c - 1)
    Case("b5_above", CAL + ["+vos_uv=-240"], 31, CAL_END),
    Case("b5_below", CAL + ["+vos_uv=-260"], 32, CAL_END),
    Case("b4_above", CAL + ["+vos_uv=7760"], 15, CAL_END),
    Case("b4_below", CAL + ["+vos_uv=7740"], 16, CAL_END),
    Case("b3_above", CAL + ["+vos_uv=-4240"], 39, CAL_END),
    Case("b3_below", CAL + ["+vos_uv=-4260"], 40, CAL_END),
    Case("b2_above", CAL + ["+vos_uv=5760"], 19, CAL_END),
    Case("b2_below", CAL + ["+vos_uv=5740"], 20, CAL_END),
    Case("b1_above", CAL + ["+vos_uv=-5240"], 41, CAL_END),
    Case("b1_below", CAL + ["+vos_uv=-5260"], 42, CAL_END),
    Case("b0_above", CAL + ["+vos_uv=5260"], 20, CAL_END),
    Case("b0_below", CAL + ["+vos_uv=5240"], 21, CAL_END),
    # beyond the trim range (+-15.75 mV at 0.5 mV a code): the search saturates, no hang
    Case("over", CAL + ["+vos_uv=20000"], 0, CAL_END),
    Case("under", CAL + ["+vos_uv=-20000"], 63, CAL_END),
    # the trim levels: a step of 0.6 mV gives 31.5 - 3.1 / 0.6 = 26.33 (not 25); of 0.45 mV,
    # 31.5 + 7.7 / 0.45 = 48.61 (not 46)
    Case("lsb_600", CAL + ["+vos_uv=3100", "+lsb_uv=600"], 26, CAL_END),
    Case("lsb_450", CAL + ["+vos_uv=-7700", "+lsb_uv=450"], 48, CAL_END),
    # the comparator's offset: +3 mV moves the bound to +0.4 mV, 31.5 - (3.1 - 0.4) / 0.5 = 26.1
    # (trials 32 clear, 16 keep, 24 keep, 28 clear, 26 keep at 0.35 mV, 27 clear at 0.85 mV: 26,
    # where it is 25 without); -6 mV to -0.8 mV, 31.5 + (7.7 - 0.8) / 0.5 = 45.3 (not 46)
    Case("vcmp_pos", CAL + ["+vos_uv=3100", "+vcmp_uv=3000"], 26, CAL_END),
    Case("vcmp_neg", CAL + ["+vos_uv=-7700", "+vcmp_uv=-6000"], 45, CAL_END),
    # rst_n low in tick 17 of cycle 100 (bits 5, 4 and 3 decided, toward 46), then a fresh search
    # on another offset from the reset code
    Case("restart", CAL + ["+vos_uv=-7700", "+restart=100.17", "+vos2_uv=3100"], 25, CAL_END),
    # clr, one clock wide, in the middle of a tick of each kind of cycle. During the start and
    # search cycles the next reset cycle of the sequence serves it (no cycle changes); in the
    # final reset and in normal cycles the next cycle becomes a biased reset; asked in tick 39,
    # the request is seen at the edge that starts the next cycle, which it turns into the reset.
    Case("clr_start", CAL + ["+vos_uv=-7700", "+clr=0.20"], 46, CAL_END),
    Case("clr_reset", CAL + ["+vos_uv=-7700", "+clr=1.20,34.20"], 46, CAL_END),
    Case("clr_store", CAL + ["+vos_uv=-7700", "+clr=35.2"], 46, CAL_END),
    Case("clr_integrate", CAL + ["+vos_uv=-7700", "+clr=50.20"], 46, CAL_END),
    Case("clr_decide", CAL + ["+vos_uv=-7700", "+clr=65.5,193.39"], 46, CAL_END),
    Case("clr_final", CAL + ["+vos_uv=3100", "+clr=194.20", "+rstc=195"], 25, CAL_END),
    Case("clr_normal", CAL + ["+vos_uv=3100", "+clr=197.12,203.39", "+rstc=198,204"], 25, CAL_END),
    # cal_en = 0: normal cycles from cycle 2 at the reset code, done low; clr in the start cycle
    # (served by the biased reset), in the biased reset and in a normal cycle
    Case("nocal", ["+cal_en=0", "+vos_uv=3100"], 32, -1),
    Case("nocal_clr", ["+cal_en=0", "+vos_uv=3100", "+clr=0.30,1.10,5.30", "+rstc=2,6"], 32, -1),
]
RESET = Case("reset", ["+reset"], 32, -1)


class LogicError(Exception):
    pass


def timing_header():
    """The timing table (rtl/ctrl_timing.py) as SystemVerilog functions for the bench: each
    output's ticks as a 40-bit mask (bit k: tick k), by kind of cycle and mode."""
    lines = [f"// {HEADER}: generated by meas/logic.py from rtl/ctrl_timing.py; not committed",
             f"localparam int N_TABLE = {len(SWITCHED)};",
             "function automatic string table_output(input int i);"]
    lines += [f"  if (i == {i}) return \"{name}\";" for i, name in enumerate(SWITCHED)]
    lines += ["  $fatal(1, \"timing table: no output %0d\", i);", "  return \"\";", "endfunction",
              "function automatic logic [39:0] table_window(input string kind, input bit calm, input int i);"]
    for kind in KINDS:
        for calm in (0, 1):
            for i, name in enumerate(SWITCHED):
                mask = sum(1 << k for k in range(TICKS) if levels(kind, bool(calm), k)[name])
                lines.append(f"  if (kind == \"{kind}\" && calm == {calm} && i == {i}) return 40'h{mask:010x};")
    lines += ["  $fatal(1, \"timing table: no kind %s\", kind);", "  return '0;", "endfunction"]
    return "\n".join(lines) + "\n"


def build(folder, ctrl=CTRL_RTL, defines=(), model=None):
    """The bench's Icarus image in folder, with the controller from the files ctrl (any module
    named ullint_ctrl: the RTL, a synthesised netlist with its cell models) and the model from
    model (default model/ullint_model.sv)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / HEADER).write_text(timing_header())
    image = folder / "logic_tb.vvp"
    image.unlink(missing_ok=True)
    cmd = ["iverilog", "-g2012", "-s", "logic_tb", "-I", str(folder), "-o", str(image)]
    cmd += [f"-D{d}" for d in defines] + [str(f) for f in [*ctrl, model or MODEL, BENCH]]
    try:
        run = subprocess.run(cmd, capture_output=True, text=True, timeout=RUN_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as err:
        raise LogicError(f"iverilog did not run: {err}") from None
    if run.returncode != 0 or not image.is_file():
        raise LogicError("iverilog failed: " + (run.stdout + run.stderr).strip()[-1500:])
    return image


def run(image, args):
    """What the bench prints for one case; a failed or hung run raises."""
    try:
        out = subprocess.run(["vvp", "-n", str(image), *args], capture_output=True, text=True,
                             timeout=RUN_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as err:
        raise LogicError(f"vvp {' '.join(args)} did not run: {err}") from None
    text = out.stdout + out.stderr
    if out.returncode != 0:
        raise LogicError(f"vvp {' '.join(args)} exited {out.returncode}: {text.strip()[-1500:]}")
    return text


def read(text):
    """The bench's figures (checks, failures, unknown_outputs, final_code, done_cycle), each
    printed once as an integer before END; anything else raises."""
    lines = text.splitlines()
    if "END" not in lines:
        raise LogicError("the bench printed no END")
    head = lines[:lines.index("END")]
    out = {}
    for name in FIGURES:
        found = [ln for ln in head if re.match(rf"{name}\s*=", ln)]
        if len(found) != 1:
            raise LogicError(f"the bench printed {name} {len(found)} times")
        value = re.fullmatch(rf"{name} = (-?\d+)", found[0].strip())
        if not value:
            raise LogicError(f"garbled line: {found[0]!r}")
        out[name] = int(value[1])
    if out["checks"] < 0 or out["failures"] < 0 or out["unknown_outputs"] < 0:
        raise LogicError(f"negative count in {out}")
    if out["failures"] > out["checks"]:
        raise LogicError(f"{out['failures']} failures in {out['checks']} checks")
    return out


def judge(case, figures):
    """The case's known answer against the bench's final code and done's cycle: (checks,
    failure messages)."""
    bad = []
    if figures["final_code"] != case.code:
        bad.append(f"final code {figures['final_code']}, known answer {case.code}")
    if figures["done_cycle"] != case.done_cycle:
        bad.append(f"done rose in cycle {figures['done_cycle']}, known answer {case.done_cycle}")
    return 2, bad


def tally(case, text):
    """One case's checks, failures and unknown outputs (the bench's, with the known answer's), and
    its report lines (with a few of its failing checks)."""
    figures = read(text)
    checks, bad = judge(case, figures)
    counts = {"checks": figures["checks"] + checks, "failures": figures["failures"] + len(bad),
              "unknown_outputs": figures["unknown_outputs"]}
    report = [f"case {case.name}: {counts['checks']} checks, {counts['failures']} failed, "
              f"{counts['unknown_outputs']} unknown, code {figures['final_code']}, "
              f"done in cycle {figures['done_cycle']}"]
    shown = [ln for ln in text.splitlines() if ln.startswith(("FAIL", "UNKNOWN"))][:SHOWN] + bad
    return counts, report + [f"  {ln}" for ln in shown]


def run_cases(image, cases):
    """Totals over the cases, and the report."""
    total = dict.fromkeys(("checks", "failures", "unknown_outputs"), 0)
    report = []
    for case in cases:
        counts, lines = tally(case, run(image, case.args))
        for name in total:
            total[name] += counts[name]
        report += lines
    return total, report


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic")
    # build the bench and run every case and the reset test
    try:
        image = build(folder)
        total, report = run_cases(image, CASES + [RESET])
    except LogicError as err:
        print(f"logic: {err}", file=sys.stderr)
        return 1
    # print the report, then the totals
    print("\n".join(report))
    for name in ("failures", "checks", "unknown_outputs"):
        print(f"{name} = {total[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
