import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import yield_sweep  # noqa: E402


def points_with(values):
    points = {}
    for corner in yield_sweep.CORNERS:
        for vdd in yield_sweep.SIMULATED:
            scale = values.get(vdd)
            if scale is None:
                points[(corner, vdd)] = None
                continue
            points[(corner, vdd)] = {name: scale for name in yield_sweep.PARAMETERS}
            points[(corner, vdd)].update(phase_s_ns=2 * scale, test_phase_s_ns=2 * scale)
    return points


def test_interpolate_halfway_and_at_a_simulated_supply():
    points = points_with({1.35: 1.0, 1.5: 4.0, 1.65: 3.0, 1.8: 4.0, 1.95: 5.0})
    halfway = yield_sweep.interpolate(points, "slow_cold", 1.425)
    # geometric for times and slew, linear for the offset mean and the
    # split's delay, each window as the delay plus a geometric remainder
    assert halfway["slew_mv_per_ns"] == pytest.approx(2.0)
    assert halfway["offset_mean_mv"] == pytest.approx(2.5)
    assert halfway["split_delay_ns"] == pytest.approx(2.5)
    assert halfway["phase_s_ns"] == pytest.approx(4.5)
    exact = yield_sweep.interpolate(points, "slow_hot", 1.8)
    assert exact["gap_ns"] == pytest.approx(4.0)
    # one third of the way from 4 to 3, so a swapped pair of ends would read 3.30
    third = yield_sweep.interpolate(points, "slow_cold", 1.55)
    assert third["gap_ns"] == pytest.approx(4.0 * 0.75 ** (1 / 3))


def test_interpolate_keeps_the_split_between_its_ends():
    points = points_with({1.35: 1.0, 1.5: 1.0, 1.65: 1.0, 1.8: 1.0, 1.95: 1.0})
    for corner in yield_sweep.CORNERS:
        points[(corner, 1.35)].update(slew_mv_per_ns=121.0, phase_s_ns=2.2, split_delay_ns=0.04)
        points[(corner, 1.5)].update(slew_mv_per_ns=270.0, phase_s_ns=1.45, split_delay_ns=0.34)
    split = lambda values: values["slew_mv_per_ns"] * (values["phase_s_ns"] - values["split_delay_ns"])
    ends = sorted(split(points[("slow_cold", vdd)]) for vdd in (1.35, 1.5))
    middle = split(yield_sweep.interpolate(points, "slow_cold", 1.425))
    assert ends[0] <= middle <= ends[1]


def test_interpolate_steps_over_a_failed_supply_and_refuses_past_the_ends():
    points = points_with({1.35: None, 1.5: 2.0, 1.65: None, 1.8: 4.0, 1.95: 5.0})
    assert yield_sweep.interpolate(points, "slow_cold", 1.65)["tdn_ns"] == pytest.approx(2.0 * 2 ** 0.5)
    assert yield_sweep.interpolate(points, "slow_cold", 1.4) is None


def test_collect_refuses_an_empty_folder(tmp_path):
    with pytest.raises(yield_sweep.SweepError):
        yield_sweep.collect(tmp_path)


def test_collect_reads_corner_and_supply(tmp_path):
    folder = tmp_path / "spec" / "model" / "run1"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text("* slow_hot\n.param vdd=1.65\n")
    (folder / "command.log").write_text("".join(f"{name} = 1.5\n" for name in yield_sweep.PARAMETERS))
    points = yield_sweep.collect(tmp_path)
    assert points[("slow_hot", 1.65)]["chain_ns"] == pytest.approx(1.5)
    assert points[("slow_hot", 1.65)]["access_error_pct"] is None
    assert points[("slow_cold", 1.65)] is None
    (folder / "header.spice").write_text("* nokit\n.param vdd=1.65\n")
    with pytest.raises(yield_sweep.SweepError):
        yield_sweep.collect(tmp_path)
