"""The run folder and netlists that signoff gives a command bench."""
import os
import sys
from pathlib import Path


def command_env(bench):
    """(run folder, header file, netlist file, vdd) from signoff's environment; exits if one is
    missing or vdd is not a number."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, ValueError) as error:
        sys.exit(f"meas.{bench} runs as signoff's command bench: {error} is missing or not a number")
