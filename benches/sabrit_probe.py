"""SABRIT probe insertion"""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field

CORE = "sabrit_core"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"

# Nodes ahead of the value or model, by element letter
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "e": 4, "g": 4, "m": 4}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}


class ProbeError(Exception):
    """A netlist in which a probe cannot be placed as its table says."""


@dataclass
class Element:
    name: str
    nodes: list
    model: str = ""
    params: dict = field(default_factory=dict)
    rest: list = field(default_factory=list)

    def line(self):
        words = [self.name] + self.nodes
        if self.model:
            words.append(self.model)
        words += self.rest
        words += [f"{key}={value}" for key, value in self.params.items()]
        return " ".join(words)


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list
    params: list = field(default_factory=list)

    def text(self):
        header = " ".join([".subckt", self.name] + self.ports + self.params)
        lines = [wrap(header)] + [wrap(element.line()) for element in self.elements]
        return "\n".join(lines + [f".ends {self.name}"]) + "\n"


@dataclass(frozen=True)
class Role:
    """One kind of device that a probe moves, with the nets of its terminals.

    channel holds drain and source in either order, because extraction may
    exchange them. A net that starts with ? is an unlabelled inner net, which
    may take any name but must be one net for every device of the probe.
    """
    model: str
    gate: str
    channel: tuple
    bulk: str
    count: int


@dataclass(frozen=True)
class Probe:
    """Devices whose terminal on net moves to probe_net.

    A device is taken when its moved terminal is on net and, if key is set,
    key is on its channel (the other channel terminal for a channel probe).
    A probe with a source keeps both nets inside the subcircuit, joined by a
    0 V source from probe_net to net. One without puts both nets on ports.
    """
    name: str
    net: str
    terminal: str
    probe_net: str
    key: str
    roles: tuple
    source: bool = False


# Probes of the core
# The stage-2 inputs alone leave n1p and n1n, so stage 1, network 1 and every
# Miller capacitor drive the break and only the stage-2 gates load it.
STAGE1 = (
    Probe("n1p", "n1p", "gate", "n1bp", "n2p",
          (Role(NFET, "n1p", ("n2p", "vss"), "vss", 1), Role(PFET, "n1p", ("n2p", "h2"), "h2", 1))),
    Probe("n1n", "n1n", "gate", "n1bn", "n2n",
          (Role(NFET, "n1n", ("n2n", "vss"), "vss", 1), Role(PFET, "n1n", ("n2n", "h2"), "h2", 1))),
)
SENSE = (
    Probe("sense", "sense", "gate", "senseb", None,
          (Role(NFET, "sense", ("?err", "vss"), "vss", 1), Role(PFET, "sense", ("?err", "ha"), "ha", 1))),
)
HEADERS = (
    Probe("h1", "h1", "channel", "h1_probe", "vdd", (Role(PFET, "ibias", ("h1", "vdd"), "vdd", 2),), True),
    Probe("h2", "h2", "channel", "h2_probe", "vdd", (Role(PFET, "ibias", ("h2", "vdd"), "vdd", 7),), True),
    Probe("h3", "h3", "channel", "h3_probe", "vdd", (Role(PFET, "ibias", ("h3", "vdd"), "vdd", 7),), True),
    Probe("ha", "ha", "channel", "ha_probe", "vdd", (Role(PFET, "ibias", ("ha", "vdd"), "vdd", 1),), True),
    Probe("hc", "hc", "channel", "hc_probe", "vdd", (Role(PFET, "ibias", ("hc", "vdd"), "vdd", 1),), True),
)
GROUPS = {"stage1": STAGE1, "sense": SENSE, "headers": HEADERS}

# Reference diode of the header mirror
REFERENCE_DIODE = Role(PFET, "ibias", ("ibias", "vdd"), "vdd", 1)

# Total width must agree within this share, as LVS allows, and every length exactly
WIDTH_TOLERANCE = 0.01


# Reading

def number(text):
    """Value of a SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise ProbeError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text):
    """Lines with comments dropped and continuations joined, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ProbeError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", line).lower() for line in lines]


def parse_element(line):
    words = line.split()
    name, letter = words[0], words[0][0]
    if letter == "x":
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 2 or any("=" not in word for word in words[1 + len(positional):]):
            raise ProbeError(f"cannot read the instance line: {line}")
        params = dict(word.split("=", 1) for word in words[1 + len(positional):])
        return Element(name, positional[:-1], positional[-1], params)
    if letter not in NODE_COUNTS or len(words) <= NODE_COUNTS[letter]:
        raise ProbeError(f"cannot read the element line: {line}")
    count = NODE_COUNTS[letter]
    if letter == "m":
        params = [word for word in words[count + 2:]]
        if any("=" not in word for word in params):
            raise ProbeError(f"cannot read the transistor line: {line}")
        return Element(name, words[1:count + 1], words[count + 1], dict(word.split("=", 1) for word in params))
    return Element(name, words[1:count + 1], rest=words[count + 1:])


def parse(text):
    """Every subcircuit of a netlist, by name."""
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise ProbeError(f"subcircuit {words[1]} opens inside {current.name}")
            ports = [word for word in words[2:] if "=" not in word]
            params = [word for word in words[2:] if "=" in word]
            current = Subcircuit(words[1], ports, [], params)
        elif words[0] == ".ends":
            if current is None:
                raise ProbeError(".ends outside a subcircuit")
            subcircuits[current.name] = current
            current = None
        elif current is not None:
            if line.startswith("."):
                raise ProbeError(f"unsupported line inside {current.name}: {line}")
            current.elements.append(parse_element(line))
    if current is not None:
        raise ProbeError(f"subcircuit {current.name} has no .ends")
    return subcircuits


def read_with_includes(path, seen=None):
    """Text of a netlist file with its .include lines expanded."""
    seen = set() if seen is None else seen
    path = os.path.abspath(path)
    if path in seen:
        raise ProbeError(f"{path} includes itself")
    seen.add(path)
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ProbeError(f"cannot read {path}: {error}") from error
    lines = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", line, re.IGNORECASE)
        if match:
            lines.append(read_with_includes(os.path.join(os.path.dirname(path), match.group(1)), seen))
        else:
            lines.append(line)
    return "\n".join(lines)


# Flattening

def flatten(subcircuits, name=CORE):
    """One flat subcircuit, with inner nets named as extraction names them (x1/n becomes x1_n)."""
    if name not in subcircuits:
        raise ProbeError(f"the netlist holds no subcircuit {name}")
    top = subcircuits[name]
    elements = []

    def expand(subcircuit, nets, path, depth):
        if depth > 20:
            raise ProbeError(f"{name} nests deeper than 20 levels")
        for element in subcircuit.elements:
            nodes = [net_name(node, nets, path) for node in element.nodes]
            if element.name[0] == "x" and element.model in subcircuits:
                child = subcircuits[element.model]
                if len(child.ports) != len(nodes):
                    raise ProbeError(f"{element.name} gives {len(nodes)} nets to {child.name}, "
                                     f"which has {len(child.ports)} ports")
                expand(child, dict(zip(child.ports, nodes)), path + [element.name], depth + 1)
            else:
                renamed = element.name if not path else f"{element.name}_{'_'.join(path)}"
                elements.append(Element(renamed, nodes, element.model, dict(element.params),
                                        list(element.rest)))

    expand(top, {port: port for port in top.ports}, [], 0)
    names = [element.name for element in elements]
    if len(set(names)) != len(names):
        raise ProbeError(f"flattening {name} gives two elements of one name")
    return Subcircuit(top.name, list(top.ports), elements, list(top.params))


def net_name(node, nets, path):
    if node in nets:
        return nets[node]
    if node in ("0", "gnd") or not path:
        return node
    return "_".join(path + [node])


# Devices

def is_mosfet(element):
    return element.name[0] in "xm" and "fet" in element.model and len(element.nodes) == 4


def width(element):
    """Total width of a device: w times its multiplier.

    nf does not multiply, because the kit's model takes w as the width of all
    fingers together, as its mismatch term in 1/sqrt(l*w*mult) shows.
    """
    if "w" not in element.params:
        raise ProbeError(f"{element.name} has no w")
    factor = 1.0
    for key in ("m", "mult"):
        if key in element.params:
            factor *= number(element.params[key])
    return number(element.params["w"]) * factor


def length(element):
    if "l" not in element.params:
        raise ProbeError(f"{element.name} has no l")
    return number(element.params["l"])


def terminals(element):
    drain, gate, source, bulk = element.nodes
    return {"gate": gate, "channel": (drain, source), "bulk": bulk}


def selected(element, probe):
    """True when a probe takes this device."""
    if not is_mosfet(element):
        return False
    nets = terminals(element)

    # Leave dummies in place
    # A device with its channel shorted carries no current (the layout's
    # dummies, which netgen drops), so it stays as a load where it is drawn.
    if nets["channel"][0] == nets["channel"][1]:
        return False
    if probe.terminal == "gate":
        return nets["gate"] == probe.net and (probe.key is None or probe.key in nets["channel"])
    if probe.terminal == "channel":
        drain, source = nets["channel"]
        return ((drain == probe.net and source == probe.key)
                or (source == probe.net and drain == probe.key))
    raise ProbeError(f"probe {probe.name} moves an unknown terminal {probe.terminal}")


def matches(element, role, bound):
    """True when a device lies on a role's nets; binds ? nets in bound."""
    if element.model != role.model:
        return False
    nets = terminals(element)
    drain, source = nets["channel"]
    for order in ((drain, source), (source, drain)):
        trial = dict(bound)
        pairs = zip([role.gate, role.channel[0], role.channel[1], role.bulk],
                    [nets["gate"], order[0], order[1], nets["bulk"]])
        if all(same_net(pattern, net, trial) for pattern, net in pairs):
            bound.update(trial)
            return True
    return False


def same_net(pattern, net, bound):
    if not pattern.startswith("?"):
        return pattern == net
    if pattern in bound:
        return bound[pattern] == net
    bound[pattern] = net
    return True


def describe(element):
    nets = terminals(element)
    return (f"{element.name} ({element.model}, gate {nets['gate']}, channel "
            f"{nets['channel'][0]} and {nets['channel'][1]}, bulk {nets['bulk']})")


def sort_devices(subcircuit, probe, labelled):
    """Devices a probe takes, grouped by role; any other device on its nets fails."""
    groups = {role: [] for role in probe.roles}
    bound = {}
    for element in subcircuit.elements:
        if not selected(element, probe):
            continue
        for role in probe.roles:
            if matches(element, role, bound):
                groups[role].append(element)
                break
        else:
            raise ProbeError(f"probe {probe.name}: {describe(element)} lies on an unexpected net")
    for pattern, net in bound.items():
        if net in labelled:
            raise ProbeError(f"probe {probe.name}: the inner net {pattern[1:]} is {net}, a named net")
    return groups


def role_size(devices):
    return sum(width(device) for device in devices), sorted({length(device) for device in devices})


def devices_in_role(subcircuit, role):
    """Devices of a flat subcircuit that lie on a role's nets, ? nets bound freely."""
    return [element for element in subcircuit.elements
            if is_mosfet(element) and matches(element, role, {})]


# Placing

def place(subcircuit, reference, probes, name=None):
    """Probed copy of a flat subcircuit, checked against the flat schematic.

    The schematic must hold exactly the count of devices that each role
    states. The netlist under test may split or merge fingers, so there each
    role must hold the schematic's total width and lengths instead of its
    count. Returns the new subcircuit and one line for each role.
    """
    name = name or subcircuit.name
    labelled = set(subcircuit.ports) | {probe.net for group in GROUPS.values() for probe in group}
    existing = {node for element in subcircuit.elements for node in element.nodes}
    moved = {}
    report = []

    # Check every role against the schematic
    for probe in probes:
        if probe.probe_net in existing:
            raise ProbeError(f"probe {probe.name}: the net {probe.probe_net} is already in {subcircuit.name}")
        if probe.net not in existing:
            raise ProbeError(f"probe {probe.name}: the net {probe.net} is not in {subcircuit.name}")
        schematic = sort_devices(reference, probe, labelled)
        found = sort_devices(subcircuit, probe, labelled)
        for role in probe.roles:
            if len(schematic[role]) != role.count:
                raise ProbeError(f"probe {probe.name}: the schematic has {len(schematic[role])} "
                                 f"{role.model} on {role.gate}, {'/'.join(role.channel)}, "
                                 f"the probe expects {role.count}")
            if not found[role]:
                raise ProbeError(f"probe {probe.name}: no {role.model} with gate {role.gate} and "
                                 f"channel {' and '.join(role.channel)} in {subcircuit.name}")
            want_width, want_lengths = role_size(schematic[role])
            got_width, got_lengths = role_size(found[role])
            if abs(got_width - want_width) > WIDTH_TOLERANCE * want_width or got_lengths != want_lengths:
                raise ProbeError(f"probe {probe.name}: {role.model} total width {got_width:g} at l "
                                 f"{got_lengths}, the schematic has {want_width:g} at l {want_lengths}")
            for device in found[role]:
                if device.name in moved:
                    raise ProbeError(f"probes {moved[device.name].name} and {probe.name} both take {device.name}")
                moved[device.name] = probe
            report.append(f"probe {probe.name}: {len(found[role])} {role.model} of total width "
                          f"{got_width:g} moved from {probe.net} to {probe.probe_net}")

    # Move the terminals
    elements = []
    for element in subcircuit.elements:
        probe = moved.get(element.name)
        nodes = list(element.nodes)
        if probe is not None:
            if probe.terminal == "gate":
                nodes[1] = probe.probe_net
            else:
                index = 0 if nodes[0] == probe.net else 2
                nodes[index] = probe.probe_net
        elements.append(Element(element.name, nodes, element.model, dict(element.params),
                                list(element.rest)))

    # Join each probe net through a source or a port pair
    ports = list(subcircuit.ports)
    for probe in probes:
        if probe.source:
            elements.append(Element(f"vprobe_{probe.name}", [probe.probe_net, probe.net], rest=["0"]))
        else:
            ports += [probe.net, probe.probe_net]
    if name == subcircuit.name and ports != subcircuit.ports:
        raise ProbeError(f"a probe that adds ports needs a subcircuit name other than {subcircuit.name}")
    return Subcircuit(name, ports, elements, list(subcircuit.params)), report


def wrap(line, width=100):
    words = line.split()
    lines = [words[0]]
    for word in words[1:]:
        if len(lines[-1]) + 1 + len(word) > width:
            lines.append("+ " + word)
        else:
            lines[-1] += " " + word
    return "\n".join(lines)


def probe_netlist(text, reference_text, groups, name=None):
    """Probed core of a netlist, as subcircuit text, with the report of each role."""
    subcircuits = parse(text)
    flat = flatten(subcircuits, CORE)
    reference = flatten(parse(reference_text), CORE)
    probes = [probe for group in groups for probe in GROUPS[group]]
    probed, report = place(flat, reference, probes, name)
    return probed.text(), report


def write_probed(netlist, schematic, groups, name, output):
    """Write the netlist with the probed core in place of or beside sabrit_core.

    With the core's own name the probed core replaces the original, so that
    sabrit_top takes it. With another name it is added after the netlist.
    """
    try:
        with open(netlist) as handle:
            text = handle.read()
    except OSError as error:
        raise ProbeError(f"cannot read {netlist}: {error}") from error
    probed, report = probe_netlist(text, read_with_includes(schematic), groups, name)
    if name == CORE:
        text = remove_subcircuit(text, CORE)
    with open(output, "w") as handle:
        handle.write(text.rstrip("\n") + "\n\n* Probed core, written by benches/sabrit_probe.py\n" + probed)
    return report


def remove_subcircuit(text, name):
    """Netlist text without one subcircuit definition."""
    pattern = re.compile(rf"^\s*\.subckt\s+{re.escape(name)}\s.*?^\s*\.ends\b[^\n]*\n?",
                         re.IGNORECASE | re.MULTILINE | re.DOTALL)
    result, count = pattern.subn("", text)
    if count != 1:
        raise ProbeError(f"the netlist holds {count} definitions of {name}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Insert probes into the SABRIT core")
    parser.add_argument("netlist", help="netlist that holds sabrit_core, extracted or schematic")
    parser.add_argument("output", help="netlist to write")
    parser.add_argument("--schematic", default=os.path.join(os.path.dirname(os.path.abspath(__file__)),
                                                            "..", "ip", "core", "sabrit_core.spice"))
    parser.add_argument("--probe", action="append", choices=sorted(GROUPS), required=True)
    parser.add_argument("--name", default=CORE + "_probed")
    arguments = parser.parse_args(argv)
    try:
        report = write_probed(arguments.netlist, arguments.schematic, arguments.probe, arguments.name,
                              arguments.output)
    except ProbeError as error:
        print(f"sabrit_probe: {error}", file=sys.stderr)
        return 1
    for line in report:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
