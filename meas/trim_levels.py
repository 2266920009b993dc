"""trim_levels: the trim DAC's level in a transfer against its DC level, code by code (RV-7)."""

import sys
from pathlib import Path

from meas import offset_dc, power
from meas.cal_model import G, OFFSET_DECK, SHORT_U, compose, run_deck, transfer_offset
from meas.model_match import INTEGRATOR_CONTROLS, ModelError, block_vin, run_deck_text
from meas.signoff_env import command_env

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "benches/integrator_fixture.spice"
CODES = (0, 16, 32, 48, 63)     # the codes compared; 32 is the reference (the model's code_ref)
REF = 32
BITS = ("t5", "t4", "t3", "t2", "t1", "t0")


def fixture_at(code):
    """The integrator fixture with the trim bits of `code` (each bit from its own source through
    1 kohm, as the fixture's code 32 is), its include made absolute."""
    if not 0 <= code < 64:
        raise ModelError(f"code {code} is not a code of a 6-bit DAC")
    text = FIXTURE.read_text().replace(".include ../spice/", f".include {ROOT}/spice/")
    kept = [ln for ln in text.splitlines()
            if not ln.startswith(("vt5 ", "vt40 ", "rt5 ", "rt4 ", "rt3 ", "rt2 ", "rt1 ", "rt0 "))]
    if len(kept) != len(text.splitlines()) - 8:
        raise ModelError("the integrator fixture's trim sources are not the eight lines expected")
    lines = []
    for k, bit in enumerate(BITS):
        level = "{vdd}" if code >> (5 - k) & 1 else "0"
        lines += [f"v{bit}b {bit}_s 0 {level}", f"r{bit}b {bit}_s {bit} 1k"]
    at = kept.index(next(ln for ln in kept if ln.startswith("xint ")))
    return "\n".join(kept[:at] + lines + kept[at:]) + "\n"


def level_errors(transfer_d0, os_mv):
    """Each code's level in a transfer against its DC level, both from code REF: (d0(code) -
    d0(REF)) / G against os(code) - os(REF), in LSB of the DC mean step. Returns {code: error}."""
    if REF not in transfer_d0:
        raise ModelError(f"no transfer run at the reference code {REF}")
    step = offset_dc.figures(os_mv)["step_mv"]
    out = {}
    for code, d0 in transfer_d0.items():
        tr_mv = 1e3 * (d0 - transfer_d0[REF]) / G
        dc_mv = os_mv[code] - os_mv[REF]
        out[code] = (tr_mv - dc_mv) / step
    return out


def main():
    folder, header, netlist, vdd = command_env("trim_levels")
    try:
        # the DC offsets of the die at every code, then a four-transfer run at each code compared
        os_mv = offset_dc.read_offsets(run_deck(folder, "offset_dc", compose(OFFSET_DECK, header, netlist)))
        d0, gap = {}, {}
        for code in CODES:
            name = f"transfer_{code:02d}"
            fixture = folder / f"fixture_{code:02d}.spice"
            fixture.write_text(fixture_at(code))
            (folder / f"{name}.txt").unlink(missing_ok=True)
            deck = run_deck_text(name, header, netlist, fixture, INTEGRATOR_CONTROLS, len(SHORT_U),
                                 block_vin(SHORT_U))
            run_deck(folder, name, deck)
            d0[code], vrst = transfer_offset(power.read_columns(folder / f"{name}.txt"), vdd)
            gap[code] = 1e3 * vrst - os_mv[code]
            print(f"trim_levels: code {code}: d0 {1e6 * d0[code]:.3f} uV a transfer", file=sys.stderr)
        errors = level_errors(d0, os_mv)
    except (ModelError, power.PowerError, ValueError, OSError) as error:
        sys.exit(f"meas.trim_levels: {error}")
    for code in CODES:
        print(f"level_tr_{code:02d}_mv = {1e3 * (d0[code] - d0[REF]) / G:.5g}")
        print(f"level_dc_{code:02d}_mv = {os_mv[code] - os_mv[REF]:.5g}")
        print(f"level_err_{code:02d}_lsb = {errors[code]:.4g}")
        # the transfer run's reset level against the DC deck's at the same code: the same die
        print(f"reset_gap_{code:02d}_mv = {gap[code]:.4g}")
    print(f"level_err_max_lsb = {max(abs(e) for e in errors.values()):.4g}")
    print(f"step_mv = {offset_dc.figures(os_mv)['step_mv']:.5g}")


if __name__ == "__main__":
    main()
