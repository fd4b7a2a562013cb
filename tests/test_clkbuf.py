"""Clock buffer: drawing on both kits, parameter errors, and the bench's edges against a hand calculation."""
import os
import re
from pathlib import Path

import pytest

from eucrest import kit as kits
from eucrest import library
from eucrest.cells import clkbuf
from spice_run import run_deck

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
DEVICE = re.compile(r"^XM([NP])(\d+) (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+) (?:nf|ng)=(\d+)$")


def sizes(kitname):
    return library.load_spec(ROOT / "specs/flash5.yaml", kitname)["kits"][kitname]["sizes"]


def devices(cell):
    found = []
    for line in cell.schematic.text().splitlines():
        match = DEVICE.match(line)
        if match:
            found.append(match.groups())
    return found


@pytest.mark.parametrize("kitname", ["sky130A", "ihp-sg13g2"])
def test_builds_from_the_specification(tmp_path, kitname):
    written = library.build(kitname, ROOT / "specs/flash5.yaml", tmp_path, cells=["clkbuf"])
    assert sorted(path.name for path in written) == ["clkbuf.cdl", "clkbuf.gds", "clkbuf.spice"]
    assert all(path.stat().st_size > 0 for path in written)


@pytest.mark.parametrize("kitname", ["sky130A", "ihp-sg13g2"])
def test_chain_runs_from_clk_to_clkout(kitname):
    params = sizes(kitname)["clkbuf"]
    cell = clkbuf.clkbuf(kits.load(kitname), **params)
    assert cell.schematic.ports == ["clk", "clkout", "vdd", "vss"]
    found = devices(cell)
    stages = len(params["fingers"])
    assert len(found) == 2 * stages

    # follow the chain: each stage's gate is the previous output, and every stage inverts
    net = "clk"
    for stage in range(1, stages + 1):
        pair = [d for d in found if int(d[1]) == stage]
        assert {d[0] for d in pair} == {"N", "P"}
        assert {d[3] for d in pair} == {net}
        outputs = {d[2] for d in pair}
        assert len(outputs) == 1
        net = outputs.pop()
        for kind, _, _, _, source, body, _, _, _, fingers in pair:
            assert source == body == ("vss" if kind == "N" else "vdd")
            assert int(fingers) == params["fingers"][stage - 1]
    assert net == "clkout"
    assert stages % 2 == 0


def test_stages_share_the_rows_in_order():
    assert clkbuf.share([1, 3, 6, 16], 2) == [[(0, 1), (1, 3), (2, 6), (3, 3)], [(3, 13)]]
    assert clkbuf.share([1, 3, 6, 16], 1) == [[(0, 1), (1, 3), (2, 6), (3, 16)]]
    assert clkbuf.share([2, 2], 4) == [[(0, 1)], [(0, 1)], [(1, 1)], [(1, 1)]]
    rows = clkbuf.share([1, 3, 8, 20], 3)
    assert [sum(part for _, part in row) for row in rows] == [11, 11, 10]


@pytest.mark.parametrize("rows", [1, 3])
def test_other_row_counts_draw(rows):
    cell = clkbuf.clkbuf(kits.load("sky130A"), fingers=[1, 3, 6, 16], n_w=2.0, p_w=6.0, rows=rows)
    assert len(devices(cell)) == 8


@pytest.mark.parametrize("params, word", [
    ({"fingers": [1, 3, 6]}, "even number"),
    ({"fingers": [1]}, "even number"),
    ({"fingers": []}, "list of finger counts"),
    ({"fingers": "1 3"}, "list of finger counts"),
    ({"fingers": [1, 0]}, "at least 1"),
    ({"fingers": [1, 2.5]}, "whole number"),
    ({"fingers": [1, True]}, "whole number"),
    ({"fingers": [1, "4"]}, "whole number"),
    ({"rows": 0}, "rows"),
    ({"rows": 1.5}, "rows"),
    ({"rows": 6}, "leaves a row empty"),
    ({"n_w": 0.41}, "difftap.2"),
    ({"p_w": 0.41}, "difftap.2"),
    ({"l": 0.14}, "poly.1a"),
])
def test_bad_parameters_fail(params, word):
    with pytest.raises(ValueError, match=word):
        clkbuf.clkbuf(kits.load("sky130A"), **params)


def test_minimum_sizes_draw():
    kit = kits.load("sky130A")
    width, length = kit.rule("gate_width_min"), kit.rule("gate_length_min")
    cell = clkbuf.clkbuf(kit, fingers=[1, 2], n_w=width, p_w=width, l=length)
    assert len(devices(cell)) == 4


def test_rows_at_the_finger_count_draw():
    cell = clkbuf.clkbuf(kits.load("sky130A"), fingers=[1, 4], rows=5)
    assert len(devices(cell)) == 4


def test_unknown_size_in_the_specification_fails_and_writes_nothing(tmp_path):
    spec = (ROOT / "specs/flash5.yaml").read_text()
    bad = tmp_path / "spec.yaml"
    assert "clkbuf: {fingers:" in spec
    bad.write_text(spec.replace("clkbuf: {fingers:", "clkbuf: {finger:", 1))
    with pytest.raises(library.SpecError, match="clkbuf"):
        library.build("sky130A", bad, tmp_path / "out")
    assert not (tmp_path / "out").exists()


# hand calculation: the last stage charging the load from its DC current

def edge_time(capacitance, volts, currents, vdd):
    """10 % to 90 % time of a capacitance that a device charges or discharges, from the
    device's current at each output voltage: t = C x the integral of dV / I over the swing."""
    if len(volts) != len(currents) or len(volts) < 2:
        raise ValueError("need matching voltage and current points")
    points = [(v, abs(i)) for v, i in zip(volts, currents) if 0.1 * vdd - 1e-9 <= v <= 0.9 * vdd + 1e-9]
    if len(points) < 2 or points[0][0] > 0.1 * vdd + 1e-6 or points[-1][0] < 0.9 * vdd - 1e-6:
        raise ValueError("the sweep does not span 10 % to 90 % of the supply")
    if any(current <= 0 for _, current in points):
        raise ValueError("the device carries no current somewhere in the swing")
    total = 0.0
    for (v0, i0), (v1, i1) in zip(points, points[1:]):
        total += (v1 - v0) * (1 / i0 + 1 / i1) / 2
    return capacitance * total


def test_edge_time_of_a_resistor_is_2_2_rc():
    # a 100 Ohm resistor from 0 V: I = V / R, so t = R C ln 9
    volts = [index * 0.001 for index in range(1801)]
    currents = [max(v, 1e-12) / 100 for v in volts]
    assert edge_time(1e-12, volts, currents, 1.8) == pytest.approx(100 * 1e-12 * 2.1972, rel=1e-3)


def test_edge_time_of_a_constant_current():
    volts = [index * 0.01 for index in range(181)]
    assert edge_time(1e-12, volts, [1e-3] * 181, 1.8) == pytest.approx(0.8 * 1e-12 * 1.8 / 1e-3, rel=1e-6)


@pytest.mark.parametrize("volts, currents, word", [
    ([0.5, 1.0], [1e-3, 1e-3], "span"),
    ([index * 0.09 for index in range(21)], [0.0 if index == 10 else 1e-3 for index in range(21)], "no current"),
    ([0.0, 1.8], [1e-3], "matching"),
    ([], [], "matching"),
])
def test_edge_time_refuses_a_short_or_dead_sweep(volts, currents, word):
    with pytest.raises(ValueError, match=word):
        edge_time(1e-12, volts, currents, 1.8)


@pytest.mark.parametrize("top, spans", [(1.61, False), (1.62, True)])
def test_edge_time_needs_the_sweep_to_reach_90_percent(top, spans):
    volts = [0.0, 0.18, 0.9, top]
    if spans:
        assert edge_time(1e-12, volts, [1e-3] * 4, 1.8) > 0
    else:
        with pytest.raises(ValueError, match="span"):
            edge_time(1e-12, volts, [1e-3] * 4, 1.8)


def run_ngspice(folder, text):
    # the kit's own ngspice start-up: nf devices in the same compatibility mode as sign-off
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    return run_deck(folder, text)


def last_stage(folder, netlist, clk, vdd):
    """The buffer's own capacitance on clkout at half supply, and the DC current into
    clkout swept from 0 to vdd, with clk held so that one device of the last stage is on."""
    text = (f"* last stage of the clock buffer\n.lib {MODELS} tt\n.include {netlist}\n"
            f"Vdd vdd 0 {vdd}\nVclk clk 0 {clk}\nVout clkout 0 {vdd / 2} ac 1\n"
            f"Xbuf clk clkout vdd 0 clkbuf\n"
            f".control\nac lin 1 1meg 1meg\nlet own_ff = abs(imag(i(vout))) / (2 * pi * 1e6) * 1e15\n"
            f"print own_ff\ndc Vout 0 {vdd} 0.01\nlet current = i(vout)\nwrdata sweep.txt current\n"
            f".endc\n.end\n")
    figures = run_ngspice(folder, text)
    assert "own_ff" in figures
    rows = [line.split() for line in (folder / "sweep.txt").read_text().splitlines() if line.strip()]
    return figures["own_ff"] * 1e-15, [float(row[0]) for row in rows], [float(row[1]) for row in rows]


# The spec's buffer has nearly equal edges. A weak pull-up makes the rise about three times
# the fall, so a bench that swapped its edges would fail the second case.
@pytest.mark.parametrize("change", [{}, {"p_w": 2.0}], ids=["specified", "weak_pullup"])
def test_edges_match_hand_calculation(tmp_path, change):
    assert MODELS.is_file(), f"no models at {MODELS}"
    kit = kits.load("sky130A")
    vdd = 1.8
    params = dict(sizes("sky130A")["clkbuf"], **change)
    buffer = tmp_path / "clkbuf.spice"
    comparator = tmp_path / "comparator.spice"
    clkbuf.clkbuf(kit, **params).schematic.write(buffer)
    spec = sizes("sky130A")
    library.CELLS["comparator"](kit, preamp=spec["preamp"], latch=spec["latch"]).schematic.write(comparator)

    title, body = (ROOT / "benches/clkbuf.sp").read_text().split("\n", 1)
    figures = run_ngspice(tmp_path, f"{title}\n.lib {MODELS} tt\n.include {buffer}\n.include {comparator}\n{body}")
    for name in ("rise_ns", "fall_ns", "load_ff", "skew_ps"):
        assert name in figures, f"the bench printed no {name}"
    load = figures["load_ff"] * 1e-15

    # clk high leaves the last pfet on; clk low, the last nfet
    hand = {}
    for edge, clk in (("rise", vdd), ("fall", 0)):
        own, volts, currents = last_stage(tmp_path, buffer, clk, vdd)
        hand[edge] = edge_time(load + own, volts, currents, vdd) * 1e9

    # The hand figure takes a step at the last stage's input and no crowbar current, and
    # both only slow an edge.
    for edge in ("rise", "fall"):
        ratio = figures[f"{edge}_ns"] / hand[edge]
        print(f"clkbuf {change or 'specified'} {edge}: bench {figures[f'{edge}_ns'] * 1e3:.1f} ps, "
              f"hand {hand[edge] * 1e3:.1f} ps, ratio {ratio:.2f} (limit 0.9 to 1.6), "
              f"load {figures['load_ff']:.0f} fF")
        assert 0.9 <= ratio <= 1.6, (edge, figures[f"{edge}_ns"], hand[edge])

    # Skew: the strap from comparator 16, where the feed joins it, out to comparator 31 is a
    # ladder of 15 equal sections, each loaded with one comparator and its piece of strap. The
    # edge is slow beside the strap's time constant, so the delay between the two is the
    # Elmore difference R C x 15 x 16 / 2.
    wire = deck_params(body)
    section = wire["sheet"] * wire["pitch"] / wire["width"]
    feed = (wire["area"] * wire["width"] + 2 * wire["fringe"]) * wire["feed"]
    node = (load - feed) / 31
    elmore = section * node * (15 * 16 / 2) * 1e12
    ratio = figures["skew_ps"] / elmore
    print(f"clkbuf {change or 'specified'} skew: bench {figures['skew_ps']:.2f} ps, Elmore {elmore:.2f} ps, "
          f"ratio {ratio:.2f} (limit 0.8 to 1.25)")
    assert 0.8 <= ratio <= 1.25, (figures["skew_ps"], elmore)


def deck_params(text):
    """Numeric .param values of a deck."""
    found = {}
    for line in text.splitlines():
        if line.startswith(".param"):
            for key, value in re.findall(r"(\w+)=([-+\d.eE]+)(?=\s|$)", line):
                found[key] = float(value)
    return found


def test_deck_params_reads_numbers_only():
    text = ".param sheet=0.029 width=1.6\n.param rseg={sheet * pitch / width}\n* .param x=1\n.param area=68.33e-18\n"
    assert deck_params(text) == {"sheet": 0.029, "width": 1.6, "area": 68.33e-18}
