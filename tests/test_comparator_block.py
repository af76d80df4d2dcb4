"""Tests of the comparator block bench's offset figure"""

import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

from sabrit_measure import MeasureError, write_columns  # noqa: E402
import comparator_block_post  # noqa: E402

VDD = 1.71


def sweep_record(trip, step=0.4e-3, span=6e-3, period=1.2e-6, width=100e-9):
    """Comparator strobed along a sweep up and down, deciding 1 above trip."""
    rise = np.arange(-span, span + step / 2, step)
    levels = np.concatenate([rise, rise[::-1][1:]])
    sample = 1e-9
    time = np.arange(0, period * (len(levels) + 1), sample)
    clock = np.zeros_like(time)
    difference = np.zeros_like(time)
    decision = np.zeros_like(time)
    for index, level in enumerate(levels):
        start = period * (index + 0.5)
        clock[(time >= start) & (time < start + width)] = VDD
        difference[time >= start - period / 2] = level
        decision[time >= start + 3e-9] = VDD * (level > trip)
    return {"time": time, "v(vrep)": 0.855 + difference, "v(vhalf)": np.full_like(time, 0.855),
            "v(cmp_clock)": clock, "v(cmp_out)": decision}


def figures(output):
    found = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


@pytest.mark.parametrize("trip", [1.1e-3, -2.3e-3])
def test_offset_of_a_known_trip(tmp_path, monkeypatch, capsys, trip):
    print(f"test_comparator_block: trip point {trip * 1e3} mV")
    write_columns(tmp_path / "comparator_block.dat", sweep_record(trip))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert comparator_block_post.main(str(tmp_path)) == 0
    found = figures(capsys.readouterr().out)
    # The trip point is read halfway between the two strobes around it
    assert found["offset_mv"] == pytest.approx(trip * 1e3, abs=0.21)
    assert found["hysteresis_mv"] == pytest.approx(0, abs=0.01)


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(MeasureError):
        comparator_block_post.main(str(tmp_path))


def test_record_without_the_output_fails(tmp_path, monkeypatch):
    record = sweep_record(0.5e-3)
    del record["v(cmp_out)"]
    write_columns(tmp_path / "comparator_block.dat", record)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(MeasureError):
        comparator_block_post.main(str(tmp_path))


def test_garbled_record_fails(tmp_path, monkeypatch):
    (tmp_path / "comparator_block.dat").write_text("time v(vrep) v(vhalf) v(cmp_clock) v(cmp_out)\n1 2 x 4 5\n")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(MeasureError):
        comparator_block_post.main(str(tmp_path))
