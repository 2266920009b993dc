"""meas.plots: its readers and the settling time it draws."""

from pathlib import Path

import pytest

from meas import plots

CASES = Path(__file__).parent / "cases"
CELLS = "* The cells of bench settle\n* ota_cfc, extracted by Magic\n.subckt ota_cfc a b\n.ends\n" \
        "* ddsb_bias, extracted by Magic\n* tgate\n.subckt tgate a b\n.ends\n"


def run(tmp_path, bench, corner, wave=None, curve=None, log="", words="1.8 V, 27 C"):
    """A run folder as signoff sim leaves it: run.sp, cells.spice, run.log and the bench's file."""
    folder = tmp_path / f"{bench}-{corner}" / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run at {corner}, {words}\n.end\n")
    (folder / "cells.spice").write_text(CELLS)
    (folder / "run.log").write_text(log)
    if wave is not None:
        (folder / "settle_wave.txt").write_text(wave)
    if curve is not None:
        (folder / "gain_curve.txt").write_text(curve)
    return folder


def swapped(wave):
    """The case's two windows in the other order."""
    lines = wave.splitlines(keepends=True)
    return "".join(lines[11:] + lines[:11])


def test_settle_time_of_each_step():
    rise, fall = plots.read_settle_wave(CASES / "settle_wave_ok.txt")
    # rising step: last point out of +-0.2 mV at 0.74 us (0.3 mV low); 0.15 mV at 0.8 us is inside (a
    # band half as wide gives 0.8 us); the final value is 1.0 V, interpolated between 1.99 and 2.0 us (the
    # sample at 2.0 us as final value gives 0.8 us, the last sample at 2.1 us 1.99 us)
    time, final = plots.settle_time(*rise)
    assert time == pytest.approx(0.74e-6, abs=1e-12)
    assert final == pytest.approx(1.0, abs=1e-9)
    # falling step: 0.25 mV below the final 0.8 V at 0.81 us; 0.18 mV above at 0.85 us is inside
    time, final = plots.settle_time(*fall)
    assert time == pytest.approx(0.81e-6, abs=1e-12)
    assert final == pytest.approx(0.8, abs=1e-9)


def test_settle_time_is_zero_when_always_inside():
    assert plots.settle_time([0.0, 1e-6, 2e-6], [0.5, 0.5001, 0.5]) == (0.0, pytest.approx(0.5))


@pytest.mark.parametrize("order", ["rise first", "fall first"])
def test_worst_step_against_the_printed_figure(tmp_path, order):
    # the falling step's 810 ns is the worse in either order; the printed settle_ns must be that
    wave = (CASES / "settle_wave_ok.txt").read_text()
    wave = wave if order == "rise first" else swapped(wave)
    for corner in plots.CORNERS:
        run(tmp_path, "settle", corner, wave=wave, log=f"settle_ns = 8.1000000000e+02\n")
    data = plots.load_settle(tmp_path)
    assert [data[c][1] for c in plots.CORNERS] == [810.0, 810.0, 810.0]
    assert data["tt"][2] == "1.8 V, 27 C"


@pytest.mark.parametrize("printed", ["740", "1620", "0.81"])
def test_wave_that_disagrees_with_the_printed_figure_fails(tmp_path, printed):
    wave = (CASES / "settle_wave_ok.txt").read_text()
    for corner in plots.CORNERS:
        run(tmp_path, "settle", corner, wave=wave, log=f"settle_ns = {printed}\n")
    with pytest.raises(ValueError):
        plots.load_settle(tmp_path)


def test_run_at_another_corner_fails(tmp_path):
    wave = (CASES / "settle_wave_ok.txt").read_text()
    for corner in plots.CORNERS:
        folder = run(tmp_path, "settle", corner, wave=wave, log="settle_ns = 810\n")
    (folder / "run.sp").write_text("* run at ss, 1.62 V, -40 C\n")
    with pytest.raises(ValueError):
        plots.load_settle(tmp_path)


def test_missing_wave_fails(tmp_path):
    for corner in plots.CORNERS:
        run(tmp_path, "settle", corner, log="settle_ns = 810\n")
    with pytest.raises(ValueError):
        plots.load_settle(tmp_path)
    with pytest.raises(ValueError):
        plots.read_settle_wave(tmp_path / "none.txt")


def garbled_waves():
    lines = (CASES / "settle_wave_ok.txt").read_text().splitlines(keepends=True)
    return {
        "empty": "",
        "one window": "".join(lines[:11]),
        "three windows": "".join(lines + lines[11:]),
        "three columns": "".join(lines[:-1]) + " 1.0210000000e-04 2.1e-06 0.8\n",
        "not a number": "".join(lines[:-1]) + " 1.0210000000e-04 2.1e-06 1.0210000000e-04 x\n",
        "nan": "".join(lines[:-1]) + " 1.0210000000e-04 2.1e-06 1.0210000000e-04 nan\n",
        "time columns differ": "".join(lines[:-1]) + " 1.0210000000e-04 2.1e-06 1.0220000000e-04 0.8\n",
        "time repeats": "".join(lines + lines[-1:]),
        "ends before the final value": "".join(lines[:8] + lines[11:]),
        "starts after the edge": "".join(lines[2:]),
    }


@pytest.mark.parametrize("name", sorted(garbled_waves()))
def test_garbled_wave_fails(tmp_path, name):
    path = tmp_path / "settle_wave.txt"
    path.write_text(garbled_waves()[name])
    with pytest.raises(ValueError):
        plots.read_settle_wave(path)


def test_reads_the_gain_curve():
    vset, gain = plots.read_gain_curve(CASES / "gain_curve_ok.txt")
    assert vset == pytest.approx([0.5 + 0.05 * k for k in range(13)])
    assert gain[0] == 71.0 and gain[-1] == 70.3 and min(gain) == 70.3


def test_gain_curve_against_the_printed_figure(tmp_path):
    curve = (CASES / "gain_curve_ok.txt").read_text()
    for corner in plots.CORNERS:
        run(tmp_path, "gain", corner, curve=curve, log="gain_min_db = 70.3\n")
    data = plots.load_gain(tmp_path)
    assert data["ff"][2] == 70.3


@pytest.mark.parametrize("printed", ["71", "74", "7.03"])
def test_gain_curve_that_disagrees_with_the_printed_figure_fails(tmp_path, printed):
    # 71 dB is the curve's other end, 74 dB its greatest
    curve = (CASES / "gain_curve_ok.txt").read_text()
    for corner in plots.CORNERS:
        run(tmp_path, "gain", corner, curve=curve, log=f"gain_min_db = {printed}\n")
    with pytest.raises(ValueError):
        plots.load_gain(tmp_path)


def garbled_curves():
    lines = (CASES / "gain_curve_ok.txt").read_text().splitlines(keepends=True)
    return {
        "empty": "",
        "no header": "".join(lines[1:]),
        "a point short": "".join(lines[:-1]),
        "a point more": "".join(lines) + "1.15 69.0\n",
        "three columns": "".join(lines[:-1]) + "1.10 70.3 1\n",
        "not a number": "".join(lines[:-1]) + "1.10 abc\n",
        "nan": "".join(lines[:-1]) + "1.10 nan\n",
        "vset falls": "".join(lines[:-1]) + "1.00 70.3\n",
    }


@pytest.mark.parametrize("name", sorted(garbled_curves()))
def test_garbled_gain_curve_fails(tmp_path, name):
    path = tmp_path / "gain_curve.txt"
    path.write_text(garbled_curves()[name])
    with pytest.raises(ValueError):
        plots.read_gain_curve(path)


def test_missing_gain_curve_fails(tmp_path):
    with pytest.raises(ValueError):
        plots.read_gain_curve(tmp_path / "none.txt")


@pytest.mark.parametrize("text", ["", "settle_ns = \n", "settle_ns = abc\n", "settle_ns = nan\n",
                                  "settle_ch_ns = 1212\n", "settle_ns = 742\nsettle_ns = 743\n"])
def test_missing_or_garbled_printed_figure_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(ValueError):
        plots.read_printed(log, "settle_ns")


def test_reads_the_printed_figure_among_others(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vf                  =  1.000028e+00\nsettle_ns = 7.4287853889e+02\nsettle_ch_ns = 1.2e+03\n")
    assert plots.read_printed(log, "settle_ns") == pytest.approx(742.87853889)


def test_run_info_names_corner_and_extracted_cells(tmp_path):
    folder = run(tmp_path, "gain", "ss", words="1.62 V, -40 C")
    assert plots.read_run_info(folder) == ("ss", "1.62 V, -40 C", ["ota_cfc", "ddsb_bias"])
    assert plots.view_words([["ota_cfc", "ddsb_bias"], ["ddsb_bias", "ota_cfc"]]) == \
        "ota_cfc and ddsb_bias extracted, other cells schematic"


def test_runs_of_different_views_fail():
    with pytest.raises(ValueError):
        plots.view_words([["ota_cfc", "ddsb_bias"], ["ota_cfc"]])
    with pytest.raises(ValueError):
        plots.view_words([])


def test_run_without_its_corner_line_fails(tmp_path):
    folder = run(tmp_path, "gain", "tt")
    (folder / "run.sp").write_text(".param vdd=1.8\n")
    with pytest.raises(ValueError):
        plots.read_run_info(folder)
    (folder / "run.sp").unlink()
    with pytest.raises(ValueError):
        plots.read_run_info(folder)


def test_missing_runs_stop_before_any_png(tmp_path):
    with pytest.raises(SystemExit) as stop:
        plots.main(["plots", str(tmp_path / "none"), str(tmp_path)])
    assert stop.value.code not in (0, None)
    assert not list(tmp_path.glob("*.png"))


def ramp_step(kick, final, rate, start=0.8):
    """A step: at the edge (t = 0) vout jumps to `kick`, then ramps at `rate` (V/s) to `final`."""
    tb, v = [-1e-7, 0.0], [start, start]
    t, x = 1e-9, kick
    while t < plots.SETTLE_END + 5e-8:
        tb.append(t)
        v.append(x)
        step = rate * 1e-9
        x = min(final, x + step) if final > kick else max(final, x - abs(step))
        t += 1e-9
    return tb, v


@pytest.mark.parametrize("rate", [2e6, 4e6])
def test_slew_rate_known_answer(rate):
    tb, v = ramp_step(0.62, 1.0, rate)
    assert plots.slew_rate(tb, v) == pytest.approx(rate, rel=0.01)


def test_slew_rate_falling_step_is_negative():
    tb, v = ramp_step(1.18, 0.8, -3e6)
    assert plots.slew_rate(tb, v) == pytest.approx(-3e6, rel=0.01)


def test_slew_rate_of_a_flat_wave_fails():
    tb = [-1e-7, 0.0] + [k * 1e-8 for k in range(1, 300)]
    with pytest.raises(ValueError):
        plots.slew_rate(tb, [0.8] * len(tb))
