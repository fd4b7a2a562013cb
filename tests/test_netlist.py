from pathlib import Path

import pytest

from eucrest.netlist import NetlistError, Subckt

CASES = Path(__file__).parent / "cases"
NFET = "sky130_fd_pr__nfet_01v8"


def two_finger():
    mos = Subckt("mos", ["d", "g", "s", "b"])
    mos.mos("M1", NFET, "d", "g", "s", "b", w=1.0, l=0.15, fingers=2)
    return mos


def test_two_finger_device_matches_the_hand_written_subcircuit():
    assert two_finger().text() == (CASES / "mos_two_finger.spice").read_text()


def test_written_file_is_a_title_line_and_the_subcircuit(tmp_path):
    path = tmp_path / "mos.spice"
    two_finger().write(path)

    title, body = path.read_text().split("\n", 1)
    assert title.startswith("*")
    assert body == (CASES / "mos_two_finger.spice").read_text()


@pytest.mark.parametrize("w, fingers, total", [(1.0, 2, "w=2 "), (0.5, 4, "w=2 "), (0.42, 3, "w=1.26 "), (2.0, 1, "w=2 ")])
def test_w_is_the_total_over_fingers(w, fingers, total):
    mos = Subckt("mos", ["d", "g", "s", "b"])
    mos.mos("M1", NFET, "d", "g", "s", "b", w=w, l=0.15, fingers=fingers)

    assert total in mos.text()
    assert f"nf={fingers}\n" in mos.text()


@pytest.mark.parametrize("fingers", [0, -1, 1.5])
def test_fingers_must_be_a_positive_whole_number(fingers):
    mos = Subckt("mos", ["d", "g", "s", "b"])

    with pytest.raises(NetlistError, match="whole number of fingers"):
        mos.mos("M1", NFET, "d", "g", "s", "b", w=1.0, l=0.15, fingers=fingers)


def test_repeated_instance_name_fails():
    mos = two_finger()

    with pytest.raises(NetlistError, match="M1 appears twice"):
        mos.mos("M1", NFET, "d", "g", "s", "b", w=1.0, l=0.15, fingers=2)


def test_repeated_instance_name_fails_across_kinds():
    top = Subckt("top", ["a", "b", "vss"])
    top.resistor("R1", "sky130_fd_pr__res_high_po_0p35", "a", "b", "vss", w=0.35, l=2.0)

    with pytest.raises(NetlistError, match="R1 appears twice"):
        top.instance("R1", two_finger(), ["a", "b", "vss", "vss"])


def test_repeated_port_fails():
    with pytest.raises(NetlistError, match="repeated port"):
        Subckt("mos", ["d", "g", "d", "b"])


@pytest.mark.parametrize("nets", [["x", "y", "z"], ["x", "y", "z", "vss", "w"]])
def test_wrong_port_count_fails(nets):
    top = Subckt("top", ["x", "y", "z", "w", "vss"])

    with pytest.raises(NetlistError, match="gives %d nets for mos's 4 ports" % len(nets)):
        top.instance("I1", two_finger(), nets)


def test_deck_lists_each_child_once_before_its_user():
    mos = two_finger()
    top = Subckt("pair", ["d1", "d2", "g1", "g2", "s", "vss"])
    top.instance("A", mos, ["d1", "g1", "s", "vss"])
    top.instance("B", mos, ["d2", "g2", "s", "vss"])

    deck = top.deck()

    assert deck.count(".subckt mos ") == 1
    assert deck.index(".subckt mos ") < deck.index(".subckt pair ")
    assert "XA d1 g1 s vss mos\n" in deck
    assert "XB d2 g2 s vss mos\n" in deck


def test_cdl_writes_transistors_as_m_and_resistors_as_r_cards():
    top = Subckt("top", ["d", "g", "s", "vss"], {"scale": "u", "fingers": "ng"})
    top.mos("M1", "sg13_lv_nmos", "d", "g", "s", "vss", w=2.0, l=0.5, fingers=4)
    top.resistor("R1", "rppd", "d", "s", "vss", w=0.5, l=2.0)

    assert top.lines == ["XM1 d g s vss sg13_lv_nmos w=8u l=0.5u ng=4", "XR1 d s vss rppd w=0.5u l=2u"]
    assert top.cdl_lines() == ["MM1 d g s vss sg13_lv_nmos w=8u l=0.5u ng=4", "RR1 d s vss rppd w=0.5u l=2u"]


def test_cdl_leaves_out_a_device_on_one_net_and_keeps_one_on_two():
    top = Subckt("top", ["a", "vss"])
    top.mos("MD1", NFET, "vss", "vss", "vss", "vss", w=1.0, l=0.15)
    top.mos("MD2", NFET, "a", "vss", "vss", "vss", w=1.0, l=0.15)
    top.mos("MD3", NFET, "vss", "vss", "vss", "a", w=1.0, l=0.15)
    top.resistor("RD1", "sky130_fd_pr__res_high_po_0p35", "vss", "vss", "vss", w=0.35, l=2.0)
    top.resistor("RD2", "sky130_fd_pr__res_high_po_0p35", "vss", "vss", "a", w=0.35, l=2.0)

    lines = top.cdl_lines()

    assert lines[0] == "* MD1: every terminal on vss, left out"
    assert lines[3] == "* RD1: every terminal on vss, left out"
    assert [line.split()[0] for line in lines if not line.startswith("*")] == ["MMD2", "MMD3", "RRD2"]
    assert len(top.lines) == 5


def test_cdl_keeps_a_subcircuit_call_on_one_net_and_writes_its_children_as_cdl():
    top = Subckt("top", ["vss"])
    top.instance("A", two_finger(), ["vss"] * 4)

    deck = top.deck(cdl=True)

    assert "XA vss vss vss vss mos\n" in deck
    assert "\nMM1 d g s b " + NFET in deck
    assert "XM1" not in deck


def test_written_cdl_says_what_it_is(tmp_path):
    path = tmp_path / "mos.cdl"
    two_finger().write(path, cdl=True)

    title = path.read_text().splitlines()[0]
    assert title == "* mos: CDL for LVS written by eucrest.netlist"


@pytest.mark.parametrize("kitname", ["sky130A", "ihp-sg13g2"])
def test_every_cell_cdl_holds_the_schematic_devices_but_those_on_one_net(tmp_path, kitname):
    from eucrest import library

    library.build(kitname, Path(__file__).parents[1] / "specs" / "flash5.yaml", tmp_path)
    for name in library.cells_for(kitname):
        spice = (tmp_path / "spice" / f"{name}.spice").read_text().splitlines()[1:]
        cdl = (tmp_path / "cdl" / f"{name}.cdl").read_text().splitlines()[1:]
        kept, left = [], []
        for line in spice:
            fields = line.split()
            if not line.startswith("X") or fields[-1].endswith(".ends"):
                kept.append(line)
                continue
            params = sum("=" in field for field in fields)
            nets = fields[1:len(fields) - params - 1]
            model = fields[len(fields) - params - 1]
            if model.startswith(("sky130_fd_pr__", "sg13_", "rppd")) and len(set(nets)) == 1:
                left.append(f"* {fields[0][1:]}: every terminal on {nets[0]}, left out")
            elif model.startswith(("sky130_fd_pr__", "sg13_", "rppd")):
                kept.append(("M" if "fet" in model or "mos" in model else "R") + line[1:])
            else:
                kept.append(line)
        assert sorted(cdl) == sorted(kept + left), name
        assert len(cdl) == len(spice), name
