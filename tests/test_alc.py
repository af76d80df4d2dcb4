"""Tests of the ALC DAC measurements"""

import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

from sabrit_measure import MeasureError, dac_figures  # noqa: E402
from alc import read_level  # noqa: E402
from ambient import dac_currents, largest_step  # noqa: E402
from model import alc_step  # noqa: E402
from noise_alc import dac_noise_share, read_values  # noqa: E402
from settle import LOADS, code_sources, settle_time  # noqa: E402

CASES = os.path.join(HERE, "cases", "alc")
CODES = np.arange(256)


def ideal(step_ua=1.0, offset_ua=0.0):
    return (CODES * step_ua + offset_ua) * 1e-6


# DAC transfer

def test_ideal_dac_has_no_dnl_and_its_step():
    figures = dac_figures(CODES, ideal(1.0), ideal(1.02))
    assert figures["step_min_ua"] == pytest.approx(1.0)
    assert figures["step_max_ua"] == pytest.approx(1.02)
    assert figures["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["monotonic"] == 1


def test_short_msb_gives_dnl_at_midscale_and_breaks_monotonicity():
    sink = ideal()
    sink[128:] -= 64e-6
    figures = dac_figures(CODES, sink, ideal())
    assert figures["sink_dnl_code"] == 128
    assert figures["sink_dnl_lsb"] < -60
    assert figures["dnl_lsb"] > 60
    assert figures["monotonic"] == 0


def test_dnl_worst_is_taken_over_both_sides_in_either_order():
    small = ideal()
    small[129:] += 0.2e-6
    large = ideal()
    large[129:] += 0.4e-6
    one = dac_figures(CODES, small, large)["dnl_lsb"]
    other = dac_figures(CODES, large, small)["dnl_lsb"]
    assert one == pytest.approx(other)
    assert one == pytest.approx(0.4, abs=0.01)


def test_sink_against_source_ratio_is_one_at_the_allowance():
    source = ideal()
    sink = source + (0.01 * source + 0.1e-6)
    figures = dac_figures(CODES, sink, source)
    assert figures["sink_source_ratio"] == pytest.approx(1.0, rel=0.01)
    twice = dac_figures(CODES, source + 2 * (0.01 * source + 0.1e-6), source)
    assert twice["sink_source_ratio"] == pytest.approx(2.0, rel=0.02)


def test_sink_against_source_sign_is_kept():
    source = ideal()
    sink = ideal(0.99)
    assert dac_figures(CODES, sink, source)["sink_source_ua"] < 0
    assert dac_figures(CODES, source, sink)["sink_source_ua"] > 0


def test_dac_sweep_that_does_not_start_at_zero_or_rise_fails():
    with pytest.raises(MeasureError):
        dac_figures(CODES + 1, ideal(), ideal())
    with pytest.raises(MeasureError):
        dac_figures(CODES, ideal()[::-1], ideal())
    with pytest.raises(MeasureError):
        dac_figures(CODES, ideal()[:-1], ideal())


# Echoed values

def test_echoed_values_are_read():
    found = read_values(os.path.join(CASES, "noise_alc.txt"), ["full_ambient_a", "full_inoise"])
    assert found["full_ambient_a"] == pytest.approx(268.92e-6)


def test_blank_or_missing_echoed_value_fails():
    with pytest.raises(MeasureError):
        read_values(os.path.join(CASES, "noise_alc_blank.txt"), ["full_inoise"])
    with pytest.raises(MeasureError):
        read_values(os.path.join(CASES, "noise_alc.txt"), ["slope_ohm"])
    with pytest.raises(MeasureError):
        read_values(os.path.join(CASES, "absent.txt"), ["full_inoise"])


def test_input_level_is_read_and_a_missing_one_fails(tmp_path):
    path = tmp_path / "input_cm.txt"
    path.write_text("input_cm_v = 0.5764\n")
    assert read_level(str(path)) == pytest.approx(0.5764)
    path.write_text("input_cm_v = \n")
    with pytest.raises(MeasureError):
        read_level(str(path))


# Noise share

def test_noise_share_of_shot_noise_itself_is_100_percent():
    current = 255e-6
    shot = math.sqrt(2 * 1.602176634e-19 * current)
    share, added = dac_noise_share(math.sqrt(shot ** 2 + 1e-24), 1e-12, current)
    assert share == pytest.approx(100.0)
    assert added == pytest.approx(shot)


def test_noise_share_needs_a_current():
    with pytest.raises(MeasureError):
        dac_noise_share(4e-12, 1e-12, 0.0)


# Steps in the whole circuit

def test_dac_current_from_ambient_and_output():
    found = {"slope_ohm": -50e3, "ambient_200": 200e-6, "output_200": -0.05}
    assert dac_currents(found, [200])[200] == pytest.approx(199e-6)


def test_largest_step_in_either_order():
    currents = {191: 191e-6, 192: 193e-6, 199: 200e-6, 200: 201e-6}
    assert largest_step(currents, [(191, 192), (199, 200)])[:2] == (191, 192)
    assert largest_step(currents, [(199, 200), (191, 192)])[:2] == (191, 192)
    with pytest.raises(MeasureError):
        largest_step({1: 2e-6, 2: 1e-6}, [(1, 2)])


def test_model_step_from_end_points():
    assert alc_step(0.0, 255e-6) == pytest.approx(1e-6)
    with pytest.raises(MeasureError):
        alc_step(1e-6, 0.0)


# Settling

def test_settle_time_of_an_exponential():
    time = np.linspace(0, 10e-6, 10001)
    output = 1.0 * np.exp(-time / 1e-6)
    taken = settle_time(time, output, 0.0, 0.05, 0.0, 10e-6)
    assert taken == pytest.approx(1e-6 * math.log(20), rel=0.01)


def test_settle_time_counts_a_late_excursion():
    time = np.linspace(0, 10e-6, 10001)
    output = np.zeros_like(time)
    output[(time > 4e-6) & (time < 4.1e-6)] = 0.2
    assert settle_time(time, output, 0.0, 0.05, 1e-6, 10e-6) == pytest.approx(3.1e-6, rel=0.01)


def test_output_still_away_at_the_end_fails():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasureError):
        settle_time(time, np.ones_like(time), 0.0, 0.05, 0.0, 10e-6)


def test_code_sources_set_each_bit_and_one_load_pulse_a_code():
    text = code_sources(1.8)
    lines = text.splitlines()
    assert len(lines) == 9
    bit7 = [line for line in lines if line.startswith("Valc_in7 ")][0]
    assert "1.8000" in bit7
    load = lines[-1]
    assert load.startswith("Valc_load ") and load.count("1.8000") == 2 * len(LOADS)
