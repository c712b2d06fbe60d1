"""Checks on tools/macro_measure.py against synthetic wrdata files."""

import math
import os
import subprocess
import sys
from bisect import bisect_right
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import stimulus  # noqa: E402

MEASURE = ROOT / "tools" / "macro_measure.py"
VDD = 1.8
RAMP = 100e-12
GRID = 1.3e-9
CLOCK_MIDPOINT = stimulus.EDGE / 2


# synthetic waveforms

def sample(points, starts, time):
    index = bisect_right(starts, time) - 1
    if index + 1 == len(points):
        return points[-1][1]
    (t0, v0), (t1, v1) = points[index], points[index + 1]
    return v0 + (v1 - v0) * (time - t0) / (t1 - t0)


def clock_points():
    points = [(0.0, 0.0)]
    for index in range(stimulus.CYCLES):
        rise = stimulus.rise_time(index)
        fall = rise + stimulus.HIGH_TIME
        points += [(rise, 0.0), (rise + stimulus.EDGE, VDD), (fall, VDD), (fall + stimulus.EDGE, 0.0)]
    return points


def bit_points(events, initial):
    """Digital waveform whose vdd/2 crossings fall exactly on the event times."""
    points = [(0.0, initial * VDD)]
    level = initial
    for time, new in sorted(events):
        if new != level:
            points += [(time - RAMP / 2, level * VDD), (time + RAMP / 2, new * VDD)]
            level = new
    return points


def write_run(path, pattern=0, delay=2.5e-9, delays=None, launch=0.0, hold=(), invert=None,
              glitch=None, current=1e-3, stop=stimulus.RUN_END, pattern_level=None):
    """Write a wrdata file of a macro answering each read `delay` after its clock edge."""
    events = [[] for _ in range(4)]
    for position, cycle in enumerate(stimulus.expected_reads(pattern)):
        if position in hold:
            continue
        time = cycle.rise + CLOCK_MIDPOINT + launch + (delays or {}).get(position, delay)
        for bit in range(4):
            events[bit].append((time, cycle.data[bit] ^ (bit == invert)))
    if glitch:
        time, bit = glitch
        events[bit] += [(time, 1 - (bit == invert)), (time + 1e-9, int(bit == invert))]
    waves = [clock_points()] + [bit_points(events[bit], int(bit == invert)) for bit in range(4)]

    # nonuniform points: a coarse grid plus every breakpoint
    times = {index * GRID for index in range(int(stop / GRID) + 1)} | {stop}
    times |= {time for wave in waves for time, _ in wave if time <= stop}
    starts = [[time for time, _ in wave] for wave in waves]
    constants = [-current, pattern if pattern_level is None else pattern_level, 0.0, VDD]
    with path.open("w") as handle:
        for time in sorted(times):
            values = [sample(wave, edges, time) for wave, edges in zip(waves, starts)] + constants
            handle.write(" ".join(f"{time:.12e} {value:.9e}" for value in values) + "\n")
    return path


def measure(path, env=None):
    argv = [sys.executable, str(MEASURE)] + ([str(path)] if path else [])
    result = subprocess.run(argv, capture_output=True, text=True, env=env)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    path = write_run(tmp_path_factory.mktemp("clean") / "macro.dat")
    return measure(path)[1]


# figures

def test_clean_run(clean):
    assert clean["access_ns"] == pytest.approx(2.5, abs=0.01)
    assert clean["bit_errors"] == 0 and clean["quiet_reads"] == 0
    assert clean["reads"] == 64 and clean["writes"] == 64


def test_one_milliamp_at_1v8_is_36_pj(clean):
    assert clean["read_energy_pj"] == pytest.approx(36.0, rel=0.01)


@pytest.mark.parametrize("early, late", [(3.1, 2.2), (2.2, 3.1)])
def test_worst_read_sets_access(tmp_path, early, late):
    path = write_run(tmp_path / "macro.dat", delay=2.0e-9, delays={5: early * 1e-9, 40: late * 1e-9})
    assert measure(path)[1]["access_ns"] == pytest.approx(3.1, abs=0.01)


def test_doubled_delay_is_reported(tmp_path):
    figures = measure(write_run(tmp_path / "macro.dat", delay=5e-9))[1]
    assert figures["access_ns"] == pytest.approx(5.0, abs=0.01)


def test_falling_edge_launch_shows_in_access(tmp_path):
    figures = measure(write_run(tmp_path / "macro.dat", launch=stimulus.HIGH_TIME))[1]
    assert figures["access_ns"] == pytest.approx(12.5, abs=0.01)


@pytest.mark.parametrize("launch", [-stimulus.HIGH_TIME, stimulus.PERIOD])
def test_wrong_edge_gives_bit_errors(tmp_path, launch):
    assert measure(write_run(tmp_path / "macro.dat", launch=launch))[1]["bit_errors"] > 0


def test_inverted_bit_gives_bit_errors(tmp_path):
    assert measure(write_run(tmp_path / "macro.dat", invert=2))[1]["bit_errors"] == 64


def test_read_without_edge_is_an_error_and_quiet(tmp_path):
    figures = measure(write_run(tmp_path / "macro.dat", hold={63}))[1]
    assert figures["bit_errors"] == 4 and figures["quiet_reads"] == 1


def test_no_timed_edge_prints_nan(tmp_path):
    figures = measure(write_run(tmp_path / "macro.dat", hold=set(range(64))))[1]
    assert math.isnan(figures["access_ns"])


def test_glitch_during_write_is_an_error(tmp_path):
    path = write_run(tmp_path / "macro.dat", glitch=(stimulus.rise_time(10) + 3e-9, 1))
    assert measure(path)[1]["bit_errors"] == 1


def test_default_file_under_signoff_dir(tmp_path):
    write_run(tmp_path / "macro.dat", delay=3e-9)
    result, figures = measure(None, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0 and figures["access_ns"] == pytest.approx(3.0, abs=0.01)


# broken input

def garble(path):
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "e.e", 1)
    path.write_text("\n".join(lines) + "\n")


def drop_columns(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:16]) for line in lines) + "\n")


@pytest.mark.parametrize("damage", ["missing", "truncated", "garbled", "narrow", "pattern"])
def test_bad_file_fails(tmp_path, damage):
    path = tmp_path / "macro.dat"
    if damage == "truncated":
        write_run(path, stop=2000e-9)
    elif damage == "pattern":
        write_run(path, pattern_level=3)
    elif damage != "missing":
        write_run(path)
        if damage == "garbled":
            garble(path)
        else:
            drop_columns(path)
    result = measure(path)[0]
    assert result.returncode != 0 and "macro_measure:" in result.stderr
