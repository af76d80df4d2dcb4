"""SABRIT waveform measurements"""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    """A record that cannot give a figure."""


# Records

def read_wrdata(path, columns, min_samples=2):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by the header names.  Every line must
    parse and every named column must be present, or MeasureError is raised.
    """
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 1 + min_samples:
        raise MeasureError(f"{path}: fewer than {min_samples} samples")

    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    record = {name: table[:, index] for index, name in enumerate(names)}
    missing = [name for name in columns if name not in record]
    if missing:
        raise MeasureError(f"{path}: missing columns {missing}")
    if np.any(np.diff(record[names[0]]) <= 0):
        raise MeasureError(f"{path}: the time column does not rise")
    return record


def write_columns(path, columns):
    """Write equal-length columns under a header line, in the layout that read_wrdata reads."""
    names = list(columns)
    table = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in table:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def uniform(time, value, start, stop, points):
    """Resample a waveform on a uniform grid over [start, stop)."""
    slack = 1e-6 * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack or stop <= start:
        raise MeasureError(f"window {start:.3e} to {stop:.3e} s lies outside the record "
                           f"{time[0]:.3e} to {time[-1]:.3e} s")
    grid = start + (stop - start) * np.arange(points) / points
    return np.interp(grid, time, value)


# Spectra

def tone_phasors(time, value, frequencies, start, window, points=8192):
    """Complex amplitude of each tone over a window that holds whole periods of every tone."""
    for frequency in frequencies:
        periods = frequency * window
        if frequency <= 0 or abs(periods - round(periods)) > 1e-6 * max(1.0, periods):
            raise MeasureError(f"{frequency:g} Hz has no whole number of periods in {window:g} s")
    samples = uniform(time, value, start, start + window, points)
    phase = 2 * math.pi * np.arange(points) / points
    result = []
    for frequency in frequencies:
        bin_index = round(frequency * window)
        if bin_index >= points // 2:
            raise MeasureError(f"{frequency:g} Hz is above half the resampling rate")
        result.append(2.0 / points * np.sum(samples * np.exp(-1j * bin_index * phase)))
    return np.array(result)


def transfer(time, output, current, frequencies, start, window):
    """Transimpedance phasor of each tone: output over input current."""
    out = tone_phasors(time, output, frequencies, start, window)
    inp = tone_phasors(time, current, frequencies, start, window)
    if np.any(np.abs(inp) == 0):
        raise MeasureError("a tone is missing from the input current")
    return out / inp


# Filter figures

def bandwidth_and_peaking(frequencies, magnitudes):
    """-3 dB frequency and peaking of a low-pass response sampled at tones.

    The lowest tone is the reference.  Peaking is the highest response over
    every tone, the reference included, so it is never negative.  The -3 dB
    frequency is the half-power point, interpolated in dB over log frequency
    between the two tones that bracket the first crossing.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    magnitudes = np.asarray(magnitudes, dtype=float)
    if len(frequencies) < 3 or len(frequencies) != len(magnitudes):
        raise MeasureError("need at least three tones, each with a magnitude")
    if not np.all(np.isfinite(magnitudes)) or np.any(magnitudes <= 0):
        raise MeasureError("a magnitude is zero, negative or not finite")
    order = np.argsort(frequencies)
    frequencies = frequencies[order]
    level = 20 * np.log10(magnitudes[order] / magnitudes[order][0])

    peaking = float(np.max(level))
    half_power = 10 * math.log10(0.5)
    below = np.nonzero(level <= half_power)[0]
    if len(below) == 0:
        raise MeasureError("the response never falls 3 dB below the reference")
    upper = below[0]
    lower = upper - 1
    fraction = (half_power - level[lower]) / (level[upper] - level[lower])
    log_f = math.log10(frequencies[lower]) + fraction * (
        math.log10(frequencies[upper]) - math.log10(frequencies[lower]))
    return 10 ** log_f, peaking


def imd3_dbc(time, value, tone_low, tone_high, start, window):
    """Worse third-order intermodulation product against the weaker tone, in dBc."""
    products = [2 * tone_low - tone_high, 2 * tone_high - tone_low]
    if products[0] <= 0:
        raise MeasureError("the lower product falls at or below zero frequency")
    phasors = np.abs(tone_phasors(time, value, [tone_low, tone_high] + products, start, window,
                                  points=16384))
    carrier = min(phasors[0], phasors[1])
    if carrier <= 0.01 * max(phasors[0], phasors[1]):
        raise MeasureError("a tone is missing from the output")
    worst = max(phasors[2], phasors[3])
    return 20 * math.log10(max(worst, 1e-30) / carrier)


# Current DAC

def dac_figures(codes, sink, source, share=0.01, floor_ua=0.1):
    """Step, DNL, monotonicity and sink-against-source figures of a current DAC.

    codes are the swept codes in order, 0 to full scale one by one; sink and
    source are the two outputs' currents in amperes at each code.  The step of
    each side is its end-point LSB.  DNL is each step over that side's LSB less
    one, and the worst magnitude of both sides is returned.  The sink-against-
    source ratio is the worst difference over its allowance, share of the mean
    current plus the floor, so a ratio of 1 just meets it.
    """
    codes = np.asarray(codes, dtype=float)
    if len(codes) < 3 or np.any(np.diff(codes) != 1) or codes[0] != 0:
        raise MeasureError("the codes must run from 0 up by one")
    figures = {}
    sides = {"sink": np.asarray(sink, dtype=float), "source": np.asarray(source, dtype=float)}
    worst_dnl = 0.0
    monotonic = True
    steps = []
    for name, current in sides.items():
        if len(current) != len(codes) or not np.all(np.isfinite(current)):
            raise MeasureError(f"the {name} currents do not match the codes")
        lsb = (current[-1] - current[0]) / codes[-1]
        if lsb <= 0:
            raise MeasureError(f"the {name} current does not rise over the codes")
        dnl = np.diff(current) / lsb - 1
        worst = int(np.argmax(np.abs(dnl)))
        figures[f"{name}_step_ua"] = lsb * 1e6
        figures[f"{name}_dnl_lsb"] = float(dnl[worst])
        figures[f"{name}_dnl_code"] = worst + 1
        worst_dnl = max(worst_dnl, abs(float(dnl[worst])))
        monotonic = monotonic and bool(np.all(np.diff(current) > 0))
        steps.append(lsb * 1e6)
    mean = (sides["sink"] + sides["source"]) / 2
    allowance = share * np.abs(mean) + floor_ua * 1e-6
    ratio = np.abs(sides["sink"] - sides["source"]) / allowance
    figures["step_min_ua"] = min(steps)
    figures["step_max_ua"] = max(steps)
    figures["dnl_lsb"] = worst_dnl
    figures["monotonic"] = 1 if monotonic else 0
    figures["sink_source_ratio"] = float(np.max(ratio))
    figures["sink_source_code"] = int(codes[int(np.argmax(ratio))])
    figures["sink_source_ua"] = float((sides["sink"] - sides["source"])[int(np.argmax(ratio))] * 1e6)
    return figures


# Events

def first_rise(time, value, level):
    """Time of the first upward crossing of a level, interpolated; an error if there is none."""
    above = np.asarray(value) > level
    rising = np.nonzero(~above[:-1] & above[1:])[0]
    if len(rising) == 0:
        raise MeasureError(f"the signal never rises through {level:g}")
    index = rising[0]
    span = value[index + 1] - value[index]
    return float(time[index] + (level - value[index]) / span * (time[index + 1] - time[index]))


def crossing_times(time, value, level, rising):
    """Every crossing of a level in one direction, interpolated, in time order."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) != len(value) or len(time) < 2:
        raise MeasureError("the signal and the time differ in length or are too short")
    above = value > level
    if rising:
        found = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[found]) / (value[found + 1] - value[found])
    return time[found] + fraction * (time[found + 1] - time[found])


# Start-up

def settle_time(time, ok):
    """First time after which every sample stays true; None if the last sample is false."""
    ok = np.asarray(ok, dtype=bool)
    if len(ok) == 0 or len(ok) != len(time):
        raise MeasureError("the condition and the time differ in length")
    if not ok[-1]:
        return None
    failing = np.nonzero(~ok)[0]
    if len(failing) == 0:
        return float(time[0])
    return float(time[failing[-1] + 1])


# Bench scripts

def run_post(main, name):
    """Run a bench script on the run folder; a record that gives no figure fails the run."""
    try:
        sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
