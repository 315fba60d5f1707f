"""A klayout.db cell drawn in microns, with the vias, contact rows and port labels every primitive uses."""

import math

import klayout.db as db

from . import kit


class Box:
    """An axis-aligned rectangle in microns."""

    def __init__(self, x0, y0, x1, y1):
        self.x0, self.x1 = min(x0, x1), max(x0, x1)
        self.y0, self.y1 = min(y0, y1), max(y0, y1)

    @classmethod
    def around(cls, x, y, width, height):
        return cls(x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    @classmethod
    def of(cls, dbox):
        return cls(dbox.left, dbox.bottom, dbox.right, dbox.top)

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0),
                   max(self.x1, other.x1), max(self.y1, other.y1))

    def dbox(self):
        return db.DBox(kit.snap(self.x0), kit.snap(self.y0), kit.snap(self.x1), kit.snap(self.y1))

    def __repr__(self):
        return f"Box({self.x0:.3f}, {self.y0:.3f}, {self.x1:.3f}, {self.y1:.3f})"


def spread(start, stop, size, pitch):
    """Centres of equal squares filling [start, stop] at no less than pitch."""
    length = stop - start - size
    if length < -1e-9:
        return []
    count = int(math.floor(length / pitch + 1e-9)) + 1
    if count == 1:
        return [kit.snap((start + stop) / 2)]
    step = length / (count - 1)
    first = start + size / 2
    return [kit.snap(first + index * step) for index in range(count)]


class Drawing:
    """One top cell in a fresh layout; device cells are copied in from Magic's GDS."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = kit.DBU
        self.top = self.layout.create_cell(name)
        self.devices = {}

    def layer(self, spec):
        return self.layout.layer(*spec)

    def rect(self, spec, box):
        self.top.shapes(self.layer(spec)).insert(box.dbox())
        return box

    def region(self, spec, region):
        self.top.shapes(self.layer(spec)).insert(region)

    def label(self, spec, text, box):
        """Port label and pin shape on a metal box that is drawn in the top cell."""
        self.rect(spec, box)
        self.rect(kit.PIN[spec], box)
        trans = db.DTrans(db.DVector(kit.snap(box.cx), kit.snap(box.cy)))
        self.top.shapes(self.layer(kit.LABEL[spec])).insert(db.DText(text, trans))

    def device(self, gds_path):
        """Copy the top cell of Magic's GDS into this layout once; return the cell."""
        key = str(gds_path)
        if key not in self.devices:
            source = db.Layout()
            source.read(key)
            top = source.top_cell()
            cell = self.layout.create_cell(top.name)
            cell.copy_tree(top)
            self.devices[key] = cell
        return self.devices[key]

    def boxes(self, cell, spec):
        """Boxes of one layer drawn in cell itself, in microns."""
        index = self.layout.find_layer(*spec)
        if index is None:
            return []
        return [Box.of(shape.dbbox()) for shape in cell.shapes(index).each()]

    def place(self, cell, x, y):
        trans = db.DCplxTrans(1, 0, False, kit.snap(x), kit.snap(y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def via1(self, x, y):
        """via1 with met1 and met2 pads, long in x."""
        self.rect(kit.VIA1, Box.around(x, y, kit.VIA1_SIZE, kit.VIA1_SIZE))
        pad = kit.VIA1_SIZE + 2 * kit.MET1_OVER_VIA1
        self.rect(kit.MET1, Box.around(x, y, pad, kit.MET1_STUB))
        self.rect(kit.MET2, Box.around(x, y, pad, kit.MET1_STUB))

    def via2(self, x, y):
        """via2 with met2 and met3 pads."""
        self.rect(kit.VIA2, Box.around(x, y, kit.VIA2_SIZE, kit.VIA2_SIZE))
        self.rect(kit.MET2, Box.around(x, y, kit.VIA2_SIZE + 2 * kit.MET2_OVER_VIA2, 0.28))
        self.rect(kit.MET3, Box.around(x, y, kit.MET3_WIDTH, kit.MET3_WIDTH))

    def contact_row(self, spec, size, pitch, box):
        """Squares of one contact layer along the long axis of box, centred across it."""
        if box.width >= box.height:
            for x in spread(box.x0, box.x1, size, pitch):
                self.rect(spec, Box.around(x, box.cy, size, size))
        else:
            for y in spread(box.y0, box.y1, size, pitch):
                self.rect(spec, Box.around(box.cx, y, size, size))

    def bbox(self):
        return Box.of(self.top.dbbox())

    def write(self, path):
        self.layout.write(str(path))
