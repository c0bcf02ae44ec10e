"""Wells around rows of devices: NMOS in a p-well isolated by nBuLay, and PMOS in an n-well.
Each well has a contacted body tie ring and an outer p+ guard ring."""

import klayout.db as db

from .device import ChainSpec, DeviceSpec, ParameterError, chain, device
from .pair import PairSpec, pair
from .shapes import Drawing, Primitive, Terminal, nm, row, snap_up

TAP_WIDTH = 300
GUARD_WIDTH = 300
IMPLANT_ENCLOSURE = 80
# The n-ring follows the kit's isolbox: an NWell ring 1.05 um wide whose inner 0.65 um lies on nBuLay.
RING_WIDTH = 1050
BURIED_INSET = 400
RING_TIE_ENCLOSURE = 240
RING_TO_GUARD = 300
# An n-well's tie ring sits this far from the PMOS, clear of their pSD by more than pSD.d.
TIE_GAP = 300


def isolated_well(kit, layout, specs, body, ring, guard, name="isowell"):
    """Place the NMOS devices and pairs of specs in a row in one isolated p-well. Every body must be the net body.
    The n-ring may share the body's net, which ties the well to its ring."""
    _check(specs, "nmos", body, "an isolated p-well")
    if guard in (body, ring):
        raise ParameterError(f"the guard {guard} must differ from the body {body} and the ring {ring}")

    cell = layout.create_cell(name)
    terminals = _row(kit, layout, cell, specs)
    terminals += isolation_rings(kit, cell, cell.bbox(), body, ring, guard)
    return Primitive(cell, terminals)


def isolation_rings(kit, cell, inner, body, ring, guard):
    """Draw around the box inner a p+ body tap ring, an n-ring on nBuLay and a p+ guard ring. Returns their
    terminals, each ring's bottom side."""
    gap = tap_gap(kit)
    # nmosi.b asks 1.24 um of nBuLay around the body tap, and the nBuLay ends 0.65 um past the NWell's inner edge.
    tap_to_ring = snap_up(max(_um(kit.params["nmosi_c"]), _um(kit.params["nmosi_b"]) - (RING_WIDTH - BURIED_INSET)),
                          50)
    draw = Drawing(kit, cell)
    terminals = []

    # body tap ring
    taps = inner.enlarged(gap + TAP_WIDTH, gap + TAP_WIDTH)
    _tap_ring(kit, draw, taps, TAP_WIDTH, p_type=True, implant_enclosure=IMPLANT_ENCLOSURE)
    terminals.append(Terminal(body, "Metal1", _ring_side(taps, TAP_WIDTH), "body"))

    # n-ring on nBuLay
    well_inner = taps.enlarged(tap_to_ring, tap_to_ring)
    well_outer = well_inner.enlarged(RING_WIDTH, RING_WIDTH)
    draw.ring("NWell", well_outer, RING_WIDTH)
    draw.box("nBuLay", well_outer.enlarged(-BURIED_INSET, -BURIED_INSET))
    tie = well_outer.enlarged(-RING_TIE_ENCLOSURE, -RING_TIE_ENCLOSURE)
    _tap_ring(kit, draw, tie, RING_WIDTH - 2 * RING_TIE_ENCLOSURE, p_type=False)
    terminals.append(Terminal(ring, "Metal1", _ring_side(tie, RING_WIDTH - 2 * RING_TIE_ENCLOSURE), "ring"))

    # guard ring
    outer = well_outer.enlarged(RING_TO_GUARD + GUARD_WIDTH, RING_TO_GUARD + GUARD_WIDTH)
    _tap_ring(kit, draw, outer, GUARD_WIDTH, p_type=True, implant_enclosure=IMPLANT_ENCLOSURE)
    terminals.append(Terminal(guard, "Metal1", _ring_side(outer, GUARD_WIDTH), "guard"))
    return terminals


def n_well(kit, layout, specs, body, guard, name="nwell"):
    """Place the PMOS devices and pairs of specs in a row in one n-well tied to body, which may be the guard's net."""
    _check(specs, "pmos", body, "an n-well")

    cell = layout.create_cell(name)
    draw = Drawing(kit, cell)
    terminals = _row(kit, layout, cell, specs)
    inner = cell.bbox()

    # n+ tie ring
    tie = inner.enlarged(TIE_GAP + TAP_WIDTH, TIE_GAP + TAP_WIDTH)
    _tap_ring(kit, draw, tie, TAP_WIDTH, p_type=False)
    terminals.append(Terminal(body, "Metal1", _ring_side(tie, TAP_WIDTH), "body"))
    well = tie.enlarged(nm(kit.rule("NW_e")), nm(kit.rule("NW_e")))
    draw.box("NWell", well)

    # guard ring
    outer = well.enlarged(RING_TO_GUARD + GUARD_WIDTH, RING_TO_GUARD + GUARD_WIDTH)
    _tap_ring(kit, draw, outer, GUARD_WIDTH, p_type=True, implant_enclosure=IMPLANT_ENCLOSURE)
    terminals.append(Terminal(guard, "Metal1", _ring_side(outer, GUARD_WIDTH), "guard"))
    return Primitive(cell, terminals)


def substrate_row(kit, layout, specs, guard, name="substrate"):
    """Place NMOS devices and chains whose bodies are on the guard net in a row in the substrate, inside one
    contacted p+ tap ring on the guard net."""
    _check(specs, "nmos", guard, "a substrate row")

    cell = layout.create_cell(name)
    draw = Drawing(kit, cell)
    terminals = _row(kit, layout, cell, specs)
    inner = cell.bbox()

    # tap ring, as far from the n+ diffusion as an isolated well's body tap
    gap = tap_gap(kit)
    outer = inner.enlarged(gap + GUARD_WIDTH, gap + GUARD_WIDTH)
    _tap_ring(kit, draw, outer, GUARD_WIDTH, p_type=True, implant_enclosure=IMPLANT_ENCLOSURE)
    terminals.append(Terminal(guard, "Metal1", _ring_side(outer, GUARD_WIDTH), "guard"))
    return Primitive(cell, terminals)


def tap_gap(kit):
    """The space from n+ diffusion to a p+ tap, whose pSD keeps pSD.b from the diffusion."""
    return snap_up(nm(kit.rule("pSD_b")) + IMPLANT_ENCLOSURE + 50, 50)


def _check(specs, kind, body, what):
    if not specs:
        raise ParameterError(f"{what} needs at least one device")
    for spec in specs:
        if not isinstance(spec, (DeviceSpec, PairSpec, ChainSpec)):
            raise ParameterError(f"{spec!r} is neither a device, a pair nor a chain")
        if spec.kind != kind:
            raise ParameterError(f"{spec.name} is a {spec.kind}: {what} holds {kind.upper()} only")
        if spec.body != body:
            raise ParameterError(f"{spec.name} has its body on {spec.body}, not on the well's net {body}")


def _row(kit, layout, cell, specs):
    """Devices and pairs side by side, pSD.b apart."""
    makers = {PairSpec: pair, ChainSpec: chain, DeviceSpec: device}
    placed = [makers[type(spec)](kit, layout, spec) for spec in specs]
    return row(cell, placed, snap_up(nm(kit.rule("pSD_b")) + 50, 50))


def _um(text):
    return nm(float(str(text).rstrip("u")))


def _tap_ring(kit, draw, outer, width, p_type, implant_enclosure=0):
    draw.ring("Activ", outer, width)
    draw.ring("Metal1", outer, width)
    draw.contact_ring(outer, width)
    if p_type:
        draw.ring("pSD", outer.enlarged(implant_enclosure, implant_enclosure), width + 2 * implant_enclosure)


def _ring_side(outer, width):
    """The ring's bottom side, as the metal that a terminal names."""
    return db.Box(outer.left, outer.bottom, outer.right, outer.bottom + width)
