"""The guard-ring check, which reads a built GDS and flags isolated wells and n-wells whose rings or body taps
are missing, open or short of contacts."""

import argparse
import sys

import klayout.db as db

from ..kit import KitError, load_kit
from .gds import CONDUCTORS, LayoutError, number, read, verdict

# LU.c1 and LU.d1 allow 6 um of tie beyond a contact, so neighbouring contacts on a ring may lie
# 12 um apart, edge to edge.
TIE_REACH = 6.0
CONTACT_GAP = 2 * TIE_REACH
# Grow along a tie in steps under the Activ space (Act.b, 0.21 um), so that the reach cannot jump
# from one Activ shape to the next.
TIE_STEP = 0.2

# Magic extracts each connected piece of nBuLay that no NWell covers as one body net, however far
# apart its diffusions lie (signoff extract, tests/cases/guard_ring.py). We hold the distance to the
# body tap to LU.b instead, grown inside the p-well in the 0.5 um octagon steps of the kit's deck.
BODY_REACH = 20.0
BODY_STEP = 0.5
OCTAGON = 1

# Name the break of an open ring up to this wide.
OPENING = 1.0

METALS = tuple(name for name in CONDUCTORS if "Via" not in name)
LABEL_PURPOSES = ("text", "drawing", "label", "pin")
NEEDED = ("Activ", "pSD", "Cont", "Metal1")


class Flat:
    """The top cell of one layout, flattened, with the regions that the check reads."""

    def __init__(self, kit, layout, top, ground):
        self.kit, self.layout, self.top, self.ground = kit, layout, top, ground
        self.dbu = layout.dbu
        self.labels = self._labels(ground)
        layout.flatten(top.cell_index(), -1, True)

        self.activ = self.region("Activ")
        self.psd = self.region("pSD")
        self.poly = self.region("GatPoly")
        self.contacts = self.region("Cont", merged=False)
        self.metal1 = self.region("Metal1")
        self.nwell = self.region("NWell")
        self.nbulay = self.region("nBuLay")

        self.p_active = self.activ & self.psd
        self.n_active = self.activ - self.psd
        self.nmos = self.n_active.overlapping(self.poly)
        self._ground_metal = None

    def region(self, name, merged=True):
        index = self.layout.find_layer(*self.kit.layer(name))
        if index is None:
            return db.Region()
        region = db.Region(self.top.begin_shapes_rec(index))
        return region.merged() if merged else region

    def pwells(self, buried):
        """The isolated p-wells over one nBuLay region as Magic extracts them, each piece that no NWell covers."""
        return [db.Region(piece) for piece in (buried - self.nwell).each()]

    def missing(self):
        return [name for name in NEEDED if self.region(name).is_empty()]

    def units(self, um):
        return round(um / self.dbu)

    def place(self, point):
        return f"({number(point.x * self.dbu)}, {number(point.y * self.dbu)})"

    def _labels(self, text):
        """Top-cell labels of a name, as (metal, point), read before the cell is flattened."""
        found = []
        for metal in METALS:
            for purpose in LABEL_PURPOSES:
                key = f"{metal}.{purpose}"
                if key not in self.kit.layers:
                    continue
                index = self.layout.find_layer(*self.kit.layers[key])
                if index is None:
                    continue
                for shape in self.top.shapes(index).each(db.Shapes.STexts):
                    if shape.text_string == text:
                        found.append((metal, db.Point(shape.text_trans.disp.x, shape.text_trans.disp.y)))
        return found

    # connectivity

    def ground_metal(self):
        """Metal1 on the nets that carry a ground label, through the vias and metals above."""
        if self._ground_metal is None:
            extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
            layers = {name: extractor.make_layer(self.layout.layer(*self.kit.layer(name)), name)
                      for name in CONDUCTORS}
            for name in CONDUCTORS:
                extractor.connect(layers[name])
            for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
                extractor.connect(layers[lower], layers[upper])
            extractor.extract_netlist()

            nets = {}
            for metal, point in self.labels:
                net = extractor.probe_net(layers[metal], point)
                if net is not None:
                    nets[net.cluster_id] = net
            metal = db.Region()
            for net in nets.values():
                metal += extractor.shapes_of_net(net, layers["Metal1"], True)
            self._ground_metal = metal.merged()
        return self._ground_metal

    def contacted(self, region):
        """Contacts that lie wholly on region, with Metal1 over them."""
        return self.contacts.inside(region).inside(self.metal1)

    # rings

    def rings_around(self, region, target):
        """(ring, hole) for each polygon of region that holds all of target in one hole, innermost first."""
        box = target.bbox()
        found = []
        for polygon in region.each():
            for index in range(polygon.holes()):
                hole = db.Polygon(list(polygon.each_point_hole(index)))
                if box.inside(hole.bbox()) and (target - db.Region(hole)).is_empty():
                    found.append((db.Region(polygon), hole))
        return sorted(found, key=lambda pair: pair[1].area())

    def openings(self, region, target):
        """Where region would close around target if gaps up to OPENING wide were bridged."""
        half = self.units(OPENING) // 2
        closed = region.sized(half).merged().sized(-half).merged()
        target = target - closed
        if target.is_empty():
            return []
        for ring, _ in self.rings_around(closed, target):
            return [self.place(piece.bbox().center()) for piece in (ring - region).each()][:3]
        return []

    def tie_gaps(self, tie, contacts):
        """Places along a tie farther than TIE_REACH from every contact, each with the contact spacing in um
        that it implies."""
        step = self.units(TIE_STEP)
        reached = contacts & tie
        for _ in range(round(TIE_REACH / TIE_STEP)):
            reached = (reached.sized(step) & tie).merged()
        edges = tie.edges()
        gaps = []
        for piece in (tie - reached).merged().each():
            along = (db.Region(piece).edges() & edges).length() / 2
            gaps.append((piece.bbox().center(), CONTACT_GAP + along * self.dbu))
        return sorted(gaps, key=lambda gap: (gap[0].x, gap[0].y))

    def far_from(self, well, taps, diffusion):
        """The diffusions in a p-well that lie more than BODY_REACH from every tap, measured inside the well."""
        reached = taps & well
        for _ in range(round(BODY_REACH / BODY_STEP)):
            reached = (reached.sized(self.units(BODY_STEP), OCTAGON) & well).merged()
        return diffusion.not_interacting(reached)


def _open(openings):
    return f", open at {' and '.join(openings)}" if openings else ""


# judgement

def judge(flat):
    """The findings on one flattened layout, each a sentence that names a place in um."""
    findings = []
    for polygon in flat.nbulay.each():
        buried = db.Region(polygon)
        name = f"nBuLay at {flat.place(polygon.bbox().center())}"
        findings += _isolation(flat, buried, name)
        findings += _body_taps(flat, buried, name)
        findings += _guard(flat, (buried + flat.nwell.interacting(buried)).merged(), name)
    for polygon in flat.nwell.not_interacting(flat.nbulay).each():
        findings += _guard(flat, db.Region(polygon), f"NWell at {flat.place(polygon.bbox().center())}")
    return findings


def _isolation(flat, buried, name):
    overlap = (flat.nwell & buried).merged()
    rings = [polygon for polygon in overlap.each() if polygon.holes()]
    if not rings:
        return [f"{name} has no closed NWell ring over it"
                + _open(flat.openings(overlap, buried - flat.nwell))]

    findings = []
    enclosed = db.Region()
    for ring in rings:
        holes = db.Region([db.Polygon(list(ring.each_point_hole(index))) for index in range(ring.holes())])
        enclosed += holes
        ties = flat.n_active & flat.nwell.interacting(db.Region(ring))
        findings += _ring(flat, ties, holes, f"n+ tie of {name}", f"NWell ring of {name} has no closed n+ tie")
    for piece in (buried - flat.nwell).not_inside(enclosed.merged()).interacting(flat.activ).each():
        findings.append(f"{name} has diffusion at {flat.place(piece.bbox().center())} outside its closed NWell ring")
    return findings


def _body_taps(flat, buried, name):
    findings = []
    taps = flat.p_active.interacting(flat.contacted(flat.p_active))
    for well in flat.pwells(buried):
        nmos = flat.nmos.interacting(well)
        if nmos.is_empty():
            continue
        here = taps.interacting(well)
        if here.is_empty():
            for diffusion in nmos.each():
                findings.append(f"NMOS at {flat.place(diffusion.bbox().center())} in {name} has no contacted body tap "
                                "in its p-well")
            continue
        for diffusion in flat.far_from(well, here, nmos).each():
            findings.append(f"NMOS at {flat.place(diffusion.bbox().center())} in {name} lies more than "
                            f"{number(BODY_REACH)} um from the body tap of its p-well (LU.b)")
    return findings


def _guard(flat, well, name):
    substrate = (flat.p_active - flat.nwell - flat.nbulay).merged()
    return _ring(flat, substrate, well, f"guard ring of {name}", f"{name} has no closed guard ring on {flat.ground}",
                 ground=True)


def _ring(flat, region, target, name, missing, ground=False):
    """Findings on the closed rings of region around target. There are none when one ring is contacted all
    along, and otherwise they are those of the innermost ring."""
    rings = flat.rings_around(region, target)
    if not rings:
        return [missing + _open(flat.openings(region, target))]
    results = [_ring_faults(flat, ring, name, ground) for ring, _ in rings]
    return [] if any(not faults for faults in results) else results[0]


def _ring_faults(flat, ring, name, ground):
    contacts = flat.contacted(ring)
    if contacts.is_empty():
        return [f"{name} has no contacts under Metal1"]
    if ground:
        contacts = contacts.inside(flat.ground_metal())
        if contacts.is_empty():
            return [f"{name} is not connected to {flat.ground}"]
    on = f" on {flat.ground}" if ground else ""
    return [f"{name} has contacts{on} {number(gap)} um apart at {flat.place(point)}, over the "
            f"{number(CONTACT_GAP)} um that LU.c1 and LU.d1 allow"
            for point, gap in flat.tie_gaps(ring, contacts)]


# command

def check_file(kit, path, ground="GND"):
    """The cell name and the findings of one GDS file. Raises LayoutError when the file cannot be judged."""
    layout, top = read(path)
    flat = Flat(kit, layout, top, ground)
    if flat.nbulay.is_empty() and flat.nwell.is_empty():
        return top.name, None
    missing = flat.missing()
    if missing:
        has = " and ".join(name for name, region in (("nBuLay", flat.nbulay), ("NWell", flat.nwell))
                           if not region.is_empty())
        lacking = " or ".join(filter(None, [", ".join(missing[:-1]), missing[-1]]))
        raise LayoutError(f"{path}: {top.name} has {has} but no {lacking}, so its wells cannot be judged")
    return top.name, judge(flat)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m obelo.checks.guard_ring",
                                     description="Check the wells and guard rings of built GDS files.")
    parser.add_argument("files", nargs="+", metavar="FILE.gds")
    parser.add_argument("--ground", default="GND", help="the top-cell label of the guard rings' net (default GND)")
    options = parser.parse_args(argv)

    try:
        kit = load_kit()
    except KitError as error:
        print(f"guard-ring check: {error}", file=sys.stderr)
        return 2

    findings, failed = 0, 0
    for path in options.files:
        try:
            cell, found = check_file(kit, path, options.ground)
        except LayoutError as error:
            print(f"guard-ring check: {error}", file=sys.stderr)
            failed += 1
            continue
        if found is None:
            print(f"{path}: {cell}: no nBuLay and no NWell, nothing found to check")
            continue
        for finding in found:
            print(f"{path}: {cell}: {finding}")
        findings += len(found)

    return verdict("guard-ring check", findings, failed, len(options.files))


if __name__ == "__main__":
    sys.exit(main())
