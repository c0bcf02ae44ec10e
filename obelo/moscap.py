"""MOS capacitors: wide NMOS whose source, drain and body share one net, in an isolated p-well on that net."""

from dataclasses import dataclass

import klayout.db as db

from .device import DeviceSpec, ParameterError, check as check_device, core
from .netlist import NetlistError
from .shapes import Drawing, Primitive, Terminal, nm
from .wells import IMPLANT_ENCLOSURE, TAP_WIDTH, isolation_rings, tap_gap

ROW_SPACE = 400
SPINE_GAP = 600
SPINE_WIDTH = 1000
# Rows are stacked so that the capacitor comes out about square. A row's height is a finger's width plus its gate bar,
# plate bar and body tap.
BARS = 1.6
# The PCell's strip between fingers, Cnt.a plus twice Cnt.f
STRIP = 0.38


@dataclass(frozen=True)
class CapacitorSpec:
    w: float
    l: float
    fingers: int
    name: str = "MC"
    gate: str = "G"
    plate: str = "K"
    rows: int = None
    kind: str = "nmos"

    @property
    def finger_width(self):
        return self.w / self.fingers

    @property
    def area(self):
        """Gate area in um2."""
        return self.w * self.l

    def row_device(self, rows):
        fingers = self.fingers // rows
        return DeviceSpec(self.kind, round(self.w * fingers / self.fingers, 6), self.l, fingers, f"{self.name}_row")


def capacitors(schematic):
    """The MOS instances of a schematic whose drain, source and body share one net, as capacitors."""
    found = []
    for instance in schematic.instances:
        if not instance.is_mos:
            continue
        terminals = instance.terminals
        if not terminals["d"] == terminals["s"] == terminals["b"]:
            continue
        spec = instance.spec()
        found.append(CapacitorSpec(spec.w, spec.l, spec.fingers, spec.name, spec.gate, spec.body, kind=spec.kind))
    return found


def squarest_rows(spec):
    """The row count, a divisor of the fingers, that brings the capacitor nearest to square."""
    pitch = spec.l + STRIP
    options = [rows for rows in range(1, spec.fingers + 1) if spec.fingers % rows == 0]
    return min(options, key=lambda rows: abs(spec.fingers // rows * pitch - rows * (spec.finger_width + BARS)))


def check(kit, spec):
    """Refuse a capacitor that the well cannot hold or the PCell would draw broken. Returns its row count."""
    if spec.kind != "nmos":
        raise ParameterError(f"{spec.name} is a {spec.kind}: a MOS capacitor is an NMOS in an isolated p-well")
    if spec.gate == spec.plate:
        raise ParameterError(f"{spec.name} has its gate and its plate on one net, {spec.gate}")
    whole = DeviceSpec(spec.kind, spec.w, spec.l, spec.fingers, spec.name)
    check_device(kit, whole)
    rows = squarest_rows(spec) if spec.rows is None else spec.rows
    if not isinstance(rows, int) or isinstance(rows, bool) or rows < 1:
        raise ParameterError(f"{spec.name} has rows = {rows!r}, not a whole number of at least 1")
    if spec.fingers % rows:
        raise ParameterError(f"{spec.name} has {spec.fingers} fingers, which {rows} rows do not share evenly")
    check_device(kit, spec.row_device(rows))
    return rows


def mos_capacitor(kit, layout, spec, guard, name=None):
    """Draw the capacitor as rows of fingers in one isolated p-well. Its terminals are the gate spine (Metal2) on the
    right, the body tap ring and the n-ring (Metal1), both on the plate net, and the guard ring (Metal1)."""
    rows = check(kit, spec)
    if guard in (spec.gate, spec.plate):
        raise ParameterError(f"the guard {guard} must differ from the gate {spec.gate} and the plate {spec.plate}")
    cell = layout.create_cell(name or f"moscap_{spec.name}")
    draw = Drawing(kit, cell)

    # rows of fingers
    row = _row(kit, layout, spec.row_device(rows))
    box = row.cell.bbox()
    pitch = box.height() + ROW_SPACE
    placed = []
    for index in range(rows):
        trans = db.Trans(db.Vector(-box.left, index * pitch - box.bottom))
        cell.insert(db.CellInstArray(row.cell.cell_index(), trans))
        placed.append(row.placed(trans))

    # gate spine with a Via1 pad on each gate bar
    via, via_end = nm(kit.rule("V1_a")), nm(kit.rule("V1_c1"))
    pad = via + 2 * via_end
    spine_left = box.width() + SPINE_GAP
    spine = draw.box("Metal2", db.Box(spine_left, 0, spine_left + SPINE_WIDTH, (rows - 1) * pitch + box.height()))
    for terminals in placed:
        bar = _role(terminals, "gate")
        middle = (bar.bottom + bar.top) // 2
        low = middle - pad // 2
        draw.box("Metal1", db.Box(bar.right - 10, bar.bottom, spine.right, bar.top))
        draw.box("Metal1", db.Box(spine.left, low, spine.right, low + pad))
        draw.vias(db.Box(spine.left, low, spine.right, low + pad))

    # rings, with each plate bar run out left over the body tap to the n-ring's tie
    terminals = isolation_rings(kit, cell, cell.bbox(), spec.plate, spec.plate, guard)
    tie = next(terminal for terminal in terminals if terminal.role == "ring").box
    for row_terminals in placed:
        bar = _role(row_terminals, "plate")
        draw.box("Metal1", db.Box(tie.left, bar.bottom, bar.left + 10, bar.top))
    return Primitive(cell, [Terminal(spec.gate, "Metal2", spine, "gate")] + terminals)


def _role(terminals, role):
    return next(terminal.box for terminal in terminals if terminal.role == role)


def _row(kit, layout, spec):
    """One PCell device whose fingers are joined by a gate bar above (Metal1 on poly, contacted along every finger)
    and a plate bar below (Metal1, joining every strip)."""
    cell = layout.create_cell(f"moscap_row_{spec.name}")
    active, gates, strips = core(kit, layout, cell, spec)
    draw = Drawing(kit, cell)
    space_m1 = nm(kit.rule("M1_b"))
    cont = nm(kit.rule("Cnt_a"))
    poly_over_cont = nm(kit.rule("Cnt_d"))
    endcap = nm(kit.rule("M1_c1"))

    # gate bar
    gate_bottom = active.top + space_m1
    gate_top = gate_bottom + cont + 2 * endcap
    poly = db.Box(gates[0].left, gate_bottom + endcap - poly_over_cont, gates[-1].right,
                  gate_bottom + endcap + cont + poly_over_cont)
    draw.box("GatPoly", poly)
    for gate in gates:
        draw.box("GatPoly", db.Box(gate.left, gate.top - 10, gate.right, poly.bottom + 10))
    draw.cuts("Cont", poly, cont, nm(kit.rule("Cnt_b")), poly_over_cont)
    gate_bar = draw.box("Metal1", db.Box(gates[0].left, gate_bottom, gates[-1].right, gate_top))

    # body tap under the row, so that no point of the diffusion lies 20 um from a tap (LU.b, as Magic's rules
    # measure it)
    tap_top = active.bottom - tap_gap(kit)
    tap = draw.box("Activ", db.Box(active.left, tap_top - TAP_WIDTH, active.right, tap_top))
    draw.contacts(tap)
    draw.box("pSD", tap.enlarged(IMPLANT_ENCLOSURE, IMPLANT_ENCLOSURE))

    # plate bar over the tap
    plate_top = active.bottom - space_m1
    plate_bar = draw.box("Metal1", db.Box(strips[0].left, tap.bottom + nm(kit.rule("Cnt_c")) - endcap, strips[-1].right,
                                          plate_top))
    for strip in strips:
        draw.box("Metal1", db.Box(strip.left, plate_top - 10, strip.right, strip.bottom + 10))
    return Primitive(cell, [Terminal("G", "Metal1", gate_bar, "gate"), Terminal("K", "Metal1", plate_bar, "plate")])


def from_netlist(schematic, path=None):
    """The one MOS capacitor of a schematic, refusing a schematic with none or with more."""
    found = capacitors(schematic)
    if len(found) != 1:
        raise NetlistError(f"{schematic.name} has {len(found)} MOS capacitors, and the cell draws one", path)
    return found[0]

