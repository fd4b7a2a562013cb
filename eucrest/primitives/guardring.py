"""Guard rings: one closed tap ring with contacts and first metal all round."""
from eucrest.netlist import Subckt
from eucrest.primitives.mos import check_size, island, model
from eucrest.stack import DeviceRow, Stack, TapBar


def guardring(kit, kind="p", w=1.0, l=0.15, fingers=2, name="guardring"):
    """A p+ ring in substrate (port vss) around an n transistor, or an n+ ring in n-well (port vdd)
    around a p transistor."""
    if kind not in ("p", "n"):
        raise ValueError(f"guardring kind must be p or n, not {kind!r}")
    check_size(kit, w, l, fingers, name)
    fingers = int(fingers)
    rail = "vss" if kind == "p" else "vdd"
    device = "n" if kind == "p" else "p"
    ports = ["d", "g", rail]
    stack = Stack(kit, name, ports)
    stack.add(TapBar(kind, rail))
    stack.add(DeviceRow(device, [island("d", "g", rail, w, l, fingers)]))
    stack.add(TapBar(kind, rail))
    stack.ring(0, 2)
    if kind == "n":
        stack.well(0, 2)
    cell = stack.draw()
    cell.schematic = Subckt(name, ports, kit.netlist)
    cell.schematic.mos("M1", model(kit, device), "d", "g", rail, rail, w=w, l=l, fingers=fingers)
    return cell
