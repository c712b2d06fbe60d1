"""Write-then-read stimulus for the 64 x 4 SRAM macro and its expected data."""

import argparse
from dataclasses import dataclass
from pathlib import Path

# timing
PERIOD = 20e-9
FIRST_RISE = 20e-9
HIGH_TIME = 10e-9
# Inputs change as the clock falls, when the input latches open, as they do
# behind a controller clocked on the same rising edge. Their switching then
# shares the precharge's time steps.
SETUP = PERIOD - HIGH_TIME
EDGE = 100e-12

# organisation
ROWS = 16
COLUMNS = 16
SELECTS = 4
WORD_BITS = 4
WORDS = ROWS * SELECTS
WRITE_CYCLES = WORDS
READ_CYCLES = WORDS
CYCLES = WRITE_CYCLES + READ_CYCLES
RUN_END = FIRST_RISE + CYCLES * PERIOD

PATTERNS = (0, 1, 2)
ADDRESS_PINS = ("a5", "a4", "a3", "a2", "a1", "a0")
DATA_PINS = ("d3", "d2", "d1", "d0")
INPUT_PINS = ("clk", "cen", "wen") + ADDRESS_PINS + DATA_PINS + ("tm",)
ARRAY_PATH = "xflest.xcore.xarray"

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_OUT = ROOT / "benches" / "macro_stimulus.sp"
ENERGY_OUT = ROOT / "benches" / "energy_stimulus.sp"
MODEL_OUT = ROOT / "benches" / "model_read_stimulus.sp"
SHARE_OUT = ROOT / "benches" / "share_stimulus.sp"

# energy deck: four reads that toggle q, one write, one idle cycle, on an
# array that already holds pattern 0
ENERGY_READS = (0, 1, 2, 3)
ENERGY_WRITE = 4
ENERGY_CYCLES = len(ENERGY_READS) + 2
ENERGY_END = FIRST_RISE + ENERGY_CYCLES * PERIOD
ENERGY_ARRAY_PATH = "xcore.xarray"

# model's transistor read: reads of the far and near rows in both data and
# both modes, on an array that holds pattern 0; the first read is not timed
MODEL_READS = ((61, 0), (60, 0), (0, 0), (60, 1), (0, 1))
MODEL_CYCLES = len(MODEL_READS)

# share deck: words of select 1 (data 0) and select 2 (data 1) in row 1 of
# the nearest group and row 15 of the farthest, normal then test mode, on an
# array that holds pattern 0
SHARE_WORDS = (5, 6, 61, 62)
SHARE_READS = tuple((address, test) for test in (0, 1) for address in SHARE_WORDS)
SHARE_CYCLES = len(SHARE_READS)
SHARE_END = FIRST_RISE + SHARE_CYCLES * PERIOD


@dataclass(frozen=True)
class Cycle:
    index: int
    rise: float
    is_write: bool
    address: int
    data: tuple


def rise_time(index):
    return FIRST_RISE + index * PERIOD


def split_address(address):
    return address >> 2, address & 3


def word_data(pattern, address):
    """Bits d3..d0 of a word as written, which is also the q a read expects."""
    row, select = split_address(address)
    if pattern == 2:
        return ((address >> 5) & 1, (address >> 4) & 1, (address >> 3) & 1, (address >> 1) & 1)
    if pattern not in (0, 1):
        raise ValueError(f"pattern must be 0, 1 or 2, not {pattern}")
    bit = (row + select + pattern) % 2
    return (bit,) * WORD_BITS


def cell_value(pattern, row, column):
    """Value written into array cell (row, column); bit i sits in column 4*i + select."""
    bit, select = divmod(column, SELECTS)
    return word_data(pattern, row * SELECTS + select)[WORD_BITS - 1 - bit]


def read_order():
    order = []
    for row in range(ROWS):
        selects = range(SELECTS) if row % 2 == 0 else reversed(range(SELECTS))
        order.extend(row * SELECTS + select for select in selects)
    return order


def cycles(pattern=0):
    records = []
    for address in range(WRITE_CYCLES):
        records.append(Cycle(address, rise_time(address), True, address, word_data(pattern, address)))
    for offset, address in enumerate(read_order()):
        index = WRITE_CYCLES + offset
        records.append(Cycle(index, rise_time(index), False, address, word_data(pattern, address)))
    return records


def expected_reads(pattern):
    return [cycle for cycle in cycles(pattern) if not cycle.is_write]


# numparam expressions

def level(values):
    """Pin level as a numparam expression, given its logic value under patterns 0, 1 and 2."""
    if len(set(values)) == 1:
        return "{vdd}" if values[0] else "0"
    terms = [f"(pattern=={pattern})" for pattern, value in zip(PATTERNS, values) if value]
    if len(terms) == 1:
        return "{vdd*" + terms[0] + "}"
    return "{vdd*(" + "+".join(terms) + ")}"


TM_LEVEL = "{vdd*(tm!=0)}"


def pin_levels(pin):
    """Level of a pin before cycle 0 and then in each cycle."""
    per_pattern = [cycles(pattern) for pattern in PATTERNS]
    levels = []
    for position, cycle in enumerate(per_pattern[0]):
        if pin == "cen":
            levels.append("0")
        elif pin == "wen":
            levels.append("0" if cycle.is_write else "{vdd}")
        elif pin == "tm":
            levels.append(TM_LEVEL)
        elif pin in ADDRESS_PINS:
            bit = 5 - ADDRESS_PINS.index(pin)
            levels.append("{vdd}" if (cycle.address >> bit) & 1 else "0")
        elif cycle.is_write:
            bit = DATA_PINS.index(pin)
            levels.append(level(tuple(records[position].data[bit] for records in per_pattern)))
        else:
            levels.append(levels[-1])

    # Hold cen and wen high until the first cycle so the macro idles while the
    # operating point settles; the other pins start at their cycle-0 levels.
    idle = "{vdd}" if pin in ("cen", "wen") else levels[0]
    return [idle] + levels


# rendering

def time_text(seconds):
    picoseconds = round(seconds * 1e12)
    whole, fraction = divmod(picoseconds, 1000)
    return f"{whole}.{fraction:03d}".rstrip("0").rstrip(".") + "n"


def pwl_line(pin, points):
    pairs = [f"{time_text(time)} {value}" for time, value in points]
    lines = [f"V{pin}_src {pin}_src 0 PWL("]
    for start in range(0, len(pairs), 4):
        lines.append("+ " + " ".join(pairs[start:start + 4]))
    lines[-1] += ")"
    return "\n".join(lines)


def clock_points(cycle_count=CYCLES):
    points = [(0.0, "0")]
    for index in range(cycle_count):
        rise = rise_time(index)
        points += [(rise, "0"), (rise + EDGE, "{vdd}"),
                   (rise + HIGH_TIME, "{vdd}"), (rise + HIGH_TIME + EDGE, "0")]
    return points


def input_points(pin, levels=None, cycle_count=CYCLES, end=RUN_END):
    levels = pin_levels(pin) if levels is None else levels
    points = [(0.0, levels[0])]
    for index in range(cycle_count):
        before, after = levels[index], levels[index + 1]
        if after != before:
            change = rise_time(index) - SETUP
            points += [(change, before), (change + EDGE, after)]
    if len(points) == 1:
        points.append((end, levels[0]))
    return points


def initial_conditions():
    """Pairs (node, level) that start every cell opposite to the data the run writes."""
    entries = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            written = tuple(cell_value(pattern, row, column) for pattern in PATTERNS)
            cell = f"{ARRAY_PATH}.xr{row}c{column}"
            entries.append((f"{cell}.q", level(tuple(1 - value for value in written))))
            entries.append((f"{cell}.qb", level(written)))
    return entries


@dataclass(frozen=True)
class Step:
    address: int
    write: bool = False
    idle: bool = False
    test: bool = False
    data: tuple = (0,) * WORD_BITS


def step_pin_levels(pin, steps):
    """Level of a pin before a short deck's first cycle and then in each of its steps."""
    levels = []
    for step in steps:
        if pin == "cen":
            levels.append("{vdd}" if step.idle else "0")
        elif pin == "wen":
            levels.append("0" if step.write else "{vdd}")
        elif pin == "tm":
            levels.append("{vdd}" if step.test else "0")
        elif pin in ADDRESS_PINS:
            bit = 5 - ADDRESS_PINS.index(pin)
            levels.append("{vdd}" if (step.address >> bit) & 1 else "0")
        else:
            levels.append("{vdd}" if step.data[DATA_PINS.index(pin)] else "0")
    idle = "{vdd}" if pin in ("cen", "wen") else levels[0]
    return [idle] + levels


def energy_steps():
    # the data pins carry the written word throughout
    data = word_data(0, ENERGY_WRITE)
    return ([Step(address, data=data) for address in ENERGY_READS]
            + [Step(ENERGY_WRITE, write=True, data=data), Step(ENERGY_WRITE, idle=True, data=data)])


def energy_pin_levels(pin):
    return step_pin_levels(pin, energy_steps())


def energy_points(pin):
    if pin == "clk":
        return clock_points(ENERGY_CYCLES)
    return input_points(pin, energy_pin_levels(pin), ENERGY_CYCLES, ENERGY_END)


def read_pin_levels(pin, reads):
    return step_pin_levels(pin, [Step(address, test=bool(test)) for address, test in reads])


def read_points(pin, reads):
    """Points of a pin in a deck of reads alone, each an (address, test) pair."""
    if pin == "clk":
        return clock_points(len(reads))
    end = FIRST_RISE + len(reads) * PERIOD
    return input_points(pin, read_pin_levels(pin, reads), len(reads), end)


def written_state(array_path=ENERGY_ARRAY_PATH):
    """Pairs (node, level) of an array that holds what pattern 0 writes."""
    entries = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            value = cell_value(0, row, column)
            cell = f"{array_path}.xr{row}c{column}"
            entries.append((f"{cell}.q", "{vdd}" if value else "0"))
            entries.append((f"{cell}.qb", "0" if value else "{vdd}"))
    return entries


def deck_text(sources, state_label, entries):
    lines = ["* Generated by tools/stimulus.py; do not edit by hand, rerun the generator.", ""]
    lines.append("* input sources")
    lines.extend(sources)
    lines.append("")
    lines.append(f"* {state_label}")
    for start in range(0, len(entries), 2):
        lines.append(".ic " + " ".join(f"v({node})={value}" for node, value in entries[start:start + 2]))
    return "\n".join(lines) + "\n"


def render_energy():
    sources = [pwl_line(pin, energy_points(pin)) for pin in INPUT_PINS]
    return deck_text(sources, "array holds pattern 0", written_state())


def render_reads(reads):
    sources = [pwl_line(pin, read_points(pin, reads)) for pin in INPUT_PINS]
    return deck_text(sources, "array holds pattern 0", written_state(ARRAY_PATH))


def render():
    sources = [pwl_line("clk", clock_points())]
    sources += [pwl_line(pin, input_points(pin)) for pin in INPUT_PINS[1:]]
    return deck_text(sources, "array starts opposite to the data written", initial_conditions())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT)
    parser.add_argument("--energy-out", type=Path, default=ENERGY_OUT)
    parser.add_argument("--model-out", type=Path, default=MODEL_OUT)
    parser.add_argument("--share-out", type=Path, default=SHARE_OUT)
    arguments = parser.parse_args(argv)
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(render())
    arguments.energy_out.write_text(render_energy())
    arguments.model_out.write_text(render_reads(MODEL_READS))
    arguments.share_out.write_text(render_reads(SHARE_READS))


if __name__ == "__main__":
    main()
