"""Read energy by net and by group, from the pull-up currents of the energy bench."""

import argparse
import array
import fnmatch
import json
import math
import os
import re
import sys
from bisect import bisect_left, bisect_right
from pathlib import Path

# A net goes to the first group with a pattern that matches its flat name or
# the instance path of one of its drivers (the cell around the transistor).
# The drawn slice is flat, so its nets are matched by name alone.
GROUPS = (
    ("clock buffers and input latches", 0.20,
     ("xcore.xclk*", "xcore.xl*")),
    ("ck, ck_n and pre_n", 0.45,
     ("xcore.ck", "xcore.ck_n", "xcore.pre_n", "xcore.xchain.xck", "xcore.xchain.xckb",
      "xcore.xchain.xpd*", "xcore.xchain.xpreg", "xcore.xchain.xpre")),
    ("phase generation and the slices' phase buffers", 0.35,
     ("xcore.xchain.xsel", "xcore.xchain.tap", "xcore.xchain.xphase.*", "xcore.phase_s_n",
      "xcore.phase_l", "xcore.strobe_n", "xcore.xslice*.xb*", "xcore.xslice*.saen",
      "xcore.xslice*.isolate", "xcore.xslice*.sap_n", "xcore.xslice*.strobe")),
    ("chain, tap lines, wl_en and the wordline end", 0.35,
     ("xcore.xchain.*", "xcore.wl_en*")),
    ("column decoder and mux selects", 0.15,
     ("xcore.xcol.*", "xcore.sel*")),
    ("row decoder, wordline and dummy wordline", 0.30,
     ("xcore.xrow.*", "xcore.wl[0-9]*", "xcore.dwl", "xcore.xdummy.*")),
    ("bitlines and precharge", 0.30,
     ("xcore.bl*", "xcore.xslice*.xpre*", "xcore.xslice*.db", "xcore.xslice*.dbb")),
    ("sense amplifiers and sense nodes", 0.30,
     ("xcore.xslice*.dl", "xcore.xslice*.dlb", "xcore.xslice*.xsa.*", "xcore.xslice*.xsa_*")),
    ("output latches and q", 0.40,
     ("xcore.xslice*.xout.*", "xcore.xslice*.xout_*", "q[0-9]*")),
)
TOTAL_BUDGET = 2.80
CLOSURE_PJ = 0.05
TOP_NETS = 10
MIN_SWING = 0.01

# The kit's transistors are subcircuits around one M device that carries the
# subcircuit's name, so ngspice calls it m.<path>.<instance>.m<cell>.
KIT_DEVICE = re.compile(r"sky130_fd_pr__(?P<kind>[np])fet_\w+")
KIT_FILE = re.compile(r"/libs\.(tech|ref)/")

MANIFEST = "energy_nets.json"
RAW = "energy_nets.raw"
LOG = "run.log"
GROUND = ("0", "gnd")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
TWO_NODES = "crlvibdfh"
FOUR_NODES = "egsm"


class EnergyError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?\w*", text.strip().lower())
    if not match:
        raise EnergyError(f"cannot read {text!r} as a number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


# netlist

def deck_lines(path, seen=(), top=True):
    """The deck and the project files it includes, as logical lines in lower case, less comments and .control blocks."""
    path = Path(path)
    if not path.is_file():
        raise EnergyError(f"{path}: no such netlist")
    if path.resolve() in seen:
        return
    seen = (*seen, path.resolve())

    lines = []
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = re.sub(r"\s+(\$\s|;).*", "", raw).strip()
        if top and number == 1:
            continue
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    control = False
    for line in lines:
        lower = line.lower()
        first = lower.split()[0]
        if first == ".control":
            control = True
        elif first == ".endc":
            control = False
        elif control or first in (".lib", ".endl"):
            continue
        elif first in (".include", ".inc"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            if KIT_FILE.search(name):
                continue
            other = path.parent / name
            yield from deck_lines(other, seen, top=False)
        else:
            yield lower


def element_fields(line):
    """Node and cell words of an element line, without its parameters."""
    line = re.sub(r"'[^']*'|\"[^\"]*\"|\{[^}]*\}", " ", line)
    words = []
    for word in line.split():
        if "=" in word or word == "params:":
            break
        words.append(word)
    return words


class Netlist:
    def __init__(self, path):
        self.subckts = {}
        self.models = {}
        self.globals = set(GROUND)
        top = []
        inside = None
        for line in deck_lines(path):
            words = line.split()
            if words[0] == ".subckt":
                if inside is not None:
                    raise EnergyError(f"nested .subckt {words[1]} inside {inside[0]}")
                inside = (words[1], element_fields(" ".join(words[2:])), [])
            elif words[0] == ".ends":
                if inside is None:
                    raise EnergyError(".ends without .subckt")
                # ngspice keeps a subcircuit's first definition
                self.subckts.setdefault(inside[0], inside[1:])
                inside = None
            elif words[0] == ".model" and len(words) > 2:
                self.models[words[1]] = words[2].split("(")[0]
            elif words[0] == ".global":
                self.globals.update(words[1:])
            elif not words[0].startswith("."):
                (inside[2] if inside else top).append(line)
        if inside is not None:
            raise EnergyError(f".subckt {inside[0]} has no .ends")

        self.transistors = []
        self.others = []
        self.sources = {}
        self._expand(top, "", {})

    def _node(self, name, prefix, ports):
        if name in ports:
            return ports[name]
        if name in self.globals or not prefix:
            return "0" if name == "gnd" else name
        return f"{prefix}.{name}"

    def _expand(self, lines, prefix, ports, depth=0):
        if depth > 50:
            raise EnergyError(f"subcircuits nest too deep at {prefix}")
        for line in lines:
            fields = element_fields(line)
            name, letter = fields[0], fields[0][0]
            path = f"{prefix}.{name}" if prefix else name

            if letter == "x":
                if len(fields) < 2:
                    raise EnergyError(f"{path}: no cell named")
                cell, nodes = fields[-1], [self._node(node, prefix, ports) for node in fields[1:-1]]
                kit = KIT_DEVICE.fullmatch(cell)
                if kit:
                    if len(nodes) != 4:
                        raise EnergyError(f"{path}: {cell} takes 4 nodes, got {len(nodes)}")
                    self.transistors.append(Transistor(path, kit["kind"], *nodes, f"@m.{path}.m{cell}[id]", prefix))
                    continue
                if cell not in self.subckts:
                    raise EnergyError(f"{path}: unknown cell {cell}")
                formal, body = self.subckts[cell]
                if len(formal) != len(nodes):
                    raise EnergyError(f"{path}: {cell} has {len(formal)} ports, got {len(nodes)} nodes")
                self._expand(body, path, dict(zip(formal, nodes)), depth + 1)

            elif letter == "m":
                model = fields[5] if len(fields) > 5 else ""
                kind = self.models.get(model, "")
                if kind not in ("nmos", "pmos"):
                    raise EnergyError(f"{path}: model {model!r} is neither nmos nor pmos in the deck")
                nodes = [self._node(node, prefix, ports) for node in fields[1:5]]
                vector = f"@m.{prefix}.{name}[id]" if prefix else f"@{name}[id]"
                self.transistors.append(Transistor(path, kind[0], *nodes, vector, prefix))

            elif letter in TWO_NODES or letter in FOUR_NODES:
                count = 2 if letter in TWO_NODES else 4
                if len(fields) < count + 1:
                    raise EnergyError(f"{path}: needs {count} nodes")
                nodes = [self._node(node, prefix, ports) for node in fields[1:count + 1]]
                self.others.append((path, letter, nodes))
                if letter == "v" and not prefix:
                    self.sources[name] = nodes

            elif letter != "k":
                raise EnergyError(f"{path}: element type {letter!r} is not handled")


class Transistor:
    def __init__(self, path, kind, drain, gate, source, bulk, vector, cell):
        self.path, self.kind, self.vector, self.cell = path, kind, vector, cell
        self.drain, self.gate, self.source, self.bulk = drain, gate, source, bulk

    def other_end(self, net):
        return self.source if net == self.drain else self.drain


# drivers

def find_drivers(netlist, supply_sources):
    """Each net's pull-up devices: a channel from a supply, or from a series
    stack of pfets that hangs from one, straight onto the net."""
    supplies = {}
    for source in supply_sources:
        nodes = netlist.sources.get(source.lower())
        if nodes is None:
            raise EnergyError(f"no source {source} at the top of the deck")
        if nodes[1] not in GROUND:
            raise EnergyError(f"source {source} is not tied to ground")
        supplies[nodes[0]] = source.lower()

    channels, pfet_ends, other_uses = {}, {}, {}
    for device in netlist.transistors:
        for net in {device.drain, device.source}:
            channels.setdefault(net, []).append(device)
            if device.kind == "p":
                pfet_ends[net] = pfet_ends.get(net, 0) + 1
        for net in {device.gate, device.bulk}:
            other_uses[net] = other_uses.get(net, 0) + 1
    for _, letter, nodes in netlist.others:
        if letter != "c":
            for net in nodes:
                other_uses[net] = other_uses.get(net, 0) + 1

    def in_stack(net):
        return (net not in supplies and net not in GROUND and not other_uses.get(net)
                and pfet_ends.get(net, 0) >= 2 and len(channels[net]) == pfet_ends[net])

    root = dict((net, net) for net in supplies)
    queue, drivers, counted = list(supplies), [], set()
    while queue:
        net = queue.pop(0)
        for device in channels.get(net, []):
            if device.path in counted:
                continue
            end = device.other_end(net)
            if end in root:
                continue
            counted.add(device.path)
            if device.kind == "p" and in_stack(end):
                root[end] = root[net]
                queue.append(end)
            else:
                drivers.append({"vector": device.vector, "net": end, "from": net,
                                "supply": root[net], "cell": device.cell})
    if not drivers:
        raise EnergyError("no device draws from the named supplies")
    return supplies, drivers


def write_manifest(deck, sources, reads, folder):
    netlist = Netlist(deck)
    supplies, drivers = find_drivers(netlist, sources)
    if len(reads) < 2 or any(later <= earlier for earlier, later in zip(reads, reads[1:])):
        raise EnergyError(f"read boundaries {reads} must be two or more rising times")
    manifest = {"reads": reads, "supplies": supplies, "drivers": drivers}
    (Path(folder) / MANIFEST).write_text(json.dumps(manifest, indent=1) + "\n")
    nodes = ({driver[key] for driver in drivers for key in ("net", "from")} | set(supplies)) - set(GROUND)
    return [driver["vector"] for driver in drivers] + sorted(nodes)


# waveforms

def read_raw(path):
    """Vectors of an ngspice binary raw file, by lower-case name (voltages without v())."""
    path = Path(path)
    if not path.is_file():
        raise EnergyError(f"{path}: no such raw file; the deck must write it after the transient")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise EnergyError(f"{path}: no Binary: section, not an ngspice binary raw file")
    header = data[:marker].decode(errors="replace")

    def field(name):
        match = re.search(rf"(?m)^{name}:\s*(.+)$", header)
        if not match:
            raise EnergyError(f"{path}: header has no {name}")
        return match[1].strip()

    if "complex" in field("Flags"):
        raise EnergyError(f"{path}: complex data, expected a transient")
    try:
        count, points = int(field("No. Variables")), int(field("No. Points"))
    except ValueError:
        raise EnergyError(f"{path}: unreadable variable or point count") from None
    listed = re.findall(r"(?m)^[ \t]+(\d+)[ \t]+(\S+)[ \t]+\S+", header.partition("\nVariables:")[2])
    if len(listed) != count:
        raise EnergyError(f"{path}: {len(listed)} variables listed, header says {count}")
    body = data[marker + len(b"Binary:\n"):]
    if points < 2 or len(body) != 8 * count * points:
        raise EnergyError(f"{path}: {len(body)} data bytes, expected {8 * count * points} for "
                          f"{count} vectors of {points} points")

    values = array.array("d")
    values.frombytes(body)
    if sys.byteorder != "little":
        values.byteswap()
    vectors = {}
    for index, name in listed:
        name = name.lower()
        # ngspice writes v(node) and i(@device[id])
        match = re.fullmatch(r"v\((.*)\)|i\((@.*)\)", name)
        vectors.setdefault(match[1] or match[2] if match else name, values[int(index)::count])
    times = vectors.get("time")
    if times is None:
        raise EnergyError(f"{path}: no time vector")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise EnergyError(f"{path}: time goes backwards")
    if not all(math.isfinite(value) for value in values):
        raise EnergyError(f"{path}: non-finite values")
    return vectors


def window(times, values, start, stop):
    """Points of a waveform from start to stop, with the ends interpolated."""
    if start < times[0] or stop > times[-1]:
        raise EnergyError(f"window {start:g} to {stop:g} s lies outside the run ({times[0]:g} to {times[-1]:g} s)")

    def at(time):
        index = min(max(bisect_right(times, time), 1), len(times) - 1)
        t0, t1 = times[index - 1], times[index]
        v0, v1 = values[index - 1], values[index]
        return v1 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)

    first, last = bisect_right(times, start), bisect_left(times, stop)
    return ([start, *times[first:last], stop], [at(start), *values[first:last], at(stop)])


def integrate(times, values, start, stop):
    points, samples = window(times, values, start, stop)
    return sum((t1 - t0) * (v0 + v1) / 2 for t0, t1, v0, v1 in zip(points, points[1:], samples, samples[1:]))


def swing(times, values, start, stop):
    samples = window(times, values, start, stop)[1]
    return max(samples) - min(samples)


def signed_current(current, upper, lower):
    """ngspice gives a BSIM4 channel current as a magnitude, flowing from the higher end to the lower."""
    return [value if high > low else -value if high < low else 0.0
            for value, high, low in zip(current, upper, lower)]


# report

def load_manifest(folder):
    path = Path(folder) / MANIFEST
    if not path.is_file():
        raise EnergyError(f"{path}: no such manifest; the deck's save line writes it")
    try:
        manifest = json.loads(path.read_text())
        reads = [float(time) for time in manifest["reads"]]
        supplies = dict(manifest["supplies"])
        drivers = [{key: str(driver[key]) for key in ("vector", "net", "from", "supply", "cell")}
                   for driver in manifest["drivers"]]
    except (ValueError, KeyError, TypeError) as error:
        raise EnergyError(f"{path}: garbled manifest ({error})") from None
    if len(reads) < 2 or any(later <= earlier for earlier, later in zip(reads, reads[1:])):
        raise EnergyError(f"{path}: read boundaries {reads} do not rise")
    if not drivers:
        raise EnergyError(f"{path}: no drivers")
    return reads, supplies, drivers


def bench_read_energy(path):
    path = Path(path)
    if not path.is_file():
        raise EnergyError(f"{path}: no such log")
    found = re.findall(r"(?m)^read_energy_pj\s*=\s*(\S+)", path.read_text(errors="replace"))
    if not found:
        raise EnergyError(f"{path}: the bench printed no read_energy_pj")
    try:
        value = float(found[-1])
    except ValueError:
        raise EnergyError(f"{path}: read_energy_pj = {found[-1]} is not a number") from None
    if not math.isfinite(value):
        raise EnergyError(f"{path}: read_energy_pj = {found[-1]}")
    return value


def net_energies(vectors, reads, drivers):
    """Mean charge, energy and swing of each driven net over the reads."""

    def vector(name):
        if name in GROUND:
            return [0.0] * len(times)
        if name not in vectors:
            raise EnergyError(f"the raw file has no vector {name}")
        return vectors[name]

    times = vectors["time"]
    spans = list(zip(reads, reads[1:]))
    nets = {}
    for driver in drivers:
        current = signed_current(vector(driver["vector"]), vector(driver["from"]), vector(driver["net"]))
        supply = vector(driver["supply"])
        net = nets.setdefault(driver["net"], {"charge": 0.0, "energy": 0.0, "cells": set()})
        net["cells"].add(driver["cell"])
        for start, stop in spans:
            charge = integrate(times, current, start, stop) / len(spans)
            volts = integrate(times, supply, start, stop) / (stop - start)
            net["charge"] += charge
            net["energy"] += charge * volts
    for name, net in nets.items():
        voltage = vector(name)
        net["swing"] = sum(swing(times, voltage, start, stop) for start, stop in spans) / len(spans)
        net["capacitance"] = net["charge"] / net["swing"] if net["swing"] >= MIN_SWING else None
    return nets


def group_of(name, cells, groups=GROUPS):
    for title, _, patterns in groups:
        if any(fnmatch.fnmatchcase(candidate, pattern) for pattern in patterns for candidate in (name, *cells)):
            return title
    return None


def largest(nets, count=TOP_NETS):
    return sorted(nets, key=lambda name: (-nets[name]["energy"], name))[:count]


def summarise(nets, bench_pj, groups=GROUPS):
    by_group = {title: 0.0 for title, _, _ in groups}
    unclaimed = 0.0
    for name, net in nets.items():
        net["group"] = group_of(name, sorted(net["cells"]), groups)
        if net["group"] is None:
            unclaimed += net["energy"] * 1e12
        else:
            by_group[net["group"]] += net["energy"] * 1e12
    total = sum(by_group.values()) + unclaimed
    if abs(total - bench_pj) > CLOSURE_PJ:
        raise EnergyError(f"the nets add up to {total:.3f} pJ against the bench's read_energy_pj of {bench_pj:.3f} pJ, "
                          f"more than {CLOSURE_PJ} pJ apart, so some supply charge has no driver")
    return by_group, unclaimed, total


def table(nets, by_group, unclaimed, total, bench_pj, reads, groups=GROUPS):
    spans = len(reads) - 1
    lines = [f"Read energy by net, mean of {spans} reads from {reads[0] * 1e9:g} to {reads[-1] * 1e9:g} ns", ""]
    width = max(len(title) for title, _, _ in groups) + 2
    lines.append(f"{'Group':{width}}{'pJ':>8}{'Budget pJ':>11}")
    for title, budget, _ in groups:
        lines.append(f"{title:{width}}{by_group[title]:8.3f}{budget:11.2f}")
    lines.append(f"{'claimed by no group':{width}}{unclaimed:8.3f}")
    lines.append(f"{'total':{width}}{total:8.3f}{TOTAL_BUDGET:11.2f}")
    lines.append(f"{'read_energy_pj of the bench':{width}}{bench_pj:8.3f}")
    # round first, so that a tiny negative rest does not print as -0.000
    lines.append(f"{'supply charge on no net':{width}}{round(bench_pj - total, 3) + 0.0:8.3f}")
    lines.append("")

    top = largest(nets)
    name_width = max(len(name) for name in top) + 2
    lines.append(f"{'Net':{name_width}}{'pJ':>8}{'Switched fF':>13}{'Swing V':>9}  Group")
    for name in top:
        net = nets[name]
        farads = "-" if net["capacitance"] is None else f"{net['capacitance'] * 1e15:.1f}"
        lines.append(f"{name:{name_width}}{net['energy'] * 1e12:8.3f}{farads:>13}{net['swing']:9.3f}  "
                     f"{net['group'] or 'none'}")
    return "\n".join(lines)


def report(folder, log=None):
    folder = Path(folder)
    reads, _, drivers = load_manifest(folder)
    bench_pj = bench_read_energy(log or folder / LOG)
    vectors = read_raw(folder / RAW)
    nets = net_energies(vectors, reads, drivers)
    by_group, unclaimed, total = summarise(nets, bench_pj)
    print(table(nets, by_group, unclaimed, total, bench_pj, reads))
    print()
    print(f"grouped_energy_pj = {sum(by_group.values()):.4f}")
    print(f"ungrouped_energy_pj = {unclaimed:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    saves = commands.add_parser("saves", help="write the manifest and print the vectors to save, inside ngspice")
    saves.add_argument("deck")
    saves.add_argument("--supplies", nargs="+", required=True, help="the sources whose energy the bench sums")
    saves.add_argument("--reads", nargs="+", required=True, help="read boundaries, from the first read's clock rise")
    post = commands.add_parser("report", help="print the groups and the largest nets, as the bench's post")
    post.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    post.add_argument("--log", help="the deck's log, which holds read_energy_pj (default: run.log in the folder)")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "saves":
            deck = Path(arguments.deck)
            words = write_manifest(deck, arguments.supplies, [spice_number(time) for time in arguments.reads], deck.parent)
            # ngspice reads one line of words from a backquote
            print(" ".join(words))
        else:
            if not arguments.folder:
                raise EnergyError("no run folder: give one, or set SIGNOFF_DIR")
            report(arguments.folder, arguments.log)
    except EnergyError as error:
        # ngspice shows a backquote's stderr in the log, where signoff takes "Error:" as a failed run
        print(f"Error: net_energy: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
