"""flash5: the reference ladder under a row of comparators on its tap pitch, with the bias mirror
at the row's end and vin, clk and the supplies on fifth-metal straps across the row."""
from eucrest.cells.clkbuf import clkbuf as draw_clkbuf
from eucrest.cells.comparator import comparator as draw_comparator
from eucrest.layout import Cell
from eucrest.netlist import Subckt
from eucrest.primitives.mirror import mirror as draw_mirror
from eucrest.primitives.resistor import ladder as draw_ladder
from eucrest.stack import Rules, _via3

# straps from the bottom up: the block's net, the comparator column it lands on, its width in nm;
# the clock feed runs between the last two, from the clock buffer to the middle of the clk strap
STRAPS = (("vin", "vinp", 1600), ("vss", "vss", 4000), ("clk_buf", "clk", 1600), ("vdd", "vdd", 4000))
FEED = 1600


def ports(count):
    return ["vin", "refp", "refn", "ibias", "clk"] + [f"d{k}" for k in range(1, count + 1)] + ["vdd", "vss"]


def centre(box):
    return (box[0] + box[2]) // 2, (box[1] + box[3]) // 2


def clear(box, others, space):
    """True when no box of others comes within space of box."""
    x0, y0, x1, y1 = box
    return not any(o[0] < x1 + space and o[2] > x0 - space and o[1] < y1 + space and o[3] > y0 - space
                   for o in others)


def touching(box, others):
    return [o for o in others if o[0] <= box[2] and o[2] >= box[0] and o[1] <= box[3] and o[3] >= box[1]]


def bridge(cell, child, xs, y, layers, whole=False):
    """Fill the gaps between facing shapes of neighbouring instances of child, placed at xs and y.
    With whole, only shapes that span the child's width (its rails) are joined."""
    left_edge, _, right_edge, _ = child.bbox()
    reach = 300
    for layer in layers:
        boxes = child.shapes(layer)
        rights = [b for b in boxes if b[2] >= right_edge - reach and (not whole or b[0] <= left_edge + reach)]
        lefts = [b for b in boxes if b[0] <= left_edge + reach and (not whole or b[2] >= right_edge - reach)]
        for a, b in zip(xs, xs[1:]):
            for right in rights:
                for left in lefts:
                    low, high = max(right[1], left[1]), min(right[3], left[3])
                    if high > low and b + left[0] > a + right[2]:
                        cell.rect(layer, a + right[2], y + low, b + left[0], y + high)


class Drops:
    """Via4 landings on a child's fourth-metal columns, each column drawn on to its pad where
    the pad lies beyond the column's end."""

    def __init__(self, kit, child):
        self.kit = kit
        self.child = child
        self.metal = child.shapes("met4")
        self.cut = kit.nm("via4")
        self.pad = self.cut + 2 * kit.nm("via4_m4")
        self.space = kit.nm("m4_space")

    def shapes(self, net, y):
        column = self.child.columns[net]
        x, _ = centre(column)
        half = self.pad // 2
        pad = (x - half, y - half, x + half, y + half)
        extension = None
        if pad[1] > column[3]:
            extension = (column[0], column[3], column[2], pad[1])
        elif pad[3] < column[1]:
            extension = (column[0], pad[3], column[2], column[1])
        return pad, extension

    def fits(self, net, y):
        own = touching(self.child.columns[net], self.metal)
        others = [box for box in self.metal if box not in own]
        return all(clear(box, others, self.space) for box in self.shapes(net, y) if box)

    def lowest(self, net, floor, ceiling, step=10):
        y = floor
        while y <= ceiling:
            if self.fits(net, y):
                return y
            y += step
        return None

    def draw(self, cell, net, x, y, local_y):
        for box in self.shapes(net, local_y):
            if box:
                cell.rect("met4", x + box[0], y + box[1], x + box[2], y + box[3])
        column_x, _ = centre(self.child.columns[net])
        half = self.cut // 2
        cell.rect("via4", x + column_x - half, y + local_y - half, x + column_x + half, y + local_y + half)


def strap_heights(kit, comparator, drops):
    """Centre heights in the comparator of the straps, bottom up, each above the vinn column so
    that no strap crosses a tap line or the column it feeds."""
    space = kit.nm("m5_space")
    floor = comparator.columns["vinn"][3] + 1000
    top = comparator.bbox()[3]
    heights = {}
    for net, column, width in STRAPS:
        lowest = drops.lowest(column, floor + width // 2, top - width // 2)
        if lowest is None:
            raise ValueError(f"flash5: no place for the {net} strap's via4 on the comparator's {column} column "
                             f"above {floor / 1000:.2f} um")
        heights[net] = lowest
        drops.metal += [box for box in drops.shapes(column, lowest) if box]
        floor = lowest + width // 2 + space
        if net == "clk_buf":
            heights["feed"] = floor + FEED // 2
            floor += FEED + space
    return heights


def flash5(kit, ladder=None, mirror=None, preamp=None, latch=None, clkbuf=None, channel=2.0, name="flash5"):
    """ladder, mirror, preamp, latch and clkbuf hold the sizes of the parts, as in the specification.
    channel is the height in um between the ladder and the comparator row, which holds the
    bias line."""
    if isinstance(channel, bool) or not isinstance(channel, (int, float)) or channel < 1.5:
        raise ValueError(f"{name}: channel must be a height of at least 1.5 um, not {channel!r}")
    ladder_cell = draw_ladder(kit, **(ladder or {}))
    comparator = draw_comparator(kit, preamp=preamp, latch=latch)
    bias_cell = draw_mirror(kit, **(mirror or {}))
    buffer = draw_clkbuf(kit, **(clkbuf or {}))
    rules = Rules(kit)
    step = round(kit.grid * 1000)

    taps = [port for port in ladder_cell.schematic.ports if port.startswith("tap")]
    count = len(taps)
    pitch = centre(ladder_cell.pins[taps[1]][1])[0] - centre(ladder_cell.pins[taps[0]][1])[0]
    width = comparator.bbox()[2] - comparator.bbox()[0]
    if width > pitch:
        raise ValueError(f"{name}: the comparator is {width / 1000:.2f} um wide, over the ladder's tap pitch "
                         f"of {pitch / 1000:.2f} um")
    outputs = [port for port in bias_cell.schematic.ports if port.startswith("out")]

    cell = Cell(kit, name)
    cell.place(ladder_cell, 0, 0)
    ladder_top = ladder_cell.bbox()[3]
    row_y = ladder_top + round(channel * 1000 / step) * step
    bus_y = (ladder_top + row_y) // 2 // step * step

    # comparator k centred over tap k
    middle = (comparator.bbox()[0] + comparator.bbox()[2]) // 2
    xs = [(centre(ladder_cell.pins[tap][1])[0] - middle) // step * step for tap in taps]
    for x in xs:
        cell.place(comparator, x, row_y)
    bridge(cell, comparator, xs, row_y, ("nwell", "nsdm", "psdm"))
    bridge(cell, comparator, xs, row_y, ("met1",), whole=True)

    # bias mirror past the last comparator, bottom tap bars joined
    gap = 1000
    mirror_x = xs[-1] + comparator.bbox()[2] + gap - bias_cell.bbox()[0]
    cell.place(bias_cell, mirror_x, row_y)
    left_edge, _, right_edge, _ = comparator.bbox()
    rails = [b for b in comparator.shapes("met1") if b[0] <= left_edge + 1000 and b[2] >= right_edge - 1000]
    rail = min(rails, key=lambda box: box[1])
    cell.rect("met1", xs[-1] + rail[2] - 100, row_y + rail[1], mirror_x + bias_cell.bbox()[0] + 1000,
              row_y + rail[3])
    # the unused outputs carry no current: a via3 ties each to vss where its track crosses the vss column
    vss_column = bias_cell.columns["vss"]
    for output in outputs:
        track = bias_cell.pins[output][1]
        x, _ = centre(vss_column)
        _, y = centre(track)
        if not (track[0] < x < track[2] and vss_column[1] < y < vss_column[3]):
            raise ValueError(f"{name}: the mirror's {output} track does not cross its vss column")
        cell.rect("via3", mirror_x + x - rules.via3 // 2, row_y + y - rules.via3 // 2,
                  mirror_x + x + rules.via3 // 2, row_y + y + rules.via3 // 2)

    # tap k straight up to comparator k's vinn column, on fourth metal
    vinn = comparator.columns["vinn"]
    lines = []
    ladder_metal = ladder_cell.shapes("met4")
    for tap, x in zip(taps, xs):
        track = ladder_cell.pins[tap][1]
        line_x = x + centre(vinn)[0]
        _, tap_y = centre(track)
        if not track[0] + rules.track_end <= line_x <= track[2] - rules.track_end:
            raise ValueError(f"{name}: comparator {tap}'s vinn column misses the ladder's {tap} track")
        half = rules.column // 2
        line = (line_x - half, tap_y - half, line_x + half, row_y + vinn[1] + half)
        if not clear(line, ladder_metal, kit.nm("m4_space")):
            raise ValueError(f"{name}: the {tap} line runs into the ladder's fourth metal")
        _via3(cell, rules, line_x, tap_y)
        cell.rect("met4", *line)
        lines.append(line)

    # bias line: a stub from each comparator's bias track down to a third-metal line in the channel
    track = comparator.pins["bias"][1]
    metal = comparator.shapes("met4")
    half = rules.column // 2
    stub_x = None
    for x in range(track[0] + rules.track_end, track[2] - rules.track_end, step):
        stub = (x - half, 0, x + half, track[3])
        if clear(stub, metal + [(vinn[0], 0, vinn[2], vinn[3])], kit.nm("m4_space")):
            stub_x = x
            break
    if stub_x is None:
        raise ValueError(f"{name}: no room for a stub from the comparator's bias track down to the bias line")
    _, track_y = centre(track)
    stubs = []
    for x in xs:
        _via3(cell, rules, x + stub_x, row_y + track_y)
        _via3(cell, rules, x + stub_x, bus_y)
        stubs.append(cell.rect("met4", x + stub_x - half, bus_y - half, x + stub_x + half, row_y + track_y + half))
    column = bias_cell.columns["bias"]
    column_x = mirror_x + centre(column)[0]
    cell.rect("met4", mirror_x + column[0], bus_y - half, mirror_x + column[2], row_y + column[1] + half)
    _via3(cell, rules, column_x, bus_y)
    bus = (stubs[0][0] + half - rules.track_end, bus_y - rules.track // 2, column_x + rules.track_end, bus_y + rules.track // 2)
    cell.pin("met3", "ibias", *bus)

    # ladder's vss column up to the vss track of the comparator above it
    ladder_vss = ladder_cell.columns["vss"]
    vss_x = centre(ladder_vss)[0]
    above = [x for x in xs if x + comparator.bbox()[0] < vss_x < x + comparator.bbox()[2]]
    vss_track = comparator.pins["vss"][1]
    if not above or not above[0] + vss_track[0] + rules.track_end <= vss_x <= above[0] + vss_track[2] - rules.track_end:
        raise ValueError(f"{name}: the ladder's vss column meets no comparator vss track")
    vss_y = row_y + centre(vss_track)[1]
    reach = (ladder_vss[0], ladder_vss[3] - half, ladder_vss[2], vss_y + half)
    if not clear(reach, lines + stubs, kit.nm("m4_space")):
        raise ValueError(f"{name}: the ladder's vss column runs into a tap line or a bias stub")
    cell.rect("met4", *reach)
    _via3(cell, rules, vss_x, vss_y)

    # straps across the row, each with a via4 onto every comparator's column
    drops = Drops(kit, comparator)
    heights = strap_heights(kit, comparator, drops)
    row_left = xs[0] + comparator.bbox()[0]
    row_right = xs[-1] + comparator.bbox()[2]

    # clock buffer past the row's end, at the height where its vdd column takes the vdd strap
    # the lowest vdd landing at which the vss and clkout columns take their straps as well
    buffer_drops = Drops(kit, buffer)
    vdd_at, landings = buffer.columns["vdd"][1], None
    while vdd_at is not None and landings is None:
        vdd_at = buffer_drops.lowest("vdd", vdd_at, buffer.bbox()[3] + 5000)
        if vdd_at is None:
            break
        wanted = {"vdd": vdd_at, "vss": heights["vss"] - heights["vdd"] + vdd_at,
                  "clkout": heights["feed"] - heights["vdd"] + vdd_at}
        if all(buffer_drops.fits(net, local) for net, local in wanted.items()):
            landings = wanted
        else:
            vdd_at += 10
    if landings is None:
        raise ValueError(f"{name}: the clock buffer's columns take no via4s at the heights of the straps")
    buffer_y = row_y + heights["vdd"] - vdd_at
    buffer_x = row_right + 1500 - buffer.bbox()[0]
    cell.place(buffer, buffer_x, buffer_y)
    for net, local in landings.items():
        buffer_drops.draw(cell, net, buffer_x, buffer_y, local)
    reach = {net: buffer_x + centre(buffer.columns[net])[0] + 1000 for net in ("vdd", "vss")}

    for net, column, strap_width in STRAPS:
        y = row_y + heights[net]
        box = (row_left, y - strap_width // 2, reach.get(net, row_right), y + strap_width // 2)
        if net == "clk_buf":
            cell.rect("met5", *box)
            cell.label("met5_label", net, row_left + 1000, y)
        else:
            cell.pin("met5", net, *box)
        for x in xs:
            drops.draw(cell, column, x, row_y, heights[net])

    # feed from the buffer to the middle of the clk strap, so the row's ends see the same delay
    middle_x = xs[len(xs) // 2] + middle
    feed_y = row_y + heights["feed"]
    out_x = buffer_x + centre(buffer.columns["clkout"])[0]
    cell.rect("met5", middle_x - FEED // 2, feed_y - FEED // 2, out_x + 1000, feed_y + FEED // 2)
    cell.rect("met5", middle_x - FEED // 2, row_y + heights["clk_buf"], middle_x + FEED // 2, feed_y)
    metal_name, box = buffer.pins["clk"]
    cell.pin(metal_name, "clk", buffer_x + box[0], buffer_y + box[1], buffer_x + box[2], buffer_y + box[3])

    # outputs up to the block's top edge
    out = comparator.columns["out"]
    top = row_y + comparator.bbox()[3] + 1000
    for index, x in enumerate(xs, 1):
        cell.pin("met4", f"d{index}", x + out[0], row_y + out[3] - 1000, x + out[2], top)

    for end in ("refp", "refn"):
        metal_name, box = ladder_cell.pins[end]
        cell.pin(metal_name, end, *box)

    schematic = Subckt(name, ports(count), kit.netlist)
    schematic.instance("ladder", ladder_cell.schematic, ["refp", "refn"] + taps + ["vss"])
    schematic.instance("bias", bias_cell.schematic, ["ibias"] + ["vss"] * len(outputs) + ["vss"])
    schematic.instance("clock", buffer.schematic, ["clk", "clk_buf", "vdd", "vss"])
    for index, tap in enumerate(taps, 1):
        schematic.instance(str(index), comparator.schematic,
                           ["vin", tap, "clk_buf", f"d{index}", "ibias", "vdd", "vss"])
    cell.schematic = schematic
    cell.parts = {"ladder": ladder_cell, "comparator": comparator, "mirror": bias_cell, "clkbuf": buffer}
    cell.places = {"comparators": xs, "row": row_y, "mirror": mirror_x, "clkbuf": (buffer_x, buffer_y),
                   "straps": heights}
    return cell
