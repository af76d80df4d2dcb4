"""IMD3 against tone amplitude at the corners"""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from sabrit_bench import netlist_note  # noqa: E402
from sabrit_measure import MeasureError  # noqa: E402

CORNERS = ["slow", "tt", "fast"]
SCALES = [0.5, 0.71, 1.0, 1.41, 2.0, 2.83]
OUT = "build/imd3_sweep"
DOC = "doc/imd3_sweep.rst"
LIMITS = os.path.join(ROOT, "signoff", "sabrit.limits.toml")
FIGURES = ["tone_low_vpp", "tone_high_vpp", "outp_min_v", "outp_max_v", "imd3_dbc"]
CORNER_NAMES = {"slow": "slow (ss, 1.71 V, −20 °C)", "tt": "typical (tt, 1.8 V, 27 °C)",
                "fast": "fast (ff, 1.89 V, 85 °C)"}


def imd3_limit(path=LIMITS):
    """The specification's IMD3 bound, from the locked limits."""
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"imd3_sweep: cannot read {path}: {error}") from error
    for row in rows:
        if row.get("name") == "imd3" and "max" in row:
            return float(row["max"])
    raise SystemExit(f"imd3_sweep: {path} holds no bound of the imd3 row")


def run_sweep(out, corners):
    command = ["signoff", "sim", "signoff/sabrit.toml", "imd3", "--corner", ",".join(corners),
               "-j", str(len(corners)),
               "--at", "amplitude_scale=" + ",".join(f"{scale:g}" for scale in SCALES),
               "--out", out]
    print("imd3_sweep: " + " ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True, check=False)
    sys.stdout.write(result.stdout)

    # The largest tones are meant to miss the IMD3 rows, and signoff sim then
    # exits with 1. A run that failed leaves no figures, which parse() refuses.
    if result.returncode != 0:
        sys.stderr.write(result.stderr)
        if result.returncode != 1 or "missed" not in result.stdout:
            raise SystemExit(f"imd3_sweep: signoff sim exited with {result.returncode}")
        print("imd3_sweep: signoff sim exited with 1 because some tone amplitudes missed a row",
              flush=True)
    return command, result.stdout


def parse(text, corners):
    """Figures of each run, keyed by corner and amplitude scale; every run must have every figure."""
    runs = {corner: {} for corner in corners}
    for line in text.splitlines():
        match = re.match(r"imd3 (\w+) amplitude_scale=([0-9.]+): (.*)$", line)
        if not match or match.group(1) not in runs:
            continue
        figures = dict(pair.split("=", 1) for pair in match.group(3).split(", "))
        try:
            runs[match.group(1)][float(match.group(2))] = {name: float(figures[name]) for name in FIGURES}
        except (KeyError, ValueError) as error:
            raise SystemExit(f"imd3_sweep: garbled figures in '{line}': {error}") from error
    for corner in corners:
        missing = [scale for scale in SCALES if scale not in runs[corner]]
        if missing:
            raise SystemExit(f"imd3_sweep: no figures at {corner} for amplitude scales {missing}")
    return runs


def largest_output(runs, limit):
    """Largest tone amplitude (Vpp) whose IMD3 stays at the limit, and how it was found.

    The crossing is interpolated in dB against the amplitude in dB between the
    last run under the limit and the first run over it. When no run reaches
    the limit, the largest amplitude is a lower bound ("above"); when the
    smallest run is over it already, the smallest is an upper bound ("below").
    """
    points = sorted((figures["tone_low_vpp"], figures["imd3_dbc"]) for figures in runs.values())
    if len(points) < 2:
        raise ValueError("fewer than two runs")
    if points[0][1] > limit:
        return points[0][0], "below"
    for (low_vpp, low_dbc), (high_vpp, high_dbc) in zip(points, points[1:]):
        if high_dbc > limit:
            fraction = (limit - low_dbc) / (high_dbc - low_dbc)
            decibels = 20 * math.log10(low_vpp) + fraction * 20 * math.log10(high_vpp / low_vpp)
            return 10 ** (decibels / 20), "interpolated"
    return points[-1][0], "above"


def netlist_kind(out):
    """Netlists of every run of the sweep, which must be alike."""
    runs = os.path.join(out, "spec", "imd3")
    try:
        kinds = {netlist_note(os.path.join(runs, folder)) for folder in sorted(os.listdir(runs))}
    except (MeasureError, OSError) as error:
        raise SystemExit(f"imd3_sweep: {error}") from error
    if len(kinds) != 1:
        raise SystemExit(f"imd3_sweep: mixed netlists {sorted(kinds)}")
    return kinds.pop()


def write_table(out, corner, runs, kind):
    """Figures of every scale at one corner as CSV in the output folder, for the datasheet."""
    path = os.path.join(out, f"sweep_{corner}.csv")
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["scale"] + FIGURES + ["core"])
        for scale in SCALES:
            writer.writerow([f"{scale:g}"] + [f"{runs[scale][name]:g}" for name in FIGURES] + [kind])
    print(f"imd3_sweep: wrote {path}")


def source_commit():
    """Commit of the sources, marked when the tree holds changes beyond the documents."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True, check=True).stdout.strip()
    changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                             capture_output=True, text=True, check=True).stdout.split("\n")
    changed = [line for line in changes if line.strip()
               and not line[3:].startswith("doc/") and not line.endswith(".md")]
    return commit + (" with uncommitted changes" if changed else "")


def largest_text(vpp, how):
    if how == "above":
        return f"above {vpp:.3g}"
    if how == "below":
        return f"below {vpp:.3g}"
    return f"{vpp:.3g}"


def write_doc(command, runs, kind, limit):
    lines = [
        "IMD3 against amplitude",
        "======================",
        "",
        ".. This file is generated by tools/imd3_sweep.py (make imd3-sweep). Do not edit it.",
        "",
        "The two tones of the imd3 bench (200 and 360 kHz) are scaled together from the",
        "specification's 0.5 Vpp differential output each, at gain code 4, with",
        f"{kind}. The run is ``{' '.join(command)}``, on the sources of commit",
        f"{source_commit()}. A third-order product rises by 12 dB for each doubling of the",
        "tones until the outputs clip.",
        "",
        f"The largest output for {limit:g} dBc is the amplitude of each tone at which the worse",
        "product reaches the limit, interpolated in dB between the two runs on either side of it.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - IMD3 at 0.5 Vpp (dBc)",
        f"     - Largest output for {limit:g} dBc (Vpp each tone)",
    ]
    for corner, corner_runs in runs.items():
        vpp, how = largest_output(corner_runs, limit)
        lines += [f"   * - {CORNER_NAMES.get(corner, corner)}",
                  f"     - {corner_runs[1.0]['imd3_dbc']:g}",
                  f"     - {largest_text(vpp, how)}"]
    for corner, corner_runs in runs.items():
        title = CORNER_NAMES.get(corner, corner)
        lines += [
            "",
            title[0].upper() + title[1:],
            "-" * len(title),
            "",
            ".. list-table::",
            "   :header-rows: 1",
            "",
            "   * - Scale",
            "     - Low tone (Vpp)",
            "     - High tone (Vpp)",
            "     - outp lowest (V)",
            "     - outp highest (V)",
            "     - IMD3 (dBc)",
        ]
        for scale in SCALES:
            lines.append(f"   * - {scale:g}")
            for name in FIGURES:
                lines.append(f"     - {corner_runs[scale][name]:g}")
    lines.append("")
    with open(DOC, "w") as handle:
        handle.write("\n".join(lines))
    print(f"imd3_sweep: wrote {DOC}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=OUT, help="folder of the runs and of sweep_CORNER.csv")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, separated by commas")
    parser.add_argument("--no-record", action="store_true", help=f"leave {DOC} as it is")
    options = parser.parse_args()

    corners = options.corners.split(",")
    limit = imd3_limit()
    command, text = run_sweep(options.out, corners)
    runs = parse(text, corners)
    kind = netlist_kind(options.out)
    for corner in corners:
        write_table(options.out, corner, runs[corner], kind)
        vpp, how = largest_output(runs[corner], limit)
        print(f"imd3_sweep: {corner}: largest output for {limit:g} dBc {largest_text(vpp, how)} Vpp")
    if not options.no_record:
        write_doc(command, runs, kind, limit)


if __name__ == "__main__":
    main()
