"""Cells on gdstk: shapes in database units (1 nm), snapped to the kit grid, with labels."""
import math

import gdstk


def snap(value, step):
    return int(round(value / step)) * step


class Cell:
    """A flat layout cell with its schematic (a netlist.Subckt)."""

    def __init__(self, kit, name):
        self.kit = kit
        self.name = name
        self.step = round(kit.grid * 1000)
        self.gds = gdstk.Cell(name)
        self.schematic = None
        self.children = []

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        box = tuple(snap(v, self.step) for v in (x0, y0, x1, y1))
        if box[0] == box[2] or box[1] == box[3]:
            raise ValueError(f"{self.name}: empty {layer} rectangle {box}")
        mapped = self.kit.layer(layer)
        if mapped is None:
            return box      # a layer this kit does not draw
        number, datatype = mapped
        self.gds.add(gdstk.rectangle((box[0] / 1000, box[1] / 1000), (box[2] / 1000, box[3] / 1000),
                                     layer=number, datatype=datatype))
        return box

    def label(self, layer, text, x, y):
        mapped = self.kit.layer(layer)
        if mapped is None:
            raise ValueError(f"{self.name}: {self.kit.name} has no layer for the label {text} ({layer})")
        number, datatype = mapped
        self.gds.add(gdstk.Label(text, (snap(x, self.step) / 1000, snap(y, self.step) / 1000),
                                 layer=number, texttype=datatype))

    def pin(self, metal, text, x0, y0, x1, y1):
        """A port: the metal shape, its pin shape and its label at the centre."""
        box = self.rect(metal, x0, y0, x1, y1)
        self.rect(f"{metal}_pin", *box)
        self.label(f"{metal}_label", text, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
        return box

    def place(self, child, x, y, rotation=0, mirror=False):
        """An instance of another cell with its origin at (x, y) nm, turned by a multiple of 90
        degrees and, with mirror, reflected about the x axis first."""
        if rotation % 90:
            raise ValueError(f"{self.name}: {child.name} turned by {rotation} degrees, not a multiple of 90")
        if child.kit is not self.kit and child.kit.name != self.kit.name:
            raise ValueError(f"{self.name}: {child.name} is drawn for {child.kit.name}, not {self.kit.name}")
        if child.name == self.name:
            raise ValueError(f"{self.name}: a cell cannot hold itself")
        for other in self.children:
            if other.name == child.name and other is not child:
                raise ValueError(f"{self.name}: two different cells are named {child.name}")
        if child not in self.children:
            self.children.append(child)
        origin = (snap(x, self.step) / 1000, snap(y, self.step) / 1000)
        self.gds.add(gdstk.Reference(child.gds, origin, rotation=math.radians(rotation),
                                     x_reflection=mirror))

    def shapes(self, layer):
        """Bounding boxes in nm of every shape on a layer."""
        number, datatype = self.kit.layer(layer)
        boxes = []
        for polygon in self.gds.polygons:
            if (polygon.layer, polygon.datatype) == (number, datatype):
                (x0, y0), (x1, y1) = polygon.bounding_box()
                boxes.append(tuple(round(v * 1000) for v in (x0, y0, x1, y1)))
        return boxes

    def bbox(self):
        box = self.gds.bounding_box()
        if box is None:
            return None
        return tuple(round(v * 1000) for v in (*box[0], *box[1]))

    def write(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.gds, *self.gds.dependencies(True))
        library.write_gds(str(path))
