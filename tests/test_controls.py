"""The timing table and the benches' control sources."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "rtl"))
sys.path.insert(0, str(ROOT / "benches"))
import controls  # noqa: E402
import ctrl_timing  # noqa: E402
import gates_check  # noqa: E402
from meas import power  # noqa: E402

VDD = 1.8


def pwl_of(text, name):
    """[(s, V)] of control `name`'s source in a generated file ({vdd} read as VDD)."""
    lines = text.replace("\n+", " ").splitlines()
    found = [ln for ln in lines if ln.split()[:2] == [f"vc_{name}", f"{name}_s"]]
    assert len(found) == 1, name
    body = re.search(r"pwl\((.*)\)", found[0])
    if body is None:
        assert found[0].split()[3:] == ["0"]
        return [(0.0, 0.0)]
    words = body[1].split()
    assert len(words) % 2 == 0
    return [(controls.spice_number(t), VDD if v == "{vdd}" else float(v)) for t, v in zip(words[::2], words[1::2])]


def at(points, t):
    """The PWL's value at t (held after the last corner)."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return points[-1][1]


def corners_text(pairs):
    return " ".join(f"{t} {v}" for t, v in pairs)


# ---- the table ------------------------------------------------------------------------------

def test_gates_check_and_power_use_the_one_table():
    assert gates_check.expected_outputs is ctrl_timing.expected_outputs
    assert power.expected_outputs is ctrl_timing.expected_outputs
    assert gates_check.OUTPUTS is ctrl_timing.OUTPUTS and power.TICK == ctrl_timing.TICK == 500e-9


def test_levels_known_answers():
    high = lambda kind, calm, k: {n for n, v in ctrl_timing.levels(kind, calm, k).items() if v}
    assert high("normal", False, 0) == {"bp_en", "bn_en"}
    assert high("normal", False, 1) == {"bp_en", "bn_en", "p2", "p2_cm"}
    assert high("normal", False, 4) == {"bp_en", "bn_en", "p2_cm", "vout_valid"}
    assert high("normal", False, 5) == set()
    assert high("normal", False, 38) == {"p1_in"}
    assert high("store", False, 2) == {"bp_en", "bn_en", "p2_cm", "hold", "vout_valid"}
    assert high("store", True, 20) == {"p1", "p2_cm"}
    assert high("reset", False, 3) == {"bp_en", "bn_en", "p2_cm", "rst_int", "vout_valid"}
    assert high("decide", True, 1) == {"bp_en", "bn_en", "p2", "p2_cm", "samp"}
    assert high("start", False, 20) == high("start", True, 20) == {"p1", "p2_cm", "rst_int"}
    assert high("off", False, 0) == {"p1", "p2_cm", "rst_int"}


@pytest.mark.parametrize("kind,k", [("nromal", 1), ("", 1), ("normal", 40), ("normal", -1), ("normal", 1.0)])
def test_levels_rejects_unknown_kind_or_tick(kind, k):
    with pytest.raises(ValueError):
        ctrl_timing.levels(kind, False, k)


GOOD = "kind a b\nnormal 1-3 4\nstore - 0-39\n"


@pytest.mark.parametrize("text,cal", [
    (GOOD.replace("1-3", "3-1"), {}),          # a window backwards
    (GOOD.replace("0-39", "0-40"), {}),        # past the last tick
    (GOOD.replace(" 4\n", " x\n"), {}),        # not a window
    (GOOD.replace(" 4\n", "\n"), {}),          # a cell missing
    (GOOD + "normal - -\n", {}),               # a kind twice
    (GOOD, {"c": "-"}),                        # calibration mode names an unknown output
])
def test_garbled_table_fails(text, cal):
    assert ctrl_timing.parse_table(GOOD, {"a": "-"})[0]["normal"]["a"] == {1, 2, 3}
    with pytest.raises(ValueError):
        ctrl_timing.parse_table(text, cal)


# ---- the sequence and its corners -------------------------------------------------------------

def test_one_normal_cycle_known_corners():
    cyc = controls.parse_cycles("normal")
    assert controls.corners(cyc, "p2") == [(0, 0), (500, 0), (502, 1), (2000, 1), (2002, 0)]
    assert controls.corners(cyc, "p2_cm") == [(0, 0), (500, 0), (502, 1), (2500, 1), (2502, 0)]
    assert controls.corners(cyc, "bp_en") == [(0, 0), (2, 1), (2500, 1), (2502, 0)]
    assert controls.corners(cyc, "p1") == [(0, 0), (3000, 0), (3002, 1), (19000, 1), (19002, 0)]
    assert controls.corners(cyc, "p1_in") == [(0, 0), (3000, 0), (3002, 1), (19500, 1), (19502, 0)]
    text = "\n".join(controls.source_lines("p2", controls.corners(cyc, "p2")))
    assert text == "vc_p2 p2_s 0 pwl(0 0 0.5u 0 0.502u {vdd} 2u {vdd} 2.002u 0)\nrc_p2 p2_s p2 1k"


def test_store_cycle_has_no_p2():
    cyc = controls.parse_cycles("store")
    assert controls.corners(cyc, "p2") == [(0, 0)]
    assert controls.source_lines("p2", [(0, 0)]) == ["vc_p2 p2_s 0 0", "rc_p2 p2_s p2 1k"]
    assert controls.corners(cyc, "hold") == [(0, 0), (500, 0), (502, 1), (1500, 1), (1502, 0)]
    assert controls.corners(controls.parse_cycles("normal"), "hold") == [(0, 0)]


def test_calibration_mode_holds_p2_cm_and_stops_p1_in():
    cyc = controls.parse_cycles("reset, integrate cal x2, normal")
    assert cyc == [("reset", False), ("integrate", True), ("integrate", True), ("normal", False)]
    # on in ticks 1..4 of the reset cycle, from tick 0 through the two calibration cycles, off in
    # tick 0 of the normal cycle, on again in its ticks 1..4
    assert controls.corners(cyc, "p2_cm") == [
        (0, 0), (500, 0), (502, 1), (2500, 1), (2502, 0), (20000, 0), (20002, 1),
        (60000, 1), (60002, 0), (60500, 0), (60502, 1), (62500, 1), (62502, 0)]
    assert controls.corners(cyc, "p1_in") == [
        (0, 0), (3000, 0), (3002, 1), (19500, 1), (19502, 0), (63000, 0), (63002, 1), (79500, 1), (79502, 0)]


@pytest.mark.parametrize("text", [
    "nromal", "normal x0", "normal x", "normal 2", "normal x2 x3", "normal cal cal", "cal normal",
    "", "reset,, normal", "reset x4,", "Normal", "normal x-1",
])
def test_wrong_or_unknown_cycle_kind_fails(text):
    with pytest.raises(controls.ControlsError):
        controls.parse_cycles(text)


def test_hand_written_sources_are_reproduced():
    """The sources that the benches had by hand, where they were PWL (the same corners): settle's
    rst_int, droop's p2."""
    settle = controls.controls_text("s.sp", "", ["rst_int"], controls.parse_cycles("reset x4, normal x2"))
    assert corners_text(pwl_of(settle, "rst_int")) == corners_text(
        (controls.spice_number(t), VDD if v == "{vdd}" else 0.0) for t, v in re.findall(r"(\S+) (\S+)", (
            "0 0 0.5u 0 0.502u {vdd} 2.5u {vdd} 2.502u 0 20.5u 0 20.502u {vdd} 22.5u {vdd} 22.502u 0 "
            "40.5u 0 40.502u {vdd} 42.5u {vdd} 42.502u 0 60.5u 0 60.502u {vdd} 62.5u {vdd} 62.502u 0")))
    droop = controls.controls_text("d.sp", "", ["p2"], controls.parse_cycles(
        "reset, normal, integrate cal, store, normal x3, integrate cal, store"))
    old = ("0 0 20.5u 0 20.502u {vdd} 22u {vdd} 22.002u 0 40.5u 0 40.502u {vdd} 42u {vdd} 42.002u 0 "
           "80.5u 0 80.502u {vdd} 82u {vdd} 82.002u 0 100.5u 0 100.502u {vdd} 102u {vdd} 102.002u 0 "
           "120.5u 0 120.502u {vdd} 122u {vdd} 122.002u 0 140.5u 0 140.502u {vdd} 142u {vdd} 142.002u 0")
    assert corners_text(pwl_of(droop, "p2")) == corners_text(
        (controls.spice_number(t), VDD if v == "{vdd}" else 0.0) for t, v in re.findall(r"(\S+) (\S+)", old))


# ---- the benches' files ---------------------------------------------------------------------------

def controlled_decks():
    return sorted(p.stem for p in (ROOT / "benches").glob("*.sp") if re.search(r"(?m)^\*\s*cycles:", p.read_text()))


def test_every_deck_with_cycles_is_built():
    listed = re.search(r"(?m)^CONTROLLED := (.*)$", (ROOT / "Makefile").read_text())[1].split()
    assert sorted(listed) == controlled_decks() == ["bias_restore", "droop", "settle"]


@pytest.mark.parametrize("bench", ["settle", "droop", "bias_restore"])
def test_bench_sources_follow_the_table(bench):
    """Each control of each bench, in the middle of every tick: the table's level."""
    deck = ROOT / "benches" / f"{bench}.sp"
    names, cyc, stop = controls.read_deck(deck.read_text())
    text = controls.generate(deck)
    assert f".include ../build/benches/{bench}_controls.spice" in deck.read_text()
    assert stop <= len(cyc) * 20e-6
    for name in names:
        points = pwl_of(text, name)
        for j in range(len(cyc) * 40):
            kind, calm = cyc[j // 40]
            want = VDD * ctrl_timing.levels(kind, calm, j % 40)[name]
            assert at(points, (j + 0.5) * 500e-9) == pytest.approx(want, abs=1e-9), (name, j)
            assert at(points, j * 500e-9 + 1e-9) == pytest.approx((want + at(points, j * 500e-9)) / 2, abs=1e-9)


def test_generated_file_in_ngspice(tmp_path):
    """ngspice reads a generated file; each control's level in the middle of every tick is the
    table's, and p2's edges cross vdd/2 1 ns after its tick starts (20.5 and 22.0 us)."""
    shutil.copy(CASES / "controls_ok.sp", tmp_path)
    out = tmp_path / "controls_ok_controls.spice"
    run = subprocess.run([sys.executable, str(ROOT / "benches/controls.py"), str(tmp_path / "controls_ok.sp"), str(out)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    sim = subprocess.run(["ngspice", "-b", "controls_ok.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert sim.returncode == 0, sim.stdout[-2000:] + sim.stderr[-2000:]
    rows = [line.split() for line in (tmp_path / "controls_ok.txt").read_text().splitlines()]
    names = ["p2", "p2_cm", "p1_in", "hold", "bp_en"]
    assert rows[0][1:] == [f"v({n})" for n in names]
    t = [float(r[0]) for r in rows[1:]]
    wave = {n: [float(r[i + 1]) for r in rows[1:]] for i, n in enumerate(names)}
    points = lambda n: list(zip(t, wave[n]))
    cyc = controls.parse_cycles("reset, normal, store cal, integrate cal x2, normal")
    for j in range(len(cyc) * 40):
        kind, calm = cyc[j // 40]
        for n in names:
            want = VDD * ctrl_timing.levels(kind, calm, j % 40)[n]
            assert at(points(n), (j + 0.5) * 500e-9) == pytest.approx(want, abs=1e-6), (n, j)
    # p2 once high only in cycles 1, 3, 4 and 5 (the store cycle 2 has none)
    cross = [(a + b) / 2 for (a, va), (b, vb) in zip(points("p2"), points("p2")[1:]) if (va - VDD / 2) * (vb - VDD / 2) < 0]
    assert len(cross) == 8
    assert cross[0] == pytest.approx(20.501e-6, abs=2e-9) and cross[1] == pytest.approx(22.001e-6, abs=2e-9)
    assert cross[2] == pytest.approx(60.501e-6, abs=2e-9)


@pytest.mark.parametrize("case,message", [
    ("controls_unknown_kind", "unknown cycle kind 'intergrate'"),
    ("controls_too_short", "past its cycles' end"),
    ("controls_no_cycles", "0 '* cycles:' lines"),
    ("controls_trim_bit", "'t5' is not an output"),
])
def test_generator_fails_on_a_wrong_deck(tmp_path, case, message):
    out = tmp_path / "out.spice"
    out.write_text("* a stale file from an earlier build\n")
    run = subprocess.run([sys.executable, str(ROOT / "benches/controls.py"), str(CASES / f"{case}.sp"), str(out)],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert message in run.stderr
    assert not out.exists()


@pytest.mark.parametrize("deck", [
    "* cycles: normal\n* cycles: normal\n* controls: p2\ntran 1n 20u\n",     # two cycles lines
    "* cycles: normal\n* controls: p2 p2\ntran 1n 20u\n",                    # a control twice
    "* cycles: normal\n* controls:\ntran 1n 20u\n",                          # no control
    "* cycles: normal\n* controls: p2\n",                                    # no tran
    "* cycles: normal\n* controls: p2\ntran 1n {stop}\n",                    # a stop it can't read
])
def test_read_deck_rejects(deck):
    with pytest.raises(controls.ControlsError):
        controls.read_deck(deck)


def test_read_deck_known_answer():
    names, cyc, stop = controls.read_deck("* cycles: reset x2, normal\n* controls: p2 bp_en\n.tran 1n 60u 0 20n\n")
    assert names == ["p2", "bp_en"] and cyc == [("reset", False)] * 2 + [("normal", False)]
    assert stop == pytest.approx(60e-6)
