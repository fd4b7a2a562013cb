"""StrongARM latch with a NAND set-reset latch, so the output holds through reset."""
from eucrest.netlist import Subckt
from eucrest.primitives.mos import check_size, island, model
from eucrest.stack import DeviceRow, Island, Stack, TapBar

PORTS = ["inp", "inn", "clk", "out", "outb", "vdd", "vss"]


def add_latch(stack, schematic, kit, nets=None, input_w=2.0, input_l=0.3, input_fingers=2, tail_w=2.0,
              tail_l=0.15, tail_fingers=2, cross_n_w=1.0, cross_p_w=1.0, reset_w=0.5, logic_n_w=0.65,
              logic_p_w=1.0, l=0.15, prefix=""):
    """The n and p rows onto a stack and their devices onto a schematic. nets maps the ports
    to the nets of the cell that holds it; inner nets get the prefix."""
    name = stack.cell.name
    for w, length, fingers in ((input_w, input_l, input_fingers), (tail_w, tail_l, tail_fingers),
                               (cross_n_w, l, 1), (cross_p_w, l, 1), (reset_w, l, 1),
                               (logic_n_w, l, 1), (logic_p_w, l, 1)):
        check_size(kit, w, length, fingers, name)
    input_fingers, tail_fingers = int(input_fingers), int(tail_fingers)

    # devices: name, kind, drain, gate, source, w per finger, l, fingers
    devices = [
        ("MT", "n", "x", "clk", "vss", tail_w, tail_l, tail_fingers),
        ("M1", "n", "p", "inp", "x", input_w, input_l, input_fingers),
        ("M2", "n", "q", "inn", "x", input_w, input_l, input_fingers),
        ("M3", "n", "lo", "hi", "p", cross_n_w, l, 1),
        ("M4", "n", "hi", "lo", "q", cross_n_w, l, 1),
        ("M5", "p", "lo", "hi", "vdd", cross_p_w, l, 1),
        ("M6", "p", "hi", "lo", "vdd", cross_p_w, l, 1),
        ("MR1", "p", "lo", "clk", "vdd", reset_w, l, 1),
        ("MR2", "p", "hi", "clk", "vdd", reset_w, l, 1),
        ("MR3", "p", "p", "clk", "vdd", reset_w, l, 1),
        ("MR4", "p", "q", "clk", "vdd", reset_w, l, 1),
        # out = nand(lo, outb), outb = nand(hi, out); lo and hi drive the devices at the rail,
        # because on the output side they left a few mV of hysteresis at the latch input
        ("MN1", "n", "out", "outb", "s1", logic_n_w, l, 1),
        ("MN2", "n", "s1", "lo", "vss", logic_n_w, l, 1),
        ("MN3", "n", "outb", "out", "s2", logic_n_w, l, 1),
        ("MN4", "n", "s2", "hi", "vss", logic_n_w, l, 1),
        ("MP1", "p", "out", "lo", "vdd", logic_p_w, l, 1),
        ("MP2", "p", "out", "outb", "vdd", logic_p_w, l, 1),
        ("MP3", "p", "outb", "hi", "vdd", logic_p_w, l, 1),
        ("MP4", "p", "outb", "out", "vdd", logic_p_w, l, 1),
    ]
    net = {port: port for port in PORTS}
    net.update(nets or {})
    for inner in ("x", "p", "q", "lo", "hi", "s1", "s2"):
        net[inner] = prefix + inner
    devices = [(prefix + device, kind, net[drain], net[gate], net[source], w, length, fingers)
               for device, kind, drain, gate, source, w, length, fingers in devices]
    size = {name[len(prefix):]: (w, length, fingers) for name, _, _, _, _, w, length, fingers in devices}
    n = net

    def one(name, drain, gate, source):
        w, length, fingers = size[name]
        return island(drain, gate, source, w, length, fingers, name)

    def stacked(first, second, top, middle, bottom, gate1, gate2):
        w, length, _ = size[first]
        return Island([top, middle, bottom], [gate1, gate2], w, length, first + second)

    def mirrored(island):
        return Island(island.strips[::-1], island.gates[::-1], island.w, island.l, island.name)

    # rows mirror-symmetric about the middle, the right half drawn as the left half's reflection
    n_row = [one("M3", n["lo"], n["hi"], n["p"]), one("M1", n["p"], n["inp"], n["x"]),
             one("MT", n["x"], n["clk"], n["vss"]),
             mirrored(one("M2", n["q"], n["inn"], n["x"])), mirrored(one("M4", n["hi"], n["lo"], n["q"]))]
    n_logic = [stacked("MN1", "MN2", n["out"], n["s1"], n["vss"], n["outb"], n["lo"]),
               mirrored(stacked("MN3", "MN4", n["outb"], n["s2"], n["vss"], n["out"], n["hi"]))]
    w, length, _ = size["MP1"]
    p_logic = [Island([n["vdd"], n["out"], n["vdd"]], [n["lo"], n["outb"]], w, length, "MP1MP2"),
               Island([n["vdd"], n["outb"], n["vdd"]], [n["out"], n["hi"]], w, length, "MP3MP4")]
    p_row = [one("MR1", n["lo"], n["clk"], n["vdd"]), one("M5", n["lo"], n["hi"], n["vdd"]),
             one("MR3", n["p"], n["clk"], n["vdd"]), mirrored(one("MR4", n["q"], n["clk"], n["vdd"])),
             mirrored(one("M6", n["hi"], n["lo"], n["vdd"])), mirrored(one("MR2", n["hi"], n["clk"], n["vdd"]))]
    stack.mirror((n["inp"], n["inn"]), (n["p"], n["q"]), (n["lo"], n["hi"]), (n["out"], n["outb"]),
                 (n["s1"], n["s2"]))

    stack.add(DeviceRow("n", n_row))
    stack.add(DeviceRow("n", n_logic))
    p_index = stack.add(DeviceRow("p", p_row))
    stack.add(DeviceRow("p", p_logic))
    top = stack.add(TapBar("n", n["vdd"]))
    stack.well(p_index, top)

    for device, kind, drain, gate, source, w, length, fingers in devices:
        body = n["vss"] if kind == "n" else n["vdd"]
        schematic.mos(device, model(kit, kind), drain, gate, source, body, w=w, l=length, fingers=fingers)


def latch(kit, name="latch", **sizes):
    stack = Stack(kit, name, PORTS)
    schematic = Subckt(name, PORTS, kit.netlist)
    stack.add(TapBar("p", "vss"))
    add_latch(stack, schematic, kit, **sizes)
    cell = stack.draw()
    cell.schematic = schematic
    return cell
