"""Test-mode screen on the critical column's mismatch samples: escapes and overkill.

A sample passes the screen when its test-mode reads at 1.5 V pass, and is bad
when its normal reads at 1.35 V fail. Each sample is the same mismatch draw in
both runs, because signoff seeds sample k with k at every supply.
"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "build" / "signoff" / "flest" / "spec"
CORNERS = ("slow_cold", "slow_hot")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


class ScreenError(Exception):
    pass


def figures(log):
    if not log.is_file():
        raise ScreenError(f"no {log}")
    values = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            values.setdefault(match.group(1), []).append(float(match.group(2)))
    return values


def one(values, name, log):
    if name not in values:
        raise ScreenError(f"{log}: no {name}")
    return values[name]


def samples(spec, corner, suffix):
    found = {}
    for folder in Path(spec).glob(f"column/{corner}{suffix}_sample_*"):
        index = folder.name.rsplit("_", 1)[1]
        if not index.isdigit():
            raise ScreenError(f"{folder.name}: no sample number")
        found[int(index)] = folder / "run.log"
    return found


def screen(spec, corner):
    screened = samples(spec, corner, "")
    low = samples(spec, corner, "_vdd_1.35")
    if not screened or set(screened) != set(low):
        raise ScreenError(f"{corner}: samples at 1.5 V ({len(screened)}) and 1.35 V ({len(low)}) differ")
    counts = {"samples": len(screened), "both_pass": 0, "both_fail": 0, "escapes": 0, "overkill": 0}
    test_splits, low_splits = [], []
    for index in sorted(screened):
        test_values = figures(screened[index])
        low_values = figures(low[index])
        rejected = one(test_values, "test_failed_reads", screened[index])[0] > 0
        bad = one(low_values, "failed_reads", low[index])[0] > 0
        key = {(False, False): "both_pass", (True, True): "both_fail",
               (False, True): "escapes", (True, False): "overkill"}[(rejected, bad)]
        counts[key] += 1
        test_splits.append(min(one(test_values, "test_sense_split_mv", screened[index])))
        low_splits.append(min(one(low_values, "sense_split_mv", low[index])))
    counts["least_test_split_mv"] = min(test_splits)
    counts["least_low_supply_split_mv"] = min(low_splits)
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", type=Path, default=SPEC, help="spec folder of a whole signoff run")
    arguments = parser.parse_args(argv)
    try:
        results = {corner: screen(arguments.spec, corner) for corner in CORNERS}
    except ScreenError as error:
        print(f"screen: {error}", file=sys.stderr)
        return 1
    print("| Corner | Samples | Pass both | Fail both | Escapes | Overkill | Least test split at 1.5 V | "
          "Least normal split at 1.35 V |")
    print("|---|---|---|---|---|---|---|---|")
    for corner, counts in results.items():
        print(f"| {corner} | {counts['samples']} | {counts['both_pass']} | {counts['both_fail']} | "
              f"{counts['escapes']} | {counts['overkill']} | {counts['least_test_split_mv']:.1f} mV | "
              f"{counts['least_low_supply_split_mv']:.1f} mV |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
