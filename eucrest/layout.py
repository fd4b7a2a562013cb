"""Cells on gdstk: shapes in database units (1 nm), snapped to the kit grid, with labels and instances."""
import gdstk


def snap(value, step):
    return int(round(value / step)) * step


class Cell:
    """A layout cell with its schematic (a netlist.Subckt) and port list."""

    def __init__(self, kit, name):
        self.kit = kit
        self.name = name
        self.step = round(kit.grid * 1000)
        self.gds = gdstk.Cell(name)
        self.children = []
        self.schematic = None

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        box = [snap(v, self.step) for v in (x0, y0, x1, y1)]
        if box[0] == box[2] or box[1] == box[3]:
            raise ValueError(f"{self.name}: empty {layer} rectangle {box}")
        number, datatype = self.kit.layer(layer)
        shape = gdstk.rectangle((box[0] / 1000, box[1] / 1000), (box[2] / 1000, box[3] / 1000),
                                layer=number, datatype=datatype)
        self.gds.add(shape)
        return box

    def polygon(self, layer, points):
        number, datatype = self.kit.layer(layer)
        points = [(snap(x, self.step) / 1000, snap(y, self.step) / 1000) for x, y in points]
        self.gds.add(gdstk.Polygon(points, layer=number, datatype=datatype))

    def label(self, layer, text, x, y):
        number, datatype = self.kit.layer(layer)
        self.gds.add(gdstk.Label(text, (snap(x, self.step) / 1000, snap(y, self.step) / 1000),
                                 layer=number, texttype=datatype))

    def pin(self, metal, text, x0, y0, x1, y1):
        """A port: the metal shape, its pin shape and its label at the centre."""
        self.rect(metal, x0, y0, x1, y1)
        if f"{metal}_pin" in self.kit.layers:
            self.rect(f"{metal}_pin", x0, y0, x1, y1)
        self.label(f"{metal}_label", text, (x0 + x1) / 2, (y0 + y1) / 2)

    def place(self, child, x=0, y=0, rotation=0, mirror=False):
        """Place a child Cell; rotation in degrees (multiples of 90)."""
        import math
        self.children.append(child)
        reference = gdstk.Reference(child.gds, (snap(x, self.step) / 1000, snap(y, self.step) / 1000),
                                    rotation=math.radians(rotation), x_reflection=mirror)
        self.gds.add(reference)
        return reference

    def bbox(self, layers=None):
        """Bounding box in nm, of all shapes or of the named layers."""
        if layers is None:
            box = self.gds.bounding_box()
            if box is None:
                return None
            return tuple(round(v * 1000) for v in (*box[0], *box[1]))
        wanted = {self.kit.layer(name) for name in layers}
        points = []
        for polygon in self.gds.get_polygons():
            if (polygon.layer, polygon.datatype) in wanted:
                (x0, y0), (x1, y1) = polygon.bounding_box()
                points += [(x0, y0), (x1, y1)]
        if not points:
            return None
        xs = [p[0] for p in points]
        ys = [p[1] for p in points]
        return tuple(round(v * 1000) for v in (min(xs), min(ys), max(xs), max(ys)))

    def polygons(self, layer):
        number, datatype = self.kit.layer(layer)
        return [p for p in self.gds.get_polygons() if (p.layer, p.datatype) == (number, datatype)]

    def write(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        seen = set()

        def add(cell):
            if cell.name in seen:
                return
            seen.add(cell.name)
            library.add(cell.gds)
            for child in cell.children:
                add(child)
        add(self)
        library.write_gds(str(path))
