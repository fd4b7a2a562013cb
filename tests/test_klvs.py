"""make klvs: the kit's KLayout LVS deck on ihp-sg13g2 cells, its planted width fault, and a
stand-in deck for every way in which a run can fail to give a verdict."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases" / "klvs"
CONFIG = ROOT / "signoff" / "flash5_sg13g2.toml"
DECK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
STAND_IN = CASES / "deck.py"


def build(tree, out, cells):
    done = subprocess.run([sys.executable, "-m", "eucrest.cli", "build", "--kit", "ihp-sg13g2",
                           "--spec", str(ROOT / "specs" / "flash5.yaml"), "--out", str(out),
                           *(item for cell in cells for item in ("--cell", cell))],
                          cwd=tree, env={**os.environ, "PYTHONPATH": str(tree)}, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def klvs(built, out, *extra, deck=DECK, python=PYTHON_EXE, config=CONFIG, env=None):
    return subprocess.run([sys.executable, "-m", "eucrest.checks.klvs", "--config", str(config),
                           "--build", str(built), "--out", str(out), "--deck", str(deck),
                           "--python", str(python), *extra],
                          cwd=ROOT, capture_output=True, text=True, env={**os.environ, **(env or {})})


def line_of(result, cell):
    return next(line for line in result.stdout.splitlines() if line.startswith(f"{cell} "))


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clean")
    build(ROOT, folder / "build", ["tapstrip", "preamp", "ladder"])
    result = klvs(folder / "build", folder / "klvs", "--cell", "tapstrip", "preamp", "ladder", "--jobs", "3")
    return folder, result


@pytest.fixture(scope="module")
def fault(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fault")
    tree = folder / "tree"
    shutil.copytree(ROOT / "eucrest", tree / "eucrest", ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i",
                           str(ROOT / "tests" / "faults" / "preamp_tail_width.patch")],
                          cwd=tree, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    build(tree, folder / "build", ["preamp"])
    return folder, klvs(folder / "build", folder / "klvs", "--cell", "preamp")


def stand_in(tmp_path, clean, case, *extra, **env):
    built = clean[0] / "build"
    return klvs(built, tmp_path / "klvs", "--cell", "tapstrip", *extra, deck=STAND_IN, python=sys.executable,
                env={"KLVS_CASE": case, **env})


# the kit's deck on our cells

def test_clean_cells_match_with_the_kit_deck(clean):
    _, result = clean
    assert result.returncode == 0, result.stdout + result.stderr
    for cell in ("tapstrip", "preamp", "ladder"):
        assert line_of(result, cell).split()[1] == "match"
    assert "klvs: all 3 cells match with the kit's deck" in result.stdout


def test_ladder_is_one_resistor_a_segment_on_both_sides(clean):
    # 32 segments of 12 parallel strips each, which the deck joins; the 4 dummy strips, every
    # terminal on vss, are purged from the layout and left out of the CDL
    assert "32 devices in layout, 32 in schematic" in line_of(clean[1], "ladder")


def test_each_cell_has_its_own_run_folder_with_the_deck_report(clean):
    folder, _ = clean
    for cell in ("tapstrip", "preamp", "ladder"):
        assert (folder / "klvs" / cell / f"{cell}.lvsdb").is_file()
        assert (folder / "klvs" / cell / "run_lvs.out").is_file()


def test_tail_drawn_narrow_is_reported_with_both_widths(fault):
    _, result = fault
    assert result.returncode == 1
    assert line_of(result, "preamp").split()[1] == "FAIL"
    # 4 fingers of 6 um in the layout against the schematic's 4 of 8 um
    assert "sg13_lv_nmos L=3 W=24 against M3 sg13_lv_nmos L=3 W=32" in result.stdout
    assert "1 of 1 cells do not pass the kit's deck: preamp" in result.stderr


# runs that give no verdict

@pytest.mark.parametrize("case, says", [
    ("exit", "the deck exited 3"),
    ("no_summary", "the deck's summary has not exactly one line of Status and Mode and Outcome"),
    ("two_status", "the deck's summary has not exactly one line of Status and Mode and Outcome"),
    ("odd_status", "the deck's summary gives status 'MAYBE'"),
    ("extract_only", "not COMPARE, so it compared nothing"),
    ("disagree", "the deck's status PASS and outcome"),
    ("pass_no_database", "the deck wrote no LVS database"),
    ("garbled_database", "not a readable LVS database"),
])
def test_a_run_without_a_readable_verdict_fails(tmp_path, clean, case, says):
    result = stand_in(tmp_path, clean, case)
    assert result.returncode == 1
    assert line_of(result, "tapstrip").split()[1] == "FAIL"
    assert says in result.stdout


def test_a_pass_beside_a_database_that_does_not_match_fails(tmp_path, clean, fault):
    database = fault[0] / "klvs" / "preamp" / "preamp.lvsdb"
    result = klvs(fault[0] / "build", tmp_path / "klvs", "--cell", "preamp", deck=STAND_IN, python=sys.executable,
                  env={"KLVS_CASE": "copy", "KLVS_DATABASE": str(database)})
    assert result.returncode == 1
    assert "the deck's summary says PASS but its cross reference does not match" in result.stdout


def test_a_fail_beside_a_matching_database_is_a_fail_on_ports(tmp_path, clean):
    database = clean[0] / "klvs" / "tapstrip" / "tapstrip.lvsdb"
    result = stand_in(tmp_path, clean, "copy", KLVS_DATABASE=str(database), KLVS_STATUS="FAIL")
    assert result.returncode == 1
    assert "its cross reference matches, so the top-level ports differ" in result.stdout


def test_a_copy_of_a_matching_run_passes(tmp_path, clean):
    database = clean[0] / "klvs" / "tapstrip" / "tapstrip.lvsdb"
    result = stand_in(tmp_path, clean, "copy", KLVS_DATABASE=str(database))
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("sleep, timeout, code", [(1, 4, 0), (3, 1, 1)])
def test_a_run_past_its_time_out_fails(tmp_path, clean, sleep, timeout, code):
    database = clean[0] / "klvs" / "tapstrip" / "tapstrip.lvsdb"
    result = stand_in(tmp_path, clean, "copy", "--timeout", str(timeout), KLVS_DATABASE=str(database),
                      KLVS_SLEEP=str(sleep))
    assert result.returncode == code, result.stdout
    assert ("did not finish in" in result.stdout) == (code == 1)


def test_a_cell_without_its_cdl_fails(tmp_path, clean):
    built = tmp_path / "build"
    shutil.copytree(clean[0] / "build" / "gds", built / "gds")
    result = klvs(built, tmp_path / "klvs", "--cell", "tapstrip", deck=STAND_IN, python=sys.executable,
                  env={"KLVS_CASE": "copy"})
    assert result.returncode == 1
    assert "cdl/tapstrip.cdl; run make build first" in result.stdout


# runs that cannot start

def test_missing_deck_python_or_config_stops_before_any_cell(tmp_path, clean):
    built = clean[0] / "build"
    without_klayout = tmp_path / "python"
    without_klayout.write_text("#!/bin/sh\necho \"ModuleNotFoundError: No module named 'klayout'\" >&2\nexit 1\n")
    without_klayout.chmod(0o755)
    (tmp_path / "garbled.toml").write_text("[library\ncells = [")
    runs = {
        "the kit's LVS deck is not there": klvs(built, tmp_path / "a", deck=tmp_path / "none.py"),
        "no such Python to run the deck": klvs(built, tmp_path / "b", python=tmp_path / "none"),
        "has no klayout module": klvs(built, tmp_path / "c", python=without_klayout),
        "no such configuration": klvs(built, tmp_path / "d", config=tmp_path / "none.toml"),
        "no [library] cells list": klvs(built, tmp_path / "e", config=CASES / "no_cells.toml"),
        "no [library] cells list (": klvs(built, tmp_path / "f", config=tmp_path / "garbled.toml"),
        "nokit not among the cells": klvs(built, tmp_path / "g", "--cell", "nokit"),
        "--jobs must be 1 or more": klvs(built, tmp_path / "h", "--jobs", "0"),
        "klayout is not on PATH": klvs(built, tmp_path / "i", env={"PATH": str(Path(sys.executable).parent)}),
    }
    for says, result in runs.items():
        assert result.returncode == 2, says
        assert says in result.stderr, (says, result.stderr)
        assert result.stdout == ""


def test_make_klvs_fails_without_the_python_that_has_klayout(tmp_path):
    done = subprocess.run(["make", "--no-print-directory", "klvs", f"PYTHON_EXE={tmp_path / 'none'}",
                           f"PYTHON={sys.executable}"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "no such Python to run the deck" in done.stderr
