"""Small layouts for tests/test_structure.py, drawn at test time with gdstk on a kit's layers."""
import gdstk

STRIP = 800          # source or drain strip, nm
GATE = 500           # gate length
WIDTH = 2000         # gate width
GAP = 400            # between islands
ROW_PITCH = 4000
ROW_OFFSET = 10000
HEAD = 1200          # poly below the diffusion, to the gate contact


class Drawing:
    def __init__(self, kit, name):
        self.kit = kit
        self.cell = gdstk.Cell(name)

    def rect(self, role, x0, y0, x1, y1):
        layer = self.kit.layer(role)
        if layer is not None:
            self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                          layer=layer[0], datatype=layer[1]))

    def square(self, role, x, y, size):
        self.rect(role, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def contact(self, x, y):
        """Contact up to second metal at one point."""
        self.square("licon", x, y, 170)
        if self.kit.has("li1"):
            self.square("li1", x, y, 330)
            self.square("mcon", x, y, 170)
        for role, size in (("met1", 400), ("via", 150), ("met2", 400)):
            self.square(role, x, y, size)


def draw(kit, path, name, rows, ring="closed", labels=None, shifts=None, ring_rows=None, ring_top=None):
    """rows: lists of islands (strip nets, gate nets), bottom up. Every net runs to a third-metal
    bus above the rows, labelled if the net is in labels (all nets if labels is None). ring:
    closed, cut or None, around the first ring_rows rows (all if None), or with its top edge at
    ring_top in nm. shifts maps (row, island, finger) to a shift of that gate in x, in nm."""
    drawing = Drawing(kit, name)
    shifts = shifts or {}
    stubs = []
    right = 0
    for row_index, islands in enumerate(rows):
        # rows are offset in x, so no second-metal stub of one row lands on a pad of another
        y0 = 2000 + row_index * ROW_PITCH
        x = 1000 + row_index * ROW_OFFSET
        for island_index, (strips, gates) in enumerate(islands):
            length = len(strips) * STRIP + len(gates) * GATE
            drawing.rect("diff", x, y0, x + length, y0 + WIDTH)
            for index, net in enumerate(strips):
                centre = x + index * (STRIP + GATE) + STRIP // 2
                drawing.contact(centre, y0 + WIDTH // 2)
                stubs.append((net, centre, y0 + WIDTH // 2))
            for index, net in enumerate(gates):
                left = x + STRIP + index * (STRIP + GATE) + shifts.get((row_index, island_index, index), 0)
                drawing.rect("poly", left, y0 - HEAD, left + GATE, y0 + WIDTH + 200)
                head = (left + left + GATE) // 2
                drawing.rect("poly", head - 350, y0 - HEAD, head + 350, y0 - HEAD + 700)
                drawing.contact(head, y0 - HEAD + 350)
                stubs.append((net, head, y0 - HEAD + 350))
            x += length + GAP
        right = max(right, x)

    # buses above the rows, one a net
    top = 2000 + len(rows) * ROW_PITCH
    nets = list(dict.fromkeys(net for net, _, _ in stubs))
    bus = {net: top + 2000 + index * 800 for index, net in enumerate(nets)}
    for net, x, y in stubs:
        drawing.rect("met2", x - 100, y, x + 100, bus[net] + 100)
        drawing.square("via2", x, bus[net], 200)
    for net in nets:
        drawing.rect("met3", 0, bus[net] - 150, right + 1000, bus[net] + 150)
        if labels is None or net in labels:
            layer = kit.layer("met3_label")
            drawing.cell.add(gdstk.Label(net, ((right + 1000) / 2000, bus[net] / 1000),
                                         layer=layer[0], texttype=layer[1]))

    # p+ ring around the rows; a cut one has a gap of one grid step in its left side
    if ring:
        x0, y0, x1, y1 = 0, 0, right + 500, top + 500 if ring_rows is None else ring_rows * ROW_PITCH + 750
        y1 = ring_top or y1
        width = 500
        step = round(kit.grid * 1000)
        pieces = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1), (x1 - width, y0, x1, y1)]
        middle = (y0 + y1) // 2
        if ring == "cut":
            pieces += [(x0, y0, x0 + width, middle), (x0, middle + step, x0 + width, y1)]
        else:
            pieces.append((x0, y0, x0 + width, y1))
        for piece in pieces:
            drawing.rect("tap", *piece)
            drawing.rect("psdm", piece[0] - 130, piece[1] - 130, piece[2] + 130, piece[3] + 130)

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(drawing.cell)
    library.write_gds(str(path))
    return path


# a pair with a tail device below it; rows AB over BA, a dummy island at each row end
def dummy(net="vss", gate="vss"):
    return ([net, net], [gate])


PAIR_ROWS = [
    [(["tail", "vss"], ["bias"])],
    [dummy(), (["da", "tail", "db"], ["ga", "gb"]), dummy()],
    [dummy(), (["db", "tail", "da"], ["gb", "ga"]), dummy()],
]

# a mirror: the diode device and two outputs, a finger each a row, in reverse order on the second row
MIRROR_ROWS = [
    [dummy(), (["bias", "vss"], ["bias"]), (["vss", "out1"], ["bias"]), (["out2", "vss"], ["bias"]), dummy()],
    [dummy(), (["out2", "vss"], ["bias"]), (["vss", "out1"], ["bias"]), (["bias", "vss"], ["bias"]), dummy()],
]
