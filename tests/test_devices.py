"""Drive of one nfet_01v8 and one pfet_01v8 at every process section of the kit."""

import math
import os
import re
import shutil
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent / "devices.sp"
SECTIONS = ["tt", "ss", "ff", "sf", "fs"]
NAMES = ["id_n_ua", "id_p_ua"]


def parse_drives(text):
    drives = {}
    for name in NAMES:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"expected one line '{name} = value', found {len(found)}")
        value = float(found[0])
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} = {found[0]} is not a drive")
        drives[name] = value
    return drives


def table(drives):
    lines = ["section   id_n_ua   id_p_ua"]
    for section, values in drives.items():
        lines.append(f"{section:7} {values['id_n_ua']:9.1f} {values['id_p_ua']:9.1f}")
    return "\n".join(lines)


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    library = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        pytest.fail(f"no model library at {library}")
    return library


def simulate(library, section):
    with tempfile.TemporaryDirectory(prefix=f"devices_{section}_") as folder:
        folder = Path(folder)

        # The kit's spinit sets the BSIM nf mode and skips the model checks
        # that make each .lib load slow, so it goes in as .spiceinit.
        shutil.copy(library.parent / "spinit", folder / ".spiceinit")
        lines = DECK.read_text().splitlines()
        lines.insert(1, f".lib {library} {section}")
        (folder / "devices.sp").write_text("\n".join(lines) + "\n")

        run = subprocess.run(["ngspice", "-b", "devices.sp"], cwd=folder,
                             capture_output=True, text=True, timeout=600)
    try:
        return parse_drives(run.stdout)
    except ValueError as error:
        raise AssertionError(f"section {section}, ngspice exit {run.returncode}: {error}\n"
                             f"{run.stdout[-2000:]}\n{run.stderr[-2000:]}") from None


# parser

NGSPICE_OUTPUT = """
Circuit: flest device drive

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
id_n_ua = 1.848922e+02
id_p_ua = 7.608988e+01
Note: Simulation executed from .control section
"""


def test_parser_reads_both_drives():
    assert parse_drives(NGSPICE_OUTPUT) == {"id_n_ua": 184.8922, "id_p_ua": 76.08988}


@pytest.mark.parametrize("text", [
    "",
    NGSPICE_OUTPUT.replace("id_p_ua = 7.608988e+01", ""),
    NGSPICE_OUTPUT.replace("1.848922e+02", "1.84.8922e+02"),
    NGSPICE_OUTPUT.replace("1.848922e+02", "nan"),
    NGSPICE_OUTPUT.replace("7.608988e+01", "-7.608988e+01"),
    NGSPICE_OUTPUT + "id_n_ua = 1.9e+02\n",
    NGSPICE_OUTPUT[:NGSPICE_OUTPUT.index("id_p_ua") + 10],
])
def test_parser_rejects_missing_or_garbled_output(text):
    with pytest.raises(ValueError):
        parse_drives(text)


# process sections

def test_section_direction():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    library = kit_library()

    workers = min(len(SECTIONS), len(os.sched_getaffinity(0)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = pool.map(lambda section: simulate(library, section), SECTIONS)
        drives = dict(zip(SECTIONS, results))
    print()
    print(table(drives))

    # The kit's header describes sf and fs the wrong way round. We check what
    # each section does, because the locked corners are named for their effect.
    nfet = {section: values["id_n_ua"] for section, values in drives.items()}
    pfet = {section: values["id_p_ua"] for section, values in drives.items()}
    expected = {
        "nfet ss < tt < ff": nfet["ss"] < nfet["tt"] < nfet["ff"],
        "pfet ss < tt < ff": pfet["ss"] < pfet["tt"] < pfet["ff"],
        "sf nfet fast": nfet["sf"] > nfet["tt"],
        "sf pfet slow": pfet["sf"] < pfet["tt"],
        "fs nfet slow": nfet["fs"] < nfet["tt"],
        "fs pfet fast": pfet["fs"] > pfet["tt"],
    }
    failed = [name for name, holds in expected.items() if not holds]
    assert not failed, f"{', '.join(failed)}\n{table(drives)}"
