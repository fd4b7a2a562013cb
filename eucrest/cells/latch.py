"""StrongARM latch, buffered by two inverters into a NOR set-reset latch that holds the output through reset."""
from eucrest.netlist import Subckt
from eucrest.primitives.mos import check_size, island, model
from eucrest.stack import DeviceRow, Island, Stack, TapBar

PORTS = ["inp", "inn", "clk", "out", "outb", "vdd", "vss"]


def mirrored(item):
    return Island(item.strips[::-1], item.gates[::-1], item.w, item.l, item.name)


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
    if input_fingers != 2:
        raise ValueError(f"{name}: the input pair is drawn as two common-centroid islands of one finger "
                         f"a side each, so input_fingers must be 2, not {input_fingers}")
    if tail_fingers != 2:
        raise ValueError(f"{name}: the tail is drawn as one finger at each end of the pair row, so "
                         f"tail_fingers must be 2, not {tail_fingers}")

    # devices: name, kind, drain, gate, source, w per finger, l, fingers
    devices = [
        ("MT", "n", "x", "clk", "vss", tail_w, tail_l, tail_fingers),
        ("M1", "n", "p", "inp", "x", input_w, input_l, 2),
        ("M2", "n", "q", "inn", "x", input_w, input_l, 2),
        ("M3", "n", "lo", "hi", "p", cross_n_w, l, 1),
        ("M4", "n", "hi", "lo", "q", cross_n_w, l, 1),
        ("M5", "p", "lo", "hi", "vdd", cross_p_w, l, 1),
        ("M6", "p", "hi", "lo", "vdd", cross_p_w, l, 1),
        ("MR1", "p", "lo", "clk", "vdd", reset_w, l, 1),
        ("MR2", "p", "hi", "clk", "vdd", reset_w, l, 1),
        ("MR3", "p", "p", "clk", "vdd", reset_w, l, 1),
        ("MR4", "p", "q", "clk", "vdd", reset_w, l, 1),
        # buffers: lo and hi see the same load whatever the set-reset latch holds
        ("MI1", "n", "lob", "lo", "vss", logic_n_w, l, 1),
        ("MI2", "n", "hib", "hi", "vss", logic_n_w, l, 1),
        ("MI3", "p", "lob", "lo", "vdd", reset_w, l, 1),
        ("MI4", "p", "hib", "hi", "vdd", reset_w, l, 1),
        # outb = nor(lob, out), out = nor(hib, outb)
        ("MN1", "n", "outb", "lob", "vss", logic_n_w, l, 1),
        ("MN2", "n", "outb", "out", "vss", logic_n_w, l, 1),
        ("MN3", "n", "out", "hib", "vss", logic_n_w, l, 1),
        ("MN4", "n", "out", "outb", "vss", logic_n_w, l, 1),
        ("MP1", "p", "s1", "lob", "vdd", logic_p_w, l, 1),
        ("MP2", "p", "outb", "out", "s1", logic_p_w, l, 1),
        ("MP3", "p", "s2", "hib", "vdd", logic_p_w, l, 1),
        ("MP4", "p", "out", "outb", "s2", logic_p_w, l, 1),
        ("MD1", "n", "vss", "vss", "vss", tail_w, tail_l, 1),
        ("MD2", "n", "vss", "vss", "vss", tail_w, tail_l, 1),
    ]
    net = {port: port for port in PORTS}
    net.update(nets or {})
    for inner in ("x", "p", "q", "lo", "hi", "lob", "hib", "s1", "s2"):
        net[inner] = prefix + inner
    devices = [(prefix + device, kind, net[drain], net[gate], net[source], w, length, fingers)
               for device, kind, drain, gate, source, w, length, fingers in devices]
    size = {name[len(prefix):]: (w, length, fingers) for name, _, _, _, _, w, length, fingers in devices}
    n = net

    def one(name, drain, gate, source):
        w, length, fingers = size[name]
        return island(drain, gate, source, w, length, fingers, name)

    def shared(first, strips, gates):
        w, length, _ = size[first]
        return Island(strips, gates, w, length, first)

    # StrongARM n row: a dummy and a tail finger at each end, and the pair as two islands mirrored
    # about the middle, so M1 and M2 share a centroid and p and q each have two end strips
    end = shared("MT", [n["vss"], n["vss"], n["x"]], [n["vss"], n["clk"]])
    pair = shared("M1", [n["p"], n["x"], n["q"]], [n["inp"], n["inn"]])
    n_row = [end, mirrored(one("M3", n["lo"], n["hi"], n["p"])), pair,
             mirrored(pair), one("M4", n["hi"], n["lo"], n["q"]), mirrored(end)]

    # buffer and NOR n devices, one island a side
    n_logic = [shared("MI1", [n["lob"], n["vss"], n["outb"], n["vss"]], [n["lo"], n["lob"], n["out"]]),
               mirrored(shared("MI2", [n["hib"], n["vss"], n["out"], n["vss"]], [n["hi"], n["hib"], n["outb"]]))]

    # The buffer pfets share a vdd strip with the p and q reset devices, and the lo and hi reset
    # devices sit in the middle. That keeps p and q two column pitches from the middle, where the
    # block's vdd strap needs room for its via4.
    p_row = [shared("MI3", [n["lob"], n["vdd"], n["p"]], [n["lo"], n["clk"]]),
             one("M5", n["lo"], n["hi"], n["vdd"]),
             shared("MR1", [n["lo"], n["vdd"], n["hi"]], [n["clk"], n["clk"]]),
             mirrored(one("M6", n["hi"], n["lo"], n["vdd"])),
             mirrored(shared("MI4", [n["hib"], n["vdd"], n["q"]], [n["hi"], n["clk"]]))]
    p_logic = [Island([n["vdd"], n["s1"], n["outb"]], [n["lob"], n["out"]], size["MP1"][0], size["MP1"][1], "MP1"),
               Island([n["out"], n["s2"], n["vdd"]], [n["outb"], n["hib"]], size["MP3"][0], size["MP3"][1], "MP3")]
    stack.mirror((n["inp"], n["inn"]), (n["p"], n["q"]), (n["lo"], n["hi"]), (n["lob"], n["hib"]),
                 (n["out"], n["outb"]), (n["s1"], n["s2"]))

    stack.add(DeviceRow("n", n_logic))
    stack.add(DeviceRow("n", n_row))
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
