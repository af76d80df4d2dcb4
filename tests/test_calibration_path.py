"""Tests of the comparator and decision measurements"""

import os
import shutil
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

from sabrit_measure import MeasureError, crossing_times  # noqa: E402
import comparator_post  # noqa: E402
import decision_post  # noqa: E402

CASES = os.path.join(HERE, "cases")
VDD = 1.8


def strobe_record(inputs, taken, decision_delay=3e-9, period=400e-9, width=100e-9):
    """Clock, input difference and decision of a comparator strobed once per period."""
    step = 0.5e-9
    time = np.arange(0, period * (len(inputs) + 1), step)
    clock = np.zeros_like(time)
    difference = np.zeros_like(time)
    decision = np.zeros_like(time)
    for index, (level, bit) in enumerate(zip(inputs, taken)):
        start = period * (index + 0.5)
        clock[(time >= start) & (time < start + width)] = VDD
        difference[time >= start - period / 2] = level
        decision[time >= start + decision_delay] = VDD * bit
    return time, difference, clock, decision


# Crossings

def test_crossing_times_of_a_sine():
    time = np.linspace(0.1e-6, 3e-6, 29001)
    value = 0.9 + 0.9 * np.sin(2 * np.pi * 1e6 * time)
    rising = crossing_times(time, value, 0.9, rising=True)
    falling = crossing_times(time, value, 0.9, rising=False)
    assert rising == pytest.approx([1e-6, 2e-6], abs=1e-10)
    assert falling == pytest.approx([0.5e-6, 1.5e-6, 2.5e-6], abs=1e-10)


def test_crossing_times_length_mismatch_fails():
    with pytest.raises(MeasureError):
        crossing_times(np.arange(4.0), np.zeros(3), 0.9, rising=True)


# Trip point

def test_trip_point_of_a_rising_sweep():
    inputs = np.arange(-5e-3, 5e-3, 0.4e-3)
    taken = inputs > 1.3e-3
    assert comparator_post.trip_point(inputs, taken) == pytest.approx(1.2e-3, abs=1e-9)


def test_trip_point_of_a_falling_sweep():
    inputs = np.arange(5e-3, -5e-3, -0.4e-3)
    taken = inputs > -2.1e-3
    assert comparator_post.trip_point(inputs, taken) == pytest.approx(-2.0e-3, abs=1e-9)


def test_trip_point_with_the_decision_inverted_fails():
    inputs = np.arange(-5e-3, 5e-3, 0.4e-3)
    with pytest.raises(MeasureError):
        comparator_post.trip_point(inputs, inputs < 1.3e-3)


def test_trip_point_outside_the_sweep_fails():
    inputs = np.arange(-5e-3, 5e-3, 0.4e-3)
    with pytest.raises(MeasureError):
        comparator_post.trip_point(inputs, np.zeros(len(inputs), dtype=bool))


def test_trip_point_with_two_changes_fails():
    inputs = np.arange(-5e-3, 5e-3, 0.4e-3)
    taken = (inputs > 1.3e-3) | (np.abs(inputs + 3e-3) < 0.3e-3)
    with pytest.raises(MeasureError):
        comparator_post.trip_point(inputs, taken)


@pytest.mark.parametrize("upward, downward", [(2.1e-3, 1.1e-3), (1.1e-3, 2.1e-3)])
def test_offset_and_hysteresis_of_two_sweeps(upward, downward):
    rise = np.arange(-6e-3, 6e-3, 0.25e-3)
    fall = rise[::-1][1:]
    inputs = np.concatenate([rise, fall])
    taken = np.concatenate([rise > upward, fall > downward])
    offset, hysteresis, found_up, found_down = comparator_post.offset_and_hysteresis(inputs, taken)
    assert found_up == pytest.approx(upward + 0.025e-3, abs=1e-9)
    assert found_down == pytest.approx(downward + 0.025e-3, abs=1e-9)
    assert offset == pytest.approx((upward + downward) / 2 + 0.025e-3, abs=1e-9)
    assert hysteresis == pytest.approx(upward - downward, abs=1e-9)


def test_offset_skips_the_settling_strobes():
    rise = np.arange(-6e-3, 6e-3, 0.25e-3)
    inputs = np.concatenate([[-5e-3, -7e-3], rise, rise[::-1][1:]])
    taken = inputs > 0.3e-3
    offset, _, _, _ = comparator_post.offset_and_hysteresis(inputs, taken)
    assert offset == pytest.approx(0.375e-3, abs=1e-9)


def test_offset_needs_a_sweep_down():
    inputs = np.arange(-6e-3, 6e-3, 0.25e-3)
    with pytest.raises(MeasureError):
        comparator_post.offset_and_hysteresis(inputs, inputs > 0)


def test_decisions_read_input_before_and_decision_after():
    levels = [-2e-3, -1e-3, 1e-3, 2e-3, 3e-3]
    time, difference, clock, decision = strobe_record(levels, [0, 0, 1, 1, 1])
    inputs, taken = comparator_post.decisions(time, difference, clock, decision, VDD)
    assert inputs == pytest.approx(levels)
    assert list(taken) == [False, False, True, True, True]


def test_late_decisions_are_read_one_strobe_later():
    levels = [-2e-3, -1e-3, 1e-3, 2e-3, 3e-3]
    time, difference, clock, decision = strobe_record(levels, [0, 0, 1, 1, 1],
                                                      decision_delay=150e-9)
    _, taken = comparator_post.decisions(time, difference, clock, decision, VDD)
    assert list(taken) == [False, False, False, True, True]


# Decision time

@pytest.mark.parametrize("high, low", [(3e-9, 5e-9), (5e-9, 3e-9)])
def test_decision_times_of_both_signs(high, low):
    time = np.arange(0, 4e-6, 0.05e-9)
    clock = np.zeros_like(time)
    decision = np.zeros_like(time)
    for start in (1.1e-6, 2.3e-6, 3.5e-6):
        clock[(time >= start) & (time < start + 100e-9)] = VDD
    decision[(time >= 2.3e-6 + high) & (time < 3.5e-6 + low)] = VDD
    delays = decision_post.decision_times(time, clock, decision, VDD)
    assert delays["high"] == pytest.approx(high, abs=0.05e-9)
    assert delays["low"] == pytest.approx(low, abs=0.05e-9)
    assert max(delays.values()) == pytest.approx(5e-9, abs=0.05e-9)


def test_decision_after_the_strobe_fails():
    time = np.arange(0, 4e-6, 0.05e-9)
    clock = np.zeros_like(time)
    decision = np.zeros_like(time)
    for start in (1.1e-6, 2.3e-6, 3.5e-6):
        clock[(time >= start) & (time < start + 100e-9)] = VDD
    decision[(time >= 2.3e-6 + 120e-9) & (time < 3.5e-6 + 3e-9)] = VDD
    with pytest.raises(MeasureError):
        decision_post.decision_times(time, clock, decision, VDD)


def test_decision_with_a_missing_strobe_fails():
    time = np.arange(0, 4e-6, 0.05e-9)
    clock = np.zeros_like(time)
    clock[(time >= 1.1e-6) & (time < 1.2e-6)] = VDD
    with pytest.raises(MeasureError):
        decision_post.decision_times(time, clock, np.zeros_like(time), VDD)


# Records

@pytest.mark.parametrize("module, record", [(comparator_post, "comparator.dat"),
                                            (decision_post, "decision.dat")])
@pytest.mark.parametrize("case", ["garbled_value.dat", "short_row.dat", "empty.dat", None])
def test_bad_records_fail(tmp_path, monkeypatch, module, record, case):
    if case:
        shutil.copy(os.path.join(CASES, case), tmp_path / record)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(MeasureError):
        module.main(str(tmp_path))
