"""StrongARM latch with a NAND set-reset latch, so the output holds through reset."""
from eucrest.netlist import Subckt
from eucrest.primitives.mos import check_size, island, model
from eucrest.stack import DeviceRow, Island, Stack, TapBar

PORTS = ["inp", "inn", "clk", "out", "outb", "vdd", "vss"]


def latch(kit, input_w=2.0, input_l=0.3, input_fingers=2, tail_w=2.0, tail_l=0.15, tail_fingers=2,
          cross_n_w=1.0, cross_p_w=1.0, reset_w=0.5, logic_n_w=0.65, logic_p_w=1.0, l=0.15,
          name="latch"):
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
        # out = nand(lo, outb), outb = nand(hi, out)
        ("MN1", "n", "out", "lo", "s1", logic_n_w, l, 1),
        ("MN2", "n", "s1", "outb", "vss", logic_n_w, l, 1),
        ("MN3", "n", "outb", "hi", "s2", logic_n_w, l, 1),
        ("MN4", "n", "s2", "out", "vss", logic_n_w, l, 1),
        ("MP1", "p", "out", "lo", "vdd", logic_p_w, l, 1),
        ("MP2", "p", "out", "outb", "vdd", logic_p_w, l, 1),
        ("MP3", "p", "outb", "hi", "vdd", logic_p_w, l, 1),
        ("MP4", "p", "outb", "out", "vdd", logic_p_w, l, 1),
    ]
    size = {name: (w, length, fingers) for name, _, _, _, _, w, length, fingers in devices}

    def one(name, drain, gate, source):
        w, length, fingers = size[name]
        return island(drain, gate, source, w, length, fingers, name)

    def stacked(first, second, top, middle, bottom, gate1, gate2):
        w, length, _ = size[first]
        return Island([top, middle, bottom], [gate1, gate2], w, length, first + second)

    # mirror-symmetric rows about the tail
    n_row = [stacked("MN1", "MN2", "out", "s1", "vss", "lo", "outb"), one("M3", "lo", "hi", "p"),
             one("M1", "p", "inp", "x"), one("MT", "x", "clk", "vss"), one("M2", "q", "inn", "x"),
             one("M4", "hi", "lo", "q"), stacked("MN3", "MN4", "outb", "s2", "vss", "hi", "out")]
    w, length, _ = size["MP1"]
    p_row = [Island(["vdd", "out", "vdd"], ["lo", "outb"], w, length, "MP1MP2"),
             one("M5", "lo", "hi", "vdd"), one("MR1", "lo", "clk", "vdd"), one("MR3", "p", "clk", "vdd"),
             one("MR4", "q", "clk", "vdd"), one("MR2", "hi", "clk", "vdd"), one("M6", "hi", "lo", "vdd"),
             Island(["vdd", "outb", "vdd"], ["hi", "out"], w, length, "MP3MP4")]

    stack = Stack(kit, name, PORTS)
    stack.add(TapBar("p", "vss"))
    stack.add(DeviceRow("n", n_row))
    stack.add(DeviceRow("p", p_row))
    stack.add(TapBar("n", "vdd"))
    stack.well(2, 3)
    cell = stack.draw()

    schematic = Subckt(name, PORTS)
    for name_, kind, drain, gate, source, w, length, fingers in devices:
        body = "vss" if kind == "n" else "vdd"
        schematic.mos(name_, model(kit, kind), drain, gate, source, body, w=w, l=length, fingers=fingers)
    cell.schematic = schematic
    return cell
