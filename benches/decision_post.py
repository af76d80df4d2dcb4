"""Decision time of the decision bench"""

import os

import numpy as np

from sabrit_measure import MeasureError, crossing_times, read_wrdata, run_post

# The second strobe must turn the decision high and the third turn it low
STROBES = 3


def decision_times(time, clock, decision, vdd):
    """Delay from each strobe's clock edge to the decision edge that it must cause.

    The first strobe only sets the latch low. A decision that has not changed by the end
    of its strobe fails the record, because the logic reads it at that edge.
    """
    rises = crossing_times(time, clock, vdd / 2, rising=True)
    falls = crossing_times(time, clock, vdd / 2, rising=False)
    if len(rises) != STROBES or len(falls) != STROBES:
        raise MeasureError(f"{len(rises)} strobes in the record, {STROBES} expected")
    delays = {}
    for name, index, rising in (("high", 1, True), ("low", 2, False)):
        edges = crossing_times(time, decision, vdd / 2, rising=rising)
        inside = edges[(edges > rises[index]) & (edges < falls[index])]
        if len(inside) != 1:
            raise MeasureError(f"strobe {index + 1} gives {len(inside)} decision edges, one expected")
        delays[name] = float(inside[0] - rises[index])
    return delays


def main(folder):
    record = read_wrdata(os.path.join(folder, "decision.dat"),
                         ["time", "v(cmp_clock)", "v(cmp_logic)"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    delays = decision_times(record["time"], record["v(cmp_clock)"], record["v(cmp_logic)"], vdd)
    for name, delay in delays.items():
        print(f"decision_{name}_ns = {delay * 1e9:.3f}")
    print(f"decision_ns = {max(delays.values()) * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    run_post(main, "decision_post")
