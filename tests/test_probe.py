"""Tests of the SABRIT probe step"""

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import sabrit_probe  # noqa: E402
from sabrit_probe import (CORE, ProbeError, flatten, number, parse, probe_netlist,  # noqa: E402
                          read_with_includes, write_probed)

CASES = os.path.join(HERE, "cases")
SCHEMATIC = os.path.join(CASES, "probe_schematic.spice")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def probed(name, groups, core_name="sabrit_core_probed"):
    text, report = probe_netlist(case(name), case("probe_schematic.spice"), groups, core_name)
    return parse(text)[core_name], report


def mosfets(subcircuit):
    return [element for element in subcircuit.elements if sabrit_probe.is_mosfet(element)]


def channel(element):
    return {element.nodes[0], element.nodes[2]}


# Reading

def test_numbers_take_their_suffix():
    assert number("48") == 48
    assert number("12.4f") == pytest.approx(12.4e-15)
    assert number("2meg") == pytest.approx(2e6)
    assert number("1.5e-6") == pytest.approx(1.5e-6)


def test_garbled_number_fails():
    with pytest.raises(ProbeError):
        number("4x8")


def test_continuation_and_comments():
    text = ".subckt sabrit_core a b\n* note\nXM1 a b a b sky130_fd_pr__nfet_01v8_lvt\n+ w=2 l=0.6 $ two um\n.ends\n"
    element = parse(text)[CORE].elements[0]
    assert element.nodes == ["a", "b", "a", "b"]
    assert element.params == {"w": "2", "l": "0.6"}


@pytest.mark.parametrize("text", [
    ".subckt sabrit_core a b\nR1 a\n.ends\n",
    ".subckt sabrit_core a b\nQ1 a b a npn\n.ends\n",
    ".subckt sabrit_core a b\nR1 a b 1k\n",
    ".subckt sabrit_core a b\n.param w=2\n.ends\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(ProbeError):
        parse(text)


def test_netlist_without_core_fails():
    with pytest.raises(ProbeError, match="no subcircuit sabrit_core"):
        probe_netlist(".subckt other a b\nR1 a b 1k\n.ends\n", case("probe_schematic.spice"), ["stage1"])


# Flattening

def test_flattening_names_inner_nets_as_extraction():
    flat = flatten(parse(case("probe_schematic.spice")))
    nets = {node for element in flat.elements for node in element.nodes}
    assert "xcontrol_err" in nets and "xmiller_dp" in nets
    assert {"n1p", "n1n", "n2p", "n2n", "sense", "h1", "h2", "h3", "ha", "hc"} <= nets
    assert not any(element.model.startswith("sabrit_") for element in flat.elements)
    assert len(mosfets(flat)) == 19 + 4 + 8 + 4 + 8 + 4 + 10


def test_includes_are_expanded():
    text = read_with_includes(os.path.join(HERE, "..", "ip", "core", "sabrit_core.spice"))
    assert ".include" not in text.lower()
    flatten(parse(text))


# Probes on an extraction-shaped core

def test_stage1_probe_lands_on_stage2_gates():
    core, report = probed("probe_extracted.spice", ["stage1"])
    assert core.ports[-4:] == ["n1p", "n1bp", "n1n", "n1bn"]
    moved_p = [element for element in mosfets(core) if element.nodes[1] == "n1bp"]
    moved_n = [element for element in mosfets(core) if element.nodes[1] == "n1bn"]
    assert sorted(sabrit_probe.width(element) for element in moved_p) == [24, 24, 48]
    assert all("n2p" in channel(element) for element in moved_p)
    assert all("n2n" in channel(element) for element in moved_n) and len(moved_n) == 2
    assert not any(element.nodes[1] in ("n1p", "n1n") and channel(element) & {"n2p", "n2n"}
                   for element in mosfets(core))
    assert len(report) == 4


def test_stage1_probe_leaves_network_and_miller_on_n1():
    core, _ = probed("probe_extracted.spice", ["stage1"])
    gates_on_n1p = [element for element in mosfets(core) if element.nodes[1] == "n1p"]
    assert len(gates_on_n1p) == 4
    capacitors = [element for element in core.elements if "cap_mim" in element.model and "n1p" in element.nodes]
    assert len(capacitors) == 2
    assert not any("n1bp" in element.nodes for element in core.elements if not sabrit_probe.is_mosfet(element))


def test_sense_probe_lands_on_sense_inverter():
    core, _ = probed("probe_extracted.spice", ["sense"])
    assert core.ports[-2:] == ["sense", "senseb"]
    moved = [element for element in core.elements if "senseb" in element.nodes]
    assert sorted(element.model for element in moved) == [sabrit_probe.NFET, sabrit_probe.PFET]
    assert all(element.nodes[1] == "senseb" and "a_1203_n512#" in channel(element) for element in moved)
    stay = [element for element in core.elements if "sense" in element.nodes]
    assert len(stay) == 4 + 2 + 1
    dummy, = [element for element in stay if sabrit_probe.is_mosfet(element)]
    assert dummy.nodes == ["sense", "sense", "sense", "vss"]


def test_dummies_stay_in_place():
    core, _ = probed("probe_extracted.spice", ["stage1", "sense", "headers"])
    dummies = [element for element in mosfets(core) if element.nodes[0] == element.nodes[2]]
    assert sorted(tuple(element.nodes) for element in dummies) == [
        ("h1", "h1", "h1", "h1"), ("sense", "sense", "sense", "vss"), ("vss", "vss", "vss", "vss")]


def test_header_probes_read_every_header_by_net():
    core, report = probed("probe_extracted.spice", ["headers"], CORE)
    assert core.ports == ["gp", "gn", "outp", "outn", "ibias", "vdd", "vss"]
    for net, total in [("h1", 114), ("h2", 560), ("h3", 560), ("ha", 34), ("hc", 60)]:
        headers = [element for element in mosfets(core) if f"{net}_probe" in element.nodes]
        assert sum(sabrit_probe.width(element) for element in headers) == pytest.approx(total)
        assert all(channel(element) == {f"{net}_probe", "vdd"} and element.nodes[1] == "ibias"
                   for element in headers)
        source, = [element for element in core.elements if element.name == f"vprobe_{net}"]
        assert source.nodes == [f"{net}_probe", net] and source.rest == ["0"]
        assert not any(channel(element) == {net, "vdd"} for element in mosfets(core))
    assert len(report) == 5


def test_schematic_case_is_flattened_and_probed():
    core, _ = probed("probe_schematic.spice", ["stage1", "sense", "headers"])
    moved = {element.name for element in mosfets(core) if element.nodes[1] in ("n1bp", "n1bn", "senseb")}
    assert moved == {"xmnp_xstage2", "xmpp_xstage2", "xmnn_xstage2", "xmpn_xstage2",
                     "xmna_xcontrol", "xmpa_xcontrol"}
    headers = {element.name for element in mosfets(core)
               if any(node.endswith("_probe") for node in element.nodes)}
    assert len(headers) == 18 and "xmref_xbias" not in headers


# Probes that must fail

def test_missing_device_fails():
    with pytest.raises(ProbeError, match="probe n1n: no sky130_fd_pr__pfet_01v8_lvt"):
        probed("probe_missing.spice", ["stage1"])


def test_device_on_wrong_net_fails():
    with pytest.raises(ProbeError, match="probe n1p: .* lies on an unexpected net"):
        probed("probe_wrong_net.spice", ["stage1"])


def test_header_with_gate_off_the_mirror_fails():
    with pytest.raises(ProbeError, match="probe h1: .*gate vdd.* lies on an unexpected net"):
        probed("probe_open_mirror.spice", ["headers"], CORE)


def test_missing_finger_fails_on_width():
    with pytest.raises(ProbeError, match="probe n1p: .*total width 24"):
        probed("probe_short_width.spice", ["stage1"])


def test_other_probes_still_land_beside_a_fault():
    probed("probe_wrong_net.spice", ["sense", "headers"])


def test_schematic_count_must_match_the_table():
    text = case("probe_schematic.spice").replace(
        "XMh1b h1 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=57",
        "XMh1b h1 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=114")
    text = text.replace("XMh1a h1 ibias", "* XMh1a h1 ibias")
    with pytest.raises(ProbeError, match="the schematic has 1 .* expects 2"):
        probe_netlist(case("probe_extracted.spice"), text, ["headers"], CORE)


def test_inner_net_must_not_be_a_named_net():
    text = case("probe_extracted.spice").replace("a_1203_n512#", "outp")
    with pytest.raises(ProbeError):
        probe_netlist(text, case("probe_schematic.spice"), ["sense"])


def test_probe_net_already_present_fails():
    text = case("probe_extracted.spice").replace("C0 n1p vss", "C0 n1bp vss")
    with pytest.raises(ProbeError, match="n1bp is already"):
        probe_netlist(text, case("probe_schematic.spice"), ["stage1"])


def test_ports_need_a_new_name():
    with pytest.raises(ProbeError, match="name other than"):
        probe_netlist(case("probe_extracted.spice"), case("probe_schematic.spice"), ["stage1"], CORE)


# Written netlist

def test_written_netlist_replaces_the_core(tmp_path):
    output = tmp_path / "probed.spice"
    write_probed(os.path.join(CASES, "probe_extracted.spice"), SCHEMATIC, ["headers"], CORE, str(output))
    subcircuits = parse(output.read_text())
    assert list(subcircuits) == [CORE]
    assert any(element.name == "vprobe_h3" for element in subcircuits[CORE].elements)


def test_written_netlist_keeps_the_core_beside_the_probed_one(tmp_path):
    output = tmp_path / "probed.spice"
    write_probed(os.path.join(CASES, "probe_schematic.spice"), SCHEMATIC, ["stage1", "sense"],
                 "sabrit_core_probed", str(output))
    subcircuits = parse(output.read_text())
    assert CORE in subcircuits and "sabrit_core_probed" in subcircuits
    assert subcircuits["sabrit_core_probed"].ports[7:] == ["n1p", "n1bp", "n1n", "n1bn", "sense", "senseb"]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ProbeError):
        write_probed(str(tmp_path / "none.spice"), SCHEMATIC, ["headers"], CORE, str(tmp_path / "out.spice"))


def test_command_line_fails_on_a_bad_case(tmp_path, capsys):
    status = sabrit_probe.main([os.path.join(CASES, "probe_missing.spice"), str(tmp_path / "out.spice"),
                                "--schematic", SCHEMATIC, "--probe", "stage1"])
    assert status == 1
    assert "no sky130_fd_pr__pfet_01v8_lvt" in capsys.readouterr().err
