"""Offset figures of the comparator block bench"""

import os

import numpy as np

from comparator_post import decisions, offset_and_hysteresis
from sabrit_measure import read_wrdata, run_post

COLUMNS = ["time", "v(vrep)", "v(vhalf)", "v(cmp_clock)", "v(cmp_out)"]


def main(folder):
    record = read_wrdata(os.path.join(folder, "comparator_block.dat"), COLUMNS)
    vdd = float(os.environ["SIGNOFF_VDD"])
    print("comparator_block_post: reading the decision at the end of each strobe")
    inputs, taken = decisions(record["time"], record["v(vrep)"] - record["v(vhalf)"],
                              record["v(cmp_clock)"], record["v(cmp_out)"], vdd)
    offset, hysteresis, upward, downward = offset_and_hysteresis(inputs, taken)
    print(f"strobes = {len(inputs)}")
    print(f"step_mv = {1e3 * np.median(np.abs(np.diff(inputs))):.4f}")
    print(f"trip_up_mv = {1e3 * upward:.4f}")
    print(f"trip_down_mv = {1e3 * downward:.4f}")
    print(f"hysteresis_mv = {1e3 * hysteresis:.4f}")
    print(f"offset_mv = {1e3 * offset:.4f}")
    return 0


if __name__ == "__main__":
    run_post(main, "comparator_block_post")
