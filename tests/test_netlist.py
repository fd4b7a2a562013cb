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
