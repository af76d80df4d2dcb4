"""SABRIT input noise bench with the ALC DAC at full scale"""

import math
import os
import re
import sys

from sabrit_bench import balance_lines, fill, fixture, parameter, simulate
from sabrit_measure import MeasureError

ELECTRON = 1.602176634e-19
FULL_SCALE = 255
GAIN_CODE = 4
NAMES = ["full_residual_v", "full_ambient_a", "full_inoise", "zero_inoise"]


def read_values(path, names):
    """Values echoed as 'name = number', one each; a missing or garbled one is an error."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"{path}: {len(found)} values of {name}")
        try:
            values[name] = float(found[0])
        except ValueError as error:
            raise MeasureError(f"{path}: {name} is '{found[0]}'") from error
    return values


def dac_noise_share(full, zero, current):
    """The DAC's noise power over the shot noise 2qI of the current that it cancels, in %."""
    if current <= 0:
        raise MeasureError("the DAC cancels no current")
    added = full ** 2 - zero ** 2
    return 100 * added / (2 * ELECTRON * current), math.sqrt(max(added, 0.0))


def main():
    folder = os.environ["SIGNOFF_DIR"]

    # Full scale unless a run names another code, as the datasheet's runs do
    code = parameter("alc_code") if "SIGNOFF_ALC_CODE" in os.environ else FULL_SCALE
    if not 0 < code <= FULL_SCALE:
        raise MeasureError(f"ALC code {code} cancels no current or lies outside the DAC")
    values = {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"],
              "FIXTURE": fixture(), "BALANCE": balance_lines(code, GAIN_CODE), "CODE": str(code)}
    simulate(folder, "noise_alc", fill("noise_alc.sp", values), "noise_alc")
    found = read_values(os.path.join(folder, "noise_alc.txt"), NAMES)

    share, added = dac_noise_share(found["full_inoise"], found["zero_inoise"], found["full_ambient_a"])
    print(f"dac_current_ua = {found['full_ambient_a'] * 1e6:.3f}")
    print(f"residual_mv = {found['full_residual_v'] * 1e3:.3f}")
    print(f"inoise_full_pa = {found['full_inoise'] * 1e12:.4f}")
    print(f"inoise_code0_pa = {found['zero_inoise'] * 1e12:.4f}")
    print(f"dac_noise_pa = {added * 1e12:.4f}")
    print(f"shot_noise_pa = {math.sqrt(2 * ELECTRON * found['full_ambient_a']) * 1e12:.4f}")
    print(f"dac_noise_share_pct = {share:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError, ValueError) as error:
        print(f"noise_alc: {error}", file=sys.stderr)
        sys.exit(1)
