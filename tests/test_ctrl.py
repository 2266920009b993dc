"""Tests of the controller ullint_ctrl: the self-checking Icarus bench (tests/ctrl_tb.sv) on the
RTL and on the synthesised kit-cell netlist, the reset test, the builds of rtl/rtl.mk, the
kit-cell SPICE netlist, and the d_cosim model in ngspice.

Known answers: the search ends at the largest code whose level (code - 31.5) x 0.5 mV leaves
Vos + level <= 0: Vos = +3.1 mV -> 31.5 - 6.2 = 25.3 -> 25; -7.7 mV -> 31.5 + 15.4 = 46.9 -> 46;
+20 mV -> below 0 -> 0; -20 mV -> above 63 -> 63. done rises in cycle 195 (2 start cycles,
6 x 32 search cycles, 1 final reset).
"""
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

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
KIT_VERILOG = PDK / "libs.ref/sky130_fd_sc_hd/verilog"
KIT_SPICE = PDK / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
RTL = [ROOT / "rtl/ullint_clkbuf.sv", ROOT / "rtl/ullint_clkgate.sv", ROOT / "rtl/ullint_ctrl.sv"]
TB = ROOT / "tests/ctrl_tb.sv"
CASES = ROOT / "tests/cases"


def iverilog(out, sources, top="ctrl_tb", defines=()):
    cmd = ["iverilog", "-g2012", "-o", str(out), "-s", top]
    cmd += [f"-D{d}" for d in defines] + [str(s) for s in sources]
    run = subprocess.run(cmd, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return out


def vvp(image, *args):
    run = subprocess.run(["vvp", "-n", str(image), *args], capture_output=True, text=True,
                         timeout=120)
    return run.returncode, run.stdout + run.stderr


def figures(text):
    found = dict(re.findall(r"^(\w+) = (-?\d+)$", text, re.M))
    return {k: int(v) for k, v in found.items()}


@pytest.fixture(scope="module")
def tb_rtl(tmp_path_factory):
    return iverilog(tmp_path_factory.mktemp("rtl") / "ctrl_tb.vvp", RTL + [TB])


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
def tb_gates(built, tmp_path_factory):
    src = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v",
           built / "ullint_ctrl_syn.v", TB]
    return iverilog(tmp_path_factory.mktemp("gl") / "ctrl_tb_gl.vvp", src,
                    defines=("FUNCTIONAL", "UNIT_DELAY=#1"))


# scenario, Vos in uV, expected final code, expected done cycle, least number of checks
SCENARIOS = [
    ("cal", 3100, 25, 195, 8000),
    ("cal", -7700, 46, 195, 8000),
    ("cal", 20000, 0, 195, 8000),       # beyond the range: saturated, no hang
    ("cal", -20000, 63, 195, 8000),
    ("restart", 3100, 25, 195, 12000),  # rst_n low in cycle 100, then a whole new search
    ("clr", -7700, 46, 195, 8200),      # clr in the start cycles, the search, and after done
    ("clr_final", 3100, 25, 195, 7900),  # clr during the final reset
    ("nocal", 0, 32, -1, 480),          # cal_en = 0: reset code, done low, clr served
]


def check_run(image, scenario, vos_uv, code, done_cycle, least):
    rc, out = vvp(image, f"+scenario={scenario}", f"+vos_uv={vos_uv}")
    f = figures(out)
    assert rc == 0 and "END" in out, out[-2000:]
    assert f["failures"] == 0, out[-3000:]
    assert f["unknown_outputs"] == 0, out[-3000:]
    assert f["checks"] >= least
    assert f["final_code"] == code
    assert f["done_cycle"] == done_cycle


@pytest.mark.parametrize("scenario,vos_uv,code,done_cycle,least", SCENARIOS)
def test_rtl_bench(tb_rtl, scenario, vos_uv, code, done_cycle, least):
    check_run(tb_rtl, scenario, vos_uv, code, done_cycle, least)


@pytest.mark.parametrize("scenario,vos_uv,code,done_cycle,least",
                         [SCENARIOS[0], SCENARIOS[1], SCENARIOS[4], SCENARIOS[5], SCENARIOS[7]])
def test_gate_netlist_bench(tb_gates, scenario, vos_uv, code, done_cycle, least):
    """The synthesised netlist (kit cells, clock gates included) passes the same bench."""
    check_run(tb_gates, scenario, vos_uv, code, done_cycle, least)


def test_reset_no_unknown_output(tb_rtl):
    """rst_n low from time 0 with no event: every output defined at 1 ns, before any clock
    edge, through reset and 20 cycles after release, on both clock phases."""
    rc, out = vvp(tb_rtl, "+scenario=reset")
    f = figures(out)
    assert rc == 0 and "END" in out
    assert f["unknown_outputs"] == 0 and f["failures"] == 0
    assert f["checks"] >= 2 * 20 * 40


def test_reset_test_flags_undriven_output(tmp_path):
    """The reset test fails on a controller with an undriven output."""
    image = iverilog(tmp_path / "stub.vvp", [CASES / "ctrl_stub_undriven.sv", TB])
    rc, out = vvp(image, "+scenario=reset")
    f = figures(out)
    assert f["unknown_outputs"] > 0 and f["failures"] > 0
    assert "UNKNOWN p2" in out


# slips a designer could make, each applied to a copy of the RTL: the bench must fail
SLIPS = [
    ("cmp sign", "code[i] <= !cmp;", "code[i] <= cmp;", "cal"),
    ("hold and samp swapped", "hold_q <= k_store && w_1_2;", "hold_q <= k_decide && w_1_2;", "cal"),
    ("strobe a tick late", "&& w_4;", "&& (tick_nx == 6'd5);", "cal"),
    ("decision a cycle early", "DECIDE_CYC = 5'd31", "DECIDE_CYC = 5'd30", "cal"),
    ("p1_in opens a tick early", "(tick_nx <= 6'd38)", "(tick_nx <= 6'd37)", "nocal"),
    ("clr request never cleared", "assign pend_nx = (last && (k_start || k_reset)) ? 1'b0 : req;",
     "assign pend_nx = req && !(last && st_nx == S_RSTC);", "clr"),
    ("no event clock at tick 37", "(tick == 6'd37) || ", "", "nocal"),
]


@pytest.mark.parametrize("name,old,new,scenario", SLIPS, ids=[s[0] for s in SLIPS])
def test_bench_catches_slip(tmp_path, name, old, new, scenario):
    text = (ROOT / "rtl/ullint_ctrl.sv").read_text()
    assert text.count(old) == 1, f"slip '{name}' no longer applies"
    slipped = tmp_path / "ullint_ctrl.sv"
    slipped.write_text(text.replace(old, new))
    image = iverilog(tmp_path / "slip.vvp", RTL[:2] + [slipped, TB])
    rc, out = vvp(image, f"+scenario={scenario}", "+vos_uv=3100")
    assert figures(out)["failures"] > 0, name


def test_output_forced_in_reset_matters(tmp_path):
    """Without the outputs' direct reset from rst_n, p1 is unknown before the first edge."""
    text = (ROOT / "rtl/ullint_ctrl.sv").read_text()
    old = "assign p1 = !rst_n | p1_q;"
    assert text.count(old) == 1
    slipped = tmp_path / "ullint_ctrl.sv"
    slipped.write_text(text.replace(old, "assign p1 = p1_q;"))
    image = iverilog(tmp_path / "slip.vvp", RTL[:2] + [slipped, TB])
    rc, out = vvp(image, "+scenario=reset")
    assert figures(out)["unknown_outputs"] > 0


@pytest.mark.parametrize("args", [
    [],                                      # no scenario
    ["+scenario=cal"],                       # no offset
    ["+scenario=cal", "+vos_uv=abc"],        # unreadable offset
    ["+scenario=calibrate", "+vos_uv=100"],  # unknown scenario
])
def test_bench_rejects_missing_or_garbled_plusargs(tb_rtl, args):
    rc, out = vvp(tb_rtl, *args)
    assert rc != 0 and "END" not in out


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
