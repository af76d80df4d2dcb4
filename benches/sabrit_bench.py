"""SABRIT command bench helpers"""

import os
import re
import subprocess
import sys

from sabrit_measure import MeasureError

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SCHEMATIC = os.path.join(ROOT, "ip", "core", "sabrit_core.spice")


def fill(template, values):
    """Deck text from a template in benches/, with every @FIELD@ filled."""
    with open(os.path.join(HERE, template)) as handle:
        text = handle.read()
    for key, value in values.items():
        text = text.replace(f"@{key}@", value)
    leftover = re.findall(r"@[A-Z]+@", text)
    if leftover:
        raise MeasureError(f"{template}: unfilled fields {leftover}")
    return text


def fixture():
    """The bench fixture with the project's root written in."""
    with open(os.path.join(HERE, "sabrit_fixture.inc")) as handle:
        return handle.read().replace("$ROOT", ROOT)


def powerup(values):
    """The power-up block with the top level, its supply and the search logic, filled in."""
    with open(os.path.join(ROOT, "ip", "sabrit_top.spice")) as handle:
        top = handle.read()
    block = fill("sabrit_powerup.inc", {key: values[key] for key in ("VVP", "RELEASE")})
    return top + "\n" + block


def logic_image(folder):
    """The search logic's Icarus image, linked into the run folder under a lowercase name.

    ngspice lowercases the strings of a .model line, so an absolute path with capitals in it
    would no longer name the image.
    """
    image = os.path.join(ROOT, "build", "sabrit_cal.vvp")
    if not os.path.exists(image):
        raise MeasureError(f"{image} is not built; run make")
    name = "sabrit_cal.vvp"
    link = os.path.join(folder, name)
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(image, link)
    return name


def parameter(name):
    """An integer parameter that signoff passes as SIGNOFF_<NAME>."""
    key = f"SIGNOFF_{name.upper()}"
    if key not in os.environ:
        raise MeasureError(f"{key} is not set")
    try:
        return int(float(os.environ[key]))
    except ValueError as error:
        raise MeasureError(f"{key} is '{os.environ[key]}', not a code") from error


def simulate(folder, name, text, bench):
    """Run one ngspice deck in the run folder; any error fails the bench."""
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    print(f"{bench}: running {name}", file=sys.stderr, flush=True)
    log_path = os.path.join(folder, f"{name}.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, check=False)
    with open(log_path) as log:
        text = log.read()
    if result.returncode != 0 or "Error" in text or "error:" in text.lower():
        raise MeasureError(f"ngspice {name} failed; see {name}.log")


def core_netlist(folder):
    """Netlist of the core in a run folder: its extraction from the layout, or the schematic."""
    path = os.path.join(folder, "cells.spice")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if "* sabrit_core, extracted by Magic" in text:
        return "extracted layout"
    if ".subckt sabrit_core " in text:
        return "schematic"
    raise MeasureError(f"{path} holds no sabrit_core")


def block_netlists(folder):
    """Netlist of every analog block of SABRIT in a run folder, by block: extracted layout or schematic."""
    path = os.path.join(folder, "cells.spice")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    kinds = {}
    for previous, line in zip([""] + lines, lines):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or not words[1].startswith("sabrit_"):
            continue
        extracted = previous.strip() == f"* {words[1]}, extracted by Magic"
        kinds[words[1]] = "extracted layout" if extracted else "schematic"
    if "sabrit_core" not in kinds:
        raise MeasureError(f"{path} holds no sabrit_core")
    return kinds


def netlist_note(folder):
    """One sentence that says which analog blocks a run simulated from their layout."""
    kinds = block_netlists(folder)
    drawn = sorted(name for name, kind in kinds.items() if kind == "extracted layout")
    if len(drawn) == len(kinds):
        return "every analog block from its extracted layout"
    if not drawn:
        return "every analog block from its schematic"
    return f"{', '.join(drawn)} from the extracted layout, the other analog blocks from their schematics"


def balance_lines(alc_code, gain_code):
    """ngspice control lines that set the ambient to the DAC's current, or none at code 0.

    The deck must have the parameters gain_code and ambient and the outputs
    outp and outn. The balance is found at gain code 0, where 10 uA of error
    leaves the output linear, from two operating points 2 uA apart, and the
    variable balanced holds it afterwards.
    """
    if alc_code == 0:
        return ""
    guess = alc_code * 1e-6
    return f"""
* Balance the ambient against the DAC
alterparam gain_code = 0
alterparam ambient = {guess:.6e}
reset
op
let first = v(outp) - v(outn)
set first = "$&first"
alterparam ambient = {guess + 2e-6:.6e}
reset
op
let slope = (v(outp) - v(outn) - $first) / 2e-6
let balanced = {guess:.6e} - $first / slope
echo "balance: ambient $&balanced A against ALC code {alc_code}"
set balanced = "$&balanced"
alterparam ambient = $balanced
alterparam gain_code = {gain_code}
destroy all
"""
