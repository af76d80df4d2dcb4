"""Tests of the datasheet plots' readers and measurements"""

import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import datasheet_plots as plots  # noqa: E402
import imd3_sweep  # noqa: E402
from datasheet_plots import DatasheetError  # noqa: E402
from record_runs import RecordError  # noqa: E402
from sabrit_bench import block_netlists, core_netlist, netlist_note  # noqa: E402
from sabrit_measure import MeasureError  # noqa: E402

CASES = os.path.join(HERE, "cases", "datasheet")


# Bench figures

def test_figures_of_a_bench_log():
    figures = plots.bench_figures(os.path.join(CASES, "command.log"))
    assert figures["cap_code"] == 3
    assert figures["bw_mhz"] == pytest.approx(0.9811)
    assert figures["bw_error_before_pct"] == pytest.approx(-1.86)
    assert "cal" not in figures


def test_garbled_figure_fails():
    with pytest.raises(DatasheetError):
        plots.bench_figures(os.path.join(CASES, "command_garbled.log"))


def test_missing_log_and_figure_fail():
    with pytest.raises(RecordError):
        plots.bench_figures(os.path.join(CASES, "no_such.log"))
    with pytest.raises(DatasheetError):
        plots.figure({"bw_mhz": 1.0}, "cap_code", "command.log")


# Corners and netlists

def test_corner_of_a_header(tmp_path):
    (tmp_path / "header.spice").write_text(open(os.path.join(CASES, "header_slow.spice")).read())
    assert plots.corner_of(str(tmp_path)) == ("ss", 1.71, -20.0)
    assert plots.corner_label(str(tmp_path), "slow") == "slow corner (ss, 1.71 V, \u221220 °C)"


def test_header_without_temperature_fails(tmp_path):
    (tmp_path / "run.sp").write_text(open(os.path.join(CASES, "header_no_temp.spice")).read())
    with pytest.raises(DatasheetError):
        plots.corner_of(str(tmp_path))


def test_folder_without_header_fails(tmp_path):
    with pytest.raises(DatasheetError):
        plots.corner_of(str(tmp_path))


@pytest.mark.parametrize("folder, kind", [("extracted", "extracted layout"), ("schematic", "schematic")])
def test_core_netlist(folder, kind):
    assert core_netlist(os.path.join(CASES, folder)) == kind


@pytest.mark.parametrize("folder", ["no_core", "no_such_folder"])
def test_core_netlist_missing_fails(folder):
    with pytest.raises(MeasureError):
        core_netlist(os.path.join(CASES, folder))


def test_block_netlists_name_each_block():
    kinds = block_netlists(os.path.join(CASES, "all_extracted"))
    assert kinds == {"sabrit_core": "extracted layout", "sabrit_r2": "extracted layout",
                     "sabrit_c2_bank": "extracted layout"}


@pytest.mark.parametrize("folder, note", [
    ("all_extracted", "every analog block from its extracted layout"),
    ("extracted", "every analog block from its extracted layout"),
    ("schematic", "every analog block from its schematic"),
])
def test_netlist_note(folder, note):
    assert netlist_note(os.path.join(CASES, folder)) == note


def test_netlist_note_of_a_mixed_run(tmp_path):
    (tmp_path / "cells.spice").write_text(
        "* sabrit_core, extracted by Magic\n.subckt sabrit_core a\n.ends\n"
        "* sabrit_r2\n.subckt sabrit_r2 g x vss\n.ends\n")
    assert netlist_note(str(tmp_path)) == ("sabrit_core from the extracted layout, "
                                           "the other analog blocks from their schematics")


@pytest.mark.parametrize("folder", ["no_core", "no_such_folder"])
def test_block_netlists_without_a_core_fail(folder):
    with pytest.raises(MeasureError):
        block_netlists(os.path.join(CASES, folder))


def test_mixed_cores_fail():
    with pytest.raises(DatasheetError):
        plots.transistor_note([os.path.join(CASES, "extracted"), os.path.join(CASES, "schematic")])


# Run folders

def make_runs(root, names):
    for name in names:
        os.makedirs(os.path.join(root, "job", "spec", "bench", name))
    return str(root)


def test_run_folder_takes_the_corner_alone(tmp_path):
    runs = make_runs(tmp_path, ["tt", "fast", "ttx"])
    assert plots.run_folder(runs, "job", "bench", "tt").endswith(os.path.join("bench", "tt"))


def test_run_folder_with_parameters(tmp_path):
    runs = make_runs(tmp_path, ["tt_cap_code_3.0_gain_code_4.0", "slow_cap_code_3.0_gain_code_4.0"])
    assert plots.run_folder(runs, "job", "bench", "slow").endswith("slow_cap_code_3.0_gain_code_4.0")


def test_two_runs_at_a_corner_fail(tmp_path):
    runs = make_runs(tmp_path, ["tt_cap_code_3.0", "tt_cap_code_7.0"])
    assert len(plots.run_folders(runs, "job", "bench", "tt")) == 2
    with pytest.raises(DatasheetError):
        plots.run_folder(runs, "job", "bench", "tt")


def test_missing_corner_fails(tmp_path):
    runs = make_runs(tmp_path, ["fast"])
    with pytest.raises(DatasheetError):
        plots.run_folder(runs, "job", "bench", "slow")


def test_missing_bench_fails(tmp_path):
    runs = make_runs(tmp_path, ["tt"])
    with pytest.raises(DatasheetError):
        plots.run_folder(runs, "job", "other", "tt")


# IMD3 sweep

def test_sweep_reads_every_row():
    sweep = plots.read_sweep(os.path.join(CASES, "sweep.csv"))
    assert list(sweep["tone_low_vpp"]) == [0.25, 0.5, 0.9999]
    assert list(sweep["imd3_dbc"]) == [-110.25, -97.21, -77.97]
    assert sweep["core"] == ["extracted layout"]


@pytest.mark.parametrize("name", ["sweep_garbled.csv", "sweep_missing_column.csv", "sweep_mixed.csv",
                                  "no_such_sweep.csv"])
def test_bad_sweeps_fail(name):
    with pytest.raises(DatasheetError):
        plots.read_sweep(os.path.join(CASES, name))


def test_sweep_table_reads_back(tmp_path, monkeypatch):
    monkeypatch.setattr(imd3_sweep, "SCALES", [0.5, 1.0])
    runs = {scale: {name: -100.0 + 10 * scale if name == "imd3_dbc" else 0.5 * scale
                    for name in imd3_sweep.FIGURES} for scale in (0.5, 1.0)}
    imd3_sweep.write_table(str(tmp_path), "slow", runs, "every analog block from its extracted layout")
    sweep = plots.read_sweep(str(tmp_path / "sweep_slow.csv"))
    assert list(sweep["scale"]) == [0.5, 1.0]
    assert list(sweep["imd3_dbc"]) == [-95.0, -90.0]
    assert list(sweep["tone_low_vpp"]) == [0.25, 0.5]


def sweep_runs(points):
    """Runs of a sweep from (tone Vpp, IMD3 dBc) pairs, keyed by made-up scales."""
    return {index: {"tone_low_vpp": vpp, "imd3_dbc": dbc} for index, (vpp, dbc) in enumerate(points)}


def test_largest_output_on_the_third_order_slope():
    # 40 dB a decade from -80 dBc at 0.5 Vpp reaches -60 dBc at 0.5 * 10**0.5 Vpp
    runs = sweep_runs([(0.5, -80.0), (1.0, -80.0 + 40 * math.log10(2)), (2.0, -80.0 + 40 * math.log10(4))])
    vpp, how = imd3_sweep.largest_output(runs, -60.0)
    assert how == "interpolated"
    assert vpp == pytest.approx(0.5 * 10 ** 0.5, rel=1e-9)


def test_largest_output_ignores_the_order_of_the_runs():
    points = [(0.25, -90.0), (0.5, -70.0), (1.0, -50.0), (2.0, -20.0)]
    forward = imd3_sweep.largest_output(sweep_runs(points), -60.0)
    backward = imd3_sweep.largest_output(sweep_runs(points[::-1]), -60.0)
    assert forward == backward
    assert forward[0] == pytest.approx(0.5 * 2 ** 0.5, rel=1e-9)


def test_largest_output_beyond_the_sweep():
    assert imd3_sweep.largest_output(sweep_runs([(0.5, -90.0), (1.0, -75.0)]), -60.0) == (1.0, "above")
    assert imd3_sweep.largest_output(sweep_runs([(0.5, -55.0), (1.0, -40.0)]), -60.0) == (0.5, "below")


def test_largest_output_of_one_run_fails():
    with pytest.raises(ValueError):
        imd3_sweep.largest_output(sweep_runs([(0.5, -90.0)]), -60.0)


def sweep_line(corner, scale, dbc):
    figures = {"tone_low_vpp": 0.5 * scale, "tone_high_vpp": 0.5 * scale, "outp_min_v": 0.4,
               "outp_max_v": 0.8, "imd3_dbc": dbc}
    return f"imd3 {corner} amplitude_scale={scale:g}: " + ", ".join(f"{k}={v:g}" for k, v in figures.items())


def test_sweep_parse_keeps_corners_apart(monkeypatch):
    monkeypatch.setattr(imd3_sweep, "SCALES", [0.5, 1.0])
    text = "\n".join([sweep_line("slow", 0.5, -110), sweep_line("fast", 0.5, -85),
                      sweep_line("slow", 1.0, -97), sweep_line("fast", 1.0, -70), "other output"])
    runs = imd3_sweep.parse(text, ["slow", "fast"])
    assert runs["slow"][1.0]["imd3_dbc"] == -97
    assert runs["fast"][0.5]["imd3_dbc"] == -85


def test_sweep_parse_of_a_missing_run_fails(monkeypatch):
    monkeypatch.setattr(imd3_sweep, "SCALES", [0.5, 1.0])
    with pytest.raises(SystemExit):
        imd3_sweep.parse(sweep_line("slow", 0.5, -110), ["slow"])


def test_sweep_parse_of_a_garbled_figure_fails(monkeypatch):
    monkeypatch.setattr(imd3_sweep, "SCALES", [0.5])
    with pytest.raises(SystemExit):
        imd3_sweep.parse(sweep_line("slow", 0.5, -110).replace("imd3_dbc=-110", "imd3_dbc=nan-ish"), ["slow"])


def test_imd3_limit_is_the_locked_row():
    assert imd3_sweep.imd3_limit() == -60


# Limits

def test_limits_of_the_locked_rows():
    assert plots.spec_bound("input_noise", "max") == 2.0
    assert plots.spec_bound("bandwidth", "min") == 0.88
    assert plots.spec_bound("bandwidth", "max") == 1.12
    assert plots.spec_bound("imd3", "max") == -60


@pytest.mark.parametrize("name, key, path", [
    ("no_such_row", "max", plots.LIMITS),
    ("input_noise", "min", plots.LIMITS),
    ("input_noise", "max", os.path.join(CASES, "limits_garbled.toml")),
])
def test_missing_limit_fails(name, key, path):
    with pytest.raises(DatasheetError):
        plots.spec_bound(name, key, path)


# Comparator decisions

def strobes(decision_levels, strobe_at, decision_changes):
    time = np.linspace(0, 10e-6, 10001)
    strobe = np.zeros_like(time)
    for start in strobe_at:
        strobe[(time >= start) & (time < start + 0.1e-6)] = 1.8
    decision = np.zeros_like(time)
    for start, level in zip(decision_changes, decision_levels):
        decision[time >= start] = level
    return time, strobe, decision


def test_decisions_are_read_at_the_end_of_each_strobe():
    # The decision resolves during each strobe, so it is still low at the rising edge.
    time, strobe, decision = strobes([1.8, 0.0, 1.8], [2e-6, 4e-6, 6e-6], [2.05e-6, 4.05e-6, 6.05e-6])
    assert plots.decisions(time, strobe, decision, 0.9) == [1, 0, 1]


def test_decisions_in_the_other_order():
    time, strobe, decision = strobes([0.0, 1.8, 0.0], [2e-6, 4e-6, 6e-6], [2.05e-6, 4.05e-6, 6.05e-6])
    decision[time < 2.05e-6] = 1.8
    assert plots.decisions(time, strobe, decision, 0.9) == [0, 1, 0]


def test_no_strobe_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        plots.decisions(time, np.zeros_like(time), np.zeros_like(time), 0.9)


# Picture size

def test_picture_size(tmp_path):
    small = tmp_path / "small.png"
    small.write_bytes(b"x" * 1000)
    assert plots.check_size(str(small)) == 1000
    large = tmp_path / "large.png"
    large.write_bytes(b"x" * (plots.LIMIT_BYTES + 1))
    with pytest.raises(DatasheetError):
        plots.check_size(str(large))


@pytest.mark.parametrize("content", [None, b""])
def test_missing_or_empty_picture_fails(tmp_path, content):
    path = tmp_path / "picture.png"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(DatasheetError):
        plots.check_size(str(path))
