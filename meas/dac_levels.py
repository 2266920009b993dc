"""dac_levels: the trim DAC's linearity from its 64 output currents (benches/dac_levels.sp)."""

import os
import sys
from pathlib import Path

from meas.offset_dc import CODES, linearity, read_levels


def figures(levels_na):
    """The figures of the 64 differential output currents I(fold_a) - I(fold_b) (nA, code order).

    The current must rise with the code (code 63 steers every unit to fold_a): a falling or flat one
    means crossed steering and raises. DNL and INL are in LSB of the sample's own mean step."""
    lin = linearity(levels_na)
    if lin["step"] < 0:
        raise ValueError(f"I(fold_a) - I(fold_b) falls with the code ({lin['step']:.4g} nA a step): "
                         "the steering is crossed")
    return {
        "dnl_max_lsb": lin["dnl_max_lsb"],
        "dnl_code": lin["dnl_code"],
        "inl_max_lsb": lin["inl_max_lsb"],
        "step_na": lin["step"],
        "fs_na": levels_na[CODES - 1] - levels_na[0],
    }


def main():
    # read the deck's log and print the DAC's figures
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    try:
        values = figures(read_levels(log.read_text(), "i", "na"))
    except (OSError, ValueError) as err:
        sys.exit(f"dac_levels: {log}: {err}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
