"""Tests of the records on the model"""

import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import model_records  # noqa: E402
from record_runs import RecordError  # noqa: E402


# Replica against filter

def test_replica_error_of_equal_drifts_is_zero():
    replica = [1.0, 1.01, 0.99, 1.02]
    filter_tau = [0.2 * value for value in replica]
    assert model_records.replica_error_sigma(replica, filter_tau) == pytest.approx(0, abs=1e-12)


def test_replica_error_of_a_known_spread():
    steps = np.array([-1.0, 1.0] * 50)
    replica = 1.0 + 0.004 * steps
    filter_tau = np.full(100, 0.2)
    expected = np.std(replica / replica.mean() - 1, ddof=1)
    assert model_records.replica_error_sigma(replica, filter_tau) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(0.004, rel=0.01)


def test_opposite_drifts_add():
    replica = np.array([1.01, 0.99] * 10)
    filter_tau = np.array([0.99, 1.01] * 10)
    assert model_records.replica_error_sigma(replica, filter_tau) == pytest.approx(0.0205, rel=0.05)


def test_unpaired_samples_fail():
    with pytest.raises(RecordError):
        model_records.replica_error_sigma([1.0, 1.1, 1.2], [1.0, 1.1])


# Distribution

def test_distribution_counts_the_window():
    spread = model_records.distribution([0.87, 0.95, 1.0, 1.12, 1.13])
    assert spread["least"] == 0.87
    assert spread["greatest"] == 1.13
    assert spread["mean"] == pytest.approx(1.014)
    assert spread["yield"] == pytest.approx(0.6)


def test_distribution_of_one_draw_fails():
    with pytest.raises(RecordError):
        model_records.distribution([1.0])


# Threshold margin

def parameters(taus, vdd=1.8, ratio=0.5):
    values = {"vdd": vdd, "divider_ratio": ratio}
    values.update({f"replica_fitted_tau_s[{code}]": tau for code, tau in enumerate(taus)})
    return values


THRESHOLD = 800e-9 / math.log(2)


@pytest.mark.parametrize("below, above, expected", [(0.98, 1.05, -math.log(0.98)),
                                                    (0.95, 1.01, math.log(1.01))])
def test_margin_takes_the_nearer_threshold(below, above, expected):
    taus = [0.5e-6, 0.6e-6, 0.7e-6, THRESHOLD * below, THRESHOLD * above, 2e-6, 2.1e-6, 2.2e-6]
    margin, _ = model_records.threshold_margin(parameters(taus), 3, [0, 0, 0.001])
    assert margin == pytest.approx(expected, rel=1e-6)


def test_margin_in_sigma_of_the_replica_alone():
    taus = [0.99 * THRESHOLD * 1.03 ** code for code in range(-3, 5)]
    margin, in_sigma = model_records.threshold_margin(parameters(taus), 3, [0, 0, 0.01])
    assert in_sigma == pytest.approx(margin / 0.01)


def test_margin_in_sigma_of_the_divider():
    # vref = vdd/2, so the threshold moves by 1 / (ln 2 * vdd/2) per volt of reference
    taus = [0.99 * THRESHOLD * 1.03 ** code for code in range(-3, 5)]
    margin, in_sigma = model_records.threshold_margin(parameters(taus), 3, [0, 0.001, 0])
    assert in_sigma == pytest.approx(margin / (0.001 * 2 / math.log(2)), rel=1e-6)


def test_margin_of_a_code_the_search_would_leave_fails():
    taus = [THRESHOLD * 1.03 ** code for code in range(-2, 6)]
    with pytest.raises(RecordError):
        model_records.threshold_margin(parameters(taus), 3, [0, 0, 0.01])


# Testbench output

def test_draws_are_read_in_order():
    text = "sabrit_model: read\ndraw 1 code 2 bw_mhz 1.06\ndraw 0 code 3 bw_mhz 0.98\nmodel_tb: 2 draws\n"
    assert model_records.read_draws(text, 2) == ([3, 2], [0.98, 1.06])


@pytest.mark.parametrize("text", [
    "draw 0 code 3 bw_mhz 0.98\n",
    "draw 0 code 3 bw_mhz 0.98\ndraw 1 code 3 bw_mhz 0.9x8\n",
    "draw 0 code 3 bw_mhz 0.98\ndraw 0 code 3 bw_mhz 0.98\n",
    "draw 0 code 3 bw 0.98\ndraw 1 code 3 bw_mhz 0.98\n",
])
def test_missing_or_garbled_draws_fail(text):
    with pytest.raises(RecordError):
        model_records.read_draws(text, 2)


def gain_lines(count=8):
    return "".join(f"gain {code} zt_db {86 + 2 * code} bw_mhz {2 - 0.2 * code} peaking_db 0\n"
                   for code in range(count))


def test_gains_are_read():
    rows = model_records.read_gains(gain_lines())
    assert rows[4] == (94.0, 1.2, 0.0)


@pytest.mark.parametrize("text", [gain_lines(7), gain_lines() + "gain 3 zt_db x bw_mhz 1 peaking_db 0\n"])
def test_missing_or_garbled_gains_fail(text):
    with pytest.raises(RecordError):
        model_records.read_gains(text)


# Run folders

def test_parameters_are_read(tmp_path):
    path = tmp_path / "fit.txt"
    path.write_text("# fitted\nvdd 1.71\nreplica_fitted_tau_s[0] 1.1e-06 # code 0\n\n")
    assert model_records.read_parameters(str(path)) == {"vdd": 1.71, "replica_fitted_tau_s[0]": 1.1e-6}


@pytest.mark.parametrize("text", ["vdd\n", "vdd 1.7 1.8\n", "vdd 1.7V\n"])
def test_garbled_parameters_fail(tmp_path, text):
    path = tmp_path / "fit.txt"
    path.write_text(text)
    with pytest.raises(RecordError):
        model_records.read_parameters(str(path))


def write_sample(folder, number, text):
    run = folder / "spec" / "comparator" / f"slow_sample_{number}"
    run.mkdir(parents=True)
    (run / "post.log").write_text(text)


def test_samples_are_read_in_sample_order(tmp_path):
    for number, value in [(10, 3.0), (2, 2.0), (1, 1.0)]:
        write_sample(tmp_path, number, f"offset_mv = {value}\n")
    samples = model_records.sample_figures(str(tmp_path), "comparator", "post.log", ["offset_mv"])
    assert samples == {"offset_mv": [1.0, 2.0, 3.0]}


def test_a_sample_without_its_figure_fails(tmp_path):
    write_sample(tmp_path, 1, "offset_mv = 1.0\n")
    write_sample(tmp_path, 2, "the run failed\n")
    with pytest.raises(RecordError):
        model_records.sample_figures(str(tmp_path), "comparator", "post.log", ["offset_mv"])


def test_no_samples_fail(tmp_path):
    with pytest.raises(RecordError):
        model_records.sample_figures(str(tmp_path), "comparator", "post.log", ["offset_mv"])


def test_missed_rows_are_listed(tmp_path):
    log = tmp_path / "fit_tt.log"
    log.write_text("model tt: a=1\nrow model_bandwidth, met on the schematic: 0.1 %\n"
                   "row model_bw_mhz, missed on the schematic: 1.28 MHz\n")
    assert model_records.missed_rows([str(log)]) == [
        "fit_tt.log: row model_bw_mhz, missed on the schematic: 1.28 MHz"]


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(RecordError):
        model_records.missed_rows([str(tmp_path / "fit_tt.log")])


def ambient_lines(gains=range(8)):
    head = "ambient full_scale_ua 261.4700 sink_step_ua 1.02520 source_step_ua 1.02560\n"
    return head + "".join(f"ambient gain {code} worst_ua -0.51270 worst_mv -{10 + code:.4f} code 245\n"
                          for code in gains)


def test_ambient_record_is_read():
    (full_scale, sink, source), rows = model_records.read_ambient(ambient_lines())
    assert full_scale == pytest.approx(261.47)
    assert sink == pytest.approx(1.0252) and source == pytest.approx(1.0256)
    assert rows[7] == pytest.approx((-0.5127, -17.0, 245))


@pytest.mark.parametrize("text", [
    ambient_lines(range(7)),
    ambient_lines().replace("ambient full_scale_ua", "ambient full_range_ua"),
    ambient_lines().replace("worst_mv -13.0000", "worst_mv none"),
])
def test_missing_or_garbled_ambient_record_fails(text):
    with pytest.raises(RecordError):
        model_records.read_ambient(text)
