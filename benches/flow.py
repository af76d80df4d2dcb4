"""SABRIT search logic flow bench"""

import json
import math
import os
import re
import subprocess
import sys

from sabrit_bench import ROOT
from sabrit_measure import MeasureError, run_post

WORK = os.path.join(ROOT, "build", "flow")
DESIGN = os.path.join("sky130hd", "sabrit_cal", "base")
CORNERS = ["slow", "fast"]

# Derates that the final timing must carry
DERATES = {"early": 0.95, "late": 1.05}

# Agreement of the per-corner report with the flow's own worst slack (ns)
ROUNDING = 1e-3


def read_corner_slack(path, corners=CORNERS):
    """Setup and hold slack (ns) of each corner from lines 'CORNER setup|hold SLACK'."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    slack = {}
    for fields in lines:
        if len(fields) != 3 or fields[1] not in ("setup", "hold"):
            raise MeasureError(f"{path}: unexpected line '{' '.join(fields)}'")
        key = (fields[0], fields[1])
        if key in slack:
            raise MeasureError(f"{path}: {fields[0]} {fields[1]} is given twice")
        try:
            slack[key] = float(fields[2])
        except ValueError:
            slack[key] = math.nan
        if not math.isfinite(slack[key]):
            raise MeasureError(f"{path}: {fields[0]} {fields[1]} is '{fields[2]}'")
    expected = {(corner, check) for corner in corners for check in ("setup", "hold")}
    if set(slack) != expected:
        raise MeasureError(f"{path}: holds {sorted(slack)}, expected {sorted(expected)}")
    return slack


def read_metrics(path, keys):
    """Numbers from a metrics file of the flow."""
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    values = {}
    for key in keys:
        value = metrics.get(key)
        number = isinstance(value, (int, float)) and not isinstance(value, bool)
        if not number or not math.isfinite(value):
            raise MeasureError(f"{path}: {key} is {value!r}, not a number")
        values[key] = float(value)
    return values


def check_derates(path, derates=DERATES):
    """The final constraints must derate every delay early and late."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    for edge, factor in derates.items():
        found = re.findall(rf"^set_timing_derate\s+-{edge}\s+([0-9.]+)\s*$", text, re.MULTILINE)
        if len(found) != 1 or abs(float(found[0]) - factor) > 1e-6:
            raise MeasureError(f"{path}: the {edge} derate is {found}, not {factor}")


def flow_figures(corner_slack, finish_metrics, route_metrics, sdc):
    """Worst slack over the corners, routing violations and cells of a finished flow."""
    slack = read_corner_slack(corner_slack)
    finish = read_metrics(finish_metrics,
                          ["finish__timing__setup__ws", "finish__timing__hold__ws",
                           "finish__design__instance__count__stdcell",
                           "finish__design__instance__area__stdcell"])
    route = read_metrics(route_metrics, ["detailedroute__route__drc_errors"])
    check_derates(sdc)

    figures = {}
    for check in ("setup", "hold"):
        worst = min(slack[(corner, check)] for corner in CORNERS)
        flow_worst = finish[f"finish__timing__{check}__ws"]
        if abs(worst - flow_worst) > ROUNDING:
            raise MeasureError(f"worst {check} slack {worst} ns over the corners, "
                               f"{flow_worst} ns in the flow's report")
        figures[f"{check}_slack_ns"] = worst
        for corner in CORNERS:
            figures[f"{check}_slack_{corner}_ns"] = slack[(corner, check)]
    figures["route_violations"] = int(route["detailedroute__route__drc_errors"])
    figures["cell_count"] = int(finish["finish__design__instance__count__stdcell"])
    figures["cell_area_um2"] = finish["finish__design__instance__area__stdcell"]
    return figures


def main(folder):
    log_path = os.path.join(folder, "flow.log")
    print("flow: running the OpenROAD flow", file=sys.stderr, flush=True)
    with open(log_path, "w") as log:
        result = subprocess.run([os.path.join(ROOT, "flow", "run_flow.sh"), WORK], cwd=ROOT,
                                stdout=log, stderr=subprocess.STDOUT, check=False)
    if result.returncode != 0:
        raise MeasureError(f"the flow failed with code {result.returncode}; see flow.log")

    reports = os.path.join(WORK, "reports", DESIGN)
    logs = os.path.join(WORK, "logs", DESIGN)
    figures = flow_figures(os.path.join(reports, "6_corner_slack.rpt"),
                           os.path.join(logs, "6_report.json"), os.path.join(logs, "5_2_route.json"),
                           os.path.join(WORK, "results", DESIGN, "6_final.sdc"))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    run_post(main, "flow")
