"""SABRIT model bench"""

import math
import os
import re
import subprocess
import sys

import numpy as np

from sabrit_bench import ROOT, fill, fixture, simulate
from sabrit_measure import MeasureError, bandwidth_and_peaking, first_rise, read_wrdata

CODES = range(8)
SEGMENTS = range(7)
NOMINAL_GAIN = 4
TESTBENCH = os.path.join(ROOT, "build", "sabrit_model_tb.vvp")
PARAMETERS = "model_parameters.txt"

# Replica trial timing, as sabrit_cal runs it
CHARGE_START = 0.3e-6
EDGE = 1e-9
STROBE = 1.6e-6
STOP = 2.0e-6
TRIAL = 1.2e-6


# Fits

def time_constant(time, voltage, start, vdd, level):
    """Time constant of an exponential charge toward vdd from 0 at start, from its crossing of level."""
    if not 0 < level < vdd:
        raise MeasureError(f"level {level:g} V lies outside 0 to {vdd:g} V")
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    after = time >= start
    crossing = first_rise(time[after], voltage[after], level)
    return (crossing - start) / math.log(vdd / (vdd - level))


def bank_units(capacitance, unit):
    """Fixed part and segments of a thermometer bank, in units, from its capacitance at every code."""
    if len(capacitance) != len(CODES):
        raise MeasureError(f"need {len(CODES)} codes, got {len(capacitance)}")
    if unit <= 0:
        raise MeasureError("the unit capacitance is not positive")
    units = [value / unit for value in capacitance]
    segments = [later - earlier for earlier, later in zip(units, units[1:])]
    if units[0] <= 0 or min(segments) <= 0:
        raise MeasureError(f"the bank does not rise with the code: {units}")
    return units[0], segments


def gain_and_ugf(frequency, gain):
    """Low-frequency gain and the first downward unity-gain crossing, interpolated in log-log."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if len(frequency) < 2 or np.any(gain <= 0):
        raise MeasureError("the core's response is empty or not positive")
    if gain[0] <= 1:
        raise MeasureError("the core has no gain at the lowest frequency")
    below = np.nonzero(gain <= 1)[0]
    if len(below) == 0:
        raise MeasureError("the core's gain never falls to unity")
    upper = below[0]
    lower = upper - 1
    log_gain = np.log10(gain[[lower, upper]])
    log_f = np.log10(frequency[[lower, upper]])
    ugf = 10 ** (log_f[0] - log_gain[0] * (log_f[1] - log_f[0]) / (log_gain[1] - log_gain[0]))
    return float(gain[0]), float(ugf)


def mean_current(time, current, start, stop):
    """Average of a current over a window, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples from {start:g} to {stop:g} s")
    return float(np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def alc_step(zero, full, codes=255):
    """End-point step of a DAC output from its current at code 0 and at full scale."""
    step = (float(full) - float(zero)) / codes
    if not step > 0:
        raise MeasureError(f"the DAC's output does not rise from {zero:g} A to {full:g} A")
    return step


# Model output

def read_figures(text, names):
    """Figures printed as "name = number"; every name must be there once and parse."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise MeasureError(f"{name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError as error:
            raise MeasureError(f"{name} = {value} is not a number") from error
        if not math.isfinite(found[name]):
            raise MeasureError(f"{name} = {value} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"missing figures {missing}")
    return found


def worst_error(model_bw, circuit_bw):
    """Largest absolute error of the model against the circuit in %, and its code."""
    if len(model_bw) != len(circuit_bw) or not model_bw:
        raise MeasureError("the model and the circuit differ in their codes")
    errors = [100 * (model / circuit - 1) for model, circuit in zip(model_bw, circuit_bw)]
    code = max(range(len(errors)), key=lambda index: abs(errors[index]))
    return abs(errors[code]), code


def write_parameters(path, parameters, corner):
    with open(path, "w") as handle:
        handle.write(f"# SABRIT model parameters fitted at corner {corner} by benches/model.py\n")
        for name, value in parameters.items():
            handle.write(f"{name} {value:.6e}\n")


def run_model(path, extra=()):
    """Run the model's own calibration in Icarus; a failed run stops the bench."""
    if not os.path.exists(TESTBENCH):
        raise MeasureError(f"{TESTBENCH} is not built; run make")
    result = subprocess.run(["vvp", "-n", TESTBENCH, f"+parameters={path}", *extra],
                            capture_output=True, text=True, check=False)
    if result.returncode != 0 or "FATAL" in result.stdout or "FATAL" in result.stderr:
        raise MeasureError(f"the model's run failed:\n{result.stdout}{result.stderr}")
    return result.stdout


# Decks

def code_sources(prefix, code):
    """Thermometer lines t0..t6 and their complements for one bank, held at a code."""
    lines = []
    for bit in SEGMENTS:
        on = code > bit
        lines.append(f"V{prefix}t{bit} {prefix}t{bit} 0 {'{vdd}' if on else '0'}")
        lines.append(f"V{prefix}tb{bit} {prefix}tb{bit} 0 {'0' if on else '{vdd}'}")
    return lines


def thermometer(prefix):
    return " ".join([f"{prefix}t{bit}" for bit in SEGMENTS] + [f"{prefix}tb{bit}" for bit in SEGMENTS])


def bank_fields():
    lines, vectors, names = [], [], []
    for code in CODES:
        lines.append(f"* Code {code}")
        lines += code_sources(f"k{code}", code)
        lines.append(f"Vc1p{code} c1p{code} 0 dc 0.6 ac 0.5")
        lines.append(f"Vc1n{code} c1n{code} 0 dc 0.6 ac 0.5 180")
        lines.append(f"Xc1_{code} c1p{code} c1n{code} {thermometer(f'k{code}')} vdd 0 sabrit_c1_bank")
        lines.append(f"Vc2o{code} c2o{code} 0 dc 0.6 ac 1")
        lines.append(f"Xc2_{code} c2g{code} c2o{code} {thermometer(f'k{code}')} vdd 0 sabrit_c2_bank")
        lines.append(f"Vc2g{code} c2g{code} cm 0")
        lines.append("")
        vectors.append(f"let c1_code{code} = abs(imag(i(vc1p{code}))) / omega")
        vectors.append(f"let c2_code{code} = abs(imag(i(vc2g{code}))) / omega")
        names += [f"c1_code{code}", f"c2_code{code}"]
    return "\n".join(lines), "\n".join(vectors), " ".join(names)


def replica_field():
    lines = []
    for code in CODES:
        lines.append(f"* Code {code}")
        lines += code_sources(f"r{code}", code)
        lines.append(f"Xreplica{code} vrep{code} vhalf{code} chgb dis pd pdb {thermometer(f'r{code}')} "
                     f"vdd_rep 0 sabrit_replica")
        lines.append("")
    return "\n".join(lines)


# Fit from the block runs

def fit(folder, vdd):
    elements = read_wrdata(os.path.join(folder, "model_elements.dat"),
                           ["c_unit", "r2_ohm", "r3_ohm"] +
                           [f"c{bank}_code{code}" for bank in (1, 2) for code in CODES], min_samples=1)
    value = {name: float(column[0]) for name, column in elements.items()}
    c_unit = value["c_unit"]
    r_unit = value["r2_ohm"]
    c1_fixed, c1_segments = bank_units([value[f"c1_code{code}"] for code in CODES], c_unit)
    c2_fixed, c2_segments = bank_units([value[f"c2_code{code}"] for code in CODES], c_unit)

    core = read_wrdata(os.path.join(folder, "model_core.dat"), ["frequency", "gain"])
    dc_gain, ugf = gain_and_ugf(core["frequency"], core["gain"])
    supply = read_wrdata(os.path.join(folder, "model_current.dat"),
                         ["idd_core", "idd_alc", "sink_zero", "source_zero"], min_samples=1)
    full = read_wrdata(os.path.join(folder, "model_alc.dat"), ["sink_full", "source_full"], min_samples=1)
    sink_step = alc_step(supply["sink_zero"][0], full["sink_full"][0])
    source_step = alc_step(supply["source_zero"][0], full["source_full"][0])

    names = [f"v(vrep{code})" for code in CODES] + ["v(vhalf3)", "idd_replicas", "idd_comparator"]
    replica = read_wrdata(os.path.join(folder, "model_replica.dat"), ["time"] + names)
    time = replica["time"]
    start = CHARGE_START + EDGE / 2
    taus = [time_constant(time, replica[f"v(vrep{code})"], start, vdd, vdd / 2) for code in CODES]
    held = time < CHARGE_START
    divider = mean_current(time, replica["idd_replicas"], 0.25e-6, CHARGE_START) / len(CODES)
    comparator = mean_current(time, replica["idd_comparator"], STROBE - 0.1e-6, STROBE + 0.3e-6)
    comparator *= 0.4e-6 / TRIAL
    ratio = float(np.mean(replica["v(vhalf3)"][held][-5:])) / vdd

    parameters = {
        "vdd": vdd,
        "r_unit_ohm": r_unit,
        "r3_switch_fraction": value["r3_ohm"] / (10 * r_unit) - 1,
        "c_unit_f": c_unit,
        "c1_fixed_units": c1_fixed,
        "c2_fixed_units": c2_fixed,
    }
    parameters.update({f"c1_segment_units[{bit}]": c1_segments[bit] for bit in SEGMENTS})
    parameters.update({f"c2_segment_units[{bit}]": c2_segments[bit] for bit in SEGMENTS})
    parameters.update({
        "amp_dc_gain": dc_gain,
        "amp_ugf_hz": ugf,
        "divider_ratio": ratio,
        "idd_core_a": float(supply["idd_core"][0]),
        "idd_alc_a": float(supply["idd_alc"][0]),
        "alc_sink_step_a": sink_step,
        "alc_source_step_a": source_step,
        "idd_divider_a": divider,
        "idd_comparator_a": comparator,
    })
    parameters.update({f"replica_fitted_tau_s[{code}]": taus[code] for code in CODES})
    return parameters


def deck_values():
    banks, vectors, names = bank_fields()
    return {
        "HEADER": os.environ["SIGNOFF_HEADER"],
        "NETLIST": os.environ["SIGNOFF_NETLIST"],
        "BANKS": banks,
        "BANKVECTORS": vectors,
        "BANKNAMES": names,
        "REPLICAS": replica_field(),
        "START": f"{CHARGE_START:g}",
        "STARTEND": f"{CHARGE_START + EDGE:g}",
        "STROBE": f"{STROBE:g}",
        "STOP": f"{STOP:g}",
        "SAVED": " ".join([f"v(vrep{code})" for code in CODES] + ["v(vhalf3)"]),
        "FIXTURE": fixture(),
    }


def fit_blocks(folder, values, bench):
    """Run the block decks in the run folder and fit the model's parameters."""
    simulate(folder, "model_blocks", fill("model_blocks.sp", values), bench)
    simulate(folder, "model_replica", fill("model_replica.sp", values), bench)
    return fit(folder, float(os.environ["SIGNOFF_VDD"]))


def main():
    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    values = deck_values()

    # Fit the blocks
    parameters = fit_blocks(folder, values, "model")
    path = os.path.join(folder, PARAMETERS)
    write_parameters(path, parameters, corner)
    for name, value in parameters.items():
        print(f"model: {name} {value:.5g}", file=sys.stderr)

    # Calibrate the model
    print("model: running the model's calibration in Icarus", file=sys.stderr, flush=True)
    output = run_model(path)
    with open(os.path.join(folder, "model_tb.log"), "w") as handle:
        handle.write(output)
    figures = read_figures(output, ["model_code", "model_bw_mhz"] +
                           [f"model_bw_code{code}_mhz" for code in CODES])
    model_code = int(figures["model_code"])
    if model_code not in CODES or model_code != figures["model_code"]:
        raise MeasureError(f"the model held code {figures['model_code']}")

    # Sweep the circuit
    simulate(folder, "model_circuit", fill("model_circuit.sp", values), "model")
    circuit_bw = []
    for code in CODES:
        sweep = read_wrdata(os.path.join(folder, f"circuit_code{code}"), ["frequency", "zt_ohm"])
        circuit_bw.append(bandwidth_and_peaking(sweep["frequency"], sweep["zt_ohm"])[0] / 1e6)
    model_bw = [figures[f"model_bw_code{code}_mhz"] for code in CODES]
    error, worst_code = worst_error(model_bw, circuit_bw)

    for code in CODES:
        print(f"circuit_bw_code{code}_mhz = {circuit_bw[code]:.4f}")
        print(f"model_bw_code{code}_mhz = {model_bw[code]:.4f}")
    print(f"bw_error_pct = {error:.2f}")
    print(f"bw_error_code = {worst_code}")
    print(f"model_code = {model_code}")
    print(f"model_bw_mhz = {figures['model_bw_mhz']:.4f}")
    print(f"circuit_bw_mhz = {circuit_bw[model_code]:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
