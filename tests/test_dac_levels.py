"""meas.dac_levels: the DAC's linearity from its 64 output currents, and the log it reads."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from meas import dac_levels
from meas.offset_dc import read_levels

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def ideal(iu=40.0):
    """An ideal offset-binary DAC: I(fold_a) - I(fold_b) = (2c - 63) Iu (nA)."""
    return [(2 * c - 63) * iu for c in range(64)]


def with_bit(levels, bit, extra):
    """The same DAC with `extra` nA more in bit `bit`'s weight (a mismatched bit): every code with that
    bit set gains it on fold_a, every code without it loses it to fold_b."""
    return [x + (extra if (c >> bit) & 1 else -extra) for c, x in enumerate(levels)]


def log_text(levels, points=64):
    lines = ["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"]
    lines += [f"i_code_{c:02d}_na = {x:.9g}" for c, x in enumerate(levels)]
    lines.append(f"i_points = {points}")
    lines.append("i_total_na = 2520")
    return "\n".join(lines) + "\n"


# ---- figures: known answers ---------------------------------------------------------------------

def test_ideal_dac_has_no_dnl_and_a_step_of_two_units():
    f = dac_levels.figures(ideal(iu=40.0))
    # a step of 2 Iu = 80 nA (not Iu, not 4 Iu); full scale 126 Iu
    assert f["step_na"] == pytest.approx(80.0, abs=1e-9)
    assert f["fs_na"] == pytest.approx(5040.0, abs=1e-9)
    assert f["dnl_max_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert f["inl_max_lsb"] == pytest.approx(0.0, abs=1e-9)


def with_jump(levels, code, jump):
    """The same DAC with the transition into `code` widened by `jump` nA."""
    return [x + (jump if c >= code else 0.0) for c, x in enumerate(levels)]


def test_heavy_msb_widens_the_mid_transition():
    # bit 5 carries 2 nA more: it adds 2 nA where set and takes 2 from fold_a where clear, so the
    # transition 31 -> 32 is 84 nA wide and the mean step (5040 + 4) / 63 nA
    f = dac_levels.figures(with_bit(ideal(), 5, 2.0))
    step = (5040.0 + 4.0) / 63
    assert f["step_na"] == pytest.approx(step, abs=1e-9)
    assert f["dnl_code"] == 32
    assert f["dnl_max_lsb"] == pytest.approx(84.0 / step - 1, abs=1e-9)
    assert f["dnl_max_lsb"] == pytest.approx(0.0492, abs=1e-4)


@pytest.mark.parametrize("extra", [3.0, -3.0])
def test_a_light_or_heavy_bit_gives_its_dnl_either_way(extra):
    # bit 4 off by extra nA: 80 + 2 extra nA where it turns on (16, 48), 80 - 2 extra where it turns
    # off with bit 5 turning on (32); against the mean step (5040 + 2 extra) / 63 the second is the
    # larger |DNL| for either sign
    f = dac_levels.figures(with_bit(ideal(), 4, extra))
    step = (5040.0 + 2 * extra) / 63
    assert f["step_na"] == pytest.approx(step, abs=1e-9)
    assert f["dnl_code"] == 32
    assert f["dnl_max_lsb"] == pytest.approx(abs((80.0 - 2 * extra) / step - 1), abs=1e-9)
    assert f["dnl_max_lsb"] == pytest.approx(0.0761 if extra > 0 else 0.0763, abs=1e-4)


@pytest.mark.parametrize("first,second", [(10, 40), (40, 10)])
def test_worst_dnl_is_picked_in_either_order(first, second):
    # a wide transition (+32 nA) and a narrow one (-16 nA): the wide one is the worse, wherever it is
    f = dac_levels.figures(with_jump(with_jump(ideal(), first, 32.0), second, -16.0))
    step = 80.0 + 16.0 / 63
    assert f["dnl_max_lsb"] == pytest.approx(112.0 / step - 1, abs=1e-9)
    assert f["dnl_code"] == first


@pytest.mark.parametrize("first,second", [(10, 40), (40, 10)])
def test_worst_narrow_dnl_is_picked_in_either_order(first, second):
    # a narrow transition (-36 nA) beats a wide one (+24 nA)
    f = dac_levels.figures(with_jump(with_jump(ideal(), first, -36.0), second, 24.0))
    step = 80.0 - 12.0 / 63
    assert f["dnl_max_lsb"] == pytest.approx(1 - 44.0 / step, abs=1e-9)
    assert f["dnl_code"] == first


def test_crossed_steering_fails():
    # fold_a and fold_b swapped: the current falls with the code
    with pytest.raises(ValueError):
        dac_levels.figures([-x for x in ideal()])


def test_dead_dac_fails():
    with pytest.raises(ValueError):
        dac_levels.figures([0.0] * 64)


def test_short_table_fails():
    with pytest.raises(ValueError):
        dac_levels.figures(ideal()[:63])


# ---- reading the log ----------------------------------------------------------------------------

def test_reads_the_tt_run():
    # the nominal tt run on the extracted layout: -2518.8 nA at code 0, +2518.82 at code 63
    levels = read_levels((CASES / "dac_levels_tt.log").read_text(), "i", "na")
    assert levels[0] == pytest.approx(-2518.8, abs=0.05)
    assert levels[63] == pytest.approx(2518.82, abs=0.05)
    f = dac_levels.figures(levels)
    assert f["step_na"] == pytest.approx(79.96, abs=0.01)
    assert f["dnl_max_lsb"] < 0.1


def garble(text, old, new):
    assert old in text
    return text.replace(old, new)


GOOD = log_text(ideal())


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("i_code_17_na", "i_code_x7_na"),                          # a code missing
    garble(GOOD, "i_code_17_na = ", "i_code_17_na = abc"),                 # not a number
    garble(GOOD, "i_code_17_na = -1160", "i_code_17_na = nan"),           # not finite
    GOOD.replace("_na = ", "_ua = "),                                      # another unit
    GOOD + "i_code_17_na = -1160\n",                                       # printed twice
    GOOD + "i_code_64_na = 2600\n",                                        # no such code
    GOOD.replace("i_points = 64\n", ""),                                   # table not finished
    GOOD.replace("i_points = 64", "i_points = 63"),                        # short table
    "Note: Transient op started\nNote: Transient op finished successfully\n" + GOOD,  # not a DC op
])
def test_missing_or_garbled_table_fails(text):
    with pytest.raises(ValueError):
        read_levels(text, "i", "na")


# ---- the post script as signoff runs it ---------------------------------------------------------

def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "meas.dac_levels"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_post_prints_every_figure(tmp_path):
    (tmp_path / "run.log").write_text(log_text(with_bit(ideal(), 5, 2.0)))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert set(printed) == {"dnl_max_lsb", "dnl_code", "inl_max_lsb", "step_na", "fs_na"}
    assert float(printed["dnl_max_lsb"]) == pytest.approx(0.0492, abs=1e-4)
    assert float(printed["step_na"]) == pytest.approx(5044.0 / 63, abs=1e-3)
    assert float(printed["fs_na"]) == pytest.approx(5044.0, abs=1e-2)


def test_post_fails_without_a_log(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""


@pytest.mark.parametrize("levels", [ideal()[::-1], [0.0] * 64])
def test_post_fails_on_a_crossed_or_dead_dac(tmp_path, levels):
    (tmp_path / "run.log").write_text(log_text(levels))
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
