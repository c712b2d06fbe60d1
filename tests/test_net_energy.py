"""Checks on tools/net_energy.py: a small deck in the kit, netlists, ranking and bad inputs."""

import array
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "net_energy.py"
CASE = ROOT / "tests" / "cases" / "net_energy.sp"
sys.path.insert(0, str(ROOT / "tools"))
import net_energy  # noqa: E402
from net_energy import EnergyError  # noqa: E402
from test_devices import kit_library

FAST_LOAD = 100e-15
SLOW_LOAD = 50e-15


# the case deck in ngspice

def kit_header():
    """The kit's tt section, file by file, since ngspice reads a .lib section slowly."""
    library = kit_library()
    section = re.search(r"(?ms)^\.lib tt\s*$(.*?)^\.endl", library.read_text())
    if not section:
        pytest.fail(f"{library} has no tt section")
    lines = []
    for line in section[1].splitlines():
        include = re.match(r"\.include\s+(\S+)", line)
        lines.append(f".include {library.parent / include[1]}" if include else line)
    return lines


@pytest.fixture(scope="module")
def case_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("net_energy")
    deck = CASE.read_text().replace("$ROOT", str(ROOT)).splitlines()
    (folder / "run.sp").write_text("\n".join([deck[0], *kit_header(), *deck[1:]]) + "\n")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120,
                         env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    (folder / "run.log").write_text(run.stdout + run.stderr)
    assert run.returncode == 0 and "read_energy_pj" in run.stdout, run.stdout[-2000:] + run.stderr[-2000:]
    return folder


def case_nets(folder):
    reads, _, drivers = net_energy.load_manifest(folder)
    return net_energy.net_energies(net_energy.read_raw(folder / net_energy.RAW), reads, drivers)


def test_inverter_load_switched_twice_a_read(case_run):
    net = case_nets(case_run)["fast"]
    assert net["capacitance"] == pytest.approx(2 * FAST_LOAD, rel=0.08)
    assert net["swing"] == pytest.approx(1.8, abs=0.05)
    assert net["energy"] == pytest.approx(2 * FAST_LOAD * 1.8 * 1.8, rel=0.08)


def test_stack_charges_its_output_once_a_read(case_run):
    nets = case_nets(case_run)
    assert nets["slow"]["capacitance"] == pytest.approx(SLOW_LOAD, rel=0.12)
    assert "mid" not in nets


def test_report_adds_up_to_the_bench(case_run):
    run = subprocess.run([sys.executable, str(TOOL), "report", str(case_run)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    rows = {line.split()[0]: line.split() for line in run.stdout.splitlines() if line.split()}
    assert float(rows["fast"][2]) == pytest.approx(FAST_LOAD * 2e15, rel=0.08)
    assert float(rows["fast"][3]) == pytest.approx(1.8, abs=0.05)
    unclaimed = re.search(r"(?m)^claimed by no group\s+(\S+)", run.stdout)
    bench = re.search(r"(?m)^read_energy_pj of the bench\s+(\S+)", run.stdout)
    assert unclaimed and bench
    assert float(unclaimed[1]) == pytest.approx(float(bench[1]), abs=net_energy.CLOSURE_PJ)


def test_report_fails_when_the_nets_miss_supply_charge(case_run, tmp_path):
    for name in (net_energy.MANIFEST, net_energy.RAW):
        (tmp_path / name).write_bytes((case_run / name).read_bytes())
    log = (case_run / "run.log").read_text()
    bench = float(re.search(r"(?m)^read_energy_pj\s*=\s*(\S+)", log)[1])
    (tmp_path / "run.log").write_text(f"read_energy_pj = {bench + 0.1}\n")
    run = subprocess.run([sys.executable, str(TOOL), "report", str(tmp_path)], capture_output=True, text=True)
    assert run.returncode == 1
    assert "apart" in run.stderr and "Group" not in run.stdout


# netlists

NETLIST = """title
.subckt inv a y vdd vss
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad='int((nf+1)/2) * W/nf * 0.29'
+ m=1
XMN y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends
.subckt nor2 a b y vdd vss
XMPA x a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XMPB y b x vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
XMNA y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMNB y b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
CX x vss 0.5f
.ends
* a flat cell as the extraction writes it: a head shared by two outputs
.subckt latch st sc en pre vdd vss
X0 head en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
X1 st sc head vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
X2 head st sc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
X3 st pre sc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X4 st sc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
X5 sc st vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
C0 head vss 1f
.ends
.subckt inv a y vdd vss
XMP y a vss vss sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
.ends
vtop vdd_top 0 1.8
vother vdd_other 0 {vdd}
x1 in mid vdd_top 0 inv
xgate mid in out vdd_top 0 nor2
xl st sc mid pre vdd_other 0 latch
"""


def write_netlist(tmp_path, text=NETLIST):
    path = tmp_path / "run.sp"
    path.write_text(text)
    return path


def test_netlist_names_follow_ngspice(tmp_path):
    netlist = net_energy.Netlist(write_netlist(tmp_path))
    vectors = {device.vector for device in netlist.transistors}
    assert "@m.x1.xmp.msky130_fd_pr__pfet_01v8[id]" in vectors
    assert "@m.xgate.xmpb.msky130_fd_pr__pfet_01v8[id]" in vectors
    assert "@m.xl.x1.msky130_fd_pr__pfet_01v8[id]" in vectors
    first = next(device for device in netlist.transistors if device.path == "x1.xmp")
    # the first definition of inv wins, as in ngspice
    assert (first.drain, first.gate, first.source) == ("mid", "in", "vdd_top")
    gate = next(device for device in netlist.transistors if device.path == "xgate.xmpb")
    assert (gate.drain, gate.source, gate.cell) == ("out", "xgate.x", "xgate")


def test_drivers_follow_stacks_and_skip_pass_devices(tmp_path):
    netlist = net_energy.Netlist(write_netlist(tmp_path))
    supplies, drivers = net_energy.find_drivers(netlist, ["vtop", "vother"])
    assert supplies == {"vdd_top": "vtop", "vdd_other": "vother"}
    found = {(driver["net"], driver["from"], driver["supply"]) for driver in drivers}
    assert found == {("mid", "vdd_top", "vdd_top"), ("out", "xgate.x", "vdd_top"),
                     ("st", "xl.head", "vdd_other"), ("sc", "xl.head", "vdd_other")}


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace("x1 in mid vdd_top 0 inv", "x1 in mid vdd_top 0 buffer"), "unknown cell buffer"),
    (NETLIST.replace("x1 in mid vdd_top 0 inv", "x1 in mid 0 inv"), "has 4 ports"),
    (NETLIST.replace(".ends\nvtop", "vtop"), "no .ends"),
])
def test_netlist_errors(tmp_path, text, message):
    with pytest.raises(EnergyError, match=message):
        net_energy.Netlist(write_netlist(tmp_path, text))


def test_unknown_supply_is_an_error(tmp_path):
    netlist = net_energy.Netlist(write_netlist(tmp_path))
    with pytest.raises(EnergyError, match="no source vmissing"):
        net_energy.find_drivers(netlist, ["vtop", "vmissing"])


def test_saves_line_and_manifest(tmp_path):
    run = subprocess.run([sys.executable, str(TOOL), "saves", "run.sp", "--reads", "10n", "20n", "30n",
                          "--supplies", "vtop"], cwd=write_netlist(tmp_path).parent, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert len(run.stdout.splitlines()) == 1
    words = run.stdout.split()
    assert "@m.xgate.xmpb.msky130_fd_pr__pfet_01v8[id]" in words and "xgate.x" in words and "vdd_top" in words
    manifest = json.loads((tmp_path / net_energy.MANIFEST).read_text())
    assert manifest["reads"] == pytest.approx([10e-9, 20e-9, 30e-9])


# waveforms and sums

def test_current_sign_follows_the_channel():
    assert net_energy.signed_current([2.0, 2.0, 2.0], [1.8, 1.8, 1.8], [0.0, 1.8, 1.9]) == [2.0, 0.0, -2.0]


def test_window_edges_split_a_pulse():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 2.0, 2.0, 0.0]
    assert net_energy.integrate(times, values, 0.0, 3.0) == pytest.approx(4.0)
    assert net_energy.integrate(times, values, 0.0, 1.5) == pytest.approx(2.0)
    assert net_energy.integrate(times, values, 1.5, 3.0) == pytest.approx(2.0)
    assert net_energy.integrate(times, values, 0.5, 1.0) == pytest.approx(0.75)
    assert net_energy.swing(times, values, 0.5, 1.0) == pytest.approx(1.0)
    with pytest.raises(EnergyError, match="outside the run"):
        net_energy.integrate(times, values, 0.0, 4.0)


def synthetic_nets(energies):
    return {name: {"energy": energy, "charge": energy / 1.8, "swing": 1.8, "capacitance": energy / 1.8 / 1.8,
                   "cells": set()} for name, energy in energies.items()}


@pytest.mark.parametrize("energies", [{"a": 1e-12, "b": 2e-12}, {"a": 2e-12, "b": 1e-12}])
def test_largest_follows_energy_not_order(energies):
    nets = synthetic_nets(energies)
    assert net_energy.largest(nets, 1) == [max(energies, key=energies.get)]
    assert net_energy.largest(nets) == sorted(energies, key=energies.get, reverse=True)


def test_largest_keeps_ten():
    nets = synthetic_nets({f"n{index}": index * 1e-13 for index in range(15)})
    assert net_energy.largest(nets) == [f"n{index}" for index in range(14, 4, -1)]


GROUPS = (("first", 1.0, ("xcore.a*",)), ("second", 1.0, ("xcore.ab", "xcore.xcell*")))


@pytest.mark.parametrize("groups", [GROUPS, GROUPS[::-1]])
def test_first_matching_group_takes_the_net(groups):
    assert net_energy.group_of("xcore.ab", [], groups) == groups[0][0]
    assert net_energy.group_of("xcore.q", ["xcore.xcell3"], groups) == "second"
    assert net_energy.group_of("xcore.q", ["xcore.other"], groups) is None


def test_unclaimed_energy_is_kept():
    nets = synthetic_nets({"xcore.ab": 1e-12, "xcore.q": 0.5e-12})
    by_group, unclaimed, total = net_energy.summarise(nets, 1.5, GROUPS)
    assert by_group == {"first": pytest.approx(1.0), "second": 0.0}
    assert unclaimed == pytest.approx(0.5) and total == pytest.approx(1.5)
    with pytest.raises(EnergyError, match="apart"):
        net_energy.summarise(nets, 1.6, GROUPS)


# bad inputs

def write_raw(path, names, rows, points=None, body=None):
    header = ["Title: case", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = array.array("d", [value for row in rows for value in row]).tobytes() if body is None else body
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)


def good_folder(tmp_path):
    manifest = {"reads": [1e-9, 2e-9], "supplies": {"vdd": "vsupply"},
                "drivers": [{"vector": "@m.xp.msky130_fd_pr__pfet_01v8[id]", "net": "y", "from": "vdd",
                             "supply": "vdd", "cell": ""}]}
    (tmp_path / net_energy.MANIFEST).write_text(json.dumps(manifest))
    rows = [(time * 1e-9, 1.8, y, current) for time, y, current in
            ((0, 0.0, 0.0), (1, 0.0, 1e-4), (1.5, 0.9, 1e-4), (2, 1.7, 1e-4), (3, 1.7, 0.0))]
    write_raw(tmp_path / net_energy.RAW, ["time", "v(vdd)", "v(y)", "i(@m.xp.msky130_fd_pr__pfet_01v8[id])"], rows)
    (tmp_path / "run.log").write_text("read_energy_pj = 0.18\n")


def run_report(folder):
    return subprocess.run([sys.executable, str(TOOL), "report", str(folder)], capture_output=True, text=True)


def test_good_folder_reports(tmp_path):
    good_folder(tmp_path)
    run = run_report(tmp_path)
    assert run.returncode == 0, run.stderr
    assert re.search(r"(?m)^y\s+0\.180\s+58\.8\s+1\.700", run.stdout), run.stdout


def garble(tmp_path, name, text):
    (tmp_path / name).write_bytes(text)


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / net_energy.RAW).unlink(), "no such raw file"),
    (lambda folder: (folder / net_energy.MANIFEST).unlink(), "no such manifest"),
    (lambda folder: (folder / "run.log").unlink(), "no such log"),
    (lambda folder: garble(folder, "run.log", b"r1 = 1e-13\n"), "no read_energy_pj"),
    (lambda folder: garble(folder, net_energy.MANIFEST, b'{"reads": [1e-9, 2e-9], "drivers": ['), "garbled manifest"),
    (lambda folder: garble(folder, net_energy.RAW, (folder / net_energy.RAW).read_bytes()[:-8]), "data bytes"),
    (lambda folder: garble(folder, net_energy.RAW, b"Title: case\nValues:\n 0 0\n"), "no Binary"),
    (lambda folder: write_raw(folder / net_energy.RAW, ["time", "v(vdd)", "v(y)"],
                              [(0.0, 1.8, 0.0), (3e-9, 1.8, 1.8)]), "no vector @m.xp"),
])
def test_bad_input_fails_clearly(tmp_path, damage, message):
    good_folder(tmp_path)
    damage(tmp_path)
    run = run_report(tmp_path)
    assert run.returncode == 1
    assert run.stderr.startswith("Error: net_energy:") and message in run.stderr
    assert "Group" not in run.stdout and "pJ" not in run.stdout


def test_missing_folder_is_an_error(tmp_path):
    run = subprocess.run([sys.executable, str(TOOL), "report"], capture_output=True, text=True,
                         env={key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"})
    assert run.returncode == 1 and "no run folder" in run.stderr
