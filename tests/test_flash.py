"""flash5: the block's schematic, its placement on the ladder's taps, instances, and bad input."""
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from eucrest import kit as kits
from eucrest import library
from eucrest.cells import flash
from eucrest.layout import Cell

ROOT = Path(__file__).parents[1]
SPEC = ROOT / "specs" / "flash5.yaml"

# the port table of the plan
PORTS = ["vin", "refp", "refn", "ibias", "clk"] + [f"d{k}" for k in range(1, 32)] + ["vdd", "vss"]


def sizes():
    spec = library.load_spec(SPEC, "sky130A")["kits"]["sky130A"]["sizes"]
    return {part: spec[part] for part in library.USES["flash5"]}


@pytest.fixture(scope="module")
def block():
    return flash.flash5(kits.load("sky130A"), **sizes())


def block_lines(cell):
    text = cell.schematic.text()
    return text.splitlines()


def test_schematic_has_every_port_and_31_comparators_without_m(block):
    lines = block_lines(block)
    assert lines[0].split()[1:] == ["flash5"] + PORTS
    comparators = [line.split() for line in lines if line.split()[-1] == "comparator"]
    assert [words[0] for words in comparators] == [f"X{k}" for k in range(1, 32)]
    for k, words in enumerate(comparators, 1):
        assert words[1:-1] == ["vin", f"tap{k}", "clk_buf", f"d{k}", "ibias", "vdd", "vss"]
    deck = block.schematic.deck()
    assert not re.search(r"\bm\s*=", deck, re.IGNORECASE)
    for part in ("comparator", "ladder", "mirror", "clkbuf"):
        assert f".subckt {part} " in deck


def test_mirror_diode_takes_ibias_and_its_outputs_sit_on_vss(block):
    (line,) = [line for line in block_lines(block) if line.startswith("Xbias ")]
    assert line.split()[1:] == ["ibias", "vss", "vss", "vss", "mirror"]


def test_clock_buffer_drives_every_comparator_from_the_clk_port(block):
    (line,) = [line for line in block_lines(block) if line.startswith("Xclock ")]
    assert line.split()[1:] == ["clk", "clk_buf", "vdd", "vss", "clkbuf"]


def test_every_port_is_labelled_on_metal_in_the_top_cell(block):
    kit = block.kit
    metals = {tuple(kit.layer(f"met{n}_label")) for n in (1, 3, 4, 5)}
    labels = {label.text: (label.layer, label.texttype) for label in block.gds.labels}
    assert set(labels) == set(PORTS) | {"clk_buf"}
    assert set(labels.values()) <= metals


def test_comparators_sit_on_the_tap_pitch_with_vinn_over_their_tap(block):
    xs = block.places["comparators"]
    assert len(xs) == 31
    assert {b - a for a, b in zip(xs, xs[1:])} == {12000}
    ladder = block.parts["ladder"]
    vinn = block.parts["comparator"].columns["vinn"]
    for k, x in enumerate(xs, 1):
        track = ladder.pins[f"tap{k}"][1]
        assert track[0] < x + (vinn[0] + vinn[2]) // 2 < track[2]


def test_straps_do_not_cross_the_vinn_column(block):
    vinn_top = block.parts["comparator"].columns["vinn"][3]
    heights = block.places["straps"]
    assert list(heights) == ["vin", "vss", "clk_buf", "feed", "vdd"]
    widths = {net: width for net, _, width in flash.STRAPS} | {"feed": flash.FEED}
    lows = [heights[net] - widths[net] // 2 for net in heights]
    highs = [heights[net] + widths[net] // 2 for net in heights]
    assert lows[0] > vinn_top
    assert all(high + 1600 <= low for high, low in zip(highs, lows[1:]))


def test_gds_holds_the_block_and_its_parts(tmp_path, block):
    path = tmp_path / "flash5.gds"
    block.write(path)
    written = gdstk.read_gds(str(path))
    assert [cell.name for cell in written.top_level()] == ["flash5"]
    assert {cell.name for cell in written.cells} == {"flash5", "ladder", "comparator", "mirror", "clkbuf"}
    top = written.top_level()[0]
    assert sum(ref.cell.name == "comparator" for ref in top.references) == 31


@pytest.mark.parametrize("a, b, space, expected", [
    ((0, 0, 100, 100), (400, 0, 500, 100), 300, True),      # exactly the space apart
    ((0, 0, 100, 100), (395, 0, 500, 100), 300, False),     # 5 nm short
    ((395, 0, 500, 100), (0, 0, 100, 100), 300, False),     # the same, the other order
    ((0, 0, 100, 100), (0, 400, 100, 500), 300, True),
    ((0, 0, 100, 100), (0, 399, 100, 500), 300, False),
])
def test_clear_holds_the_space_exactly(a, b, space, expected):
    assert flash.clear(a, [b], space) is expected


def test_bridge_fills_only_gaps_between_facing_shapes():
    kit = kits.load("sky130A")
    child = Cell(kit, "child")
    child.rect("psdm", 100, 0, 900, 1000)
    child.rect("psdm", 100, 2000, 300, 2500)          # faces nothing on the right
    top = Cell(kit, "top")
    flash.bridge(top, child, [0, 1000], 0, ("psdm",))
    assert top.shapes("psdm") == [(900, 0, 1100, 1000)]


def test_a_comparator_wider_than_the_tap_pitch_is_refused():
    parts = sizes()
    parts["ladder"] = dict(parts["ladder"], tap_pitch=11.0, strips=11)
    with pytest.raises(ValueError, match="wide, over the ladder's tap pitch of 11.00 um"):
        flash.flash5(kits.load("sky130A"), **parts)


@pytest.mark.parametrize("channel", [1.0, True, "wide"])
def test_a_bad_channel_is_refused(channel):
    with pytest.raises(ValueError, match="channel"):
        flash.flash5(kits.load("sky130A"), channel=channel, **sizes())


def test_no_strap_place_is_an_error(block):
    drops = flash.Drops(block.kit, block.parts["comparator"])
    assert drops.lowest("vdd", 72000, 94000) is None      # beside the latch's lo and hi columns
    assert drops.lowest("vdd", 72000, 98000) is not None


def test_flash5_is_built_for_sky130A_only():
    assert "flash5" in library.cells_for("sky130A")
    assert "flash5" not in library.cells_for("ihp-sg13g2")


def eucrest(folder, *args):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "eucrest.cli", *map(str, args)], cwd=folder, env=env,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120)


@pytest.mark.parametrize("kitname, words", [
    ("nokit", ["nokit", "sky130A", "ihp-sg13g2"]),
    ("ihp-sg13g2", ["flash5", "ihp-sg13g2", "tap pitch"]),
])
def test_block_build_for_a_kit_without_it_exits_2(tmp_path, kitname, words):
    result = eucrest(tmp_path, "build", "--kit", kitname, "--spec", SPEC, "--cell", "flash5",
                     "--out", tmp_path / "out")
    assert result.returncode == 2
    assert result.stdout == ""
    (line,) = result.stderr.splitlines()
    assert line.startswith("eucrest: error: ")
    for word in words:
        assert word in line
    assert list(tmp_path.iterdir()) == []


def test_place_refuses_a_turn_off_the_right_angles_and_two_cells_of_one_name():
    kit = kits.load("sky130A")
    child = Cell(kit, "child")
    child.rect("met1", 0, 0, 1000, 1000)
    top = Cell(kit, "top")
    top.place(child, 0, 0, rotation=90)
    with pytest.raises(ValueError, match="45 degrees"):
        top.place(child, 0, 0, rotation=45)
    other = Cell(kit, "child")
    with pytest.raises(ValueError, match="two different cells are named child"):
        top.place(other, 0, 0)
    with pytest.raises(ValueError, match="cannot hold itself"):
        top.place(top, 0, 0)


def test_a_turned_instance_lands_where_its_transform_puts_it():
    kit = kits.load("sky130A")
    child = Cell(kit, "child")
    child.rect("met1", 0, 0, 2000, 1000)
    top = Cell(kit, "top")
    top.place(child, 5000, 0, rotation=90)
    assert top.bbox() == (4000, 0, 5000, 2000)


@pytest.mark.parametrize("other, expected", [
    ((100, 0, 200, 100), True),         # edges meet
    ((105, 0, 200, 100), False),        # 5 nm apart
    ((-200, 0, -5, 100), False),        # the same, on the other side
])
def test_touching_takes_shapes_that_meet_the_box(other, expected):
    assert (flash.touching((0, 0, 100, 100), [other]) == [other]) is expected


TIMING = ROOT / "benches" / "timing" / "flash5_tran.sh"


def test_timing_script_refuses_a_run_without_its_netlist(tmp_path):
    result = subprocess.run(["sh", str(TIMING), str(tmp_path / "run"), str(tmp_path / "scratch")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "no extracted block" in result.stderr
    assert not (tmp_path / "scratch").exists()


def test_timing_script_refuses_a_run_without_its_tt_deck(tmp_path):
    (tmp_path / "run" / "netlists").mkdir(parents=True)
    (tmp_path / "run" / "netlists" / "flash5.spice").write_text(".subckt flash5 vin\n.ends flash5\n")
    result = subprocess.run(["sh", str(TIMING), str(tmp_path / "run"), str(tmp_path / "scratch")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "no tt deck" in result.stderr
