"""Datasheet plots"""

import csv
import math
import os
import re
import sys
import tomllib

import matplotlib
import matplotlib.ticker
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from sabrit_bench import netlist_note  # noqa: E402
from sabrit_measure import (MeasureError, dac_figures, bandwidth_and_peaking, crossing_times,  # noqa: E402
                            first_rise, read_wrdata)
from record_runs import RecordError, read_text  # noqa: E402
from stability_post import crossings, loop_phase, read_loop, worst_crossing  # noqa: E402

LIMITS = os.path.join(ROOT, "signoff", "sabrit.limits.toml")
PROJECT_ROWS = os.path.join(ROOT, "signoff", "sabrit.toml")
LAYOUT_PICTURE = os.path.join(ROOT, "doc", "sabrit_core_layout.png")
LIMIT_BYTES = 150_000

CORNERS = ["tt", "slow", "fast"]
CODES = range(8)
RESET_CODE = 3
NOISE_CODES = [3, 7]
SEARCH_TAIL = 1e-6
NOISE_TOP = 3e6
RESPONSE_TICKS = [1e5, 2e5, 5e5, 1e6, 2e6, 5e6]
NOISE_TICKS = [0.5, 1, 2, 5, 10, 20]

COLOURS = ["#1f77b4", "#d62728", "#2ca02c", "#ff7f0e", "#9467bd", "#8c564b", "#e377c2", "#17becf"]
CORNER_COLOURS = {"tt": "#1f77b4", "slow": "#d62728", "fast": "#2ca02c"}
STYLE = {
    "font.family": "DejaVu Sans",
    "font.size": 10,
    "axes.titlesize": 10.5,
    "axes.labelsize": 10,
    "legend.fontsize": 8.5,
    "xtick.labelsize": 9,
    "ytick.labelsize": 9,
    "axes.grid": True,
    "grid.color": "0.88",
    "grid.linewidth": 0.6,
    "lines.linewidth": 1.4,
    "savefig.dpi": 150,
}
FIGURE_SIZE = (6.4, 4.4)


class DatasheetError(Exception):
    """A run or a record that cannot give a plot."""


# Run records

def run_folders(runs, job, bench, corner):
    """Every run folder of a bench at a corner under a job's output, at least one."""
    parent = os.path.join(runs, job, "spec", bench)
    try:
        names = sorted(os.listdir(parent))
    except OSError as error:
        raise DatasheetError(f"no runs of {bench} in {parent}: {error}") from error
    found = [os.path.join(parent, name) for name in names
             if name == corner or name.startswith(corner + "_")]
    if not found:
        raise DatasheetError(f"{parent}: no run at {corner}")
    return found


def run_folder(runs, job, bench, corner):
    """The one run folder of a bench at a corner."""
    found = run_folders(runs, job, bench, corner)
    if len(found) != 1:
        raise DatasheetError(f"{len(found)} runs of {bench} at {corner}, one expected")
    return found[0]


def bench_figures(path):
    """Figures that a bench printed as 'name = number' lines."""
    figures = {}
    for line in read_text(path).splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError as error:
            raise DatasheetError(f"{path}: {name} is '{value}', not a number") from error
        if not math.isfinite(figures[name]):
            raise DatasheetError(f"{path}: {name} is not finite")
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise DatasheetError(f"{path}: no figure {name}")
    return figures[name]


def corner_of(folder):
    """Process, supply in volts and temperature in degrees of a run, from the deck or header it ran."""
    for name in ("header.spice", "run.sp"):
        path = os.path.join(folder, name)
        if os.path.isfile(path):
            text = read_text(path)
            break
    else:
        raise DatasheetError(f"{folder} holds no header.spice or run.sp")
    process = re.search(r"/corners/(\w+)\.spice", text)
    temperature = re.search(r"^\.temp\s+(\S+)\s*$", text, re.MULTILINE)
    supply = re.search(r"^\.param vdd=(\S+)\s*$", text, re.MULTILINE)
    if not (process and temperature and supply):
        raise DatasheetError(f"{folder}: no process, .temp or vdd in the header")
    try:
        return process.group(1), float(supply.group(1)), float(temperature.group(1))
    except ValueError as error:
        raise DatasheetError(f"{folder}: {error}") from error


def corner_label(folder, corner):
    """Corner's name with its process, supply and temperature, for a title."""
    process, volts, celsius = corner_of(folder)
    return f"{corner} corner ({process}, {volts:g} V, {signed(celsius, 'g')} °C)"


def signed(value, form):
    """A number with a typographic minus sign, as the axes print it."""
    return format(value, form).replace("-", "\u2212")


def read_sweep(path):
    """Figures of the IMD3 sweep, one dict of columns, every value a number but the core's netlist."""
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    needed = ["scale", "tone_low_vpp", "imd3_dbc", "core"]
    if len(rows) < 2 or any(name not in rows[0] for name in needed):
        raise DatasheetError(f"{path}: fewer than two rows, or a column of {needed} is missing")
    sweep = {"core": sorted({row["core"] for row in rows})}
    for name in needed[:-1]:
        try:
            sweep[name] = np.array([float(row[name]) for row in rows])
        except (TypeError, ValueError) as error:
            raise DatasheetError(f"{path}: {name}: {error}") from error
        if not np.all(np.isfinite(sweep[name])):
            raise DatasheetError(f"{path}: {name} holds a value that is not finite")
    if len(sweep["core"]) != 1:
        raise DatasheetError(f"{path}: the runs mix core netlists {sweep['core']}")
    return sweep


def spec_bound(name, key, path=LIMITS):
    """One bound of a row of the locked limits."""
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    for row in rows:
        if row.get("name") == name and key in row:
            return float(row[key])
    raise DatasheetError(f"{path}: row {name} has no {key}")


def response(folder, name):
    record = read_wrdata(os.path.join(folder, name), ["frequency", "zt_ohm"])
    return record["frequency"], record["zt_ohm"]


# Measurements

def decisions(time, strobe, decision, level):
    """Decision level at the end of each comparator strobe, as 0 or 1."""
    ends = crossing_times(time, strobe, level, rising=False)
    if len(ends) == 0:
        raise MeasureError("the strobe never falls")
    return [int(np.interp(end, time, decision) > level) for end in ends]


def check_size(path, limit=LIMIT_BYTES):
    """Size of a picture in bytes; an error when it is missing or over the limit."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path} is missing")
    size = os.path.getsize(path)
    if size == 0 or size > limit:
        raise DatasheetError(f"{path} is {size} bytes, the limit is {limit}")
    return size


# Figure frame

def transistor_note(folders):
    """Which netlists the runs simulated; every run must hold the same blocks alike."""
    try:
        notes = {netlist_note(folder) for folder in folders}
    except MeasureError as error:
        raise DatasheetError(str(error)) from error
    if len(notes) != 1:
        raise DatasheetError(f"the runs mix netlists: {sorted(notes)}")
    return f"Transistor level: {notes.pop()}."


def relative(path):
    return os.path.relpath(path, ROOT)


def finish(fig, path, notes):
    """Put the notes under the axes and save the picture."""
    fig.subplots_adjust(bottom=(0.62 + 0.14 * len(notes)) / fig.get_figheight())
    fig.text(0.012, 0.012, "\n".join(notes), fontsize=7.5, color="0.25", va="bottom", ha="left")
    fig.savefig(path, metadata={"Software": "tools/datasheet_plots.py (make datasheet)"})
    plt.close(fig)
    size = check_size(path)
    print(f"datasheet_plots: wrote {relative(path)}, {size / 1000:.0f} kB", flush=True)


def new_figure(rows=1, height_ratios=None, size=FIGURE_SIZE):
    fig, axes = plt.subplots(rows, 1, figsize=size, sharex=True, squeeze=False,
                             gridspec_kw={"height_ratios": height_ratios} if height_ratios else None)
    fig.subplots_adjust(left=0.12, right=0.97, top=1 - 0.48 / size[1], hspace=0.12)
    return fig, axes[:, 0]


def frequency_axis(axis, low, high):
    axis.set_xscale("log")
    axis.set_xlim(low, high)
    axis.set_xlabel("Frequency (Hz)")


# Plots

def plot_gain_codes(runs, doc):
    folder = run_folder(runs, "responses", "datasheet_ac", "tt")
    fig, (axis,) = new_figure()
    print("datasheet_plots: transimpedance at every gain code, tt")

    # Draw each gain code
    for code in CODES:
        frequency, zt = response(folder, f"zt_gain{code}.dat")
        bandwidth, peaking = bandwidth_and_peaking(frequency, zt)
        low_db = 20 * math.log10(zt[0])
        print(f"  gain code {code}: {low_db:.2f} dBohm, -3 dB at {bandwidth / 1e6:.3f} MHz, "
              f"peaking {peaking:.2f} dB")
        axis.plot(frequency, 20 * np.log10(zt), color=COLOURS[code],
                  label=f"{code}: {low_db:.1f} dBΩ, {bandwidth / 1e6:.2f} MHz")
    frequency_axis(axis, frequency[0], frequency[-1])
    axis.set_ylim(40, 105)
    axis.set_ylabel("Transimpedance (dBΩ)")
    axis.set_title(f"Transimpedance at every gain code, capacitor code {RESET_CODE}\n"
                   f"{corner_label(folder, 'tt')}, .ac")
    axis.legend(title="Gain code", loc="lower left", ncol=2)
    finish(fig, os.path.join(doc, "datasheet_zt_gain.png"),
           [transistor_note([folder]), f"Run {relative(folder)}"])


def plot_calibration_response(runs, doc):
    low_limit = spec_bound("bandwidth", "min")
    high_limit = spec_bound("bandwidth", "max")
    fig, (axis,) = new_figure(size=(6.4, 4.8))
    folders = []
    print("datasheet_plots: response before and after calibration")
    for corner in CORNERS:
        cal_folder = run_folder(runs, "responses", "cal", corner)
        ac_folder = run_folder(runs, "responses", "datasheet_ac", corner)
        folders += [cal_folder, ac_folder]
        log = os.path.join(cal_folder, "command.log")
        figures = bench_figures(log)
        code = figure(figures, "cap_code", log)
        if code not in CODES:
            raise DatasheetError(f"{log}: cap_code {code:g} is not a code")
        code = int(code)
        tone_bandwidth = figure(figures, "bw_mhz", log)
        colour = CORNER_COLOURS[corner]

        # Draw the reset code
        frequency, before = response(cal_folder, "before.dat")
        bw_before, _ = bandwidth_and_peaking(frequency, before)
        axis.plot(frequency, 20 * np.log10(before / before[0]), color=colour, linestyle="--",
                  linewidth=1.1, label=f"{corner} before, code {RESET_CODE}: {bw_before / 1e6:.2f} MHz")

        # Draw the calibrated code and its tones
        frequency, after = response(ac_folder, f"zt_cap{code}.dat")
        bw_after, peaking = bandwidth_and_peaking(frequency, after)
        axis.plot(frequency, 20 * np.log10(after / after[0]), color=colour,
                  label=f"{corner} after, code {code}: {bw_after / 1e6:.2f} MHz")

        tones, measured = response(cal_folder, "after.dat")
        axis.plot(tones, 20 * np.log10(measured / measured[0]), color=colour, linestyle="none",
                  marker="o", markersize=3.5)
        print(f"  {corner_label(cal_folder, corner)}: before, code {RESET_CODE}, "
              f"{bw_before / 1e6:.3f} MHz; after, code {code}, {bw_after / 1e6:.3f} MHz from .ac "
              f"(peaking {peaking:.2f} dB) and {tone_bandwidth:.4f} MHz from the multitone")

    # Shade the specification's range
    axis.axvspan(low_limit * 1e6, high_limit * 1e6, color="0.92", zorder=0)
    axis.axhline(-3, color="0.4", linewidth=0.8, linestyle=":")
    axis.plot([], [], color="0.3", linestyle="none", marker="o", markersize=3.5,
              label="after, multitone in the calibration run")
    frequency_axis(axis, 1e5, 5e6)
    axis.set_xticks(RESPONSE_TICKS, [f"{tick / 1e6:g}" for tick in RESPONSE_TICKS])
    axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylim(-15, 3)
    axis.set_ylabel("Response relative to low frequency (dB)")
    axis.set_title("Response at gain code 4 before and after calibration\n"
                   "tt, slow and fast corners, the specification's bandwidth range shaded")
    axis.legend(loc="lower left", fontsize=7.5)
    finish(fig, os.path.join(doc, "datasheet_calibration_response.png"), [
        transistor_note(folders),
        "Lines from .ac at the reset code (dashed) and at the calibrated code (solid).",
        f"Runs {relative(os.path.join(runs, 'responses', 'spec'))}/{{cal,datasheet_ac}}/{{tt,slow,fast}}",
    ])


def plot_search(runs, doc):
    folder = run_folder(runs, "responses", "cal", "tt")
    _, vdd, _ = corner_of(folder)
    columns = ["v(xdut.vrep)", "v(xdut.vhalf)", "v(cmp_clk)", "v(cmp_logic)",
               "v(cap2)", "v(cap1)", "v(cap0)", "v(cal_done)"]
    record = read_wrdata(os.path.join(folder, "search.dat"), ["time"] + columns)
    time = record["time"]
    done = first_rise(time, record["v(cal_done)"], vdd / 2)
    shown = time <= done + SEARCH_TAIL
    trials = decisions(time, record["v(cmp_clk)"], record["v(cmp_logic)"], vdd / 2)
    code = [int(record[f"v(cap{bit})"][shown][-1] > vdd / 2) for bit in (2, 1, 0)]
    print(f"datasheet_plots: search at tt, decisions {trials}, code {code[0]}{code[1]}{code[2]} "
          f"({4 * code[0] + 2 * code[1] + code[2]}), cal_done at {done * 1e6:.2f} us")

    # Draw the replica against half supply
    fig, axes = new_figure(3, [2.2, 1.1, 1.7], size=(6.4, 5.6))
    micro = time[shown] * 1e6
    axes[0].plot(micro, record["v(xdut.vrep)"][shown], color=COLOURS[0], label="replica (vrep)")
    axes[0].plot(micro, record["v(xdut.vhalf)"][shown], color=COLOURS[1], label="half supply (vhalf)")
    axes[0].set_ylabel("Voltage (V)")
    axes[0].legend(loc="upper left", bbox_to_anchor=(0.36, 1.0), ncol=2)

    # Stack the logic lines
    for axis, names, labels in (
            (axes[1], ["v(cmp_clk)", "v(cmp_logic)"], ["strobe", "decision"]),
            (axes[2], ["v(cap2)", "v(cap1)", "v(cap0)", "v(cal_done)"],
             ["cap[2]", "cap[1]", "cap[0]", "cal_done"])):
        for row, name in enumerate(names):
            offset = len(names) - 1 - row
            axis.plot(micro, record[name][shown] / vdd * 0.75 + offset, color=COLOURS[row + 2],
                      linewidth=1.1)
        axis.set_yticks([len(names) - 1 - row + 0.375 for row in range(len(names))], labels)
        axis.set_ylim(-0.2, len(names))
        axis.grid(False, axis="y")

    axes[-1].set_xlabel("Time (µs)")
    axes[-1].set_xlim(0, micro[-1])
    axes[0].set_title(f"Power-up calibration, gain code 4, {corner_label(folder, 'tt')}\n"
                      f"decisions {' '.join(map(str, trials))}, code {4 * code[0] + 2 * code[1] + code[2]}, "
                      f"cal_done at {done * 1e6:.2f} µs")
    finish(fig, os.path.join(doc, "datasheet_calibration_search.png"), [
        transistor_note([folder]),
        "The search logic runs in Icarus through d_cosim.",
        f"Run {relative(folder)}",
    ])


def plot_loop_gain(runs, doc):
    folder = run_folder(runs, "stability", "stability", "tt")
    frequency, loop = read_loop(folder, "dm")
    worst = worst_crossing(crossings(frequency, loop))
    if worst is None:
        raise DatasheetError(f"{folder}: the differential loop never crosses 0 dB")
    crossover, margin = worst
    print(f"datasheet_plots: differential loop at tt, gain code 4, capacitor code 3, "
          f"phase margin {margin:.1f} deg at {crossover / 1e6:.2f} MHz, "
          f"loop gain {20 * math.log10(abs(loop[0])):.1f} dB at {frequency[0]:g} Hz")

    # Draw gain and phase
    fig, (gain_axis, phase_axis) = new_figure(2, [1, 1], size=(6.4, 5.2))
    gain_axis.plot(frequency, 20 * np.log10(np.abs(loop)), color=COLOURS[0])
    gain_axis.axhline(0, color="0.4", linewidth=0.8)
    gain_axis.set_ylabel("Loop gain (dB)")
    phase = loop_phase(loop)
    phase_axis.plot(frequency, phase, color=COLOURS[1])
    phase_axis.axhline(-180, color="0.4", linewidth=0.8)
    phase_axis.set_ylabel("Loop phase (°)")
    phase_axis.set_yticks(range(-270, 1, 90))
    phase_axis.set_ylim(-330, 30)

    # Mark the margin at the crossover
    for axis in (gain_axis, phase_axis):
        axis.axvline(crossover, color="0.4", linewidth=0.8, linestyle=":")
    phase_axis.annotate("", xy=(crossover, margin - 180), xytext=(crossover, -180),
                        arrowprops={"arrowstyle": "<->", "color": "black", "linewidth": 1.0})
    phase_axis.text(crossover / 1.4, -225,
                    f"phase margin {margin:.1f}°\nat {crossover / 1e6:.1f} MHz", va="center", ha="right")
    frequency_axis(phase_axis, frequency[0], frequency[-1])
    gain_axis.set_title(f"Differential loop gain, gain code 4, capacitor code 3\n"
                        f"{corner_label(folder, 'tt')}, Tian's double injection at the outputs")
    finish(fig, os.path.join(doc, "datasheet_loop_gain.png"),
           [transistor_note([folder]), f"Run {relative(folder)}"])


def plot_noise(runs, doc):
    limit = spec_bound("input_noise", "max")
    folder = run_folder(runs, "noise", "noise", "fast")
    fig, (axis,) = new_figure()
    print(f"datasheet_plots: input-referred noise, {corner_label(folder, 'fast')}")

    # Draw each capacitor code with the bench's point
    for index, code in enumerate(NOISE_CODES):
        spectrum = read_wrdata(os.path.join(folder, f"noise_spectrum{code}.dat"),
                               ["frequency", "inoise_spectrum"])
        point = read_wrdata(os.path.join(folder, f"noise_code{code}"),
                            ["frequency", "inoise_spectrum"], min_samples=1)
        at, level = point["frequency"][0], point["inoise_spectrum"][0] * 1e12
        colour = COLOURS[index]
        axis.plot(spectrum["frequency"], spectrum["inoise_spectrum"] * 1e12, color=colour,
                  label=f"capacitor code {code}, {level:.2f} pA/√Hz at {at / 1e3:g} kHz")
        axis.plot([at], [level], color=colour, marker="o", markersize=5)
        print(f"  capacitor code {code}: {level:.3f} pA/rtHz at {at / 1e3:g} kHz")

    # Mark the limit at its frequency
    axis.plot([at], [limit], color="black", marker="v", markersize=7, linestyle="none",
              label=f"specification's limit at {at / 1e3:g} kHz, {limit:g} pA/√Hz")
    axis.axvline(at, color="0.4", linewidth=0.8, linestyle=":")
    frequency_axis(axis, spectrum["frequency"][0], NOISE_TOP)
    axis.set_yscale("log")
    axis.set_ylim(0.5, 20)
    axis.set_yticks(NOISE_TICKS, [f"{tick:g}" for tick in NOISE_TICKS])
    axis.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_ylabel("Input-referred noise (pA/√Hz)")
    axis.set_title(f"Input-referred noise, gain code 4, 5 pF photodiode\n"
                   f"{corner_label(folder, 'fast')}, .noise")
    axis.legend(loc="upper right")
    finish(fig, os.path.join(doc, "datasheet_noise.png"), [
        transistor_note([folder]),
        "The calibration path is powered down.",
        f"Run {relative(folder)}",
    ])


def plot_imd3(runs, doc):
    # Read the sweep and find the specification's amplitude
    limit = spec_bound("imd3", "max")
    sweep_folder = os.path.join(runs, "imd3")
    sweep = read_sweep(os.path.join(sweep_folder, "sweep_slow.csv"))
    nominal = np.nonzero(sweep["scale"] == 1.0)[0]
    if len(nominal) != 1:
        raise DatasheetError(f"{sweep_folder}/sweep_slow.csv holds no run at the specification's amplitude")
    amplitude = sweep["tone_low_vpp"]
    imd3 = sweep["imd3_dbc"]
    at, level = amplitude[nominal[0]], imd3[nominal[0]]
    folders = run_folders(runs, "imd3", "imd3", "slow")
    if len(folders) != len(amplitude):
        raise DatasheetError(f"{len(folders)} IMD3 runs at slow for {len(amplitude)} rows of the sweep")
    folder = folders[0]
    print(f"datasheet_plots: IMD3, {corner_label(folder, 'slow')}: " + ", ".join(
        f"{value:.2f} dBc at {vpp:.3f} Vpp" for vpp, value in zip(amplitude, imd3)))

    # Draw the sweep against the third-order slope
    fig, (axis,) = new_figure()
    axis.plot(amplitude, imd3, color=COLOURS[0], marker="o", markersize=4, label="IMD3, worse product")
    guide = np.geomspace(amplitude.min(), amplitude.max(), 20)
    axis.plot(guide, level + 40 * np.log10(guide / at), color="0.5", linestyle=":",
              label="third-order slope, 40 dB a decade")

    # Mark the limit and the specification's amplitude
    axis.axhline(limit, color="black", linestyle="--", linewidth=1.0,
                 label=f"specification's limit, {signed(limit, 'g')} dBc")
    axis.plot([at], [level], color="black", marker="s", markersize=5, linestyle="none",
              label=f"at the specification's amplitude, {signed(level, '.1f')} dBc at {at:.2f} Vpp")
    axis.set_xscale("log")
    axis.set_xticks(amplitude, [f"{vpp:.3g}" for vpp in amplitude])
    axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_ylim(min(imd3.min(), limit) - 5, max(imd3.max(), limit) + 5)
    axis.set_xlabel("Output amplitude of each tone (Vpp, differential)")
    axis.set_ylabel("IMD3 (dBc)")
    axis.set_title(f"IMD3 against tone amplitude, tones at 200 and 360 kHz, gain code 4\n"
                   f"{corner_label(folder, 'slow')}, transient")
    axis.legend(loc="upper left", bbox_to_anchor=(0, 0.9))
    finish(fig, os.path.join(doc, "datasheet_imd3.png"), [
        transistor_note(folders),
        f"Runs {relative(os.path.join(sweep_folder, 'spec', 'imd3'))}",
    ])


def plot_alc_dnl(runs, doc):
    limit = spec_bound("alc_dnl", "max", PROJECT_ROWS)
    fig, axes = new_figure(rows=2)
    folders = []
    print("datasheet_plots: ALC DNL against code")

    # Draw each side at each corner
    for corner in CORNERS:
        folder = run_folder(runs, "alc", "alc", corner)
        folders.append(folder)
        record = read_wrdata(os.path.join(folder, "alc_block.dat"), ["v-sweep", "sink", "source"])
        codes = record["v-sweep"]
        figures = dac_figures(codes, record["sink"], record["source"])
        for axis, side in zip(axes, ("sink", "source")):
            current = record[side]
            lsb = (current[-1] - current[0]) / codes[-1]
            axis.plot(codes[1:], np.diff(current) / lsb - 1, color=CORNER_COLOURS[corner], linewidth=1.0,
                      label=f"{corner}, step {figures[side + '_step_ua']:.3f} µA")
        print(f"  {corner}: worst DNL {figures['dnl_lsb']:.4f} LSB, steps {figures['sink_step_ua']:.4f} "
              f"and {figures['source_step_ua']:.4f} uA")

    # Mark the limits
    for axis, side in zip(axes, ("Sink", "Source")):
        for bound in (-limit, limit):
            axis.axhline(bound, color="black", linewidth=0.8, linestyle="--")
        axis.set_ylim(-1.25 * limit, 1.25 * limit)
        axis.set_ylabel(f"{side} DNL (LSB)")
        axis.legend(loc="lower right", ncol=3)
    axes[-1].set_xlim(0, 256)
    axes[-1].set_xticks([0, 32, 64, 96, 128, 160, 192, 224, 256])
    axes[-1].set_xlabel("ALC code")
    axes[0].set_title("ALC DAC differential nonlinearity, every code\n"
                      "inputs held 66 mV below the input common mode at gain code 7, dc sweep")
    finish(fig, os.path.join(doc, "datasheet_alc_dnl.png"), [
        transistor_note(folders),
        f"The dashed lines are the row's ±{limit:g} LSB.",
        "Runs " + ", ".join(relative(folder) for folder in folders),
    ])


PLOTS = [plot_gain_codes, plot_calibration_response, plot_search, plot_loop_gain, plot_noise,
         plot_imd3, plot_alc_dnl]


def main(argv):
    if len(argv) < 2:
        print("usage: datasheet_plots.py RUNS DOC [PLOT ...]", file=sys.stderr)
        return 2
    runs, doc, wanted = argv[0], argv[1], argv[2:]
    plots = {plot.__name__.removeprefix("plot_"): plot for plot in PLOTS}
    unknown = [name for name in wanted if name not in plots]
    if unknown:
        print(f"datasheet_plots: no plot {unknown}; the plots are {sorted(plots)}", file=sys.stderr)
        return 2
    plt.rcParams.update(STYLE)
    try:
        for name in wanted or plots:
            plots[name](runs, doc)
        size = check_size(LAYOUT_PICTURE)
        print(f"datasheet_plots: {relative(LAYOUT_PICTURE)} is {size / 1000:.0f} kB")
    except (DatasheetError, MeasureError, RecordError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
