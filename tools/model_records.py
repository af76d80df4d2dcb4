#!/usr/bin/env python3
"""Records of the long runs on the model"""

import glob
import os
import re
import statistics
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from model import PARAMETERS, TESTBENCH, read_figures  # noqa: E402
from record_runs import RecordError, list_table, read_text, write_record  # noqa: E402
from sabrit_measure import MeasureError  # noqa: E402

CORNERS = ["slow", "tt", "fast"]
CODES = range(8)
GAIN_CODES = range(8)
DRAWS = 1000
SEED = 1
LOW_MHZ = 0.88
HIGH_MHZ = 1.12

# Sigmas at the limits: comparator offset in V, divider error in fractions of VDD,
# replica against filter relative
LIMIT_SIGMAS = [5e-3 / 3, 0.5e-2 / 3, 0.01 / 3]

# Search timing of sabrit_cal
CHARGE_CYCLES = 8
CLOCK_PERIOD = 100e-9


# Runs

def figures(path, names):
    try:
        return read_figures(read_text(path), names)
    except MeasureError as error:
        raise RecordError(f"{path}: {error}") from error


def fit_run(folder, corner):
    """Parameter file and figures of the model bench's run at a corner."""
    run = os.path.join(folder, f"fit_{corner}", "spec", "model", corner)
    path = os.path.join(run, PARAMETERS)
    if not os.path.exists(path):
        raise RecordError(f"{path} is missing; the model bench did not run at {corner}")
    found = figures(os.path.join(run, "command.log"),
                    ["bw_error_pct", "bw_error_code", "model_code", "model_bw_mhz", "circuit_bw_mhz"])
    return path, run, found


def missed_rows(paths):
    """Rows that a signoff sim missed or could not measure, from its printed output."""
    missed = []
    for path in paths:
        for line in read_text(path).splitlines():
            if re.match(r"row \w+, (missed|not measured)", line):
                missed.append(f"{os.path.basename(path)}: {line.strip()}")
    return missed


def sample_figures(folder, bench, log_name, names):
    """Figures of every mismatch sample of a bench, in sample order."""
    pattern = os.path.join(folder, "spec", bench, "*_sample_*", log_name)
    paths = sorted(glob.glob(pattern), key=lambda path: int(re.search(r"_sample_(\d+)", path).group(1)))
    if len(paths) < 2:
        raise RecordError(f"fewer than two samples match {pattern}")
    samples = {name: [] for name in names}
    for path in paths:
        for name, value in figures(path, names).items():
            if name in samples:
                samples[name].append(value)
    return samples


def source_commit():
    """The commit that the runs were made on, and whether its sources differed from it."""
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=False)
        if result.returncode != 0:
            raise RecordError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
        return result.stdout.strip()
    commit = git("rev-parse", "--short", "HEAD")
    changed = [line for line in git("status", "--porcelain", "--untracked-files=no").splitlines()
               if not line[3:].startswith("doc/") and not line.endswith(".md")]
    return commit + (" with uncommitted changes" if changed else "")


# Spreads

def replica_error_sigma(replica, filter_tau):
    """Sigma of the replica's time constant against the filter's, relative, from paired samples."""
    replica = np.asarray(replica, dtype=float)
    filter_tau = np.asarray(filter_tau, dtype=float)
    if replica.shape != filter_tau.shape or len(replica) < 2:
        raise RecordError("the replica and filter samples do not pair up")
    if np.any(replica <= 0) or np.any(filter_tau <= 0):
        raise RecordError("a time constant is not positive")
    error = (replica / replica.mean()) / (filter_tau / filter_tau.mean()) - 1
    return float(np.std(error, ddof=1))


def distribution(bandwidth):
    """Least, mean, greatest, sigma and the share inside the specification's window."""
    bandwidth = np.asarray(bandwidth, dtype=float)
    if len(bandwidth) < 2:
        raise RecordError("a distribution needs two draws or more")
    inside = np.count_nonzero((bandwidth >= LOW_MHZ) & (bandwidth <= HIGH_MHZ))
    return {
        "least": float(bandwidth.min()),
        "mean": float(bandwidth.mean()),
        "greatest": float(bandwidth.max()),
        "sigma": float(bandwidth.std(ddof=1)),
        "yield": inside / len(bandwidth),
    }


def read_parameters(path):
    """Fitted parameters of the model, one "name value" line each."""
    parameters = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError("not a name and a value")
            parameters[fields[0]] = float(fields[1])
        except ValueError as error:
            raise RecordError(f"{path}:{number}: {error}") from error
    return parameters


def threshold_margin(parameters, code, sigmas):
    """Distance of the held code's replica from the nearest decision threshold, in ln tau and in sigma.

    The threshold is the time constant that puts the replica on the reference at
    the strobe. An offset or divider error moves it by 1 / (L (vdd - vref)) per
    volt, with L = ln(vdd / (vdd - vref)), and a replica error moves the replica itself.
    """
    vdd = parameters["vdd"]
    reference = vdd * parameters["divider_ratio"]
    log_ratio = np.log(vdd / (vdd - reference))
    threshold = CHARGE_CYCLES * CLOCK_PERIOD / log_ratio
    taus = [parameters[f"replica_fitted_tau_s[{index}]"] for index in CODES]
    margins = []
    if code > 0:
        margins.append(np.log(threshold / taus[code]))
    if code < len(taus) - 1:
        margins.append(np.log(taus[code + 1] / threshold))
    margin = min(margins)
    if margin <= 0:
        raise RecordError(f"code {code} is not where the search ends on these time constants")
    slope = 1 / (log_ratio * (vdd - reference))
    offset_sigma, divider_sigma, replica_sigma = sigmas
    sigma = np.sqrt(replica_sigma**2 + (slope * offset_sigma) ** 2 + (slope * vdd * divider_sigma) ** 2)
    return float(margin), float(margin / sigma)


# Model runs

def run_testbench(parameters, extra):
    if not os.path.exists(TESTBENCH):
        raise RecordError(f"{TESTBENCH} is not built; run make")
    result = subprocess.run(["vvp", "-n", TESTBENCH, f"+parameters={parameters}", *extra],
                            capture_output=True, text=True, check=False)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise RecordError(f"the model's run failed:\n{result.stdout}{result.stderr}")
    return result.stdout


def printed_rows(text, keyword, fields):
    """Rows printed by the testbench as "keyword index name value ...", keyed by index.

    Every line that starts with the keyword must carry the named fields as numbers,
    and no index may come twice.
    """
    pattern = rf"{keyword} (\d+)" + "".join(rf" {name} (\S+)" for name in fields)
    rows = {}
    for line in text.splitlines():
        if not line.startswith(keyword + " "):
            continue
        match = re.fullmatch(pattern, line.strip())
        try:
            if not match:
                raise ValueError("fields missing")
            values = tuple(float(field) for field in match.groups()[1:])
        except ValueError as error:
            raise RecordError(f"garbled {keyword} line: {line}") from error
        index = int(match.group(1))
        if index in rows:
            raise RecordError(f"{keyword} {index} is printed twice")
        rows[index] = values
    return rows


def read_draws(text, count):
    """Code and bandwidth of each draw printed by the testbench; every draw must be there once."""
    rows = printed_rows(text, "draw", ["code", "bw_mhz"])
    if sorted(rows) != list(range(count)):
        raise RecordError(f"{len(rows)} of {count} draws were printed")
    if any(rows[number][0] not in CODES for number in rows):
        raise RecordError("a draw holds a code outside 0 to 7")
    return [int(rows[number][0]) for number in range(count)], [rows[number][1] for number in range(count)]


def read_gains(text):
    """Transimpedance, bandwidth and peaking at every gain code printed by the testbench."""
    rows = printed_rows(text, "gain", ["zt_db", "bw_mhz", "peaking_db"])
    if sorted(rows) != list(GAIN_CODES):
        raise RecordError(f"gain codes {sorted(rows)} were printed, 0 to 7 expected")
    return [rows[code] for code in GAIN_CODES]


def read_ambient(text):
    """Full scale and steps, and the worst residual at every gain code, printed by the testbench."""
    found = re.search(r"^ambient full_scale_ua (\S+) sink_step_ua (\S+) source_step_ua (\S+)$", text,
                      re.MULTILINE)
    if not found:
        raise RecordError("the testbench printed no DAC full scale")
    try:
        scale = tuple(float(value) for value in found.groups())
    except ValueError as error:
        raise RecordError(f"garbled DAC line: {found.group(0)}") from error
    rows = printed_rows(text, "ambient gain", ["worst_ua", "worst_mv", "code"])
    if sorted(rows) != list(GAIN_CODES):
        raise RecordError(f"gain codes {sorted(rows)} were printed, 0 to 7 expected")
    return scale, [rows[code] for code in GAIN_CODES]


# Records

def mismatch_record(folder):
    comparator = sample_figures(os.path.join(folder, "blocks"), "comparator", "post.log", ["offset_mv"])
    divider = sample_figures(os.path.join(folder, "blocks"), "divider", "run.log", ["ratio_error_pct"])
    names = [f"{kind}_tau_code{code}_us" for code in CODES for kind in ("replica", "filter")]
    match = sample_figures(os.path.join(folder, "replica_match"), "replica_match", "command.log", names)

    offset_sigma_v = statistics.stdev(comparator["offset_mv"]) * 1e-3
    divider_sigma = statistics.stdev(divider["ratio_error_pct"]) * 1e-2
    replica_sigmas = [replica_error_sigma(match[f"replica_tau_code{code}_us"], match[f"filter_tau_code{code}_us"])
                      for code in CODES]
    replica_sigma = max(replica_sigmas)
    print(f"model_records: sigma of offset {offset_sigma_v * 1e3:.3f} mV, divider "
          f"{divider_sigma * 1e2:.4f} % of VDD, replica against filter {replica_sigma * 1e2:.3f} %",
          file=sys.stderr)

    # Draw every error from a normal spread around zero
    # The same normal draws serve both sets of spreads, scaled by each set's sigmas.
    normal = np.random.default_rng(SEED).standard_normal((DRAWS, 3))
    spread_sets = {
        "measured": [offset_sigma_v, divider_sigma, replica_sigma],
        "row limits": LIMIT_SIGMAS,
    }

    body = []
    for corner in CORNERS:
        parameters, run, fit = fit_run(folder, corner)
        for label, sigmas in spread_sets.items():
            path = os.path.join(folder, f"draws_{label.replace(' ', '_')}.txt")
            np.savetxt(path, normal * np.array(sigmas), fmt="%.6e")
            print(f"model_records: {DRAWS} draws at {corner}, {label} spreads", file=sys.stderr, flush=True)
            codes, bandwidth = read_draws(run_testbench(parameters, [f"+draws={path}"]), DRAWS)
            spread = distribution(bandwidth)
            counts = {code: codes.count(code) for code in sorted(set(codes))}
            margin, in_sigma = threshold_margin(read_parameters(parameters), int(fit["model_code"]), sigmas)
            body.append([
                corner,
                label,
                f"``{os.path.relpath(run, ROOT)}``",
                f"{fit['model_bw_mhz']:.4f} at code {int(fit['model_code'])}",
                f"{spread['least']:.4f} / {spread['mean']:.4f} / {spread['greatest']:.4f}",
                f"{spread['mean'] - 3 * spread['sigma']:.4f} to {spread['mean'] + 3 * spread['sigma']:.4f}",
                f"{100 * spread['yield']:.1f} %",
                ", ".join(f"{code}: {count}" for code, count in counts.items()),
                f"{100 * margin:.2f} %, {in_sigma:.1f} sigma",
            ])

    spreads = [
        ["Comparator offset", f"{offset_sigma_v * 1e3:.3f} mV",
         f"comparator bench, {len(comparator['offset_mv'])} samples at slow, "
         f"``{os.path.relpath(os.path.join(folder, 'blocks'), ROOT)}``"],
        ["Divider ratio error", f"{divider_sigma * 1e2:.4f} % of VDD",
         f"divider bench, {len(divider['ratio_error_pct'])} samples at slow, "
         f"``{os.path.relpath(os.path.join(folder, 'blocks'), ROOT)}``"],
        ["Replica against filter", f"{replica_sigma * 1e2:.3f} %",
         f"replica_match bench, {len(match['replica_tau_code0_us'])} samples at slow, the largest "
         f"of the eight codes ({min(replica_sigmas) * 1e2:.3f} to {replica_sigma * 1e2:.3f} %), "
         f"``{os.path.relpath(os.path.join(folder, 'replica_match'), ROOT)}``"],
    ]
    limits = [["Comparator offset", f"{LIMIT_SIGMAS[0] * 1e3:.3f} mV", "the comparator_offset row, 5 mV at 3 sigma"],
              ["Divider ratio error", f"{LIMIT_SIGMAS[1] * 1e2:.4f} % of VDD", "the divider_ratio row, 0.5 % at 3 sigma"],
              ["Replica against filter", f"{LIMIT_SIGMAS[2] * 1e2:.3f} %",
               "1 % at 3 sigma, the calibration budget of SABRIT architecture (Calibration)"]]
    lines = [f"Runs on the sources of commit {source_commit()}, {DRAWS} draws with seed {SEED}.", ""]
    lines += ["Measured spreads:", ""]
    lines += list_table(["Error", "Sigma drawn", "Measured by"], spreads, [22, 16, 62])
    lines += ["", "Spreads at the row limits:", ""]
    lines += list_table(["Error", "Sigma drawn", "Taken from"], limits, [22, 16, 62])
    lines += ["", "Bandwidth after calibration:", ""]
    lines += list_table(["Corner", "Spreads", "Model fitted in", "No error (MHz)",
                         "Bandwidth (MHz), least / mean / greatest", "Mean ± 3 sigma (MHz)",
                         "Inside 0.88 to 1.12 MHz", "Codes (code: draws)", "Nearest threshold"],
                        body, [7, 7, 20, 10, 17, 13, 8, 8, 10])
    logs = [os.path.join(folder, name) for name in
            [f"fit_{corner}.log" for corner in CORNERS] + ["blocks.log", "replica_match.log"]]
    lines += ["", "Rows missed in these runs:", ""]
    lines += [f"- {line}" for line in missed_rows(logs)] or ["- none"]
    return lines


def listed(parameters, name, count, scale, digits):
    return ", ".join(f"{parameters[f'{name}[{index}]'] * scale:.{digits}f}" for index in range(count))


def fit_table(folder):
    """Fitted parameters at every corner, one row a parameter."""
    fitted = {corner: read_parameters(fit_run(folder, corner)[0]) for corner in CORNERS}
    rows = [
        ("Resistor unit (Ohm)", lambda p: f"{p['r_unit_ohm']:.1f}"),
        ("R3 switch, fraction of R3 (%)", lambda p: f"{100 * p['r3_switch_fraction']:.3f}"),
        ("MIM unit (fF)", lambda p: f"{p['c_unit_f'] * 1e15:.2f}"),
        ("C1 fixed part (units)", lambda p: f"{p['c1_fixed_units']:.2f}"),
        ("C1 segments (units)", lambda p: listed(p, "c1_segment_units", 7, 1, 2)),
        ("C2 fixed part (units)", lambda p: f"{p['c2_fixed_units']:.2f}"),
        ("C2 segments (units)", lambda p: listed(p, "c2_segment_units", 7, 1, 2)),
        ("Amplifier DC gain (V/V)", lambda p: f"{p['amp_dc_gain']:.0f}"),
        ("Amplifier unity-gain frequency (MHz)", lambda p: f"{p['amp_ugf_hz'] * 1e-6:.1f}"),
        ("Replica time constant, codes 0 to 7 (us)", lambda p: listed(p, "replica_fitted_tau_s", 8, 1e6, 4)),
        ("Divider ratio", lambda p: f"{p['divider_ratio']:.5f}"),
        ("Core current (mA)", lambda p: f"{p['idd_core_a'] * 1e3:.3f}"),
        ("Divider current (uA)", lambda p: f"{p['idd_divider_a'] * 1e6:.1f}"),
        ("Comparator mean current (uA)", lambda p: f"{p['idd_comparator_a'] * 1e6:.2f}"),
    ]
    body = [[label] + [value(fitted[corner]) for corner in CORNERS] for label, value in rows]
    return list_table(["Parameter"] + CORNERS, body, [28, 24, 24, 24])


def gain_record(folder):
    lines = [f"Runs on the sources of commit {source_commit()}.", "", "Fitted parameters:", ""]
    lines += fit_table(folder) + [""]
    for corner in CORNERS:
        parameters, run, fit = fit_run(folder, corner)
        print(f"model_records: gain codes at {corner}", file=sys.stderr, flush=True)
        rows = read_gains(run_testbench(parameters, ["+gains"]))
        circuit_log = os.path.join(folder, f"zt_{corner}", "spec", "zt", corner, "post.log")
        circuit = figures(circuit_log, [f"zt_code{code}_db" for code in GAIN_CODES])
        circuit_db = [circuit[f"zt_code{code}_db"] for code in GAIN_CODES]
        body = []
        for code in GAIN_CODES:
            zt_db, bw_mhz, peaking_db = rows[code]
            step = "" if code == 0 else f"{zt_db - rows[code - 1][0]:.3f}"
            circuit_step = "" if code == 0 else f"{circuit_db[code] - circuit_db[code - 1]:.3f}"
            body.append([str(code), f"{zt_db:.3f}", f"{circuit_db[code]:.3f}", step, circuit_step,
                         f"{bw_mhz:.4f}", f"{peaking_db:.3f}"])
        lines += [f"{corner}: model fitted in ``{os.path.relpath(run, ROOT)}`` (worst bandwidth error "
                  f"{fit['bw_error_pct']:.2f} % at code {int(fit['bw_error_code'])}) and calibrated to code "
                  f"{int(fit['model_code'])}, circuit from "
                  f"``{os.path.relpath(os.path.dirname(circuit_log), ROOT)}`` at capacitor code 3.", ""]
        lines += list_table(["Gain code", "Model ZT (dBΩ)", "Circuit ZT (dBΩ)", "Model step (dB)",
                             "Circuit step (dB)", "Model bandwidth (MHz)", "Model peaking (dB)"],
                            body, [10, 14, 14, 14, 14, 16, 14])
        lines += [""]
    logs = [os.path.join(folder, f"{kind}_{corner}.log") for kind in ("fit", "zt") for corner in CORNERS]
    lines += ["Rows missed in these runs:", ""]
    lines += [f"- {line}" for line in missed_rows(logs)] or ["- none"]
    return lines


def ambient_record(folder):
    lines = [f"Runs on the sources of commit {source_commit()}.", ""]
    for corner in CORNERS:
        parameters, run, fit = fit_run(folder, corner)
        print(f"model_records: ambient range at {corner}", file=sys.stderr, flush=True)
        (full_scale, sink, source), rows = read_ambient(run_testbench(parameters, ["+ambient"]))
        body = [[str(code), f"{worst_ua:+.4f}", f"{worst_mv:+.2f}", str(int(found_code))]
                for code, (worst_ua, worst_mv, found_code) in zip(GAIN_CODES, rows)]
        lines += [f"{corner}: model fitted in ``{os.path.relpath(run, ROOT)}`` and calibrated to code "
                  f"{int(fit['model_code'])}. The DAC's fitted steps are {sink:.4f} µA (sink) and "
                  f"{source:.4f} µA (source), and its full scale {full_scale:.2f} µA.", ""]
        lines += list_table(["Gain code", "Worst residual (µA)", "Output (mV)", "At ALC code"],
                            body, [10, 18, 14, 12])
        lines += [""]
    logs = [os.path.join(folder, f"fit_{corner}.log") for corner in CORNERS]
    lines += ["Rows missed in these runs:", ""]
    lines += [f"- {line}" for line in missed_rows(logs)] or ["- none"]
    return lines


RECORDS = {"mismatch": mismatch_record, "gain": gain_record, "ambient": ambient_record}


def main(argv):
    if len(argv) != 4 or argv[1] not in RECORDS:
        print("usage: model_records.py mismatch|gain|ambient DOCUMENT FOLDER", file=sys.stderr)
        return 2
    mode, document, folder = argv[1:]
    lines = RECORDS[mode](folder)
    write_record(document, f"model {mode}", [line.rstrip() for line in lines], f"make model-{mode}",
                 tool="tools/model_records.py")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except RecordError as error:
        print(f"model_records: {error}", file=sys.stderr)
        sys.exit(1)
