"""Tests of the logic, reset and flow benches' readers"""

import os
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

from sabrit_measure import MeasureError  # noqa: E402
from sabrit_icarus import parse_sources, read_summary, run_icarus  # noqa: E402
from logic import logic_figures  # noqa: E402
from reset import reset_figures  # noqa: E402
from flow import check_derates, flow_figures, read_corner_slack, read_metrics  # noqa: E402

LOGIC = os.path.join(HERE, "cases", "logic")
FLOW = os.path.join(HERE, "cases", "flow")


def text(name):
    with open(os.path.join(LOGIC, name)) as handle:
        return handle.read()


def flow_case(slack="slack_slow_worst.rpt", finish="finish.json", route="route.json",
              sdc="final.sdc"):
    return flow_figures(os.path.join(FLOW, slack), os.path.join(FLOW, finish),
                        os.path.join(FLOW, route), os.path.join(FLOW, sdc))


# Testbench summaries

def test_passing_logic_bench():
    summary, failed = logic_figures(text("pass.log"))
    assert summary == {"checks": 369, "failures": 0}
    assert failed == []


def test_failed_checks_are_named():
    summary, failed = logic_figures(text("two_failures.log"))
    assert summary["failures"] == 2
    assert failed == ["below threshold 4: held code: code 3, expected 4",
                      "below threshold 4: code held: code 3, cal_done 1 after 20 idle cycles"]


@pytest.mark.parametrize("case", ["no_checks.log", "miscount.log", "garbled.log", "truncated.log",
                                  "twice.log"])
def test_bad_logic_output_fails(case):
    with pytest.raises(MeasureError):
        logic_figures(text(case))


def test_summary_ignores_other_counts():
    assert read_summary("cycles = 39\nchecks = 4\nfailures = 1\n", ["checks", "failures"]) == \
        {"checks": 4, "failures": 1}


def test_reset_test_counts():
    assert reset_figures(text("reset_pass.log")) == ({"samples": 6549, "unknown_outputs": 0}, [])
    summary, unknown = reset_figures(text("reset_unknown.log"))
    assert summary["unknown_outputs"] == 2
    assert unknown == ["cap[2]", "cap_t[6]"]


@pytest.mark.parametrize("case", ["reset_no_samples.log", "pass.log", "miscount.log"])
def test_bad_reset_output_fails(case):
    with pytest.raises(MeasureError):
        reset_figures(text(case))


# Source list

def test_sources_keep_order(tmp_path):
    for name in ("a.sv", "b.sv"):
        (tmp_path / name).write_text("")
    rtl, model = parse_sources("rtl b.sv\nrtl a.sv\nmodel model/m.sv\n", str(tmp_path))
    assert rtl == [str(tmp_path / "b.sv"), str(tmp_path / "a.sv")]
    assert model == str(tmp_path / "model" / "m.sv")


@pytest.mark.parametrize("listing", ["rtl a.sv\n", "rtl a.sv\nmodel m.sv\nmodel n.sv\n",
                                     "rtl missing.sv\nmodel m.sv\n", "rtl a.sv\nverilog m.sv\n",
                                     "make: *** No rule to make target 'sources'.\n"])
def test_bad_source_list_fails(tmp_path, listing):
    (tmp_path / "a.sv").write_text("")
    with pytest.raises(MeasureError):
        parse_sources(listing, str(tmp_path))


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_missing_testbench_fails(tmp_path):
    with pytest.raises(MeasureError):
        run_icarus(str(tmp_path), "missing_tb", [], "test")


# Flow reports

def test_worst_slack_at_the_slow_corner():
    figures = flow_case()
    assert figures["setup_slack_ns"] == pytest.approx(9.5102)
    assert figures["hold_slack_ns"] == pytest.approx(0.1025)
    assert figures["setup_slack_fast_ns"] == pytest.approx(9.6)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.2121)
    assert figures["route_violations"] == 0
    assert figures["cell_count"] == 151
    assert figures["cell_area_um2"] == pytest.approx(1505.19)


def test_worst_slack_at_the_fast_corner_keeps_its_sign():
    figures = flow_case(slack="slack_fast_worst.rpt", finish="finish_fast_worst.json",
                        route="route_violations.json")
    assert figures["setup_slack_ns"] == pytest.approx(-0.3)
    assert figures["hold_slack_ns"] == pytest.approx(-0.05)
    assert figures["route_violations"] == 7


def test_corner_report_against_the_flow_worst():
    with pytest.raises(MeasureError):
        flow_case(finish="finish_fast_worst.json")


@pytest.mark.parametrize("case", ["slack_missing.rpt", "slack_garbled.rpt", "no_such.rpt"])
def test_bad_corner_report_fails(case):
    with pytest.raises(MeasureError):
        read_corner_slack(os.path.join(FLOW, case))


@pytest.mark.parametrize("case, key", [("finish_no_hold.json", "finish__timing__hold__ws"),
                                       ("route_truncated.json", "detailedroute__route__drc_errors"),
                                       ("no_such.json", "detailedroute__route__drc_errors")])
def test_bad_metrics_fail(case, key):
    with pytest.raises(MeasureError):
        read_metrics(os.path.join(FLOW, case), [key])


def test_constraints_without_derate_fail():
    check_derates(os.path.join(FLOW, "final.sdc"))
    with pytest.raises(MeasureError):
        check_derates(os.path.join(FLOW, "final_no_derate.sdc"))
