"""Drawing helpers on klayout.db"""

import klayout.db as db

from .tech import GRID, LAYERS, PIN_LAYER, RULES


# a GDS boundary record of more points than this is longer than 0x8000 bytes
MAX_VERTICES = 4000


class GridError(ValueError):
    pass


def snap_down(value):
    """The grid point at or below value."""
    return value // GRID * GRID


def snap_up(value):
    """The grid point at or above value."""
    return -(-value // GRID) * GRID


def half_on_grid(value):
    """Half of value, rounded down to the grid."""
    return snap_down(value // 2)


def to_nm(value, name="value"):
    """Convert um to nm on the 5 nm grid, refusing values off the grid."""
    nm = round(value * 1000)
    if abs(value * 1000 - nm) > 1e-6 or nm % GRID:
        raise GridError(f"{name} = {value} um is off the {GRID} nm grid")
    return nm


class Drawing:
    """One top cell and its layers."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.name = name
        self.ports = []
        self._layers = {}

    def layer(self, name):
        if name not in self._layers:
            number, datatype = LAYERS[name]
            self._layers[name] = self.layout.layer(number, datatype)
        return self._layers[name]

    def rect(self, layer, x1, y1, x2, y2):
        for v in (x1, y1, x2, y2):
            if v % GRID:
                raise GridError(f"{layer} edge at {v} nm is off the grid")
        box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layer(layer)).insert(box)
        return box

    def polygon(self, layer, region):
        self.cell.shapes(self.layer(layer)).insert(region)

    def label(self, layer, text, x1, y1, x2, y2):
        """A port: pin shape and text on the pin purpose of a metal."""
        pin = PIN_LAYER[layer]
        self.rect(pin, x1, y1, x2, y2)
        x = half_on_grid(x1 + x2)
        y = half_on_grid(y1 + y2)
        self.cell.shapes(self.layer(pin)).insert(db.Text(text, db.Trans(x, y)))
        if text not in self.ports:
            self.ports.append(text)

    def place(self, other, trans):
        """Copy every shape and label of another drawing, transformed."""
        for name, index in other._layers.items():
            target = self.cell.shapes(self.layer(name))
            for shape in other.cell.shapes(index).each():
                target.insert(shape, trans)
        for port in other.ports:
            if port not in self.ports:
                self.ports.append(port)

    def instance(self, other, trans):
        """Place another drawing's cell as a subcell under its own name, its
        shapes merged as the GDS writer leaves them."""
        cell = self.layout.cell(other.name)
        if cell is None:
            other.merge()
            cell = self.layout.create_cell(other.name)
            cell.copy_tree(other.cell)
        self.cell.insert(db.CellInstArray(cell.cell_index(), trans))

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.layer(layer)))

    def bbox(self):
        return self.cell.bbox()

    def merge(self):
        """Merge the shapes of every drawing layer."""
        for name, index in self._layers.items():
            if name.endswith("_pin"):
                continue
            shapes = self.cell.shapes(index)
            merged = db.Region(shapes)
            merged.merge()
            shapes.clear()
            shapes.insert(merged)

    def write(self, path):
        self.merge()

        # split polygons that a GDS record would hold only as unsigned
        options = db.SaveLayoutOptions()
        options.gds2_max_vertex_count = MAX_VERTICES
        self.layout.write(str(path), options)


def cut_row(start, stop, size, space, margin):
    """Positions of cuts of one size along [start, stop], centred."""
    room = stop - start - 2 * margin
    if room < size:
        return []
    count = (room - size) // (size + space) + 1
    used = count * size + (count - 1) * space
    first = start + margin + half_on_grid(room - used)
    return [first + i * (size + space) for i in range(count)]


def cuts(drawing, layer, box, size, space, margin_x, margin_y):
    """Fill a box with square cuts; returns how many."""
    x1, y1, x2, y2 = box
    xs = cut_row(x1, x2, size, space, margin_x)
    ys = cut_row(y1, y2, size, space, margin_y)
    for x in xs:
        for y in ys:
            drawing.rect(layer, x, y, x + size, y + size)
    return len(xs) * len(ys)


def licons(drawing, box, margin_x=0, margin_y=0):
    return cuts(drawing, "licon", box, RULES["licon.1"], RULES["licon.2"], margin_x, margin_y)


def mcons(drawing, box, margin_x=0, margin_y=0):
    return cuts(drawing, "mcon", box, RULES["ct.1"], RULES["ct.2"], margin_x, margin_y)


def vias(drawing, box, margin_x=0, margin_y=0):
    return cuts(drawing, "via", box, RULES["via.1a"], RULES["via.2"], margin_x, margin_y)


# A met3 spine that joins met2 straps through via2 stacks
SPINE_W = RULES["via2.1a"] + 2 * RULES["m3.4"] + 70


def via2_stack(drawing, box):
    """Via2 cuts where a met2 strap meets a met3 spine or hop."""
    return cuts(drawing, "via2", box, RULES["via2.1a"], RULES["via2.2"], RULES["via2.4a"], RULES["via2.4"] + 20)
