"""Every bench's bias diode and current follow the tail and ibias of the specification."""
import re
from pathlib import Path

import pytest

from eucrest import library

ROOT = Path(__file__).resolve().parents[1]
FOLDERS = {"sky130A": "benches", "ihp-sg13g2": "benches/sg13g2"}
DIODE = re.compile(r"^XMbias bias bias 0 0 \S+ w=([\d.]+)u? l=([\d.]+)u? (nf|ng)=(\d+)", re.M)
CURRENT = re.compile(r"^\.param ibias=([\d.]+)u", re.M)
BLOCK = re.compile(r"^X\S* .* flash5\s*$", re.M)
FEED = re.compile(r"^Ibias vdd ibias \{ibias\}\s*$", re.M)
SECOND = re.compile(r"^X\S*\s+ibias\s+ibias\s", re.M)


def bias(text, mirror=None):
    """Diode width, length, fingers and current. A deck of the block feeds ibias into the
    block's own mirror diode, whose size is the mirror's in the specification."""
    current = CURRENT.search(text)
    if BLOCK.search(text):
        if not current or not FEED.search(text) or DIODE.search(text) or SECOND.search(text):
            raise ValueError("a block deck needs ibias fed into the block's port and no diode of its own")
        return (mirror["w"] * mirror["fingers"], mirror["l"], mirror["fingers"], float(current.group(1)))
    diode = DIODE.search(text)
    if not diode or not current:
        raise ValueError("no bias diode or no ibias parameter")
    return (float(diode.group(1)), float(diode.group(2)), int(diode.group(4)), float(current.group(1)))


@pytest.mark.parametrize("kitname", sorted(FOLDERS))
def test_bias_diode_matches_the_tail(kitname):
    folder = FOLDERS[kitname]
    entry = library.load_spec(ROOT / "specs/flash5.yaml", kitname)["kits"][kitname]
    tail = entry["sizes"]["preamp"]
    wanted = (tail["tail_w"] * tail["tail_fingers"], tail["tail_l"], tail["tail_fingers"], entry["ibias_ua"])
    decks = sorted((ROOT / folder).glob("*.sp"))
    assert decks
    for deck in decks:
        assert bias(deck.read_text(), entry["sizes"]["mirror"]) == pytest.approx(wanted), deck.name


def test_a_diode_with_other_fingers_is_seen():
    text = "XMbias bias bias 0 0 dev w=24 l=1.5 nf=6\n.param ibias=15u\n"
    assert bias(text) != pytest.approx((24.0, 1.5, 3, 15.0))
    assert bias(text.replace("nf=6", "nf=3")) == pytest.approx((24.0, 1.5, 3, 15.0))


@pytest.mark.parametrize("text", ["", "XMbias bias bias 0 0 dev w=24 l=1.5 nf=3\n", ".param ibias=15u\n"])
def test_a_deck_without_its_bias_fails(text):
    with pytest.raises(ValueError):
        bias(text)


MIRROR = {"w": 8.0, "l": 1.5, "fingers": 3}
BLOCK_DECK = ".param ibias=15u\nIbias vdd ibias {ibias}\nXdut vin refp refn ibias clk vdd 0 flash5\n"


def test_a_block_deck_takes_the_mirror_diode():
    assert bias(BLOCK_DECK, MIRROR) == pytest.approx((24.0, 1.5, 3, 15.0))


@pytest.mark.parametrize("text", [
    BLOCK_DECK.replace("Ibias vdd ibias", "Ibias vdd bias"),
    BLOCK_DECK + "XMbias ibias ibias 0 0 dev w=24 l=1.5 nf=3\n",
    BLOCK_DECK.replace(".param ibias=15u\n", ""),
])
def test_a_block_deck_without_its_feed_or_with_a_second_diode_fails(text):
    with pytest.raises(ValueError):
        bias(text, MIRROR)
