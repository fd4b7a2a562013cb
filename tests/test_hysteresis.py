"""The hysteresis decks on an ideal comparator whose trip point follows its last decision."""
import math
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
STAND_IN = ROOT / "tests/cases/comparator_hysteresis.sp"
KITS = {
    "sky130A": (ROOT / "benches/hysteresis.sp", ROOT / "signoff/flash5_sky130.toml", 15.0),
    "ihp-sg13g2": (ROOT / "benches/sg13g2/hysteresis.sp", ROOT / "signoff/flash5_sg13g2.toml", 12.5),
}
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
NAMES = ("trip_after_high_mv", "trip_after_low_mv", "hysteresis_mv")


def run(folder, deck, trip_high_mv, trip_low_mv):
    text = deck.read_text().replace("\n.end\n", "\n")
    text += STAND_IN.read_text() + f".param trip_high={trip_high_mv}m trip_low={trip_low_mv}m\n.end\n"
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=60, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    for name in NAMES:
        assert name in figures, f"the deck printed no {name}"
    return figures


def bracket_mv(trip_mv, lsb_mv):
    """Midpoint of the 1/16 LSB step that holds the trip point; a level decides high above it."""
    step = lsb_mv / 16
    return (math.floor(trip_mv / step) + 0.5) * step


def row_limits(config):
    rows = [row for row in tomllib.loads(config.read_text())["spec"] if row["name"] == "comparator_hysteresis"]
    assert len(rows) == 1
    return rows[0]["min"], rows[0]["max"]


# the sky130A finding; trip points that share one step; neighbours, the most the row allows;
# and 1.05 mV, which lands two steps apart on either kit and so fails the row
@pytest.mark.parametrize("kitname", sorted(KITS))
@pytest.mark.parametrize("trip_high_mv, trip_low_mv, within", [
    (-1.41, 0.47, False),
    (0.3, 0.1, True),
    (-0.2, 0.3, True),
    (-1.0, 0.05, False),
])
def test_trips_fall_in_their_brackets(tmp_path, kitname, trip_high_mv, trip_low_mv, within):
    deck, config, lsb_mv = KITS[kitname]
    figures = run(tmp_path, deck, trip_high_mv, trip_low_mv)
    high = bracket_mv(trip_high_mv, lsb_mv)
    low = bracket_mv(trip_low_mv, lsb_mv)
    assert figures["trip_after_high_mv"] == pytest.approx(high, abs=1e-4)
    assert figures["trip_after_low_mv"] == pytest.approx(low, abs=1e-4)
    assert figures["hysteresis_mv"] == pytest.approx(high - low, abs=1e-4)
    assert abs(figures["hysteresis_mv"] - (trip_high_mv - trip_low_mv)) < lsb_mv / 16

    lowest, highest = row_limits(config)
    assert (lowest <= figures["hysteresis_mv"] <= highest) == within


# A trip past 4 LSB voids its own side. So does a first decision that does not land on its
# side. In the last case the trip point after a low decision lies above 1 LSB, so the side
# after a high decision starts from a low decision that 1 LSB does not turn.
@pytest.mark.parametrize("kitname", sorted(KITS))
@pytest.mark.parametrize("trip_high_lsb, trip_low_lsb, void", [
    (4.5, 0.02, "high"),
    (0.02, -4.5, "low"),
    (0.02, 1.45, "high"),
])
def test_a_void_side_prints_nan(tmp_path, kitname, trip_high_lsb, trip_low_lsb, void):
    deck, _, lsb_mv = KITS[kitname]
    trips = {"high": trip_high_lsb * lsb_mv, "low": trip_low_lsb * lsb_mv}
    figures = run(tmp_path, deck, trips["high"], trips["low"])
    kept = "low" if void == "high" else "high"
    assert math.isnan(figures[f"trip_after_{void}_mv"])
    assert math.isnan(figures["hysteresis_mv"])
    assert figures[f"trip_after_{kept}_mv"] == pytest.approx(bracket_mv(trips[kept], lsb_mv), abs=1e-4)
