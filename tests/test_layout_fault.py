"""Tests of the planted layout fault of the core"""

import os
import shutil
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, ".."))
FAULT = os.path.join(ROOT, "tests", "faults", "open_output_trunk.patch")
CONFIG = "signoff/sabrit_core.toml"
PROBED = ["n1p", "n1n", "n2p", "n2n", "sense", "h1", "h2", "h3", "ha", "hc"]


def run(command, folder):
    print("running", " ".join(command))
    return subprocess.run(command, cwd=folder, capture_output=True, text=True)


def netlist_nodes(path):
    """Node names of every device line of a flat SPICE netlist."""
    nodes = set()
    with open(path) as netlist:
        for line in netlist:
            words = line.split()
            if not words or words[0][0].upper() not in "XMCR":
                continue
            # The last positional word is the model or the value
            positional = [word for word in words[1:] if "=" not in word]
            nodes.update(positional[:-1])
    return nodes


@pytest.fixture(scope="module")
def faulted_copy(tmp_path_factory):
    folder = tmp_path_factory.mktemp("faulted") / "project"
    shutil.copytree(ROOT, folder, ignore=shutil.ignore_patterns(".git", "build", "__pycache__"))
    applied = run(["patch", "-p1", "-i", FAULT], folder)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    built = run(["make", "build/layout/sabrit_core.gds"], folder)
    assert built.returncode == 0, built.stdout + built.stderr
    return folder


@pytest.mark.slow
def test_faulted_layout_fails_the_match(faulted_copy):
    extracted = run(["signoff", "extract", CONFIG, "sabrit_core"], faulted_copy)
    assert extracted.returncode != 0
    assert "outp" in extracted.stdout + extracted.stderr


@pytest.mark.slow
def test_faulted_layout_keeps_the_probed_nets(faulted_copy):
    # A layout that fails the match is extracted only by a simulation, which
    # names its nets by their labels.
    simulated = run(["signoff", "sim", CONFIG, "core_gain", "--corner", "tt", "--out", "build/fault"],
                    faulted_copy)
    netlist = faulted_copy / "build" / "fault" / "netlists" / "sabrit_core.spice"
    assert netlist.is_file(), simulated.stdout + simulated.stderr
    nodes = netlist_nodes(netlist)
    missing = [net for net in PROBED if net not in nodes]
    assert not missing, f"the faulted netlist lost {missing}"


def test_netlist_nodes_skip_parameters(tmp_path):
    path = tmp_path / "flat.spice"
    path.write_text(".subckt top a b\nX0 n1p h1 vss vss nfet w=1 l=1\nC0 sense 0 1f\n.ends\n")
    assert netlist_nodes(path) == {"n1p", "h1", "vss", "sense", "0"}


def test_netlist_nodes_of_a_missing_file_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        netlist_nodes(tmp_path / "absent.spice")
