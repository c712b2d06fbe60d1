"""Read errors, clock-to-q and read energy from the macro run's wrdata file."""

import math
import os
import sys
from bisect import bisect_left, bisect_right
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import stimulus  # noqa: E402

# wrdata writes a time column before every vector
VECTORS = ("clk", "q3", "q2", "q1", "q0", "supply", "pat", "tmv", "vdd")
Q_VECTORS = ("q3", "q2", "q1", "q0")
SAMPLE_LEAD = 1e-9
END_TOLERANCE = 1e-12
LEVEL_TOLERANCE = 0.1


class MeasureError(Exception):
    pass


# loading

def parse_number(token, line_number):
    try:
        value = float(token)
    except ValueError:
        raise MeasureError(f"line {line_number}: cannot read number {token!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"line {line_number}: non-finite value {token!r}")
    return value


def load(path, vectors=VECTORS):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    times = []
    signals = {name: [] for name in vectors}
    needed = 2 * len(vectors)
    with path.open() as handle:
        for line_number, line in enumerate(handle, 1):
            tokens = line.split()
            if not tokens:
                continue
            # wr_vecnames puts a header of vector names on top
            if not times and tokens[0].lower() == "time":
                continue
            if len(tokens) < needed:
                raise MeasureError(f"line {line_number}: {len(tokens)} columns, need {needed}")

            time = parse_number(tokens[0], line_number)
            if times and time < times[-1]:
                raise MeasureError(f"line {line_number}: time goes back to {time:g} s")
            times.append(time)
            for position, name in enumerate(vectors):
                signals[name].append(parse_number(tokens[2 * position + 1], line_number))

    if len(times) < 2:
        raise MeasureError(f"{path}: no waveform data")
    return times, signals


def level_of(values, name, allowed):
    """Integer level held by a constant vector, checked against the allowed set."""
    levels = {round(value) for value in values}
    off = max(abs(value - round(value)) for value in values)
    if len(levels) != 1 or off > LEVEL_TOLERANCE or next(iter(levels)) not in allowed:
        low, high = min(values), max(values)
        seen = f"{low:g}" if low == high else f"{low:g} to {high:g}"
        choices = ", ".join(str(level) for level in sorted(allowed))
        raise MeasureError(f"{name} reads {seen}, expected one of {choices}")
    return next(iter(levels))


# waveform helpers

def value_at(times, values, time):
    index = bisect_right(times, time)
    if index == 0:
        return values[0]
    if index == len(times):
        return values[-1]
    t0, t1 = times[index - 1], times[index]
    v0, v1 = values[index - 1], values[index]
    if t1 == t0:
        return v1
    return v0 + (v1 - v0) * (time - t0) / (t1 - t0)


def crossings(times, values, threshold):
    """Times and directions (True for rising) where the waveform passes the threshold."""
    found = []
    above = values[0] > threshold
    for index in range(1, len(times)):
        now = values[index] > threshold
        if now != above:
            t0, v0 = times[index - 1], values[index - 1]
            t1, v1 = times[index], values[index]
            found.append((t0 + (threshold - v0) * (t1 - t0) / (v1 - v0), now))
            above = now
    return found


def between(sorted_times, start, stop):
    return sorted_times[bisect_left(sorted_times, start):bisect_left(sorted_times, stop)]


def integrate(times, values, start, stop):
    """Trapezoidal integral over [start, stop] on nonuniform points."""
    first = bisect_right(times, start)
    last = bisect_left(times, stop)
    points = [(start, value_at(times, values, start))]
    points += [(times[index], values[index]) for index in range(first, last)]
    points.append((stop, value_at(times, values, stop)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


# figures

def supply(times, signals, end):
    """The run's median supply, once the run is known to cover the first rise to the end."""
    if times[0] > stimulus.FIRST_RISE:
        raise MeasureError(f"run starts at {times[0] * 1e9:g} ns, after the first clock rise")
    if times[-1] < end - END_TOLERANCE:
        raise MeasureError(f"run stops at {times[-1] * 1e9:g} ns, before the last cycle ends "
                           f"at {end * 1e9:g} ns")
    vdd = sorted(signals["vdd"])[len(times) // 2]
    if vdd <= 0:
        raise MeasureError(f"supply reads {vdd:g} V")
    return vdd


def measure(times, signals):
    vdd = supply(times, signals, stimulus.RUN_END)
    pattern = level_of(signals["pat"], "pattern", {0, 1, 2})
    level_of(signals["tmv"], "tm", {0, 1})
    threshold = vdd / 2

    clock_rises = [time for time, rising in crossings(times, signals["clk"], threshold) if rising]
    q_crossings = [[time for time, _ in crossings(times, signals[name], threshold)]
                   for name in Q_VECTORS]
    delivered = [-current for current in signals["supply"]]

    bit_errors = 0
    reads = writes = quiet_reads = 0
    delays = []
    energies = []
    previous = None
    for cycle in stimulus.cycles(pattern):
        start = cycle.rise
        stop = start + stimulus.PERIOD
        rises = between(clock_rises, start, start + stimulus.HIGH_TIME)
        clock = rises[0] if rises else None

        # q holds through writes
        if cycle.is_write:
            writes += clock is not None
            bit_errors += sum(1 for bit in q_crossings if between(bit, start, stop))
            continue

        reads += clock is not None
        timed = previous is not None
        crossed = False
        for position, name in enumerate(Q_VECTORS):
            expected = cycle.data[position]
            edges = between(q_crossings[position], start, stop)
            crossed = crossed or bool(edges)
            sampled = value_at(times, signals[name], stop - SAMPLE_LEAD) > threshold
            changes = timed and expected != previous[position]
            if sampled != bool(expected) or (changes and not edges):
                bit_errors += 1
            if changes and clock is not None:
                after = between(q_crossings[position], clock, stop)
                if after:
                    delays.append(after[0] - clock)

        if timed:
            quiet_reads += not crossed
            energies.append(vdd * integrate(times, delivered, start, stop))
        previous = cycle.data

    return {
        "reads": reads,
        "writes": writes,
        "bit_errors": bit_errors,
        "quiet_reads": quiet_reads,
        "access_ns": max(delays) * 1e9 if delays else math.nan,
        "read_energy_pj": sum(energies) / len(energies) * 1e12,
    }


def run(argv, name, file_name, measure_file):
    """Command line of a wrdata measure: an optional FILE, else file_name in $SIGNOFF_DIR."""
    if len(argv) > 1:
        print(f"usage: {name}.py [FILE]", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if argv:
        path = Path(argv[0])
    else:
        path = Path(folder) / file_name if folder else Path(file_name)

    try:
        lines = measure_file(path)
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1

    for figure, value in lines:
        text = f"{value:.4f}" if isinstance(value, float) else str(value)
        print(f"{figure} = {text}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    return run(argv, "macro_measure", "macro.dat", lambda path: measure(*load(path)).items())


if __name__ == "__main__":
    sys.exit(main())
