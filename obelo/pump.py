"""Floorplan of the three-stage pumps: one capacitor array, the wells in a row under it, and Metal3 trunks that join
them. Both pumps are drawn by the same steps, so the twin's devices and capacitors sit where the FBB pump's do."""

import re
from dataclasses import replace

import klayout.db as db

from .array import MODEL, capacitor_array, from_netlist
from .block import block
from .kit import KitError, load_kit
from .netlist import read_netlist
from .place import join, label_ports, new_layout, wells
from .shapes import Drawing, Terminal, nm, snap

GUARD = "GND"
# One grid for both pumps. The twin leaves the bias stage's two cells to the dummies.
GRID = (4, 7)
# The CKB capacitors take the outer rows and the CK capacitors the inner ones, so that a pumped node's units,
# TopMetal2 tracks and lane lie next to nodes that swing with it. The D trunks run under the bottom row, on CKB.
BANDS = ("CKB", "CK")
# Wells from left to right by kind and first stage. The stage-2 NMOS well comes late, because the FBB pump's bias
# pair shares it and widens it. Every other well then sits at the same place in both pumps.
ORDER = [("nmos", 1), ("pmos", 1), ("pmos", 2), ("nmos", 3), ("pmos", 3), ("nmos", 2), ("pmos", 4)]
PUMPED = re.compile(r"[UD](\d+)$")
# Trunks from the row outwards. Each net keeps its height in both pumps, and ground runs lowest, over the array's
# dummy corner.
BELOW = ["D1", "D2", "D3", "D4", "VIN", "V1", "V2", "VOUT", "V4", "VLOAD"]
ABOVE = ["U1", "U2", "U3", "U4"]
# Trunks of nets that do not swing with a clock. They run under the bottom row of capacitors, whose Metal5 plates
# carry CKB alone, so a Metal4 shield on ground lies between them.
STEADY = ["VIN", "V1", "V2", "VOUT", "V4", "VLOAD"]
ROW_LEFT = 6000
TRUNK_WIDTH = 1000
TRUNK_SPACE = 1000
DROP_WIDTH = 400
DROP_PITCH = 1200
# Each lane takes its trunk through a stack this tall, which holds a TopVia1 with its TopMetal1 enclosure.
LANE_STACK = 2000
# A block such as the load switch sits this far above the top trunk, under the upper rows of capacitors, and its
# ports drop to their trunks this far right of the last well, where the row leaves Metal1 and Metal2 free.
BLOCK_SPACE = 2000
BLOCK_DROP_GAP = 4000


def build(cell, netlist_path, gds_path):
    kit = load_kit()
    netlist = read_netlist(netlist_path)
    schematic = netlist.subcircuit(cell)
    layout, top = new_layout(cell)
    draw = Drawing(kit, top)

    # capacitors
    capacitors = [instance for instance in schematic.instances if instance.model == MODEL]
    spec = replace(from_netlist(capacitors, GUARD, netlist_path), rows=GRID[0], columns=GRID[1], bands=BANDS)
    array = capacitor_array(kit, layout, spec, name=f"{cell}_array")
    top.insert(db.CellInstArray(array.cell.cell_index(), db.Trans()))
    array_terminals = array.placed(db.Trans())
    bus_top = max(terminal.box.top for terminal in array_terminals if terminal.role == "bottom")

    # wells in a row, their trunks below and above
    placed = sorted(wells(kit, layout, schematic, None, GUARD, prefix=f"{cell}_").items(),
                    key=lambda item: _slot(cell, item))
    drops = []
    x = ROW_LEFT
    bottom = bus_top + TRUNK_SPACE + (len(BELOW) + 1) * (TRUNK_WIDTH + TRUNK_SPACE)
    guards = []
    for _, well in placed:
        box = well.cell.bbox()
        trans = db.Trans(db.Vector(x - box.left, bottom - box.bottom))
        top.insert(db.CellInstArray(well.cell.cell_index(), trans))
        terminals = well.placed(trans)
        drops += _drops(terminals)
        guards += [terminal for terminal in terminals if terminal.role == "guard"]
        x += box.width() + nm(kit.rule("NBL_c"))

    # guard rings joined along their foot, one drop to the ground trunk
    bar = join(kit, top, guards, GUARD)
    drops.append(_Drop(GUARD, bar.left + DROP_PITCH, bar, down=True, via=True))

    # blocks above the upper trunks, their ports dropped right of the row
    row_top = max(well.cell.bbox().height() for _, well in placed) + bottom
    blocks = [instance for instance in schematic.instances if _defined(netlist, instance.model)]
    block_bottom = row_top + TRUNK_SPACE + len(ABOVE) * (TRUNK_WIDTH + TRUNK_SPACE) + BLOCK_SPACE
    drop_x = x + BLOCK_DROP_GAP
    for instance in blocks:
        inner = _defined(netlist, instance.model)
        drawn = block(kit, layout, inner, GUARD, name=f"{cell}_{inner.name}")
        box = drawn.cell.bbox()
        trans = db.Trans(db.Vector(ROW_LEFT - box.left, block_bottom - box.bottom))
        top.insert(db.CellInstArray(drawn.cell.cell_index(), trans))
        nets = dict(zip(inner.ports, instance.nodes))
        for terminal in drawn.placed(trans):
            port = terminal.box
            if port.right < drop_x + DROP_WIDTH:
                port = draw.box("Metal3", db.Box(port.left, port.bottom, drop_x + DROP_WIDTH, port.top))
            drops.append(_Drop(nets[terminal.net], drop_x, port, down=True, via=False, layer="Metal3"))
            drop_x += DROP_PITCH
        block_bottom += box.height() + BLOCK_SPACE

    # trunks
    trunks = _trunks(cell, drops, bus_top, row_top)
    _check_drops(cell, drops, trunks)
    lanes = {terminal.net: terminal.box for terminal in array_terminals if terminal.role == "top"}
    corner = next(terminal.box for terminal in array_terminals if terminal.role == "dummy")
    labels = []
    boxes = {}
    for net, level in trunks.items():
        xs = [drop.x for drop in drops if drop.net == net]
        left, right = min(xs) - DROP_WIDTH, max(xs) + DROP_WIDTH
        if net in lanes:
            lane = lanes[net]
            right = lane.right
            middle = level + TRUNK_WIDTH // 2
            draw.stack(db.Box(lane.left, middle - LANE_STACK // 2, lane.right, middle + LANE_STACK // 2),
                       "Metal3", "TopMetal1")
        if net == GUARD:
            # Run ground under the whole bottom row, so that every piece of the shield above it is tied.
            left, right = corner.left, max(right, array.cell.bbox().right)
        trunk = boxes[net] = draw.box("Metal3", db.Box(left, level, right, level + TRUNK_WIDTH))
        labels.append(Terminal(net, "Metal3", trunk))
    missing = sorted(set(lanes) - set(trunks))
    if missing:
        raise KitError(f"{cell}: no switch reaches the capacitor plates on {', '.join(missing)}")
    if trunks[GUARD] > corner.top - TRUNK_WIDTH:
        raise KitError(f"{cell}: the ground trunk at {trunks[GUARD]} nm misses the array's dummy corner")

    # drops from the terminals to their trunks
    for drop in drops:
        _draw_drop(draw, drop, trunks[drop.net])

    _shield(draw, top, array.cell.bbox(), trunks, boxes[GUARD])

    label_ports(kit, top, list(schematic.ports) + [net for net in trunks if net not in schematic.ports],
                labels + array_terminals)
    layout.write(gds_path)


def _shield(draw, top, array_box, trunks, ground):
    """Cover the steady trunks with Metal4 on ground between the array's Metal4 tracks, and tie each piece to the
    ground trunk. Without it the steady nets couple three to seven times as much to CKB as to CK, and each CKB edge
    kicks V1, V2 and V4 so that the pump delivers 8.3 % more charge in the CK half than in the CKB half."""
    kit = draw.kit
    space, width = nm(kit.rule("Mn_f")), nm(kit.rule("Mn_a"))
    steady = [trunks[net] for net in STEADY if net in trunks]
    band = db.Region(db.Box(array_box.left, trunks[GUARD], array_box.right, max(steady) + TRUNK_WIDTH))
    tracks = db.Region(top.begin_shapes_rec(top.layout().layer(*kit.layer("Metal4"))))
    shield = (band - tracks.sized(space)).merged()
    shield = shield.sized(-(width // 2 + DROP_WIDTH)).sized(width // 2 + DROP_WIDTH) & band
    draw.region("Metal4", shield)

    size, cut_space, enclosure = nm(kit.rule("Vn_a")), nm(kit.rule("Vn_b1")), nm(kit.rule("Vn_c1"))
    for piece in shield.each():
        feet = [polygon for polygon in (db.Region(piece) & db.Region(ground)).each()
                if polygon.is_box() and polygon.bbox().width() >= size + 2 * enclosure]
        if not feet:
            raise KitError(f"{top.name}: the shield piece at {piece.bbox()} does not reach the ground trunk")
        for foot in feet:
            draw.cuts("Via3", foot.bbox(), size, cut_space, enclosure)


class _Drop:
    """A vertical Metal2 wire from a terminal to its net's trunk. A drop without its own wire is only the Via1
    where another drop of its net crosses the terminal. A drop from a Metal3 terminal starts on a Via2."""

    def __init__(self, net, x, box, down, via, wire=True, layer="Metal1"):
        self.net, self.x, self.box, self.down, self.via, self.wire = net, snap(x), box, down, via, wire
        self.layer = layer


def _defined(netlist, model):
    """The subcircuit of this netlist that an instance places, or None for a device."""
    return next((subcircuit for name, subcircuit in netlist.subcircuits.items() if name.lower() == model.lower()),
                None)


def _slot(cell, item):
    (kind, body), well = item
    stages = {int(match.group(1)) for terminal in well.terminals if (match := PUMPED.match(terminal.net))}
    if not stages or (kind, min(stages)) not in ORDER:
        raise KitError(f"{cell}: the {kind} well on {body} holds stages {sorted(stages)}, which have no place in the row")
    return ORDER.index((kind, min(stages)))


def _drops(terminals):
    """Drain tracks go to the side where nothing of their pair lies, everything else but gates and guards goes down.
    A body drop crosses the well's n-ring, and takes a via there when the ring is on the body's net."""
    drops = []
    drains = [terminal for terminal in terminals if terminal.role == "drain"]
    sources = [terminal for terminal in terminals if terminal.role == "source"]
    for drain in drains:
        partners = [other for other in drains if other is not drain and _overlap(other.box, drain.box)]
        if len(partners) != 1:
            raise KitError(f"the drain track of {drain.net} at {drain.box} has {len(partners)} partners, not one")
        if partners[0].box.bottom > drain.box.bottom:
            source = next(source for source in sources if _overlap(source.box, drain.box))
            middle = drain.box.center().x
            drops.append(_Drop(drain.net, middle, drain.box, down=True, via=False))
            # the source drop goes to the end of the source bar farther from the drain drop
            if middle > source.box.center().x:
                drops.append(_Drop(source.net, source.box.left + DROP_PITCH, source.box, down=True, via=True))
            else:
                drops.append(_Drop(source.net, source.box.right - DROP_PITCH, source.box, down=True, via=True))
        else:
            drops.append(_Drop(drain.net, drain.box.center().x, drain.box, down=False, via=False))
    for body in (terminal for terminal in terminals if terminal.role == "body"):
        drops.append(_Drop(body.net, body.box.left + DROP_PITCH, body.box, down=True, via=True))
        for ring in (terminal for terminal in terminals if terminal.role == "ring"):
            if ring.net != body.net:
                drops.append(_Drop(ring.net, ring.box.left + DROP_PITCH // 2, ring.box, down=True, via=True))
            else:
                drops.append(_Drop(ring.net, body.box.left + DROP_PITCH, ring.box, down=True, via=True, wire=False))
    return drops


def _overlap(first, second):
    return first.left < second.right and second.left < first.right


def _trunks(cell, drops, bus_top, row_top):
    """The height of each net's trunk: ground lowest over the array's buses, then the nets below the row, then
    those above it."""
    pitch = TRUNK_WIDTH + TRUNK_SPACE
    levels = {GUARD: bus_top + TRUNK_SPACE}
    for drop in drops:
        if drop.net == GUARD:
            continue
        if drop.down and drop.net in BELOW:
            levels[drop.net] = bus_top + TRUNK_SPACE + (len(BELOW) - BELOW.index(drop.net)) * pitch
        elif not drop.down and drop.net in ABOVE:
            levels[drop.net] = row_top + TRUNK_SPACE + ABOVE.index(drop.net) * pitch
        else:
            side = "below" if drop.down else "above"
            raise KitError(f"{cell}: the net {drop.net} has no trunk {side} the wells")
    return levels


def _check_drops(cell, drops, trunks):
    """Refuse two drops of different nets closer than the drop pitch where their heights overlap."""
    spans = []
    for drop in drops:
        level = trunks[drop.net]
        if drop.down:
            spans.append((drop, level, drop.box.top))
        else:
            spans.append((drop, drop.box.bottom, level + TRUNK_WIDTH))
    for index, (first, low, high) in enumerate(spans):
        for second, other_low, other_high in spans[index + 1:]:
            if first.net == second.net and first.x == second.x:
                continue
            if abs(first.x - second.x) < DROP_PITCH // 2 and low < other_high and other_low < high:
                raise KitError(f"{cell}: the drops of {first.net} and {second.net} at x = {first.x} and {second.x} nm "
                               "are too close")


def _draw_drop(draw, drop, level):
    half = DROP_WIDTH // 2
    kit = draw.kit
    box = drop.box
    if drop.via:
        # A Via1 needs its end-cap enclosure on the Metal1 side too, so a thin bar gets a pad below it.
        height = max(box.height(), nm(kit.rule("V1_a")) + 2 * nm(kit.rule("V1_c1")))
        pad = db.Box(drop.x - half, box.top - height, drop.x + half, box.top)
        draw.box("Metal1", pad)
        draw.vias(pad)
        start = pad
        if not drop.wire:
            return
    else:
        start = db.Box(drop.x - half, box.bottom, drop.x + half, box.top)
    if drop.down:
        wire = db.Box(drop.x - half, level, drop.x + half, start.top)
    else:
        wire = db.Box(drop.x - half, start.bottom, drop.x + half, level + TRUNK_WIDTH)
    draw.box("Metal2", wire)
    size, space, end = nm(kit.rule("Vn_a")), nm(kit.rule("Vn_b1")), nm(kit.rule("Vn_c1"))
    draw.cuts("Via2", db.Box(drop.x - half, level, drop.x + half, level + TRUNK_WIDTH), size, space, end)
    if drop.layer == "Metal3":
        draw.cuts("Via2", db.Box(drop.x - half, box.bottom, drop.x + half, box.top), size, space, end)
