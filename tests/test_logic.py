"""meas.logic and the logic bench around the model."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from meas import logic

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
RTL = ROOT / "rtl/ullint_ctrl.sv"
CASE = {c.name: c for c in logic.CASES + [logic.RESET]}


# ---- the reader on typed-in outputs ---------------------------------------------------------------

def test_read_known_answer():
    text = (CASES / "logic_ok.txt").read_text()
    assert logic.read(text) == {"checks": 8008, "failures": 0, "unknown_outputs": 0,
                                "final_code": 25, "done_cycle": 195}
    counts, report = logic.tally(CASE["pos"], text)
    assert counts == {"checks": 8010, "failures": 0, "unknown_outputs": 0}
    assert report == ["case pos: 8010 checks, 0 failed, 0 unknown, code 25, done in cycle 195"]


def test_failing_case_is_counted():
    """The bench's 3 failures, and done's cycle against the known answer (196, not 195): 4; its
    failing checks are shown."""
    counts, report = logic.tally(CASE["pos"], (CASES / "logic_failing.txt").read_text())
    assert counts == {"checks": 8010, "failures": 4, "unknown_outputs": 1}
    assert "  FAIL t0 is 1, expected 0, at cycle 193 tick 6" in report
    assert "  done rose in cycle 196, known answer 195" in report
    # the same output judged against another known code fails once more
    counts, _ = logic.tally(CASE["b0_above"], (CASES / "logic_failing.txt").read_text())
    assert counts["failures"] == 5


@pytest.mark.parametrize("name", ["logic_no_end.txt", "logic_garbled.txt"])
def test_missing_end_or_garbled_count_fails(name):
    with pytest.raises(logic.LogicError):
        logic.read((CASES / name).read_text())


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("failures = 0\n", ""),                        # a count missing
    lambda t: t.replace("checks = 8008\n", "checks = 8008\nchecks = 8008\n"),  # printed twice
    lambda t: t.replace("failures = 0\nunknown_outputs = 0\n", "unknown_outputs = 0\nEND\nfailures = 0\n"),
    lambda t: t.replace("failures = 0", "failures = 9000"),           # more failures than checks
    lambda t: t.replace("checks = 8008", "checks = -1"),
    lambda t: "",
])
def test_reader_rejects_incomplete_output(edit):
    with pytest.raises(logic.LogicError):
        logic.read(edit((CASES / "logic_ok.txt").read_text()))


def test_command_fails_on_a_case_without_end(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "run", lambda image, args: (CASES / "logic_no_end.txt").read_text())
    assert logic.main() != 0
    assert "failures =" not in capsys.readouterr().out


def test_command_fails_on_a_failed_build(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "BENCH", tmp_path / "missing.sv")
    assert logic.main() != 0
    assert "failures =" not in capsys.readouterr().out


# ---- the generated timing table -------------------------------------------------------------------

def test_timing_header_known_windows():
    """p2 in ticks 1..3 of a normal cycle (0x0e), none in a store cycle; p1_in in ticks 6..38 of a
    normal cycle, never in calibration mode; p2_cm all 40 ticks in a reset cycle in calibration mode."""
    text = logic.timing_header()
    i = {name: k for k, name in enumerate(logic.SWITCHED)}
    assert f'if (kind == "normal" && calm == 0 && i == {i["p2"]}) return 40\'h000000000e;' in text
    assert f'if (kind == "store" && calm == 1 && i == {i["p2"]}) return 40\'h0000000000;' in text
    assert f'if (kind == "normal" && calm == 0 && i == {i["p1_in"]}) return 40\'h7fffffffc0;' in text
    assert f'if (kind == "integrate" && calm == 1 && i == {i["p1_in"]}) return 40\'h0000000000;' in text
    assert f'if (kind == "reset" && calm == 1 && i == {i["p2_cm"]}) return 40\'hffffffffff;' in text


# ---- the bench on the RTL ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return logic.build(tmp_path_factory.mktemp("logic"))


def test_command_on_the_rtl(tmp_path):
    """Every case and the reset test pass; about 8000 checks a calibration case."""
    run = subprocess.run([sys.executable, "-m", "meas.logic"], cwd=ROOT, capture_output=True,
                         text=True, timeout=600, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode == 0, run.stderr[-2000:]
    figures = dict(ln.split(" = ") for ln in run.stdout.splitlines() if " = " in ln)
    assert set(figures) == {"failures", "checks", "unknown_outputs"}
    assert figures["failures"] == "0" and figures["unknown_outputs"] == "0"
    assert int(figures["checks"]) > 8000 * 25
    assert sum(ln.startswith("case ") for ln in run.stdout.splitlines()) == len(logic.CASES) + 1


@pytest.mark.parametrize("args", [
    [],                                                      # nothing
    ["+cal_en=1"],                                           # no offset
    ["+cal_en=2", "+vos_uv=100"],                            # cal_en is 0 or 1
    ["+cal_en=1", "+vos_uv=abc"],                            # unreadable offset
    ["+cal_en=1", "+vos_uv=100", "+vcmp_uv=1.5"],            # not an integer
    ["+cal_en=1", "+vos_uv=100", "+lsb_uv=0"],               # no trim step
    ["+cal_en=1", "+vos_uv=100", "+clr=50"],                 # not CYCLE.TICK
    ["+cal_en=1", "+vos_uv=100", "+clr=50.40"],              # no tick 40
    ["+cal_en=1", "+vos_uv=100", "+clr=50.20,40.1"],         # out of order
    ["+cal_en=1", "+vos_uv=100", "+rstc=19x"],
    ["+cal_en=1", "+vos_uv=100", "+restart=3"],
])
def test_bench_rejects_missing_or_garbled_plusargs(image, args):
    with pytest.raises(logic.LogicError):
        logic.run(image, args)


def test_wrong_expected_reset_cycle_fails(image):
    """The same run judged with the clr reset a cycle late (199 for a request in cycle 197) fails."""
    figures = logic.read(logic.run(image, CASE["clr_normal"].args[:-1] + ["+rstc=199,204"]))
    assert figures["failures"] > 0


# ---- slips a designer could make, each in a copy of the RTL: the bench must fail ----------------------

def slipped(tmp_path, old, new):
    text = RTL.read_text()
    assert text.count(old) == 1, f"the slip '{old}' no longer applies"
    path = tmp_path / "ullint_ctrl.sv"
    path.write_text(text.replace(old, new))
    return logic.build(tmp_path, ctrl=logic.CTRL_RTL[:2] + [path])


# name, text, slipped text, the case that must fail
SLIPS = [
    ("decision a cycle early", "DECIDE_CYC = 5'd31", "DECIDE_CYC = 5'd30", "pos"),
    ("bit 0 never tried", "for (int i = 0; i < 6; i++) begin", "for (int i = 1; i < 6; i++) begin", "pos"),
    ("hold and samp swapped", "hold_q <= k_store && w_1_2;", "hold_q <= k_decide && w_1_2;", "pos"),
    ("strobe a tick late", "&& w_4;", "&& (tick_nx == 6'd5);", "pos"),
    ("p1_in opens a tick early", "(tick_nx <= 6'd38)", "(tick_nx <= 6'd37)", "nocal"),
    ("clr request kept through the search", "assign pend_nx = (last && (k_start || k_reset)) ? 1'b0 : req;",
     "assign pend_nx = req && !(last && st_nx == S_RSTC);", "clr_integrate"),
    ("no event clock at tick 37", "(tick == 6'd37) || ", "", "nocal"),
]


@pytest.mark.parametrize("name,old,new,case", SLIPS, ids=[s[0] for s in SLIPS])
def test_bench_catches_slip(tmp_path, name, old, new, case):
    counts, report = logic.tally(CASE[case], logic.run(slipped(tmp_path, old, new), CASE[case].args))
    assert counts["failures"] > 0, report


def test_outputs_forced_in_reset_matter(tmp_path):
    """Without the outputs' direct reset from rst_n, p1 is unknown before the first edge."""
    image = slipped(tmp_path, "assign p1 = !rst_n | p1_q;", "assign p1 = p1_q;")
    assert logic.read(logic.run(image, CASE["reset"].args))["unknown_outputs"] > 0


def test_vout_must_be_a_number_while_valid(tmp_path):
    """A model whose vout is never a number fails on every tick where vout_valid is high."""
    text = logic.MODEL.read_text()
    old = "assign vout = vout_valid ? vo : 0.0 / 0.0;"
    assert text.count(old) == 1
    model = tmp_path / "ullint_model.sv"
    model.write_text(text.replace(old, "assign vout = 0.0 / 0.0;"))
    out = logic.run(logic.build(tmp_path, model=model), CASE["reset"].args)
    figures = logic.read(out)
    assert figures["unknown_outputs"] > 0 and figures["failures"] > 0
    assert "UNKNOWN vout is not a number while vout_valid is high" in out


def test_reset_test_flags_undriven_output(tmp_path):
    """The reset test fails on a controller with an undriven output."""
    image = logic.build(tmp_path, ctrl=[CASES / "ctrl_stub_undriven.sv"])
    text = logic.run(image, CASE["reset"].args)
    figures = logic.read(text)
    assert figures["unknown_outputs"] > 0 and figures["failures"] > 0
    assert "UNKNOWN p2" in text


def test_planted_fault_is_caught(tmp_path):
    """tests/faults/ctrl_cmp_polarity.patch applies to a copy of rtl/, and the bench then ends the
    search at 63 for a positive offset (known answer 25) and at 0 for a negative one (46)."""
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl/ullint_ctrl.sv").write_text(RTL.read_text())
    patch = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i",
                            str(ROOT / "tests/faults/ctrl_cmp_polarity.patch")],
                           capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    image = logic.build(tmp_path, ctrl=logic.CTRL_RTL[:2] + [tmp_path / "rtl/ullint_ctrl.sv"])
    for name, code in (("pos", 63), ("neg", 0)):
        figures = logic.read(logic.run(image, CASE[name].args))
        assert figures["failures"] > 0 and figures["final_code"] == code
