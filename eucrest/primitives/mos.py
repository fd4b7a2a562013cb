"""Fingered transistor: one diffusion island between two tap bars."""
from eucrest.netlist import Subckt
from eucrest.stack import DeviceRow, Island, Stack, TapBar


def check_size(kit, w, l, fingers, what="mos"):
    if fingers < 1 or int(fingers) != fingers:
        raise ValueError(f"{what}: fingers must be a whole number of at least 1, not {fingers}")
    for value, quantity, what_size in ((w, "gate_width_min", "w"), (l, "gate_length_min", "l")):
        if value < kit.rule(quantity):
            raise ValueError(f"{what}: {what_size} {value} um is below {kit.rule_name(quantity)} "
                             f"({kit.rule(quantity)} um)")


def island(drain, gate, source, w, l, fingers, name=""):
    """Strips alternate drain and source, starting with the drain."""
    strips = [drain if index % 2 == 0 else source for index in range(fingers + 1)]
    return Island(strips, [gate] * fingers, w, l, name)


def model(kit, kind):
    return kit.devices["nmos" if kind == "n" else "pmos"]


def mos(kit, kind="n", w=1.0, l=0.15, fingers=2, name=None):
    """A transistor with its body on the tap bars above and below (port b)."""
    if kind not in ("n", "p"):
        raise ValueError(f"mos kind must be n or p, not {kind!r}")
    check_size(kit, w, l, fingers)
    fingers = int(fingers)
    name = name or "mos"
    ports = ["d", "g", "s", "b"]
    stack = Stack(kit, name, ports)
    stack.add(TapBar("p" if kind == "n" else "n", "b"))
    stack.add(DeviceRow(kind, [island("d", "g", "s", w, l, fingers)]))
    stack.add(TapBar("p" if kind == "n" else "n", "b"))
    if kind == "p":
        stack.well(0, 2)
    cell = stack.draw()
    cell.schematic = Subckt(name, ports, kit.netlist)
    cell.schematic.mos("M1", model(kit, kind), "d", "g", "s", "b", w=w, l=l, fingers=fingers)
    return cell
