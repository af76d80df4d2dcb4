#!/usr/bin/env python3
"""SABRIT start-up test records"""

# The records come from start-up runs on the schematic:
#   signoff sim -j 1 signoff/sabrit.toml startup --samples 8
# gives slow_sample_7 (the widest output offset, 7.1 mV) and fast_sample_2
# (the widest header error, +13.1%). The dead mirror is the start-up bench of
# commit 2bd8ee5 at tt with tests/faults/open_bias_mirror.patch applied, since
# the probe step of the present bench refuses header gates on vdd. The output
# held at a rail is made here from the fast sample, with outp at 1.4 V and outn
# at 0.05 V after the ramp, because no sample of this circuit latches.
#
#   python3 tools/gen_startup_cases.py SLOW_SAMPLE_DIR FAST_SAMPLE_DIR DEAD_MIRROR_DIR

import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from sabrit_measure import read_wrdata  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
COLUMNS = ["time", "v(outp)", "v(outn)", "h1", "h2", "h3", "ha", "hc"]

# Keep every 10 ns up to 3 us, then every 500 ns
DENSE_UNTIL = 3e-6
DENSE_STEP = 10e-9
SPARSE_STEP = 500e-9


def thin(record):
    time = record["time"]
    keep = np.zeros(len(time), dtype=bool)
    for step, inside in ((DENSE_STEP, time <= DENSE_UNTIL), (SPARSE_STEP, time > DENSE_UNTIL)):
        slots = np.floor(time / step + 1e-6)
        first = np.concatenate(([True], slots[1:] != slots[:-1]))
        keep |= first & inside
    keep[-1] = True
    return {name: values[keep] for name, values in record.items()}


def write(name, record, columns=COLUMNS):
    path = os.path.join(CASES, name)
    with open(path, "w") as handle:
        handle.write(" ".join(f"{column:>14}" for column in columns) + "\n")
        for row in zip(*(record[column] for column in columns)):
            handle.write(" ".join(f"{value:14.7e}" for value in row) + "\n")
    print(f"wrote {path}")


def load(folder):
    return thin(read_wrdata(os.path.join(folder, "startup.dat"), COLUMNS))


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip() + "\nusage: gen_startup_cases.py SLOW_SAMPLE_DIR FAST_SAMPLE_DIR DEAD_MIRROR_DIR")
        return 1
    slow, fast, dead = (load(folder) for folder in argv)

    # Write the samples that start
    write("startup_sample_slow.dat", slow)
    write("startup_sample_fast.dat", fast)

    # Write the dead mirror
    write("startup_dead_mirror.dat", dead)

    # Hold the outputs at the rails after the ramp
    latched = {name: values.copy() for name, values in fast.items()}
    after = latched["time"] >= 1e-6
    latched["v(outp)"][after] = 1.4
    latched["v(outn)"][after] = 0.05
    write("startup_rail.dat", latched)

    # Drop the hc column
    write("startup_missing_column.dat", slow, [column for column in COLUMNS if column != "hc"])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
