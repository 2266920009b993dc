"""The controller: its builds, kit-cell netlist and d_cosim model."""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "rtl"))
import gates_check  # noqa: E402  (the timing table)
import gates2spice  # noqa: E402
from meas import logic  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
KIT_VERILOG = PDK / "libs.ref/sky130_fd_sc_hd/verilog"
KIT_SPICE = PDK / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CASES = ROOT / "tests/cases"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """make rtl into a fresh folder: the cosim image, the Yosys netlist and the SPICE netlist."""
    out = tmp_path_factory.mktemp("ctrl")
    run = subprocess.run(["make", "-s", "rtl", f"CTRL_DIR={out}"], cwd=ROOT, capture_output=True,
                         text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    for f in ("ullint_ctrl.vvp", "ullint_ctrl_syn.json", "ullint_ctrl_syn.v",
              "ullint_ctrl_gates.spice"):
        assert (out / f).stat().st_size > 0, f
    return out


@pytest.fixture(scope="module")
def bench_gates(built, tmp_path_factory):
    """The logic bench with the synthesised netlist in place of the RTL: the model instantiates
    ullint_ctrl by name, and the netlist's module has that name."""
    ctrl = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v", built / "ullint_ctrl_syn.v"]
    return logic.build(tmp_path_factory.mktemp("gl"), ctrl=ctrl, defines=("FUNCTIONAL", "UNIT_DELAY=#1"))


@pytest.mark.parametrize("case", logic.CASES + [logic.RESET], ids=lambda c: c.name)
def test_gate_netlist_bench(bench_gates, case):
    """The synthesised netlist (kit cells, clock gates included) passes every case of the logic
    bench and its reset test, with the cases' known answers."""
    counts, report = logic.tally(case, logic.run(bench_gates, case.args))
    assert counts["failures"] == 0 and counts["unknown_outputs"] == 0, report
    assert counts["checks"] > (8000 if "+cal_en=1" in case.args else 480)


def test_make_fails_on_missing_source(tmp_path):
    run = subprocess.run(["make", "-s", "rtl", f"CTRL_DIR={tmp_path}",
                          "CTRL_RTL=rtl/ullint_clkbuf.sv rtl/ullint_clkgate.sv rtl/no_such_file.sv"],
                         cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode != 0
    assert not (tmp_path / "ullint_ctrl.vvp").exists()
    assert not (tmp_path / "ullint_ctrl_gates.spice").exists()


def test_make_fails_on_garbled_source(tmp_path):
    text = (ROOT / "rtl/ullint_ctrl.sv").read_text()
    garbled = tmp_path / "ullint_ctrl.sv"
    garbled.write_text(text[: len(text) // 2])           # cut off in the middle
    for target in ("ullint_ctrl.vvp", "ullint_ctrl_syn.json"):
        run = subprocess.run(["make", "-s", f"{tmp_path}/out/{target}", f"CTRL_DIR={tmp_path}/out",
                              f"CTRL_RTL=rtl/ullint_clkbuf.sv rtl/ullint_clkgate.sv {garbled}"],
                             cwd=ROOT, capture_output=True, text=True, timeout=120)
        assert run.returncode != 0, target
        assert not (tmp_path / "out" / target).exists()


def test_flip_flop_budget(built):
    """At most 20 flip-flops on the free-running clock (after the clock root buffer); the search
    registers on the gated search clock; two kit clock-gate cells."""
    mod = json.loads((built / "ullint_ctrl_syn.json").read_text())["modules"]["ullint_ctrl"]
    names = {}
    for net, n in mod["netnames"].items():
        for i, b in enumerate(n["bits"]):
            if not n.get("hide_name"):
                names.setdefault(b, f"{net}[{i}]" if len(n["bits"]) > 1 else net)
    clk = mod["ports"]["clk"]["bits"][0]
    roots = [c["connections"]["X"][0] for c in mod["cells"].values()
             if c["type"].startswith("sky130_fd_sc_hd__clkbuf") and c["connections"]["A"] == [clk]]
    assert len(roots) == 1                     # one clock buffer at the root
    clk = roots[0]
    icgs = [c for c in mod["cells"].values() if c["type"] == "sky130_fd_sc_hd__dlclkp_1"]
    assert len(icgs) == 2 and all(c["connections"]["CLK"] == [clk] for c in icgs)
    gates = {c["connections"]["GCLK"][0]: c["connections"]["GATE"][0] for c in icgs}
    flops = [c for c in mod["cells"].values() if re.match(r"sky130_fd_sc_hd__df", c["type"])]
    free = [c for c in flops if c["connections"]["CLK"] == [clk]]
    gated = [c for c in flops if c["connections"]["CLK"][0] in gates]
    assert len(free) + len(gated) == len(flops)
    assert len(free) <= 20
    srch = [c for c in gated if names.get(c["connections"]["Q"][0], "").split("[")[0]
            in ("code", "cyc", "bitn")]
    assert len(srch) == 14
    assert len({c["connections"]["CLK"][0] for c in srch}) == 1
    srch_clk = srch[0]["connections"]["CLK"][0]
    assert names[gates[srch_clk]] == "en_srch"


def test_gates_spice_netlist(built):
    """The kit-cell subcircuit has the cosim model's ports, and each X line has its kit cell's
    pin count, with the supplies on vdd and vss."""
    text = (built / "ullint_ctrl_gates.spice").read_text()
    cosim = (ROOT / "spice/ctrl_cosim.spice").read_text()
    head = re.search(r"^\.subckt ullint_ctrl_cosim(.*?)\n(?!\+)", cosim, re.M | re.S).group(1)
    cosim_ports = head.replace("\n+", " ").split()
    gates_ports = re.search(r"^\.subckt ullint_ctrl_gates (.*)$", text, re.M).group(1).split()
    assert gates_ports == cosim_ports
    pins, _ = gates2spice.kit_cells(KIT_SPICE)
    body = text.split(".ends ullint_ctrl_gates")[0]
    xs = [ln.split() for ln in body.splitlines() if ln.startswith("X")]
    assert len(xs) > 100
    for x in xs:
        cell = x[-1]
        assert len(x) - 2 == len(pins[cell]), x
        for pin, node in zip(pins[cell], x[1:-1]):
            if pin in ("VPWR", "VPB"):
                assert node == "vdd"
            if pin in ("VGND", "VNB"):
                assert node == "vss"
    # the cells used are defined in the file
    for cell in {x[-1] for x in xs}:
        assert f".subckt {cell} " in text


def test_gates2spice_rejects_bad_input(tmp_path):
    out = tmp_path / "g.spice"
    cmd = [sys.executable, str(ROOT / "rtl/gates2spice.py")]
    run = subprocess.run(cmd + [str(CASES / "netlist_unknown_cell.json"), str(KIT_SPICE), str(out)],
                         capture_output=True, text=True)
    assert run.returncode != 0 and "lacks" in run.stderr
    run = subprocess.run(cmd + [str(tmp_path / "missing.json"), str(KIT_SPICE), str(out)],
                         capture_output=True, text=True)
    assert run.returncode != 0
    garbled = tmp_path / "garbled.json"
    garbled.write_text((CASES / "netlist_unknown_cell.json").read_text()[:300])
    run = subprocess.run(cmd + [str(garbled), str(KIT_SPICE), str(out)], capture_output=True,
                         text=True)
    assert run.returncode != 0
    assert not out.exists()


# ---- d_cosim model in ngspice ------------------------------------------------------------------
# decisions for bits 5..0 (1 = keep: cmp low at the decision); the code 101001 = 41 is
# asymmetric, so a reversed or shifted trim bus shows
KEEP = [1, 0, 1, 0, 0, 1]


def codes_after_decisions(keep):
    codes, c = [32], 32
    for m, k in enumerate(keep):
        b = 5 - m
        if not k:
            c &= ~(1 << b)
        if b > 0:
            c |= 1 << (b - 1)
        codes.append(c)
    return codes


def test_codes_after_decisions_known_answer():
    assert codes_after_decisions(KEEP) == [32, 48, 40, 44, 42, 41, 41]
    assert codes_after_decisions([0] * 6)[-1] == 0
    assert codes_after_decisions([1] * 6)[-1] == 63


COSIM_DECK = """ullint_ctrl_cosim port-order check
.param vdd=1.8
.include ctrl_cosim.spice
vdd vdd 0 {{vdd}}
vclk clks 0 pulse(0 {{vdd}} 249n 2n 2n 248n 500n)
rclk clks clk 1k
vrst rsts 0 pwl(0 0 1.1u 0 1.102u {{vdd}})
rrst rsts rst_n 1k
vcal cals 0 {{vdd}}
rcal cals cal_en 1k
vclr clr 0 0
vcmp cmps 0 pwl({cmp_pwl})
rcmp cmps cmp 1k
x1 clk rst_n cal_en clr cmp {outs} vdd 0 ullint_ctrl_cosim
.control
set num_threads=1
tran 250n {stop}
linearize {outs}
set wr_singlescale
wrdata outputs.txt {outs}
.endc
.end
"""


def test_cosim_in_ngspice(built, tmp_path):
    """The d_cosim model in ngspice: every output, sampled in the middle of every tick through a
    whole calibration (cmp set so that the code ends at 41) and two normal cycles, follows the
    timing table; swapping any two outputs or reversing the trim bus would show."""
    deck_model = (ROOT / "spice/ctrl_cosim.spice").read_text()
    assert "$ROOT/build/ctrl/ullint_ctrl.vvp" in deck_model
    (tmp_path / "ctrl_cosim.spice").write_text(
        deck_model.replace("$ROOT/build/ctrl/ullint_ctrl.vvp", str(built / "ullint_ctrl.vvp")))
    t0, tick, n_cycles = 2.25e-6, gates_check.TICK, 198
    pts = [(0.0, 0.0)]
    for m, keep in enumerate(KEEP):            # cmp valid over ticks 4..8 of each decision
        n = 33 + 32 * m
        on, off, level = t0 + (n * 40 + 4) * tick, t0 + (n * 40 + 8) * tick, 0.0 if keep else 1.8
        pts += [(on, 0.0), (on + 2e-9, level), (off, level), (off + 2e-9, 0.0)]
    outs = " ".join(gates_check.OUTPUTS)
    deck = COSIM_DECK.format(cmp_pwl=" ".join(f"{t:.9g} {v}" for t, v in pts), outs=outs,
                             stop=f"{t0 + n_cycles * 40 * tick + tick:.9g}")
    (tmp_path / "check.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    rows = gates_check.read_wrdata(tmp_path / "outputs.txt", gates_check.OUTPUTS)
    codes = codes_after_decisions(KEEP)
    bad = gates_check.compare(rows, t0, n_cycles, 1.8, cal_en=1, codes=codes)
    assert bad == [], bad[:10]
    # the check is sensitive to the port order: swapped neighbours and a reversed trim bus fail
    names = gates_check.OUTPUTS
    for a, b in zip(names, names[1:]):
        if {a, b} == {"bp_en", "bn_en"}:
            continue                           # one signal on two ports
        swapped = [(t, v | {a: v[b], b: v[a]}) for t, v in rows]
        assert gates_check.compare(swapped, t0, n_cycles, 1.8, cal_en=1, codes=codes), (a, b)
    rev = [(t, v | {f"t{i}": v[f"t{5 - i}"] for i in range(6)}) for t, v in rows]
    assert gates_check.compare(rev, t0, n_cycles, 1.8, cal_en=1, codes=codes)


def test_timing_table_compare_known_answer():
    """compare() on synthetic levels: the table itself passes, one flipped sample fails once."""
    rows, t0 = [], 2.25e-6
    for n in range(3):
        for k in range(40):
            want = gates_check.expected_outputs(n, k, cal_en=0)
            t = t0 + (n * 40 + k + 0.5) * gates_check.TICK
            rows.append((t, {name: 1.8 * lv for name, lv in want.items()}))
    assert gates_check.compare(rows, t0, 3, 1.8, cal_en=0) == []
    t, v = rows[45]
    rows[45] = (t, v | {"p2": 1.8 - v["p2"]})
    assert len(gates_check.compare(rows, t0, 3, 1.8, cal_en=0)) == 1
    with pytest.raises(ValueError):
        gates_check.sample(rows, 0.0)
