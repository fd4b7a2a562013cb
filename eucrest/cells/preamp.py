"""Preamplifier: n input pair in a p+ guard ring, resistor loads, tail device on the bias line."""
from eucrest.netlist import Subckt
from eucrest.primitives.diffpair import add_pair, pair_rows as pair_items
from eucrest.primitives.mos import check_size, island, model
from eucrest.primitives.resistor import check_length, series
from eucrest.stack import DeviceRow, ResistorRow, Stack, Strip, TapBar

PORTS = ["inp", "inn", "outp", "outn", "bias", "vdd", "vss"]


def add_preamp(stack, schematic, kit, nets=None, pair_w=2.0, pair_l=0.5, pair_fingers=2, dummies=1,
               load_l=12.0, load_strips=1, tail_w=2.0, tail_l=1.0, tail_fingers=2, pair_rows=2,
               tail_rows=1, prefix=""):
    """Tap bar, load row, and tail and pair in a ring, onto a stack, and their devices onto a
    schematic. nets maps the ports to the nets of the cell that holds it."""
    name = stack.cell.name
    check_size(kit, pair_w, pair_l, 1, name)
    check_size(kit, tail_w, tail_l, tail_fingers, name)
    check_length(kit, load_l)
    if load_strips < 1 or int(load_strips) != load_strips:
        raise ValueError(f"{name}: load_strips must be a whole number of at least 1, not {load_strips}")
    pair_rows_count = pair_rows
    load_strips, tail_fingers = int(load_strips), int(tail_fingers)
    if tail_rows < 0 or int(tail_rows) != tail_rows or (tail_rows and tail_fingers % tail_rows):
        raise ValueError(f"{name}: tail_fingers ({tail_fingers}) must split evenly over tail_rows ({tail_rows})")
    tail_rows = int(tail_rows)
    if tail_rows == 0 and (tail_w != pair_w or tail_l != pair_l or tail_fingers != 2 * pair_rows):
        raise ValueError(f"{name}: a tail in the pair rows (tail_rows 0) takes the pair's finger, "
                         f"w {pair_w} um and l {pair_l} um, and two fingers in the middle of each row, "
                         f"{2 * pair_rows} in all, not w {tail_w}, l {tail_l} and {tail_fingers}")
    net = {port: port for port in PORTS}
    net.update(nets or {})
    net["tail"] = prefix + "tail"
    vss, vdd = net["vss"], net["vdd"]
    # inp drives the drain outn, so outp - outn follows inp - inn
    pair = {"da": net["outn"], "db": net["outp"], "ga": net["inp"], "gb": net["inn"], "s": net["tail"]}

    # loads interleaved, a dummy strip at each end
    plus = series(vdd, net["outp"], load_strips, load_l, prefix + "loadp")
    minus = series(vdd, net["outn"], load_strips, load_l, prefix + "loadn")
    strips = [Strip(vss, vss, load_l)]
    for a, b in zip(plus, minus):
        strips += [a, b]
    strips.append(Strip(vss, vss, load_l))

    stack.mirror((net["inp"], net["inn"]), (net["outp"], net["outn"]),
                 *((f"{prefix}loadp{index}", f"{prefix}loadn{index}") for index in range(1, load_strips)))

    # loads first, so the outputs run from the pair's drains to the latch above it
    # without crossing the long load row
    stack.add(TapBar("p", vss))
    stack.add(ResistorRow(strips, kit))
    ring_bottom = stack.add(TapBar("p", vss))
    for _ in range(tail_rows):
        stack.add(DeviceRow("n", [island(net["tail"], net["bias"], vss, tail_w, tail_l,
                                         tail_fingers // tail_rows, "tail")]))
    for row in pair_items(pair_w, pair_l, pair_fingers, dummies, pair, rail=vss, rows=pair_rows_count,
                          tail=None if tail_rows else net["bias"]):
        stack.add(row)
    ring_top = stack.add(TapBar("p", vss))
    stack.ring(ring_bottom, ring_top)

    add_pair(schematic, kit, pair_w, pair_l, pair_fingers, dummies, pair, prefix=prefix + "M", rail=vss,
             rows=pair_rows_count)
    schematic.mos(prefix + "M3", model(kit, "n"), net["tail"], net["bias"], vss, vss,
                  w=tail_w, l=tail_l, fingers=tail_fingers)
    width = kit.rule("resistor_width")
    device = kit.devices["resistor"]
    for index, strip in enumerate(strips):
        schematic.resistor(f"{prefix}R{index + 1}", device, strip.top, strip.bottom, vss, w=width, l=strip.l)


def preamp(kit, name="preamp", **sizes):
    stack = Stack(kit, name, PORTS)
    schematic = Subckt(name, PORTS, kit.netlist)
    add_preamp(stack, schematic, kit, **sizes)
    cell = stack.draw()
    cell.schematic = schematic
    return cell
