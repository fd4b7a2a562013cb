"""The structure check on small layouts drawn here, and on the library's own cells."""
from pathlib import Path

import pytest

from eucrest import kit as kits
from eucrest import library
from eucrest.checks import structure
from eucrest.layout import Cell
from eucrest.netlist import Subckt
from eucrest.primitives.mos import island, model
from eucrest.stack import DeviceRow, Stack, TapBar
from structure_layouts import MIRROR_ROWS, PAIR_ROWS, draw, dummy

CASES = Path(__file__).parent / "cases"
PAIR_LABELS = {"da", "db", "ga", "gb", "bias", "vss"}


def pair(tmp_path, kitname="sky130A", rows=PAIR_ROWS, spice=None, **options):
    kit = kits.load(kitname)
    options.setdefault("labels", PAIR_LABELS)
    gds = draw(kit, tmp_path / "pair.gds", "pair", rows, **options)
    spice = spice or CASES / f"structure_pair_{kitname}.spice"
    return structure.check_cell(kit, gds, spice, "pair")


def verdicts(results, check):
    return [result for result in results if result.check == check]


def passed(results, check):
    found = verdicts(results, check)
    assert found, f"no {check} result"
    return all(result.passed for result in found)


# guard rings

@pytest.mark.parametrize("kitname", ["sky130A", "ihp-sg13g2"])
def test_closed_ring_passes(tmp_path, kitname):
    groups, traced, results = pair(tmp_path, kitname)
    assert [group.kind for group in groups] == ["pair"]
    assert traced == ["tail"]
    assert all(result.passed for result in results), results
    assert "holds 9 of the cell's 9 devices" in verdicts(results, "ring")[0].text


@pytest.mark.parametrize("kitname", ["sky130A", "ihp-sg13g2"])
def test_ring_cut_by_one_grid_step_fails(tmp_path, kitname):
    _, _, results = pair(tmp_path, kitname, ring="cut")
    assert not passed(results, "ring")
    assert "is open" in verdicts(results, "ring")[0].text


def test_pair_split_by_a_ring_fails(tmp_path):
    _, _, results = pair(tmp_path, ring_rows=2)
    rings = verdicts(results, "ring")
    assert rings[0].passed and "holds 5 of the cell's 9 devices" in rings[0].text
    assert not rings[1].passed and rings[1].text == "pair M1/M2 is split by a ring"


def test_ring_across_a_row_fails(tmp_path):
    _, _, results = pair(tmp_path, ring_top=7000)
    rings = verdicts(results, "ring")
    assert not rings[0].passed and "has 4 devices under or across it" in rings[0].text


def test_cell_without_ring_has_no_ring_check(tmp_path):
    _, _, results = pair(tmp_path, ring=None)
    assert passed(results, "ring")
    assert verdicts(results, "ring")[0].text == "no ring drawn, so no ring check"


# dummies

@pytest.mark.parametrize("end", ["left", "right"])
def test_dummy_tied_to_tail_fails(tmp_path, end):
    rows = [list(row) for row in PAIR_ROWS]
    rows[1][0 if end == "left" else -1] = dummy("tail")
    _, _, results = pair(tmp_path, rows=rows, spice=CASES / "structure_pair_tail_dummy.spice")
    assert not passed(results, "dummies")
    text = verdicts(results, "dummies")[0].text
    assert f"ends on the {end} in a gate on tail, vss" in text


def test_row_without_dummy_fails(tmp_path):
    rows = [list(row) for row in PAIR_ROWS]
    rows[2] = rows[2][:-1]
    gds = draw(kits.load("sky130A"), tmp_path / "pair.gds", "pair", rows, labels=PAIR_LABELS)
    spice = tmp_path / "pair.spice"
    spice.write_text("\n".join(line for line in (CASES / "structure_pair_sky130A.spice").read_text().splitlines()
                               if not line.startswith("XMD4")) + "\n")
    _, _, results = structure.check_cell(kits.load("sky130A"), gds, spice, "pair")
    assert not passed(results, "dummies")
    assert "ends on the right in a gate on" in verdicts(results, "dummies")[0].text


# centroids: one finger of a side moved by 2d moves that side's centroid by d

@pytest.mark.parametrize("side", [0, 1])
@pytest.mark.parametrize("shift, distance, ok", [(10, "5.0", True), (12, "6.0", False)])
def test_pair_centroid_limit_is_one_grid_step(tmp_path, side, shift, distance, ok):
    _, _, results = pair(tmp_path, shifts={(1, 1, side): shift})
    result = verdicts(results, "centroid")[0]
    assert result.passed is ok
    assert f"are {distance} nm apart" in result.text


@pytest.mark.parametrize("output", ["MO1", "MO2"])
def test_mirror_reports_the_worst_output(tmp_path, output):
    kit = kits.load("sky130A")
    island = 2 if output == "MO1" else 3
    gds = draw(kit, tmp_path / "mirror.gds", "mirror", MIRROR_ROWS, labels={"bias", "out1", "out2", "vss"},
               shifts={(0, island, 0): 12})
    groups, _, results = structure.check_cell(kit, gds, CASES / "structure_mirror.spice", "mirror")
    assert [group.kind for group in groups] == ["mirror"]
    result = verdicts(results, "centroid")[0]
    assert not result.passed
    assert f"MR and {output} are 6.0 nm apart" in result.text


def test_mirror_in_common_centroid_passes(tmp_path):
    kit = kits.load("sky130A")
    gds = draw(kit, tmp_path / "mirror.gds", "mirror", MIRROR_ROWS, labels={"bias", "out1", "out2", "vss"})
    _, _, results = structure.check_cell(kit, gds, CASES / "structure_mirror.spice", "mirror")
    assert all(result.passed for result in results), results


def test_pair_with_no_traceable_net_is_not_checked(tmp_path):
    _, _, results = pair(tmp_path, labels={"bias", "vss"})
    result = verdicts(results, "nets")[0]
    assert not result.passed
    assert "cannot be checked" in result.text and "da" in result.text
    assert not verdicts(results, "centroid")


def test_schematic_groups():
    kit = kits.load("sky130A")
    schematic = structure.read_schematic(CASES / "structure_pair_sky130A.spice", "pair", kit)
    groups = structure.matched_groups(schematic)
    assert [(group.kind, group.name) for group in groups] == [("pair", "M1/M2")]
    assert schematic.rails() == {"vss"}


# bad input

def test_missing_layout_fails(tmp_path):
    with pytest.raises(structure.StructureError, match="no layout file"):
        structure.check_cell(kits.load("sky130A"), tmp_path / "none.gds", CASES / "structure_pair_sky130A.spice",
                             "pair")


def test_garbled_layout_fails(tmp_path):
    gds = tmp_path / "pair.gds"
    gds.write_bytes(b"\x00\x06\x00\x02garbled, not a stream file\n" * 8)
    with pytest.raises(structure.StructureError, match="cannot be read"):
        structure.check_cell(kits.load("sky130A"), gds, CASES / "structure_pair_sky130A.spice", "pair")


def test_absent_cell_fails(tmp_path):
    kit = kits.load("sky130A")
    gds = draw(kit, tmp_path / "other.gds", "other", PAIR_ROWS)
    with pytest.raises(structure.StructureError, match="no cell pair in the layout"):
        structure.check_cell(kit, gds, CASES / "structure_pair_sky130A.spice", "pair")


def test_missing_schematic_fails(tmp_path):
    kit = kits.load("sky130A")
    gds = draw(kit, tmp_path / "pair.gds", "pair", PAIR_ROWS)
    with pytest.raises(structure.StructureError, match="no schematic file"):
        structure.check_cell(kit, gds, tmp_path / "none.spice", "pair")


def test_garbled_schematic_fails(tmp_path):
    kit = kits.load("sky130A")
    gds = draw(kit, tmp_path / "pair.gds", "pair", PAIR_ROWS)
    with pytest.raises(structure.StructureError, match=r"structure_garbled.spice:4: cannot read the line"):
        structure.check_cell(kit, gds, CASES / "structure_garbled.spice", "pair")


def test_schematic_without_the_cell_fails(tmp_path):
    kit = kits.load("sky130A")
    gds = draw(kit, tmp_path / "pair.gds", "pair", PAIR_ROWS)
    with pytest.raises(structure.StructureError, match="no .subckt pair"):
        structure.check_cell(kit, gds, CASES / "structure_mirror.spice", "pair")


# the command, its listed misses, and the library's cells

def build_folder(tmp_path, ring="closed"):
    folder = tmp_path / "build"
    (folder / "gds").mkdir(parents=True)
    (folder / "spice").mkdir()
    draw(kits.load("sky130A"), folder / "gds" / "pair.gds", "pair", PAIR_ROWS, ring=ring, labels=PAIR_LABELS)
    (folder / "spice" / "pair.spice").write_text((CASES / "structure_pair_sky130A.spice").read_text())
    return folder


def test_command_names_cell_and_fault(tmp_path, capsys):
    folder = build_folder(tmp_path, ring="cut")
    assert structure.main(["--kit", "sky130A", "--build", str(folder), "pair"]) == 1
    out = capsys.readouterr().out
    assert "sky130A pair:" in out and "ring      FAIL: the ring at" in out


def test_command_fails_on_missing_cell(tmp_path, capsys):
    folder = build_folder(tmp_path)
    assert structure.main(["--kit", "sky130A", "--build", str(folder), "pair", "latch"]) == 1
    assert "sky130A latch: FAIL:" in capsys.readouterr().out


def test_listed_miss_passes_and_a_met_row_fails(tmp_path, capsys):
    folder = build_folder(tmp_path, ring="cut")
    pending = tmp_path / "pending"
    pending.write_text("misses:structure:sky130A:pair:ring:ring_0_0  the ring is cut\n")
    assert structure.main(["--kit", "sky130A", "--build", str(folder), "--pending", str(pending), "pair"]) == 0
    assert "listed miss (misses:structure:sky130A:pair:ring:ring_0_0)" in capsys.readouterr().out

    folder = build_folder(tmp_path / "closed")
    assert structure.main(["--kit", "sky130A", "--build", str(folder), "--pending", str(pending), "pair"]) == 1
    assert "did not occur, so the row must be removed" in capsys.readouterr().out


def test_row_of_another_subject_covers_nothing(tmp_path, capsys):
    folder = build_folder(tmp_path, ring="cut")
    pending = tmp_path / "pending"
    pending.write_text("misses:structure:sky130A:pair:ring:ring_5_5  another ring\n")
    assert structure.main(["--kit", "sky130A", "--build", str(folder), "--pending", str(pending), "pair"]) == 1
    out = capsys.readouterr().out
    assert "ring      FAIL: the ring at (0.000, 0.000) um is open" in out
    assert "ring_5_5 lists a miss that did not occur" in out


def test_row_of_a_cell_outside_the_library_fails(tmp_path, capsys):
    misses = {("sky130A", "nocell", "ring", "ring_0_0"): "misses:structure:sky130A:nocell:ring:ring_0_0"}
    assert structure.run("sky130A", build_folder(tmp_path), ["pair"], misses, whole=True) == 1
    assert "names a cell that the library does not build" in capsys.readouterr().out


def side_by_side(kit):
    """A pair drawn as two islands side by side with no dummies, so its centroids lie apart."""
    ports = ["d1", "d2", "g1", "g2", "s", "vss"]
    stack = Stack(kit, "side_by_side", ports)
    stack.add(TapBar("p", "vss"))
    stack.add(DeviceRow("n", [island("d1", "g1", "s", 2.0, 0.5, 2, "M1"), island("d2", "g2", "s", 2.0, 0.5, 2, "M2")]))
    stack.add(TapBar("p", "vss"))
    cell = stack.draw()
    cell.schematic = Subckt("side_by_side", ports, kit.netlist)
    for name, drain, gate in (("M1", "d1", "g1"), ("M2", "d2", "g2")):
        cell.schematic.mos(name, model(kit, "n"), drain, gate, "s", "vss", w=2.0, l=0.5, fingers=2)
    return cell


def pair_block(tmp_path):
    """A block of two such pairs side by side, each instance with its own drains and source."""
    kit = kits.load("sky130A")
    pair = side_by_side(kit)
    block = Cell(kit, "block")
    for index, x in ((1, 0), (2, 20000)):
        block.place(pair, x, 0)
        for port in ("d1", "d2", "s"):
            metal, (x0, y0, x1, y1) = pair.pins[port]
            block.pin(metal, f"{port}_{index}", x + x0, y0, x + x1, y1)
    ports = ["d1_1", "d2_1", "s_1", "d1_2", "d2_2", "s_2", "g1", "g2", "vss"]
    block.schematic = Subckt("block", ports, kit.netlist)
    for index in (1, 2):
        block.schematic.instance(str(index), pair.schematic, [f"d1_{index}", f"d2_{index}", "g1", "g2", f"s_{index}", "vss"])
    for folder in ("gds", "spice"):
        (tmp_path / folder).mkdir(exist_ok=True)
    block.write(tmp_path / "gds" / "block.gds")
    block.schematic.write(tmp_path / "spice" / "block.spice")
    return tmp_path


def test_a_block_is_checked_through_its_instances(tmp_path):
    folder = pair_block(tmp_path)
    groups, _, results = structure.check_cell(kits.load("sky130A"), folder / "gds" / "block.gds",
                                              folder / "spice" / "block.spice", "block")
    assert [group.id for group in groups] == ["1/M1", "2/M1"]
    failed = sorted((result.check, result.subject) for result in results if not result.passed)
    assert failed == [("centroid", "1/M1"), ("centroid", "2/M1"), ("dummies", "1/M1"), ("dummies", "2/M1")]


def test_a_row_for_every_instance_lists_the_group_in_each(tmp_path, capsys):
    folder = pair_block(tmp_path)
    pending = tmp_path / "pending"
    pending.write_text("misses:structure:sky130A:block:dummies:*/M1  no dummies\n"
                       "misses:structure:sky130A:block:centroid:*/M1  centroids apart\n")
    assert structure.main(["--kit", "sky130A", "--build", str(folder), "--pending", str(pending), "block"]) == 0
    assert capsys.readouterr().out.count("listed miss (misses:structure:sky130A:block:dummies:*/M1)") == 2

    pending.write_text("misses:structure:sky130A:block:dummies:*/M1  no dummies\n")
    assert structure.main(["--kit", "sky130A", "--build", str(folder), "--pending", str(pending), "block"]) == 1
    assert "centroid  FAIL: pair 1/M1/1/M2" in capsys.readouterr().out


def test_a_row_for_every_instance_that_matches_nothing_fails(tmp_path, capsys):
    folder = pair_block(tmp_path)
    pending = tmp_path / "pending"
    pending.write_text("misses:structure:sky130A:block:dummies:*/M1  no dummies\n"
                       "misses:structure:sky130A:block:centroid:*/M1  centroids apart\n"
                       "misses:structure:sky130A:block:dummies:*/M3  not a group\n")
    assert structure.main(["--kit", "sky130A", "--build", str(folder), "--pending", str(pending), "block"]) == 1
    assert "*/M3 lists a miss that did not occur" in capsys.readouterr().out


@pytest.mark.parametrize("row", ["misses:structure:sky130A:pair:ring  no subject",
                                 "misses:structure:sky130A:pair:dummies:*M1  a star without its slash",
                                 "misses:structure:sky130A:pair:dummies:*/*  a second star",
                                 "misses:structure:sky130A:pair:dummies:*/  no device",
                                 "misses:structure:sky130A:pair:rings:ring_0_0  an unknown check",
                                 "misses:structure:nokit:pair:ring:ring_0_0  an unknown kit",
                                 "misses:structure:sky130A:pair:ring:ring_0_0"])
def test_unreadable_pending_row_fails(tmp_path, capsys, row):
    pending = tmp_path / "pending"
    pending.write_text(row + "\n")
    assert structure.main(["--kit", "sky130A", "--build", str(build_folder(tmp_path)), "--pending", str(pending),
                           "pair"]) == 2
    assert "cannot read the row" in capsys.readouterr().err


def test_unknown_kit_fails(tmp_path, capsys):
    assert structure.main(["--kit", "nokit", "--build", str(tmp_path)]) == 2
    assert "nokit" in capsys.readouterr().err


@pytest.mark.parametrize("kitname", ["sky130A", "ihp-sg13g2"])
def test_library_diffpair_and_preamp_pass(tmp_path, kitname):
    for name in ("diffpair", "preamp"):
        library.build(kitname, Path(__file__).parents[1] / "specs" / "flash5.yaml", tmp_path, cells=[name])
        groups, _, results = structure.check_cell(kits.load(kitname), tmp_path / "gds" / f"{name}.gds",
                                                  tmp_path / "spice" / f"{name}.spice", name)
        assert "pair" in [group.kind for group in groups]
        assert all(result.passed for result in results), results


@pytest.mark.parametrize("gap, rows", [(2000, [[0, 1]]), (2005, [[0], [1]])])
def test_a_row_splits_where_its_fingers_are_more_than_the_gap_apart(gap, rows):
    boxes = [structure.db.Box(0, 0, 500, 1000), structure.db.Box(500 + gap, 200, 1000 + gap, 1200)]
    assert structure.rows_of(boxes) == rows
    assert structure.rows_of(boxes[::-1]) == [[1 - index for index in row] for row in rows]
