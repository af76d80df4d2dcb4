"""SABRIT start-up bench"""

import os
import sys

import numpy as np

from sabrit_bench import SCHEMATIC, fill, fixture, simulate
from sabrit_measure import MeasureError, read_wrdata, settle_time
from sabrit_probe import (CORE, HEADERS, REFERENCE_DIODE, ProbeError, devices_in_role, flatten, length,
                          parse, read_with_includes, width, write_probed)

# Reference current that the fixture draws out of ibias (A)
REFERENCE_CURRENT = 10e-6

# Output common-mode window (V)
# It is the output window of the plan at slow. Eight mismatch samples at slow
# and at fast ended between 0.526 and 0.620 V, and an output pair held at a
# rail or left dead by the mirror (0.15 V) falls outside it.
WINDOW_LOW = 0.35
WINDOW_HIGH = 0.85

# Differential output window (V)
# The amplifier's offset reaches the output with gain 1, because no DC current
# flows in R2 or R3. Eight samples at slow and at fast ended within 7.1 mV, with
# a spread (sigma) of 4.2 mV at slow. 20 mV is about 5 sigma, and an output
# latched at 1.4 V against 0.05 V lies 1.35 V out.
OFFSET_LIMIT = 20e-3

# Header current window, share of the mirror target
# The samples ended between -10.2% (slow) and +13.1% (fast) of the target.
# The corner alone gives -6.7% and +7.7%, and mismatch of the reference diode
# adds a spread of 3 to 4.7%, so 25% holds the worst corner and 3 sigma, while
# a dead mirror reads -100%.
CURRENT_TOLERANCE = 0.25

COLUMNS = ["time", "v(outp)", "v(outn)"] + [probe.name for probe in HEADERS]


def header_targets(schematic=SCHEMATIC, reference_current=REFERENCE_CURRENT):
    """Target current of each header net, from the mirror ratio of the schematic's widths."""
    core = flatten(parse(read_with_includes(schematic)), CORE)
    diodes = devices_in_role(core, REFERENCE_DIODE)
    if len(diodes) != REFERENCE_DIODE.count:
        raise ProbeError(f"the schematic has {len(diodes)} reference diodes, not {REFERENCE_DIODE.count}")
    diode = diodes[0]
    targets = {}
    for probe in HEADERS:
        devices = [device for role in probe.roles for device in devices_in_role(core, role)]
        if not devices:
            raise ProbeError(f"the schematic has no header on {probe.net}")
        if any(length(device) != length(diode) for device in devices):
            raise ProbeError(f"a header on {probe.net} differs in length from the reference diode")
        targets[probe.name] = reference_current * sum(width(device) for device in devices) / width(diode)
    return targets


def settled(record, targets):
    """True at each sample where the outputs and every header current are in their windows."""
    missing = [name for name in ["v(outp)", "v(outn)"] + list(targets) if name not in record]
    if missing:
        raise MeasureError(f"the record has no column {', '.join(missing)}")
    outp = record["v(outp)"]
    outn = record["v(outn)"]
    common = (outp + outn) / 2
    ok = (common >= WINDOW_LOW) & (common <= WINDOW_HIGH) & (np.abs(outp - outn) <= OFFSET_LIMIT)
    for name, target in targets.items():
        ok &= np.abs(record[name] - target) <= CURRENT_TOLERANCE * target
    return ok


def final_values(record, targets):
    """Last value of each windowed quantity, for the spread under mismatch."""
    values = {
        "cm_final_v": (record["v(outp)"][-1] + record["v(outn)"][-1]) / 2,
        "diff_final_mv": 1e3 * (record["v(outp)"][-1] - record["v(outn)"][-1]),
    }
    for name, target in targets.items():
        values[f"{name}_error_pct"] = 100 * (record[name][-1] / target - 1)
    return values


def settle_us(record, targets):
    """Start-up time in us; an error when the record ends outside a window."""
    settle = settle_time(record["time"], settled(record, targets))
    if settle is None:
        raise MeasureError("the outputs and headers are not settled at the end of the run")
    return settle * 1e6


def main():
    folder = os.environ["SIGNOFF_DIR"]
    targets = header_targets()

    # Put a 0 V source in every header net
    print("startup: placing probes", file=sys.stderr, flush=True)
    netlist = os.path.join(folder, "probed.spice")
    for line in write_probed(os.environ["SIGNOFF_NETLIST"], SCHEMATIC, ["headers"], CORE, netlist):
        print(f"startup: {line}", file=sys.stderr)

    # Ramp the supply from a dead circuit
    branches = {probe.name: f"v.xdut.xcore.vprobe_{probe.name}#branch" for probe in HEADERS}
    values = {
        "HEADER": os.environ["SIGNOFF_HEADER"],
        "NETLIST": netlist,
        "FIXTURE": fixture(),
        "SAVES": " ".join(branches.values()),
        "LETS": "\n".join(f"let {name} = {branch}" for name, branch in branches.items()),
        "HEADERS": " ".join(branches),
    }
    simulate(folder, "startup", fill("startup.sp", values), "startup")

    # Judge the record
    record = read_wrdata(os.path.join(folder, "startup.dat"), COLUMNS)
    for name, value in final_values(record, targets).items():
        print(f"{name} = {value:.3f}")
    print(f"settle_us = {settle_us(record, targets):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, ProbeError, KeyError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
