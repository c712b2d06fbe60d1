"""Read yield of the model from 1.35 to 1.95 V at the slow corners (make yield)."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from model_bench import BenchError, figures, run_margins, write_parameters  # noqa: E402
CORNERS = ("slow_cold", "slow_hot")
SIMULATED = (1.35, 1.5, 1.65, 1.8, 1.95)
STEP = 0.05
PARAMETERS = ("dummy_wordline_ns", "chain_ns", "test_chain_ns", "phase_s_ns", "test_phase_s_ns",
              "output_rise_ns", "output_fall_ns", "slew_mv_per_ns", "split_delay_ns", "gap_ns", "tdn_ns",
              "vdsat_mv", "offset_mean_mv", "offset_sigma_mv")
LINEAR = ("offset_mean_mv", "split_delay_ns")
WINDOWS = ("phase_s_ns", "test_phase_s_ns")
TABLE = ROOT / "doc" / "yield.csv"
PICTURE = ROOT / "doc" / "yield.png"


class SweepError(Exception):
    pass


def simulate(out, jobs):
    command = ["signoff", "sim", "signoff/flest.toml", "model", "--corner", ",".join(CORNERS),
               "--at", "vdd=" + ",".join(f"{vdd:g}" for vdd in SIMULATED), "-j", str(jobs),
               "--out", str(out)]
    print(" ".join(command), flush=True)
    subprocess.run(command, cwd=ROOT, check=False)


def collect(out):
    """Parameters of every simulated point, keyed by (corner, vdd); a point that gave none is None."""
    points = {(corner, vdd): None for corner in CORNERS for vdd in SIMULATED}
    for log in sorted(Path(out).glob("spec/model/*/command.log")):
        header = log.parent / "header.spice"
        if not header.is_file():
            raise SweepError(f"{log.parent} has no header")
        text = header.read_text()
        corner = text.splitlines()[0].lstrip("* ").split()[0]
        vdd_match = re.search(r"^\.param vdd=([0-9.]+)", text, re.M)
        if corner not in CORNERS or not vdd_match:
            raise SweepError(f"{log.parent}: cannot tell corner and supply")
        try:
            values = {name: printed[-1] for name, printed in figures(log.read_text(), log.name).items()}
        except BenchError:
            values = {}
        if all(name in values for name in PARAMETERS):
            values.setdefault("access_error_pct", None)
            points[(corner, round(float(vdd_match.group(1)), 3))] = values
    if all(value is None for value in points.values()):
        raise SweepError(f"no model run under {out} gave its parameters")
    return points


def interpolate(points, corner, vdd):
    """Parameters at vdd between the nearest simulated supplies around it that gave them.

    Times, slew and sigma move by factors with the supply, so they go linearly
    in their logarithm, and each window goes so less the split's delay, which
    goes linearly with the offset mean. The split, slew times that difference,
    then stays between its values at the two supplies, where straight lines
    in each parameter would overshoot both.
    """
    good = [value for value in SIMULATED if points[(corner, value)] is not None]
    below = [value for value in good if value <= vdd + 1e-9]
    above = [value for value in good if value >= vdd - 1e-9]
    if not below or not above:
        return None
    low, high = points[(corner, below[-1])], points[(corner, above[0])]
    if above[0] == below[-1]:
        return {name: low[name] for name in PARAMETERS}
    share = (vdd - below[-1]) / (above[0] - below[-1])
    linear = lambda first, second: first + share * (second - first)

    def geometric(first, second, name):
        if first <= 0 or second <= 0:
            raise SweepError(f"{corner}: {name} is not above zero near {vdd} V")
        return first * (second / first) ** share

    result = {}
    for name in PARAMETERS:
        if name in LINEAR:
            result[name] = linear(low[name], high[name])
        elif name not in WINDOWS:
            result[name] = geometric(low[name], high[name], name)
    for name in WINDOWS:
        grown = geometric(low[name] - low["split_delay_ns"], high[name] - high["split_delay_ns"], name)
        result[name] = result["split_delay_ns"] + grown
    return result


def model_yield(parameters, folder):
    table = folder / "yield_parameters.txt"
    write_parameters(table, parameters)
    return run_margins(folder, table)


def sweep(points, folder):
    rows = []
    steps = round((SIMULATED[-1] - SIMULATED[0]) / STEP)
    for corner in CORNERS:
        for index in range(steps + 1):
            vdd = round(SIMULATED[0] + index * STEP, 3)
            simulated = vdd in SIMULATED
            parameters = interpolate(points, corner, vdd)
            if parameters is None or (simulated and points[(corner, vdd)] is None):
                rows.append({"corner": corner, "vdd": vdd, "source": "failed"})
                continue
            row = {"corner": corner, "vdd": vdd, "source": "simulated" if simulated else "interpolated"}
            row.update(model_yield(parameters, folder))
            row["access_error_pct"] = points[(corner, vdd)]["access_error_pct"] if simulated else None
            rows.append(row)
    return rows


def write_table(rows, path):
    columns = ("corner", "vdd", "source", "normal_split_mv", "normal_margin_sigma", "normal_read_yield",
               "test_split_mv", "test_margin_sigma", "test_read_yield", "access_error_pct")
    lines = ["# generated by model/yield_sweep.py (make yield); do not edit by hand",
             ",".join(columns)]
    for row in rows:
        cells = []
        for column in columns:
            value = row.get(column)
            if value is None:
                cells.append("")
            elif isinstance(value, float):
                cells.append(f"{value:.12f}" if column.endswith("yield") else f"{value:.3f}")
            else:
                cells.append(str(value))
        lines.append(",".join(cells))
    path.write_text("\n".join(lines) + "\n")


def draw(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    figure, axes = plot.subplots(figsize=(5.5, 3.4), dpi=110)
    for corner, colour in zip(CORNERS, ("tab:blue", "tab:red")):
        chosen = [row for row in rows if row["corner"] == corner and row["source"] != "failed"]
        supplies = [row["vdd"] for row in chosen]
        axes.plot(supplies, [row["normal_margin_sigma"] for row in chosen], color=colour,
                  label=f"{corner}, normal")
        axes.plot(supplies, [row["test_margin_sigma"] for row in chosen], color=colour,
                  linestyle="--", label=f"{corner}, test mode")
    axes.axhline(6.0, color="grey", linewidth=0.8)
    axes.text(1.36, 7.0, "6 sigma", color="grey", fontsize=8)
    axes.set_xlabel("vdd (V)")
    axes.set_ylabel("(dV - abs(mu) - e) / sigma")
    axes.set_title("Model read margin at phase S, sense nodes", fontsize=10)
    axes.set_ylim(bottom=0)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "yield")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in --out")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    arguments = parser.parse_args(argv)

    if not arguments.reuse:
        simulate(arguments.out, arguments.jobs)
    try:
        points = collect(arguments.out)
        arguments.out.mkdir(parents=True, exist_ok=True)
        rows = sweep(points, arguments.out)
    except (SweepError, BenchError) as error:
        print(f"yield_sweep: {error}", file=sys.stderr)
        return 1
    write_table(rows, TABLE)
    draw(rows, PICTURE)
    for row in rows:
        if row["source"] == "failed":
            print(f"{row['corner']:9s} {row['vdd']:.2f} V  no parameters (see the run's command.log)")
        elif row["source"] == "simulated":
            print(f"{row['corner']:9s} {row['vdd']:.2f} V  split {row['normal_split_mv']:6.1f} mV "
                  f"({row['normal_margin_sigma']:5.1f} sigma)  test {row['test_split_mv']:6.1f} mV "
                  f"({row['test_margin_sigma']:5.1f} sigma)  yield {row['normal_read_yield']:.6f} "
                  f"{row['test_read_yield']:.6f}  access error {row['access_error_pct']}%")
    print(f"wrote {TABLE.relative_to(ROOT)} and {PICTURE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
