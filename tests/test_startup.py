"""Tests of the SABRIT start-up criterion"""

import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import sabrit_bench  # noqa: E402
import startup  # noqa: E402
from sabrit_measure import MeasureError, read_wrdata  # noqa: E402
from sabrit_probe import ProbeError  # noqa: E402

CASES = os.path.join(HERE, "cases")

# Mirror targets of the circuit that wrote the records (A)
TARGETS = {"h1": 142.5e-6, "h2": 700e-6, "h3": 700e-6, "ha": 42.5e-6, "hc": 75e-6}


def record(name):
    return read_wrdata(os.path.join(CASES, name), startup.COLUMNS)


def steady(common=0.6, difference=0.0, share=1.0, points=50):
    """A record that sits still from t = 0 at the given levels."""
    result = {"time": np.arange(points) * 1e-7,
              "v(outp)": np.full(points, common + difference / 2),
              "v(outn)": np.full(points, common - difference / 2)}
    for name, target in TARGETS.items():
        result[name] = np.full(points, share * target)
    return result


# Records of each kind

def test_slow_sample_with_widest_offset_starts():
    assert startup.settle_us(record("startup_sample_slow.dat"), TARGETS) == pytest.approx(1.20, abs=0.02)


def test_fast_sample_with_widest_header_error_starts():
    assert startup.settle_us(record("startup_sample_fast.dat"), TARGETS) == pytest.approx(0.82, abs=0.02)


def test_dead_mirror_fails():
    with pytest.raises(MeasureError, match="not settled"):
        startup.settle_us(record("startup_dead_mirror.dat"), TARGETS)


def test_dead_mirror_fails_on_the_currents_alone():
    dead = record("startup_sample_fast.dat")
    dead["h1"] = 0.0 * dead["h1"]
    with pytest.raises(MeasureError, match="not settled"):
        startup.settle_us(dead, TARGETS)


def test_output_held_at_rail_fails():
    with pytest.raises(MeasureError, match="not settled"):
        startup.settle_us(record("startup_rail.dat"), TARGETS)


def test_missing_column_fails():
    with pytest.raises(MeasureError):
        record("startup_missing_column.dat")
    partial = read_wrdata(os.path.join(CASES, "startup_missing_column.dat"), ["time"])
    with pytest.raises(MeasureError, match="no column hc"):
        startup.settle_us(partial, TARGETS)


def test_reversed_header_current_fails():
    flipped = record("startup_sample_slow.dat")
    flipped["h2"] = -flipped["h2"]
    with pytest.raises(MeasureError):
        startup.settle_us(flipped, TARGETS)


def test_doubled_target_fails():
    doubled = dict(TARGETS, h3=2 * TARGETS["h3"])
    with pytest.raises(MeasureError):
        startup.settle_us(record("startup_sample_fast.dat"), doubled)


# Window edges

@pytest.mark.parametrize("share, ok", [(1.2, True), (0.8, True), (1.3, False), (0.7, False), (0.0, False)])
def test_header_window(share, ok):
    assert bool(startup.settled(steady(share=share), TARGETS).all()) is ok


@pytest.mark.parametrize("difference, ok", [(0.015, True), (-0.015, True), (0.025, False), (-0.025, False),
                                            (1.35, False)])
def test_offset_window(difference, ok):
    assert bool(startup.settled(steady(difference=difference), TARGETS).all()) is ok


@pytest.mark.parametrize("common, ok", [(0.4, True), (0.8, True), (0.3, False), (0.9, False)])
def test_common_mode_window(common, ok):
    assert bool(startup.settled(steady(common=common), TARGETS).all()) is ok


def test_settle_is_last_entry_into_every_window():
    late = steady()
    late["h1"][:30] = 0.5 * TARGETS["h1"]
    late["v(outp)"][:20] = 1.8
    assert startup.settle_us(late, TARGETS) == pytest.approx(3.0)


def test_final_values():
    values = startup.final_values(steady(common=0.55, difference=0.004, share=1.1), TARGETS)
    assert values["cm_final_v"] == pytest.approx(0.55)
    assert values["diff_final_mv"] == pytest.approx(4.0)
    assert values["h2_error_pct"] == pytest.approx(10.0)


# Targets from the schematic

def test_header_targets_follow_the_mirror_widths():
    targets = startup.header_targets(os.path.join(CASES, "probe_schematic.spice"))
    assert targets == pytest.approx(TARGETS)


def test_header_targets_need_a_schematic(tmp_path):
    with pytest.raises(ProbeError):
        startup.header_targets(str(tmp_path / "none.spice"))


# Bench parameters

def test_parameter_reads_a_code(monkeypatch):
    monkeypatch.setenv("SIGNOFF_GAIN_CODE", "6")
    assert sabrit_bench.parameter("gain_code") == 6


@pytest.mark.parametrize("value", [None, "six"])
def test_parameter_missing_or_garbled_fails(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("SIGNOFF_CAP_CODE", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_CAP_CODE", value)
    with pytest.raises(MeasureError):
        sabrit_bench.parameter("cap_code")


def test_template_must_be_filled():
    with pytest.raises(MeasureError, match="unfilled"):
        sabrit_bench.fill("stability.sp", {"HEADER": "h.spice", "NETLIST": "n.spice"})


# Logic image for d_cosim

def test_logic_image_is_a_lowercase_link_in_the_run_folder(monkeypatch, tmp_path):
    root = tmp_path / "Clone"
    (root / "build").mkdir(parents=True)
    (root / "build" / "sabrit_cal.vvp").write_text("image")
    folder = tmp_path / "Run"
    folder.mkdir()
    monkeypatch.setattr(sabrit_bench, "ROOT", str(root))
    name = sabrit_bench.logic_image(str(folder))
    assert name == name.lower() and not os.path.isabs(name)
    assert (folder / name).read_text() == "image"
    assert sabrit_bench.logic_image(str(folder)) == name


def test_logic_image_must_be_built(monkeypatch, tmp_path):
    monkeypatch.setattr(sabrit_bench, "ROOT", str(tmp_path))
    with pytest.raises(MeasureError, match="not built"):
        sabrit_bench.logic_image(str(tmp_path))
