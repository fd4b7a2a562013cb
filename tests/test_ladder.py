"""Ladder: segments of parallel strips between taps, taps on a fixed pitch, and parameter errors."""
from pathlib import Path

import pytest

from eucrest import kit as kits
from eucrest import library
from eucrest.primitives.resistor import ladder


def strips_between(cell):
    """Strip count for each pair of head nets, from the schematic."""
    pairs = {}
    for line in cell.schematic.text().splitlines():
        if line.startswith("XR"):
            top, bottom = line.split()[1:3]
            key = tuple(sorted((top, bottom)))
            pairs[key] = pairs.get(key, 0) + 1
    return pairs


def labels(cell):
    return {label.text: label.origin for label in cell.gds.labels}


@pytest.mark.parametrize("kitname", ["sky130A", "ihp-sg13g2"])
def test_every_segment_has_its_strips_and_the_ends_have_dummies(kitname):
    cell = ladder(kits.load(kitname), segments=32, strips=12, dummies=2)
    nodes = ["refn"] + [f"tap{k}" for k in range(1, 32)] + ["refp"]
    pairs = strips_between(cell)
    for low, high in zip(nodes, nodes[1:]):
        assert pairs.pop(tuple(sorted((low, high)))) == 12
    assert pairs == {("vss", "vss"): 4}
    assert cell.schematic.ports == ["refp", "refn"] + nodes[1:-1] + ["vss"]


@pytest.mark.parametrize("kitname", ["sky130A", "ihp-sg13g2"])
def test_taps_repeat_on_the_pitch_and_alternate_sides(kitname):
    cell = ladder(kits.load(kitname), segments=8, strips=12, tap_pitch=12.0)
    at = labels(cell)
    for k in range(1, 7):
        assert at[f"tap{k + 1}"][0] - at[f"tap{k}"][0] == pytest.approx(12.0, abs=0.001)
    # odd taps above the row, refn and even taps below it
    assert all(at[f"tap{k}"][1] > at["tap2"][1] for k in (1, 3, 5, 7))
    assert at["refn"][1] == at["tap2"][1] == at["refp"][1]


def test_strip_pitch_is_tap_pitch_over_strips():
    kit = kits.load("sky130A")
    cell = ladder(kit, segments=2, strips=12, tap_pitch=12.0)
    poly = sorted({box[0] for box in cell.shapes("poly_res")})
    assert {b - a for a, b in zip(poly, poly[1:])} == {1000}


@pytest.mark.parametrize("params, word", [
    ({"segments": 1}, "segments"),
    ({"segments": 2.5}, "segments"),
    ({"strips": 0}, "strips"),
    ({"dummies": 0}, "dummies"),
    ({"l": 0}, "positive"),
    ({"l": -1.0}, "positive"),
    ({"l": 0.5}, "licon.8a"),
    ({"tap_pitch": 0}, "positive"),
    ({"strips": 12, "tap_pitch": 6.0}, "at least"),
    ({"strips": 7, "tap_pitch": 12.0}, "whole number of nm"),
    ({"tap_pitch": "wide"}, "positive"),
])
def test_bad_parameters_fail_clearly(params, word):
    with pytest.raises(ValueError, match=word):
        ladder(kits.load("sky130A"), **params)


def test_sizes_in_the_specification_keep_segments_near_150_ohm():
    """Segment resistance at the models' nominal temperature, worked by hand from the model cards."""
    spec = Path(__file__).parent.parent / "specs/flash5.yaml"
    sky = library.load_spec(spec, "sky130A")["kits"]["sky130A"]["sizes"]["ladder"]
    ihp = library.load_spec(spec, "ihp-sg13g2")["kits"]["ihp-sg13g2"]["sizes"]["ladder"]
    # sky130A: one head of 345.83 Ohm/sq over (weff + 0.1558) and a body of 325 Ohm/sq over
    # weff = 0.35 - 0.001 - 0.0672 x 0.34, length l + 0.247
    weff = 0.35 - 0.001 - 0.0672 * (0.69 - 0.35)
    strip = 345.8312 / (weff + 0.1558) + 325 * (sky["l"] + 0.247) / weff
    assert strip / sky["strips"] == pytest.approx(126.0, abs=0.1) and strip / sky["strips"] < 150
    # ihp-sg13g2: 260 Ohm/sq over w + 0.012 and 35 Ohm um over w at each end
    strip = 260 * ihp["l"] / 0.512 + 2 * 35 / 0.5
    assert strip / ihp["strips"] == pytest.approx(96.3, abs=0.1) and strip / ihp["strips"] < 150
