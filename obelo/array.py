"""MIM capacitors as a common-centroid array of equal units inside a dummy MIM ring."""

import math
from dataclasses import dataclass

import klayout.db as db

from .device import ParameterError, on_grid
from .kit import KitError
from .netlist import NetlistError
from .shapes import GRID, Drawing, Primitive, Terminal, nm, snap, snap_up

# The kit's cmim PCell spaces its Vmim cuts so, wider than TV1.b.
VMIM_SPACE = 840
RING_TOP_INSET = 100
TRACK_WIDTH = 1000
BUS_WIDTH = 1000
TOP_BUS_WIDTH = 1900
ASPECT = 4
MODEL = "cap_cmim"
# MIM.i keeps Via4 0.81 um from MIM. The kit's Magic rules hold it and its KLayout decks do not, so each
# unit's Metal5 reaches further below its MIM to take the Via4 there.
MIM_TO_VIA4 = 810
# cap_cmim's area and perimeter terms at the typical corner, in F/m2 and F/m
AREA_CAPACITANCE = 1.5e-3
PERIMETER_CAPACITANCE = 40e-12


@dataclass(frozen=True)
class ArraySpec:
    w: float
    l: float
    counts: dict
    nets: dict
    rows: int = None
    columns: int = None
    ring: float = 2.0
    dummy: str = "DUMMY"
    bands: tuple = ()

    def unit_capacitance(self):
        """One unit's capacitance in F by the model."""
        w, l = self.w * 1e-6, self.l * 1e-6
        return AREA_CAPACITANCE * w * l + PERIMETER_CAPACITANCE * 2 * (w + l)


def from_netlist(instances, dummy, path=None):
    """The array of the cap_cmim instances given, each instance one capacitor of m units."""
    counts, nets, sizes = {}, {}, set()
    for instance in instances:
        if instance.model != MODEL:
            raise NetlistError(f"{instance.name} (line {instance.line}) is a {instance.model}, not a {MODEL}", path)
        for key in ("w", "l"):
            if key not in instance.params:
                raise NetlistError(f"{instance.name} (line {instance.line}) has no {key}", path)
        units = instance.params.get("m", 1.0)
        if units != int(units) or units < 1:
            raise NetlistError(f"{instance.name} (line {instance.line}) has m={units:g}, not a whole number of "
                               "units", path)
        name = instance.name[1:] if instance.name[:1] in "xX" else instance.name
        counts[name] = int(units)
        nets[name] = (instance.terminals["c0"], instance.terminals["c1"])
        sizes.add((round(instance.params["w"] * 1e6, 6), round(instance.params["l"] * 1e6, 6)))

    if not counts:
        raise NetlistError(f"there is no {MODEL} to draw", path)
    if len(sizes) > 1:
        listed = ", ".join(f"{w:g} x {l:g} um" for w, l in sorted(sizes))
        raise NetlistError(f"the capacitors have units of {listed}, and one array takes one unit size", path)
    (w, l), = sizes
    return ArraySpec(w=w, l=l, counts=counts, nets=nets, dummy=dummy)


def common_centroid(counts, rows, columns, bands=None):
    """A rows x columns grid of capacitor names with every centroid at the centre. None marks a dummy unit.
    Capacitors with odd unit counts pair up in name order, and each pair shares one mirrored pair of cells, so
    that the two sit off the centre by equal and opposite steps. Where their number is odd, the first takes the
    centre cell.

    Bands, where given, are groups of capacitor names from the outside in. Each group takes mirrored pairs of
    whole rows from the outside in until its units fit, so that neighbouring rows hold other groups only at a
    band's edge. A lone odd capacitor in a band takes one cell of a mirrored pair and leaves the other a dummy."""
    names = list(counts)
    for name in names:
        _whole(f"capacitor {name}'s unit count", counts[name])
    _whole("rows", rows)
    _whole("columns", columns)

    cells = rows * columns
    units = sum(counts.values())
    if units > cells:
        raise ParameterError(f"{units} units do not fit in {rows} x {columns} = {cells} cells")
    grid = [[None] * columns for _ in range(rows)]
    everywhere = [(row, column) for row in range(rows) for column in range(columns)]
    if bands is None:
        _fill(grid, counts, everywhere, lone=False)
        return grid

    banded = [name for band in bands for name in band]
    if sorted(banded) != sorted(names):
        raise ParameterError(f"the bands hold {', '.join(sorted(banded))}, not the capacitors "
                             f"{', '.join(sorted(names))}")
    row_pairs = [sorted({row, rows - 1 - row}) for row in range((rows + 1) // 2)]
    for band in bands:
        needed = sum(counts[name] for name in band)
        taken = []
        while row_pairs and len(taken) * columns < needed:
            taken += row_pairs.pop(0)
        if len(taken) * columns < needed:
            raise ParameterError(f"the band of {', '.join(band)} needs {needed} cells, and the rows left hold "
                                 f"{len(taken) * columns}")
        _fill(grid, {name: counts[name] for name in band},
              [(row, column) for row in taken for column in range(columns)], lone=True)
    return grid


def _fill(grid, counts, cells, lone):
    """Give the cells to the capacitors in mirrored pairs, nearest the centre first."""
    rows, columns = len(grid), len(grid[0])
    names = list(counts)
    inside = set(cells)
    centre = (rows // 2, columns // 2) if rows % 2 and columns % 2 and (rows // 2, columns // 2) in inside else None
    odd = sorted(name for name in names if counts[name] % 2)
    if len(odd) % 2 and centre is not None:
        grid[centre[0]][centre[1]] = odd.pop(0)
    elif len(odd) % 2 and not lone:
        raise ParameterError(f"capacitor {odd[0]} has an odd unit count and no other capacitor to share a "
                             f"mirrored pair with, and a {rows} x {columns} grid has no centre cell")

    # pairs through the centre, nearest first
    pairs = []
    for row, column in cells:
        mirror = (rows - 1 - row, columns - 1 - column)
        if (row, column) < mirror and mirror in inside:
            pairs.append(((row, column), mirror))
    pairs.sort(key=lambda pair: _pair_order(pair, rows, columns))

    # Hand each pair to the capacitor with the fewest units beside it, then to the one furthest behind
    # its share. Ties go to the smaller capacitor, then by name, so that the mapping's order does not matter.
    wanted = {name: counts[name] // 2 for name in names}
    total = sum(wanted.values())
    given = dict.fromkeys(names, 0)
    order = sorted(names, key=lambda name: (wanted[name], name))
    for step, pair in enumerate(pairs[:total]):
        open_names = [name for name in order if given[name] < wanted[name]]
        name = min(open_names, key=lambda name: (_beside(grid, pair, name),
                                                 given[name] * total - wanted[name] * (step + 1),
                                                 order.index(name)))
        given[name] += 1
        for row, column in pair:
            grid[row][column] = name

    # odd units next, outside the even ones
    rest = pairs[total:]
    for (first, second), (low, high) in zip(zip(odd[::2], odd[1::2]), rest):
        grid[low[0]][low[1]] = first
        grid[high[0]][high[1]] = second
    if len(odd) % 2:
        low, _ = rest[len(odd) // 2]
        grid[low[0]][low[1]] = odd[-1]


def _whole(what, value):
    if not isinstance(value, int) or isinstance(value, bool) or value < 1:
        raise ParameterError(f"{what} = {value!r} is not a whole number of at least 1")


def _beside(grid, pair, name):
    count = 0
    for row, column in pair:
        for next_row, next_column in ((row - 1, column), (row + 1, column), (row, column - 1), (row, column + 1)):
            if 0 <= next_row < len(grid) and 0 <= next_column < len(grid[0]):
                count += grid[next_row][next_column] == name
    return count


def _pair_order(pair, rows, columns):
    """Distance from the centre, then the pair's direction as an angle in [0, pi)."""
    (row, column), _ = pair
    y, x = 2 * row - (rows - 1), 2 * column - (columns - 1)
    return (x * x + y * y, round(math.atan2(y, x) % math.pi, 9), pair)


def centroid(grid, name):
    """The mean (row, column) of a capacitor's units."""
    cells = [(row, column) for row, line in enumerate(grid) for column, value in enumerate(line) if value == name]
    return (sum(row for row, _ in cells) / len(cells), sum(column for _, column in cells) / len(cells))


@dataclass
class _Plan:
    spec: ArraySpec
    grid: list
    names: list
    unit_top: db.Box
    pitch_x: int
    pitch_y: int
    gap_x: int
    gap_y: int
    ring: int
    ring_top: int
    row_slots: list
    column_slots: list
    track_width: int

    @property
    def rows(self):
        return len(self.grid)

    @property
    def columns(self):
        return len(self.grid[0])

    @property
    def bottoms(self):
        """The bottom-plate nets in bus order."""
        return list(dict.fromkeys(self.spec.nets[name][1] for name in self.names))

    def bottom(self, name):
        return None if name is None else self.spec.nets[name][1]


def check(kit, spec):
    """Refuse what the kit's MIM rules or the array's routing cannot hold, and give the array's plan."""
    if not spec.counts:
        raise ParameterError("an array needs at least one capacitor")
    names = list(spec.counts)
    if set(names) != set(spec.nets):
        missing = sorted(set(names) ^ set(spec.nets))
        raise ParameterError(f"counts and nets name different capacitors ({', '.join(missing)})")
    for name in names:
        _whole(f"capacitor {name}'s unit count", spec.counts[name])
        if not isinstance(spec.nets[name], (tuple, list)) or len(spec.nets[name]) != 2:
            raise ParameterError(f"capacitor {name} has nets {spec.nets[name]!r}, not a top and a bottom net")

    mim_a, mim_f, mim_g = kit.rule("Mim_a"), kit.rule("Mim_f"), kit.rule("Mim_g")
    for what, value in (("w", spec.w), ("l", spec.l)):
        if value < mim_a - 1e-9:
            raise ParameterError(f"unit {what} = {value:.6g} um is under the kit's minimum of {mim_a} um (MIM.a)")
        on_grid(f"unit {what}", value, GRID)
    area = spec.w * spec.l
    if area < mim_f - 1e-9:
        raise ParameterError(f"unit area = {area:.6g} um2 is under the kit's minimum of {mim_f} um2 (MIM.f)")
    if area > mim_g + 1e-9:
        raise ParameterError(f"unit area = {area:.6g} um2 is over the kit's maximum of {mim_g} um2 (MIM.g)")
    if spec.ring < mim_a - 1e-9:
        raise ParameterError(f"ring width = {spec.ring:.6g} um is under the kit's minimum of {mim_a} um (MIM.a)")
    on_grid("ring width", spec.ring, GRID)

    # Bottom plates may share a net, such as a clock. Top plates each have their own.
    tops, bottoms = {}, {}
    for name in names:
        top, bottom = spec.nets[name]
        if top == bottom:
            raise ParameterError(f"capacitor {name} has both plates on {top}")
        for net in (top, bottom):
            if net == spec.dummy:
                raise ParameterError(f"capacitor {name} has a plate on the dummy net {net}")
        if top in tops:
            raise ParameterError(f"capacitors {tops[top]} and {name} share the top-plate net {top}")
        tops[top] = name
        bottoms.setdefault(bottom, name)
    shared = sorted(set(tops) & set(bottoms))
    if shared:
        net = shared[0]
        raise ParameterError(f"the net {net} is the top plate of {tops[net]} and the bottom plate of {bottoms[net]}")
    # Group the capacitors by bottom net, so that neighbouring top-plate tracks and lanes swing in phase.
    names = sorted(names, key=lambda name: list(bottoms).index(spec.nets[name][1]))

    unit_top = _unit_top(kit, nm(spec.w), nm(spec.l))
    ring = nm(spec.ring)
    ring_top = max(ring - 2 * RING_TOP_INSET, _landing(kit))
    gap_x, gap_y = _gaps(kit, nm(spec.w), nm(spec.l), unit_top, ring, ring_top)

    if spec.rows is None and spec.columns is None:
        shapes = _grid_shapes(spec.counts)
    else:
        shapes = [_given_shape(spec)]
    groups = None
    if spec.bands:
        if sorted(spec.bands) != sorted(bottoms):
            raise ParameterError(f"the bands {', '.join(spec.bands)} are not the bottom-plate nets "
                                 f"{', '.join(bottoms)}, each once")
        groups = [[name for name in names if spec.nets[name][1] == net] for net in spec.bands]
    reasons = []
    for rows, columns in shapes:
        try:
            grid = common_centroid(spec.counts, rows, columns, groups)
        except ParameterError as error:
            reasons.append(str(error))
            continue
        plan = _Plan(spec, grid, names, unit_top, nm(spec.w) + gap_x, nm(spec.l) + gap_y, gap_x, gap_y, ring,
                     ring_top, [], [], 0)
        reasons.append(_route(kit, plan))
        if reasons[-1] is None:
            break
    else:
        raise ParameterError(reasons[0])

    length = (plan.columns * plan.pitch_x + gap_x + 2 * ring) / 1000
    height = (plan.rows * plan.pitch_y + gap_y + 2 * ring) / 1000
    strip = max(length, height) * spec.ring
    if strip > mim_g + 1e-9:
        raise ParameterError(f"a dummy ring strip of {strip:.6g} um2 is over the kit's maximum of {mim_g} um2 (MIM.g)")
    return plan


def _given_shape(spec):
    units = sum(spec.counts.values())
    rows, columns = spec.rows, spec.columns
    for what, value in (("rows", rows), ("columns", columns)):
        if value is not None:
            _whole(what, value)
    if rows is None:
        rows = -(-units // columns)
    if columns is None:
        columns = -(-units // rows)
    return rows, columns


def _grid_shapes(counts):
    """Grids that hold every unit with sides at most ASPECT to one, fewest dummies first, then the most square,
    taller before wider, since rows run out of tracks first."""
    units = sum(counts.values())
    centre = sum(count % 2 for count in counts.values()) % 2
    shapes = set()
    for columns in range(1, units + 1, 2 if centre else 1):
        rows = -(-units // columns)
        if centre and rows % 2 == 0:
            rows += 1
        if max(rows, columns) <= ASPECT * min(rows, columns) or units <= ASPECT:
            shapes.add((rows * columns - units, abs(rows - columns), -rows, rows, columns))
    return [(rows, columns) for *_, rows, columns in sorted(shapes)]


def _landing(kit):
    """The least TopMetal1 that holds a TopVia2."""
    return max(nm(kit.rule("TV2_a")) + 2 * nm(kit.rule("TV2_c")), nm(kit.rule("TM1_a")))


def _unit_top(kit, w, l):
    """The unit's top plate: the PCell's TopMetal1, grown where needed to hold a TopVia2, with the MIM at (0, 0)."""
    scratch = db.Layout()
    scratch.dbu = 0.001
    unit = _pcell(kit, scratch, w, l)
    top = db.Region(unit.begin_shapes_rec(scratch.layer(*kit.layer("TopMetal1")))).bbox()
    mim = db.Region(unit.begin_shapes_rec(scratch.layer(*kit.layer("MIM")))).bbox()
    if mim != db.Box(0, 0, w, l) or top.empty():
        raise KitError(f"the cmim PCell drew its MIM at {mim}, not at (0, 0; {w}, {l}), or no TopMetal1")
    half = snap_up(_landing(kit), 2 * GRID) // 2
    centre_x, centre_y = snap(w // 2), snap(l // 2)
    return top + db.Box(centre_x - half, centre_y - half, centre_x + half, centre_y + half)


def _pcell(kit, layout, w, l):
    cell = layout.create_cell("cmim", kit.library.name(), {"w": f"{w / 1000:.6g}u", "l": f"{l / 1000:.6g}u"})
    if cell is None:
        raise KitError("the kit's library gave no cmim PCell")
    return cell


def _gaps(kit, w, l, unit_top, ring, ring_top):
    """The MIM-to-MIM gaps across columns and across rows, which the ring keeps too."""
    enclosure = nm(kit.rule("Mim_c"))
    plate = min(w, l) + 2 * enclosure
    if plate >= nm(kit.rule("Mn_f_w")) or ring + 2 * enclosure >= nm(kit.rule("Mn_f_w")):
        metal5 = nm(kit.rule("Mn_f"))
    else:
        metal5 = nm(kit.rule("Mn_e"))
    ring_over = (ring_top - ring) // 2
    # A row must be tall enough for one TopMetal2 track and its space.
    lane = nm(kit.rule("TM2_a")) + nm(kit.rule("TM2_b"))
    reach = _via4_reach(kit)
    gaps = []
    for low, high, size, pitch, below in ((unit_top.left, unit_top.right, w, 0, enclosure),
                                          (unit_top.bottom, unit_top.top, l, lane, reach)):
        over = max(-low, high - size)
        gap = max(nm(kit.rule("Mim_b")), enclosure + below + metal5, pitch - size,
                  2 * over + nm(kit.rule("TM1_b")), over + ring_over + nm(kit.rule("TM1_b")),
                  max(over, ring_over) + nm(kit.rule("Mim_e")))
        gaps.append(snap_up(gap, 2 * GRID))
    return gaps


def _via4_reach(kit):
    """How far a unit's Metal5 reaches below its MIM to hold a Via4 at MIM.i."""
    return MIM_TO_VIA4 + nm(kit.rule("Vn_a")) + nm(kit.rule("Vn_c1"))


def _nets_in(cells, names):
    """The nets that a row or column needs, in bus order, the dummy last."""
    present = {cell for cell in cells}
    return [name for name in names if name in present] + ([None] if None in present else [])


def _route(kit, plan):
    """Fill the plan's track slots, or say why a row or column cannot take its tracks."""
    spec = plan.spec
    w, l = nm(spec.w), nm(spec.l)

    # TopMetal2 slots, as via centres, inside the top plate and clear of the next row's tracks
    via, enclosure = nm(kit.rule("TV2_a")), nm(kit.rule("TV2_c"))
    width, space = nm(kit.rule("TM2_a")), nm(kit.rule("TM2_b"))
    low = max(plan.unit_top.bottom + enclosure + via // 2, -plan.gap_y // 2 + space // 2 + width // 2)
    high = min(plan.unit_top.top - enclosure - via // 2, l + plan.gap_y // 2 - space // 2 - width // 2)
    row_limit = (high - low) // (width + space) + 1 if high >= low else 0
    for row, cells in enumerate(plan.grid):
        nets = _nets_in(cells, plan.names)
        if len(nets) > row_limit:
            return (f"row {row} of a {plan.rows} x {plan.columns} grid holds {len(nets)} nets ({_listed(nets)}), "
                    f"and a unit of l = {spec.l:.6g} um has room for {_tracks(row_limit, 'TopMetal2')}")
        plan.row_slots.append(dict(zip(nets, _slots(low, high, len(nets), width + space))))

    # Metal4 slots, as track left edges, under the Metal5 margins of each column's units
    enclosure5 = nm(kit.rule("Mim_c"))
    space4 = nm(kit.rule("Mn_e"))
    least = nm(kit.rule("Vn_a")) + 2 * nm(kit.rule("Vn_c1"))
    band = w + 2 * enclosure5
    columns = [[plan.bottom(line[column]) for line in plan.grid] for column in range(plan.columns)]
    needed = max(len(_nets_in(cells, plan.bottoms)) for cells in columns)
    plan.track_width = min(TRACK_WIDTH, snap(band // needed - space4))
    if plan.track_width < max(least, nm(kit.rule("Mn_a"))):
        column_limit = band // (max(least, nm(kit.rule("Mn_a"))) + space4)
        return (f"a column of a {plan.rows} x {plan.columns} grid holds {needed} nets, and a unit of "
                f"w = {spec.w:.6g} um has room for {_tracks(column_limit, 'Metal4')}")
    for cells in columns:
        nets = _nets_in(cells, plan.bottoms)
        plan.column_slots.append({net: snap(-enclosure5 + band * (2 * index + 1) // (2 * len(nets))
                                                      - plan.track_width // 2)
                                  for index, net in enumerate(nets)})
    return None


def _slots(low, high, count, pitch):
    """Centres of count tracks spread between low and high, at least pitch apart."""
    if count == 1:
        return [snap((low + high) // 2)]
    step = max(pitch, min((high - low) // (count - 1), (high - low + pitch) // count))
    step = snap(step)
    start = low + snap((high - low - (count - 1) * step) // 2)
    return [start + index * step for index in range(count)]


def _tracks(count, metal):
    return f"{count} {metal} track" + ("" if count == 1 else "s")


def _listed(nets):
    return ", ".join("dummies" if net is None else net for net in nets)


def capacitor_array(kit, layout, spec, name="caparray"):
    """Draw the array. Its terminals are each capacitor's top plate (TopMetal1, at the foot of its lane on the
    right), each bottom-plate net (a Metal3 bus along the foot) and the dummy net (Metal2 at the ring's lower left corner)."""
    plan = check(kit, spec)
    w, l = nm(spec.w), nm(spec.l)
    cell = layout.create_cell(name)
    draw = Drawing(kit, cell)

    # units
    unit = layout.create_cell(f"{name}_unit")
    unit.insert(db.CellInstArray(_pcell(kit, layout, w, l).cell_index(), db.Trans()))
    Drawing(kit, unit).box("TopMetal1", plan.unit_top)
    enclosure = nm(kit.rule("Mim_c"))
    Drawing(kit, unit).box("Metal5", db.Box(-enclosure, -_via4_reach(kit), w + enclosure, 0))
    origins = {}
    for row, cells in enumerate(plan.grid):
        for column, _ in enumerate(cells):
            origins[row, column] = db.Vector(column * plan.pitch_x, row * plan.pitch_y)
            cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(origins[row, column])))
    core = db.Box(0, 0, (plan.columns - 1) * plan.pitch_x + w, (plan.rows - 1) * plan.pitch_y + l)

    inner = core.enlarged(plan.gap_x, plan.gap_y)
    outer = inner.enlarged(plan.ring, plan.ring)
    corners = _ring(kit, draw, plan, inner, outer)

    buses = _bottom_plates(kit, draw, plan, origins, inner, outer, core)
    tops = _top_plates(kit, draw, plan, origins, inner, outer, buses)

    terminals = []
    for index, capacitor in enumerate(plan.names):
        terminals.append(Terminal(spec.nets[capacitor][0], "TopMetal1", tops[index], "top"))
    for net, bus in zip(plan.bottoms, buses):
        terminals.append(Terminal(net, "Metal3", bus, "bottom"))
    terminals.append(Terminal(spec.dummy, "Metal2", corners[0], "dummy"))
    return Primitive(cell, terminals)


def _ring(kit, draw, plan, inner, outer):
    """Four MIM strips at the units' gap, on one Metal5 ring and one TopMetal1 ring, shorted at the corners.
    Gives the corner boxes, lower left first, where the strips leave the plates free of MIM."""
    enclosure = nm(kit.rule("Mim_c"))
    ring, gap = plan.ring, plan.gap_y
    strips = [db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
              db.Box(outer.left, inner.top, outer.right, outer.top),
              db.Box(outer.left, inner.bottom + gap, inner.left, inner.top - gap),
              db.Box(inner.right, inner.bottom + gap, outer.right, inner.top - gap)]
    over = (plan.ring_top - ring) // 2
    for strip in strips:
        draw.box("MIM", strip)
        draw.cuts("Vmim", strip, nm(kit.rule("TV1_a")), VMIM_SPACE,
                  max(nm(kit.rule("Mim_d")), nm(kit.rule("TV1_d")) - over))
    # The Metal5 reaches further outside, where the dummy tracks take their Via4 below the bottom strip.
    reach = _via4_reach(kit)
    draw.ring("Metal5", outer.enlarged(reach, reach), ring + reach + enclosure)
    draw.ring("TopMetal1", outer.enlarged(over, over), plan.ring_top)

    reach = min(over, enclosure)
    corners = [db.Box(outer.left - reach, inner.bottom, inner.left + reach, inner.bottom + gap),
               db.Box(inner.right - reach, inner.bottom, outer.right + reach, inner.bottom + gap),
               db.Box(outer.left - reach, inner.top - gap, inner.left + reach, inner.top),
               db.Box(inner.right - reach, inner.top - gap, outer.right + reach, inner.top)]
    for corner in corners:
        draw.stack(corner, "Metal5", "TopMetal1")

    # The lower left corner takes the dummy net down to Metal2, its Via4 at MIM.i from the strips above and below.
    corner = corners[0]
    draw.stack(corner, "Metal2", "Metal4")
    size, space, end = nm(kit.rule("Vn_a")), nm(kit.rule("Vn_b1")), nm(kit.rule("Vn_c1"))
    draw.cuts("Via4", db.Box(corner.left, corner.bottom + MIM_TO_VIA4 - end, corner.right,
                             corner.top - MIM_TO_VIA4 + end), size, space, end)
    return corners


def _bottom_plates(kit, draw, plan, origins, inner, outer, core):
    """Metal4 tracks under each column with Via4 below each unit's MIM, one for each bottom-plate net there, down
    to one Metal3 bus for each such net under the ring. Dummy tracks end below the ring's bottom strip. Gives the
    buses."""
    l = nm(plan.spec.l)
    enclosure = nm(kit.rule("Mim_c"))
    size, space, end = nm(kit.rule("Vn_a")), nm(kit.rule("Vn_b1")), nm(kit.rule("Vn_c1"))
    bus_space = nm(kit.rule("Mn_e"))
    left, right = core.left - enclosure, core.right + enclosure

    buses = []
    top = inner.bottom
    for _ in plan.bottoms:
        buses.append(draw.box("Metal3", db.Box(left, top - BUS_WIDTH, right, top)))
        top -= BUS_WIDTH + bus_space

    for column, slots in enumerate(plan.column_slots):
        for net, slot in slots.items():
            rows = [row for row in range(plan.rows) if plan.bottom(plan.grid[row][column]) == net]
            x = origins[0, column].x + slot
            highest = origins[rows[-1], column].y + l + enclosure
            if net is None:
                lowest = outer.bottom - _via4_reach(kit)
                draw.cuts("Via4", _via4_band(x, outer.bottom, plan.track_width, size, end), size, space, end)
            else:
                bus = buses[plan.bottoms.index(net)]
                lowest = bus.bottom
                draw.cuts("Via3", db.Box(x, bus.bottom, x + plan.track_width, bus.top), size, space, end)
            draw.box("Metal4", db.Box(x, lowest, x + plan.track_width, highest))
            for row in rows:
                draw.cuts("Via4", _via4_band(x, origins[row, column].y, plan.track_width, size, end), size, space, end)
    return buses


def _via4_band(x, mim_bottom, width, size, end):
    """The Metal5 below a MIM edge that holds one row of Via4 at MIM.i, with the vias' enclosure."""
    return db.Box(x, mim_bottom - MIM_TO_VIA4 - size - end, x + width, mim_bottom - MIM_TO_VIA4 + end)


def _top_plates(kit, draw, plan, origins, inner, outer, buses):
    """TopMetal2 tracks along each row with TopVia2 on the units' top plates, out to one TopMetal1 bus for each
    capacitor right of the ring. Dummy tracks end on the ring. Gives each bus's foot."""
    via, space, enclosure = nm(kit.rule("TV2_a")), nm(kit.rule("TV2_b")), nm(kit.rule("TV2_c"))
    width = nm(kit.rule("TM2_a"))
    over = (plan.ring_top - plan.ring) // 2
    ring_edge = outer.right + over
    first = max(ring_edge + nm(kit.rule("TM1_b")), outer.right + nm(kit.rule("Mim_e")))
    bottom = min(bus.bottom for bus in buses)

    lanes = []
    for index, _ in enumerate(plan.names):
        x = first + index * (TOP_BUS_WIDTH + nm(kit.rule("TM1_b")))
        lanes.append((x, x + TOP_BUS_WIDTH))
    highest = [bottom + TOP_BUS_WIDTH] * len(plan.names)

    for row, slots in enumerate(plan.row_slots):
        for net, slot in slots.items():
            columns = [column for column in range(plan.columns) if plan.grid[row][column] == net]
            y = origins[row, 0].y + slot - width // 2
            start = origins[row, columns[0]].x + plan.unit_top.left
            if net is None:
                stop = ring_edge
                draw.cuts("TopVia2", db.Box(inner.right - over, y, ring_edge, y + width), via, space, enclosure)
            else:
                index = plan.names.index(net)
                stop = lanes[index][1]
                draw.cuts("TopVia2", db.Box(lanes[index][0], y, stop, y + width), via, space, enclosure)
                highest[index] = max(highest[index], y + width)
            draw.box("TopMetal2", db.Box(start, y, stop, y + width))
            for column in columns:
                x = origins[row, column].x
                land = db.Box(x + plan.unit_top.left, y, x + plan.unit_top.right, y + width)
                draw.cuts("TopVia2", land, via, space, enclosure)

    feet = []
    for index, (left, right) in enumerate(lanes):
        draw.box("TopMetal1", db.Box(left, bottom, right, highest[index]))
        feet.append(db.Box(left, bottom, right, bottom + TOP_BUS_WIDTH))
    return feet
