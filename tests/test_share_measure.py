"""Checks on tools/share_measure.py against synthetic wrdata files."""

import subprocess
import sys
from bisect import bisect_right
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import share_measure  # noqa: E402
import stimulus  # noqa: E402

MEASURE = ROOT / "tools" / "share_measure.py"
VDD = 1.5
RAMP = 50e-12
GRID = 0.7e-9
# phase S after the clock rise in normal and test reads
PHASE_S = (2.0e-9, 1.4e-9)
# wordline rise after the clock and bitline slope in V/s, by column
WORDLINE = {1: 1.0e-9, 2: 0.8e-9}
SLOPE = {1: 0.5e9, 2: 0.4e9}


def ramp_points(events, initial):
    """Waveform through (time, level) corners, starting at the initial level."""
    return [(0.0, initial)] + sorted(events)


def phase_s_points(extra=()):
    events = []
    for cycle, (_, test) in enumerate(stimulus.SHARE_READS):
        rise = stimulus.rise_time(cycle) + PHASE_S[test]
        fall = stimulus.rise_time(cycle) + stimulus.HIGH_TIME + 0.5e-9
        events += [(rise - RAMP / 2, 0.0), (rise + RAMP / 2, VDD), (fall, VDD), (fall + RAMP, 0.0)]
    for time in extra:
        events += [(time, 0.0), (time + RAMP, VDD), (time + 2 * RAMP, VDD), (time + 3 * RAMP, 0.0)]
    return ramp_points(events, 0.0)


def bitline_points(column, complement, flipped=()):
    """A line that falls from the wordline's rise while its cell reads it low, and precharges at the fall."""
    events = []
    for cycle, (address, _) in enumerate(stimulus.SHARE_READS):
        if share_measure.column(address) != column:
            continue
        stored = stimulus.word_data(0, address)[stimulus.WORD_BITS - 1]
        stored ^= cycle in flipped
        if stored != complement:
            continue
        start = stimulus.rise_time(cycle) + WORDLINE[column]
        low_at = stimulus.rise_time(cycle) + stimulus.HIGH_TIME
        low = VDD - SLOPE[column] * (low_at - start)
        events += [(start, VDD), (low_at, low), (low_at + 1e-9, VDD)]
    return ramp_points(events, VDD)


def sample(points, time):
    starts = [point[0] for point in points]
    index = bisect_right(starts, time) - 1
    if index + 1 == len(points):
        return points[-1][1]
    (t0, v0), (t1, v1) = points[index], points[index + 1]
    return v0 + (v1 - v0) * (time - t0) / (t1 - t0)


def write_run(path, flipped=(), extra_phase_s=(), missing_phase_s=None, stop=stimulus.SHARE_END,
              columns=None):
    waves = {"clk": ramp_points([], 0.0), "vdd": ramp_points([], VDD), "saen": phase_s_points(extra_phase_s)}
    for column in share_measure.COLUMNS:
        waves[f"bl{column}"] = bitline_points(column, 0, flipped)
        waves[f"blb{column}"] = bitline_points(column, 1, flipped)
    if missing_phase_s is not None:
        waves["saen"] = [point for point in waves["saen"]
                          if not missing_phase_s <= point[0] < missing_phase_s + stimulus.PERIOD]

    vectors = share_measure.VECTORS if columns is None else columns
    times = {index * GRID for index in range(int(stop / GRID) + 1)} | {stop}
    times |= {time for wave in waves.values() for time, _ in wave if time <= stop}
    with path.open("w") as handle:
        for time in sorted(times):
            handle.write(" ".join(f"{time:.12e} {sample(waves[name], time):.9e}" for name in vectors) + "\n")
    return path


def measure(path):
    result = subprocess.run([sys.executable, str(MEASURE), str(path)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    return result, figures


def test_known_splits_and_shares(tmp_path):
    result, figures = measure(write_run(tmp_path / "share.dat"))
    assert result.returncode == 0, result.stderr
    # words 5 and 61 read column 1, words 6 and 62 column 2
    assert stimulus.SHARE_WORDS == (5, 6, 61, 62)
    assert figures["split_mv"] == pytest.approx([500.0, 480.0] * 2, abs=0.5)
    assert figures["test_split_mv"] == pytest.approx([200.0, 240.0] * 2, abs=0.5)
    assert figures["test_share_pct"] == pytest.approx([40.0, 50.0] * 2, abs=0.1)


def test_a_test_read_of_the_other_data_gives_a_negative_share(tmp_path):
    # the first test read, of word 5
    result, figures = measure(write_run(tmp_path / "share.dat", flipped={len(stimulus.SHARE_WORDS)}))
    assert result.returncode == 0, result.stderr
    assert figures["test_split_mv"][0] == pytest.approx(-200.0, abs=0.5)
    assert figures["test_share_pct"] == pytest.approx([-40.0, 50.0, 40.0, 50.0], abs=0.1)


def test_a_normal_read_of_the_other_data_fails(tmp_path):
    result, figures = measure(write_run(tmp_path / "share.dat", flipped={0}))
    assert result.returncode == 1 and "normal split" in result.stderr
    assert not figures


def test_a_read_without_phase_s_fails(tmp_path):
    result, _ = measure(write_run(tmp_path / "share.dat", missing_phase_s=stimulus.rise_time(2)))
    assert result.returncode == 1 and "0 rises of saen" in result.stderr


def test_a_second_phase_s_in_a_read_fails(tmp_path):
    result, _ = measure(write_run(tmp_path / "share.dat", extra_phase_s=(stimulus.rise_time(3) + 15e-9,)))
    assert result.returncode == 1 and "2 rises" in result.stderr


def test_a_short_run_fails(tmp_path):
    result, _ = measure(write_run(tmp_path / "share.dat", stop=stimulus.SHARE_END - 5e-9))
    assert result.returncode == 1 and "before the last cycle ends" in result.stderr


@pytest.mark.parametrize("damage", ["missing", "garbled", "columns"])
def test_bad_file_fails(tmp_path, damage):
    path = tmp_path / "share.dat"
    if damage == "columns":
        write_run(path, columns=share_measure.VECTORS[:-1])
    elif damage == "garbled":
        lines = write_run(path).read_text().splitlines()
        lines[40] = lines[40].replace("e", "x", 3)
        path.write_text("\n".join(lines) + "\n")
    result, figures = measure(path)
    assert result.returncode == 1 and result.stderr.startswith("share_measure:")
    assert not figures
