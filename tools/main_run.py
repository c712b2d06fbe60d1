"""Run the whole macro at typ through signoff, show progress, and print its table.

Exits 0 when every run produced its figures, met or not, and 1 when a run
gave none. signoff's own verdict on the limits is in the table it prints.
"""

import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "flest.sim.macro" / "spec" / "macro"
TABLE = ROOT / "build" / "signoff" / "flest.sim.macro" / "spec" / "table.md"
FIGURES = ("reads", "writes", "bit_errors", "quiet_reads", "access_ns", "read_energy_pj")
COMMAND = ["signoff", "sim", "signoff/flest.toml", "macro", "--corner", "typ"]
REPORT_EVERY = 60


def finished(folder):
    log = folder / "post.log"
    if not log.is_file():
        return False
    names = {line.split("=")[0].strip() for line in log.read_text().splitlines() if "=" in line}
    return all(name in names for name in FIGURES)


def main():
    print(" ".join(COMMAND), flush=True)
    start = time.monotonic()
    log = ROOT / "build" / "main_run.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    with log.open("w") as stream:
        process = subprocess.Popen(COMMAND, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
        reported = 0.0
        while process.poll() is None:
            time.sleep(2)
            elapsed = time.monotonic() - start
            if elapsed - reported >= REPORT_EVERY:
                reported = elapsed
                folders = sorted(RUNS.glob("*")) if RUNS.is_dir() else []
                done = sum(finished(folder) for folder in folders)
                print(f"macro at typ: {done} of {len(folders)} runs done, {elapsed / 60:.0f} min",
                      flush=True)

    print(log.read_text(), end="")
    if TABLE.is_file():
        print(TABLE.read_text(), end="")
    folders = sorted(RUNS.glob("*")) if RUNS.is_dir() else []
    missing = [folder.name for folder in folders if not finished(folder)]
    if not folders or missing:
        print(f"main run: no figures from {', '.join(missing) or 'any run'}", file=sys.stderr)
        return 1
    print(f"main run: {len(folders)} runs gave figures in {(time.monotonic() - start) / 60:.0f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
