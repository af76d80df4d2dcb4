#!/usr/bin/env python3
"""SABRIT probe test netlists"""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from sabrit_probe import CORE, Element, Subcircuit, flatten, parse, read_with_includes  # noqa: E402

SCHEMATIC = os.path.join(ROOT, "ip", "core", "sabrit_core.spice")
CASES = os.path.join(ROOT, "tests", "cases")
TITLE = "* Test case written by tools/gen_probe_cases.py from ip/core/sabrit_core.spice\n"

# Inner net of the control, under a name such as Magic gives an unlabelled net
INNER_NET = "a_1203_n512#"

# Wiring capacitance, as extraction adds it
PARASITICS = [("n1p", "vss", "12.4f"), ("n1n", "vss", "12.1f"), ("sense", "vss", "3.2f"),
              ("h1", "vdd", "41.7f"), ("n1p", "n2p", "0.8f"), ("sense", "outp", "1.1f")]


def device(name, nodes, model, width, length, multiplier=None):
    params = {"ad": f"{0.29 * width:.4g}", "pd": f"{2 * width + 0.58:.4g}",
              "as": f"{0.29 * width:.4g}", "ps": f"{2 * width + 0.58:.4g}",
              "w": f"{width:g}", "l": f"{length:g}"}
    if multiplier:
        params["m"] = str(multiplier)
    return Element(name, nodes, model, params)


def extracted(flat):
    """A flat core as Magic extracts it: devices renumbered, fingers split and merged.

    The stage-2 NMOS of the p side is split into two fingers, the seven h2
    headers are merged into one device with m=7, the drain and source of every
    PMOS in the control are exchanged, the control's inner net err loses its
    name, dummies are added, and the schematic's estimated wire loads give way
    to parasitics.
    """
    elements = []
    headers_h2 = []
    for element in flat.elements:
        if element.name.startswith("cw"):
            continue
        nodes = [INNER_NET if node == "xcontrol_err" else node for node in element.nodes]
        width = float(element.params.get("w", 0))
        length = float(element.params.get("l", 0))
        if element.name == "xmnp_xstage2":
            elements.append(device("", nodes, element.model, width / 2, length))
            elements.append(device("", [nodes[2], nodes[1], nodes[0], nodes[3]], element.model, width / 2, length))
        elif element.name.startswith("xmh2") and element.name.endswith("_xbias"):
            headers_h2.append(element)
            if len(headers_h2) == 7:
                elements.append(device("", nodes, element.model, width, length, 7))
        elif element.name.startswith("xm") and element.name.endswith("_xcontrol") and "pfet" in element.model:
            elements.append(device("", [nodes[2], nodes[1], nodes[0], nodes[3]], element.model, width, length))
        elif element.name.startswith("xm"):
            elements.append(device("", nodes, element.model, width, length))
        else:
            elements.append(Element("", nodes, element.model, dict(element.params), list(element.rest)))
    # Add dummies with their channel shorted, as the layout draws them
    elements.append(device("", ["h1", "h1", "h1", "h1"], "sky130_fd_pr__pfet_01v8_lvt", 2, 0.7))
    elements.append(device("", ["vss", "vss", "vss", "vss"], "sky130_fd_pr__nfet_01v8_lvt", 12, 0.6))
    elements.append(device("", ["sense", "sense", "sense", "vss"], "sky130_fd_pr__nfet_01v8_lvt", 1, 0.6))
    for number, element in enumerate(elements):
        element.name = f"X{number}"
    for number, (first, second, value) in enumerate(PARASITICS):
        elements.append(Element(f"C{number}", [first, second], rest=[value]))
    return Subcircuit(flat.name, list(flat.ports), elements)


def find(subcircuit, model_part, gate, channel_net):
    for element in subcircuit.elements:
        if model_part in element.model and element.nodes[1] == gate and channel_net in (
                element.nodes[0], element.nodes[2]):
            return element
    raise SystemExit(f"no {model_part} with gate {gate} on {channel_net}")


def write(name, subcircuit, note):
    path = os.path.join(CASES, name)
    with open(path, "w") as handle:
        handle.write(TITLE + f"* {note}\n\n" + subcircuit.text())
    print(f"wrote {path}")


def main():
    text = read_with_includes(SCHEMATIC)
    flat = flatten(parse(text), CORE)

    # Write the hierarchical schematic
    path = os.path.join(CASES, "probe_schematic.spice")
    with open(path, "w") as handle:
        handle.write(TITLE + "* Hierarchical schematic of the core\n\n" + text.rstrip("\n") + "\n")
    print(f"wrote {path}")

    # Write the extraction-shaped core
    core = extracted(flat)
    write("probe_extracted.spice", core, "Flat core shaped like a Magic extraction")

    # Drop the stage-2 PMOS of the n side
    missing = extracted(flat)
    missing.elements.remove(find(missing, "pfet", "n1n", "n2n"))
    write("probe_missing.spice", missing, "The stage-2 PMOS of the n side is missing")

    # Tie a stage-2 NMOS source to vdd
    wrong = extracted(flat)
    finger = find(wrong, "nfet", "n1p", "n2p")
    finger.nodes = [node if node != "vss" else "vdd" for node in finger.nodes[:3]] + finger.nodes[3:]
    write("probe_wrong_net.spice", wrong, "One stage-2 NMOS finger of the p side has its source on vdd")

    # Tie the h1 header gates to vdd
    open_mirror = extracted(flat)
    for element in open_mirror.elements:
        if len(element.nodes) == 4 and "h1" in (element.nodes[0], element.nodes[2]) and element.nodes[1] == "ibias":
            element.nodes[1] = "vdd"
    write("probe_open_mirror.spice", open_mirror, "The h1 headers have their gates on vdd")

    # Drop one stage-2 finger
    short = extracted(flat)
    short.elements.remove(find(short, "nfet", "n1p", "n2p"))
    write("probe_short_width.spice", short, "One of the two stage-2 NMOS fingers of the p side is missing")
    return 0


if __name__ == "__main__":
    sys.exit(main())
