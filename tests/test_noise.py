"""meas.noise: the estimate's arithmetic and its log reader."""

import math
from pathlib import Path

import pytest

from meas import noise


def test_ktc_alone_is_the_textbook_figure():
    # sqrt(2 k T / 1 pF) at 27 C is 91.0 uV; a factor of 2 anywhere moves it by 41% or more.
    assert noise.estimate_uv(0.0, 27.0) == pytest.approx(91.0, abs=0.2)


def test_amplifier_part_adds_in_power():
    # 80 uV rms at the summing node adds in power to the 91 uV of kT/C: 121.2 uV, not 171 (in
    # amplitude) nor 91 (left out).
    assert noise.estimate_uv(80e-6, 27.0) == pytest.approx(math.hypot(91.0, 80.0), abs=0.3)


def test_ktc_scales_with_the_sampling_capacitor():
    # a 4 pF sampling capacitor would halve the kT/C part (a swapped Cs and Ci shows here)
    assert noise.estimate_uv(0.0, 27.0, cs=4e-12) == pytest.approx(45.5, abs=0.2)


def test_colder_is_quieter():
    assert noise.estimate_uv(0.0, -40.0) < noise.estimate_uv(0.0, 27.0) < noise.estimate_uv(0.0, 105.0)


def test_reads_the_last_value_from_a_log():
    log = (Path(__file__).parent / "cases" / "noise_ok.log").read_text()
    assert noise.read_value(log, "onoise_total") == pytest.approx(2.345e-05)


@pytest.mark.parametrize("text", ["", "onoise_total = \n", "onoise_total = nan\n", "onoise_total = abc\n",
                                  "inoise_total = 1e-6\n", "onoise_total = -1e-6\n"])
def test_missing_or_garbled_value_fails(text):
    with pytest.raises(ValueError):
        noise.read_value(text, "onoise_total")


def test_unphysical_inputs_fail():
    with pytest.raises(ValueError):
        noise.estimate_uv(-1e-6, 27.0)
    with pytest.raises(ValueError):
        noise.estimate_uv(1e-6, 27.0, cs=0)
