"""Run benches once at the crossings of the range that no locked corner covers.

Each run takes the deck that `signoff sim` wrote at typ, swaps its process,
supply and temperature, and runs ngspice on it. Figures are printed as the
benches print them; nothing here judges them.
"""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/flest.toml"
OUT = ROOT / "build" / "crossings"

# name: kit section, supply, temperature, R and C
CROSSINGS = {
    "fast_cold": ("ff", 1.95, -40, "low"),
    "fast_hot_low": ("ff", 1.5, 105, "low"),
}
BENCHES = {"column": "typ", "write": "typ", "gap": "typ", "race": "typ", "macro": "typ_pattern_0.0"}
RESCAP = {"low": "res_low__cap_low", "high": "res_high__cap_high", "nom": "res_typical__cap_typical"}


class CrossingError(Exception):
    pass


def typical_run(bench):
    folder = ROOT / "build" / "signoff" / f"flest.sim.{bench}" / "spec" / bench / BENCHES[bench]
    if not (folder / "run.sp").is_file():
        command = ["signoff", "sim", CONFIG, bench, "--corner", "typ", "--samples", "0"]
        if bench == "macro":
            command += ["--at", "pattern=0"]
        subprocess.run(command, cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    if not (folder / "run.sp").is_file():
        raise CrossingError(f"{folder}: signoff sim wrote no deck")
    return folder


def retarget(deck, section, vdd, temp, rescap):
    swaps = [
        (r"parameters_fet_tt\.spice", f"parameters_fet_{section}.spice"),
        (r"parameters_res_nom\.spice", f"parameters_res_{rescap}.spice"),
        (r"parameters_cap_nom\.spice", f"parameters_cap_{rescap}.spice"),
        (r"corners/tt\.spice", f"corners/{section}.spice"),
        (r"corners/tt/specialized_cells\.spice", f"corners/{section}/specialized_cells.spice"),
        (r"rescap/res_typical__cap_typical", f"rescap/{RESCAP[rescap]}"),
        (r"^\.temp 27$", f".temp {temp}"),
        (r"^(\.param vdd=)1\.8\b", rf"\g<1>{vdd}"),
    ]
    for pattern, replacement in swaps:
        deck, count = re.subn(pattern, replacement, deck, flags=re.M)
        if count == 0:
            raise CrossingError(f"the typical deck has no line matching {pattern!r}")
    return deck


def run(bench, crossing):
    section, vdd, temp, rescap = CROSSINGS[crossing]
    source = typical_run(bench)
    folder = OUT / f"{bench}_{crossing}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    for name in ("run.sp", "cells.spice"):
        shutil.copy(source / name, folder / name)
    deck = folder / "run.sp"
    deck.write_text(retarget(deck.read_text(), section, vdd, temp, rescap))

    init = source.parents[2] / "spice"
    log = folder / "run.log"
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT, env={"SPICE_USERINIT_DIR": str(init),
                                                               "PATH": "/usr/local/bin:/usr/bin:/bin"})
    if result.returncode != 0:
        raise CrossingError(f"{log}: ngspice exited {result.returncode}")
    figures = [line for line in log.read_text().splitlines()
               if re.match(r"^\w+\s+=\s+\S+$", line) and not line.startswith(("Total", "No."))]
    if bench == "macro":
        measured = subprocess.run([sys.executable, str(ROOT / "tools" / "macro_measure.py"),
                                   str(folder / "macro.dat")], capture_output=True, text=True)
        if measured.returncode != 0:
            raise CrossingError(measured.stderr.strip())
        figures = measured.stdout.splitlines()
    if not figures:
        raise CrossingError(f"{log}: no figures")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("crossing", choices=sorted(CROSSINGS))
    arguments = parser.parse_args(argv)
    try:
        figures = run(arguments.bench, arguments.crossing)
    except (CrossingError, subprocess.CalledProcessError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    for line in figures:
        print(f"{arguments.bench} {arguments.crossing}: {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
