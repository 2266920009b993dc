"""The real-number model and its measurements."""
import math
import subprocess

import pytest

from meas import cal_model, model_match as mm
from meas.model_match import ModelError

VCM = 0.8


# ---- the model in Icarus ------------------------------------------------------------------------

@pytest.fixture(scope="module")
def model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")

    def run(params, *args):
        path = folder / "p.params"
        path.write_text(params)
        return mm.run_model(folder, path, list(args))
    return run


def values(text):
    out = {}
    for line in text.splitlines():
        if " = " in line:
            k, v = line.split(" = ")
            out[k] = float(v)
    return out


def test_ramp_known_answer(model):
    # g 0.25, d0 0.1 mV, d1 -0.01: step n = 0.25 x 10 mV + 0.1 mV - 0.01 (vout - vcm)
    text = model("g 0.25\nd0 1e-4\nd1 -0.01\nvrst 0\n", "+ramp", "+vdc_uv=10000", "+transfers=3")
    v = values(text)
    want, vo = [], VCM
    for _ in range(3):
        vo = vo + 0.0025 + 1e-4 - 0.01 * (vo - VCM)
        want.append(vo)
    assert [v["vout_1"], v["vout_2"], v["vout_3"]] == pytest.approx(want, abs=1e-9)


@pytest.mark.parametrize("vos_mv, code", [(3.1, 25), (-7.7, 46), (20.0, 0), (-20.0, 63)])
def test_search_known_answer(model, vos_mv, code):
    # nominal levels (c - 31.5) x 0.5 mV: the search ends at the largest code whose offset is <= 0
    d0 = 0.25 * (vos_mv + 0.25) * 1e-3          # d0 at code_ref 32, whose level is +0.25 mV
    v = values(model(f"g 0.25\nd0 {d0}\n", "+cal"))
    assert v["trim_code"] == code
    assert v["cal_cycles"] == 195
    assert v["offset_cal_mv"] == pytest.approx(vos_mv + (code - 31.5) * 0.5, abs=1e-6)


def test_comparator_offset_moves_a_decision(model):
    # offset +0.2 mV: code 31 leaves -0.05 mV, so 30 transfers move vsamp - vhold by 7.5 x the
    # offset at each trial; with vos_cmp = -0.5 mV the trial at code 31 (7.5 x -0.05 = -0.375 mV)
    # reads 1 and clears bit 0: code 30
    d0 = 0.25 * (0.2 + 0.25) * 1e-3
    assert values(model(f"g 0.25\nd0 {d0}\n", "+cal"))["trim_code"] == 31
    assert values(model(f"g 0.25\nd0 {d0}\nvos_cmp -0.5e-3\n", "+cal"))["trim_code"] == 30


def test_span_nominal_and_swapped_levels(model):
    nominal = values(model("g 0.25\n", "+span", "+lo_mv=-12", "+hi_mv=12", "+step_mv=0.37"))
    assert nominal["offset_span_mv"] <= 0.5 + 1e-9
    # levels with bits 5 and 4 swapped: the search misses by several mV
    swap = "".join(f"lev_{c:02d} {((c & 0xF) | ((c >> 4 & 1) << 5) | ((c >> 5 & 1) << 4)) * 0.5e-3 - 15.75e-3}\n"
                   for c in range(64))
    swapped = values(model("g 0.25\n" + swap, "+span", "+lo_mv=-12", "+hi_mv=12", "+step_mv=0.37"))
    assert swapped["offset_span_mv"] > 3


@pytest.mark.parametrize("params", ["g 0.25\nfoo 1\n", "g 0.25\nd0\n", "g 0\n", "lev_64 0.1\n"])
def test_bad_parameters_fail(model, params):
    with pytest.raises(ModelError):
        model(params, "+cal")


def test_missing_mode_fails(model):
    with pytest.raises(ModelError):
        model("g 0.25\n")


# ---- model_match's measurements -------------------------------------------------------------------

def test_fit_known_answer():
    g, d0, d1 = 0.2498, -9e-6, -4e-5
    u = [0, 0, 0.2, 0.2, 0, -0.2, -0.2, 0]
    v0, v = [], VCM
    v1 = []
    for x in u:
        v0.append(v)
        v = v + g * x + d0 + d1 * (v - VCM)
        v1.append(v)
    assert mm.fit(u, v0, v1) == pytest.approx([g, d0, d1], rel=1e-6, abs=1e-12)


def test_fit_refuses_too_few_or_singular():
    with pytest.raises(ModelError):
        mm.fit([0, 0], [VCM, VCM], [VCM, VCM])
    with pytest.raises(ModelError):
        mm.fit([0, 0, 0], [VCM, VCM, VCM], [VCM, VCM, VCM])


def test_ramp_error_known_answer_and_order():
    tr = [0.8 + 0.0025 * n for n in range(65)]
    mo = [0.8 + 0.0025 * n * 1.01 for n in range(65)]
    assert mm.ramp_error_pct(mo, tr) == pytest.approx(1.0, rel=1e-6)
    # twice the gap reads twice the error; a gap midway counts as well as one at the end
    mo2 = [0.8 + 0.0025 * n * 1.02 for n in range(65)]
    assert mm.ramp_error_pct(mo2, tr) == pytest.approx(2.0, rel=1e-6)
    mid = list(tr)
    mid[30] += 0.0025 * 64 * 0.03
    assert mm.ramp_error_pct(mid, tr) == pytest.approx(3.0, rel=1e-6)
    with pytest.raises(ModelError):
        mm.ramp_error_pct(mo[:10], tr)
    with pytest.raises(ModelError):
        mm.ramp_error_pct(mo, [0.8] * 65)


def wave(edges, levels):
    """A waveform: p2 falls (2 ns) at each edge; vout steps to levels[k] at edges[k] - 1 us."""
    t, p2, vo = [0.0], [0.0], [VCM]
    for e, lv in zip(edges, levels):
        for x, a, b in ((e - 1.5e-6, 1.8, vo[-1]), (e - 1e-6, 1.8, lv), (e - 1e-9, 1.8, lv),
                        (e + 1e-9, 0.0, lv)):
            t.append(x)
            p2.append(a)
            vo.append(b)
    return {"time": t, "v(p2)": p2, "v(vout)": vo}


def test_settled_reads_before_the_table_edge():
    edges = [mm.cycle_time(c, 4) for c in (2, 3, 4)]
    cols = wave(edges, [0.81, 0.82, 0.83])
    assert mm.settled(cols, "v(p2)", 1.8, [2, 3, 4], 4) == pytest.approx([0.81, 0.82, 0.83])
    with pytest.raises(ModelError):
        mm.settled(cols, "v(p2)", 1.8, [2, 3, 5], 4)


def test_block_vin_levels_change_a_cycle_ahead():
    pwl = mm.block_vin([0.0, 0.2, -0.2])
    pts = [float(x) for x in pwl[4:-1].split()]
    t, v = pts[0::2], pts[1::2]
    assert v[0] == pytest.approx(VCM)
    # the level for cycle 3's transfer is set at tick 20 of cycle 2
    k = t.index(min(x for x in t if x > mm.cycle_time(2, 20)))
    assert v[k] == pytest.approx(VCM + 0.2)
    assert t[k] - mm.cycle_time(2, 20) == pytest.approx(10e-9)
    assert v[-1] == pytest.approx(VCM - 0.2)


# ---- cal_model's measurements ----------------------------------------------------------------------

def test_transfer_offset_known_answer():
    # reset level +0.2 mV; steps -0.12, -0.05, then -0.01 and -0.012 mV: d0 = -0.011 mV
    edges = [mm.cycle_time(c, 4) for c in (2, 3, 4, 5)]
    start = VCM + 0.2e-3
    lv, v = [], start
    for s in (-0.12e-3, -0.05e-3, -0.01e-3, -0.012e-3):
        v += s
        lv.append(v)
    cols = wave(edges, lv)
    t_rst = mm.cycle_time(1, 5)
    cols["v(rst_int)"] = [1.8 if x < t_rst else 0.0 for x in cols["time"]]
    # put the reset's level before its fall and a point on each side of the fall
    for x, y in ((t_rst - 1e-6, start), (t_rst - 1e-9, start), (t_rst + 1e-9, start)):
        k = next(i for i, tt in enumerate(cols["time"]) if tt > x)
        cols["time"].insert(k, x)
        cols["v(p2)"].insert(k, 0.0)
        cols["v(vout)"].insert(k, y)
        cols["v(rst_int)"].insert(k, 1.8 if x < t_rst else 0.0)
    d0, vrst = cal_model.transfer_offset(cols, 1.8)
    assert d0 == pytest.approx(-0.011e-3, abs=1e-12)
    assert vrst == pytest.approx(0.2e-3, abs=1e-12)


def test_comp_figures_reads_and_refuses():
    assert cal_model.comp_figures("x\noffset_mv = -0.125\ndecision_ns = 2.6\n") == \
        {"offset_mv": -0.125, "decision_ns": 2.6}
    with pytest.raises(ModelError):
        cal_model.comp_figures("offset_mv = -0.125\n")
    with pytest.raises(ModelError):
        cal_model.comp_figures("offset_mv = -0.1.2\ndecision_ns = 2.6\n")


def test_model_params_levels_and_offsets():
    os_mv = [(c - 31.5) * 0.5 + 0.1 for c in range(64)]
    text = cal_model.model_params(os_mv, -0.5, -9e-6, 2e-4)
    lines = dict(line.split() for line in text.splitlines())
    assert float(lines["lev_00"]) == pytest.approx(-15.65e-3)
    assert float(lines["lev_63"]) == pytest.approx(15.85e-3)
    assert float(lines["vos_cmp"]) == pytest.approx(-0.5e-3)
    assert float(lines["d0"]) == pytest.approx(-9e-6)
    assert len([k for k in lines if k.startswith("lev_")]) == 64


def test_compose_makes_includes_absolute(tmp_path):
    deck = tmp_path / "benches" / "x.sp"
    deck.parent.mkdir()
    deck.write_text("x: a title\n.include ../spice/integrator.spice\n.include fixture.spice\n.end\n")
    text = cal_model.compose(deck, "/h.spice", "/n.spice")
    assert text.splitlines()[0].startswith("* x for cal_model")
    assert f".include {cal_model.ROOT}/spice/integrator.spice" in text
    assert f".include {deck.parent}/fixture.spice" in text
    assert '.include "/h.spice"' in text and text.index("/h.spice") < text.index("integrator.spice")


def test_model_figures_refuses_missing():
    with pytest.raises(ModelError):
        cal_model.model_figures("cal_cycles = 195\ntrim_code = 32\noffset_cal_mv = 0.1\n")


def test_nan_outside_valid(model):
    # the ramp mode prints vout at S3's opening, inside the valid window: never NaN
    v = values(model("g 0.25\n", "+ramp", "+vdc_uv=0", "+transfers=2"))
    assert not math.isnan(v["vout_2"])


# ---- signoff's environment for command benches ----------------------------------------------------

def test_command_env_reads_and_refuses(monkeypatch, tmp_path):
    from meas.signoff_env import command_env
    for k, v in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h.spice"),
                 ("SIGNOFF_NETLIST", "n.spice"), ("SIGNOFF_VDD", "1.62")):
        monkeypatch.setenv(k, v)
    assert command_env("x") == (tmp_path, "h.spice", "n.spice", 1.62)
    monkeypatch.setenv("SIGNOFF_VDD", "1.6.2")
    with pytest.raises(SystemExit):
        command_env("x")
    monkeypatch.delenv("SIGNOFF_HEADER")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(SystemExit):
        command_env("x")
