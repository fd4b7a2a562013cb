"""Gate-area centroids of the diffpair, taken from the drawn shapes with klayout.db."""
import klayout.db as db
import pytest

from eucrest import kit as kits
from eucrest.primitives.diffpair import diffpair
from eucrest.stack import DeviceRow, Island, Stack, TapBar


def gate_nets(path, kit):
    """Area and centre (nm) of every gate, keyed by the label of the net its poly is on."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(name):
        return l2n.make_layer(layout.layer(*kit.layer(name)), name)

    # conductors and the cuts between them, bottom up; sg13g2 has no li1 and mcon
    chain = [name for name in ("poly", "licon", "li1", "mcon", "met1", "via", "met2", "via2",
                               "met3", "via3", "met4") if kit.has(name)]
    layers = {name: layer(name) for name in chain}
    labels = l2n.make_text_layer(layout.layer(*kit.layer("met3_label")), "met3_label")
    for name in chain:
        l2n.connect(layers[name])
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(layers["met3"], labels)
    l2n.extract_netlist()

    poly = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("poly"))))
    diff = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("diff"))))
    gates = {}
    for gate in (poly & diff).merged().each():
        box = gate.bbox()
        net = l2n.probe_net(layers["poly"], box.center())
        assert net is not None, f"no net on the gate at {box.center()}"
        gates.setdefault(net.expanded_name(), []).append((gate.area(), box.center()))
    return gates


def centroid(gates):
    area = sum(a for a, _ in gates)
    return (sum(a * p.x for a, p in gates) / area, sum(a * p.y for a, p in gates) / area)


@pytest.mark.parametrize("kitname", ["sky130A", "ihp-sg13g2"])
@pytest.mark.parametrize("fingers, rows", [(2, 2), (4, 2), (4, 4)])
def test_centroids_coincide(tmp_path, kitname, fingers, rows):
    kit = kits.load(kitname)
    cell = diffpair(kit, w=1.0, l=0.5, fingers=fingers, dummies=1, rows=rows)
    path = tmp_path / "diffpair.gds"
    cell.write(path)
    gates = gate_nets(path, kit)
    assert len(gates["g1"]) == fingers and len(gates["g2"]) == fingers
    a, b = centroid(gates["g1"]), centroid(gates["g2"])
    step = round(kit.grid * 1000)
    assert abs(a[0] - b[0]) <= step and abs(a[1] - b[1]) <= step, (a, b)


@pytest.mark.parametrize("kitname", ["sky130A", "ihp-sg13g2"])
def test_dummy_gates_on_the_rail(tmp_path, kitname):
    kit = kits.load(kitname)
    cell = diffpair(kit, w=1.0, l=0.5, fingers=2, dummies=2)
    path = tmp_path / "diffpair.gds"
    cell.write(path)
    gates = gate_nets(path, kit)
    assert set(gates) == {"g1", "g2", "vss"}
    assert len(gates["vss"]) == 2 * 2 * 2


def test_centroids_apart_when_rows_are_not_swapped(tmp_path):
    # both rows a b: the measurement must see the two devices a finger pitch apart
    kit = kits.load("sky130A")
    stack = Stack(kit, "unbalanced", ["d1", "d2", "g1", "g2", "s", "vss"])
    stack.add(TapBar("p", "vss"))
    for _ in range(2):
        stack.add(DeviceRow("n", [Island(["d1", "s", "d2"], ["g1", "g2"], 1.0, 0.5)]))
    stack.add(TapBar("p", "vss"))
    path = tmp_path / "unbalanced.gds"
    stack.draw().write(path)
    gates = gate_nets(path, kit)
    a, b = centroid(gates["g1"]), centroid(gates["g2"])
    assert b[0] - a[0] > 500 and abs(a[1] - b[1]) <= 5


@pytest.mark.parametrize("fingers", [1, 3, 0])
def test_odd_fingers_fail(fingers):
    kit = kits.load("sky130A")
    with pytest.raises(ValueError, match="fingers"):
        diffpair(kit, fingers=fingers)


@pytest.mark.parametrize("fingers, rows", [(4, 3), (2, 4), (6, 4)])
def test_rows_that_cannot_balance_fail(fingers, rows):
    kit = kits.load("sky130A")
    with pytest.raises(ValueError, match="rows"):
        diffpair(kit, fingers=fingers, rows=rows)


def test_tail_fingers_sit_on_the_middle_source_strip():
    from eucrest.primitives.diffpair import pair_rows
    nets = {"da": "outn", "db": "outp", "ga": "inp", "gb": "inn", "s": "tail"}
    first, second = pair_rows(8.0, 1.0, 2, 1, nets, rows=2, tail="bias")
    for row, gates in ((first, ["inp", "bias", "bias", "inn"]), (second, ["inn", "bias", "bias", "inp"])):
        left, pair, right = row.islands
        assert (left.strips, left.gates) == (["vss", "vss"], ["vss"]) == (right.strips, right.gates)
        assert pair.gates == gates
        assert pair.strips[1:4] == ["tail", "vss", "tail"]
    with pytest.raises(ValueError, match="odd number of fingers"):
        pair_rows(8.0, 1.0, 4, 1, nets, rows=2, tail="bias")


@pytest.mark.parametrize("sizes", [dict(tail_l=1.5), dict(tail_w=4.0), dict(tail_fingers=3)])
def test_a_tail_in_the_pair_rows_of_another_size_fails(sizes):
    from eucrest.cells.preamp import preamp
    kit = kits.load("sky130A")
    base = dict(pair_w=8.0, pair_l=1.0, pair_fingers=2, tail_w=8.0, tail_l=1.0, tail_fingers=4, tail_rows=0)
    preamp(kit, **base)
    with pytest.raises(ValueError, match="tail in the pair rows"):
        preamp(kit, **{**base, **sizes})
