"""Bitline splits at phase S and the test-mode share from the share run's wrdata file."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import stimulus  # noqa: E402
from macro_measure import MeasureError, between, crossings, load, run, supply, value_at  # noqa: E402


def column(address):
    """Column of bit 0, which slice 0 reads."""
    return stimulus.split_address(address)[1]


COLUMNS = sorted({column(address) for address in stimulus.SHARE_WORDS})
# wrdata order: the clock, slice 0's phase S, the selected pairs, the supply
VECTORS = (("clk", "saen") + tuple(name for index in COLUMNS for name in (f"bl{index}", f"blb{index}"))
           + ("vdd",))


def splits(times, signals):
    """Split of each (address, test) read in volts, positive when it reads the stored bit."""
    vdd = supply(times, signals, stimulus.SHARE_END)
    rises = [time for time, rising in crossings(times, signals["saen"], vdd / 2) if rising]
    found = {}
    for cycle, (address, test) in enumerate(stimulus.SHARE_READS):
        start = stimulus.rise_time(cycle)
        phase_s = between(rises, start, start + stimulus.PERIOD)
        if len(phase_s) != 1:
            raise MeasureError(f"read {cycle} of word {address}: {len(phase_s)} rises of saen, need 1")

        index = column(address)
        bitline = value_at(times, signals[f"bl{index}"], phase_s[0])
        complement = value_at(times, signals[f"blb{index}"], phase_s[0])
        stored = stimulus.word_data(0, address)[stimulus.WORD_BITS - 1]
        found[(address, test)] = bitline - complement if stored else complement - bitline
    return found


def figures(found):
    """Lines (name, value) by word in the order of SHARE_WORDS: normal splits, test splits, shares."""
    lines = [("split_mv", 1000 * found[(address, 0)]) for address in stimulus.SHARE_WORDS]
    lines += [("test_split_mv", 1000 * found[(address, 1)]) for address in stimulus.SHARE_WORDS]
    for address in stimulus.SHARE_WORDS:
        normal = found[(address, 0)]
        if normal <= 0:
            raise MeasureError(f"word {address}: normal split {normal * 1000:g} mV")
        lines.append(("test_share_pct", 100 * found[(address, 1)] / normal))
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    return run(argv, "share_measure", "share.dat", lambda path: figures(splits(*load(path, VECTORS))))


if __name__ == "__main__":
    sys.exit(main())
