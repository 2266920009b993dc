"""meas.trim_levels: the transfer's trim levels against the DC levels, and the fixture per code."""

import pytest

from meas import trim_levels
from meas.model_match import ModelError


def dc_levels(step=0.5, pre=1.0):
    """An ideal DAC's DC offsets (mV): os(c) = pre + (c - 31.5) step."""
    return [pre + (c - 31.5) * step for c in range(64)]


def transfer_d0(os_mv, scale=1.0, d0_ref=-54e-6, codes=trim_levels.CODES):
    """d0 (V a transfer) of a die whose transfer levels are `scale` times its DC levels."""
    return {c: d0_ref + scale * trim_levels.G * 1e-3 * (os_mv[c] - os_mv[32]) for c in codes}


def test_equal_levels_give_no_error():
    os_mv = dc_levels()
    errors = trim_levels.level_errors(transfer_d0(os_mv), os_mv)
    assert set(errors) == set(trim_levels.CODES)
    assert max(abs(e) for e in errors.values()) == pytest.approx(0.0, abs=1e-9)


def test_double_level_in_the_transfer_reads_its_distance_in_lsb():
    # a transfer level twice the DC one is off by (code - 32) LSB: -32 at code 0, +31 at code 63
    os_mv = dc_levels(step=0.5)
    errors = trim_levels.level_errors(transfer_d0(os_mv, scale=2.0), os_mv)
    assert errors[0] == pytest.approx(-32.0, abs=1e-9)
    assert errors[63] == pytest.approx(31.0, abs=1e-9)
    assert errors[32] == pytest.approx(0.0, abs=1e-12)


def test_sign_of_the_error_follows_the_transfer():
    # a transfer level 0.1 LSB above the DC level at code 48 reads +0.1; below reads -0.1
    os_mv = dc_levels(step=0.4)
    for shift, want in ((0.1, 0.1), (-0.1, -0.1)):
        d0 = transfer_d0(os_mv)
        d0[48] += shift * 0.4e-3 * trim_levels.G
        assert trim_levels.level_errors(d0, os_mv)[48] == pytest.approx(want, abs=1e-9)


def test_the_lsb_is_the_dc_mean_step_not_a_constant():
    # the same error in mV is half as many LSB with a step twice as large
    small = dc_levels(step=0.4)
    large = dc_levels(step=0.8)
    d_small = transfer_d0(small)
    d_large = transfer_d0(large)
    d_small[0] += 0.08e-3 * trim_levels.G
    d_large[0] += 0.08e-3 * trim_levels.G
    assert trim_levels.level_errors(d_small, small)[0] == pytest.approx(0.2, abs=1e-9)
    assert trim_levels.level_errors(d_large, large)[0] == pytest.approx(0.1, abs=1e-9)


def test_no_reference_code_fails():
    os_mv = dc_levels()
    d0 = transfer_d0(os_mv, codes=(0, 16, 48))
    with pytest.raises(ModelError):
        trim_levels.level_errors(d0, os_mv)


def test_a_dac_that_does_not_move_fails():
    with pytest.raises(ValueError):
        trim_levels.level_errors(transfer_d0(dc_levels()), [0.7] * 64)


@pytest.mark.parametrize("code, high", [(0, ""), (32, "t5"), (33, "t5 t0"), (48, "t5 t4"), (63, "t5 t4 t3 t2 t1 t0")])
def test_fixture_sets_each_bit_of_the_code(code, high):
    text = trim_levels.fixture_at(code)
    for bit in trim_levels.BITS:
        line = next(ln for ln in text.splitlines() if ln.startswith(f"v{bit}b "))
        assert line.split()[-1] == ("{vdd}" if bit in high.split() else "0"), line
        assert f"r{bit}b {bit}_s {bit} 1k" in text
    # the code-32 sources of the committed fixture are gone, the integrator stays after the bits
    assert "vt40 " not in text and "vt5 " not in text
    lines = text.splitlines()
    assert lines.index(next(ln for ln in lines if ln.startswith("xint "))) > lines.index(next(
        ln for ln in lines if ln.startswith("vt0b ")))


def test_fixture_refuses_a_code_out_of_range():
    with pytest.raises(ModelError):
        trim_levels.fixture_at(64)


def test_fixture_refuses_a_fixture_of_another_form(tmp_path, monkeypatch):
    garbled = tmp_path / "fixture.spice"
    garbled.write_text("* a fixture with its trim sources renamed\nvtrim t_s 0 0\nxint a b integrator\n")
    monkeypatch.setattr(trim_levels, "FIXTURE", garbled)
    with pytest.raises(ModelError):
        trim_levels.fixture_at(16)
