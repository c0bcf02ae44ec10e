"""Floorplan of the pumps: each stage's switches under that stage's own MIM units, each pumped node dropped
locally to its switches, and the steady nets on trunks under a grounded shield. One router draws both pumps and
the single stage of pump_stage, so the twin's devices and capacitors sit where the FBB pump's do."""

import re
from dataclasses import dataclass, replace
from types import SimpleNamespace

import klayout.db as db

from .array import (MODEL, RING_TOP_INSET, TRACK_WIDTH, VMIM_SPACE, _gaps, _landing, _pcell, _ring, _unit_top,
                    _via4_band, _via4_reach)
from .block import block
from .kit import KitError, load_kit
from .moscap import CapacitorSpec, mos_capacitor
from .netlist import read_netlist
from .place import join, label_ports, new_layout, wells
from .shapes import Drawing, Terminal, nm, snap

GUARD = "GND"
PUMPED = re.compile(r"([UD])(\d*)$")
# A grid cell left without a unit, where a stage capacitor has fewer than four. None marks a dummy unit.
EMPTY = ""
ROWS = 4
TILE_COLUMNS = 2
STAGE_UNITS = 4
# The MIM-free gap on each side of the middle dummy strip holds the drops of the pumped nodes. It keeps a drop's
# TopMetal1 pad 1.64 um from the units' and the strip's TopMetal1 and stays under the 5 um that the dummy-ring
# check allows between MIM edges.
GAP = 4600
STRIP = 2400
# The drop's TopMetal1 pad holds a TopVia2, and its Metal5 pad keeps Mn.f from the units' wide plates. The units of
# row 2 reach 1.05 um below their MIM for the CK tracks' Via4, so a U drop's Metal5 pad sits at the foot of its
# TopMetal1 pad.
PAD_WIDTH = 2000
TOP_PAD = 1900
METAL5_PAD = 1500
# PMOS pairs are drawn with the D drain on the upper track. The NMOS pair has its U drain there, and each pair's
# lower drain lies beside its source bar, so the two pairs give U and D the same coupling to steady nets.
FLIPPED = ("pmos",)
DROP_OFFSET = 1500
# The bias stage's U and D reach their pairs on Metal4 under the middle strip, this far from its centre line.
BIAS_CHANNEL = 900
BIAS_CHANNEL_WIDTH = 500
# Left edges of each stage's well group, as offsets from the stage's first MIM column. They are fitted to the FBB
# pump, whose stage 2 well holds the bias NMOS and whose stage 3 group ends with the bias PMOS, and the twin reuses
# them so that its gates lie on the FBB pump's.
GROUP_LEFT = {1: 4000, 2: -3200, 3: -4200}
TRUNK_WIDTH = 500
TRUNK_PITCH = 800
TRUNK_TOP_GAP = 300
SHIELD_MARGIN = 300
DROP_WIDTH = 400
DROP_PITCH = 1200
PATH_WIDTH = 400
# The MOS capacitor that the next floorplan step puts under each pumped node: 1,600 um2 of NMOS gate in 16 fingers.
ROOM_GATE = CapacitorSpec(w=160, l=10, fingers=16)
# A block such as the load switch lies on its side under the spare columns, its ports on Metal3 strips on its left.
SWITCH_TURN = db.Trans.R270


@dataclass
class Floorplan:
    cell: str
    rooms: dict
    centre: int


def build(cell, netlist_path, gds_path, steady, spare_columns=0, rings=None):
    """Draw the cell. steady lists the nets of the trunks from the wells down, ground last. spare_columns of
    units right of the stages hold the bias stage's capacitors and any block, such as the load switch."""
    kit = load_kit()
    netlist = read_netlist(netlist_path)
    schematic = netlist.subcircuit(cell)
    layout, top = new_layout(cell)
    draw = Drawing(kit, top)

    # grid
    capacitors = [instance for instance in schematic.instances if instance.model == MODEL]
    grid, nets, stages, bias_stage = _grid(cell, capacitors, spare_columns)
    instance = capacitors[0]
    w, l = nm(instance.params["w"] * 1e6), nm(instance.params["l"] * 1e6)
    unit_top = _unit_top(kit, w, l)
    ring = nm(2.0)
    ring_top = max(ring - 2 * RING_TOP_INSET, _landing(kit))
    gap_x, gap_y = _gaps(kit, w, l, unit_top, ring, ring_top)
    pitch_x = w + gap_x
    band = 2 * GAP + STRIP
    row_y = [0, l + gap_y, 2 * l + gap_y + band, 3 * l + 2 * gap_y + band]
    centre = 2 * l + gap_y + band // 2
    columns = len(grid[0])
    origins = {(row, column): db.Vector(column * pitch_x, row_y[row]) for row in range(ROWS) for column in range(columns)}
    core = db.Box(0, 0, (columns - 1) * pitch_x + w, row_y[-1] + l)
    inner = core.enlarged(gap_x, gap_y)
    outer = inner.enlarged(ring, ring)

    # units and the dummy ring with its middle strip
    unit = layout.create_cell(f"{cell}_unit")
    unit.insert(db.CellInstArray(_pcell(kit, layout, w, l).cell_index(), db.Trans()))
    Drawing(kit, unit).box("TopMetal1", unit_top)
    enclosure = nm(kit.rule("Mim_c"))
    Drawing(kit, unit).box("Metal5", db.Box(-enclosure, -_via4_reach(kit), w + enclosure, 0))
    for (row, column), origin in origins.items():
        if grid[row][column] != EMPTY:
            top.insert(db.CellInstArray(unit.cell_index(), db.Trans(origin)))
    plan = SimpleNamespace(ring=ring, gap_y=gap_y, ring_top=ring_top)
    corners = _ring(kit, draw, plan, inner, outer)
    _middle_strip(kit, draw, inner, centre)

    # plates
    buses = _bottom_plates(kit, draw, grid, nets, origins, inner, core, w, l, TILE_COLUMNS * len(stages))
    _dummy_plates(kit, draw, grid, origins, inner, outer, l, unit_top, ring_top, ring)
    rows_tracks = _top_plates(kit, draw, grid, origins, unit_top, l)

    # wells, centred on the middle strip by their drain tracks
    placed = wells(kit, layout, schematic, rings, GUARD, prefix=f"{cell}_", arrange=_flipped)
    groups = {}
    for key, well in placed.items():
        groups.setdefault(_group(cell, well, stages), []).append((key, well))
    terminals, guards, wells_drawn = [], [], []
    limit = len(stages) * TILE_COLUMNS * pitch_x - gap_x // 2 - nm(kit.rule("NBL_c"))
    right = None
    for stage in sorted(groups):
        members = sorted(groups[stage], key=lambda item: (_order(stage, item[0]),
                                                          not set(_stages_of(item[1])) & set(stages)))
        x = (stage - 1) * TILE_COLUMNS * pitch_x + GROUP_LEFT[stage]
        if right is not None and x < right + nm(kit.rule("NBL_c")):
            raise KitError(f"{cell}: the wells of stage {stage} start {x - right} nm after those of stage {stage - 1}")
        for _, well in members:
            box = well.cell.bbox()
            middle = _track_middle(well)
            trans = db.Trans(db.Vector(x - box.left, centre - middle))
            top.insert(db.CellInstArray(well.cell.cell_index(), trans))
            placed_terminals = well.placed(trans)
            terminals += placed_terminals
            guards += [terminal for terminal in placed_terminals if terminal.role == "guard"]
            wells_drawn.append(box.transformed(trans))
            x += box.width() + nm(kit.rule("NBL_c"))
        right = x - nm(kit.rule("NBL_c"))
    if right > limit:
        raise KitError(f"{cell}: the wells end at {right} nm, past {limit} nm")
    if min(box.left for box in wells_drawn) < inner.left + DROP_PITCH:
        raise KitError(f"{cell}: the wells start left of the array")

    # pumped nodes: local drops from the capacitors to the pairs
    pumped = _pumped_drops(kit, draw, terminals, stages, bias_stage, centre, rows_tracks, origins, w)

    # steady nets: drops to trunks under the wells, a grounded shield over them
    bar = join(kit, top, guards, GUARD)
    drops = _steady_drops(terminals)
    drops.append(_Drop(GUARD, bar.right - DROP_PITCH, bar, via=True))
    trunk_top = min(box.bottom for box in wells_drawn) - TRUNK_TOP_GAP
    levels = {net: trunk_top - TRUNK_WIDTH - index * TRUNK_PITCH for index, net in enumerate(steady)}
    unknown = sorted({drop.net for drop in drops} - set(levels))
    if unknown:
        raise KitError(f"{cell}: the nets {', '.join(unknown)} have no trunk")
    _check_drops(cell, drops, levels)
    path_x = corners[0].center().x
    extents = {}
    for drop in drops:
        low, high = extents.get(drop.net, (drop.x, drop.x))
        extents[drop.net] = (min(low, drop.x), max(high, drop.x))
    extents[GUARD] = (path_x, extents[GUARD][1])

    # block, on its side under the spare columns
    blocks = [instance for instance in schematic.instances if _defined(netlist, instance.model)]
    ports = []
    if blocks:
        if len(blocks) > 1 or not spare_columns:
            raise KitError(f"{cell}: the floorplan holds one block under its spare columns")
        instance = blocks[0]
        inner_cell = _defined(netlist, instance.model)
        drawn = block(kit, layout, inner_cell, GUARD, name=f"{cell}_{inner_cell.name}")
        box = drawn.cell.bbox().transformed(SWITCH_TURN)
        left = len(stages) * TILE_COLUMNS * pitch_x - gap_x // 2
        height = outer.enlarged(_via4_reach(kit), _via4_reach(kit))
        trans = db.Trans(SWITCH_TURN, db.Vector(left - box.left, height.center().y - box.center().y))
        top.insert(db.CellInstArray(drawn.cell.cell_index(), trans))
        nets_of = dict(zip(inner_cell.ports, instance.nodes))
        ports = [replace(terminal, net=nets_of[terminal.net]) for terminal in drawn.placed(trans)]
        end = left - nm(kit.rule("Mn_b")) - DROP_WIDTH
        for port in ports:
            if port.net in levels:
                extents[port.net] = (extents.get(port.net, (end, end))[0], end)

    # trunks and drops
    trunks = {}
    for net, (low, high) in extents.items():
        trunks[net] = draw.box("Metal3", db.Box(low - DROP_WIDTH, levels[net], high + DROP_WIDTH,
                                                levels[net] + TRUNK_WIDTH))
    for drop in drops:
        _draw_drop(draw, drop, levels[drop.net])
    _dummy_to_ground(kit, draw, corners[0], trunks[GUARD])
    shield_right = max(box.right for box in wells_drawn)
    _shield(kit, draw, trunks, levels, shield_right)
    for port in ports:
        if port.net in trunks:
            _port_jumper(kit, draw, trunks[port.net], port.box)

    # rooms for the MOS capacitors
    rooms = _rooms(kit, stages, nets, pitch_x, gap_x, wells_drawn, min(levels.values()))

    labels = pumped + [Terminal(net, "Metal3", box) for net, box in trunks.items()] + buses + ports
    named = list(schematic.ports) + [terminal.net for terminal in pumped if terminal.net not in schematic.ports]
    label_ports(kit, top, named, labels)
    layout.write(gds_path)
    return Floorplan(cell, rooms, centre)


def _grid(cell, capacitors, spare_columns):
    """Each stage's capacitors in its own two columns, D in rows 0 and 1 and U in rows 2 and 3. A bias stage of
    one-unit capacitors takes the first spare column, U in row 2 and D in row 1. Returns the grid of top nets, the
    nets of each top net, the stages in order and the bias stage."""
    units, nets = {}, {}
    for instance in capacitors:
        top, bottom = instance.terminals["c0"], instance.terminals["c1"]
        match = PUMPED.match(top)
        if not match:
            raise KitError(f"{cell}: the capacitor {instance.name} has its top plate on {top}, not on a pumped node")
        units[top] = int(instance.params.get("m", 1))
        nets[top] = (top, bottom)
    if not units:
        raise KitError(f"{cell}: there is no {MODEL} to draw")
    stage_of = {top: int(PUMPED.match(top).group(2) or 1) for top in units}
    # A stage with a capacitor of more than one unit is a pump stage, and one of one-unit capacitors the bias stage.
    largest = {}
    for top, count in units.items():
        largest[stage_of[top]] = max(largest.get(stage_of[top], 0), count)
    stages = sorted(stage for stage, count in largest.items() if count > 1)
    bias = sorted(stage for stage, count in largest.items() if count == 1)
    odd = sorted(top for top in units if units[top] > STAGE_UNITS)
    if odd or len(bias) > 1 or stages != list(range(1, len(stages) + 1)):
        raise KitError(f"{cell}: the floorplan takes stages 1 to n of at most {STAGE_UNITS} units and one bias stage "
                       f"of one unit, not {', '.join(f'{top} of {units[top]}' for top in sorted(units))}")
    if bias and not spare_columns:
        raise KitError(f"{cell}: the bias stage needs a spare column")
    bottoms = {}
    for top, (_, bottom) in nets.items():
        half = PUMPED.match(top).group(1)
        if bottoms.setdefault(half, bottom) != bottom:
            raise KitError(f"{cell}: the {half} capacitors have bottom plates on {bottoms[half]} and {bottom}")

    # A stage capacitor of fewer units fills its cells nearest the band first and leaves the rest empty.
    columns = TILE_COLUMNS * len(stages) + spare_columns
    grid = [[None] * columns for _ in range(ROWS)]
    for top in units:
        half, stage = PUMPED.match(top).group(1), stage_of[top]
        if stage in stages:
            rows = (2, 3) if half == "U" else (1, 0)
            cells = [(row, TILE_COLUMNS * (stage - 1) + offset) for row in rows for offset in range(TILE_COLUMNS)]
            for index, (row, column) in enumerate(cells):
                grid[row][column] = top if index < units[top] else EMPTY
        else:
            grid[2 if half == "U" else 1][TILE_COLUMNS * len(stages)] = top
    return grid, nets, stages, bias[0] if bias else None


def _middle_strip(kit, draw, inner, centre):
    """A dummy MIM strip across the array between the D and the U rows, on the ring's plates. Its Metal5 covers the
    wells' middle, where the drain tracks lie, with ground."""
    # Keep the strip's MIM apart from the ring's, so that every MIM piece stays a rectangle, and join their plates.
    space = nm(kit.rule("Mim_b"))
    strip = db.Box(inner.left + space, centre - STRIP // 2, inner.right - space, centre + STRIP // 2)
    draw.box("MIM", strip)
    inset = 300
    draw.box("TopMetal1", db.Box(inner.left - 50, strip.bottom + inset, inner.right + 50, strip.top - inset))
    enclosure = nm(kit.rule("Mim_c"))
    draw.box("Metal5", db.Box(inner.left, strip.bottom - enclosure, inner.right, strip.top + enclosure))
    cut = nm(kit.rule("TV1_a"))
    margin = max(nm(kit.rule("Mim_d")), nm(kit.rule("TV1_d")) + inset)
    draw.cuts("Vmim", strip, cut, VMIM_SPACE, margin)


def _bottom_plates(kit, draw, grid, nets, origins, inner, core, w, l, stage_columns):
    """A Metal4 track under each stage column for each half's bottom-plate net, D tracks down to a Metal3 bus under
    the ring's bottom strip and U tracks up to one over its top strip. A spare column's unit joins its Metal5 to the
    unit on its left, which shares its bottom plate, so that the buses and tracks stay clear of any block under the
    spare columns. Gives the buses as terminals."""
    enclosure = nm(kit.rule("Mim_c"))
    size, space, end = nm(kit.rule("Vn_a")), nm(kit.rule("Vn_b1")), nm(kit.rule("Vn_c1"))
    reach = _via4_reach(kit)
    width = TRACK_WIDTH
    left = core.left - enclosure
    right = origins[0, stage_columns - 1].x + w + enclosure
    halves = {"D": (0, 1), "U": (2, 3)}
    buses, terminals = {}, []
    for half, rows in halves.items():
        present = [nets[cell][1] for row in rows for cell in grid[row] if cell]
        if not present:
            continue
        if half == "D":
            bus = db.Box(left, inner.bottom - 1000, right, inner.bottom)
        else:
            bus = db.Box(left, inner.top, right, inner.top + 1000)
        buses[half] = draw.box("Metal3", bus)
        terminals.append(Terminal(present[0], "Metal3", bus, "bottom"))

    # one Metal5 plate for each half under the stage columns, so that the top plates' edges face their own clock
    for half, rows in halves.items():
        first, last = origins[rows[0], 0], origins[rows[-1], stage_columns - 1]
        draw.box("Metal5", db.Box(first.x - enclosure, first.y - reach, last.x + w + enclosure, last.y + l + enclosure))

    for column in range(len(grid[0])):
        for half, rows in halves.items():
            used = [row for row in rows if grid[row][column]]
            if not used:
                continue
            if column >= stage_columns:
                for row in used:
                    neighbour = grid[row][column - 1]
                    if not neighbour or nets[neighbour][1] != nets[grid[row][column]][1]:
                        raise KitError(f"the unit of {grid[row][column]} in spare column {column} has no unit on its "
                                       "left with its bottom plate")
                    origin = origins[row, column]
                    draw.box("Metal5", db.Box(origin.x - (origins[0, 1].x - w), origin.y - reach,
                                              origin.x, origin.y + l + enclosure))
                continue
            x = origins[0, column].x + snap(w // 2 - width // 2)
            bus = buses[half]
            bands = [_via4_band(x, origins[row, column].y, width, size, end) for row in used]
            if half == "D":
                box = db.Box(x, bus.bottom, x + width, max(band.top for band in bands))
            else:
                box = db.Box(x, min(band.bottom for band in bands), x + width, bus.top)
            draw.box("Metal4", box)
            draw.cuts("Via3", db.Box(x, bus.bottom, x + width, bus.top), size, space, end)
            for band in bands:
                draw.cuts("Via4", band, size, space, end)
    return terminals


def _dummy_plates(kit, draw, grid, origins, inner, outer, l, unit_top, ring_top, ring):
    """Dummy units tie their Metal5 to the ring's through the gaps on their right, and their top plates to the
    ring's TopMetal1 on TopMetal2 tracks along their rows."""
    enclosure = nm(kit.rule("Mim_c"))
    reach = _via4_reach(kit)
    columns = len(grid[0])
    via, space, landing = nm(kit.rule("TV2_a")), nm(kit.rule("TV2_b")), nm(kit.rule("TV2_c"))
    track = nm(kit.rule("TM2_a"))
    over = (ring_top - ring) // 2
    ring_edge = outer.right + over
    for row in range(ROWS):
        dummies = [column for column in range(columns) if grid[row][column] is None]
        if not dummies:
            continue
        if dummies != list(range(dummies[0], columns)):
            raise KitError(f"row {row} has dummy units left of a capacitor's unit")
        first = origins[row, dummies[0]]
        plate = db.Box(first.x - enclosure, first.y - reach, inner.right, first.y + l + enclosure)
        draw.box("Metal5", plate)
        y = first.y + l // 2 - track // 2
        draw.box("TopMetal2", db.Box(first.x + unit_top.left, y, ring_edge, y + track))
        draw.cuts("TopVia2", db.Box(inner.right - over, y, ring_edge, y + track), via, space, landing)
        for column in dummies:
            x = origins[row, column].x
            draw.cuts("TopVia2", db.Box(x + unit_top.left, y, x + unit_top.right, y + track), via, space, landing)


def _top_plates(kit, draw, grid, origins, unit_top, l):
    """A TopMetal2 track along each row over each capacitor's units there, with TopVia2 on their top plates. Gives
    for each top net its tracks as (row, box)."""
    via, space, landing = nm(kit.rule("TV2_a")), nm(kit.rule("TV2_b")), nm(kit.rule("TV2_c"))
    track = nm(kit.rule("TM2_a"))
    tracks = {}
    for row, cells in enumerate(grid):
        for net in dict.fromkeys(cell for cell in cells if cell):
            columns = [column for column, cell in enumerate(cells) if cell == net]
            y = origins[row, 0].y + l // 2 - track // 2
            box = db.Box(origins[row, columns[0]].x + unit_top.left, y, origins[row, columns[-1]].x + unit_top.right,
                         y + track)
            draw.box("TopMetal2", box)
            for column in columns:
                x = origins[row, column].x
                draw.cuts("TopVia2", db.Box(x + unit_top.left, y, x + unit_top.right, y + track), via, space,
                          landing)
            tracks.setdefault(net, []).append((row, box))
    return tracks


def _flipped(pair):
    """The pair to draw: a pair of a flipped kind with its devices swapped, so that its D drain takes the upper
    track."""
    first = PUMPED.match(pair.drains[0])
    if pair.kind in FLIPPED and first and first.group(1) == "U":
        return replace(pair, names=pair.names[::-1], drains=pair.drains[::-1])
    return pair


def _stages_of(well):
    return sorted({int(match.group(2) or 1) for terminal in well.terminals if terminal.role == "drain"
                   and (match := PUMPED.match(terminal.net))})


def _group(cell, well, stages):
    """The stage under whose units a well sits: its lowest main stage, or the last main stage for a well of the
    bias stage alone."""
    found = _stages_of(well)
    if not found:
        raise KitError(f"{cell}: a well holds no pair on a pumped node")
    main = [stage for stage in found if stage in stages]
    return min(main) if main else stages[-1]


def _order(stage, key):
    """NMOS left of PMOS, except in stage 2, whose NMOS well holds the FBB pump's bias pair and so lies nearer the
    bias column."""
    kind, _ = key
    first = "pmos" if stage == 2 else "nmos"
    return 0 if kind == first else 1


def _track_middle(well):
    drains = [terminal.box for terminal in well.terminals if terminal.role == "drain"]
    if len(drains) < 2:
        raise KitError(f"the well {well.cell.name} has no pair")
    first = drains[:2]
    return (min(box.bottom for box in first) + max(box.top for box in first)) // 2


def _pumped_drops(kit, draw, terminals, stages, bias_stage, centre, tracks, origins, w):
    """Drop each capacitor's top plate through the gap beside the middle strip onto each of its pairs' drain
    tracks, U from above and D from below. The bias stage's drops come down in its own column and reach their
    pairs on Metal4 under the strip. Gives the drain tracks of the first pair of each node, where it is labelled."""
    drains = [terminal for terminal in terminals if terminal.role == "drain" and PUMPED.match(terminal.net)]
    pairs, seen = [], []
    for terminal in drains:
        partner = [other for other in drains if other is not terminal and _overlap(other.box, terminal.box)
                   and other.net != terminal.net]
        if len(partner) != 1:
            raise KitError(f"the drain track of {terminal.net} at {terminal.box} has {len(partner)} partners, not one")
        if not any(terminal is other for other in seen):
            pairs.append((terminal, partner[0]))
            seen += [terminal, partner[0]]

    labels = {}
    bias = {"U": [], "D": []}
    for first, second in pairs:
        low, high = max(first.box.left, second.box.left), min(first.box.right, second.box.right)
        middle = snap((low + high) // 2)
        for terminal in (first, second):
            half, stage = PUMPED.match(terminal.net).group(1), int(PUMPED.match(terminal.net).group(2) or 1)
            other = second if terminal is first else first
            x = middle - DROP_OFFSET if terminal.box.left < other.box.left else middle + DROP_OFFSET
            labels.setdefault(terminal.net, terminal)
            if stage == bias_stage:
                bias[half].append((x, terminal))
                continue
            _drop(kit, draw, half, x, terminal.box, centre, tracks[terminal.net])

    if bias_stage is not None:
        column = TILE_COLUMNS * len(stages)
        for half, found in bias.items():
            net = next(iter(net for net in tracks if PUMPED.match(net).group(1) == half
                            and int(PUMPED.match(net).group(2) or 1) == bias_stage))
            x = origins[0, column].x + w // 2
            channel = centre + (BIAS_CHANNEL if half == "U" else -BIAS_CHANNEL)
            pad = _drop(kit, draw, half, x, None, centre, tracks[net])
            half_width = BIAS_CHANNEL_WIDTH // 2
            reach = db.Box(x - PAD_WIDTH // 2, min(channel - half_width, pad.bottom),
                           x + PAD_WIDTH // 2, max(channel + half_width, pad.top))
            draw.box("Metal4", db.Box(x - half_width, reach.bottom, x + half_width, reach.top))
            leftmost = min(drop_x for drop_x, _ in found)
            draw.box("Metal4", db.Box(leftmost - half_width, channel - half_width, x + half_width,
                                      channel + half_width))
            for drop_x, terminal in found:
                _stub(kit, draw, drop_x, terminal.box, channel, via_from="Metal4")
    return list(labels.values())


def _drop(kit, draw, half, x, track, centre, rows):
    """A stack from TopMetal2 to Metal3 in the node's gap, with a Metal3 stub down to its drain track where one is
    given. Gives the Metal4 pad."""
    if half == "U":
        middle = centre + STRIP // 2 + GAP // 2
        top_pad = db.Box(x - PAD_WIDTH // 2, middle - TOP_PAD // 2, x + PAD_WIDTH // 2, middle + TOP_PAD // 2)
        low = top_pad.bottom
        metal5 = db.Box(top_pad.left, low, top_pad.right, low + METAL5_PAD)
    else:
        middle = centre - STRIP // 2 - GAP // 2
        top_pad = db.Box(x - PAD_WIDTH // 2, middle - TOP_PAD // 2, x + PAD_WIDTH // 2, middle + TOP_PAD // 2)
        metal5 = db.Box(top_pad.left, middle - METAL5_PAD // 2, top_pad.right, middle + METAL5_PAD // 2)
    draw.box("TopMetal1", top_pad)
    size, space = nm(kit.rule("TV1_a")), nm(kit.rule("TV1_b"))
    overlap = top_pad & metal5
    draw.cuts("TopVia1", overlap, size, space, max(nm(kit.rule("TV1_c")), nm(kit.rule("TV1_d"))))
    draw.stack(metal5, "Metal3", "Metal5")

    # TopMetal2 from the pad to the node's farthest row track
    via, via_space, landing = nm(kit.rule("TV2_a")), nm(kit.rule("TV2_b")), nm(kit.rule("TV2_c"))
    track_width = nm(kit.rule("TM2_a"))
    far = max(rows, key=lambda item: abs(item[1].center().y - centre))[1]
    left = x - track_width // 2
    if half == "U":
        vertical = db.Box(left, top_pad.bottom, left + track_width, far.top)
    else:
        vertical = db.Box(left, far.bottom, left + track_width, top_pad.top)
    draw.box("TopMetal2", vertical)
    draw.cuts("TopVia2", top_pad, via, via_space, landing)

    if track is not None:
        _stub(kit, draw, x, track, metal5.center().y, via_from=None)
    return metal5


def _stub(kit, draw, x, track, level, via_from):
    """A Metal3 wire at x from level to the drain track, with a Via2 onto the track, and a Via3 at level where the
    wire comes from Metal4."""
    size, space, end = nm(kit.rule("Vn_a")), nm(kit.rule("Vn_b1")), nm(kit.rule("Vn_c1"))
    half = DROP_WIDTH // 2
    low, high = min(level - half, track.bottom), max(level + half, track.top)
    draw.box("Metal3", db.Box(x - half, low, x + half, high))
    land = db.Box(x - half, track.bottom, x + half, track.top)
    draw.cuts("Via2", land, size, space, end)
    if via_from == "Metal4":
        draw.cuts("Via3", db.Box(x - half, level - BIAS_CHANNEL_WIDTH // 2, x + half, level + BIAS_CHANNEL_WIDTH // 2),
                  size, space, end)


class _Drop:
    """A vertical Metal2 wire from a terminal down to its net's trunk. A drop without its own wire is only the Via1
    where another drop of its net crosses the terminal."""

    def __init__(self, net, x, box, via, wire=True):
        self.net, self.x, self.box, self.via, self.wire = net, snap(x), box, via, wire


def _steady_drops(terminals):
    """Sources from the left end of their bar, bodies and rings from the left of their ring's foot. A body drop
    crosses the well's n-ring, and takes a via there when the ring is on the body's net."""
    drops = []
    for source in (terminal for terminal in terminals if terminal.role == "source"):
        drops.append(_Drop(source.net, source.box.left + DROP_PITCH, source.box, via=True))
    rings = [terminal for terminal in terminals if terminal.role == "ring"]
    for body in (terminal for terminal in terminals if terminal.role == "body"):
        drops.append(_Drop(body.net, body.box.left + DROP_PITCH, body.box, via=True))
        for ring in rings:
            if not (ring.box.left <= body.box.left and body.box.right <= ring.box.right):
                continue
            if ring.net != body.net:
                drops.append(_Drop(ring.net, ring.box.left + DROP_PITCH // 2, ring.box, via=True))
            else:
                drops.append(_Drop(ring.net, body.box.left + DROP_PITCH, ring.box, via=True, wire=False))
    return drops


def _overlap(first, second):
    return first.left < second.right and second.left < first.right


def _check_drops(cell, drops, levels):
    """Refuse two drops of different nets closer than half the drop pitch where their heights overlap."""
    spans = [(drop, levels[drop.net], drop.box.top) for drop in drops]
    for index, (first, low, high) in enumerate(spans):
        for second, other_low, other_high in spans[index + 1:]:
            if first.net == second.net:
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
        if not drop.wire:
            return
        start = pad
    else:
        start = db.Box(drop.x - half, box.bottom, drop.x + half, box.top)
    draw.box("Metal2", db.Box(drop.x - half, level, drop.x + half, start.top))
    size, space, end = nm(kit.rule("Vn_a")), nm(kit.rule("Vn_b1")), nm(kit.rule("Vn_c1"))
    draw.cuts("Via2", db.Box(drop.x - half, level, drop.x + half, level + TRUNK_WIDTH), size, space, end)


def _dummy_to_ground(kit, draw, corner, ground):
    """The dummy ring's lower left corner up the left edge on Metal2 to the ground trunk."""
    x = snap(corner.center().x)
    half = PATH_WIDTH // 2
    draw.box("Metal2", db.Box(x - half, corner.bottom, x + half, ground.top))
    size, space, end = nm(kit.rule("Vn_a")), nm(kit.rule("Vn_b1")), nm(kit.rule("Vn_c1"))
    draw.cuts("Via2", db.Box(x - half, ground.bottom, x + half, ground.top), size, space, end)


def _shield(kit, draw, trunks, levels, right):
    """Metal4 on ground over every steady trunk up to the last well, tied to the ground trunk along its length."""
    low = min(levels.values()) - SHIELD_MARGIN
    high = max(levels.values()) + TRUNK_WIDTH + SHIELD_MARGIN
    left = min(box.left for box in trunks.values())
    shield = draw.box("Metal4", db.Box(left, low, right, high))
    ground = trunks[GUARD] & shield
    size, space, end = nm(kit.rule("Vn_a")), nm(kit.rule("Vn_b1")), nm(kit.rule("Vn_c1"))
    draw.cuts("Via3", ground, size, space, end)
    return shield


def _port_jumper(kit, draw, trunk, port):
    """Join a trunk to a block's port strip on Metal4 over the other strips."""
    size, space, end = nm(kit.rule("Vn_a")), nm(kit.rule("Vn_b1")), nm(kit.rule("Vn_c1"))
    low, high = trunk.bottom, trunk.top
    if port.bottom > low or port.top < high:
        draw.box("Metal3", db.Box(port.left, min(port.bottom, low), port.right, max(port.top, high)))
    start = db.Box(trunk.right - DROP_WIDTH, low, trunk.right, high)
    land = db.Box(port.left, low, port.right, high)
    draw.box("Metal4", db.Box(start.left, low, land.right, high))
    draw.cuts("Via3", start, size, space, end)
    draw.cuts("Via3", land, size, space, end)


def _rooms(kit, stages, nets, pitch_x, gap_x, wells, lowest_trunk):
    """The boxes that the MOS capacitors of the next step will take under each pumped node's units, sized by the
    capacitor primitive: above the wells for U, below the trunks for D, centred on the stage's columns."""
    scratch = db.Layout()
    scratch.dbu = 0.001
    size = mos_capacitor(kit, scratch, ROOM_GATE, GUARD).cell.bbox()
    spacing = nm(kit.rule("NBL_c"))
    space = nm(kit.rule("Mn_b"))
    top_of_wells = max(box.top for box in wells)
    rooms = {}
    for top in nets:
        half, stage = PUMPED.match(top).group(1), int(PUMPED.match(top).group(2) or 1)
        if stage not in stages:
            continue
        middle = (stage - 1) * TILE_COLUMNS * pitch_x + (TILE_COLUMNS * pitch_x - gap_x) // 2
        left = snap(middle - size.width() // 2)
        if half == "U":
            bottom = top_of_wells + spacing
        else:
            bottom = lowest_trunk - space - size.height()
        rooms[top] = db.Box(left, bottom, left + size.width(), bottom + size.height())
    return rooms


def _defined(netlist, model):
    """The subcircuit of this netlist that an instance places, or None for a device."""
    return next((subcircuit for name, subcircuit in netlist.subcircuits.items() if name.lower() == model.lower()),
                None)
