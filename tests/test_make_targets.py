"""Every make target of the README builds what it simulates, from a clean clone."""

import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def readme_targets():
    """The targets named in the README's "Using it" section (`make` alone is all)."""
    text = (ROOT / "README.md").read_text()
    section = text.split("## Using it", 1)[1].split("\n## ", 1)[0]
    names = [name or "all" for name in re.findall(r"`make(?: ([\w-]+))?`", section)]
    return list(dict.fromkeys(names + ["macro"]))


def copy_tracked(destination):
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True)
    for name in listed.stdout.decode().split("\0"):
        source = ROOT / name
        if name and source.is_file():
            (destination / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, destination / name)
    return destination


def recipe_lines(output):
    """make -n's output without make's own messages, such as "Nothing to be done"."""
    return [line.strip() for line in output.splitlines()
            if line.strip() and not re.match(r"make(\[\d+\])?: ", line)]


def planned(tree, target):
    """The recipe lines that make would run for target."""
    result = subprocess.run(["make", "-n", target], cwd=tree, capture_output=True, text=True)
    if result.returncode != 0:
        raise AssertionError(f"make -n {target}: {result.stderr.strip()}")
    return recipe_lines(result.stdout)


def configuration_inputs(tree, name):
    """The netlists and layouts that a signoff configuration names."""
    configuration = tomllib.loads((tree / name).read_text())
    library = configuration.get("library", {})
    files = {library["schematic"].format(cell=cell) for cell in library.get("cells", [])
             if "schematic" in library}
    for cell in configuration.get("cell", []):
        files |= {cell[key] for key in ("layout", "schematic") if cell.get(key)}
    files |= set(configuration.get("spice", {}).get("include", []))
    return files


def inputs(tree, lines):
    """Files that the recipe lines, or the scripts they run, name in build/ or through a configuration."""
    texts = list(lines)
    for word in " ".join(lines).split():
        if word.endswith((".py", ".sh")) and (tree / word).is_file():
            texts.append((tree / word).read_text())
    text = "\n".join(texts)
    files = set(re.findall(r"[\"'](build/[\w./-]+)[\"']", text))
    for name in set(re.findall(r"signoff/\w+\.toml", text)):
        files |= configuration_inputs(tree, name)
    return files


def missing_recipes(tree, target):
    """(input, recipe line) for each line that builds an input of target but that make -n target lacks."""
    lines = planned(tree, target)
    missing = []
    for path in sorted(inputs(tree, lines)):
        result = subprocess.run(["make", "-n", path], cwd=tree, capture_output=True, text=True)
        if result.returncode != 0:
            missing.append((path, "no rule builds it"))
            continue
        missing += [(path, line) for line in recipe_lines(result.stdout) if line not in lines]
    return missing


@pytest.fixture(scope="module")
def clean_tree(tmp_path_factory):
    return copy_tracked(tmp_path_factory.mktemp("clone"))


@pytest.mark.parametrize("target", readme_targets())
def test_target_builds_its_inputs(clean_tree, target):
    assert not (clean_tree / "build").exists()
    assert missing_recipes(clean_tree, target) == []


# checks on the check

def test_readme_names_the_main_commands():
    assert {"all", "test", "energy", "picture"} <= set(readme_targets())


def test_inputs_follow_the_configurations(clean_tree):
    macro = inputs(clean_tree, planned(clean_tree, "macro"))
    assert {"build/xschem/bitcell.spice", "build/layout/sense_slice.gds",
            "build/layout/sense_slice.spice"} <= macro
    assert "build/xschem/colmux.spice" in inputs(clean_tree, ["signoff run signoff/slice.toml"])
    assert inputs(clean_tree, planned(clean_tree, "picture")) == {"build/layout/sense_slice.gds"}


def test_a_macro_without_the_layout_fails(tmp_path):
    tree = copy_tracked(tmp_path)
    makefile = tree / "Makefile"
    text = makefile.read_text()
    broken = re.sub(r"(?m)^(macro:.*) layout\b", r"\1", text)
    assert broken != text
    makefile.write_text(broken)
    missed = {path for path, _ in missing_recipes(tree, "macro")}
    assert missed == {"build/layout/sense_slice.gds", "build/layout/sense_slice.spice"}


def test_a_tracked_input_needs_no_recipe(clean_tree):
    result = subprocess.run(["make", "-n", "benches/macro.sp"], cwd=clean_tree, capture_output=True, text=True)
    assert result.returncode == 0 and recipe_lines(result.stdout) == []


def test_an_input_that_nothing_builds_fails(tmp_path):
    tree = copy_tracked(tmp_path)
    configuration = tree / "signoff" / "slice.toml"
    configuration.write_text(configuration.read_text().replace(
        '"build/xschem/inv.spice"', '"build/xschem/inv_missing.spice"'))
    assert ("build/xschem/inv_missing.spice", "no rule builds it") in missing_recipes(tree, "test")
