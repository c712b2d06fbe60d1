"""Datasheet plots: one read's bitlines and sense nodes in both modes, and access time by corner."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
READ_CORNER = "slow_hot"
READ_OUT = ROOT / "build" / "plots" / "column"
SPEC = ROOT / "build" / "signoff" / "flest" / "spec"
CORNERS = ("typ", "slow_cold", "slow_hot", "write_cold", "disturb_hot")
TRACES = ("v(wl)", "v(bl0)", "v(blb0)", "v(xs.dl)", "v(xs.dlb)", "v(xs.saen)")


class PlotError(Exception):
    pass


def column_waveforms():
    """Rerun the column deck that signoff wrote, with its waveforms written out."""
    subprocess.run(["signoff", "sim", "signoff/flest.toml", "column", "--corner", READ_CORNER,
                    "--samples", "0", "-j", "1", "--out", str(READ_OUT)], cwd=ROOT, check=True)
    folder = READ_OUT / "spec" / "column" / READ_CORNER
    if not (folder / "run.sp").is_file():
        raise PlotError(f"no nominal column run at {folder}")
    text = (folder / "run.sp").read_text()
    traces = " ".join(TRACES)
    # after each branch's tran; a nominal run takes the whole one
    text, count = re.subn(r"^(\s*)(tran .*)$", rf"\1\2\n\1wrdata read.dat {traces}", text, flags=re.M)
    if count == 0:
        raise PlotError("column deck has no tran line")
    deck = folder / "plot.sp"
    deck.write_text(text)
    subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    rows = [[float(field) for field in line.split()] for line in (folder / "read.dat").read_text().splitlines()
            if line.strip()]
    if not rows or len(rows[0]) != 2 * len(TRACES):
        raise PlotError("read.dat does not hold the traces")
    times = [row[0] * 1e9 for row in rows]
    return times, {name: [row[2 * index + 1] for row in rows] for index, name in enumerate(TRACES)}


def draw_read(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    times, traces = column_waveforms()
    figure, panels = plot.subplots(1, 2, figsize=(7.0, 3.2), dpi=110, sharey=True)
    # reads 1 (normal) and 3 (test mode) of the column bench, both of column 0
    for panel, start, title in zip(panels, (10.0, 50.0), ("normal mode", "test mode")):
        chosen = [index for index, time in enumerate(times) if start + 0.5 <= time <= start + 3.5]
        window = [times[index] - start for index in chosen]
        for name, label, style in (("v(wl)", "wordline", ":"), ("v(bl0)", "bl", "-"),
                                   ("v(blb0)", "blb", "-"), ("v(xs.dl)", "dl", "--"),
                                   ("v(xs.dlb)", "dlb", "--"), ("v(xs.saen)", "phase S", "-.")):
            panel.plot(window, [traces[name][index] for index in chosen], linestyle=style, label=label,
                       linewidth=1)
        panel.set_title(title, fontsize=9)
        panel.set_xlabel("ns after clk")
        panel.grid(True, linewidth=0.3)
    panels[0].set_ylabel("V")
    panels[1].legend(fontsize=7, loc="lower right")
    figure.suptitle(f"Critical column read of 0, {READ_CORNER}, slice extracted", fontsize=10)
    figure.tight_layout()
    figure.savefig(path)


def access_by_corner(spec):
    """Worst whole-macro access at each corner, from the macro runs' post.log files."""
    worst = {}
    for log in sorted(Path(spec).glob("macro/*/post.log")):
        corner = log.parent.name.split("_pattern")[0]
        match = re.search(r"^access_ns = ([0-9.eE+-]+)$", log.read_text(), re.M)
        if corner not in CORNERS or not match:
            raise PlotError(f"{log}: no corner or access_ns")
        worst[corner] = max(worst.get(corner, 0.0), float(match.group(1)))
    if not worst:
        raise PlotError(f"no macro runs under {spec}; run make test first")
    return worst


def draw_access(path, spec):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    worst = access_by_corner(spec)
    missing = [corner for corner in CORNERS if corner not in worst]
    if missing:
        raise PlotError(f"no macro run at {', '.join(missing)}")
    corners = [corner for corner in CORNERS if corner in worst]
    figure, axes = plot.subplots(figsize=(5.0, 3.0), dpi=110)
    axes.bar(corners, [worst[corner] for corner in corners], color="tab:blue")
    axes.axhline(6.0, color="tab:red", linewidth=1)
    axes.text(len(corners) - 0.5, 6.1, "6 ns limit", color="tab:red", fontsize=8, ha="right")
    for index, corner in enumerate(corners):
        axes.text(index, worst[corner] + 0.1, f"{worst[corner]:.2f}", ha="center", fontsize=8)
    axes.set_ylabel("clk to q (ns)")
    axes.set_ylim(0, 7)
    axes.set_title("Read access, whole macro, slice extracted", fontsize=10)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", type=Path, default=SPEC, help="spec folder of a whole signoff run")
    arguments = parser.parse_args(argv)
    try:
        draw_read(ROOT / "doc" / "read_waveforms.png")
        draw_access(ROOT / "doc" / "access_by_corner.png", arguments.spec)
    except (PlotError, subprocess.CalledProcessError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print("wrote doc/read_waveforms.png and doc/access_by_corner.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
