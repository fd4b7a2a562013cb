"""Our own RC extraction: Magic's files, the reduction and its checks, on small networks worked by hand."""
import shutil
import subprocess
from pathlib import Path

import pytest

from eucrest.rcx import check, flat, magic, operating, reduce
from eucrest.rcx.magic import Device, Extraction
from eucrest.rcx.network import solve

CASES = Path(__file__).resolve().parent / "cases" / "rcx"
NO_MERGE = -1.0


def extraction(resistors, terminals, ports=("p",), weights=None):
    """A one-net cell: each terminal piece is the drain of its own two-terminal device to net 'q'."""
    cell = Extraction(cell="cell", ports=list(ports) + ["q"])
    for index, piece in enumerate(terminals):
        cell.devices.append(Device(index, f"X{index}", [piece, "q"], "sky130_fd_pr__res_high_po_0p35", ["l=1"]))
    cell.resistors = list(resistors)
    cell.weights = dict(weights or {})
    cell.substrate = "q"
    return cell


def currents_of(cell, amps=None):
    """Current that each device draws at its first terminal (none at the other)."""
    amps = amps or {}
    return {(device.index, slot): (amps.get(device.terminals[0], 0.0) if slot == 0 else 0.0)
            for device in cell.devices for slot in range(len(device.terminals))}


def two_point(reduced, a, b):
    """Resistance between two kept nodes: 1 A in at a, b the reference."""
    return solve(reduced.nodes, reduced.resistors, {a: 1.0}, b)[a]


def reduce_one(cell, amps=None, share=NO_MERGE, **options):
    nets = reduce.split_nets(cell)
    return reduce.reduce_net(nets["p"], currents_of(cell, amps), cell.weights, share, **options)


# hand-worked networks

def test_ladder_keeps_its_terminal_resistances():
    # p -10- n0 -20- n1 -30- t0 -40- n2 -50- t1
    cell = extraction([("p", "p.n0", 10.0), ("p.n0", "p.n1", 20.0), ("p.n1", "p.t0", 30.0),
                       ("p.t0", "p.n2", 40.0), ("p.n2", "p.t1", 50.0)], ["p.t0", "p.t1"])
    reduced = reduce_one(cell)
    assert sorted(reduced.nodes) == ["p", "p.t0", "p.t1"]
    assert len(reduced.resistors) == 2
    assert two_point(reduced, "p.t0", "p") == pytest.approx(60.0, rel=1e-12)
    assert two_point(reduced, "p.t1", "p.t0") == pytest.approx(90.0, rel=1e-12)
    assert two_point(reduced, "p.t1", "p") == pytest.approx(150.0, rel=1e-12)


def test_bridge_keeps_its_terminal_resistances():
    # balanced bridge p-m0-t, p-m1-t, m0-m1, all 10 Ohm, and u 5 Ohm off m0; by hand
    # p to t is 10 Ohm, p to m0 is 10 || (10 + 10 || 20) = 6.25 Ohm, so p to u and t to u are 11.25 Ohm
    cell = extraction([("p", "p.n0", 10.0), ("p", "p.n1", 10.0), ("p.n0", "p.t0", 10.0),
                       ("p.n1", "p.t0", 10.0), ("p.n0", "p.n1", 10.0), ("p.n0", "p.t1", 5.0)],
                      ["p.t0", "p.t1"])
    reduced = reduce_one(cell)
    assert sorted(reduced.nodes) == ["p", "p.t0", "p.t1"]
    assert two_point(reduced, "p.t0", "p") == pytest.approx(10.0, rel=1e-12)
    assert two_point(reduced, "p.t1", "p") == pytest.approx(11.25, rel=1e-12)
    assert two_point(reduced, "p.t1", "p.t0") == pytest.approx(11.25, rel=1e-12)


def test_elimination_moves_capacitance_by_conductance():
    # n0 sits between p (10 Ohm) and t0 (30 Ohm): 3/4 of its 4 fF go to p, 1/4 to t0
    cell = extraction([("p", "p.n0", 10.0), ("p.n0", "p.t0", 30.0)], ["p.t0"], weights={"p.n0": 4e-15})
    reduced = reduce_one(cell)
    assert reduced.weights["p"] == pytest.approx(3e-15)
    assert reduced.weights["p.t0"] == pytest.approx(1e-15)


# merges

def chain(ohm=1.0):
    # p -1k- t0 -ohm- t1 -ohm- t2: t0, t1 and t2 are terminals, p the port
    return extraction([("p", "p.t0", 1000.0), ("p.t0", "p.t1", ohm), ("p.t1", "p.t2", ohm)],
                      ["p.t0", "p.t1", "p.t2"])


@pytest.mark.parametrize("factor, merged", [(0.999, True), (1.001, False)])
def test_merge_at_its_dc_share(factor, merged):
    # 1 uA out of t1 drops 1 uV over t0-t1; t2 draws nothing
    cell = chain()
    share = 1e-6 / factor
    reduced = reduce_one(cell, {"p.t1": 1e-6}, share)
    assert (reduced.members["p.t0"] == reduced.members["p.t1"]) is merged


def test_cluster_spread_adds_up():
    # 0.6 uV over each of t0-t1 and t1-t2 (1 uA through both): one merge fits a 1 uV share, two do not
    cell = chain()
    reduced = reduce_one(cell, {"p.t2": 1e-6}, 1e-6)
    owners = {reduced.members[piece] for piece in ("p.t0", "p.t1", "p.t2")}
    assert len(owners) == 2


def test_merge_held_by_its_time_constant():
    # 1 uA out of t1 keeps t0 apart; t1-t2 carries no current, so only 1 ps bounds it:
    # 100 Ohm x 20 fF is 2 ps, 100 Ohm x 8 fF is 0.8 ps
    cell = chain(100.0)
    cell.weights = {"p.t1": 10e-15, "p.t2": 10e-15}
    reduced = reduce_one(cell, {"p.t1": 1e-6}, 1e-6)
    assert reduced.members["p.t1"] != reduced.members["p.t2"]
    cell.weights = {"p.t1": 4e-15, "p.t2": 4e-15}
    reduced = reduce_one(cell, {"p.t1": 1e-6}, 1e-6)
    assert reduced.members["p.t1"] == reduced.members["p.t2"]
    assert reduced.members["p.t0"] != reduced.members["p.t1"]


def test_net_never_merged_whole():
    # a gate net with no current at all keeps two nodes and a resistor
    cell = extraction([("p.t0", "p.t1", 0.1)], ["p.t0", "p.t1"], ports=())
    nets = reduce.split_nets(cell)
    reduced = reduce.reduce_net(nets["p"], currents_of(cell), {}, 1.0)
    assert len(reduced.nodes) == 2 and len(reduced.resistors) == 1


def test_net_of_bodies_keeps_resistance():
    # every terminal a body: the bodies stay nodes, and with no current only 1 ps bounds the merges
    cell = Extraction(cell="cell", ports=["a", "b", "p"])
    for index in range(3):
        cell.devices.append(Device(index, f"X{index}", ["a", "b", f"p.t{index}"], "sky130_fd_pr__res_high_po_0p35", []))
    cell.resistors = [("p", "p.t0", 100.0), ("p.t0", "p.t1", 100.0), ("p.t1", "p.t2", 100.0)]
    cell.weights = {"p.t0": 10e-15, "p.t1": 10e-15, "p.t2": 10e-15}
    nets = reduce.split_nets(cell)
    assert nets["p"].bodies == set()
    reduced = reduce.reduce_net(nets["p"], currents_of(cell), cell.weights, 1e-6)
    assert len(reduced.nodes) >= 2 and reduced.resistors


def test_bodies_move_to_the_nearest_kept_node():
    # t0 draws 1 uA; the body t3 hangs 0.1 Ohm off n0, 1.1 Ohm from t0 and 3.1 Ohm from p
    cell = Extraction(cell="cell", ports=["p", "q"])
    cell.devices = [Device(0, "X0", ["p.t0", "q", "p.t1", "p.t2"], "sky130_fd_pr__nfet_01v8", []),
                    Device(1, "X1", ["q", "q", "q", "p.t3"], "sky130_fd_pr__nfet_01v8", [])]
    cell.resistors = [("p", "p.n0", 3.0), ("p.n0", "p.t0", 1.0), ("p.n0", "p.t3", 0.1),
                      ("p.t0", "p.t1", 1000.0), ("p.t1", "p.t2", 1000.0)]
    nets = reduce.split_nets(cell)
    assert nets["p"].bodies == {"p.t2", "p.t3"}
    currents = {(0, 0): 1e-6, (0, 1): 0.0, (0, 2): 0.0, (0, 3): 0.0,
                (1, 0): 0.0, (1, 1): 0.0, (1, 2): 0.0, (1, 3): 0.0}
    reduced = reduce.reduce_net(nets["p"], currents, {}, NO_MERGE)
    assert "p.t3" not in reduced.nodes
    assert reduced.members["p.t3"] == "p.t0"
    # at 1 mA the body would be 1 mV off t0, so it stays a node of its own
    currents[(0, 0)] = 1e-3
    reduced = reduce.reduce_net(nets["p"], currents, {}, NO_MERGE)
    assert reduced.members["p.t3"] == "p.t3"


# failures

def test_net_cut_apart_fails():
    cell = extraction([("p", "p.t0", 1.0), ("p.n0", "p.t1", 1.0)], ["p.t0", "p.t1"])
    with pytest.raises(reduce.ReductionError, match="separate parts.*not joined"):
        reduce_one(cell)


def test_net_without_resistance_fails():
    cell = extraction([], ["p.t0", "p.t1"])
    with pytest.raises(reduce.ReductionError, match="no resistor between them"):
        reduce_one(cell)


def test_missing_current_fails():
    cell = chain()
    currents = currents_of(cell)
    del currents[(1, 0)]
    with pytest.raises(reduce.ReductionError, match="no operating-point current"):
        reduce.reduce_cell(cell, currents)


# Magic's files

def copy_case(tmp_path, *skip):
    for path in (CASES / "magic").iterdir():
        if path.name not in skip:
            shutil.copy(path, tmp_path / path.name)
    return tmp_path


def test_magic_case_reads(tmp_path):
    cell = magic.read(copy_case(tmp_path), "pair")
    assert cell.ports == ["a", "b", "vss"]
    assert [device.terminals for device in cell.devices] == [["a.t0", "b.t0", "vss.t0"], ["a.t1", "b", "vss.t1"]]
    assert cell.substrate == "vss"
    assert cell.ground == {"a": pytest.approx(2e-15), "b": pytest.approx(1e-15)}
    assert cell.coupling == {("a", "b"): pytest.approx(0.5e-15)}
    assert cell.weights["a.n0"] == pytest.approx(1.5e-15)
    assert cell.coordinates["a.t1"] == (40.0, 0.0)


@pytest.mark.parametrize("name", ["pair.ext", "pair.res.ext", "pair.spice"])
def test_magic_file_missing_fails(tmp_path, name):
    with pytest.raises(magic.MagicError, match=f"{name}: missing"):
        magic.read(copy_case(tmp_path, name), "pair")


@pytest.mark.parametrize("name, old, new, message", [
    ("pair.ext", 'cap "a" "b" 500', 'cap "a" "b"', "garbled cap"),
    ("pair.ext", "scale 1000 1 500000", "", "no scale"),
    ("pair.res.ext", 'rnode "a.t1" 0 500 40 0 0', 'rnode "a.t1" 0 500', "garbled rnode"),
    ("pair.spice", ".ends", "", "no .ends"),
    ("pair.spice", "R1 a.n0 a.t1 20", "R1 a.n0 a.t1 2O", "not a number"),
    ("pair.spice", "R1 a.n0 a.t1 20", "Q1 a.n0 a.t1 20", "unknown line"),
])
def test_magic_file_garbled_fails(tmp_path, name, old, new, message):
    folder = copy_case(tmp_path)
    text = (folder / name).read_text()
    assert old in text
    (folder / name).write_text(text.replace(old, new))
    with pytest.raises(magic.MagicError, match=message):
        magic.read(folder, "pair")


def test_magic_case_reduces_and_writes(tmp_path):
    folder = copy_case(tmp_path)
    cell = magic.read(folder, "pair")
    reference = flat.read(CASES / "pair_reference.spice", "pair")
    names = reduce.schematic_names(cell, reference)
    assert names["a"] == "a" and names["b"] == "b"
    currents = {(0, 0): 1e-6, (0, 1): 0.0, (0, 2): 0.0, (1, 0): 0.0, (1, 1): 0.0, (1, 2): 0.0}
    reduced = reduce.reduce_cell(cell, currents, NO_MERGE)
    placed = reduce.place_capacitance(cell, reduced)
    out = tmp_path / "pair.rc.spice"
    reduce.write(out, "pair", reference.ports, cell, reduced, names, placed, "test")
    ours = flat.read(out, "pair")
    totals = check.first_extraction_totals(cell, names)
    caps = check.capacitance(ours, totals)
    assert all(abs(error) < 1e-12 for _, _, error in caps.values())
    # a, 2 fF to the substrate and 0.5 fF to b, by hand
    assert caps["a"][0] == pytest.approx(2.5e-15)
    rows = check.dc_errors(ours, reference, currents)
    assert [row["net"] for row in rows] == ["a", "b", "vss"]


# the checks

def row(net, error, terminals=2, resistors=1, reference_resistors=1):
    return {"net": net, "terminals": terminals, "resistors": resistors,
            "reference_resistors": reference_resistors, "dc_error": error, "at": (0, 0)}


LIMITS = {"nodes": 10, "resistors": 10, "nonzeros": 10}
SIZES = {"nodes": 10, "resistors": 10, "nonzeros": 10}


@pytest.mark.parametrize("error, fails", [(99.9e-6, False), (100.1e-6, True)])
def test_dc_limit(error, fails):
    assert bool(check.judge([row("a", error)], {}, SIZES, LIMITS)) is fails


@pytest.mark.parametrize("error, fails", [(0.0099, False), (-0.0099, False), (0.0101, True), (-0.0101, True)])
def test_capacitance_limit(error, fails):
    assert bool(check.judge([], {"a": (1.0, 1.0, error)}, SIZES, LIMITS)) is fails


@pytest.mark.parametrize("key", ["nodes", "resistors", "nonzeros"])
def test_size_limit(key):
    assert not check.judge([], {}, SIZES, LIMITS)
    over = dict(SIZES, **{key: 11})
    assert check.judge([], {}, over, LIMITS) == [f"size: 11 {key} over the limit of 10"]


def test_net_left_without_resistance_fails():
    failures = check.judge([row("clk", 0.0, terminals=3, resistors=0, reference_resistors=12)], {}, SIZES, LIMITS)
    assert failures == ["clk: 0 resistors against 12 in the reference"]
    failures = check.judge([row("clk", 0.0, terminals=3, resistors=4, reference_resistors=0)], {}, SIZES, LIMITS)
    assert failures == ["clk: 4 resistors against 0 in the reference"]
    assert not check.judge([row("clk", 0.0, terminals=1, resistors=0, reference_resistors=3)], {}, SIZES, LIMITS)


def test_capacitance_of_nothing_fails():
    assert check.capacitance(flat.Flat("c", [], [], [], [("a", "b", 1e-15)]), {"a": 1e-15})["b"][2] == float("inf")


@pytest.mark.parametrize("errors, expected", [({(0, 1): 1.0, (2, 0): 2.0}, (2, 0)),
                                              ({(0, 1): 2.0, (2, 0): 1.0}, (0, 1))])
def test_worst_in_both_orders(errors, expected):
    assert check.worst(errors) == (2.0, expected)


def test_dc_error_by_hand(tmp_path):
    # 1 uA through 100 Ohm in one netlist and 110 Ohm in the other: 10 uV at the far terminal
    def netlist(ohm):
        path = tmp_path / f"n{ohm}.spice"
        path.write_text(".subckt cell p q\nX0 p__1 q sky130_fd_pr__res_high_po_0p35 l=1\n"
                        f"X1 p q sky130_fd_pr__res_high_po_0p35 l=1\nR0 p p__1 {ohm}\n.ends cell\n")
        return flat.read(path, "cell")
    currents = {(0, 0): 1e-6, (0, 1): -1e-6, (1, 0): 0.0, (1, 1): 0.0}
    rows = check.dc_errors(netlist(100), netlist(110), currents)
    (p,) = [item for item in rows if item["net"] == "p"]
    assert p["dc_error"] == pytest.approx(10e-6, rel=1e-9)
    assert p["at"] == (0, 0)


def test_size_by_hand(tmp_path):
    path = tmp_path / "n.spice"
    path.write_text(".subckt cell a b\nX0 a b c sky130_fd_pr__res_high_po_0p35 l=1\nR0 a a__1 5\nC0 a__1 b 1f\n.ends cell\n")
    # nodes a b c a__1; pairs ab ac bc (device), a-a__1, a__1-b
    assert check.size(flat.read(path, "cell")) == {"nodes": 4, "resistors": 1, "nonzeros": 4 + 2 * 5}


def test_size_limits_garbled(tmp_path):
    path = tmp_path / "limits.yaml"
    path.write_text("sky130A:\n  timed: a run\n  flash5: {nodes: 1, resistors: 2, nonzeros: 3}\n")
    assert check.read_limits(path, "sky130A", "flash5") == ({"nodes": 1, "resistors": 2, "nonzeros": 3}, "a run")
    path.write_text("sky130A:\n  timed: a run\n  flash5: {nodes: 1, resistors: many, nonzeros: 3}\n")
    with pytest.raises(check.CheckError, match="no size limits"):
        check.read_limits(path, "sky130A", "flash5")
    path.write_text("sky130A:\n  flash5: {nodes: 1, resistors: 2, nonzeros: 3}\n")
    with pytest.raises(check.CheckError, match="no size limits"):
        check.read_limits(path, "sky130A", "flash5")
    with pytest.raises(check.CheckError, match="missing"):
        check.read_limits(tmp_path / "none.yaml", "sky130A", "flash5")


def test_flat_netlist_cut_short_fails(tmp_path):
    path = tmp_path / "n.spice"
    path.write_text(".subckt cell a b\nR0 a a__1 5\n")
    with pytest.raises(magic.MagicError, match="cut short"):
        flat.read(path, "cell")


def test_currents_file_garbled(tmp_path):
    path = tmp_path / "currents.txt"
    path.write_text("# device slot ampere\n0 0 1e-6\n0 one 2e-6\n")
    with pytest.raises(reduce.ReductionError, match="garbled"):
        reduce.read_currents(path)
    with pytest.raises(reduce.ReductionError, match="missing"):
        reduce.read_currents(tmp_path / "none.txt")


# second simulations

def test_solver_against_ngspice(tmp_path):
    # the bridge with 1 mA out of t and 0.4 mA into u, p at 0 V
    resistors = [("p", "m0", 10.0), ("p", "m1", 12.0), ("m0", "t", 15.0), ("m1", "t", 8.0),
                 ("m0", "m1", 20.0), ("m0", "u", 5.0)]
    ours = solve(["p", "m0", "m1", "t", "u"], resistors, {"t": -1e-3, "u": 0.4e-3}, "p")
    deck = ["* bridge", "Vp p 0 0", "It t 0 1m", "Iu 0 u 0.4m"]
    deck += [f"R{k} {a} {b} {ohm}" for k, (a, b, ohm) in enumerate(resistors)]
    deck += [".control", "set numdgt=12", "op", "print v(m0) v(m1) v(t) v(u)", ".endc", ".end"]
    (tmp_path / "bridge.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "bridge.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout + result.stderr
    printed = {}
    for line in result.stdout.splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 2 and words[0].startswith("v("):
            printed[words[0][2:-1]] = float(words[1])
    assert set(printed) == {"m0", "m1", "t", "u"}
    for node, volts in printed.items():
        assert ours[node] == pytest.approx(volts, rel=1e-6, abs=1e-12)


def test_terminal_current_sign_against_ngspice(tmp_path):
    # the deck's ammeter runs from the net into the device: 1 V over 1 kOhm draws +1 mA
    deck = ["* ammeter", "Vn n 0 1", "V0_0 n t0_0 0", "R1 t0_0 0 1k",
            ".control", "set filetype=ascii", "op", "write op.raw", ".endc", ".end"]
    (tmp_path / "sign.sp").write_text("\n".join(deck) + "\n")
    subprocess.run(["ngspice", "-b", "sign.sp"], cwd=tmp_path, capture_output=True, timeout=60,
                   stdin=subprocess.DEVNULL, check=True)
    values = operating.read_raw(tmp_path / "op.raw")
    assert values["i(v0_0)"] == pytest.approx(1e-3, rel=1e-9)


def test_raw_file_garbled(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text("Title: x\nNo. Variables: 2\nVariables:\n\t0\tv(n)\tvoltage\nValues:\n 0\t1.0\n")
    with pytest.raises(operating.OperatingError, match="garbled"):
        operating.read_raw(path)


def test_operating_point_of_unknown_cell():
    cell = Extraction(cell="nocell", ports=["a"])
    with pytest.raises(operating.OperatingError, match="no operating point"):
        operating.deck(cell, "sky130A")
    with pytest.raises(operating.OperatingError, match="no models for kit nokit"):
        operating.deck(Extraction(cell="flash5", ports=[]), "nokit")


# the flat copy for Magic

def small_gds(path, top_label=True):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    metal, pin, label = layout.layer(68, 20), layout.layer(68, 16), layout.layer(68, 5)
    child = layout.create_cell("child")
    child.shapes(metal).insert(db.Box(0, 0, 1000, 200))
    child.shapes(label).insert(db.Text("inner", db.Trans(500, 100)))
    top = layout.create_cell("top")
    top.insert(db.CellInstArray(child.cell_index(), db.Trans(0, 0)))
    top.shapes(pin).insert(db.Box(0, 0, 1000, 200))
    if top_label:
        top.shapes(label).insert(db.Text("a", db.Trans(200, 100)))
    layout.write(str(path))


def test_flat_copy_keeps_top_labels_and_drops_pins(tmp_path):
    import klayout.db as db
    from eucrest.kit import load
    from eucrest.rcx.flatten import flatten
    small_gds(tmp_path / "in.gds")
    assert flatten(load("sky130A"), tmp_path / "in.gds", "top", tmp_path / "out.gds") == 1
    layout = db.Layout()
    layout.read(str(tmp_path / "out.gds"))
    top = layout.top_cell()
    assert top.name == "top" and layout.cells() == 1
    texts = [shape.text.string for layer in layout.layer_indexes() for shape in top.shapes(layer).each(db.Shapes.STexts)]
    assert texts == ["a"]
    assert top.shapes(layout.layer(68, 16)).size() == 0
    assert top.shapes(layout.layer(68, 20)).size() == 1


def test_flat_copy_of_bad_input_fails(tmp_path):
    from eucrest.rcx.flatten import main
    small_gds(tmp_path / "bare.gds", top_label=False)
    assert main(["--kit", "sky130A", str(tmp_path / "bare.gds"), "top", str(tmp_path / "out.gds")]) == 1
    assert main(["--kit", "sky130A", str(tmp_path / "bare.gds"), "nocell", str(tmp_path / "out.gds")]) == 1
    assert main(["--kit", "nokit", str(tmp_path / "bare.gds"), "top", str(tmp_path / "out.gds")]) == 1
    assert main(["--kit", "sky130A", str(tmp_path / "none.gds"), "top", str(tmp_path / "out.gds")]) == 1
    assert not (tmp_path / "out.gds").exists()
