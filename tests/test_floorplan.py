"""Floorplans of the comparator candidates, measured from the drawn stack."""
import copy
import re
from pathlib import Path

import pytest
import yaml

from eucrest import kit as kits
from eucrest.cells.comparator import comparator
from eucrest.cells.flash import flash5
from eucrest.study import floorplan

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/floorplan"
FLOORPLAN = ROOT / floorplan.FLOORPLAN
SPEC = ROOT / floorplan.SPEC


def sizes(kitname):
    return yaml.safe_load(SPEC.read_text())["kits"][kitname]["sizes"]


def run(capsys, *argv):
    status = floorplan.main(["--spec", str(SPEC), "--limits", str(ROOT / floorplan.LIMITS["sky130A"]), *argv])
    out, err = capsys.readouterr()
    return status, out, err


@pytest.mark.parametrize("kitname", ["sky130A", "ihp-sg13g2"])
def test_resistor_candidate_is_the_built_comparator(kitname):
    results, errors = floorplan.study(kitname, "resistor", FLOORPLAN, SPEC, ROOT / floorplan.LIMITS[kitname])
    assert errors == [] and len(results) == 1
    left, bottom, right, top = comparator(kits.load(kitname), sizes(kitname)["preamp"], sizes(kitname)["latch"]).bbox()
    width, height = results[0]["column"]
    assert abs(height - (top - bottom)) <= 50
    assert width == right - left
    assert results[0]["widest"] == results[0]["column_limit"]
    assert sum(row[1] + (row[2] or 0) for row in results[0]["rows"]) == top


def test_block_is_the_one_flash5_draws():
    kit = kits.load("sky130A")
    spec = sizes("sky130A")
    drawn = flash5(kit, ladder=spec["ladder"], mirror=spec["mirror"], preamp=spec["preamp"], latch=spec["latch"],
                   clkbuf=spec["clkbuf"]).bbox()
    results, _ = floorplan.study("sky130A", "resistor", FLOORPLAN, SPEC, ROOT / floorplan.LIMITS["sky130A"])
    assert results[0]["block"] == (drawn[2] - drawn[0], drawn[3] - drawn[1])


def test_every_candidate_draws_on_both_kits():
    for kitname in ("sky130A", "ihp-sg13g2"):
        results, errors = floorplan.study(kitname, None, FLOORPLAN, SPEC, ROOT / floorplan.LIMITS[kitname])
        assert errors == []
        assert {result["where"].split()[1] for result in results} == {"resistor", "integrating", "pload"}


@pytest.mark.parametrize("case, row", [("wide_row.toml", "wide"), ("wide_latch_row.toml", "latch p logic")])
def test_a_row_too_wide_fails_with_its_name(capsys, case, row):
    status, out, err = run(capsys, "--kit", "sky130A", "--floorplan", str(CASES / case))
    assert status == 2
    assert f"row {row} is " in err and "over the column's 9.97 um" in err
    assert "sky130A small (pair and latch)" in out


def test_the_column_limit_holds_at_the_widest_row():
    setting = floorplan.Setting("sky130A", SPEC, ROOT / floorplan.LIMITS["sky130A"])
    entry = floorplan.read_floorplan(FLOORPLAN, "sky130A", "resistor")[0]
    stack, labels, _ = floorplan.arrangement_stack(setting.kit, entry, setting.sizes["latch"], "resistor")
    floorplan.check_rows(stack, labels, setting.column, "resistor")
    with pytest.raises(floorplan.FloorplanError, match="row loads is 9.97 um wide"):
        floorplan.check_rows(stack, labels, setting.column - 10, "resistor")


@pytest.mark.parametrize("case, message", [
    ("garbled.toml", "not valid TOML"),
    ("no_width.toml", "island M4: no w"),
    ("no_well.toml", "p row loads lies in no n-well"),
    ("floating_net.toml", "net clock in row latch n reaches no other device"),
    ("no_latch_row.toml", "row 'p middle' is no latch row"),
    ("absent.toml", "No such file"),
    ("absent_netlist.toml", "absent.spice: No such file"),
])
def test_a_bad_floorplan_fails_in_one_line(capsys, case, message):
    status, out, err = run(capsys, "--kit", "sky130A", "--floorplan", str(CASES / case))
    assert status == 2
    assert message in err and len(err.strip().splitlines()) == 1
    assert out.strip() == ""


def test_a_candidate_not_in_the_file_fails(capsys):
    status, _, err = run(capsys, "--kit", "sky130A", "--floorplan", str(FLOORPLAN), "--candidate", "folded")
    assert status == 2 and "no candidate folded for sky130A" in err


def test_a_wrong_kit_fails(capsys):
    status, out, err = run(capsys, "--kit", "nokit", "--floorplan", str(FLOORPLAN))
    assert status == 2 and "unknown kit 'nokit'" in err and out == ""


def test_limits_without_an_area_row_fail(capsys):
    status, _, err = run(capsys, "--kit", "sky130A", "--floorplan", str(FLOORPLAN),
                         "--limits", str(CASES / "no_area.limits.toml"))
    assert status == 2 and "0 rows named area" in err


@pytest.mark.parametrize("path", [floorplan.LIMITS["sky130A"], floorplan.LIMITS["ihp-sg13g2"]])
def test_area_verdict_just_past_the_limit(path):
    limit = floorplan.read_area_limit(ROOT / path)
    assert floorplan.verdict(limit + 0.5, limit).startswith("over")
    assert floorplan.verdict(limit - 0.5, limit).startswith("within")
    assert floorplan.verdict(limit, limit).startswith("within")


@pytest.mark.parametrize("step, word", [(-0.5, "over"), (0.5, "within")])
def test_area_verdict_of_a_drawn_candidate(tmp_path, step, word):
    results, _ = floorplan.study("sky130A", "integrating", FLOORPLAN, SPEC, ROOT / floorplan.LIMITS["sky130A"])
    area = results[0]["area"]
    limits = tmp_path / "limits.toml"
    limits.write_text(f'[[spec]]\nname = "area"\nfigure = "flash5.area_um2"\nmax = {area + step}\nunit = "um2"\n')
    results, _ = floorplan.study("sky130A", "integrating", FLOORPLAN, SPEC, limits)
    assert results[0]["verdict"].startswith(word)


@pytest.mark.parametrize("index, joins, moved", [
    (3, True, (6, 10)), (5, True, (5, 10)), (5, False, (6, 10)), (9, False, (5, 10)), (10, True, (5, 9)),
])
def test_a_row_put_into_the_latch_moves_its_well(index, joins, moved):
    assert floorplan.shift([(5, 9)], index, joins) == [moved]


def comparator_cards(path):
    body = path.read_text().split(".subckt comparator ", 1)[1].split(".ends", 1)[0]
    return sorted(line.split()[0][1:] for line in body.splitlines() if line.startswith("X"))


@pytest.mark.parametrize("kitname", ["sky130A", "ihp-sg13g2"])
def test_every_arrangement_holds_the_devices_of_its_netlist(kitname):
    kit = kits.load(kitname)
    compared, chosen = 0, {}
    for entry in floorplan.read_floorplan(FLOORPLAN, kitname):
        if entry["candidate"] == "resistor":
            continue
        netlist = ROOT / "benches/study" / kitname / f"{entry['candidate']}.spice"
        assert entry.get("netlist") == netlist
        stack, labels, latch = floorplan.arrangement_stack(kit, entry, sizes(kitname)["latch"], entry["name"])
        drawn = floorplan.drawn_devices(kit, stack, labels, latch, entry["name"])
        assert sorted(drawn) == comparator_cards(netlist)
        assert drawn == floorplan.read_netlist(kit, netlist)
        compared += 1
        chosen[entry["candidate"]] = chosen.get(entry["candidate"], 0) + entry.get("chosen", False)
    assert compared == 4 and chosen == {"integrating": 1, "pload": 1}


def test_a_device_unlike_its_netlist_fails(capsys):
    status, out, err = run(capsys, "--kit", "sky130A", "--floorplan", str(CASES / "device_differs.toml"))
    netlist = ROOT / "benches/study/sky130A/pload.spice"
    assert status == 2 and out.strip() == ""
    assert err == (f"floorplan: error: sky130A pload (sink in two fingers): not the devices of {netlist}: "
                   f"pre_M10 has fingers 2 in the rows, 1 in the netlist\n")


@pytest.mark.parametrize("key, value, found", [
    ("w", 2.0, ["pre_M9 has w 2 um in the rows, 1 um in the netlist"]),
    ("l", 0.5, ["pre_M9 has l 0.5 um in the rows, 1 um in the netlist"]),
    ("fingers", 2, ["pre_M9 has w 2 um in the rows, 1 um in the netlist, fingers 2 in the rows, 1 in the netlist"]),
    ("gate", "bias", ["pre_M9 has gate bias in the rows, pre_cm in the netlist"]),
    ("source", "vss", ["pre_M9 has drain and source vdd and vss in the rows, pre_feedback and vdd in the netlist"]),
    ("name", "pre_M11", ["pre_M9 is in the netlist but not in the rows",
                         "pre_M11 is in the rows but not in the netlist"]),
])
def test_each_property_of_a_device_is_compared(key, value, found):
    kit = kits.load("sky130A")
    entry = copy.deepcopy(floorplan.read_floorplan(FLOORPLAN, "sky130A", "pload")[0])
    islands = [island for change in entry["latch"] for side in ("left", "middle", "right", "islands")
               for island in change.get(side, []) if island.get("name") == "pre_M9"]
    assert len(islands) == 1
    islands[0][key] = value
    stack, labels, latch = floorplan.arrangement_stack(kit, entry, sizes("sky130A")["latch"], "pload")
    drawn = floorplan.drawn_devices(kit, stack, labels, latch, "pload")
    assert floorplan.differences(drawn, floorplan.read_netlist(kit, entry["netlist"])) == found


@pytest.mark.parametrize("text, message", [
    (".subckt preamp a b\n.ends preamp\n", "no subckt comparator"),
    (".subckt comparator a b\nXM1 a b a b sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1\n",
     "subckt comparator has no .ends"),
    (".subckt comparator a b\nR1 a b sky130_fd_pr__res_high_po_0p35 w=0.35 l=2\n.ends\n",
     "R1 is no call of the sky130A transistors"),
    (".subckt comparator a b\nXM1 a b a b sky130_fd_pr__nfet_01v8 w=1u l=0.15 nf=1\n.ends\n", "'1u' is no size in um"),
    (".subckt comparator a b\nXM1 a b a b sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=2\n.ends\n",
     "must give w, l and nf alone"),
])
def test_a_bad_netlist_fails_in_one_line(tmp_path, text, message):
    path = tmp_path / "comparator.spice"
    path.write_text(text)
    with pytest.raises(floorplan.FloorplanError, match=re.escape(message)) as caught:
        floorplan.read_netlist(kits.load("sky130A"), path)
    assert "\n" not in str(caught.value)


def test_continued_cards_are_read_whole(tmp_path):
    path = tmp_path / "comparator.spice"
    path.write_text(".subckt comparator a b\nXM1 a b vss vss sky130_fd_pr__nfet_01v8\n* sizes\n"
                    "+ w=2 l=0.15 nf=2\n.ends\n")
    assert floorplan.read_netlist(kits.load("sky130A"), path) == {
        "M1": floorplan.Device("n", "b", ("a", "vss"), "vss", 2.0, 0.15, 2)}
