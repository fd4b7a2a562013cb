"""The fault patches: each says what it is, applies to a clean copy, and plants what its
[[fault]] entry expects; the block faults change layout and schematic alike."""
import json
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
FAULTS = ROOT / "tests" / "faults"
CONFIG = ROOT / "signoff" / "flash5_sky130.toml"
CONFIGS = [CONFIG, ROOT / "signoff" / "flash5_sg13g2.toml"]

# builds flash5 on sky130A with the generator of the tree given first, and prints what the
# tests compare: the ladder's and the block's schematic lines, and where the comparators sit
PROBE = """
import json, sys
from eucrest import kit as kits, library
from eucrest.cells import flash
spec = library.load_spec(sys.argv[1], "sky130A")["kits"]["sky130A"]["sizes"]
cell = flash.flash5(kits.load("sky130A"), **{part: spec[part] for part in library.USES["flash5"]})
print(json.dumps({"ladder": cell.parts["ladder"].schematic.text().splitlines(),
                  "block": cell.schematic.text().splitlines(),
                  "comparators": cell.places["comparators"]}))
"""


def entries():
    return tomllib.loads(CONFIG.read_text())["fault"]


def patched(tmp_path, name):
    copy = tmp_path / "tree"
    shutil.copytree(ROOT / "eucrest", copy / "eucrest", ignore=shutil.ignore_patterns("__pycache__"))
    if name:
        done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(FAULTS / f"{name}.patch")],
                              cwd=copy, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run([sys.executable, "-c", PROBE, str(ROOT / "specs" / "flash5.yaml")], cwd=copy,
                          capture_output=True, text=True, env={"PYTHONPATH": str(copy), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout)


def resistors(lines, a, b):
    return [line for line in lines if line.startswith("XR") and sorted(line.split()[1:3]) == sorted([a, b])]


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return patched(tmp_path_factory.mktemp("clean"), None)


def test_every_patch_has_an_entry_and_says_it_is_a_deliberate_test_bug():
    named = {Path(entry["patch"]).stem for config in CONFIGS
             for entry in tomllib.loads(config.read_text())["fault"] if "patch" in entry}
    patches = {path.stem for path in FAULTS.glob("*.patch")}
    assert patches == named
    for path in FAULTS.glob("*.patch"):
        assert "deliberate test bug" in "".join(path.read_text().splitlines()[:3]).lower(), path.name


def test_both_block_faults_rebuild_our_extraction_and_fail_a_row_at_tt():
    faults = {entry["name"]: entry for entry in entries()}
    assert faults["ladder_half_width_dnl"]["fails"] == "spec:dnl_tt"
    assert faults["comparator_input_short"]["fails"] == "spec:missing_codes_tt"
    for name in ("ladder_half_width_dnl", "comparator_input_short"):
        assert "make rc-only" in faults[name]["build"]


def test_ladder_fault_keeps_6_strips_in_segment_16_and_moves_nothing(tmp_path, clean):
    fault = patched(tmp_path, "ladder_half_width_dnl")
    assert len(resistors(clean["ladder"], "tap15", "tap16")) == 12
    assert len(resistors(fault["ladder"], "tap15", "tap16")) == 6
    assert len(resistors(fault["ladder"], "vss", "vss")) == len(resistors(clean["ladder"], "vss", "vss")) + 6
    for a, b in (("tap14", "tap15"), ("tap16", "tap17")):
        assert resistors(fault["ladder"], a, b) == resistors(clean["ladder"], a, b)
    assert fault["comparators"] == clean["comparators"]
    assert fault["block"] == clean["block"]


def test_input_short_joins_tap_16_to_vin_in_the_schematic(tmp_path, clean):
    fault = patched(tmp_path, "comparator_input_short")
    x16 = next(line.split() for line in fault["block"] if line.startswith("X16 "))
    assert x16[1:3] == ["vin", "vin"]
    ladder = next(line.split() for line in fault["block"] if line.startswith("Xladder "))
    assert ladder[1 + 2 + 15] == "vin"
    assert "tap16" not in " ".join(fault["block"][1:])
    assert fault["comparators"] == clean["comparators"]
    assert fault["ladder"] == clean["ladder"]
