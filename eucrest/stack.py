"""Rows of devices stacked bottom to top, wired through channels of third-metal tracks.

Every device terminal is brought out on a second-metal stub: diffusion strips and upper
resistor heads go up, gates and lower resistor heads go down. In the channel between two
items each net has a third-metal track. A net with tracks in several channels, or on a tap
bar, is joined by a fourth-metal column that runs over the rows.
"""
from dataclasses import dataclass, field

from eucrest.layout import Cell


def up(value, step=10):
    return -(-value // step) * step


@dataclass
class Terminal:
    net: str
    x: int
    y: int
    side: str            # "up" or "down"


@dataclass
class Island:
    """One diffusion island: strip nets left to right, and the gate net of each finger."""
    strips: list
    gates: list
    w: float
    l: float
    name: str = ""

    def __post_init__(self):
        if len(self.strips) != len(self.gates) + 1:
            raise ValueError(f"island {self.name}: {len(self.gates)} gates need "
                             f"{len(self.gates) + 1} strips, not {len(self.strips)}")


@dataclass
class Strip:
    """One resistor strip: the nets of its upper and lower heads and its body length in um."""
    top: str
    bottom: str
    l: float


@dataclass
class Placed:
    top: int = 0
    bottom: int = 0
    left: int = 0
    right: int = 0
    terminals: list = field(default_factory=list)


class Rules:
    """Derived dimensions in nm, from the kit's rules by the names of the rule file's use map."""

    def __init__(self, kit):
        nm = kit.nm
        self.kit = kit
        self.local = kit.has("li1")        # sg13g2 has no local interconnect: Cont lands on Metal1
        self.licon = nm("contact")
        self.licon_space = nm("contact_space")
        self.diff_licon = nm("diff_contact")
        self.licon_gate = nm("contact_gate")
        self.poly_licon_diff = up(nm("poly_contact_diff")) + 10
        self.poly_licon_side = nm("poly_contact_side")
        self.poly_licon_end = nm("poly_contact_end")
        self.npc_over = nm("npc_contact") if kit.has("npc") else 0
        if self.local:
            self.li_end = nm("li_contact_end")
            self.li_area = kit.rule("li_area") * 1e6
            self.mcon = nm("mcon")
            self.mcon_space = nm("mcon_space")
        else:
            self.li_end, self.li_area = 0, 0
            self.mcon, self.mcon_space = self.licon, self.licon_space
        self.m1_side = nm("m1_contact_side")
        self.m1_end = nm("m1_contact_end")
        self.m1_space = nm("m1_space")
        self.m1_area = kit.rule("m1_area") * 1e6
        self.via = nm("via1")
        self.via_m1_side = nm("via1_m1_side")
        self.via_m1_end = nm("via1_m1_end")
        self.via_m2_side = nm("via1_m2_side")
        self.via_m2_end = nm("via1_m2_end")
        self.m2_width = nm("m2_width")
        self.m2_space = nm("m2_space")
        self.via2 = nm("via2")
        self.via2_m2_side = nm("via2_m2_side")
        self.via2_m2_end = nm("via2_m2_end")
        self.via2_m3 = nm("via2_m3")
        self.m3_width = nm("m3_width")
        self.m3_space = nm("m3_space")
        self.poly_space = nm("poly_space")
        self.endcap = nm("gate_endcap")
        self.diff_space = nm("diff_space")
        self.tap_licon = nm("tap_contact")
        self.implant = nm("implant")
        self.gate_implant = max(self.implant, nm("gate_implant"))
        self.well_p = nm("well_p")
        self.well_n = nm("well_n")

        # pads: a via1 pad is 2 x side by 2 x end around the cut, ends along the stub
        width = self.via + 2 * max(self.via_m1_side, self.via_m2_side)
        height = self.via + 2 * max(self.via_m1_end, self.via_m2_end)
        self.m2_area = kit.rule("m2_area") * 1e6
        self.pad1 = (width, max(height, up(int(-(-max(self.m1_area, self.m2_area) // width)), 10)))
        self.pad2 = (self.via2 + 2 * self.via2_m2_side, self.via2 + 2 * self.via2_m2_end)
        self.stub = up(max(self.m2_width, 200))
        widest = max(self.pad1[0], self.pad2[0], self.stub)
        self.stub_pitch = up(widest + self.m2_space)
        self.track = up(max(self.m3_width, self.via2 + 2 * self.via2_m3))
        self.track_pitch = up(self.track + self.m3_space) + 10
        # a gate head: poly pad around one contact, then met1 with via1 on top
        self.head_poly = (self.licon + 2 * self.poly_licon_side, self.licon + 2 * self.poly_licon_end)
        self.min_pitch = up(max(self.head_poly[0] + self.poly_space, self.stub_pitch, 500))
        self.tap = self.licon + 2 * self.tap_licon
        self.clear = 400       # item edge to the first or last track centre
        self.via3 = nm("via3")
        self.via3_m3_end = nm("via3_m3_end")
        self.column = up(max(nm("m4_width"), self.via3 + 2 * nm("m4_via3")))
        self.column_pitch = up(self.column + nm("m4_space")) + 10
        self.track_end = up(max(self.pad2[0], self.via3 + 2 * self.via3_m3_end) // 2 + 100)
        self.track_min = up(int(kit.rule("m3_area") * 1e6 / self.track) + 100)
        self.bar_pad = up(int((kit.rule("m3_area") * 1e6) ** 0.5) + 20)


def _column(cell, rules, x, y0, y1):
    """Licons, li1, mcons and met1 down a diffusion strip centred at x, within y0..y1.
    Returns the met1 box; the box's top holds room for a via1."""
    r = rules
    count = max(1, (y1 - y0 - 2 * r.diff_licon + r.licon_space) // (r.licon + r.licon_space))
    span = count * r.licon + (count - 1) * r.licon_space
    start = (y0 + y1 - span) // 2
    half = r.licon // 2
    for index in range(count):
        bottom = start + index * (r.licon + r.licon_space)
        cell.rect("licon", x - half, bottom, x + half, bottom + r.licon)
    if not r.local:
        return start - r.m1_end, start + span + r.m1_end
    li_low, li_high = start - r.li_end, start + span + r.li_end
    while (li_high - li_low) * r.licon < r.li_area:
        li_low, li_high = li_low - 5, li_high + 5
    cell.rect("li1", x - half, li_low, x + half, li_high)
    count = max(1, (li_high - li_low + r.mcon_space) // (r.mcon + r.mcon_space))
    span = count * r.mcon + (count - 1) * r.mcon_space
    start = (li_low + li_high - span) // 2
    for index in range(count):
        bottom = start + index * (r.mcon + r.mcon_space)
        cell.rect("mcon", x - half, bottom, x + half, bottom + r.mcon)
    return start - r.m1_end, start + span + r.m1_end


def _via1(cell, rules, x, y):
    r = rules
    half = r.via // 2
    cell.rect("via", x - half, y - half, x + half, y + half)
    w, h = r.pad1
    cell.rect("met1", x - w // 2, y - h // 2, x + w // 2, y + h // 2)
    cell.rect("met2", x - w // 2, y - h // 2, x + w // 2, y + h // 2)


def _via2(cell, rules, x, y):
    r = rules
    half = r.via2 // 2
    cell.rect("via2", x - half, y - half, x + half, y + half)
    w, h = r.pad2
    cell.rect("met2", x - w // 2, y - h // 2, x + w // 2, y + h // 2)
    cell.rect("met3", x - r.track // 2, y - r.track // 2, x + r.track // 2, y + r.track // 2)


def _via3(cell, rules, x, y):
    r = rules
    half = r.via3 // 2
    cell.rect("via3", x - half, y - half, x + half, y + half)
    cell.rect("met3", x - half - r.via3_m3_end, y - r.track // 2, x + half + r.via3_m3_end, y + r.track // 2)
    cell.rect("met4", x - r.column // 2, y - r.column // 2, x + r.column // 2, y + r.column // 2)


class DeviceRow:
    """Islands of one kind of transistor side by side, diffusion bottoms aligned."""

    def __init__(self, kind, islands):
        if kind not in ("n", "p"):
            raise ValueError(f"row kind must be n or p, not {kind!r}")
        self.kind = kind
        self.islands = islands

    def pitch(self, rules, l):
        pitch = max(l + 2 * rules.licon_gate + rules.licon, rules.min_pitch)
        return up(pitch)

    def width(self, rules):
        total = 0
        for island in self.islands:
            l = round(island.l * 1000)
            end = rules.diff_licon + rules.licon // 2
            total += 2 * end + len(island.gates) * self.pitch(rules, l) + rules.diff_space
        total += 2 * rules.implant - rules.diff_space
        return total

    def draw(self, cell, rules, x0, y0):
        """Draw with the lowest head pad at y0. Returns the placed extent and terminals."""
        r = rules
        head_low = y0
        pad1_h = r.pad1[1]
        head_centre = head_low + pad1_h // 2
        licon_low = head_centre - r.licon // 2
        # heads sit low enough that their li1 and met1 clear the strip columns diagonally
        diff_bottom = max(licon_low + r.licon + r.poly_licon_diff, head_centre + r.pad1[1] // 2 + 350)
        placed = Placed(bottom=y0, left=x0)
        x = x0 + r.implant
        tops = []
        implant = "nsdm" if self.kind == "n" else "psdm"
        for island in self.islands:
            w = round(island.w * 1000)
            l = round(island.l * 1000)
            pitch = self.pitch(r, l)
            end = r.diff_licon + r.licon // 2
            length = 2 * end + len(island.gates) * pitch
            cell.rect("diff", x, diff_bottom, x + length, diff_bottom + w)
            strip_x = [x + end + index * pitch for index in range(len(island.strips))]
            for sx, net in zip(strip_x, island.strips):
                low, high = _column(cell, r, sx, diff_bottom, diff_bottom + w)
                via_y = high - pad1_h // 2 + (r.pad1[1] - (r.mcon + 2 * r.m1_end)) // 2
                via_y = max(via_y, low + pad1_h // 2)
                cell.rect("met1", sx - r.pad1[0] // 2, low, sx + r.pad1[0] // 2, via_y + pad1_h // 2)
                _via1(cell, r, sx, via_y)
                placed.terminals.append(Terminal(net, sx, via_y, "up"))
                tops.append(via_y + pad1_h // 2)
            for index, net in enumerate(island.gates):
                gx = (strip_x[index] + strip_x[index + 1]) // 2
                half = l // 2
                poly_top = diff_bottom + w + r.endcap
                head_w = max(r.head_poly[0], l)
                cell.rect("poly", gx - half, licon_low - r.poly_licon_end, gx + half, poly_top)
                cell.rect("poly", gx - head_w // 2, licon_low - r.poly_licon_end,
                          gx + head_w // 2, licon_low + r.licon + r.poly_licon_end)
                lh = r.licon // 2
                cell.rect("licon", gx - lh, licon_low, gx + lh, licon_low + r.licon)
                li_h = max(r.licon + 2 * r.li_end, up(int(r.li_area / r.licon) + 10))
                li_low = head_centre - li_h // 2
                cell.rect("li1", gx - lh, li_low, gx + lh, li_low + li_h)
                cell.rect("mcon", gx - lh, head_centre - lh, gx + lh, head_centre + lh)
                _via1(cell, r, gx, head_centre)
                placed.terminals.append(Terminal(net, gx, head_centre, "down"))
                tops.append(poly_top)
            # npc over every poly licon of the island
            cell.rect("npc", strip_x[0], licon_low - r.npc_over, strip_x[-1],
                      licon_low + r.licon + r.npc_over)
            # islands share the row's implant, so only the diffusion space parts them
            x += length + r.diff_space
        placed.right = x - r.diff_space + 2 * r.implant
        placed.top = max(tops)
        placed.diff = (diff_bottom, diff_bottom + max(round(i.w * 1000) for i in self.islands))
        # one implant and one well over the whole row, so islands never leave a narrow gap
        first = x0 + r.implant
        last = x - r.diff_space
        cell.rect(implant, first - r.implant, diff_bottom - r.gate_implant, last + r.implant,
                  placed.diff[1] + r.gate_implant)
        if self.kind == "p":
            cell.rect("nwell", first - r.well_p, diff_bottom - r.well_p, last + r.well_p,
                      placed.diff[1] + r.well_p)
        return placed


class ResistorRow:
    """High-resistance poly strips side by side; heads carry the terminals. sky130A marks the
    strips with rpm and npc, sg13g2 with SalBlock and EXTBlock: each is drawn where the kit has it."""

    def __init__(self, strips, kit, pitch=None):
        self.strips = strips
        self.kit = kit
        self.pitch = pitch        # nm; None takes the closest the rules allow

    def dims(self, rules):
        kit = self.kit
        nm = kit.nm
        width = nm("resistor_width")
        d = dict(
            width=width,
            slot=(nm("resistor_slot_width"), nm("resistor_slot_length")),
            gap=nm("resistor_head_gap"),
            head_over=nm("resistor_head_over"),
            pitch=up(max(width + nm("resistor_space"), rules.stub_pitch)),
            implant=nm("resistor_implant"),
            npc=nm("resistor_npc") if kit.has("npc") else 0,
            rpm=nm("resistor_marker") if kit.has("rpm") else 0,
            rpm_width=nm("resistor_marker_width") if kit.has("rpm") else 0,
            salblock=nm("resistor_salblock") if kit.has("salblock") else 0,
        )
        d["margin"] = max(d["rpm"] + d["rpm_width"] // 2, d["implant"], d["salblock"])
        if self.pitch is not None:
            if self.pitch < d["pitch"] or self.pitch % round(kit.grid * 1000):
                raise ValueError(f"resistor pitch {self.pitch} nm must be on the grid and at least "
                                 f"{d['pitch']} nm")
            d["pitch"] = self.pitch
        return d

    def width(self, rules):
        d = self.dims(rules)
        return len(self.strips) * d["pitch"] + 2 * d["margin"]

    def draw(self, cell, rules, x0, y0):
        r = rules
        d = self.dims(rules)
        slot_w, slot_l = d["slot"]
        head = d["gap"] + slot_l + d["head_over"]
        edge = max(d["rpm"], d["implant"])
        placed = Placed(bottom=y0, left=x0)
        bottom_poly = y0 + edge
        first = x0 + d["margin"] + d["width"] // 2
        half = d["width"] // 2
        tops, bodies = [], []
        for index, strip in enumerate(self.strips):
            cx = first + index * d["pitch"]
            l = round(strip.l * 1000)
            body0 = bottom_poly + head
            body1 = body0 + l
            top_poly = body1 + head
            bodies.append((body0, body1))
            cell.rect("poly", cx - half, bottom_poly, cx + half, top_poly)
            cell.rect("poly_res", cx - half, body0, cx + half, body1)
            if d["npc"]:
                cell.rect("npc", cx - half - d["npc"], bottom_poly - d["npc"], cx + half + d["npc"],
                          top_poly + d["npc"])
            for lo, hi, net, side in ((body0 - d["gap"] - slot_l, body0 - d["gap"], strip.bottom, "down"),
                                      (body1 + d["gap"], body1 + d["gap"] + slot_l, strip.top, "up")):
                sh = slot_w // 2
                cell.rect("licon", cx - sh, lo, cx + sh, hi)
                if r.local:
                    cell.rect("li1", cx - half, lo - d["head_over"], cx + half, hi + d["head_over"])
                    count = max(1, (hi - lo + r.mcon_space) // (r.mcon + r.mcon_space))
                    span = count * r.mcon + (count - 1) * r.mcon_space
                    start = (lo + hi - span) // 2
                    mh = r.mcon // 2
                    for k in range(count):
                        cell.rect("mcon", cx - mh, start + k * (r.mcon + r.mcon_space),
                                  cx + mh, start + k * (r.mcon + r.mcon_space) + r.mcon)
                    m1_low, m1_high = start - r.m1_end, start + span + r.m1_end
                else:
                    m1_low, m1_high = lo - r.m1_end, hi + r.m1_end
                if m1_high - m1_low < r.pad1[1]:
                    if side == "down":
                        m1_low = m1_high - r.pad1[1]
                    else:
                        m1_high = m1_low + r.pad1[1]
                via_y = m1_low + r.pad1[1] // 2 if side == "down" else m1_high - r.pad1[1] // 2
                cell.rect("met1", cx - r.pad1[0] // 2, m1_low, cx + r.pad1[0] // 2, m1_high)
                _via1(cell, r, cx, via_y)
                placed.terminals.append(Terminal(net, cx, via_y, side))
            tops.append(top_poly)
        last = first + (len(self.strips) - 1) * d["pitch"]
        top = max(tops)
        implant = (first - half - d["implant"], bottom_poly - d["implant"], last + half + d["implant"],
                   top + d["implant"])
        cell.rect("psdm", *implant)
        if self.kit.has("extblock"):
            cell.rect("extblock", *implant)
        if d["salblock"]:
            low = min(b0 for b0, _ in bodies)
            high = max(b1 for _, b1 in bodies)
            cell.rect("salblock", first - half - d["salblock"], low, last + half + d["salblock"], high)
        if d["rpm"]:
            rpm_low = first - half - d["rpm"]
            rpm_high = last + half + d["rpm"]
            if rpm_high - rpm_low < d["rpm_width"]:
                grow = up((d["rpm_width"] - (rpm_high - rpm_low)) // 2 + 5, 5)
                rpm_low, rpm_high = rpm_low - grow, rpm_high + grow
            cell.rect("rpm", rpm_low, bottom_poly - d["rpm"], rpm_high, top + d["rpm"])
        placed.top = top + edge
        placed.bottom = y0
        placed.right = last + d["margin"] + half
        return placed


class TapBar:
    """A horizontal tap bar across the stack: p+ in substrate or n+ in n-well."""

    def __init__(self, kind, net):
        if kind not in ("p", "n"):
            raise ValueError(f"tap kind must be p or n, not {kind!r}")
        self.kind = kind
        self.net = net

    def width(self, rules):
        return 0

    def draw(self, cell, rules, x0, y0, x1):
        r = rules
        low = y0 + r.implant + (r.well_n if self.kind == "n" else 0)
        box = draw_tap(cell, r, x0, low, x1, low + r.tap, self.kind)
        placed = Placed(bottom=y0, left=x0, right=x1)
        placed.top = box[3] + r.implant + (r.well_n if self.kind == "n" else 0)
        placed.bar = box
        return placed


def draw_tap(cell, rules, x0, y0, x1, y1, kind):
    """Tap diffusion with its implant, licons, li1, mcons and a met1 bar. Returns the tap box."""
    r = rules
    cell.rect("tap", x0, y0, x1, y1)
    cell.rect("psdm" if kind == "p" else "nsdm", x0 - r.implant, y0 - r.implant,
              x1 + r.implant, y1 + r.implant)
    if kind == "n":
        cell.rect("nwell", x0 - r.well_n, y0 - r.well_n, x1 + r.well_n, y1 + r.well_n)
    _contacts_along(cell, r, x0, y0, x1, y1)
    return (x0, y0, x1, y1)


def _contacts_along(cell, r, x0, y0, x1, y1):
    """Licons, li1, mcons and met1 along a tap bar, horizontal or vertical by its long side."""
    horizontal = (x1 - x0) >= (y1 - y0)
    a0, a1, c0, c1 = (x0, x1, y0, y1) if horizontal else (y0, y1, x0, x1)
    middle = (c0 + c1) // 2

    def put(layer, lo, hi, half):
        box = (lo, middle - half, hi, middle + half)
        cell.rect(layer, *(box if horizontal else (box[1], box[0], box[3], box[2])))

    def row(size, space, margin, layer):
        count = max(1, (a1 - a0 - 2 * margin + space) // (size + space))
        span = count * size + (count - 1) * space
        first = (a0 + a1 - span) // 2
        for index in range(count):
            lo = first + index * (size + space)
            put(layer, lo, lo + size, size // 2)
        return first, first + span

    row(r.licon, r.licon_space, r.tap_licon, "licon")
    put("li1", a0, a1, r.licon // 2)
    first, last = row(r.mcon, r.mcon_space, r.m1_end, "mcon")
    put("met1", min(first - r.m1_end, a0), max(last + r.m1_end, a1), r.mcon // 2 + r.m1_side)


class Stack:
    """Items bottom to top: DeviceRow, ResistorRow and TapBar. Ports are labelled on third metal,
    or on a tap bar's first metal for a net that has no track."""

    def __init__(self, kit, name, ports):
        self.kit = kit
        self.rules = Rules(kit)
        self.cell = Cell(kit, name)
        self.ports = list(ports)
        self.items = []
        self.rings = []
        self.wells = []
        self.min_width = 0
        self.partner = {}

    def mirror(self, *pairs):
        """Nets that must load alike, such as the two sides of a latch. Rows are centred, and
        each pair gets mirrored fourth-metal columns and, where the spans allow, one track
        height in a channel."""
        for a, b in pairs:
            if self.partner.get(a) == b:
                continue
            if a == b or a in self.partner or b in self.partner:
                raise ValueError(f"{self.cell.name}: {a} and {b} cannot be a mirror pair")
            self.partner[a], self.partner[b] = b, a

    def add(self, item):
        self.items.append(item)
        return len(self.items) - 1

    def ring(self, bottom, top):
        """Close a guard ring between two tap bars of the same kind."""
        for index in (bottom, top):
            if not isinstance(self.items[index], TapBar):
                raise ValueError("a ring joins two tap bars")
        self.rings.append((bottom, top))

    def well(self, first, last):
        """One n-well over items first to last, the whole width, for p rows and their n taps."""
        self.wells.append((first, last))

    def draw(self):
        r = self.rules
        cell = self.cell
        for index, item in enumerate(self.items):
            if not isinstance(item, TapBar) and index in (0, len(self.items) - 1):
                raise ValueError(f"{cell.name}: a row needs an item above and below for its wiring")
        inner = max([item.width(r) for item in self.items] + [self.min_width])
        margin = r.tap + 2 * r.implant + r.diff_space + r.well_n + 400
        row_x = margin
        right = row_x + inner + 400
        tap_x0, tap_x1 = row_x - 400 - r.tap, right + r.tap

        # every row is centred, so a mirror-symmetric row is symmetric in the cell
        def start(item):
            return row_x + (inner - item.width(r)) // 20 * 10

        # terminal positions across do not depend on height, so a dry run plans the wiring
        dry = []
        for item in self.items:
            if isinstance(item, TapBar):
                dry.append([])
            else:
                dry.append(item.draw(Cell(self.kit, "dry"), r, start(item), 0).terminals)
        counts = {}
        for terminal in (t for terminals in dry for t in terminals):
            counts[terminal.net] = counts.get(terminal.net, 0) + 1
        self.inner_nets = {net for net, count in counts.items() if count == 1 and net not in self.ports}
        wired = [[t for t in terminals if t.net not in self.inner_nets] for terminals in dry]

        plans = []
        for index in range(len(self.items) - 1):
            rising = [t for t in wired[index] if t.side == "up"]
            falling = [t for t in wired[index + 1] if t.side == "down"]
            zones = self._order(rising, falling)
            split = {key[0] for key in zones[-1]}
            stubs = {}
            for terminal in rising:
                stubs.setdefault(terminal.net, []).append(terminal)
            for terminal in falling:
                key = (terminal.net, "upper") if terminal.net in split else terminal.net
                stubs.setdefault(key, []).append(terminal)
            plans.append((zones, stubs))

        bars = {}
        for item in self.items:
            if isinstance(item, TapBar):
                bars[item.net] = bars.get(item.net, 0) + 1
        pieces = {}
        tracks_of = {}
        for _, stubs in plans:
            for key, terminals in stubs.items():
                net = key[0] if isinstance(key, tuple) else key
                pieces.setdefault(net, []).extend(t.x for t in terminals)
                tracks_of[net] = tracks_of.get(net, 0) + 1
        self.centre = row_x + inner // 20 * 10
        columns = self._columns(pieces, tracks_of, bars, tap_x0, tap_x1, self.centre)
        self.columns = columns

        y = 0
        placed = []
        channels = []
        for index, item in enumerate(self.items):
            if isinstance(item, TapBar):
                item_placed = item.draw(cell, r, tap_x0, y, tap_x1)
            else:
                item_placed = item.draw(cell, r, start(item), y)
            placed.append(item_placed)
            if index < len(plans):
                zones, stubs = plans[index]
                base = item_placed.top + r.clear
                tracks = self._pack(zones, stubs, columns)
                channels.append({key: (base + slot * r.track_pitch, x0, x1)
                                 for key, (slot, x0, x1) in tracks.items()})
                slots = max([slot for slot, _, _ in tracks.values()] + [0])
                y = base + slots * r.track_pitch + r.clear
        self.placed = placed
        self.channels = channels
        for first, last in self.wells:
            low = placed[first].bottom - r.well_n
            high = placed[last].top
            cell.rect("nwell", tap_x0 - r.well_n, low, tap_x1 + r.well_n, high)
        self._wire(placed, channels, plans, columns)
        return cell

    def _order(self, below, above):
        """Track zones bottom to top: nets of the lower item only, shared nets, nets of the
        upper item only. A shared net whose rising stub passes near another shared net's falling
        stub must lie below it. Where those constraints form a loop, a net's falling stubs get a
        track of their own in the top zone, keyed (net, "upper"), and its column joins the two."""
        below_nets = list(dict.fromkeys(t.net for t in below))
        above_nets = list(dict.fromkeys(t.net for t in above))
        split = []
        while True:
            shared = [net for net in below_nets if net in above_nets and net not in split]
            after = {net: set() for net in shared}
            for rising in below:
                for falling in above:
                    if (rising.net in shared and falling.net in shared and rising.net != falling.net
                            and abs(rising.x - falling.x) < self.rules.stub_pitch):
                        after[rising.net].add(falling.net)
            ordered = []
            waiting = {net: sum(net in later for later in after.values()) for net in shared}
            ready = [net for net in shared if waiting[net] == 0]
            while ready:
                net = ready.pop(0)
                ordered.append(net)
                for later in sorted(after[net], key=shared.index):
                    waiting[later] -= 1
                    if waiting[later] == 0:
                        ready.append(later)
            if len(ordered) == len(shared):
                break
            split.append(next(net for net in shared if net not in ordered))
        lower = [net for net in below_nets if net not in shared]
        upper = [net for net in above_nets if net not in shared and net not in split]
        return lower, ordered, upper, [(net, "upper") for net in split]

    def _columns(self, pieces, tracks_of, bars, x0, x1, centre):
        """A fourth-metal column for every net in more than one piece, near its stubs. Slots
        lie symmetric about the centre, and a mirror pair takes two slots mirrored about it."""
        r = self.rules
        wanted = {}
        for net in dict.fromkeys(list(pieces) + list(bars)):
            if tracks_of.get(net, 0) + bars.get(net, 0) > 1:
                xs = pieces.get(net) or [x0]
                wanted[net] = sum(xs) / len(xs)
        reach = (min(centre - x0, x1 - centre) - r.column) // r.column_pitch
        slots = [centre + step * r.column_pitch for step in range(-reach, reach + 1)]
        columns = {}

        def extra():
            # past the rows: the tracks reach out to it
            return max(list(columns.values()) + [x1]) + r.column_pitch

        # ties go by name, so a build never depends on the set's hash order
        pairs = sorted({tuple(sorted((net, self.partner[net]))) for net in wanted
                        if self.partner.get(net) in wanted},
                       key=lambda pair: (-abs(wanted[pair[0]] - wanted[pair[1]]), pair))
        for a, b in pairs:
            offsets = sorted({abs(x - centre) for x in slots if x != centre
                              and 2 * centre - x in slots},
                             key=lambda d: abs(d - abs(wanted[a] - wanted[b]) / 2))
            if not offsets:
                continue
            left, right = centre - offsets[0], centre + offsets[0]
            if wanted[a] > wanted[b]:
                left, right = right, left
            columns[a], columns[b] = left, right
            slots.remove(left)
            slots.remove(right)
        for desired, net in sorted((x, net) for net, x in wanted.items() if net not in columns):
            if not slots:
                slots.append(extra())
            best = min(slots, key=lambda x: abs(x - desired))
            slots.remove(best)
            columns[net] = best
        return columns

    def _pack(self, zones, stubs, columns):
        """Slots for the channel's tracks: {key: (slot, x0, x1)}. Nets of one item side share
        slots where their spans leave room; shared nets keep a slot each, in order."""
        r = self.rules
        spans = {}
        for key, terminals in stubs.items():
            net = key[0] if isinstance(key, tuple) else key
            if net in self.inner_nets:
                continue
            xs = [t.x for t in terminals] + ([columns[net]] if net in columns else [])
            low, high = min(xs) - r.track_end, max(xs) + r.track_end
            if high - low < r.track_min:
                high = low + r.track_min
            spans[key] = (low, high)
        tracks = {}
        slot = 0
        lower, shared, upper, split = zones

        def partner(key):
            if isinstance(key, tuple):
                other = self.partner.get(key[0])
                return (other, key[1]) if other else None
            return self.partner.get(key)

        for zone, packed in ((lower, True), (shared, False), (upper + split, True)):
            ends = []
            keys = [k for k in zone if k in spans]
            joined = {}
            if packed:
                for key in keys:
                    other = partner(key)
                    if other in keys and not {key, other} & (set(joined) | set(joined.values())):
                        (a0, a1), (b0, b1) = spans[key], spans[other]
                        if a1 + r.m3_space + 100 <= b0 or b1 + r.m3_space + 100 <= a0:
                            joined[key] = other
                units = [k for k in keys if k not in joined.values()]
            else:
                units = keys
            reach = {key: spans[key] for key in units}
            for key, other in joined.items():
                reach[key] = (min(spans[key][0], spans[other][0]), max(spans[key][1], spans[other][1]))
            for key in sorted(units, key=lambda k: reach[k][0]) if packed else units:
                low, high = reach[key]
                choice = None
                if packed:
                    choice = next((index for index, end in enumerate(ends) if end + r.m3_space + 100 <= low), None)
                if choice is None:
                    ends.append(high)
                    choice = len(ends) - 1
                else:
                    ends[choice] = high
                tracks[key] = (slot + choice, *spans[key])
                if key in joined:
                    tracks[joined[key]] = (slot + choice, *spans[joined[key]])
            slot += len(ends)
        return tracks

    def _wire(self, placed, channels, plans, columns):
        """Stubs, tracks and columns. The cell keeps each column's box and each port's pin
        (its metal and box) in nm, for a block that wires to it."""
        r = self.rules
        cell = self.cell
        cell.columns, cell.pins = {}, {}
        first_track = {}
        for index, (tracks, (_, stubs)) in enumerate(zip(channels, plans)):
            lower, upper = placed[index], placed[index + 1]
            for key, terminals in stubs.items():
                net = key[0] if isinstance(key, tuple) else key
                if net in self.inner_nets:
                    continue     # a node inside one island, such as a series stack's middle
                ty, x0, x1 = tracks[key]
                # the real terminals, at their drawn heights
                candidates = ([t for t in lower.terminals if t.side == "up"]
                              + [t for t in upper.terminals if t.side == "down"])
                drawn = [t for t in candidates
                         if t.net == net and any(t.x == s.x and t.side == s.side for s in terminals)]
                for terminal in drawn:
                    low, high = sorted((terminal.y, ty))
                    cell.rect("met2", terminal.x - r.stub // 2, low, terminal.x + r.stub // 2, high)
                # stubs of one net closer than a pitch share a second-metal bar and one via2
                xs = sorted(t.x for t in drawn)
                groups = [[xs[0]]]
                for x in xs[1:]:
                    if x - groups[-1][-1] < r.stub_pitch:
                        groups[-1].append(x)
                    else:
                        groups.append([x])
                for group in groups:
                    _via2(cell, r, group[0], ty)
                    if len(group) > 1:
                        w, h = r.pad2
                        cell.rect("met2", group[0] - w // 2, ty - h // 2, group[-1] + w // 2, ty + h // 2)
                box = cell.rect("met3", x0, ty - r.track // 2, x1, ty + r.track // 2)
                first_track.setdefault(net, box)
                if net in columns:
                    _via3(cell, r, columns[net], ty)
        bars = {}
        for item, item_placed in zip(self.items, placed):
            if isinstance(item, TapBar):
                bars.setdefault(item.net, []).append(item_placed.bar)
        for bottom, top in self.rings:
            low, high = placed[bottom].bar, placed[top].bar
            kind = self.items[bottom].kind
            if self.items[top].kind != kind:
                raise ValueError("a ring joins tap bars of one kind")
            for x0, x1 in ((low[0], low[0] + r.tap), (low[2] - r.tap, low[2])):
                cell.rect("tap", x0, low[1], x1, high[3])
                cell.rect("psdm" if kind == "p" else "nsdm", x0 - r.implant, low[1] - r.implant,
                          x1 + r.implant, high[3] + r.implant)
                if kind == "n":
                    cell.rect("nwell", x0 - r.well_n, low[1] - r.well_n, x1 + r.well_n, high[3] + r.well_n)
                _contacts_along(cell, r, x0, low[3] + r.licon_space, x1, high[1] - r.licon_space)
                half = r.mcon // 2 + r.m1_side
                middle = (x0 + x1) // 2
                cell.rect("met1", middle - half, (low[1] + low[3]) // 2, middle + half, (high[1] + high[3]) // 2)
        for net, x in columns.items():
            ys = [tracks[key][0] for tracks in channels for key in tracks
                  if key == net or (isinstance(key, tuple) and key[0] == net)]
            for bar in bars.get(net, []):
                bar_y = (bar[1] + bar[3]) // 2
                _via1(cell, r, x, bar_y)
                _via2(cell, r, x, bar_y)
                half = r.bar_pad // 2
                cell.rect("met3", x - half, bar_y - half, x + half, bar_y + half)
                _via3(cell, r, x, bar_y)
                ys.append(bar_y)
            half = r.column // 2
            cell.columns[net] = cell.rect("met4", x - half, min(ys) - half, x + half, max(ys) + half)
        for net in self.ports:
            if net in first_track:
                cell.pins[net] = ("met3", cell.pin("met3", net, *first_track[net]))
            elif net in bars:
                bar = bars[net][0]
                bar_y = (bar[1] + bar[3]) // 2
                half = r.mcon // 2 + r.m1_side
                cell.pins[net] = ("met1", cell.pin("met1", net, bar[0], bar_y - half, bar[2], bar_y + half))
            else:
                raise ValueError(f"{cell.name}: port {net} is on no track and no tap bar")
