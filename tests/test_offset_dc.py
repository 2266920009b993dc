"""meas.offset_dc: the DAC's figures and its log reader."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from meas import offset_dc

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def linear(pre=0.0, step=0.5):
    """An ideal offset-binary DAC: os(c) = pre + (c - 31.5) step."""
    return [pre + (c - 31.5) * step for c in range(64)]


def with_jump(offsets, code, jump):
    """The same DAC with the transition into `code` widened by `jump` (mV)."""
    return [x + (jump if c >= code else 0.0) for c, x in enumerate(offsets)]


def log_text(offsets, points=64):
    lines = ["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"]
    lines += [f"os_code_{c:02d}_mv = {x:.9g}" for c, x in enumerate(offsets)]
    lines.append(f"os_points = {points}")
    return "\n".join(lines) + "\n"


# ---- figures: known answers ---------------------------------------------------------------------

def test_linear_dac_has_no_dnl_and_its_own_step():
    f = offset_dc.figures(linear(pre=2.0, step=0.5))
    assert f["step_mv"] == pytest.approx(0.5, abs=1e-12)
    assert f["step_mid_mv"] == pytest.approx(0.5, abs=1e-12)
    assert f["offset_pre_mv"] == pytest.approx(2.0, abs=1e-12)
    assert f["dnl_max_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert f["inl_max_lsb"] == pytest.approx(0.0, abs=1e-9)
    # the range is +-31.5 steps about the pre-trim offset, not +-32 or +-63
    assert f["range_lo_mv"] == pytest.approx(-15.75, abs=1e-9)
    assert f["range_hi_mv"] == pytest.approx(15.75, abs=1e-9)
    # zero offset lies 15.75 - 2 = 13.75 mV inside the low end (the high end is 17.75 away)
    assert f["reach_mv"] == pytest.approx(13.75, abs=1e-9)


def test_step_is_signed_as_measured():
    # a DAC that moves vout down as the code rises: negative step, same DNL, same reach
    f = offset_dc.figures(linear(pre=2.0, step=-0.5))
    assert f["step_mv"] == pytest.approx(-0.5, abs=1e-12)
    assert f["dnl_max_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert f["range_lo_mv"] == pytest.approx(15.75, abs=1e-9)
    assert f["range_hi_mv"] == pytest.approx(-15.75, abs=1e-9)
    assert f["reach_mv"] == pytest.approx(13.75, abs=1e-9)


@pytest.mark.parametrize("jump", [0.315, -0.315])
def test_planted_jump_gives_its_dnl_in_both_directions(jump):
    # the transition 19 -> 20 is 0.5 + jump mV wide; the mean step is 0.5 + jump / 63
    f = offset_dc.figures(with_jump(linear(), 20, jump))
    step = 0.5 + jump / 63
    assert f["step_mv"] == pytest.approx(step, abs=1e-12)
    assert f["dnl_max_lsb"] == pytest.approx(abs((0.5 + jump) / step - 1), abs=1e-9)
    assert f["dnl_max_lsb"] == pytest.approx(0.614 if jump > 0 else 0.626, abs=1e-3)
    assert f["dnl_code"] == 20


def test_planted_jump_inl_is_the_end_point_distance():
    # jump of +0.63 mV into code 32: below it every code sits k (0.5 / step - 1) LSB off the end-point
    # line, the largest at code 31: 31 x (0.5 / 0.51 - 1) = -0.608 LSB
    f = offset_dc.figures(with_jump(linear(), 32, 0.63))
    step = 0.5 + 0.63 / 63
    assert f["inl_max_lsb"] == pytest.approx(31 * (1 - 0.5 / step), abs=1e-9)
    assert f["inl_max_lsb"] == pytest.approx(0.608, abs=1e-3)


@pytest.mark.parametrize("first,second", [(10, 40), (40, 10)])
def test_worst_dnl_is_picked_in_either_order(first, second):
    # a wide transition (+0.4 mV) and a narrow one (-0.2 mV): the wide one is the worse, wherever it is
    f = offset_dc.figures(with_jump(with_jump(linear(), first, 0.4), second, -0.2))
    step = 0.5 + 0.2 / 63
    assert f["dnl_max_lsb"] == pytest.approx(0.9 / step - 1, abs=1e-9)
    assert f["dnl_code"] == first


@pytest.mark.parametrize("first,second", [(10, 40), (40, 10)])
def test_worst_narrow_dnl_is_picked_in_either_order(first, second):
    # a missing-code-like narrow transition (-0.45 mV) beats a wide one (+0.3 mV)
    f = offset_dc.figures(with_jump(with_jump(linear(), first, -0.45), second, 0.3))
    step = 0.5 - 0.15 / 63
    assert f["dnl_max_lsb"] == pytest.approx(1 - 0.05 / step, abs=1e-9)
    assert f["dnl_code"] == first


@pytest.mark.parametrize("pre,reach", [(3.0, 12.75), (-7.0, 8.75), (7.0, 8.75), (-3.0, 12.75)])
def test_reach_is_the_nearer_end_from_zero(pre, reach):
    # unequal offsets of both signs: a swapped end or sign moves the answer by 8 mV or more
    assert offset_dc.figures(linear(pre=pre))["reach_mv"] == pytest.approx(reach, abs=1e-9)


@pytest.mark.parametrize("pre", [20.0, -20.0])
def test_offset_outside_the_range_has_negative_reach(pre):
    # 20 mV of offset against +-15.75 mV of range: no code cancels it, by 4.25 mV
    f = offset_dc.figures(linear(pre=pre))
    assert f["reach_mv"] == pytest.approx(-4.25, abs=1e-9)
    assert f["offset_pre_mv"] == pytest.approx(pre, abs=1e-9)


def test_offset_pre_is_the_mean_of_codes_31_and_32():
    offsets = linear()
    offsets[31] = -1.0
    offsets[32] = 3.0
    assert offset_dc.figures(offsets)["offset_pre_mv"] == pytest.approx(1.0, abs=1e-12)


def test_dead_dac_fails():
    with pytest.raises(ValueError):
        offset_dc.figures([1.0] * 64)


def test_wrong_length_fails():
    with pytest.raises(ValueError):
        offset_dc.figures(linear()[:63])


# ---- reading the log ----------------------------------------------------------------------------

def test_reads_a_logged_table_in_code_order():
    offsets = with_jump(linear(pre=-1.25), 7, 0.1)
    assert offset_dc.read_offsets(log_text(offsets)) == pytest.approx(offsets, abs=1e-9)


def test_reads_the_tt_run():
    # the table of the tt run on the schematic, no mismatch: code 0 at -15.559 mV, code 63 at +15.4374
    offsets = offset_dc.read_offsets((CASES / "offset_dc_tt.log").read_text())
    assert offsets[0] == pytest.approx(-15.559)
    assert offsets[63] == pytest.approx(15.4374)
    f = offset_dc.figures(offsets)
    assert f["step_mv"] == pytest.approx((15.4374 + 15.559) / 63, abs=1e-9)
    assert f["offset_pre_mv"] == pytest.approx((-0.254668 + 0.215435) / 2, abs=1e-9)
    assert f["step_mid_mv"] == pytest.approx(0.470103, abs=1e-6)


def garble(text, old, new):
    assert old in text
    return text.replace(old, new)


GOOD = log_text(linear())


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("os_code_17_mv", "os_code_x7_mv"),                       # a code missing
    garble(GOOD, "os_code_17_mv = ", "os_code_17_mv = abc"),              # not a number
    garble(GOOD, "os_code_17_mv = -7.25", "os_code_17_mv = nan"),         # not finite
    garble(GOOD, "os_code_17_mv = -7.25", "os_code_17_mv = "),            # empty
    GOOD + "os_code_17_mv = -7.25\n",                                     # printed twice
    GOOD + "os_code_64_mv = 16.25\n",                                     # no such code
    GOOD + "os_code_005_mv = 0\n",                                        # three digits
    GOOD.replace("os_points = 64\n", ""),                                 # table not finished
    GOOD.replace("os_points = 64", "os_points = 63"),                     # short table
    GOOD + "os_points = 64\n",                                            # table printed twice
    "Note: Transient op started\nNote: Transient op finished successfully\n" + GOOD,  # not a DC op
])
def test_missing_or_garbled_table_fails(text):
    with pytest.raises(ValueError):
        offset_dc.read_offsets(text)


# ---- the post script as signoff runs it ---------------------------------------------------------

def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "meas.offset_dc"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_post_prints_every_figure(tmp_path):
    (tmp_path / "run.log").write_text(log_text(with_jump(linear(pre=1.0), 20, 0.315)))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert set(printed) == {"offset_pre_mv", "step_mv", "step_mid_mv", "dnl_max_lsb", "dnl_code",
                            "inl_max_lsb", "range_lo_mv", "range_hi_mv", "reach_mv"}
    assert float(printed["dnl_max_lsb"]) == pytest.approx(0.614, abs=1e-3)
    assert float(printed["step_mv"]) == pytest.approx(0.505, abs=1e-6)


def test_post_fails_without_a_log(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""


def test_post_fails_on_a_garbled_log(tmp_path):
    (tmp_path / "run.log").write_text(GOOD.replace("os_code_40_mv", "os_code_4O_mv"))
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
