"""meas.power: averages, pulse widths, sequence check, readers and decks."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from meas import power

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD = 1.8
EDGE = 2e-9


def trapezoids(pulses, stop, high):
    """Time points of a signal that is `high` from a to b for each (a, b), with 1 ns ramps
    centred on a and b, and 0 elsewhere."""
    t, y = [0.0], [0.0]
    for a, b in pulses:
        t += [a - 0.5e-9, a + 0.5e-9, b - 0.5e-9, b + 0.5e-9]
        y += [0.0, high, high, 0.0]
    t.append(stop)
    y.append(0.0)
    return t, y


# ---- averages and widths ----------------------------------------------------------------------

def test_average_of_a_pulse_train():
    # 10 uA for 5 us of every 20 us: 2.5 uA (a factor of 2 anywhere gives 1.25 or 5)
    pulses = [(2e-6 + k * 20e-6, 7e-6 + k * 20e-6) for k in range(6)]
    t, y = trapezoids(pulses, 125e-6, 10e-6)
    assert power.average(t, y, 0.0, 120e-6) == pytest.approx(2.5e-6, rel=1e-9)


def test_average_window_ends_are_interpolated():
    # the window holds 3 us of one pulse's 5 us: 10 uA x 3 / 10
    t, y = trapezoids([(2e-6, 7e-6)], 20e-6, 10e-6)
    assert power.average(t, y, 4e-6, 14e-6) == pytest.approx(3e-6, rel=1e-9)


def test_high_time_of_p2_and_its_complement():
    # p2 closed from tick 1 to tick 4: 1.5 us above vdd/2; the complement (a swapped polarity)
    # reads 18.5 us, a shifted edge 1.0 or 2.0 us
    start = 10e-6
    t, v = trapezoids([(start + 0.5e-6, start + 2.0e-6)], 40e-6, VDD)
    assert power.high_time(t, v, VDD / 2, start, start + 20e-6) == pytest.approx(1.5e-6, abs=1e-12)
    inverted = [VDD - x for x in v]
    assert power.high_time(t, inverted, VDD / 2, start, start + 20e-6) == pytest.approx(18.5e-6, abs=1e-12)


def test_window_outside_the_run_fails():
    t, y = trapezoids([(2e-6, 7e-6)], 20e-6, 1.0)
    with pytest.raises(power.PowerError):
        power.average(t, y, 10e-6, 30e-6)
    with pytest.raises(power.PowerError):
        power.high_time(t, y, 0.5, 5e-6, 5e-6)


def test_supply_power_and_its_sign():
    t = [0.0, 10e-6, 20e-6]
    cols = {"time": t, "i(vaml)": [1e-6, 1e-6, 1e-6]}
    assert power.supply_uw(cols, "vaml", 1.8, 0.0, 20e-6) == pytest.approx(1.8)
    cols["i(vaml)"] = [-1e-6] * 3      # a current out of the circuit into the supply: a fault
    with pytest.raises(power.PowerError):
        power.supply_uw(cols, "vaml", 1.8, 0.0, 20e-6)


def test_powers_add_up():
    assert power.powers(5.0, 1.0) == {"power_uw": 6.0, "power_analog_uw": 5.0, "power_logic_uw": 1.0}
    with pytest.raises(power.PowerError):
        power.powers(5.0, 0.0)


# ---- the sequence check -------------------------------------------------------------------------

def table_waves(last_cycle, shift_ticks=0, swap=None):
    """Outputs drawn from the timing table (reset values before cycle 0), 2 ns ramps at the
    clock edges; optionally shifted by whole ticks or with two outputs swapped."""
    first = -4
    t = [0.0]
    rows = [power.expected_outputs(-1, 0, cal_en=0)]
    for j in range(first, (last_cycle + 1) * power.TICKS + 1):
        n, k = divmod(j - shift_ticks, power.TICKS)
        want = power.expected_outputs(n if j - shift_ticks >= 0 else -1, k, cal_en=0)
        edge = power.T_CYCLE0 + j * power.TICK
        if edge <= 0:
            rows[0] = want
            continue
        t += [edge + 0.5e-9, edge + power.TICK - 0.5e-9]
        rows += [want, want]
    if swap:
        a, b = swap
        rows = [r | {a: r[b], b: r[a]} for r in rows]
    cols = {"time": t}
    for name in power.OUTPUTS:
        cols[f"v({name})"] = [VDD * r[name] for r in rows]
    return cols


def test_table_sequence_passes():
    cols = table_waves(2)
    assert power.sequence_errors(cols, VDD, 2) == []
    figures = power.sample_figures(cols, VDD, 2)
    assert figures["p2_us"] == pytest.approx(1.5, abs=1e-3)
    assert figures["bias_us"] == pytest.approx(2.5, abs=1e-3)
    assert figures["rst_us"] == pytest.approx(0.0, abs=1e-3)
    assert figures["p1_us"] == pytest.approx(16.0, abs=1e-3)


def test_biased_reset_cycle_has_rst_int_and_no_p2():
    cols = table_waves(2)
    figures = power.sample_figures(cols, VDD, 1)
    assert figures["p2_us"] == pytest.approx(0.0, abs=1e-3)
    assert figures["rst_us"] == pytest.approx(2.0, abs=1e-3)


def test_swapped_outputs_fail():
    bad = power.sequence_errors(table_waves(2, swap=("p2", "p2_cm")), VDD, 2)
    assert {name for _, _, name, _, _ in bad} == {"p2", "p2_cm"}


def test_sequence_one_tick_late_fails():
    assert len(power.sequence_errors(table_waves(2, shift_ticks=1), VDD, 2)) > 10


def test_level_between_rails_fails():
    cols = table_waves(2)
    cols["v(p1)"] = [VDD / 2] * len(cols["time"])
    bad = power.sequence_errors(cols, VDD, 2)
    assert len(bad) > 100 and all(name == "p1" for _, _, name, _, _ in bad)


def test_run_too_short_for_the_check_fails():
    with pytest.raises(power.PowerError):
        power.sequence_errors(table_waves(1), VDD, 2)


# ---- reading the waveform files -------------------------------------------------------------------

def test_reads_a_waveform_file():
    cols = power.read_columns(CASES / "power_ok.txt")
    assert power.column(cols, "time") == [0.0, 1e-6, 2e-6, 3e-6]
    assert power.column(cols, "I(VAML)") == [1e-6, 1e-6, 3e-6, 3e-6]
    # 1 uA for 1.5 us, 3 uA for 1.5 us (trapezoids): 2 uA
    assert power.average(cols["time"], cols["i(vaml)"], 0.0, 3e-6) == pytest.approx(2e-6)


@pytest.mark.parametrize("case", ["power_garbled.txt", "power_short_row.txt", "power_time_back.txt",
                                  "power_nan.txt", "no_such_file.txt"])
def test_missing_or_garbled_waveform_fails(case):
    with pytest.raises(power.PowerError):
        power.read_columns(CASES / case)


def test_missing_vector_fails():
    cols = power.read_columns(CASES / "power_ok.txt")
    with pytest.raises(power.PowerError):
        power.column(cols, "v(bp_en)")


# ---- the decks ------------------------------------------------------------------------------------

def test_cosim_image_is_taken_from_the_run_folder():
    text = power.cosim_text((ROOT / "spice/ctrl_cosim.spice").read_text())
    cards = [line for line in text.splitlines() if not line.startswith("*")]
    assert not any("$ROOT" in line for line in cards) and 'sim_args=["./ullint_ctrl.vvp"]' in text
    with pytest.raises(power.PowerError):
        power.cosim_text("* no model here\n")


def test_breakpoints_bound_the_steps_in_every_clock_edge():
    stop = power.logic_stop()
    grid = power.clock_grid(stop)
    ramps = [power.CLK_DELAY + k * power.TICK / 2 for k in range(round(stop / (power.TICK / 2)))]
    ramps = [r for r in ramps if r + EDGE + power.GRID_REACH < stop]
    assert len(ramps) == 2 * 124 - 1          # every edge of the 62 us run but the last falling one
    for ramp in ramps:
        inside = [p for p in grid if ramp - power.GRID_REACH - 1e-15 <= p <= ramp + EDGE + power.GRID_REACH + 1e-15]
        assert inside[0] <= ramp - power.GRID_REACH + 1e-15 and inside[-1] >= ramp + EDGE + power.GRID_REACH - 1e-15
        assert max(b - a for a, b in zip(inside, inside[1:])) <= power.GRID_STEP + 1e-15


def test_logic_deck_keeps_the_default_step_control():
    deck = power.logic_deck("h.spice", "c.spice")
    assert ".option" not in deck.lower() and "vgrid" in deck
    assert deck.count("sky130_fd_sc_hd__inv_1") == len(power.LOADED)
    assert "tran 50n" in deck


def test_windows_fit_the_runs():
    assert power.T_CYCLE0 == pytest.approx(1.75e-6)
    assert power.T_RELEASE < 1e-6
    assert power.analog_stop() > power.T_CYCLE0 + (power.ANALOG_CYCLES[-1] + 1) * power.SAMPLE
    assert len(power.ANALOG_CYCLES) == 10
    assert power.logic_stop() > power.T_CYCLE0 + (power.LOGIC_CYCLE + 1) * power.SAMPLE


# ---- the command's failures ---------------------------------------------------------------------------

def test_command_outside_signoff_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, "-m", "meas.power"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert run.returncode != 0 and "power_uw" not in run.stdout


def test_command_with_a_broken_header_fails(tmp_path):
    # ngspice can't read the header: the command must fail, never print a figure
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "missing.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "missing_cells.spice"), SIGNOFF_VDD="1.8")
    run = subprocess.run([sys.executable, "-m", "meas.power"], cwd=ROOT, env=env, capture_output=True,
                         text=True, timeout=600)
    assert run.returncode != 0 and "power_uw" not in run.stdout
