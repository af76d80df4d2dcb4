"""SABRIT ALC settling from a code load, with the logic through d_cosim"""

import os
import sys

import numpy as np

from ambient import dac_currents, point_lines
from noise_alc import read_values
from sabrit_bench import balance_lines, fill, fixture, logic_image, powerup, simulate
from sabrit_measure import MeasureError, read_wrdata

GAIN_CODE = 4
PERIOD = 100e-9
FIRST_EDGE = 1.2e-6

# Reset released on a rising edge after four clock edges in reset, as in the cal bench
RELEASE = 1.6e-6

# Loads: (rising edge that takes the code, code, measured)
# 127 is loaded during the search, which it does not disturb, so that 128 and
# 127 start settled after cal_done (39 cycles after the release). Code 0 is
# loaded as the ambient rises to 200 uA, and 200 follows once the output has
# saturated.
LOADS = [(2.5e-6, 127, False), (5.7e-6, 128, True), (11.1e-6, 127, True), (16.5e-6, 0, False),
         (17.5e-6, 200, True)]

# Ambient: the middle of the step from 127 to 128, then 200 uA
AMBIENT_STEP = (16.5e-6, 16.8e-6)
STOP = 23.0e-6


def code_sources(vdd):
    """PWL sources of the eight code bits and alc_load, each set half a cycle before its edge."""
    bits = {bit: [(0.0, 0.0)] for bit in range(8)}
    load = [(0.0, 0.0)]
    for edge, code, _ in LOADS:
        start = edge - PERIOD / 2
        for bit in range(8):
            level = vdd * ((code >> bit) & 1)
            bits[bit] += [(start - 1e-9, bits[bit][-1][1]), (start, level)]
        load += [(start - 1e-9, 0.0), (start, vdd), (start + PERIOD - 1e-9, vdd), (start + PERIOD, 0.0)]
    lines = []
    for bit in range(8):
        points = " ".join(f"{time:.9e} {level:.4f}" for time, level in bits[bit])
        lines.append(f"Valc_in{bit} alc_in{bit} 0 pwl({points})")
    lines.append("Valc_load alc_load 0 pwl(" + " ".join(f"{time:.9e} {level:.4f}" for time, level in load) + ")")
    return "\n".join(lines)


def settle_time(time, output, final, tolerance, start, stop):
    """Time from start after which the output stays within tolerance of its final value until stop."""
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"no samples between {start:.3e} and {stop:.3e} s")
    away = np.abs(output[inside] - final) > tolerance
    if away[-1]:
        raise MeasureError(f"the output is still {output[inside][-1] - final:+.4f} V from its final "
                           f"value at {stop * 1e6:.2f} us")
    if not np.any(away):
        return 0.0
    return float(time[inside][np.nonzero(away)[0][-1] + 1] - start)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vvp = logic_image(folder)

    # DAC currents at the loaded codes, from the whole circuit at DC
    codes = [127, 128, 200]
    values = {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"],
              "FIXTURE": fixture(), "BALANCE": balance_lines(200, GAIN_CODE),
              "POINTS": point_lines(200, codes)}
    simulate(folder, "steps", fill("ambient_steps.sp", values), "settle")
    names = ["slope_ohm"] + [f"{kind}_{code}" for code in codes for kind in ("ambient", "output")]
    found = read_values(os.path.join(folder, "ambient_steps.txt"), names)
    currents = dac_currents(found, codes)
    slope = found["slope_ohm"]
    middle = (currents[127] + currents[128]) / 2
    ambient = {200: currents[200], 127: middle, 128: middle}
    print(f"ambient_200_ua = {currents[200] * 1e6:.3f}")
    print(f"ambient_middle_ua = {middle * 1e6:.3f}")

    # Loads in one transient
    points = [(0.0, middle), (AMBIENT_STEP[0], middle), (AMBIENT_STEP[1], currents[200])]
    ramp = " ".join(f"{time:.9e} {current:.9e}" for time, current in points)
    deck_values = {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"],
                   "VVP": vvp, "RELEASE": f"{RELEASE:g}"}
    deck_values.update({"POWERUP": powerup(deck_values), "AMBIENT": ramp, "CODES": code_sources(vdd),
                        "STOP": f"{STOP:g}"})
    simulate(folder, "settle", fill("settle_tran.sp", deck_values), "settle")
    record = read_wrdata(os.path.join(folder, "settle.dat"),
                         ["time", "v(outp)", "v(outn)", "v(cal_done)", "v(alc_load)", "v(alc_bypass)"])
    time = record["time"]
    output = record["v(outp)"] - record["v(outn)"]
    done = time[np.nonzero(record["v(cal_done)"] > vdd / 2)[0]]
    first_measured = min(edge for edge, _, measured in LOADS if measured)
    if len(done) == 0 or done[0] > first_measured - PERIOD:
        raise MeasureError("cal_done does not rise before the first measured load")

    # Settling of each measured load, to 1 LSB of the input current
    tolerance = abs(slope) * 1e-6
    worst = 0.0
    previous = 0
    for index, (edge, code, measured) in enumerate(LOADS):
        start = edge - PERIOD / 2
        stop = LOADS[index + 1][0] - PERIOD if index + 1 < len(LOADS) else time[-1]
        if start < AMBIENT_STEP[0] < stop:
            stop = AMBIENT_STEP[0]
        if measured:
            final = slope * (ambient[code] - currents[code])
            taken = settle_time(time, output, final, tolerance, start, stop)
            print(f"settle_{previous}_{code}_us = {taken * 1e6:.3f}")
            worst = max(worst, taken)
        previous = code
    print(f"lsb_mv = {tolerance * 1e3:.3f}")
    print(f"settle_us = {worst * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError, ValueError) as error:
        print(f"settle: {error}", file=sys.stderr)
        sys.exit(1)
