"""SABRIT ALC DAC bench at the circuit's input common mode"""

import os
import re
import sys

from alc_post import report
from sabrit_bench import HERE, ROOT, fill, fixture, simulate
from sabrit_measure import MeasureError

# A full-scale sink-against-source error of 1 % plus 0.1 uA moves the inputs
# by 66 mV at gain code 7, so the DAC is held that far below the circuit's level.
COMMON_MODE_SHIFT = 0.066
REFERENCE_UA = 10.0


def read_level(path):
    """The input common mode that the first run echoed."""
    try:
        with open(path) as handle:
            found = re.search(r"input_cm_v\s*=\s*(\S+)", handle.read())
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not found:
        raise MeasureError(f"{path} holds no input_cm_v")
    return float(found.group(1))


def sweep_deck(hold):
    """The DAC-alone deck with its inputs held at a level and the sign-off views included."""
    with open(os.path.join(HERE, "alc_block.sp")) as handle:
        lines = handle.read().splitlines()
    held = [line for line in lines if line.startswith(".param hold=")]
    if len(held) != 1:
        raise MeasureError("alc_block.sp must hold one '.param hold=' line")
    text = "\n".join(f".param hold={hold:.6f}" if line in held else line for line in lines[1:])
    return (f"{lines[0]}\n.include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n{text}\n")


def main():
    folder = os.environ["SIGNOFF_DIR"]
    values = {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"],
              "FIXTURE": fixture()}

    # Input common mode of the whole circuit
    simulate(folder, "cm", fill("alc_cm.sp", values), "alc")
    level = read_level(os.path.join(folder, "input_cm.txt"))
    hold = level - COMMON_MODE_SHIFT
    print(f"input_cm_v = {level:.4f}")
    print(f"hold_v = {hold:.4f}")

    # Every code of the DAC alone
    simulate(folder, "sweep", sweep_deck(hold), "alc")
    report(os.path.join(folder, "alc_block.dat"), REFERENCE_UA, "alc")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError, ValueError) as error:
        print(f"alc: {error}", file=sys.stderr)
        sys.exit(1)
