"""Preamplifier: n input pair in a p+ guard ring, resistor loads, tail device on the bias line."""
from eucrest.netlist import Subckt
from eucrest.primitives.diffpair import add_pair, pair_rows
from eucrest.primitives.mos import check_size, island, model
from eucrest.primitives.resistor import check_length, series
from eucrest.stack import DeviceRow, ResistorRow, Stack, Strip, TapBar

PORTS = ["inp", "inn", "outp", "outn", "bias", "vdd", "vss"]


def preamp(kit, pair_w=2.0, pair_l=0.5, pair_fingers=2, dummies=1, load_l=12.0, load_strips=1,
           tail_w=2.0, tail_l=1.0, tail_fingers=2, name="preamp"):
    check_size(kit, pair_w, pair_l, 1, name)
    check_size(kit, tail_w, tail_l, tail_fingers, name)
    check_length(kit, load_l)
    if load_strips < 1 or int(load_strips) != load_strips:
        raise ValueError(f"{name}: load_strips must be a whole number of at least 1, not {load_strips}")
    load_strips = int(load_strips)
    tail_fingers = int(tail_fingers)
    # inp drives the drain outn, so outp - outn follows inp - inn
    nets = {"da": "outn", "db": "outp", "ga": "inp", "gb": "inn", "s": "tail"}

    # loads interleaved, a dummy strip at each end
    plus = series("vdd", "outp", load_strips, load_l, "loadp")
    minus = series("vdd", "outn", load_strips, load_l, "loadn")
    strips = [Strip("vss", "vss", load_l)]
    for a, b in zip(plus, minus):
        strips += [a, b]
    strips.append(Strip("vss", "vss", load_l))

    stack = Stack(kit, name, PORTS)
    stack.add(TapBar("p", "vss"))
    stack.add(DeviceRow("n", [island("tail", "bias", "vss", tail_w, tail_l, tail_fingers, "tail")]))
    ring_bottom = stack.add(TapBar("p", "vss"))
    for row in pair_rows(pair_w, pair_l, pair_fingers, dummies, nets):
        stack.add(row)
    ring_top = stack.add(TapBar("p", "vss"))
    stack.ring(ring_bottom, ring_top)
    stack.add(ResistorRow(strips, kit))
    stack.add(TapBar("p", "vss"))
    cell = stack.draw()

    schematic = Subckt(name, PORTS)
    add_pair(schematic, kit, pair_w, pair_l, pair_fingers, dummies, nets)
    schematic.mos("M3", model(kit, "n"), "tail", "bias", "vss", "vss", w=tail_w, l=tail_l, fingers=tail_fingers)
    width = kit.rule("poly.res.width")
    device = kit.devices["resistor"]
    for index, strip in enumerate(strips):
        schematic.resistor(f"R{index + 1}", device, strip.top, strip.bottom, "vss", w=width, l=strip.l)
    cell.schematic = schematic
    return cell
