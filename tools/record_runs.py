#!/usr/bin/env python3
"""Record of the crossing and mismatch runs"""

import csv
import os
import re
import statistics
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)

CONFIGS = {
    "crossings": "crossings/sabrit_crossings.toml",
    "mismatch": "signoff/sabrit.toml",
}
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
MISMATCH_ROWS = {
    "bandwidth": "bandwidth_mismatch",
    "peaking": "peaking_mismatch",
    "code": "calibrated_code_mismatch",
}


class RecordError(Exception):
    """Output of a run that cannot be recorded."""


# Sign-off output

def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error


def row_names(config):
    """Name of every row by the words that sign-off prints for it, through the includes."""
    names = {}
    pending = [config]
    while pending:
        path = pending.pop()
        try:
            with open(os.path.join(ROOT, path), "rb") as handle:
                entries = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RecordError(f"cannot read {path}: {error}") from error
        included = entries.get("include", [])
        pending += [included] if isinstance(included, str) else included
        for row in entries.get("spec", []):
            names[row.get("about") or row["name"]] = row["name"]
    return names


def read_table(path):
    """Rows of a sign-off table.md, each a dict keyed by the table's columns."""
    lines = [line.strip() for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 2 or split_row(lines[0]) != TABLE_COLUMNS:
        raise RecordError(f"{path}: not a sign-off table")
    rows = []
    for line in lines[2:]:
        cells = split_row(line)
        if len(cells) != len(TABLE_COLUMNS):
            raise RecordError(f"{path}: a row has {len(cells)} cells, {len(TABLE_COLUMNS)} expected")
        rows.append(dict(zip(TABLE_COLUMNS, cells)))
    return rows


def split_row(line):
    if not (line.startswith("|") and line.endswith("|")):
        raise RecordError(f"not a table row: {line[:60]}")
    cells = re.split(r"(?<!\\)\|", line[1:-1])
    return [cell.strip().replace(r"\|", "|") for cell in cells]


def read_values(path):
    """Values of a sign-off values.csv as (row, where, value, unit)."""
    text = read_text(path)
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != VALUE_COLUMNS:
        raise RecordError(f"{path}: not a sign-off values table")
    values = []
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(VALUE_COLUMNS):
            raise RecordError(f"{path}:{number}: {len(fields)} fields")
        try:
            value = float(fields[2])
        except ValueError as error:
            raise RecordError(f"{path}:{number}: {error}") from error
        values.append((fields[0], fields[1], value, fields[3]))
    return values


def read_log(path):
    """Row verdicts and failed runs from the printed output of one signoff sim."""
    text = read_text(path)
    if "Not a sign-off." not in text:
        raise RecordError(f"{path}: the run did not finish")
    verdicts = {}
    failures = []
    for line in text.splitlines():
        found = re.match(r"row (\w+), ([^:]+): (.*)$", line)
        summary = re.match(r"\w+ [^:]*: (.*)$", line)
        if found:
            verdicts[found.group(1)] = (found.group(2), found.group(3))
        elif summary and not line.startswith("Not a sign-off") and not re.match(r"[\w.]+=", summary.group(1)):
            # Take a summary that is not a list of name=value figures as the fault of its run.
            failures.append(line.strip())
    return verdicts, failures


# Figures

def spread(numbers):
    """Least, mean, greatest and sigma of a set of samples."""
    if len(numbers) < 2:
        raise RecordError("a spread needs two samples or more")
    return min(numbers), statistics.fmean(numbers), max(numbers), statistics.stdev(numbers)


def code_counts(numbers):
    counts = {}
    for number in numbers:
        if number != round(number):
            raise RecordError(f"capacitor code {number} is not a whole number")
        counts[int(round(number))] = counts.get(int(round(number)), 0) + 1
    return dict(sorted(counts.items()))


def cell_of(row):
    status = row["Status"]
    if status.startswith("not measured"):
        return "no value"
    if row["Least"] != row["Greatest"] and "3sigma" in row["Where"]:
        text = f"{row['Least']} to {row['Greatest']}"
    else:
        text = row["Worst"]
    if status.startswith("missed"):
        text += " (missed)"
    if status.endswith("(stretch)"):
        text += " (printed)"
    return text


# Tables

def list_table(header, body, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines


def crossing_record(folders):
    """Table of every row at every crossing, and the runs that failed."""
    names = row_names(CONFIGS["crossings"])
    corners = [os.path.basename(os.path.normpath(folder)) for folder in folders]
    cells = {}
    limits = {}
    order = []
    failures = []
    for corner, folder in zip(corners, folders):
        for part in ("benches", "stability", "mismatch"):
            print(f"record_runs: reading {corner} {part}", file=sys.stderr)
            verdicts, failed = read_log(os.path.join(folder, f"{part}.log"))
            failures += [f"{corner}, {part}: {line}" for line in failed]
            for row in read_table(os.path.join(folder, part, "spec", "table.md")):
                name = names.get(row["Row"])
                if name is None:
                    raise RecordError(f"{corner}: no row is about '{row['Row']}'")
                if name not in order:
                    order.append(name)
                limits[name] = "printed" if row["Limit"] == "no limit" else f"{row['Limit']} {row['Unit']}".strip()
                cells[name, corner] = cell_of(row)
                status, text = verdicts.get(name, ("", ""))
                if status.startswith("not measured"):
                    failures.append(f"{corner}, {name}: {text}")
    body = [[name, limits[name]] + [cells.get((name, corner), "not run") for corner in corners]
            for name in order]
    lines = list_table(["Row", "Limit"] + corners, body, [22, 18] + [15] * len(corners))
    lines += ["", "Runs that failed or gave no value:", ""]
    lines += [f"- {line}" for line in failures] or ["- none"]
    return lines


def mismatch_record(folders):
    """Spread of bandwidth, peaking and code over the samples at each corner."""
    body = []
    notes = []
    for folder in folders:
        corner = os.path.basename(os.path.normpath(folder))
        print(f"record_runs: reading {corner}", file=sys.stderr)
        verdicts, failed = read_log(os.path.join(folder, "cal.log"))
        values = read_values(os.path.join(folder, "cal", "spec", "values.csv"))
        samples = {}
        for key, row in MISMATCH_ROWS.items():
            samples[key] = [value for name, where, value, _ in values
                            if name == row and re.search(r"\bsample \d+$", where)]
        missed = [f"{name} {status}" for name, (status, _) in verdicts.items()
                  if not status.startswith(("met", "measured"))]
        notes += [f"{corner}: {line}" for line in failed]
        notes += [f"{corner}, {name}: {text}" for name, (status, text) in verdicts.items()
                  if status.startswith("not measured")]
        if not all(len(numbers) >= 2 for numbers in samples.values()):
            body.append([corner, str(len(samples["bandwidth"])), "no value", "no value", "no value",
                         ", ".join(missed) or "none"])
            continue
        least, mean, greatest, sigma = spread(samples["bandwidth"])
        peaking = spread(samples["peaking"])
        codes = code_counts(samples["code"])
        body.append([
            corner,
            str(len(samples["bandwidth"])),
            f"{least:.3f} / {mean:.3f} / {greatest:.3f} (sigma {sigma:.4f})",
            f"{peaking[0]:.3f} / {peaking[2]:.3f}",
            ", ".join(f"{code}: {count}" for code, count in codes.items()),
            ", ".join(missed) or "none",
        ])
    lines = list_table(["Corner", "Samples", "Bandwidth (MHz), least / mean / greatest",
                        "Peaking (dB), least / greatest", "Codes (code: samples)", "Rows missed"],
                       body, [10, 8, 30, 16, 16, 20])
    lines += ["", "Runs that failed or gave no value:", ""]
    lines += [f"- {line}" for line in notes] or ["- none"]
    return lines


# Document

def replace_section(text, name, lines, command, tool="tools/record_runs.py"):
    """Put lines between the begin and end comments of a named section."""
    begin = f".. {name} record begins"
    end = f".. {name} record ends"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise RecordError(f"the document has no single '{begin}' ... '{end}' section")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    stamp = [f".. Generated by {tool} from the output of {command}. Do not edit.", ""]
    return head + begin + "\n\n" + "\n".join(stamp + lines) + "\n\n" + end + tail


def write_record(document, name, lines, command, tool="tools/record_runs.py"):
    """Write a record into its section of a document."""
    text = replace_section(read_text(document), name, lines, command, tool)
    with open(document, "w", encoding="utf-8") as handle:
        handle.write(text)
    print(f"{os.path.basename(tool)}: wrote the {name} record into {document}", file=sys.stderr)


def main(argv):
    if len(argv) < 4 or argv[1] not in CONFIGS:
        print("usage: record_runs.py crossings|mismatch DOCUMENT FOLDER ...", file=sys.stderr)
        return 2
    mode, document, folders = argv[1], argv[2], argv[3:]
    lines = crossing_record(folders) if mode == "crossings" else mismatch_record(folders)
    write_record(document, mode, lines, f"make {mode}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except RecordError as error:
        print(f"record_runs: {error}", file=sys.stderr)
        sys.exit(1)
