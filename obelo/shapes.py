"""Terminals, primitives and the drawing steps that every primitive shares. Coordinates are in nm."""

from dataclasses import dataclass, field

import klayout.db as db

GRID = 5

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# cut layer, size, space, enclosure by the lower metal, enclosure by the upper metal (rule names)
VIAS = {
    "Metal1": ("Via1", "V1_a", "V1_b1", "V1_c1", "V1_c1"),
    "Metal2": ("Via2", "Vn_a", "Vn_b1", "Vn_c1", "Vn_c1"),
    "Metal3": ("Via3", "Vn_a", "Vn_b1", "Vn_c1", "Vn_c1"),
    "Metal4": ("Via4", "Vn_a", "Vn_b1", "Vn_c1", "Vn_c1"),
    "Metal5": ("TopVia1", "TV1_a", "TV1_b", "TV1_c", "TV1_d"),
    "TopMetal1": ("TopVia2", "TV2_a", "TV2_b", "TV2_c", "TV2_d"),
}


def snap(value, step=GRID):
    """The largest multiple of step at or below value."""
    return int(step * (value // step))


def snap_up(value, step=GRID):
    """The least multiple of step at or above value."""
    return int(step * -(-value // step))


def merged_boxes(kit, cell, name):
    """The bounding boxes of a layer's merged shapes under a cell, left to right."""
    region = db.Region(cell.begin_shapes_rec(cell.layout().layer(*kit.layer(name))))
    return sorted((box.bbox() for box in region.merged().each()), key=lambda box: (box.left, box.bottom))


def nm(um):
    """um to nm, on the 5 nm grid."""
    value = round(um * 1000)
    return int(GRID * round(value / GRID))


@dataclass
class Terminal:
    net: str
    layer: str
    box: db.Box
    role: str = ""

    def transformed(self, trans):
        return Terminal(self.net, self.layer, self.box.transformed(trans), self.role)


@dataclass
class Primitive:
    cell: db.Cell
    terminals: list = field(default_factory=list)

    def on(self, net):
        return [terminal for terminal in self.terminals if terminal.net == net]

    def nets(self):
        return sorted({terminal.net for terminal in self.terminals})

    def placed(self, trans):
        return [terminal.transformed(trans) for terminal in self.terminals]


def row(top, primitives, gap):
    """Place primitives left to right, gap apart, bottoms aligned at zero. Returns their terminals."""
    terminals, x = [], 0
    for primitive in primitives:
        box = primitive.cell.bbox()
        trans = db.Trans(db.Vector(x - box.left, -box.bottom))
        top.insert(db.CellInstArray(primitive.cell.cell_index(), trans))
        terminals += primitive.placed(trans)
        x += box.width() + gap
    return terminals


class Drawing:
    """Draws kit layers into one cell."""

    def __init__(self, kit, cell):
        self.kit, self.cell, self.layout = kit, cell, cell.layout()

    def index(self, name):
        return self.layout.layer(*self.kit.layer(name))

    def box(self, name, box):
        if any(value % GRID for value in (box.left, box.bottom, box.right, box.top)):
            raise ValueError(f"the {name} box {box} is off the {GRID} nm grid")
        self.cell.shapes(self.index(name)).insert(box)
        return box

    def region(self, name, region):
        self.cell.shapes(self.index(name)).insert(region)

    def label(self, metal, text, point):
        self.cell.shapes(self.index(f"{metal}.text")).insert(db.Text(text, db.Trans(point)))

    def cuts(self, name, box, size, space, enclosure=0):
        """The most cuts of one size that fit in a box, centred."""
        inner = box.enlarged(-enclosure, -enclosure)
        columns = (inner.width() + space) // (size + space)
        rows = (inner.height() + space) // (size + space)
        if columns < 1 or rows < 1:
            raise ValueError(f"no {name} cut of {size} nm fits in {box} with {enclosure} nm enclosure")
        width, height = columns * (size + space) - space, rows * (size + space) - space
        left = inner.left + snap((inner.width() - width) // 2)
        bottom = inner.bottom + snap((inner.height() - height) // 2)
        shapes = self.cell.shapes(self.index(name))
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * (size + space), bottom + row * (size + space)
                shapes.insert(db.Box(x, y, x + size, y + size))
        return columns * rows

    def contacts(self, box, enclosure=None):
        kit = self.kit
        return self.cuts("Cont", box, nm(kit.rule("Cnt_a")), nm(kit.rule("Cnt_b")),
                         nm(kit.rule("Cnt_c")) if enclosure is None else enclosure)

    def vias(self, box):
        """Via1 in a box that both metals cover with the end-cap enclosure."""
        kit = self.kit
        return self.cuts("Via1", box, nm(kit.rule("V1_a")), nm(kit.rule("V1_b1")), nm(kit.rule("V1_c1")))

    def stack(self, box, lower, upper):
        """The box on every metal from lower to upper, with the most vias that fit between each pair."""
        first, last = METALS.index(lower), METALS.index(upper)
        if first > last:
            raise ValueError(f"{lower} lies above {upper}")
        kit, count = self.kit, 0
        for metal in METALS[first:last + 1]:
            self.box(metal, box)
        for metal in METALS[first:last]:
            cut, size, space, below, above = VIAS[metal]
            enclosure = max(nm(kit.rule(below)), nm(kit.rule(above)))
            count += self.cuts(cut, box, nm(kit.rule(size)), nm(kit.rule(space)), enclosure)
        return count

    def path(self, name, points, width):
        """A Manhattan wire through points, each segment's ends grown by half the width."""
        half = width // 2
        boxes = []
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise ValueError(f"the {name} segment from {(x1, y1)} to {(x2, y2)} is not straight")
            boxes.append(self.box(name, db.Box(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + width - half,
                                               max(y1, y2) + width - half)))
        return boxes

    def ring(self, name, outer, width):
        """A closed ring inside the box outer."""
        inner = outer.enlarged(-width, -width)
        if inner.empty() or inner.width() <= 0 or inner.height() <= 0:
            raise ValueError(f"a {name} ring of {width} nm does not fit in {outer}")
        self.region(name, db.Region(outer) - db.Region(inner))
        return inner

    def contact_ring(self, outer, width):
        """Contacts along the centre line of a ring of the given width."""
        size, space = nm(self.kit.rule("Cnt_a")), nm(self.kit.rule("Cnt_b"))
        offset = (width - size) // 2
        line = outer.enlarged(-offset, -offset)
        count = 0
        for box in _ring_sides(line, size, space):
            count += self.cuts("Cont", box, size, space)
        return count


def _ring_sides(line, size, space):
    """Four strips one cut wide along a box, the side strips kept clear of the corner cuts."""
    bottom = db.Box(line.left, line.bottom, line.right, line.bottom + size)
    top = db.Box(line.left, line.top - size, line.right, line.top)
    left = db.Box(line.left, line.bottom + size + space, line.left + size, line.top - size - space)
    right = db.Box(line.right - size, line.bottom + size + space, line.right, line.top - size - space)
    return [bottom, top] + [side for side in (left, right) if side.height() >= size]
