"""SABRIT residual and IMD3 with ambient light cancelled near 200 uA"""

import os
import re
import sys

import imd3_post
from noise_alc import read_values
from sabrit_bench import ROOT, balance_lines, fill, fixture, simulate
from sabrit_measure import MeasureError

GAIN_CODE = 4
CENTRE = 200

# Steps with a carry into bit 3 or above within 190 to 210, where a binary
# DAC's steps differ most; the alc bench measures every step of the DAC alone.
STEPS = [(191, 192), (199, 200), (207, 208)]


def point_lines(balanced_code, codes):
    """Control lines for one operating point a code, each with the ambient that its nominal step predicts."""
    lines = []
    for code in codes:
        lines += [
            f"let ambient_point = $balanced * {code} / {balanced_code}",
            'set ambient_point = "$&ambient_point"',
            "alterparam ambient = $ambient_point",
            f"alterparam alc_code = {code}",
            "reset",
            "op",
            "let output = v(outp) - v(outn)",
            f'echo "ambient_{code} = $ambient_point" >> ambient_steps.txt',
            f'echo "output_{code} = $&output" >> ambient_steps.txt',
        ]
    return "\n".join(lines)


def dac_currents(found, codes):
    """The DAC's current at each code from the ambient and the residual output."""
    slope = found["slope_ohm"]
    if slope == 0:
        raise MeasureError("the output does not move with the ambient")
    return {code: found[f"ambient_{code}"] - found[f"output_{code}"] / slope for code in codes}


def largest_step(currents, steps):
    """The largest of the given steps, as (lower code, upper code, step in A)."""
    sizes = [(currents[high] - currents[low], low, high) for low, high in steps]
    size, low, high = max(sizes)
    if size <= 0:
        raise MeasureError(f"the step from {low} to {high} does not rise")
    return low, high, size


def imd3_deck(code, ambient):
    """The IMD3 deck with the ambient and the code, its residual read first."""
    with open(os.path.join(ROOT, "benches", "imd3.sp")) as handle:
        text = handle.read()
    parameter_line = ".param alc_code=0 ambient=0"
    if text.count(parameter_line) != 1 or text.count("\n.control\n") != 1:
        raise MeasureError("imd3.sp no longer has the lines this bench rewrites")
    text = text.replace(parameter_line, f".param alc_code={code} ambient={ambient:.9e}")
    text = text.replace("\n.control\n", """
.control
set num_threads=1
op
let residual = v(outp) - v(outn)
echo "residual_v = $&residual" > residual.txt
""")
    title, rest = text.split("\n", 1)
    include = ".include $ROOT/benches/sabrit_fixture.inc"
    if rest.count(include) != 1:
        raise MeasureError("imd3.sp no longer includes the fixture as this bench expects")
    return (f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
            + rest.replace(include, fixture()))


def main():
    folder = os.environ["SIGNOFF_DIR"]
    codes = sorted({code for step in STEPS for code in step})

    # DAC currents near 200 uA in the whole circuit
    values = {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"],
              "FIXTURE": fixture(), "BALANCE": balance_lines(CENTRE, GAIN_CODE),
              "POINTS": point_lines(CENTRE, codes)}
    simulate(folder, "steps", fill("ambient_steps.sp", values), "ambient")
    names = ["slope_ohm", "balanced_a"] + [f"{kind}_{code}" for code in codes for kind in ("ambient", "output")]
    found = read_values(os.path.join(folder, "ambient_steps.txt"), names)
    currents = dac_currents(found, codes)
    for low, high in STEPS:
        print(f"step_{low}_{high}_ua = {(currents[high] - currents[low]) * 1e6:.4f}")
    low, high, size = largest_step(currents, STEPS)

    # Ambient in the middle of the largest step, at the lower code
    ambient = (currents[low] + currents[high]) / 2
    print(f"ambient_ua = {ambient * 1e6:.3f}")
    print(f"alc_code = {low}")
    simulate(folder, "imd3", imd3_deck(low, ambient), "ambient")
    residual = read_values(os.path.join(folder, "residual.txt"), ["residual_v"])["residual_v"]
    print(f"residual_mv = {residual * 1e3:.3f}")
    print(f"residual_ua = {abs(residual / found['slope_ohm']) * 1e6:.4f}")
    print(f"largest_step_ua = {size * 1e6:.4f}")
    return imd3_post.main(folder)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError, ValueError) as error:
        print(f"ambient: {error}", file=sys.stderr)
        sys.exit(1)
