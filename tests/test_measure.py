"""Tests of the SABRIT measurements"""

import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

from sabrit_measure import (MeasureError, bandwidth_and_peaking, imd3_dbc, read_wrdata,  # noqa: E402
                            first_rise, settle_time, tone_phasors, transfer, write_columns)
from zt_post import gain_steps  # noqa: E402
from noise_post import worst_noise  # noqa: E402
from stability_post import (crossings, loop_phase, middlebrook, read_loop,  # noqa: E402
                            return_ratio, worst_crossing, worst_margin)
import cal  # noqa: E402

CASES = os.path.join(HERE, "cases")


def second_order(frequencies, f0, q):
    x = np.asarray(frequencies) / f0
    return 1.0 / np.sqrt((1 - x**2) ** 2 + (x / q) ** 2)


def corner_ratio(q):
    """-3 dB frequency over f0 of a second-order low-pass, solved in closed form."""
    b = 1 / q**2 - 2
    return math.sqrt((-b + math.sqrt(b * b + 4)) / 2)


# Bandwidth and peaking

def test_peaking_of_q_0p9_is_0p69_db():
    frequencies = np.geomspace(1e3, 1e7, 4001)
    _, peaking = bandwidth_and_peaking(frequencies, second_order(frequencies, 1e6, 0.9))
    assert peaking == pytest.approx(0.688, abs=0.005)


def test_peaking_of_q_0p6_is_zero():
    frequencies = np.geomspace(1e3, 1e7, 4001)
    _, peaking = bandwidth_and_peaking(frequencies, second_order(frequencies, 1e6, 0.6))
    assert peaking == 0.0


def test_peaking_never_negative_at_butterworth():
    frequencies = np.array(cal.TONES)
    _, peaking = bandwidth_and_peaking(frequencies, second_order(frequencies, 1.0e6, 0.7045))
    assert peaking >= 0.0


@pytest.mark.parametrize("q", [0.6, 0.7071, 0.9])
def test_bandwidth_of_known_response(q):
    frequencies = np.geomspace(1e3, 1e7, 4001)
    bandwidth, _ = bandwidth_and_peaking(frequencies, second_order(frequencies, 1.3e6, q))
    assert bandwidth == pytest.approx(1.3e6 * corner_ratio(q), rel=1e-4)


@pytest.mark.parametrize("f0", [0.85e6, 1.0e6, 1.15e6])
def test_cal_tone_grid_resolves_bandwidth(f0):
    frequencies = np.array(cal.TONES)
    bandwidth, peaking = bandwidth_and_peaking(frequencies, second_order(frequencies, f0, 0.7071))
    assert bandwidth == pytest.approx(f0, rel=0.005)
    assert peaking < 0.01


def test_cal_tone_grid_resolves_peaking():
    frequencies = np.array(cal.TONES)
    _, peaking = bandwidth_and_peaking(frequencies, second_order(frequencies, 1.0e6, 0.9))
    assert peaking == pytest.approx(0.688, abs=0.03)


def test_bandwidth_ignores_tone_order():
    frequencies = np.geomspace(1e4, 1e7, 301)
    magnitudes = second_order(frequencies, 1e6, 0.7071)
    shuffle = np.random.default_rng(7).permutation(len(frequencies))
    forward = bandwidth_and_peaking(frequencies, magnitudes)
    shuffled = bandwidth_and_peaking(frequencies[shuffle], magnitudes[shuffle])
    assert forward == pytest.approx(shuffled)


def test_bandwidth_scales_with_gain_free():
    frequencies = np.geomspace(1e4, 1e7, 301)
    magnitudes = second_order(frequencies, 1e6, 0.7071)
    assert bandwidth_and_peaking(frequencies, 2e4 * magnitudes)[0] == pytest.approx(
        bandwidth_and_peaking(frequencies, magnitudes)[0])


def test_bandwidth_needs_a_crossing():
    frequencies = np.geomspace(1e4, 1e5, 30)
    with pytest.raises(MeasureError):
        bandwidth_and_peaking(frequencies, second_order(frequencies, 1e6, 0.7071))


@pytest.mark.parametrize("bad", [[1.0, 0.0, 0.5], [1.0, float("nan"), 0.2], [1.0, 0.5]])
def test_bandwidth_refuses_bad_magnitudes(bad):
    with pytest.raises(MeasureError):
        bandwidth_and_peaking(np.arange(1, len(bad) + 1) * 1e5, bad)


# Tones

def test_tone_phasor_amplitude_and_phase():
    time = np.linspace(0, 40e-6, 40001)
    value = 0.3 * np.cos(2 * math.pi * 150e3 * time - 0.5) + 0.1 * np.sin(2 * math.pi * 50e3 * time)
    phasors = tone_phasors(time, value, [50e3, 150e3], 10e-6, 20e-6)
    assert abs(phasors[0]) == pytest.approx(0.1, rel=1e-3)
    assert abs(phasors[1]) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(phasors[1] * np.exp(1j * 2 * math.pi * 150e3 * 10e-6)) == pytest.approx(-0.5, abs=1e-3)


def test_tone_needs_whole_periods():
    time = np.linspace(0, 40e-6, 4001)
    with pytest.raises(MeasureError):
        tone_phasors(time, np.sin(time), [70e3], 0, 20e-6)


def test_tone_window_inside_record():
    time = np.linspace(0, 20e-6, 2001)
    with pytest.raises(MeasureError):
        tone_phasors(time, np.sin(time), [50e3], 5e-6, 20e-6)


def test_transfer_sign_and_gain():
    time = np.linspace(0, 30e-6, 30001)
    current = 40e-9 * np.sin(2 * math.pi * 100e3 * time)
    output = -2.0e6 * current
    h = transfer(time, output, current, [100e3], 5e-6, 20e-6)[0]
    assert abs(h) == pytest.approx(2.0e6, rel=1e-4)
    assert h.real < 0


# Intermodulation

def two_tone(product_low, product_high, carrier_low=0.25, carrier_high=0.25):
    time = np.linspace(0, 40e-6, 80001)
    value = (carrier_low * np.sin(2 * math.pi * 200e3 * time)
             + carrier_high * np.sin(2 * math.pi * 360e3 * time)
             + product_low * np.sin(2 * math.pi * 40e3 * time + 0.3)
             + product_high * np.sin(2 * math.pi * 520e3 * time + 1.1))
    return time, value


@pytest.mark.parametrize("low, high", [(0.25e-3, 0.25e-4), (0.25e-4, 0.25e-3)])
def test_imd3_takes_worse_product(low, high):
    time, value = two_tone(low, high)
    assert imd3_dbc(time, value, 200e3, 360e3, 10e-6, 25e-6) == pytest.approx(-60.0, abs=0.05)


@pytest.mark.parametrize("low, high", [(0.25, 0.125), (0.125, 0.25)])
def test_imd3_against_weaker_tone(low, high):
    time, value = two_tone(0.125e-3, 0.0, low, high)
    assert imd3_dbc(time, value, 200e3, 360e3, 10e-6, 25e-6) == pytest.approx(-60.0, abs=0.05)


def test_imd3_missing_tone_fails():
    time, value = two_tone(0.0, 0.0, 0.0, 0.25)
    with pytest.raises(MeasureError):
        imd3_dbc(time, value, 200e3, 360e3, 10e-6, 25e-6)


# Start-up

def test_settle_time_is_last_entry_into_window():
    time = np.arange(10) * 1e-6
    ok = [False, True, True, False, False, True, True, True, True, True]
    assert settle_time(time, ok) == pytest.approx(5e-6)


def test_settle_time_none_when_never_settled():
    time = np.arange(4) * 1e-6
    assert settle_time(time, [True, True, True, False]) is None


def test_settle_time_length_mismatch_fails():
    with pytest.raises(MeasureError):
        settle_time(np.arange(4), [True, True])


# Gain steps

def test_gain_steps_are_signed():
    levels = [86.0, 88.0, 90.0, 92.0, 94.0, 96.0, 100.0, 98.0]
    steps = gain_steps(levels)
    assert min(steps) == pytest.approx(-2.0)
    assert max(steps) == pytest.approx(4.0)


def test_gain_steps_need_two_codes():
    with pytest.raises(MeasureError):
        gain_steps([94.0])


# Records

@pytest.mark.parametrize("name", ["garbled_value.dat", "short_row.dat", "missing_column.dat",
                                  "time_backwards.dat", "empty.dat", "no_such_file.dat"])
def test_bad_records_fail(name):
    with pytest.raises(MeasureError):
        read_wrdata(os.path.join(CASES, name), ["time", "v(outp)", "v(outn)"])


def test_written_columns_read_back(tmp_path):
    path = str(tmp_path / "after.dat")
    write_columns(path, {"frequency": [50e3, 100e3, 200e3], "zt_ohm": [5.02e4, 5.03e4, 4.9e4]})
    record = read_wrdata(path, ["frequency", "zt_ohm"])
    assert list(record["frequency"]) == [50e3, 100e3, 200e3]
    assert list(record["zt_ohm"]) == pytest.approx([5.02e4, 5.03e4, 4.9e4], rel=1e-9)


# Events

def test_first_rise_interpolates():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 0.0, 0.4, 1.8, 1.8])
    assert first_rise(time, value, 0.9) == pytest.approx(2.0 + 0.5 / 1.4)


def test_first_rise_takes_the_first_of_two():
    time = np.arange(6.0)
    value = np.array([0.0, 1.8, 0.0, 0.0, 1.8, 1.8])
    assert first_rise(time, value, 0.9) == pytest.approx(0.5)


def test_first_rise_missing_fails():
    with pytest.raises(MeasureError):
        first_rise(np.arange(4.0), np.zeros(4), 0.9)


def test_first_rise_ignores_a_start_above_the_level():
    time = np.arange(5.0)
    value = np.array([1.8, 1.8, 0.0, 1.8, 1.8])
    assert first_rise(time, value, 0.9) == pytest.approx(2.5)


# Loop gain

def two_pole_loop(frequency, dc_gain, pole1, pole2):
    s = 2j * math.pi * np.asarray(frequency)
    return dc_gain / ((1 + s / (2 * math.pi * pole1)) * (1 + s / (2 * math.pi * pole2)))


def exact_margin(dc_gain, pole1, pole2):
    """Phase margin of the two-pole loop, found by bisection on |T| = 1."""
    low, high = pole1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole_loop(middle, dc_gain, pole1, pole2)) > 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(low / pole1) + math.atan(low / pole2)), low


@pytest.mark.parametrize("pole2", [50e6, 5e6])
def test_margin_of_two_pole_loop(pole2):
    frequency = np.geomspace(1e3, 3e9, 1000)
    loop = two_pole_loop(frequency, 1000.0, 10e3, pole2)
    (ugf, margin), = crossings(frequency, loop)
    want_margin, want_ugf = exact_margin(1000.0, 10e3, pole2)
    assert margin == pytest.approx(want_margin, abs=0.2)
    assert ugf == pytest.approx(want_ugf, rel=0.01)


def test_margin_sign_of_unstable_loop():
    frequency = np.geomspace(1e3, 3e9, 1000)
    s = 2j * math.pi * frequency
    loop = 1e4 / ((1 + s / (2 * math.pi * 1e4)) * (1 + s / (2 * math.pi * 1e5)) * (1 + s / (2 * math.pi * 1e6)))
    (ugf, margin), = crossings(frequency, loop)
    assert margin < 0


def test_loop_below_unity_never_crosses():
    frequency = np.geomspace(1e3, 3e9, 500)
    assert crossings(frequency, two_pole_loop(frequency, 0.9, 10e3, 1e6)) == []


def test_middlebrook_recovers_loop_gain():
    rng = np.random.default_rng(3)
    for _ in range(20):
        loop = complex(rng.normal(0, 10), rng.normal(0, 10))
        ratio = complex(rng.uniform(0.01, 10), rng.normal(0, 1))
        voltage_ratio = loop * (1 + ratio) + ratio
        current_ratio = loop * (1 + 1 / ratio) + 1 / ratio
        assert middlebrook(voltage_ratio, current_ratio) == pytest.approx(loop)


def test_loop_without_its_records_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_loop(str(tmp_path), "dm")


def test_return_ratio_needs_matching_frequencies():
    voltage = {"frequency": np.array([1e3, 2e3]), "returned_re": np.ones(2), "returned_im": np.zeros(2),
               "injected_re": np.ones(2), "injected_im": np.zeros(2)}
    current = {"frequency": np.array([1e3, 3e3]), "into_probe_re": np.ones(2), "into_probe_im": np.zeros(2)}
    with pytest.raises(MeasureError):
        return_ratio(voltage, current, 2)


@pytest.mark.parametrize("first, second", [(55.0, 72.0), (72.0, 55.0)])
def test_worst_margin_in_both_orders(first, second):
    found = {"dm": [(50e6, first)], "ocm": [(70e6, second), (90e6, 88.0)]}
    assert worst_margin(found) == pytest.approx(55.0)


def test_worst_margin_needs_every_loop_to_cross():
    assert worst_margin({"dm": [(50e6, 70.0)], "ocm": []}) is None


def test_loop_phase_of_two_poles():
    frequency = np.geomspace(1e2, 1e10, 801)
    phase = loop_phase(two_pole_loop(frequency, 1000.0, 1e4, 1e6))
    assert phase[0] == pytest.approx(-0.57, abs=0.05)
    assert phase[np.argmin(abs(frequency - 1e4))] == pytest.approx(-45.6, abs=0.2)
    assert phase[-1] == pytest.approx(-180, abs=0.1)


def test_loop_phase_of_an_inverted_loop():
    frequency = np.geomspace(1e2, 1e10, 801)
    phase = loop_phase(two_pole_loop(frequency, -1000.0, 1e4, 1e6))
    assert phase[0] == pytest.approx(179.43, abs=0.05)
    assert phase[-1] == pytest.approx(0, abs=0.1)


@pytest.mark.parametrize("points", [[(40e6, 74.7), (90e6, 55.0)], [(90e6, 55.0), (40e6, 74.7)]])
def test_worst_crossing_in_both_orders(points):
    assert worst_crossing(points) == (90e6, 55.0)


def test_no_crossing_gives_none():
    assert worst_crossing([]) is None


# Noise

@pytest.mark.parametrize("levels, code", [({3: 0.98, 7: 1.06}, 7), ({3: 1.06, 7: 0.98}, 3)])
def test_worst_noise_in_both_orders(levels, code):
    assert worst_noise(levels) == (code, 1.06)
