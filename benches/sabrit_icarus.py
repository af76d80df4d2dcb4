"""SABRIT Icarus bench helpers"""

import os
import re
import subprocess
import sys

from sabrit_bench import HERE, ROOT
from sabrit_measure import MeasureError

SUMMARY = re.compile(r"^\s*([a-z_]+)\s*=\s*(\S*)\s*$")


def logic_sources(root=ROOT):
    """The logic's sources and the model, as the Makefile lists them."""
    result = subprocess.run(["make", "-s", "--no-print-directory", "-C", root, "sources"],
                            capture_output=True, text=True, check=False)
    if result.returncode != 0:
        raise MeasureError(f"make sources failed: {result.stderr.strip()}")
    return parse_sources(result.stdout, root)


def parse_sources(text, root):
    """RTL files and the one model file from lines 'rtl FILE' and 'model FILE'."""
    rtl = []
    models = []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in ("rtl", "model"):
            raise MeasureError(f"unexpected source line '{line}'")
        path = os.path.join(root, fields[1])
        if fields[0] == "rtl" and not os.path.isfile(path):
            raise MeasureError(f"RTL source {fields[1]} does not exist")
        (rtl if fields[0] == "rtl" else models).append(path)
    if not rtl or len(models) != 1:
        raise MeasureError(f"{len(rtl)} RTL files and {len(models)} model files listed")
    return rtl, models[0]


def run_icarus(folder, top, sources, bench):
    """Compile a testbench in benches/ with Icarus, run it, and return its output."""
    image = os.path.join(folder, f"{top}.vvp")
    log_path = os.path.join(folder, f"{top}.log")
    print(f"{bench}: compiling {top}", file=sys.stderr, flush=True)
    with open(log_path, "w") as log:
        result = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", image, *sources,
                                 os.path.join(HERE, f"{top}.sv")],
                                cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=False)
    if result.returncode != 0:
        raise MeasureError(f"iverilog failed on {top}; see {top}.log")

    print(f"{bench}: running {top}", file=sys.stderr, flush=True)
    with open(log_path, "a") as log:
        result = subprocess.run(["vvp", "-n", image], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, check=False)
    with open(log_path) as log:
        text = log.read()
    if result.returncode != 0:
        raise MeasureError(f"vvp failed on {top} with code {result.returncode}; see {top}.log")
    return text


def read_summary(text, names):
    """Counts printed as 'name = N', each exactly once, in a testbench's output."""
    found = {}
    for line in text.splitlines():
        match = SUMMARY.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise MeasureError(f"{name} is printed twice")
        if not value.isdigit():
            raise MeasureError(f"{name} is '{value}', not a count")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the output has no {', '.join(missing)}")
    return found


def listed(text, tag):
    """Items of the lines that begin with a tag word, such as FAIL."""
    return [line[len(tag):].strip() for line in text.splitlines() if line.startswith(tag + " ")]


def tally(text, count, total, tag):
    """A count and its total from a testbench summary, with each counted item listed on a tag line."""
    summary = read_summary(text, [total, count])
    items = listed(text, tag)
    if summary[total] == 0:
        raise MeasureError(f"{total} is 0, so the testbench judged nothing")
    if len(items) != summary[count]:
        raise MeasureError(f"{summary[count]} {count} counted, {len(items)} listed")
    return summary, items


def report(bench, summary, items, verb):
    """Name each listed item on stderr and print the summary as figures."""
    for item in items:
        print(f"{bench}: {verb} {item}", file=sys.stderr)
    for name, value in summary.items():
        print(f"{name} = {value}")
