"""noise: input-referred noise of one integrator sample, an estimate."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
CS = 1e-12
F_LOW = 10e3    # below about 1/(the 20 us period) the reset and the duty cycle remove the noise
F_HIGH = 1e9    # far past the loop's bandwidth

DECK = """* noise: ota_cfc in the charge-transfer loop, bias on, trim code 32
.include "{header}"
.include "{netlist}"
vsup vdd 0 {vdd}
vcm  vcm 0 0.8
vref vref 0 {vdd}
iref vref iref 1u
vhi  hi 0 {vdd}
xbias iref hi 0 hi 0 vbn vbp vcn vcp vdd 0 ddsb_bias
xdac fold_a fold_b vbp hi hi 0 0 0 0 0 0 hi hi hi hi hi vdd 0 trim_dac
xota vcm sum vout fold_a fold_b vbn vbp vcn vcp vdd 0 ota_cfc
* p2: Cs's left plate on vcm (the noise input), its right plate (csr) on the summing node; Cs and Ci
* are the int_caps leaf
vsig csl vcm dc 0 ac 1
xcaps csl sum sum vout 0 int_caps
* DC path for the operating point only: noiseless, far below the band
rdc  sum vout 1e12 noisy=0
* next stage, 2 pF
xcl1 vout 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcl2 vout 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.control
noise v(sum) vsig dec 20 {f_low} {f_high}
setplot noise2
print onoise_total
.endc
.end
"""


def read_value(text, name):
    """The number printed as 'name = number' in an ngspice log; a missing or garbled one raises."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if not found:
        raise ValueError(f"no '{name} = ...' line in the ngspice log")
    try:
        value = float(found[-1])
    except ValueError:
        raise ValueError(f"'{name} = {found[-1]}' is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"'{name} = {found[-1]}' is not a noise voltage")
    return value


def estimate_uv(amp_sum_v, temp_c, cs=CS):
    """Input-referred rms noise of one sample, in uV, from the summing node's integrated noise (V rms)."""
    if amp_sum_v < 0 or cs <= 0 or temp_c < -273.15:
        raise ValueError("noise, capacitance and temperature must be physical")
    kelvin = temp_c + 273.15
    ktc = 2 * BOLTZMANN * kelvin / cs
    return 1e6 * math.sqrt(ktc + amp_sum_v ** 2)


def main():
    # write the .noise deck around the corner's header and netlist, and run it
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = folder / "noise.sp"
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                vdd=os.environ["SIGNOFF_VDD"], f_low=F_LOW, f_high=F_HIGH))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    (folder / "noise.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|error:)", done.stdout + done.stderr):
        sys.exit(f"ngspice failed on {deck}; see noise.log")
    # add the summing node's noise to the switches' kT/C
    amp_sum = read_value(done.stdout, "onoise_total")
    temp = float(os.environ["SIGNOFF_TEMP"])
    print(f"amp_uv = {1e6 * amp_sum:.4g}")
    print(f"ktc_uv = {estimate_uv(0.0, temp):.4g}")
    print(f"noise_uv = {estimate_uv(amp_sum, temp):.4g}")


if __name__ == "__main__":
    main()
