import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
SPEC = ROOT / "specs" / "flash5.yaml"


def eucrest(folder, *args):
    return subprocess.run([sys.executable, "-m", "eucrest.cli", *map(str, args)], cwd=folder,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120)


def refused(result):
    """Exit 2 with exactly one line on stderr and nothing on stdout; returns that line."""
    assert result.returncode == 2, result.stderr
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("eucrest: error: ")
    return lines[0]


def folder_state(path):
    return sorted((str(item.relative_to(path)), item.read_bytes() if item.is_file() else None)
                  for item in path.rglob("*"))


BAD = {
    "build_nokit": (["build", "--kit", "nokit", "--spec", SPEC], ["nokit", "sky130A", "ihp-sg13g2"]),
    "prim_nokit": (["prim", "tapstrip", "--kit", "nokit", "length=5"], ["nokit", "sky130A", "ihp-sg13g2"]),
    "spec_missing": (["build", "--kit", "sky130A", "--spec", CASES / "no_such_spec.yaml"], ["no_such_spec.yaml"]),
    "spec_garbled": (["build", "--kit", "sky130A", "--spec", CASES / "spec_garbled.yaml"], ["spec_garbled.yaml", "YAML"]),
    "spec_no_resolution": (["build", "--kit", "sky130A", "--spec", CASES / "spec_no_resolution.yaml"], ["resolution"]),
    "spec_no_vdd": (["build", "--kit", "sky130A", "--spec", CASES / "spec_no_vdd.yaml"], ["kits.sky130A.vdd"]),
    "spec_text_refp": (["build", "--kit", "sky130A", "--spec", CASES / "spec_text_refp.yaml"], ["kits.sky130A.refp"]),
    "spec_other_kit": (["build", "--kit", "sky130A", "--spec", CASES / "spec_other_kit.yaml"], ["kits.sky130A"]),
    "unknown_cell": (["build", "--kit", "sky130A", "--spec", SPEC, "--cell", "nocell"], ["nocell"]),
    "unknown_primitive": (["prim", "noprim", "--kit", "sky130A"], ["noprim", "tapstrip"]),
    "no_equals": (["prim", "tapstrip", "--kit", "sky130A", "length5"], ["length5", "key=value"]),
    "no_key": (["prim", "tapstrip", "--kit", "sky130A", "=5"], ["=5", "key=value"]),
    "repeated_key": (["prim", "tapstrip", "--kit", "sky130A", "length=5", "length=6"], ["length"]),
    "text_value": (["prim", "tapstrip", "--kit", "sky130A", "length=abc"], ["tapstrip", "length='abc'"]),
    "negative_value": (["prim", "tapstrip", "--kit", "sky130A", "length=-1"], ["length"]),
    "nan_value": (["prim", "tapstrip", "--kit", "sky130A", "length=nan"], ["length=nan"]),
    "unknown_key": (["prim", "tapstrip", "--kit", "sky130A", "width=3"], ["tapstrip", "width"]),
    "no_kit_option": (["prim", "tapstrip", "length=5"], ["--kit"]),
    "unknown_option": (["prim", "tapstrip", "--kit", "sky130A", "--bogus", "length=5"], ["--bogus"]),
    "no_command": ([], ["command"]),
}


@pytest.mark.parametrize("case", BAD)
def test_bad_input_is_refused_in_one_line_and_writes_nothing(tmp_path, case):
    args, words = BAD[case]

    line = refused(eucrest(tmp_path, *args, "--out", tmp_path / "out") if args else eucrest(tmp_path))

    for word in words:
        assert word in line
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("case", ["build_nokit", "spec_no_vdd", "unknown_cell", "text_value", "unknown_key"])
def test_bad_input_leaves_the_default_folder_absent(tmp_path, case):
    args, _ = BAD[case]

    refused(eucrest(tmp_path, *args))

    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("case", ["spec_garbled", "unknown_cell", "negative_value", "unknown_key"])
def test_bad_input_leaves_an_earlier_build_unchanged(tmp_path, case):
    out = tmp_path / "out"
    (out / "gds").mkdir(parents=True)
    (out / "gds" / "tapstrip.gds").write_bytes(b"earlier build")
    before = folder_state(tmp_path)
    args, _ = BAD[case]

    refused(eucrest(tmp_path, *args, "--out", out))

    assert folder_state(tmp_path) == before


def check_tapstrip(folder, out, stdout):
    gds = out / "gds" / "tapstrip.gds"
    spice = out / "spice" / "tapstrip.spice"
    cdl = out / "cdl" / "tapstrip.cdl"
    assert stdout.split() == [str(gds), str(spice), str(cdl)]
    gds, spice, cdl = folder / gds, folder / spice, folder / cdl

    library = gdstk.read_gds(str(gds))
    assert [cell.name for cell in library.top_level()] == ["tapstrip"]
    assert library.top_level()[0].polygons
    text = spice.read_text()
    header = next(line for line in text.splitlines() if line.startswith(".subckt tapstrip "))
    assert "vss" in header.split()[2:]
    assert text.endswith(".ends tapstrip\n")
    assert cdl.read_text().endswith(".ends tapstrip\n")


def test_prim_tapstrip_writes_gds_and_spice(tmp_path):
    out = tmp_path / "out"

    result = eucrest(tmp_path, "prim", "tapstrip", "--kit", "sky130A", "--out", out, "length=5")

    assert result.returncode == 0, result.stderr
    check_tapstrip(tmp_path, out, result.stdout)
    (x0, _), (x1, _) = gdstk.read_gds(str(out / "gds" / "tapstrip.gds")).top_level()[0].bounding_box()
    assert x1 - x0 >= 5.0 - 1e-6


def test_prim_writes_to_build_kit_by_default(tmp_path):
    result = eucrest(tmp_path, "prim", "tapstrip", "length=5", "--kit", "sky130A")

    assert result.returncode == 0, result.stderr
    check_tapstrip(tmp_path, Path("build") / "sky130A", result.stdout)
