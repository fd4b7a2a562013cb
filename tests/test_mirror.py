"""Mirror arrangement: every device on one centroid, and parameter errors."""
import pytest

from eucrest import kit as kits
from eucrest.primitives.mirror import FILLER, arrange, mirror


def centroids(order, devices):
    middle = (len(order) - 1) / 2
    return [sum(index - middle for index, device in enumerate(order) if device == wanted)
            for wanted in range(devices)]


@pytest.mark.parametrize("counts", [
    [3, 3, 3], [2, 2, 2], [3, 3], [1, 2, 4], [3, 6, 6], [3, 9], [1, 3, 3], [3, 1], [5, 5, 5, 5],
    [3, 3, 3, 3, 3], [4, 2], [2, 4], [1],
])
def test_every_device_sits_on_the_middle(counts):
    order = arrange(counts)
    assert [order.count(device) for device in range(len(counts))] == counts
    assert centroids(order, len(counts)) == [0] * len(counts)
    assert set(order) - set(range(len(counts))) <= {FILLER}


def test_bias_cut_of_sky130_needs_no_filler():
    # three devices of three fingers: one takes the middle, the other two a triple each
    assert arrange([3, 3, 3]) == [0, 1, 2, 2, 0, 1, 1, 2, 0]


@pytest.mark.parametrize("counts", [[1, 1], [1, 1, 2], [2, 1, 1]])
def test_two_single_fingers_have_no_centroid(counts):
    with pytest.raises(ValueError, match="single finger"):
        arrange(counts)


def test_rows_hold_equal_shares_and_alternate():
    kit = kits.load("ihp-sg13g2")
    cell = mirror(kit, ratios=[1, 1], w=8.0, l=3.0, fingers=4)
    first, second = cell.arrangement
    assert second == first[::-1]
    for device in range(3):
        assert first.count(device) == 2


def test_two_rows_fall_back_to_one_when_halves_cannot_balance():
    kit = kits.load("sky130A")
    cell = mirror(kit, ratios=[1, 2], fingers=2)
    assert len(cell.arrangement) == 1
    assert centroids(cell.arrangement[0], 3) == [0, 0, 0]


def test_schematic_has_total_fingers_and_one_dummy_per_spare_finger():
    kit = kits.load("sky130A")
    cell = mirror(kit, ratios=[1, 2], w=8.0, l=1.5, fingers=3)
    lines = cell.schematic.text().splitlines()
    assert "XM0 bias bias vss vss sky130_fd_pr__nfet_01v8 w=24 l=1.5 nf=3" in lines
    assert "XM2 out2 bias vss vss sky130_fd_pr__nfet_01v8 w=48 l=1.5 nf=6" in lines
    dummies = [line for line in lines if line.startswith("XMD")]
    assert len(dummies) == 2 + cell.arrangement[0].count(FILLER)


def test_p_mirror_ties_to_vdd():
    kit = kits.load("sky130A")
    cell = mirror(kit, kind="p", ratios=[2], w=1.0, l=0.5, fingers=2)
    assert cell.schematic.ports == ["bias", "out1", "vdd"]
    assert "XM1 out1 bias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=4" in cell.schematic.text()


@pytest.mark.parametrize("params, word", [
    ({"ratios": []}, "at least one"),
    ({"ratios": [1.5]}, "whole number"),
    ({"ratios": [0]}, "whole number"),
    ({"ratios": [-2]}, "whole number"),
    ({"ratios": "1,x"}, "not a number"),
    ({"ratios": [True]}, "whole number"),
    ({"w": 0.41}, "difftap.2"),
    ({"l": 0.14}, "poly.1a"),
    ({"fingers": 0}, "fingers"),
    ({"fingers": 2.5}, "fingers"),
    ({"kind": "q"}, "kind"),
    ({"dummies": 0}, "dummies"),
    ({"rows": 3}, "rows"),
    ({"fingers": 1, "ratios": [1]}, "single finger"),
])
def test_bad_parameters_fail_clearly(params, word):
    with pytest.raises(ValueError, match=word):
        mirror(kits.load("sky130A"), **params)


def test_ratios_from_the_command_line():
    kit = kits.load("sky130A")
    assert mirror(kit, ratios="1,2").schematic.ports == ["bias", "out1", "out2", "vss"]
    assert mirror(kit, ratios=3).schematic.ports == ["bias", "out1", "vss"]
