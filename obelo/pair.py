"""Cross-coupled transistor pair, interdigitated in one diffusion with a dummy finger at each end."""

from dataclasses import dataclass

import klayout.db as db

from .device import MODELS, DeviceSpec, ParameterError, check as check_device, pcell
from .kit import KitError
from .shapes import Drawing, Primitive, Terminal, merged_boxes, nm, snap_up

PATTERNS = ("ABBA", "ABAB")
# The poly bar of device A sits this far above the ends of the other gates, at least Gat.b.
GATE_BAR_CLEARANCE = 200
# The gate bar of device B sits this far below the source bar, clear of the dummies' gate contacts.
LOWER_BAR_GAP = 300


@dataclass(frozen=True)
class PairSpec:
    """Two equal transistors with a common source. A's gate is B's drain and B's gate is A's drain."""
    kind: str
    w: float
    l: float
    fingers: int
    names: tuple = ("M1", "M2")
    drains: tuple = ("U", "D")
    source: str = "S"
    body: str = "B"
    pattern: str = "ABBA"

    @property
    def name(self):
        return "_".join(self.names)

    @property
    def finger_width(self):
        return self.w / self.fingers

    @property
    def total_fingers(self):
        return 2 * self.fingers + 2

    def order(self):
        """The owner of each two-finger unit from left to right."""
        return [self.pattern[index % len(self.pattern)] for index in range(self.fingers)]


def min_finger(kit):
    """Two drain tracks side by side on Metal2, each on a Via1 pad."""
    pad = nm(kit.rule("V1_a")) + 2 * nm(kit.rule("V1_c1"))
    return (2 * pad + nm(kit.rule("Mn_b"))) / 1000


def check(kit, spec):
    if spec.kind not in MODELS:
        raise ParameterError(f"kind '{spec.kind}' is not one of {', '.join(MODELS)}")
    if spec.pattern not in PATTERNS:
        raise ParameterError(f"pattern '{spec.pattern}' is not one of {', '.join(PATTERNS)}")
    if not isinstance(spec.fingers, int) or isinstance(spec.fingers, bool) or spec.fingers < 2 or spec.fingers % 2:
        raise ParameterError(f"fingers = {spec.fingers!r} for each device: a pair needs an even number of at least 2, "
                             "because each drain is shared by two fingers of one device")
    if len(set(spec.drains)) != 2 or spec.source in spec.drains:
        raise ParameterError(f"drains {spec.drains} and source {spec.source} must be three nets")
    if spec.body in spec.drains:
        raise ParameterError(f"the body {spec.body} is one of the drains {spec.drains}")
    finger = spec.finger_width
    check_device(kit, whole(spec))
    if finger < min_finger(kit) - 1e-9:
        raise ParameterError(f"finger width w/fingers = {finger:.6g} um is under {min_finger(kit):.6g} um, "
                             "the least that holds both drain tracks")


def drain_diffusion(kit, spec):
    """Hand calculation of each device's drain area (um2) and perimeter (um) from the finger geometry.
    Each drain is an inner strip between two gates, Cnt.a plus Cnt.f on each side wide, shared by two fingers."""
    strip = kit.rule("Cnt_a") + 2 * kit.rule("Cnt_f")
    strips = spec.fingers // 2
    finger = spec.finger_width
    return strips * strip * finger, strips * 2 * (strip + finger)


def whole(spec):
    """The PCell device that holds both transistors and the dummies."""
    count = spec.total_fingers
    return DeviceSpec(spec.kind, spec.finger_width * count, spec.l, count, spec.name)


def pair(kit, layout, spec, name=None):
    """Draw the pair. Its terminals are both drain tracks (Metal2), the source bar (Metal1) and both gate bars
    (Metal1, on the other device's drain net). The body is left to the well around it."""
    check(kit, spec)
    count = spec.total_fingers
    cell = layout.create_cell(name or f"pair_{spec.name}")
    core = pcell(kit, layout, whole(spec))
    cell.insert(db.CellInstArray(core.cell_index(), db.Trans()))
    draw = Drawing(kit, cell)

    active = merged_boxes(kit, core, "Activ")
    gates = merged_boxes(kit, core, "GatPoly")
    strips = merged_boxes(kit, core, "Metal1")
    if len(active) != 1 or len(gates) != count or len(strips) != count + 1:
        raise KitError(f"the {spec.kind} PCell drew {len(active)} diffusions, {len(gates)} gates and {len(strips)} "
                       f"strips for {count} fingers")
    active = active[0]

    # roles of strips and gates
    order = spec.order()
    strip_owner = ["S"] * (count + 1)
    gate_owner = ["dummy"] + [owner for owner in order for _ in range(2)] + ["dummy"]
    for unit, owner in enumerate(order):
        strip_owner[2 + 2 * unit] = owner

    space_m1 = nm(kit.rule("M1_b"))
    cont = nm(kit.rule("Cnt_a"))
    poly_over_cont = nm(kit.rule("Cnt_d"))
    endcap = nm(kit.rule("M1_c1"))
    poly_space = nm(kit.rule("Gat_b"))
    bar_height = cont + 2 * endcap
    centre = [(gate.left + gate.right) // 2 for gate in gates]

    # source bar
    source_top = active.bottom - space_m1
    source_bar = draw.box("Metal1", db.Box(strips[0].left, source_top - bar_height, strips[-1].right, source_top))
    for strip, owner in zip(strips, strip_owner):
        if owner == "S":
            draw.box("Metal1", db.Box(strip.left, source_top - 10, strip.right, strip.bottom + 10))

    # dummy gates on the source bar
    pad = cont // 2 + poly_over_cont
    for index in (0, count - 1):
        gate = gates[index]
        contact = db.Box(centre[index] - cont // 2, source_bar.bottom + endcap, centre[index] + cont // 2,
                         source_bar.top - endcap)
        draw.box("Cont", contact)
        draw.box("GatPoly", db.Box(gate.left, contact.bottom - poly_over_cont, gate.right, gate.bottom + 10))
        draw.box("GatPoly", contact.enlarged(poly_over_cont, poly_over_cont))

    # gate bar of A above the diffusion
    upper_poly = max(gate.top for gate in gates) + max(GATE_BAR_CLEARANCE, poly_space)
    upper_contact = upper_poly + poly_over_cont
    bar_a = _gate_bar(draw, gates, centre, gate_owner, "A", upper_contact, cont, pad, poly_over_cont, endcap, up=True)

    # gate bar of B below the source bar
    lower_top = source_bar.bottom - LOWER_BAR_GAP
    lower_contact = lower_top - endcap - cont
    bar_b = _gate_bar(draw, gates, centre, gate_owner, "B", lower_contact, cont, pad, poly_over_cont, endcap, up=False)

    # drain tracks
    via = nm(kit.rule("V1_a"))
    via_pad = via + 2 * nm(kit.rule("V1_c1"))
    middle = (active.bottom + active.top) // 2
    offset = snap_up((via_pad + nm(kit.rule("Mn_b"))) / 2)
    levels = {"A": middle + offset, "B": middle - offset}
    tracks = {}
    for owner in "AB":
        level = levels[owner]
        pads = []
        for strip, role in zip(strips, strip_owner):
            if role != owner:
                continue
            middle_x = (strip.left + strip.right) // 2
            box = db.Box(middle_x - via_pad // 2, level - via_pad // 2, middle_x - via_pad // 2 + via_pad,
                         level - via_pad // 2 + via_pad)
            draw.box("Metal1", box)
            draw.vias(box)
            pads.append(box)
        tracks[owner] = db.Box(pads[0].left, pads[0].bottom, pads[-1].right, pads[0].top)

    # crossing: B's drain to A's gates at the right, A's drain to B's gates at the left
    space_m2 = nm(kit.rule("Mn_b"))
    right = max(active.right, bar_a.right, tracks["B"].right) + space_m2 + via_pad
    left = min(active.left, bar_b.left, tracks["A"].left) - space_m2 - via_pad
    tracks["B"] = draw.box("Metal2", db.Box(tracks["B"].left, tracks["B"].bottom, right, tracks["B"].top))
    tracks["A"] = draw.box("Metal2", db.Box(left - via_pad, tracks["A"].bottom, tracks["A"].right, tracks["A"].top))
    _jumper(kit, draw, bar_a, db.Box(right - via_pad, tracks["B"].bottom, right, tracks["B"].top), via_pad)
    _jumper(kit, draw, bar_b, db.Box(left - via_pad, tracks["A"].bottom, left, tracks["A"].top), via_pad)

    a, b = spec.drains
    terminals = [Terminal(a, "Metal2", tracks["A"], "drain"), Terminal(b, "Metal2", tracks["B"], "drain"),
                 Terminal(spec.source, "Metal1", source_bar, "source"),
                 Terminal(b, "Metal1", bar_a, "gate"), Terminal(a, "Metal1", bar_b, "gate")]
    return Primitive(cell, terminals)


def _gate_bar(draw, gates, centre, owners, owner, contact_bottom, cont, pad, poly_over_cont, endcap, up):
    mine = [index for index, who in enumerate(owners) if who == owner]
    contact_top = contact_bottom + cont
    for index in mine:
        draw.box("Cont", db.Box(centre[index] - cont // 2, contact_bottom, centre[index] + cont // 2, contact_top))
        gate = gates[index]
        if up:
            draw.box("GatPoly", db.Box(gate.left, gate.top - 10, gate.right, contact_bottom))
        else:
            draw.box("GatPoly", db.Box(gate.left, contact_top, gate.right, gate.bottom + 10))
    draw.box("GatPoly", db.Box(centre[mine[0]] - pad, contact_bottom - poly_over_cont, centre[mine[-1]] + pad,
                               contact_top + poly_over_cont))
    return draw.box("Metal1", db.Box(centre[mine[0]] - cont // 2 - endcap, contact_bottom - endcap,
                                     centre[mine[-1]] + cont // 2 + endcap, contact_top + endcap))


def _jumper(kit, draw, bar, track_end, via_pad):
    """Metal2 from the end of a drain track to a Via1 pad on the far end of a gate bar."""
    column = db.Box(track_end.left, min(track_end.bottom, bar.bottom), track_end.right, max(track_end.top, bar.top))
    draw.box("Metal2", column)
    if bar.top > track_end.top:
        landing = db.Box(track_end.left, bar.top - via_pad, track_end.right, bar.top)
    else:
        landing = db.Box(track_end.left, bar.bottom, track_end.right, bar.bottom + via_pad)
    draw.box("Metal1", landing)
    draw.box("Metal1", db.Box(min(bar.left, landing.left), bar.bottom, max(bar.right, landing.right), bar.top))
    draw.vias(landing)


def find_pairs(specs, pattern="ABBA"):
    """Group DeviceSpecs into cross-coupled pairs: equal size and kind, one source and one body, each gate on the
    other's drain. Returns the pairs and the devices left over, in the order given."""
    pairs, left, used = [], [], set()
    for first, a in enumerate(specs):
        if first in used:
            continue
        for second in range(first + 1, len(specs)):
            b = specs[second]
            if second in used or not _crossed(a, b):
                continue
            used.update((first, second))
            pairs.append(PairSpec(a.kind, a.w, a.l, a.fingers, (a.name, b.name), (a.drain, b.drain), a.source,
                                  a.body, pattern))
            break
        else:
            left.append(a)
    return pairs, left


def _crossed(a, b):
    same = (a.kind, a.w, a.l, a.fingers, a.source, a.body) == (b.kind, b.w, b.l, b.fingers, b.source, b.body)
    return same and a.gate == b.drain and b.gate == a.drain and a.drain != b.drain
