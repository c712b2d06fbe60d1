"""Checks on the deck rewrite for the crossings of the range."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import crossings  # noqa: E402

TYPICAL = """* run at tt, 1.8 V, 27 C
.include /kit/continuous/parameters_fet_tt.spice
.include /kit/continuous/parameters_res_nom.spice
.include /kit/continuous/parameters_cap_nom.spice
.include /kit/corners/tt.spice
.include /kit/corners/tt/specialized_cells.spice
.include /kit/rescap/res_typical__cap_typical.spice
.include /kit/rescap/res_typical__cap_typical__lin.spice
.temp 27
.param vdd=1.8
vsupply vdd 0 {vdd}
.param vdd=1.8 pattern=0 tm=0
"""


def test_fast_cold_swaps_process_supply_temperature_and_rc():
    deck = crossings.retarget(TYPICAL, "ff", 1.95, -40, "low")
    assert "parameters_fet_ff.spice" in deck and "_tt" not in deck.replace("* run at tt", "")
    assert "corners/ff.spice" in deck and "corners/ff/specialized_cells.spice" in deck
    assert "parameters_res_low.spice" in deck and "parameters_cap_low.spice" in deck
    assert "rescap/res_low__cap_low__lin.spice" in deck
    assert ".temp -40\n" in deck
    assert deck.count(".param vdd=1.95") == 2 and ".param vdd=1.8" not in deck
    assert ".param vdd=1.95 pattern=0 tm=0" in deck


def test_supply_and_temperature_are_not_swapped_for_each_other():
    deck = crossings.retarget(TYPICAL, "ff", 1.5, 105, "low")
    assert ".temp 105\n" in deck and ".param vdd=1.5\n" in deck


@pytest.mark.parametrize("line", [".temp 27", "parameters_fet_tt.spice", "corners/tt.spice"])
def test_a_deck_without_a_typical_line_fails(line):
    with pytest.raises(crossings.CrossingError):
        crossings.retarget(TYPICAL.replace(line, "garbled"), "ff", 1.95, -40, "low")
