"""flow: the controller's routed block and its timing."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def read(path):
    """A report's or log's text; a missing file raises."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    return path.read_text(errors="replace")


def last_count(text, pattern, what):
    """The number in the last line that matches pattern."""
    found = re.findall(pattern, text, re.M)
    if not found:
        raise FlowError(f"no {what} in the log")
    return int(found[-1])


def drc_violations(report, log):
    """Routing DRC violations: the detailed router's final report, which must agree with its log."""
    entries = 0
    for n, line in enumerate(read(report).splitlines(), 1):
        if line.startswith("violation type: "):
            entries += 1
        elif not re.match(r"\s+(srcs: |bbox = \()", line):
            raise FlowError(f"{report}:{n}: unread line {line!r}")
    logged = last_count(read(log), r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$",
                        "final violation count of the detailed router")
    if logged != entries:
        raise FlowError(f"{report} lists {entries} violations, the log {logged}")
    return entries


def antenna_violations(report, log):
    """Nets that break the antenna rule in the check after routing (its report must exist)."""
    read(report)
    return last_count(read(log), r"^\[INFO ANT-0002\] Found (\d+) net violations\.$",
                      "antenna check")


def violations(reports, logs):
    """Routing DRC plus antenna violations of the finished flow's route stage."""
    route_log = Path(logs) / "5_2_route.log"
    return (drc_violations(Path(reports) / "5_route_drc.rpt", route_log)
            + antenna_violations(Path(reports) / "drt_antennas.log", route_log))


def worst_slack(text):
    """The worst of setup and hold slack (ns) in the output of flow/sta.tcl."""
    slack = {}
    for name in ("setup", "hold"):
        found = re.findall(rf"^{name}_slack_ns = (\S+)$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"{len(found)} lines of {name}_slack_ns")
        try:
            slack[name] = float(found[0])
        except ValueError:
            raise FlowError(f"{name}_slack_ns is {found[0]!r}") from None
        # OpenSTA gives about 1e30 or more where no path is timed
        if not math.isfinite(slack[name]) or abs(slack[name]) > 1e6:
            raise FlowError(f"{name}_slack_ns = {found[0]}: no path timed")
    return min(slack.values())


def run(cmd, log, cwd, env=None):
    """Run a tool with its output in log; a failure raises."""
    with open(log, "w") as out:
        done = subprocess.run(cmd, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode:
        raise FlowError(f"{cmd[0]} exited {done.returncode}: see {log}")


def main(argv):
    work = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "build/flow")).resolve()
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set (OpenROAD-flow-scripts' flow folder)")
    make = ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={work}", f"NUM_CORES={os.environ.get('NUM_CORES', '3')}"]
    # Clear the last run's flow folders, then run the stock flow to the finished block
    for sub in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / sub, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    run(make, work / "flow.log", work)
    # Ask the flow for its folders and its slow and fast Liberty
    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"] + [f"{c.upper()}_LIB_FILES" for c in CORNERS]
    run(make + [f"print-{n}" for n in names], work / "vars.log", work)
    var = dict(re.findall(r"^(\w+): (.+)$", read(work / "vars.log"), re.M))
    if any(n not in var for n in names):
        raise FlowError(f"the flow did not give {[n for n in names if n not in var]}: see vars.log")
    results, reports, logs = (Path(var[n]) for n in names[:3])
    # Check that the finished block's netlist, parasitics, database and layout are there
    for f in ("6_final.v", "6_final.spef", "6_final.odb", "6_final.gds"):
        read(results / f)
    # Count routing and antenna violations
    count = violations(reports, logs)
    # Time the routed block at each corner, one Liberty loaded
    slack = {}
    for corner in CORNERS:
        env = dict(os.environ, STA_LIB=var[f"{corner.upper()}_LIB_FILES"], STA_RESULTS=str(results),
                   STA_SDC=str(FLOW / "ullint_ctrl.sdc"))
        log = work / f"sta_{corner}.log"
        run(["sta", "-no_splash", "-exit", str(FLOW / "sta.tcl")], log, work, env)
        slack[corner] = worst_slack(read(log))
    print(f"violations = {count}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {slack[corner]:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (FlowError, OSError) as err:
        sys.exit(f"flow: {err}")
