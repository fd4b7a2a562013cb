"""Unit strip of the kit's high-resistance poly, and series loads made of such strips."""
from eucrest.netlist import Subckt
from eucrest.stack import ResistorRow, Stack, Strip, TapBar


def series(start, end, strips, l, prefix):
    """Strips joined head to head from net start to net end, alternating in direction."""
    nodes = [start] + [f"{prefix}{index}" for index in range(1, strips)] + [end]
    row = []
    for index in range(strips):
        a, b = nodes[index], nodes[index + 1]
        row.append(Strip(a, b, l) if index % 2 == 0 else Strip(b, a, l))
    return row


def check_length(kit, l):
    if l <= 0:
        raise ValueError(f"resistor: l must be positive, not {l}")


def resistor(kit, l=5.0, name="resistor"):
    """One strip between ports a (upper head) and b (lower head); body on the substrate (vss)."""
    check_length(kit, l)
    ports = ["a", "b", "vss"]
    stack = Stack(kit, name, ports)
    stack.add(TapBar("p", "vss"))
    stack.add(ResistorRow([Strip("a", "b", l)], kit))
    stack.add(TapBar("p", "vss"))
    cell = stack.draw()
    cell.schematic = Subckt(name, ports, kit.netlist)
    width = kit.rule("resistor_width")
    cell.schematic.resistor("R1", kit.devices["resistor"], "a", "b", "vss", w=width, l=l)
    return cell
