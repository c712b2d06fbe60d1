"""The whole-macro decks start the slices on nets that both views of the drawn slice carry."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECKS = ("macro_harness.sp", "energy.sp")


def slice_nets():
    """Ports and nets of the sense_slice subcircuit itself, which its extraction names alike."""
    text = re.sub(r"\n\+", " ", (ROOT / "spice" / "sense_slice.sp").read_text())
    body = re.search(r"(?ims)^\.subckt sense_slice (.*?)^\.ends", text)[1]
    nets = set()
    for line in body.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith(("x", "c")):
            nets.update(fields[1:-1])
    return nets | set(body.splitlines()[0].split())


@pytest.mark.parametrize("deck", DECKS)
def test_slice_initial_conditions_hold_in_both_views(deck):
    text = (ROOT / "benches" / deck).read_text()
    nodes = [node for line in text.splitlines() if line.startswith(".ic")
             for node in re.findall(r"v\(([\w.]+)\)", line) if ".xslice" in node]
    assert {node.split(".xslice")[1][0] for node in nodes} == {"0", "1", "2", "3"}
    for node in nodes:
        assert node.split(".xslice")[1].split(".", 1)[1] in slice_nets(), node


def test_slice_nets_leave_out_the_latch_inside():
    nets = slice_nets()
    assert {"dl", "dlb", "strobe", "q"} <= nets
    assert not any("qi" in net for net in nets)
