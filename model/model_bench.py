"""Model bench: block decks at one corner, the real-number model, then a transistor read."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import stimulus  # noqa: E402
from macro_measure import crossings  # noqa: E402

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$")
OFFSET_SAMPLES = 8
# lower 5% point of chi-square with OFFSET_SAMPLES - 1 degrees of freedom
CHI_SQUARE_LOW = 2.167
DRAWN = {"sense_slice"}
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(Exception):
    pass


class UnresolvedRead(BenchError):
    """The model left q unknown, so it has no access to compare."""


# decks

def subckt_names(text):
    return {line.split()[1].lower() for line in text.splitlines()
            if line.lower().startswith(".subckt ")}


def flatten(path, dropped, seen=None):
    """Deck text with its .include lines inlined and the listed subcircuits left out."""
    seen = set() if seen is None else seen
    path = path.resolve()
    if path in seen:
        return ""
    seen.add(path)
    lines = []
    skipping = False
    for line in path.read_text().splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".include":
            target = line.split(None, 1)[1].strip().strip('"')
            lines.append(flatten(path.parent / target, dropped, seen))
            continue
        if word == ".subckt" and line.split()[1].lower() in dropped:
            skipping = True
        if not skipping:
            lines.append(line)
        if word == ".ends" and skipping:
            skipping = False
    return "\n".join(lines)


def flat_cells(netlist_text, cells):
    """The listed cells that the netlist holds flat, calling none of its own subcircuits, as an extraction does."""
    defined = subckt_names(netlist_text)
    joined = re.sub(r"\n\+", " ", netlist_text)
    flat = set()
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)(.*?)^\.ends", joined):
        called = set()
        for line in match[2].splitlines():
            fields = line.split("=", 1)[0].split()
            if len(fields) > 1 and fields[0].lower().startswith("x"):
                called.update(field.lower() for field in fields[1:])
        if match[1].lower() in cells and not called & defined:
            flat.add(match[1].lower())
    return flat


def extracted_instances(text, extracted):
    """Top-level instances of the drawn cells, whose inner nets are flat in the extraction."""
    joined = re.sub(r"\n\+", " ", text)
    names = set()
    for line in joined.splitlines():
        fields = [field for field in line.split() if "=" not in field]
        if len(fields) > 1 and fields[0].lower().startswith("x") and fields[-1].lower() in extracted:
            names.add(fields[0])
    return names


def flat_probes(text, instances):
    """Inner nets of an extracted instance as the extraction names them (xs.xout.qi to xs.xout_qi)."""
    for name in instances:
        pattern = re.compile(rf"\b({re.escape(name)})\.([\w.]*\w)", re.I)
        text = pattern.sub(lambda match: match.group(1) + "." + match.group(2).replace(".", "_"), text)
    return text


def deck_text(path, header_text, netlist_text, params=()):
    """A deck on the corner's header and cells, its own copies of the cells dropped."""
    text = flatten(path, subckt_names(netlist_text))
    text = flat_probes(text, extracted_instances(text, flat_cells(netlist_text, DRAWN)))
    title, _, body = text.partition("\n")
    lines = body.rstrip().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise BenchError(f"{path.name} does not end with .end")
    # the last .param wins, so settings go after the deck's own
    settings = [f".param {name}={value}" for name, value in params]
    return "\n".join([title, header_text, ".include cells.spice"] + lines[:-1] + settings + [".end", ""])


def mismatch_header(header_text, seed):
    text = re.sub(r"^\.param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1", header_text, flags=re.M)
    if text == header_text:
        raise BenchError("header has no MC_MM_SWITCH line to turn mismatch on")
    text, count = re.subn(r"^\.option seed=\d+", f".option seed={seed}", text, flags=re.M)
    if count != 1:
        raise BenchError("header has no .option seed line")
    return text


def run_deck(folder, name, deck, header_text, netlist_text, vdd, params=(), printed=True):
    # the deck's own default supply would otherwise win over the corner's
    params = (("vdd", vdd),) + tuple(params)
    source = folder / f"{name}.sp"
    source.write_text(deck_text(deck, header_text, netlist_text, params))
    log = folder / f"{name}.log"
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", str(source)], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} on {name} (see {log})")
    for line in text.splitlines():
        if re.match(r"^\s*(Error|error)\b", line):
            raise BenchError(f"{name}: {line.strip()}")
    return figures(text, name) if printed else {}


def figures(text, name):
    """Values printed as 'name = number', each name with the list of its values."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values.setdefault(match.group(1), []).append(float(match.group(2)))
    if not values:
        raise BenchError(f"{name} printed no figures")
    return values


def single(values, name, deck):
    """The one value printed under name."""
    if name not in values:
        raise BenchError(f"{deck} printed no {name}")
    if len(values[name]) != 1:
        raise BenchError(f"{deck} printed {name} {len(values[name])} times")
    return values[name][0]


def listed(values, name, deck):
    if name not in values:
        raise BenchError(f"{deck} printed no {name}")
    return values[name]


def positive(parameters, deck):
    for name, value in parameters.items():
        if not value > 0:
            raise BenchError(f"{deck}: {name} is {value:g}, not above zero")
    return parameters


# parameters

def column_parameters(column):
    """Chain, window, output delay and slew of the model from the critical column's figures."""
    take = lambda name: single(column, name, "column")
    parameters = positive({
        "chain_ns": (take("ts1") - take("c_dwl")) * 1e9,
        "test_chain_ns": (take("ts3") - take("c_dwl3")) * 1e9,
        "phase_s_ns": (take("ts1") - take("wr1")) * 1e9,
        "test_phase_s_ns": (take("ts3") - take("wr3")) * 1e9,
        "output_fall_ns": (take("c_q") - take("c_phase_l")) * 1e9,
        "output_rise_ns": (take("c_q2") - take("c_phase_l2")) * 1e9,
    }, "column")
    sense = min(listed(column, "sense_split_mv", "column"))
    test_sense = min(listed(column, "test_sense_split_mv", "column"))
    if parameters["phase_s_ns"] <= parameters["test_phase_s_ns"]:
        raise BenchError("column: normal window not longer than the test window")
    if not 0 < test_sense < sense:
        raise BenchError(f"column: test split {test_sense:g} mV against normal {sense:g} mV")
    slew = (sense - test_sense) / (parameters["phase_s_ns"] - parameters["test_phase_s_ns"])
    parameters["slew_mv_per_ns"] = slew
    parameters["split_delay_ns"] = parameters["phase_s_ns"] - sense / slew
    if parameters["split_delay_ns"] < 0:
        raise BenchError("column: the split would start before the wordline")
    return parameters


def front_parameters(front):
    """Clock to dummy wordline through the input latches' clock buffers and the decoder."""
    return positive({"dummy_wordline_ns": single(front, "clk_to_dwl_ps", "setup_hold") / 1e3}, "setup_hold")


def gap_parameters(gap):
    take = lambda name: single(gap, name, "gap")
    return positive({"gap_ns": take("gap_ps") / 1e3, "tdn_ns": take("tdn_ps") / 1e3,
                     "vdsat_mv": take("vdsat_mv")}, "gap")


def offset_parameters(offsets):
    """Sample mean, and the 95% upper confidence bound of sigma, of the amplifier's offset."""
    if len(offsets) != OFFSET_SAMPLES:
        raise BenchError(f"{len(offsets)} offset samples, expected {OFFSET_SAMPLES}")
    mean = sum(offsets) / len(offsets)
    spread = sum((value - mean) ** 2 for value in offsets)
    if spread <= 0:
        raise BenchError("offset samples are all equal")
    return {"offset_mean_mv": mean,
            "offset_sample_sigma_mv": math.sqrt(spread / (len(offsets) - 1)),
            "offset_sigma_mv": math.sqrt(spread / CHI_SQUARE_LOW)}


# edges

def read_dat(path):
    if not path.is_file():
        raise BenchError(f"no {path.name}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path.name} line {number}: not numbers") from None
        rows.append(values)
    if len(rows) < 2:
        raise BenchError(f"{path.name} holds no waveform")
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise BenchError(f"{path.name}: rows of unequal length")
    return rows


def transistor_accesses(rows, cycles):
    """Worst q edge after each clk rise, in ns, for the reads whose data changes q."""
    times = [row[0] for row in rows]
    column = lambda index: [row[index] for row in rows]
    vdd = column(11)[len(rows) // 2]
    if vdd <= 0:
        raise BenchError("supply reads zero")
    rises = [time for time, rising in crossings(times, column(1), vdd / 2) if rising]
    if len(rises) < cycles:
        raise BenchError(f"{len(rises)} clock rises, expected {cycles}")
    edges = [[time for time, _ in crossings(times, column(3 + 2 * bit), vdd / 2)] for bit in range(4)]
    accesses = {}
    for cycle, rise in enumerate(rises[:cycles]):
        stop = rise + stimulus.PERIOD
        delays = [edge - rise for bit in edges for edge in bit if rise < edge < stop]
        if delays:
            accesses[cycle] = max(delays) * 1e9
    return accesses


def model_accesses(text):
    """Worst q edge of each cycle from the model bench's 'edge CYCLE NS BITS' lines."""
    accesses = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["edge"]:
            if len(fields) != 4:
                raise BenchError(f"model: unreadable line {line!r}")
            cycle, delay = int(fields[1]), float(fields[2])
            if "x" in fields[3].lower():
                raise UnresolvedRead(f"model: q unknown in cycle {cycle}")
            accesses[cycle] = max(accesses.get(cycle, 0.0), delay)
    return accesses


def expected_changes():
    """Cycles whose read changes q, from the data that the array holds."""
    changing = []
    previous = (0,) * stimulus.WORD_BITS
    for cycle, (address, _) in enumerate(stimulus.MODEL_READS):
        data = stimulus.word_data(0, address)
        if data != previous:
            changing.append(cycle)
        previous = data
    return changing


def access_error_pct(model, transistor, changing):
    for cycle in changing:
        if cycle not in transistor:
            raise BenchError(f"transistor read {cycle} gave no q edge")
        if cycle not in model:
            raise BenchError(f"model read {cycle} gave no q edge")
    return max(abs(model[cycle] - transistor[cycle]) / transistor[cycle] * 100 for cycle in changing)


# model

MODES = ("normal", "test")
MARGINS = ("split_mv", "margin_sigma", "read_yield")


def write_parameters(path, parameters):
    path.write_text("".join(f"{name} {value:.6g}\n" for name, value in parameters.items()))


def model_margins(text):
    """Split, margin and read yield of each mode from the yield bench's 'MODE NAME VALUE' lines."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 3 or fields[0] not in MODES:
            continue
        name = f"{fields[0]}_{fields[1]}"
        if fields[1] not in MARGINS or name in found:
            raise BenchError(f"yield bench: unexpected line {line!r}")
        try:
            found[name] = float(fields[2])
        except ValueError:
            raise BenchError(f"yield bench: unreadable line {line!r}") from None
    missing = [f"{mode}_{name}" for mode in MODES for name in MARGINS if f"{mode}_{name}" not in found]
    if missing:
        raise BenchError(f"yield bench printed no {', '.join(missing)}")
    if not all(math.isfinite(value) for value in found.values()):
        raise BenchError("yield bench printed a value that is not finite")
    return found


def run_margins(folder, table):
    """The model's own split, margin and read yield for the parameters in table."""
    binary = folder / "yield.vvp"
    if not binary.is_file():
        build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "yield_tb.sv"),
                                str(ROOT / "model" / "flest_model.sv")], capture_output=True, text=True)
        if build.returncode != 0:
            raise BenchError(f"iverilog: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(binary), f"+flest_parameters={table}"], capture_output=True, text=True)
    if run.returncode != 0 or re.search(r"FATAL|ERROR", run.stdout.upper() + run.stderr.upper()):
        raise BenchError(f"yield bench failed: {(run.stdout + run.stderr).strip()[-200:]}")
    return model_margins(run.stdout)


def run_model(folder, table):
    (folder / "model_reads.txt").write_text(
        "".join(f"{address} {test}\n" for address, test in stimulus.MODEL_READS))
    (folder / "model_memory.txt").write_text(
        "".join("".join(str(bit) for bit in stimulus.word_data(0, address)) + "\n"
                for address in range(stimulus.WORDS)))
    build = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "model_read.vvp"),
                            str(ROOT / "model" / "model_read_tb.sv"),
                            str(ROOT / "model" / "flest_model.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(folder / "model_read.vvp"),
                          f"+flest_parameters={table}", f"+reads={folder / 'model_reads.txt'}",
                          f"+memory={folder / 'model_memory.txt'}"],
                         capture_output=True, text=True, cwd=folder)
    (folder / "model.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"FATAL|ERROR", run.stdout.upper() + run.stderr.upper()):
        raise BenchError(f"vvp failed (see {folder / 'model.log'})")
    return model_accesses(run.stdout)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = os.environ["SIGNOFF_VDD"]
    except KeyError as missing:
        print(f"model_bench: {missing} is not set", file=sys.stderr)
        return 2
    netlist_text = netlist_path.read_text()
    if netlist_path.parent.resolve() != folder.resolve():
        shutil.copy(netlist_path, folder / "cells.spice")
    (folder / ".spiceinit").write_text(SPICEINIT)

    try:
        benches = ROOT / "benches"
        column = run_deck(folder, "column", benches / "column.sp", header_text, netlist_text, vdd)
        front = run_deck(folder, "front", benches / "setup_hold.sp", header_text, netlist_text, vdd,
                         params=(("search", 0),))
        gap = run_deck(folder, "gap", benches / "gap.sp", header_text, netlist_text, vdd)
        offsets = []
        for seed in range(1, OFFSET_SAMPLES + 1):
            values = run_deck(folder, f"offset{seed}", benches / "offset.sp",
                              mismatch_header(header_text, seed), netlist_text, vdd)
            offsets.append(single(values, "offset_mv", "offset"))

        parameters = column_parameters(column)
        parameters.update(front_parameters(front))
        parameters.update(gap_parameters(gap))
        parameters.update(offset_parameters(offsets))
        for name, value in parameters.items():
            print(f"{name} = {value:.6g}", flush=True)
        table = folder / "model_parameters.txt"
        write_parameters(table, {name: value for name, value in parameters.items()
                                 if name != "offset_sample_sigma_mv"})
        for name, value in run_margins(folder, table).items():
            print(f"{name} = {value:.12g}", flush=True)
        try:
            model = run_model(folder, table)
        except UnresolvedRead as unresolved:
            # The split and margin figures above still stand; the access rows
            # find no figure and fail.
            print(f"model_bench: {unresolved}, so no access is compared", file=sys.stderr)
            return 0

        run_deck(folder, "model_read", benches / "model_read.sp", header_text, netlist_text, vdd,
                 printed=False)
        rows = read_dat(folder / "model_read.dat")
        transistor = transistor_accesses(rows, stimulus.MODEL_CYCLES)
        changing = expected_changes()
        error = access_error_pct(model, transistor, changing)
    except BenchError as error_text:
        print(f"model_bench: {error_text}", file=sys.stderr)
        return 1

    normal = [cycle for cycle in changing if not stimulus.MODEL_READS[cycle][1]]
    print(f"model_access_ns = {max(model[cycle] for cycle in normal):.4f}")
    print(f"transistor_access_ns = {max(transistor[cycle] for cycle in normal):.4f}")
    for cycle in changing:
        print(f"read{cycle}_model_ns = {model[cycle]:.4f}")
        print(f"read{cycle}_transistor_ns = {transistor[cycle]:.4f}")
    print(f"access_error_pct = {error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
