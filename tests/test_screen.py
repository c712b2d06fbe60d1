import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import screen  # noqa: E402


def write_sample(spec, corner, suffix, index, failed=0, test_failed=0, split=200.0, test_split=100.0):
    folder = spec / "column" / f"{corner}{suffix}_sample_{index}"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(
        f"failed_reads = {failed}\ntest_failed_reads = {test_failed}\n"
        f"sense_split_mv = {split}\nsense_split_mv = {split + 10}\n"
        f"test_sense_split_mv = {test_split}\ntest_sense_split_mv = {test_split + 5}\n")


def test_counts_escapes_and_overkill_in_their_own_columns(tmp_path):
    # sample 1 passes both, 2 fails the screen but is good (overkill),
    # 3 passes the screen but fails at 1.35 V (escape), 4 fails both
    cases = {1: (0, 0), 2: (1, 0), 3: (0, 1), 4: (1, 1)}
    for index, (test_failed, failed) in cases.items():
        write_sample(tmp_path, "slow_cold", "", index, test_failed=test_failed, test_split=90.0 + index)
        write_sample(tmp_path, "slow_cold", "_vdd_1.35", index, failed=failed, split=150.0 - index)
    counts = screen.screen(tmp_path, "slow_cold")
    assert counts == {"samples": 4, "both_pass": 1, "both_fail": 1, "escapes": 1, "overkill": 1,
                      "least_test_split_mv": 91.0, "least_low_supply_split_mv": 146.0}


def test_refuses_unpaired_samples(tmp_path):
    write_sample(tmp_path, "slow_hot", "", 1)
    write_sample(tmp_path, "slow_hot", "", 2)
    write_sample(tmp_path, "slow_hot", "_vdd_1.35", 1)
    with pytest.raises(screen.ScreenError):
        screen.screen(tmp_path, "slow_hot")


def test_refuses_a_missing_figure(tmp_path):
    write_sample(tmp_path, "slow_hot", "", 1)
    folder = tmp_path / "column" / "slow_hot_vdd_1.35_sample_1"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("sense_split_mv = 150\n")
    with pytest.raises(screen.ScreenError):
        screen.screen(tmp_path, "slow_hot")


def test_refuses_an_empty_run(tmp_path):
    with pytest.raises(screen.ScreenError):
        screen.screen(tmp_path, "slow_cold")
