"""Offset figures of the comparator bench"""

import os

import numpy as np

from sabrit_measure import MeasureError, crossing_times, read_wrdata, run_post

# Sampling instants around each strobe (s)
INPUT_LEAD = 2e-9
DECISION_LEAD = 1e-9


def decisions(time, difference, clock, decision, vdd):
    """Input at each strobe and the decision that the logic reads at the end of it."""
    rises = crossing_times(time, clock, vdd / 2, rising=True)
    falls = crossing_times(time, clock, vdd / 2, rising=False)
    inputs = []
    taken = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) == 0:
            break
        inputs.append(float(np.interp(rise - INPUT_LEAD, time, difference)))
        taken.append(bool(np.interp(later[0] - DECISION_LEAD, time, decision) > vdd / 2))
    if len(inputs) < 4:
        raise MeasureError(f"only {len(inputs)} whole strobes in the record")
    return np.array(inputs), np.array(taken)


def trip_point(inputs, taken):
    """Input at which the decision changes along a monotonic sweep, from the two strobes around it.

    A rising input must turn the decision from 0 to 1 and a falling one from 1 to 0, exactly once.
    """
    inputs = np.asarray(inputs, dtype=float)
    taken = np.asarray(taken, dtype=bool)
    steps = np.diff(inputs)
    if len(inputs) < 2 or not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasureError("the input does not move one way along the sweep")
    rising = steps[0] > 0
    changes = np.nonzero(taken[1:] != taken[:-1])[0]
    if len(changes) == 0:
        raise MeasureError("the decision never changes, so the trip point lies outside the sweep")
    if len(changes) > 1:
        raise MeasureError(f"the decision changes {len(changes)} times along one sweep")
    index = changes[0]
    if taken[index + 1] != rising:
        raise MeasureError("the decision moves against the input")
    return float((inputs[index] + inputs[index + 1]) / 2)


def offset_and_hysteresis(inputs, taken):
    """Offset and hysteresis from one sweep up followed by one sweep down."""
    top = int(np.argmax(inputs))
    bottom = int(np.argmin(inputs[:top + 1]))
    if top - bottom < 2 or top > len(inputs) - 3:
        raise MeasureError("the record does not hold a sweep up and a sweep down")
    upward = trip_point(inputs[bottom:top + 1], taken[bottom:top + 1])
    downward = trip_point(inputs[top + 1:], taken[top + 1:])
    return (upward + downward) / 2, upward - downward, upward, downward


def main(folder):
    record = read_wrdata(os.path.join(folder, "comparator.dat"),
                         ["time", "v(vrep)", "v(vhalf)", "v(cmp_clock)", "v(cmp_logic)"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    inputs, taken = decisions(record["time"], record["v(vrep)"] - record["v(vhalf)"],
                              record["v(cmp_clock)"], record["v(cmp_logic)"], vdd)
    offset, hysteresis, upward, downward = offset_and_hysteresis(inputs, taken)
    print(f"strobes = {len(inputs)}")
    print(f"step_mv = {1e3 * np.median(np.abs(np.diff(inputs))):.4f}")
    print(f"trip_up_mv = {1e3 * upward:.4f}")
    print(f"trip_down_mv = {1e3 * downward:.4f}")
    print(f"hysteresis_mv = {1e3 * hysteresis:.4f}")
    print(f"offset_mv = {1e3 * offset:.4f}")
    return 0


if __name__ == "__main__":
    run_post(main, "comparator_post")
