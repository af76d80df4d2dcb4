"""Tests of the model bench"""

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model  # noqa: E402
from sabrit_measure import MeasureError  # noqa: E402


# Time constant of the replica

@pytest.mark.parametrize("tau", [0.9e-6, 1.8e-6])
def test_time_constant_of_known_charge(tau):
    time = np.linspace(0, 5e-6, 5001)
    start = 0.3e-6
    voltage = np.where(time < start, 0.0, 1.8 * (1 - np.exp(-(time - start) / tau)))
    assert model.time_constant(time, voltage, start, 1.8, 0.9) == pytest.approx(tau, rel=1e-3)


def test_time_constant_at_another_level():
    time = np.linspace(0, 5e-6, 5001)
    voltage = 1.71 * (1 - np.exp(-time / 1.2e-6))
    assert model.time_constant(time, voltage, 0.0, 1.71, 1.2) == pytest.approx(1.2e-6, rel=1e-3)


def test_time_constant_of_a_stuck_replica_fails():
    time = np.linspace(0, 2e-6, 201)
    with pytest.raises(MeasureError):
        model.time_constant(time, np.full_like(time, 0.2), 0.3e-6, 1.8, 0.9)


def test_time_constant_level_outside_the_supply_fails():
    time = np.linspace(0, 2e-6, 201)
    with pytest.raises(MeasureError):
        model.time_constant(time, time, 0.0, 1.8, 1.8)


# Banks

def test_bank_units_of_the_c2_levels():
    unit = 0.206e-12
    levels = [28, 30, 33, 36, 39, 42, 46, 50]
    fixed, segments = model.bank_units([level * unit for level in levels], unit)
    assert fixed == pytest.approx(28)
    assert segments == pytest.approx([2, 3, 3, 3, 3, 4, 4])


def test_bank_units_of_a_falling_bank_fail():
    levels = [28, 30, 33, 32, 39, 42, 46, 50]
    with pytest.raises(MeasureError):
        model.bank_units([level * 1e-13 for level in levels], 1e-13)


def test_bank_units_with_a_missing_code_fail():
    with pytest.raises(MeasureError):
        model.bank_units([1e-12] * 7, 1e-13)


# Amplifier

@pytest.mark.parametrize("dc_gain, ugf", [(1000.0, 50e6), (3000.0, 20e6)])
def test_gain_and_ugf_of_one_pole(dc_gain, ugf):
    frequency = np.geomspace(1, 1e9, 181)
    gain = dc_gain / np.abs(1 + 1j * frequency * dc_gain / ugf)
    found_gain, found_ugf = model.gain_and_ugf(frequency, gain)
    assert found_gain == pytest.approx(dc_gain, rel=1e-3)
    assert found_ugf == pytest.approx(ugf, rel=0.01)


def test_gain_that_never_reaches_unity_fails():
    frequency = np.geomspace(1, 1e9, 181)
    with pytest.raises(MeasureError):
        model.gain_and_ugf(frequency, np.full_like(frequency, 10.0))


def test_core_without_gain_fails():
    frequency = np.geomspace(1, 1e9, 181)
    with pytest.raises(MeasureError):
        model.gain_and_ugf(frequency, np.full_like(frequency, 0.5))


# Currents

def test_mean_current_of_a_ramp():
    time = np.linspace(0, 1e-6, 101)
    assert model.mean_current(time, 2e-3 * time / 1e-6, 0, 1e-6) == pytest.approx(1e-3)


def test_mean_current_of_an_empty_window_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        model.mean_current(time, time, 2e-6, 3e-6)


# Model against circuit

def test_worst_error_in_both_orders():
    circuit = [1.0, 1.0, 1.0]
    assert model.worst_error([1.03, 0.95, 1.0], circuit) == (pytest.approx(5.0), 1)
    assert model.worst_error([0.95, 1.03, 1.0], circuit) == (pytest.approx(5.0), 0)


def test_worst_error_is_relative_to_the_circuit():
    error, code = model.worst_error([1.0, 2.2], [1.0, 2.0])
    assert error == pytest.approx(10.0)
    assert code == 1


def test_worst_error_needs_equal_codes():
    with pytest.raises(MeasureError):
        model.worst_error([1.0, 1.0], [1.0])


# Figures printed by Icarus

def test_figures_are_read():
    text = "sabrit_model: read 3 parameters\nmodel_code = 3\nmodel_bw_mhz = 0.98087\n"
    figures = model.read_figures(text, ["model_code", "model_bw_mhz"])
    assert figures == {"model_code": 3.0, "model_bw_mhz": pytest.approx(0.98087)}


@pytest.mark.parametrize("text", [
    "model_code = 3\n",
    "model_code = 3\nmodel_bw_mhz = 0.98x\n",
    "model_code = 3\nmodel_bw_mhz = nan\n",
    "model_code = 3\nmodel_bw_mhz = 1.0\nmodel_bw_mhz = 1.0\n",
])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(MeasureError):
        model.read_figures(text, ["model_code", "model_bw_mhz"])


# The model in Icarus

@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on the path")

    # Take the logic's sources from the Makefile, which may add kit cell models
    command = ["make", "-s", "--no-print-directory",
               "--eval", "show-sources: ; @echo $(RTL) $(MODEL) $(MODEL_TB)", "show-sources"]
    shown = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=True)
    sources = shown.stdout.split()
    if "model/sabrit_model.sv" not in sources:
        pytest.fail(f"the Makefile lists no model sources: {sources}")

    path = str(tmp_path_factory.mktemp("model") / "sabrit_model_tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-s", "sabrit_model_tb", "-o", path, *sources], cwd=ROOT, check=True)
    return path


def run(testbench, monkeypatch, tmp_path, text):
    path = tmp_path / "parameters.txt"
    path.write_text(text)
    monkeypatch.setattr(model, "TESTBENCH", testbench)
    return model.run_model(str(path))


def butterworth_ratio(q):
    b = 1 / q**2 - 2
    return math.sqrt((-b + math.sqrt(b * b + 4)) / 2)


def test_model_matches_the_ideal_filter(testbench, monkeypatch, tmp_path):
    output = run(testbench, monkeypatch, tmp_path, "amp_dc_gain 1e9\namp_ugf_hz 1e15\nc_wire_x_f 0\n")
    bandwidth = model.read_figures(output, ["model_bw_code3_mhz"])["model_bw_code3_mhz"] * 1e6

    r_unit, c_unit = 2500.4, 0.20605e-12
    r3 = 10 * r_unit * 1.00392
    r2 = r_unit
    c1 = (65.75 + 6.58 + 9.79 + 9.83) * c_unit + 5e-12
    c2 = (30.21 + 2.09 + 3.13 + 3.13) * c_unit
    f0 = 1 / (2 * math.pi * math.sqrt(2 * c1 * c2 * r2 * r3))
    q = math.sqrt(2 * c1 * r2 * r3 / c2) / (r2 + r3)
    assert bandwidth == pytest.approx(f0 * butterworth_ratio(q), rel=1e-4)


def test_model_follows_the_replica(testbench, monkeypatch, tmp_path):
    slow = "".join(f"replica_fitted_tau_s[{code}] {1.3e-6 + 0.1e-6 * code}\n" for code in range(8))
    fast = "".join(f"replica_fitted_tau_s[{code}] {0.5e-6 + 0.1e-6 * code}\n" for code in range(8))
    assert model.read_figures(run(testbench, monkeypatch, tmp_path, slow), ["model_code"])["model_code"] == 0
    assert model.read_figures(run(testbench, monkeypatch, tmp_path, fast), ["model_code"])["model_code"] == 6


@pytest.mark.parametrize("text", ["bogus_name 1\n", "r_unit_ohm\n", "r_unit_ohm 2.5k\n",
                                  "r_unit_ohm 2500 extra\n"])
def test_model_rejects_a_garbled_fit(testbench, monkeypatch, tmp_path, text):
    with pytest.raises(MeasureError):
        run(testbench, monkeypatch, tmp_path, text)


def test_model_rejects_a_missing_fit(testbench, monkeypatch):
    monkeypatch.setattr(model, "TESTBENCH", testbench)
    with pytest.raises(MeasureError):
        model.run_model("/nonexistent/parameters.txt")
