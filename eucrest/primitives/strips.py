"""Substrate tap strips and n-well strips with n+ taps.

The library cells hold one transistor that the strip ties, because the analog LVS compares
devices and a bare strip has none."""
from eucrest.layout import Cell
from eucrest.netlist import Subckt
from eucrest.primitives.mos import check_size, island, model
from eucrest.stack import DeviceRow, Rules, Stack, TapBar, draw_tap


def _bare(kit, length, kind, name):
    rules = Rules(kit)
    net = "vss" if kind == "p" else "vdd"
    cell = Cell(kit, name)
    box = draw_tap(cell, rules, 0, 0, round(length * 1000), rules.tap, kind)
    half = rules.mcon // 2 + rules.m1_side
    middle = (box[1] + box[3]) // 2
    cell.pin("met1", net, box[0], middle - half, box[2], middle + half)
    cell.schematic = Subckt(name, [net], kit.netlist)
    return cell


def tied_device(kit, length, kind, w, l, fingers, name, ring=False):
    """A transistor between two tap bars, which a ring joins when asked."""
    check_size(kit, w, l, fingers, name)
    fingers = int(fingers)
    rail = "vss" if kind == "p" else "vdd"
    device = "n" if kind == "p" else "p"
    ports = ["d", "g", rail]
    stack = Stack(kit, name, ports)
    stack.min_width = round(length * 1000)
    stack.add(TapBar(kind, rail))
    stack.add(DeviceRow(device, [island("d", "g", rail, w, l, fingers)]))
    stack.add(TapBar(kind, rail))
    if ring:
        stack.ring(0, 2)
    if kind == "n":
        stack.well(0, 2)
    cell = stack.draw()
    cell.schematic = Subckt(name, ports, kit.netlist)
    cell.schematic.mos("M1", model(kit, device), "d", "g", rail, rail, w=w, l=l, fingers=fingers)
    return cell


def _strip(kit, kind, length, tied, w, l, fingers, name):
    if length <= 0:
        raise ValueError(f"{name}: length must be positive, not {length}")
    if tied:
        return tied_device(kit, length, kind, w, l, fingers, name)
    return _bare(kit, length, kind, name)


def tapstrip(kit, length=5.0, tied=True, w=1.0, l=0.15, fingers=2, name="tapstrip"):
    """p+ substrate tap strips (port vss), with an n transistor between them when tied."""
    return _strip(kit, "p", length, tied, w, l, fingers, name)


def wellstrip(kit, length=5.0, tied=True, w=1.0, l=0.15, fingers=2, name="wellstrip"):
    """n-well strips with n+ taps (port vdd), with a p transistor in the well when tied."""
    return _strip(kit, "n", length, tied, w, l, fingers, name)
