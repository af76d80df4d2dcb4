"""Loop figures of the stability bench"""

import math
import os

import numpy as np

from sabrit_measure import MeasureError, read_wrdata, run_post

# Probes: voltage record, current record, and the sides that share the current injection
PROBES = {
    "dm": ("dm_voltage", "dm_current", 2),
    "ocm": ("ocm_voltage", "ocm_current", 1),
    "cm1": ("cm1_voltage", "cm1_current", 2),
}
MARGIN_LOOPS = ["dm", "ocm"]
PEAK_LOOP = "cm1"


def middlebrook(voltage_ratio, current_ratio):
    """Return ratio from the voltage-injection and current-injection ratios."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def complex_column(record, name):
    return record[f"{name}_re"] + 1j * record[f"{name}_im"]


def return_ratio(voltage_record, current_record, sides):
    """Loop gain at one probe from its two AC runs (Tian's double injection)."""
    frequency = voltage_record["frequency"]
    if len(frequency) != len(current_record["frequency"]) or np.any(
            np.abs(frequency - current_record["frequency"]) > 1e-9 * frequency):
        raise MeasureError("the two injections were run at different frequencies")
    injected = complex_column(voltage_record, "injected")
    if np.any(injected == 0):
        raise MeasureError("the voltage injection is zero at some frequency")
    voltage_ratio = -complex_column(voltage_record, "returned") / injected
    into = complex_column(current_record, "into_probe")
    current_ratio = -into / (sides + into)
    return frequency, middlebrook(voltage_ratio, current_ratio)


def loop_phase(loop):
    """Unwrapped phase in degrees, its first point placed within +-180."""
    phase = np.degrees(np.unwrap(np.angle(loop)))
    return phase - 360 * math.floor((phase[0] + 180) / 360)


def crossings(frequency, loop):
    """Unity-gain frequency and phase margin at every falling 0 dB crossing."""
    gain_db = 20 * np.log10(np.abs(loop))
    phase = loop_phase(loop)
    result = []
    for k in range(1, len(frequency)):
        if gain_db[k - 1] >= 0 > gain_db[k]:
            fraction = gain_db[k - 1] / (gain_db[k - 1] - gain_db[k])
            log_f = math.log10(frequency[k - 1]) + fraction * (
                math.log10(frequency[k]) - math.log10(frequency[k - 1]))
            margin = 180 + phase[k - 1] + fraction * (phase[k] - phase[k - 1])
            result.append((10 ** log_f, margin))
    return result


def worst_crossing(points):
    """Crossing with the least phase margin; None if the loop never crosses 0 dB."""
    if not points:
        return None
    return min(points, key=lambda point: point[1])


def worst_margin(found):
    """Worst margin over loops that each must cross 0 dB; None if one never does."""
    margins = []
    for name, points in found.items():
        if not points:
            return None
        margins.extend(margin for _, margin in points)
    return min(margins)


def read_loop(folder, name):
    """Frequency and loop gain of one probe from its two records in a run folder."""
    voltage, current, sides = PROBES[name]
    voltage_record = read_wrdata(os.path.join(folder, f"{voltage}.dat"),
                                 ["frequency", "returned_re", "returned_im",
                                  "injected_re", "injected_im"])
    current_record = read_wrdata(os.path.join(folder, f"{current}.dat"),
                                 ["frequency", "into_probe_re", "into_probe_im"])
    return return_ratio(voltage_record, current_record, sides)


def main(folder):
    loops = {name: read_loop(folder, name) for name in PROBES}

    found = {name: crossings(*loops[name]) for name in MARGIN_LOOPS}
    for name, points in found.items():
        print(f"{name}_crossings = {len(points)}")
        if points:
            ugf, margin = worst_crossing(points)
            print(f"{name}_ugf_mhz = {ugf / 1e6:.2f}")
            print(f"{name}_margin_deg = {margin:.2f}")

    frequency, loop = loops[PEAK_LOOP]
    print(f"cm_peak_db = {20 * math.log10(np.max(np.abs(loop))):.3f}")
    margin = worst_margin(found)
    if margin is not None:
        print(f"pm_deg = {margin:.2f}")
    return 0


if __name__ == "__main__":
    run_post(main, "stability_post")
