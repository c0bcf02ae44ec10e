"""NMOS devices in one p-well isolated by nBuLay, with a body tap ring, an n-ring and a p+ guard ring."""

import klayout.db as db

from .device import ParameterError, device
from .shapes import Drawing, Primitive, Terminal, nm

TAP_WIDTH = 300
GUARD_WIDTH = 300
IMPLANT_ENCLOSURE = 80
# The n-ring follows the kit's isolbox: an NWell ring 1.05 um wide whose inner 0.65 um lies on nBuLay.
RING_WIDTH = 1050
BURIED_INSET = 400
RING_TIE_ENCLOSURE = 240
RING_TO_GUARD = 300


def isolated_well(kit, layout, specs, body, ring, guard, name="isowell"):
    """Place the NMOS devices of specs in a row in one isolated p-well. Every device's body must be the net body."""
    if not specs:
        raise ParameterError("an isolated well needs at least one device")
    for spec in specs:
        if spec.kind != "nmos":
            raise ParameterError(f"{spec.name} is a {spec.kind}: an isolated p-well holds NMOS only")
        if spec.body != body:
            raise ParameterError(f"{spec.name} has its body on {spec.body}, not on the well's net {body}")
    if len({body, ring, guard}) != 3:
        raise ParameterError(f"body, ring and guard must be three nets, not {body}, {ring}, {guard}")

    device_gap = _up(nm(kit.rule("pSD_b")) + 50)
    tap_gap = _up(nm(kit.rule("pSD_b")) + IMPLANT_ENCLOSURE + 50)
    # nmosi.b asks 1.24 um of nBuLay around the body tap, and the nBuLay ends 0.65 um past the NWell's inner edge.
    tap_to_ring = _up(max(_um(kit.params["nmosi_c"]), _um(kit.params["nmosi_b"]) - (RING_WIDTH - BURIED_INSET)))

    cell = layout.create_cell(name)
    draw = Drawing(kit, cell)
    terminals, x = [], 0
    for spec in specs:
        placed = device(kit, layout, spec)
        box = placed.cell.bbox()
        trans = db.Trans(db.Vector(x - box.left, -box.bottom))
        cell.insert(db.CellInstArray(placed.cell.cell_index(), trans))
        terminals += placed.placed(trans)
        x += box.width() + device_gap
    inner = cell.bbox()

    # body tap ring
    taps = inner.enlarged(tap_gap + TAP_WIDTH, tap_gap + TAP_WIDTH)
    _tap_ring(kit, draw, taps, TAP_WIDTH, p_type=True, implant_enclosure=IMPLANT_ENCLOSURE)
    terminals.append(Terminal(body, "Metal1", _ring_side(taps, TAP_WIDTH)))

    # n-ring on nBuLay
    well_inner = taps.enlarged(tap_to_ring, tap_to_ring)
    well_outer = well_inner.enlarged(RING_WIDTH, RING_WIDTH)
    draw.ring("NWell", well_outer, RING_WIDTH)
    draw.box("nBuLay", well_outer.enlarged(-BURIED_INSET, -BURIED_INSET))
    tie = well_outer.enlarged(-RING_TIE_ENCLOSURE, -RING_TIE_ENCLOSURE)
    _tap_ring(kit, draw, tie, RING_WIDTH - 2 * RING_TIE_ENCLOSURE, p_type=False)
    terminals.append(Terminal(ring, "Metal1", _ring_side(tie, RING_WIDTH - 2 * RING_TIE_ENCLOSURE)))

    # guard ring
    outer = well_outer.enlarged(RING_TO_GUARD + GUARD_WIDTH, RING_TO_GUARD + GUARD_WIDTH)
    _tap_ring(kit, draw, outer, GUARD_WIDTH, p_type=True, implant_enclosure=IMPLANT_ENCLOSURE)
    terminals.append(Terminal(guard, "Metal1", _ring_side(outer, GUARD_WIDTH)))
    return Primitive(cell, terminals)


def _um(text):
    return nm(float(str(text).rstrip("u")))


def _up(value, step=50):
    return step * -(-value // step)


def _tap_ring(kit, draw, outer, width, p_type, implant_enclosure=0):
    draw.ring("Activ", outer, width)
    draw.ring("Metal1", outer, width)
    draw.contact_ring(outer, width)
    if p_type:
        draw.ring("pSD", outer.enlarged(implant_enclosure, implant_enclosure), width + 2 * implant_enclosure)


def _ring_side(outer, width):
    """The ring's bottom side, as the metal that a terminal names."""
    return db.Box(outer.left, outer.bottom, outer.right, outer.bottom + width)
