"""Mirror pairs in the row-and-channel engine."""
import pytest

from eucrest import kit as kits
from eucrest.stack import DeviceRow, Island, Stack, TapBar


def lopsided(kit, pairs):
    """Net c on the left side only, so the columns come out asymmetric unless a pair is declared."""
    stack = Stack(kit, "sides", ["a", "b", "c", "ga", "gb", "vss"])
    stack.add(TapBar("p", "vss"))
    for _ in range(2):
        stack.add(DeviceRow("n", [Island(["c", "a", "vss"], ["c", "ga"], 1.0, 0.5),
                                  Island(["vss", "b"], ["gb"], 1.0, 0.5)]))
    stack.add(TapBar("p", "vss"))
    stack.mirror(*pairs)
    stack.draw()
    return stack


def heights(stack, net):
    return [tracks[net][0] for tracks in stack.channels if net in tracks]


def mirrored(stack, a, b):
    return stack.columns[a] + stack.columns[b] == 2 * stack.centre


@pytest.mark.parametrize("kitname", ["sky130A", "ihp-sg13g2"])
def test_a_mirror_pair_gets_mirrored_columns(kitname):
    kit = kits.load(kitname)
    assert not mirrored(lopsided(kit, []), "a", "b")
    stack = lopsided(kit, [("a", "b"), ("ga", "gb")])
    for a, b in (("a", "b"), ("ga", "gb")):
        assert mirrored(stack, a, b)
        assert stack.columns[a] < stack.centre < stack.columns[b]
    assert heights(stack, "a") == heights(stack, "b")


@pytest.mark.parametrize("pairs", [[("a", "a")], [("a", "b"), ("a", "ga")]])
def test_a_net_in_two_pairs_or_paired_with_itself_fails(pairs):
    with pytest.raises(ValueError, match="mirror pair"):
        lopsided(kits.load("sky130A"), pairs)
