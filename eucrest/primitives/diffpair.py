"""Differential pair in an even number of rows, ABBA over BAAB, with dummy fingers at each row end."""
from eucrest.netlist import Subckt
from eucrest.primitives.mos import check_size, model
from eucrest.stack import DeviceRow, Island, Stack, TapBar


def sequence(per_row, first="a"):
    """Gate order of one row: a b b a a b ... so that neighbouring fingers share a drain."""
    second = "b" if first == "a" else "a"
    return [first if ((index + 1) // 2) % 2 == 0 else second for index in range(2 * per_row)]


def pair_rows(w, l, fingers, dummies, nets, rail="vss", rows=2, tail=None):
    """An even number of DeviceRow items, alternately starting with a and with b, so both
    devices share a centroid. nets maps da, db, ga, gb and s to net names. tail, a gate net,
    puts two tail fingers, s to the rail and back, in the middle of each row, on the pair's
    middle source strip, which needs an odd number of fingers a side in each row."""
    if rows < 2 or int(rows) != rows or rows % 2:
        raise ValueError(f"diffpair: rows must be even and at least 2, not {rows}")
    if fingers < rows or int(fingers) != fingers or fingers % rows:
        raise ValueError(f"diffpair: fingers per side must be a multiple of the {int(rows)} rows, not {fingers}")
    if dummies < 0 or int(dummies) != dummies:
        raise ValueError(f"diffpair: dummies must be a whole number, not {dummies}")
    per_row = int(fingers) // int(rows)
    if tail and per_row % 2 == 0:
        raise ValueError(f"diffpair: a tail in the pair rows needs an odd number of fingers a side "
                         f"in each row, not {per_row}")
    drawn = []
    for first in ["a", "b"] * (int(rows) // 2):
        gates = sequence(per_row, first)
        strips = []
        for index in range(len(gates) + 1):
            if index % 2:
                strips.append(nets["s"])
            else:
                device = gates[min(index, len(gates) - 1)]
                strips.append(nets["d" + device])
        gate_nets = [nets["g" + device] for device in gates]
        if tail:
            middle = len(gates) // 2
            strips = strips[:middle + 1] + [rail, nets["s"]] + strips[middle + 1:]
            gate_nets = gate_nets[:middle] + [tail, tail] + gate_nets[middle:]
        islands = [Island(strips, gate_nets, w, l, "pair")]
        if dummies:
            dummy = Island([rail] * (int(dummies) + 1), [rail] * int(dummies), w, l, "dummy")
            islands = [dummy] + islands + [Island(dummy.strips, dummy.gates, w, l, "dummy")]
        drawn.append(DeviceRow("n", islands))
    return drawn


def add_pair(schematic, kit, w, l, fingers, dummies, nets, prefix="M", rail="vss", rows=2):
    device = model(kit, "n")
    fingers = int(fingers)
    schematic.mos(f"{prefix}1", device, nets["da"], nets["ga"], nets["s"], rail, w=w, l=l, fingers=fingers)
    schematic.mos(f"{prefix}2", device, nets["db"], nets["gb"], nets["s"], rail, w=w, l=l, fingers=fingers)
    for index in range(2 * rows if dummies else 0):
        schematic.mos(f"{prefix}D{index + 1}", device, rail, rail, rail, rail, w=w, l=l, fingers=int(dummies))


def diffpair(kit, w=2.0, l=0.5, fingers=2, dummies=1, rows=2, name="diffpair"):
    """Ports d1 d2 g1 g2 s vss: device 1 is g1 to d1, device 2 is g2 to d2, s the common source."""
    check_size(kit, w, l, 1, name)
    nets = {"da": "d1", "db": "d2", "ga": "g1", "gb": "g2", "s": "s"}
    ports = ["d1", "d2", "g1", "g2", "s", "vss"]
    stack = Stack(kit, name, ports)
    stack.add(TapBar("p", "vss"))
    for row in pair_rows(w, l, fingers, dummies, nets, rows=rows):
        stack.add(row)
    top = stack.add(TapBar("p", "vss"))
    stack.ring(0, top)
    cell = stack.draw()
    cell.schematic = Subckt(name, ports, kit.netlist)
    add_pair(cell.schematic, kit, w, l, fingers, dummies, nets, rows=int(rows))
    return cell
