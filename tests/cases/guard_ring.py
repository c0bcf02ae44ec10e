"""Layouts for the guard-ring check, drawn with the library and then cut where a case needs a fault.

The body tap cases were first extracted by Magic with signoff extract, on tap_layout(kit, left=d) for an
NMOS of w = 1 um and l = 0.13 um. For d of 1.1, 1.105, 1.5, 3, 20, 20.005 and 25 um Magic gave the same line,

    X0 D G S B sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0

so the body reached the tap's net B at every distance, although Magic's drawn p-well splits at 1.105 um.
With the NWell bar of split_layout between tap and NMOS the body became a net of its own (w_n200_n208#).
For d = 1.5 um the body's node in Magic's flat.ext was "pw 494760 2836", an area and a perimeter in
Magic's 5 nm units, which is 12.369 um2 and 14.18 um.
"""

import klayout.db as db

from obelo.device import DeviceSpec, device
from obelo.moscap import CapacitorSpec, mos_capacitor
from obelo.wells import (BURIED_INSET, GUARD_WIDTH, IMPLANT_ENCLOSURE, RING_TIE_ENCLOSURE, RING_TO_GUARD,
                           RING_WIDTH, TAP_WIDTH, isolated_well)
from obelo.shapes import Drawing, nm

GROUND = "GND"
SMALL = [DeviceSpec("nmos", 1.0, 0.13, name="M1", body="B")]
# Two wide devices give ring sides over 20 um long, room for a 12 um contact gap.
WIDE = [DeviceSpec("nmos", 30.0, 0.13, 10, name="M1", body="B"),
        DeviceSpec("nmos", 30.0, 0.13, 10, name="M2", body="B")]
RING_GAP = 600
AREA_LAYERS = ("Activ", "pSD", "Metal1", "NWell", "nBuLay")


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def write(layout, path):
    layout.write(str(path))
    return path


def label(kit, cell, layer, text, box):
    shapes = cell.shapes(cell.layout().layer(*kit.layer(f"{layer}.text")))
    shapes.insert(db.Text(text, db.Trans(box.center().to_v())))


def region(kit, cell, name):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*kit.layer(name)))).merged()


# isolated well as built

def isolated(kit, specs=SMALL, name="isowell_test", ground=GROUND):
    layout = new_layout()
    well = isolated_well(kit, layout, specs, "B", "ISO", "GND", name)
    for terminal in well.terminals:
        text = ground if terminal.net == "GND" else terminal.net
        if text:
            label(kit, well.cell, terminal.layer, text, terminal.box)
    return layout, well.cell


# MOS capacitor as built

SMALL_CAPACITOR = CapacitorSpec(w=20.0, l=2.0, fingers=4, gate="G", plate="K")
# Six rows of eight 10 um x 10 um fingers: without the tap strip under each row, the middle of the third row lies
# more than 25 um from the ring's taps.
LARGE_CAPACITOR = CapacitorSpec(w=480.0, l=10.0, fingers=48, gate="G", plate="K", rows=6)


def capacitor(kit, spec=SMALL_CAPACITOR, name="moscap_test", ground=GROUND):
    layout = new_layout()
    drawn = mos_capacitor(kit, layout, spec, "GND", name)
    for terminal in drawn.terminals:
        label(kit, drawn.cell, terminal.layer, ground if terminal.net == "GND" else terminal.net, terminal.box)
    return layout, drawn.cell


def delete_row_taps(kit, layout):
    """Clear the p+ tap strip under each row of a capacitor, with its contacts."""
    row = next(cell for cell in layout.each_cell() if cell.name.startswith("moscap_row_"))
    taps = db.Region(row.shapes(layout.layer(*kit.layer("Activ"))))
    contacts = row.shapes(layout.layer(*kit.layer("Cont")))
    kept = db.Region(contacts).not_interacting(taps)
    contacts.clear()
    contacts.insert(kept)
    for name in ("Activ", "pSD"):
        row.shapes(layout.layer(*kit.layer(name))).clear()


def rings(kit, cell):
    """The closed Activ rings of a cell from the inside out, each as (outer box, width)."""
    found = []
    for polygon in region(kit, cell, "Activ").each():
        if polygon.holes():
            hole = db.Polygon(list(polygon.each_point_hole(0))).bbox()
            found.append((polygon.bbox(), (polygon.bbox().width() - hole.width()) // 2))
    return sorted(found, key=lambda ring: ring[0].area())


def bottom_side(outer, width):
    return db.Box(outer.left, outer.bottom, outer.right, outer.bottom + width)


def top_side(outer, width):
    return db.Box(outer.left, outer.top - width, outer.right, outer.top)


def across(outer, width, length):
    """A box across the middle of a ring's right side, length along the ring."""
    middle = outer.center().y
    return db.Box(outer.right - width - 100, middle - length // 2, outer.right + 100, middle - length // 2 + length)


# cuts

def cut(kit, cell, box, names=AREA_LAYERS):
    """Clear a box in the cell's own shapes, and every contact that touches it."""
    layout = cell.layout()
    for name in names + ("Cont",):
        shapes = cell.shapes(layout.layer(*kit.layer(name)))
        kept = db.Region(shapes)
        kept = kept.not_interacting(db.Region(box)) if name == "Cont" else kept - db.Region(box)
        shapes.clear()
        shapes.insert(kept)


def keep_inside(kit, cell, box, names=("Activ", "pSD", "Metal1", "Cont")):
    layout = cell.layout()
    for name in names:
        shapes = cell.shapes(layout.layer(*kit.layer(name)))
        kept = db.Region(shapes) & db.Region(box)
        shapes.clear()
        shapes.insert(kept)


def strap(kit, cell, box, text, vias=True):
    """A Metal2 strap over a Metal1 box, joined to it by Via1 or not, with a label on the strap."""
    draw = Drawing(kit, cell)
    draw.box("Metal2", box)
    if vias:
        draw.vias(box)
    label(kit, cell, "Metal2", text, box)


def delete_guard(kit, cell):
    keep_inside(kit, cell, region(kit, cell, "NWell").bbox())


def respace(kit, cell, outer, width, start, gap, side=bottom_side):
    """Move the contacts on one side of a ring so that, from the first contact at or right of start, the next
    one lies gap nm further on, edge to edge."""
    layout = cell.layout()
    size, space = nm(kit.rule("Cnt_a")), nm(kit.rule("Cnt_b"))
    shapes = cell.shapes(layout.layer(*kit.layer("Cont")))
    side = side(outer, width)
    contacts = sorted((box for box in (polygon.bbox() for polygon in db.Region(shapes).each())
                       if side.contains(box.p1) and side.contains(box.p2)), key=lambda box: box.left)
    anchor = next(box for box in contacts if box.left >= start)
    moved = db.Box(anchor.right + gap, anchor.bottom, anchor.right + gap + size, anchor.top)
    if moved.right > outer.right - width:
        raise ValueError(f"a gap of {gap} nm from {anchor} runs past the ring's side")
    cleared = db.Region(db.Box(anchor.right + 1, anchor.bottom, moved.right + space - 1, anchor.top))
    kept = db.Region(shapes).not_interacting(cleared)
    shapes.clear()
    shapes.insert(kept)
    shapes.insert(moved)
    return moved


# rings drawn around any content

def tap_ring(kit, draw, outer, width, p_type):
    draw.ring("Activ", outer, width)
    draw.ring("Metal1", outer, width)
    draw.contact_ring(outer, width)
    if p_type:
        draw.ring("pSD", outer.enlarged(IMPLANT_ENCLOSURE, IMPLANT_ENCLOSURE), width + 2 * IMPLANT_ENCLOSURE)


def isolate(kit, cell, inner, ground=GROUND):
    """An NWell ring on nBuLay with its n+ tie around inner, and a p+ guard ring outside, as the library draws them."""
    draw = Drawing(kit, cell)
    well_outer = inner.enlarged(RING_GAP + RING_WIDTH, RING_GAP + RING_WIDTH)
    draw.ring("NWell", well_outer, RING_WIDTH)
    draw.box("nBuLay", well_outer.enlarged(-BURIED_INSET, -BURIED_INSET))
    tie = well_outer.enlarged(-RING_TIE_ENCLOSURE, -RING_TIE_ENCLOSURE)
    tie_width = RING_WIDTH - 2 * RING_TIE_ENCLOSURE
    tap_ring(kit, draw, tie, tie_width, p_type=False)
    label(kit, cell, "Metal1", "ISO", bottom_side(tie, tie_width))
    return guard(kit, cell, well_outer, ground)


def guard(kit, cell, well, ground=GROUND, spacing=RING_TO_GUARD):
    draw = Drawing(kit, cell)
    outer = well.enlarged(spacing + GUARD_WIDTH, spacing + GUARD_WIDTH)
    tap_ring(kit, draw, outer, GUARD_WIDTH, p_type=True)
    if ground:
        label(kit, cell, "Metal1", ground, bottom_side(outer, GUARD_WIDTH))
    return outer


def strip(kit, cell, box, net):
    """A contacted p+ body tap."""
    draw = Drawing(kit, cell)
    enclosure = nm(kit.rule("Cnt_c"))
    draw.box("Activ", box)
    draw.contacts(box)
    metal = draw.box("Metal1", box.enlarged(-enclosure, -(enclosure - nm(kit.rule("M1_c1")))))
    draw.box("pSD", box.enlarged(IMPLANT_ENCLOSURE, IMPLANT_ENCLOSURE))
    label(kit, cell, "Metal1", net, metal)


def tap_layout(kit, left=None, right=None, name="tap_test", spec=SMALL[0]):
    """One NMOS without end taps in an isolated well, with a p+ body tap strip left and right of its diffusion at
    the given distances in um, or none."""
    layout = new_layout()
    cell = layout.create_cell(name)
    placed = device(kit, layout, spec, taps=False)
    cell.insert(db.CellInstArray(placed.cell.cell_index(), db.Trans()))
    for terminal in placed.terminals:
        label(kit, cell, terminal.layer, terminal.net, terminal.box)
    active = region(kit, placed.cell, "Activ").bbox()
    if left is not None:
        strip(kit, cell, db.Box(active.left - nm(left) - TAP_WIDTH, active.bottom, active.left - nm(left), active.top),
              spec.body)
    if right is not None:
        strip(kit, cell, db.Box(active.right + nm(right), active.bottom, active.right + nm(right) + TAP_WIDTH,
                                active.top), spec.body)
    isolate(kit, cell, cell.bbox())
    return layout, cell


def pmos_layout(kit, guarded=True, name="pmos_test"):
    layout = new_layout()
    cell = layout.create_cell(name)
    placed = device(kit, layout, DeviceSpec("pmos", 2.0, 0.13, name="M1"))
    cell.insert(db.CellInstArray(placed.cell.cell_index(), db.Trans()))
    for terminal in placed.terminals:
        label(kit, cell, terminal.layer, terminal.net, terminal.box)
    if guarded:
        guard(kit, cell, region(kit, cell, "NWell").bbox())
    return layout, cell


def two_guards(kit, inner_ground, outer_ground, name="two_guards"):
    """An isolated well with a second guard ring around the first, each labelled with its own net or none."""
    layout, cell = isolated(kit, name=name, ground=inner_ground or "FLOAT")
    outer = rings(kit, cell)[-1][0]
    guard(kit, cell, outer, outer_ground or "", spacing=nm(kit.rule("Act_b")) + 2 * IMPLANT_ENCLOSURE)
    return layout, cell


def split_layout(kit, name="split_test"):
    """A tap 3 um left of the NMOS with an NWell bar between them, across the whole isolated well."""
    layout, cell = tap_layout(kit, left=3.0, name=name)
    nmos = region(kit, cell, "Activ").interacting(region(kit, cell, "GatPoly")).bbox()
    well = region(kit, cell, "NWell").bbox()
    Drawing(kit, cell).box("NWell", db.Box(nmos.left - 2000, well.bottom, nmos.left - 1000, well.top))
    return layout, cell
