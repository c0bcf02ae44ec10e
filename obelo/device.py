"""One MOS transistor through the kit's PCell, with gate contacts, straps and end taps."""

from dataclasses import dataclass

import klayout.db as db

from .kit import KitError
from .shapes import GRID, Drawing, Primitive, Terminal, merged_boxes, nm

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
KINDS = {model: kind for kind, model in MODELS.items()}

# Our strap needs room for a Via1 pad inside each finger.
MIN_STRAPPED_FINGER = 0.3
TAP_GAP = 270
TAP_WIDTH = 300


class ParameterError(KitError):
    pass


@dataclass(frozen=True)
class DeviceSpec:
    kind: str
    w: float
    l: float
    fingers: int = 1
    name: str = "M1"
    drain: str = "D"
    gate: str = "G"
    source: str = "S"
    body: str = "B"

    @property
    def finger_width(self):
        return self.w / self.fingers

    @property
    def model(self):
        return MODELS[self.kind]


@dataclass(frozen=True)
class ChainSpec:
    """Fingers of one diffusion in series, gates tied. The strips between the fingers carry no metal of ours, so
    that each finger's drain is the next one's source, and only the two end strips are terminals."""
    kind: str
    w: float
    l: float
    fingers: int
    names: tuple = ("M1", "M2")
    ends: tuple = ("A", "B")
    gate: str = "G"
    body: str = "B"

    @property
    def name(self):
        return f"{self.names[0]}_{self.names[-1]}"

    @property
    def finger_width(self):
        return self.w

    def whole(self):
        """The PCell device that draws the chain: all fingers in one diffusion."""
        return DeviceSpec(self.kind, round(self.w * self.fingers, 6), self.l, self.fingers, self.name)


def kit_limits(kit, kind):
    params = kit.params

    def um(key):
        text = str(params[key])
        if not text.endswith("u"):
            raise KitError(f"the kit's PCell parameter {key} = {text} is not in um")
        return float(text[:-1])

    return {"min_l": um(f"{kind}_minL"), "max_l": um(f"{kind}_maxL"), "min_w": um(f"{kind}_minW"),
            "max_w": um(f"{kind}_maxW"), "max_fingers": int(params[f"{kind}_maxNG"])}


def check(kit, spec):
    """Refuse what the PCell would draw broken or what the straps cannot reach."""
    if spec.kind not in MODELS:
        raise ParameterError(f"kind '{spec.kind}' is not one of {', '.join(MODELS)}")
    limits = kit_limits(kit, spec.kind)
    if not isinstance(spec.fingers, int) or isinstance(spec.fingers, bool):
        raise ParameterError(f"fingers = {spec.fingers!r} is not a whole number")
    if not 1 <= spec.fingers <= limits["max_fingers"]:
        raise ParameterError(f"fingers = {spec.fingers} is outside 1 to {limits['max_fingers']} ({spec.kind}_maxNG)")

    if spec.l < limits["min_l"] - 1e-9:
        raise ParameterError(f"l = {spec.l:.6g} um is under the kit's minimum of {limits['min_l']} um ({spec.kind}_minL)")
    if spec.l > limits["max_l"] + 1e-9:
        raise ParameterError(f"l = {spec.l:.6g} um is over the kit's maximum of {limits['max_l']} um ({spec.kind}_maxL)")
    on_grid("l", spec.l, GRID)

    finger = spec.finger_width
    if finger < limits["min_w"] - 1e-9:
        raise ParameterError(f"finger width w/fingers = {finger:.6g} um is under the kit's minimum of "
                             f"{limits['min_w']} um ({spec.kind}_minW)")
    if finger > limits["max_w"] + 1e-9:
        raise ParameterError(f"finger width w/fingers = {finger:.6g} um is over the kit's maximum of "
                             f"{limits['max_w']} um ({spec.kind}_maxW)")
    # The PCell leaves a finger under 0.3 um without contacts unless it is a multiple of 10 nm, and the straps
    # centre their pads on the finger, which needs an even number of grid steps.
    on_grid("finger width w/fingers", finger, 2 * GRID)
    if finger < MIN_STRAPPED_FINGER - 1e-9:
        raise ParameterError(f"finger width w/fingers = {finger:.6g} um is under {MIN_STRAPPED_FINGER} um, "
                             "the least that holds the drain strap's Via1 pad")


def on_grid(what, value_um, step_nm):
    scaled = value_um * 1000 / step_nm
    if abs(scaled - round(scaled)) > 1e-6:
        raise ParameterError(f"{what} = {value_um:.6g} um is no multiple of {step_nm} nm")


def pcell(kit, layout, spec):
    params = {"w": f"{spec.w:.6g}u", "l": f"{spec.l:.6g}u", "ng": str(spec.fingers)}
    cell = layout.create_cell(spec.kind, kit.library.name(), params)
    if cell is None:
        raise KitError(f"the kit's library gave no {spec.kind} PCell")
    return cell


def core(kit, layout, cell, spec):
    """Place the PCell of spec in cell at the origin. Returns its diffusion, its gates and its strips, left to right."""
    placed = pcell(kit, layout, spec)
    cell.insert(db.CellInstArray(placed.cell_index(), db.Trans()))
    active = merged_boxes(kit, placed, "Activ")
    if len(active) != 1:
        raise KitError(f"the {spec.kind} PCell drew {len(active)} diffusions, not one")
    gates = merged_boxes(kit, placed, "GatPoly")
    strips = merged_boxes(kit, placed, "Metal1")
    if len(gates) != spec.fingers or len(strips) != spec.fingers + 1:
        raise KitError(f"the {spec.kind} PCell drew {len(gates)} gates and {len(strips)} strips for {spec.fingers} fingers")
    return active[0], gates, strips


def device(kit, layout, spec, taps=True):
    """Draw one transistor. Its terminals are the gate bar (Metal1), the source bar (Metal1),
    the drain bar (Metal2) and, with taps, the two end taps (Metal1)."""
    check(kit, spec)
    cell = layout.create_cell(f"{spec.kind}_{spec.name}")
    active, gates, strips = core(kit, layout, cell, spec)
    draw = Drawing(kit, cell)
    space_m1 = nm(kit.rule("M1_b"))
    cont = nm(kit.rule("Cnt_a"))
    poly_over_cont = nm(kit.rule("Cnt_d"))
    endcap = nm(kit.rule("M1_c1"))

    # gate bar
    gate_bottom = active.top + space_m1
    gate_top = gate_bottom + cont + 2 * endcap
    centres = [(gate.left + gate.right) // 2 for gate in gates]
    for centre in centres:
        draw.box("Cont", db.Box(centre - cont // 2, gate_bottom + endcap, centre + cont // 2, gate_bottom + endcap + cont))
    poly_reach = cont // 2 + poly_over_cont
    draw.box("GatPoly", db.Box(centres[0] - poly_reach, gate_bottom + endcap - poly_over_cont,
                               centres[-1] + poly_reach, gate_bottom + endcap + cont + poly_over_cont))
    for gate in gates:
        draw.box("GatPoly", db.Box(gate.left, gate.top - 10, gate.right, gate_bottom + endcap))
    gate_bar = draw.box("Metal1", db.Box(centres[0] - cont // 2 - endcap, gate_bottom,
                                         centres[-1] + cont // 2 + endcap, gate_top))

    # source bar
    sources, drains = strips[0::2], strips[1::2]
    source_top = active.bottom - space_m1
    source_bar = draw.box("Metal1", db.Box(sources[0].left, source_top - cont - 2 * endcap, sources[-1].right, source_top))
    for strip in sources:
        draw.box("Metal1", db.Box(strip.left, source_top - 10, strip.right, strip.bottom + 10))

    # drain bar
    via = nm(kit.rule("V1_a"))
    via_endcap = nm(kit.rule("V1_c1"))
    pad = via + 2 * via_endcap
    middle = (active.bottom + active.top) // 2
    # On a narrow finger the strip and its pad hold less Metal1 than M1.d asks, so the pad grows in height.
    tall = max(pad, GRID * 2 * -(-round(kit.rule("M1_d") * 1e6) // (pad * GRID * 2)))
    for strip in drains:
        centre = (strip.left + strip.right) // 2
        draw.box("Metal1", db.Box(centre - pad // 2, middle - tall // 2, centre - pad // 2 + pad, middle + tall // 2))
        box = db.Box(centre - pad // 2, middle - pad // 2, centre - pad // 2 + pad, middle - pad // 2 + pad)
        draw.vias(box)
    left = (drains[0].left + drains[0].right) // 2 - pad // 2
    right = (drains[-1].left + drains[-1].right) // 2 - pad // 2 + pad
    shortfall = max(0, -(-round(kit.rule("Mn_d") * 1e6) // pad) - (right - left))
    shortfall = GRID * -(-shortfall // (2 * GRID))
    drain_bar = draw.box("Metal2", db.Box(left - shortfall, middle - pad // 2, right + shortfall, middle - pad // 2 + pad))

    terminals = [Terminal(spec.gate, "Metal1", gate_bar, "gate"), Terminal(spec.source, "Metal1", source_bar, "source"),
                 Terminal(spec.drain, "Metal2", drain_bar, "drain")]
    if taps:
        terminals += _end_taps(kit, draw, spec, active, source_bar.bottom, gate_top)
    return Primitive(cell, terminals)


def _end_taps(kit, draw, spec, active, bottom, top):
    enclosure = nm(kit.rule("Cnt_c"))
    terminals = []
    columns = [db.Box(active.left - TAP_GAP - TAP_WIDTH, bottom, active.left - TAP_GAP, top),
               db.Box(active.right + TAP_GAP, bottom, active.right + TAP_GAP + TAP_WIDTH, top)]
    for column in columns:
        draw.box("Activ", column)
        draw.contacts(column)
        metal = draw.box("Metal1", column.enlarged(-enclosure, -(enclosure - nm(kit.rule("M1_c1")))))
        if spec.kind == "nmos":
            draw.box("pSD", column.enlarged(TAP_GAP - nm(kit.rule("pSD_d")), TAP_GAP - nm(kit.rule("pSD_d"))))
        terminals.append(Terminal(spec.body, "Metal1", metal, "body"))
    if spec.kind == "pmos":
        well = nm(kit.rule("NW_e"))
        draw.box("NWell", db.Box(columns[0].left - well, bottom - well, columns[1].right + well, top + well))
    return terminals


def chain(kit, layout, spec):
    """Draw fingers in series. The terminals are the gate bar (Metal1) above the fingers, a bar under each end strip
    (Metal1) and the two end taps on the body (Metal1)."""
    if spec.fingers < 2:
        raise ParameterError(f"a chain of {spec.fingers} finger is a device, not a chain")
    whole = spec.whole()
    check(kit, whole)
    cell = layout.create_cell(f"{spec.kind}_{spec.name}")
    active, gates, strips = core(kit, layout, cell, whole)
    draw = Drawing(kit, cell)
    space_m1 = nm(kit.rule("M1_b"))
    cont = nm(kit.rule("Cnt_a"))
    poly_over_cont = nm(kit.rule("Cnt_d"))
    endcap = nm(kit.rule("M1_c1"))

    # gate bar
    gate_bottom = active.top + space_m1
    gate_top = gate_bottom + cont + 2 * endcap
    centres = [(gate.left + gate.right) // 2 for gate in gates]
    for centre in centres:
        draw.box("Cont", db.Box(centre - cont // 2, gate_bottom + endcap, centre + cont // 2, gate_bottom + endcap + cont))
    poly_reach = cont // 2 + poly_over_cont
    draw.box("GatPoly", db.Box(centres[0] - poly_reach, gate_bottom + endcap - poly_over_cont,
                               centres[-1] + poly_reach, gate_bottom + endcap + cont + poly_over_cont))
    for gate in gates:
        draw.box("GatPoly", db.Box(gate.left, gate.top - 10, gate.right, gate_bottom + endcap))
    gate_bar = draw.box("Metal1", db.Box(centres[0] - cont // 2 - endcap, gate_bottom,
                                         centres[-1] + cont // 2 + endcap, gate_top))

    # end bars, and stubs that give each inner strip the least Metal1 area (M1.d)
    bar_top = active.bottom - space_m1
    least = kit.rule("M1_d") * 1e6
    for strip in strips[1:-1]:
        height = -(-round(least / strip.width()) // 10) * 10
        if strip.height() < height:
            draw.box("Metal1", db.Box(strip.left, strip.top - height, strip.right, strip.top))
    terminals = [Terminal(spec.gate, "Metal1", gate_bar, "gate")]
    for strip, net in ((strips[0], spec.ends[0]), (strips[-1], spec.ends[1])):
        bar = draw.box("Metal1", db.Box(strip.left, bar_top - cont - 2 * endcap, strip.right, bar_top))
        draw.box("Metal1", db.Box(strip.left, bar_top - 10, strip.right, strip.bottom + 10))
        terminals.append(Terminal(net, "Metal1", bar, "end"))
    terminals += _end_taps(kit, draw, DeviceSpec(spec.kind, spec.w, spec.l, 1, spec.name, body=spec.body), active,
                           bar_top - cont - 2 * endcap, gate_top)
    return Primitive(cell, terminals)
