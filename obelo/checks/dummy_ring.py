"""The dummy-ring check, which reads a built GDS and flags MIM capacitor arrays that are not enclosed by dummy
MIM all along their edges, and MIM whose top plate has no Vmim cut to the metal above."""

import argparse
import sys

import klayout.db as db

from ..kit import KitError, load_kit
from .gds import CONDUCTORS, LayoutError, number, read, verdict

# obelo.array spaces its units 1.8 um across columns and 2.25 um across rows, and its ring strips the same.
# Units closer than this form one array, dummy units this close to an array join it, and MIM within this reach
# of an array's edge faces it.
REACH = 5.0

SIDES = ("left", "right", "bottom", "top")
# Region.sized takes (d, mode) for two numbers, so a growth in one direction names its mode.
SQUARE = 2


class Plates:
    """The MIM of one flattened layout, each piece with the nets of its two plates."""

    def __init__(self, kit, layout, top):
        self.kit, self.layout, self.top = kit, layout, top
        self.dbu = layout.dbu
        layout.flatten(top.cell_index(), -1, True)
        self.mim = self.region("MIM")

        extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        names = CONDUCTORS + ("MIM", "Vmim")
        self.layers = {name: extractor.make_layer(layout.layer(*kit.layer(name)), name) for name in names}
        for name in names:
            extractor.connect(self.layers[name])
        for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
            extractor.connect(self.layers[lower], self.layers[upper])
        # MIM is the top plate, joined to TopMetal1 by Vmim alone. It lies on Metal5 without touching it.
        extractor.connect(self.layers["MIM"], self.layers["Vmim"])
        extractor.connect(self.layers["Vmim"], self.layers["TopMetal1"])
        extractor.extract_netlist()
        self.extractor = extractor

    def region(self, name):
        index = self.layout.find_layer(*self.kit.layer(name))
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def units(self, um):
        return round(um / self.dbu)

    def place(self, box):
        return f"({number(box.center().x * self.dbu)}, {number(box.center().y * self.dbu)})"

    def size(self, box):
        return f"{number(box.width() * self.dbu)} x {number(box.height() * self.dbu)} um"

    def kind(self, piece):
        """'unit' for a capacitor between two nets, 'dummy' for one shorted to itself, 'open' for a top plate
        without a Vmim cut under TopMetal1, and 'unplated' for MIM without Metal5 under it."""
        point = inside(piece)
        bottom = self.extractor.probe_net(self.layers["Metal5"], point)
        if bottom is None:
            return "unplated"
        top = self.extractor.probe_net(self.layers["MIM"], point)
        if top is None or self.extractor.shapes_of_net(top, self.layers["TopMetal1"], True).is_empty():
            return "open"
        return "dummy" if top.cluster_id == bottom.cluster_id else "unit"


def inside(polygon):
    """A point inside a Manhattan polygon."""
    center = polygon.bbox().center()
    if polygon.inside(center):
        return center
    return polygon.decompose_trapezoids()[0].bbox().center()


def side_of(edge):
    """Which side of its array an outline edge lies on. A merged outline runs clockwise, with the outside on the
    left of each edge."""
    if edge.dx() == 0:
        return "left" if edge.dy() > 0 else "right"
    return "top" if edge.dx() > 0 else "bottom"


def closed(plates, region):
    """The region with every gap under REACH filled."""
    half = plates.units(REACH) // 2 + 1
    return region.sized(half, half, SQUARE).merged().sized(-half, -half, SQUARE).merged()


def arrays(plates, units, dummies, others):
    """The outline of each array, the units in it and the dummy units that joined it. Units closer than REACH to
    one another form one array, and other MIM inside the units' bounding box fills its place in it. A dummy of a
    unit's size, its bounding box as wide and as high as some unit's, joins an array within REACH of it, and so
    does the next one within REACH of that dummy. One-net MIM of any other size never joins, so ring strips and
    middle strips keep facing the array."""
    sizes = {(piece.bbox().width(), piece.bbox().height()) for piece in units.each()}
    spares = db.Region()
    for piece in dummies.each():
        if (piece.bbox().width(), piece.bbox().height()) in sizes:
            spares.insert(piece)

    found = []
    for block in closed(plates, units + spares).each():
        members = units.interacting(db.Region(block))
        # Dummy units with no unit in reach are no array, and face the arrays beside them like any other MIM.
        if members.is_empty():
            continue
        joined = spares.interacting(db.Region(block))
        inner = others.inside(db.Region(members.bbox()))
        for outline in closed(plates, members + joined + inner).each():
            found.append((outline, members.count(), joined.count()))
    return found


def unfaced(plates, outline, others):
    """For each edge of an array's outline, the spans along it that no other MIM faces within REACH, and whether
    any MIM faces it at all."""
    # Take the reach up to and including MIM whose edge lies exactly REACH away.
    reach = plates.units(REACH) + 1
    spans, facing_any = [], False
    for edge in db.Region(outline).edges().each():
        side = side_of(edge)
        strip = db.Edges(edge).extended_out(reach)
        facing = others & strip
        facing_any = facing_any or not facing.is_empty()
        across = (reach, 0) if side in ("left", "right") else (0, reach)
        covered = facing.sized(*across, SQUARE) & strip
        for gap in (strip - covered).merged().each():
            box = gap.bbox()
            spans.append((side, (box.bottom, box.top) if side in ("left", "right") else (box.left, box.right)))
    return sorted(spans, key=lambda span: (SIDES.index(span[0]), span[1])), facing_any


def judge(plates):
    """The findings on one layout, the number of arrays and the number of lone units."""
    findings, units, dummies = [], db.Region(), db.Region()
    for piece in plates.mim.each():
        box = piece.bbox()
        kind = plates.kind(piece)
        where = f"MIM at {plates.place(box)}, {plates.size(box)},"
        if kind == "unplated":
            findings.append(f"{where} has no Metal5 under it")
        elif kind == "open":
            findings.append(f"{where} has no Vmim cut under TopMetal1, so its top plate floats")
        elif kind == "unit":
            units.insert(piece)
        else:
            dummies.insert(piece)

    judged, lone = 0, 0
    others = plates.mim - units
    for outline, count, joined in arrays(plates, units, dummies, others):
        spans, faced = unfaced(plates, outline, others - db.Region(outline))
        if count == 1 and not joined and not faced:
            lone += 1
            continue
        judged += 1
        for side, (low, high) in spans:
            axis = "y" if side in ("left", "right") else "x"
            findings.append(f"MIM array of {count} unit{'s' if count != 1 else ''} at {plates.place(outline.bbox())} "
                            f"faces no MIM within {number(REACH)} um along its {side} edge from {axis} = "
                            f"{number(low * plates.dbu)} to {number(high * plates.dbu)} um")
    return findings, judged, lone


def check_file(kit, path):
    """The cell name, the findings, the arrays and the lone units of one GDS file. Raises LayoutError when
    the file cannot be judged."""
    layout, top = read(path)
    return (top.name,) + judge(Plates(kit, layout, top))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m obelo.checks.dummy_ring",
                                     description="Check the dummy MIM rings of the capacitor arrays in built GDS "
                                                 "files.")
    parser.add_argument("files", nargs="+", metavar="FILE.gds")
    options = parser.parse_args(argv)

    try:
        kit = load_kit()
    except KitError as error:
        print(f"dummy-ring check: {error}", file=sys.stderr)
        return 2

    findings, failed = 0, 0
    for path in options.files:
        try:
            cell, found, judged, lone = check_file(kit, path)
        except LayoutError as error:
            print(f"dummy-ring check: {error}", file=sys.stderr)
            failed += 1
            continue
        if not judged:
            alone = f" ({lone} lone MIM capacitor{'s' if lone != 1 else ''})" if lone else ""
            print(f"{path}: {cell}: no MIM capacitor array{alone}, nothing found to check")
        for finding in found:
            print(f"{path}: {cell}: {finding}")
        findings += len(found)

    return verdict("dummy-ring check", findings, failed, len(options.files))


if __name__ == "__main__":
    sys.exit(main())
