"""Checks on the write-then-read sequence and the generated stimulus deck."""

import re
import sys
from bisect import bisect_right
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import stimulus  # noqa: E402

VDD = 1.8


def deck_statements(text):
    statements = []
    for line in text.splitlines():
        if line.startswith("+"):
            statements[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            statements.append(line)
    return statements


def evaluate(expression, pattern, tm=0):
    names = {"vdd": VDD, "pattern": pattern, "tm": tm}
    return float(eval(expression.strip("{}"), {"__builtins__": {}}, names))


def written_cells(pattern):
    cells = {}
    for cycle in stimulus.cycles(pattern):
        if cycle.is_write:
            row, select = stimulus.split_address(cycle.address)
            for position, bit in enumerate(cycle.data):
                cells[row, 4 * (3 - position) + select] = bit
    return cells


# sequence

@pytest.mark.parametrize("pattern", [0, 1])
def test_every_read_after_the_first_flips_all_bits(pattern):
    reads = stimulus.expected_reads(pattern)
    for previous, current in zip(reads, reads[1:]):
        assert all(a != b for a, b in zip(previous.data, current.data)), current.index


def test_reads_visit_each_word_once_in_serpentine_order():
    addresses = [cycle.address for cycle in stimulus.expected_reads(0)]
    assert sorted(addresses) == list(range(64))
    for row in range(16):
        selects = [address - 4 * row for address in addresses[4 * row:4 * row + 4]]
        assert selects == ([0, 1, 2, 3] if row % 2 == 0 else [3, 2, 1, 0])


def test_writes_then_reads_on_the_clock_grid():
    records = stimulus.cycles(0)
    assert [cycle.is_write for cycle in records] == [True] * 64 + [False] * 64
    assert [cycle.address for cycle in records[:64]] == list(range(64))
    assert records[5].rise == pytest.approx(120e-9)
    assert records[127].rise == pytest.approx(2560e-9)


def test_pattern_2_writes_address_bits():
    for cycle in stimulus.cycles(2)[:64]:
        address = cycle.address
        assert cycle.data == ((address >> 5) & 1, (address >> 4) & 1, (address >> 3) & 1, (address >> 1) & 1)


def test_pattern_0_is_a_physical_checkerboard_and_1_its_inverse():
    zero, one = written_cells(0), written_cells(1)
    assert len(zero) == 256
    for (row, column), bit in zero.items():
        assert bit == (row + column) % 2
        assert one[row, column] == 1 - bit


# generated deck

def test_initial_conditions_oppose_written_data():
    entries = re.findall(r"v\(xflest\.xcore\.xarray\.xr(\d+)c(\d+)\.(qb?)\)=(\S+)", stimulus.render())
    assert len(entries) == 512
    for pattern in stimulus.PATTERNS:
        cells = written_cells(pattern)
        for row, column, node, expression in entries:
            written = cells[int(row), int(column)]
            want = written if node == "qb" else 1 - written
            assert evaluate(expression, pattern) == VDD * want, (pattern, row, column, node)


@pytest.mark.parametrize("pattern, tm", [(0, 0), (1, 1), (2, 0)])
def test_sources_drive_the_sequence(pattern, tm):
    sources = {}
    for statement in deck_statements(stimulus.render()):
        match = re.match(r"V(\w+)_src (\w+)_src 0 PWL\((.*)\)$", statement)
        if match:
            tokens = match.group(3).split()
            times = [float(token[:-1]) * 1e-9 for token in tokens[0::2]]
            sources[match.group(1)] = (times, [evaluate(token, pattern, tm) for token in tokens[1::2]])
    assert sorted(sources) == sorted(stimulus.INPUT_PINS)

    def level(pin, time):
        times, values = sources[pin]
        return values[bisect_right(times, time) - 1] / VDD

    for cycle in stimulus.cycles(pattern):
        settled = cycle.rise - 1e-9
        assert level("clk", settled) == 0 and level("clk", cycle.rise + 5e-9) == 1
        assert level("cen", settled) == 0 and level("tm", settled) == tm
        assert level("wen", settled) == (0 if cycle.is_write else 1)
        address = sum(int(level(pin, settled)) << (5 - bit) for bit, pin in enumerate(stimulus.ADDRESS_PINS))
        assert address == cycle.address
        if cycle.is_write:
            assert tuple(level(pin, settled) for pin in stimulus.DATA_PINS) == cycle.data

        # held through the high phase, until the latches open again
        held = cycle.rise + stimulus.HIGH_TIME - 0.2e-9
        assert sum(int(level(pin, held)) << (5 - bit) for bit, pin in enumerate(stimulus.ADDRESS_PINS)) == cycle.address
        assert level("wen", held) == (0 if cycle.is_write else 1)


def test_committed_decks_match_generator(tmp_path):
    names = {"--out": "macro_stimulus.sp", "--energy-out": "energy_stimulus.sp",
             "--model-out": "model_read_stimulus.sp", "--share-out": "share_stimulus.sp"}
    stimulus.main([word for option, name in names.items() for word in (option, str(tmp_path / name))])
    for name in names.values():
        committed = ROOT / "benches" / name
        assert committed.read_text() == (tmp_path / name).read_text(), name
        assert committed.read_text().startswith("* Generated by tools/stimulus.py")


# energy deck

def energy_levels(pin):
    return [evaluate(level, 0) > VDD / 2 for level in stimulus.energy_pin_levels(pin)]


def test_energy_reads_flip_every_bit():
    words = [stimulus.word_data(0, address) for address in stimulus.ENERGY_READS]
    for previous, current in zip(words, words[1:]):
        assert all(a != b for a, b in zip(previous, current))


def test_energy_cycles_read_then_write_then_idle():
    cen = energy_levels("cen")
    wen = energy_levels("wen")
    reads = len(stimulus.ENERGY_READS)
    assert cen[0] and wen[0]
    assert not any(cen[1:reads + 2]) and cen[reads + 2]
    assert all(wen[1:reads + 1]) and not wen[reads + 1]


def test_energy_array_holds_what_pattern_zero_writes():
    entries = dict(stimulus.written_state())
    assert len(entries) == 2 * 16 * 16
    for (row, column), bit in written_cells(0).items():
        cell = f"{stimulus.ENERGY_ARRAY_PATH}.xr{row}c{column}"
        assert evaluate(entries[f"{cell}.q"], 0) == (VDD if bit else 0)
        assert evaluate(entries[f"{cell}.qb"], 0) == (0 if bit else VDD)


# share deck

def test_share_rows_differ_in_group_alone():
    near, far = stimulus.SHARE_WORDS[:2], stimulus.SHARE_WORDS[2:]
    assert {stimulus.split_address(address)[0] // 4 for address in near} == {0}
    assert {stimulus.split_address(address)[0] // 4 for address in far} == {3}
    for one, other in zip(near, far):
        assert stimulus.split_address(one)[1] == stimulus.split_address(other)[1]
        assert stimulus.word_data(0, one) == stimulus.word_data(0, other)
    assert {stimulus.word_data(0, address)[0] for address in near} == {0, 1}


def test_share_reads_normal_then_test():
    words = list(stimulus.SHARE_WORDS)
    assert list(stimulus.SHARE_READS) == [(address, 0) for address in words] + [(address, 1) for address in words]
    tm = [evaluate(level, 0) > VDD / 2 for level in stimulus.read_pin_levels("tm", stimulus.SHARE_READS)]
    assert tm == [False] * (len(words) + 1) + [True] * len(words)
