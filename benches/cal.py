"""SABRIT power-up calibration bench"""

import math
import os
import sys

import numpy as np

from sabrit_bench import ROOT, fill, fixture, logic_image, powerup, simulate
from sabrit_measure import (MeasureError, bandwidth_and_peaking, first_rise, read_wrdata, transfer,
                            write_columns)

# Tone plan: whole periods of 50 kHz in a 20 us window, dense around 1 MHz
TONES = [50e3, 100e3, 200e3, 300e3, 400e3, 500e3, 550e3, 600e3, 650e3, 700e3, 750e3, 800e3,
         850e3, 900e3, 950e3, 1000e3, 1050e3, 1100e3, 1150e3, 1200e3, 1300e3, 1500e3, 2000e3]
TONE_AMPLITUDE = 40e-9
WINDOW = 20e-6

# Run timing
RESET_RELEASE = 2e-6
SETTLE_AFTER_DONE = 4e-6
STOP = 34e-6
TARGET_MHZ = 1.0

def schroeder_phases(count):
    """Tone phases that keep the crest factor of the multitone low."""
    return [-math.pi * k * (k - 1) / count for k in range(count)]


def tone_sources():
    lines = []
    for index, (frequency, phase) in enumerate(zip(TONES, schroeder_phases(len(TONES)))):
        degrees = math.degrees(phase) % 360
        lines.append(f"Itone{index} inn pd_a dc 0 sin(0 {TONE_AMPLITUDE:g} {frequency:g} 0 0 {degrees:.3f})")
    return "\n".join(lines)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    values = {
        "HEADER": os.environ["SIGNOFF_HEADER"],
        "NETLIST": os.environ["SIGNOFF_NETLIST"],
        "ROOT": ROOT,
        "VVP": logic_image(folder),
        "TONES": tone_sources(),
        "RELEASE": f"{RESET_RELEASE:g}",
        "STOP": f"{STOP:g}",
    }
    values["FIXTURE"] = fixture()
    values["POWERUP"] = powerup(values)

    # Before calibration: .ac at the reset code
    simulate(folder, "before", fill("cal_before.sp", values), "cal")
    sweep = read_wrdata(os.path.join(folder, "before.dat"), ["frequency", "zt_ohm"])
    bw_before, _ = bandwidth_and_peaking(sweep["frequency"], sweep["zt_ohm"])

    # Power-up, search and multitone
    simulate(folder, "tran", fill("cal_tran.sp", values), "cal")
    record = read_wrdata(os.path.join(folder, "tran.dat"),
                         ["time", "v(outp)", "v(outn)", "i(vsense)", "i(vdd)",
                          "v(cap2)", "v(cap1)", "v(cap0)", "v(cal_done)"])
    time = record["time"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    done = first_rise(time, record["v(cal_done)"], vdd / 2)
    start = done + SETTLE_AFTER_DONE
    if start + WINDOW > time[-1]:
        raise MeasureError(f"cal_done at {done * 1e6:.2f} us leaves no whole window before the end")

    response = transfer(time, record["v(outp)"] - record["v(outn)"], record["i(vsense)"],
                        TONES, start, WINDOW)
    bandwidth, peaking = bandwidth_and_peaking(TONES, np.abs(response))

    # Keep the tone response for the datasheet
    write_columns(os.path.join(folder, "after.dat"), {"frequency": TONES, "zt_ohm": np.abs(response)})

    inside = (time >= start) & (time <= start + WINDOW)
    supply = -np.mean(record["i(vdd)"][inside])
    bits = [record[f"v(cap{bit})"][inside][-1] > vdd / 2 for bit in (2, 1, 0)]
    code = 4 * bits[0] + 2 * bits[1] + bits[2]

    print(f"cal_done_us = {done * 1e6:.3f}")
    print(f"cap_code = {code}")
    print(f"bw_mhz = {bandwidth / 1e6:.4f}")
    print(f"peaking_db = {peaking:.3f}")
    print(f"bw_error_before_pct = {100 * (bw_before / 1e6 / TARGET_MHZ - 1):.2f}")
    print(f"zt_tran_db = {20 * math.log10(abs(response[0])):.3f}")
    print(f"idd_ma = {supply * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError, ValueError) as error:
        print(f"cal: {error}", file=sys.stderr)
        sys.exit(1)
