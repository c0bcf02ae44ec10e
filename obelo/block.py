"""Small blocks such as the load switch, drawn from their netlist. The devices sit in rows, PMOS in n-wells and NMOS
in the substrate. Each terminal drops on Metal2 to a Metal3 track in the channel above or below its row, and a net
found in more than one channel is carried between them on a Metal2 riser right of the rows."""

from dataclasses import dataclass, field

import klayout.db as db

from .device import ChainSpec, chain, device
from .kit import KitError
from .shapes import Drawing, Primitive, Terminal, nm, snap
from .wells import n_well, substrate_row

TRACK_WIDTH = 500
TRACK_PITCH = 1000
DROP_WIDTH = 400
# Least distance between the centres of two drops of different nets, Metal2 space included
DROP_PITCH = 650
RISER_PITCH = 1000
# A channel keeps this much room between a well's outer ring and its nearest track.
CHANNEL_MARGIN = 1000
# Start another row of a kind once a row would grow wider than this.
ROW_WIDTH = 120000
ROW_GAP = 2000
UP = ("gate",)
DOWN = ("source", "drain", "end", "body", "guard")


@dataclass
class _Drop:
    net: str
    x: int
    box: db.Box
    layer: str
    row: int
    down: bool
    role: str = ""
    channel: int = 0


@dataclass
class _Channel:
    nets: list = field(default_factory=list)
    top: int = 0

    def level(self, net):
        """The bottom of the net's track."""
        return self.top - CHANNEL_MARGIN - (self.nets.index(net) + 1) * TRACK_PITCH + (TRACK_PITCH - TRACK_WIDTH) // 2


def chains(instances, ports):
    """Series chains among the single-finger devices of a netlist: equal kind, w, l, gate and body, joined drain to
    source through nets that reach nothing else and are no port. Returns the chains, each a list of instances in
    order with the outer net of each end, and the devices that belong to none."""
    uses = {}
    for instance in instances:
        for key, net in instance.terminals.items():
            uses.setdefault(net, []).append((instance, key))

    def alike(first, second):
        return (first.kind == second.kind and first.params.get("w") == second.params.get("w")
                and first.params.get("l") == second.params.get("l") and first.terminals["g"] == second.terminals["g"]
                and first.terminals["b"] == second.terminals["b"])

    single = [instance for instance in instances if instance.is_mos and instance.params.get("ng", 1) == 1
              and instance.params.get("m", 1) == 1]
    links = {}
    for net, found in uses.items():
        if net in ports or len(found) != 2 or any(key not in ("d", "s") for _, key in found):
            continue
        (first, _), (second, _) = found
        if first is not second and first in single and second in single and alike(first, second):
            links[net] = (first, second)

    neighbours = {id(instance): [] for instance in single}
    for net, (first, second) in links.items():
        neighbours[id(first)].append((net, second))
        neighbours[id(second)].append((net, first))

    found, seen = [], set()
    for instance in single:
        if id(instance) in seen or len(neighbours[id(instance)]) != 1:
            continue
        path, nets, current, previous = [instance], [], instance, None
        while True:
            onward = [(net, other) for net, other in neighbours[id(current)] if net != previous]
            if not onward:
                break
            previous, current = onward[0]
            nets.append(previous)
            path.append(current)
        seen.update(id(member) for member in path)
        outer = [_outer(path[0], nets[0]), _outer(path[-1], nets[-1])]
        found.append((path, outer))
    rest = [instance for instance in instances if instance.is_mos and id(instance) not in seen]
    return found, rest


def _outer(instance, inner):
    return instance.terminals["s"] if instance.terminals["d"] == inner else instance.terminals["d"]


def specs(subcircuit):
    """The device and chain specs of a subcircuit's MOS devices, in netlist order."""
    found, rest = chains(subcircuit.instances, set(subcircuit.ports))
    order = {id(instance): index for index, instance in enumerate(subcircuit.instances)}
    items = []
    for path, outer in found:
        first = path[0]
        spec = ChainSpec(first.kind, round(first.params["w"] * 1e6, 6), round(first.params["l"] * 1e6, 6), len(path),
                         tuple(_bare(member.name) for member in path), tuple(outer), first.terminals["g"],
                         first.terminals["b"])
        items.append((min(order[id(member)] for member in path), spec))
    items += [(order[id(instance)], instance.spec()) for instance in rest]
    return [spec for _, spec in sorted(items, key=lambda item: item[0])]


def _bare(name):
    return name[1:] if name[:1] in "xX" else name


def block(kit, layout, subcircuit, guard, name=None):
    """Draw a block. PMOS must share one body net, and NMOS must have their bodies on the guard net. Returns the
    cell with one terminal for each port, the port's track in the bottom channel."""
    name = name or subcircuit.name
    items = specs(subcircuit)
    pmos = [spec for spec in items if spec.kind == "pmos"]
    nmos = [spec for spec in items if spec.kind == "nmos"]
    bodies = sorted({spec.body for spec in pmos})
    if len(bodies) > 1:
        raise KitError(f"{name}: the PMOS have their bodies on {', '.join(bodies)}, and a block draws one n-well net")
    foreign = sorted({spec.body for spec in nmos} - {guard})
    if foreign:
        raise KitError(f"{name}: NMOS bodies on {', '.join(foreign)}, where a block draws NMOS in the substrate on "
                       f"{guard} only")

    cell = layout.create_cell(name)
    draw = Drawing(kit, cell)
    rows = []
    for index, group in enumerate(_rows(kit, pmos)):
        rows.append(n_well(kit, layout, group, bodies[0], guard, name=f"{name}_nwell{index}"))
    for index, group in enumerate(_rows(kit, nmos)):
        rows.append(substrate_row(kit, layout, group, guard, name=f"{name}_substrate{index}"))

    # drops, before the rows are placed
    drops, bridges = [], []
    for index, row in enumerate(rows):
        width = row.cell.bbox().width()
        rings = [terminal for terminal in row.terminals if terminal.box.width() > width // 2]
        tie = next((ring for ring in rings if ring.role == "body"), None) or next(ring for ring in rings
                                                                                 if ring.role == "guard")
        for terminal in row.terminals:
            if terminal in rings:
                # A ring drops from its lower left corner, left of every device terminal.
                x = terminal.box.left + terminal.box.height() // 2
                drops.append(_Drop(terminal.net, x, terminal.box, terminal.layer, index, True))
            elif terminal.role == "body":
                if terminal.net != tie.net:
                    raise KitError(f"{name}: an end tap on {terminal.net} lies in a ring on {tie.net}")
                bridges.append((index, db.Box(terminal.box.left, tie.box.bottom, terminal.box.right,
                                              terminal.box.bottom)))
            elif terminal.role in UP:
                drops.append(_Drop(terminal.net, _centre(terminal.box), terminal.box, terminal.layer, index, False))
            elif terminal.role in DOWN:
                # Sources drop from the left end of their bar and drains from the right end of theirs, so that the
                # two stay apart on a device of many fingers.
                reach = min(terminal.box.width(), DROP_WIDTH) // 2
                x = {"source": terminal.box.left + reach, "drain": terminal.box.right - reach}.get(
                    terminal.role, _centre(terminal.box))
                drops.append(_Drop(terminal.net, snap(x), terminal.box, terminal.layer, index, True, terminal.role))
            else:
                raise KitError(f"{name}: a terminal of {terminal.net} has the role '{terminal.role}', which a block "
                               "cannot route")

    _spread(drops)
    _clear(kit, drops, [(index, terminal) for index, row in enumerate(rows) for terminal in row.terminals])

    # channels: one above each row and one below the last
    channels = [_Channel() for _ in range(len(rows) + 1)]
    for drop in drops:
        drop.channel = drop.row + 1 if drop.down else drop.row
    ports = list(subcircuit.ports)
    present = {}
    for drop in drops:
        present.setdefault(drop.net, set()).add(drop.channel)
    for port in ports:
        if port not in present:
            raise KitError(f"{name}: the port {port} reaches no device")
        present[port].add(len(rows))
    risers = [net for net in present if len(present[net]) > 1]
    for index, channel in enumerate(channels):
        nets = [net for net in present if index in present[net]]

        def order(net):
            down = sum(1 for drop in drops if drop.net == net and drop.channel == index and drop.down)
            up = sum(1 for drop in drops if drop.net == net and drop.channel == index and not drop.down)
            return (0 if up == 0 else 2 if down == 0 else 1, nets.index(net))
        channel.nets = sorted(nets, key=order)

    # rows and channels from the top down
    y = 0
    offsets = []
    for index, row in enumerate(rows):
        y -= 2 * CHANNEL_MARGIN + len(channels[index].nets) * TRACK_PITCH
        channels[index].top = y + 2 * CHANNEL_MARGIN + len(channels[index].nets) * TRACK_PITCH
        box = row.cell.bbox()
        offsets.append(db.Trans(db.Vector(-box.left, y - box.top)))
        y -= box.height()
    channels[-1].top = y
    for index, row in enumerate(rows):
        cell.insert(db.CellInstArray(row.cell.cell_index(), offsets[index]))
    for drop in drops:
        drop.box = drop.box.transformed(offsets[drop.row])
        drop.x += offsets[drop.row].disp.x

    right = max(row.cell.bbox().transformed(offsets[index]).right for index, row in enumerate(rows))
    riser_x = {net: right + ROW_GAP + (index + 1) * RISER_PITCH for index, net in enumerate(risers)}
    _slide(drops, channels)
    _check(name, drops, channels)

    # bridges from end taps to their rings
    for index, box in bridges:
        draw.box("Metal1", box.transformed(offsets[index]))

    # tracks
    tracks = {}
    for index, channel in enumerate(channels):
        for net in channel.nets:
            xs = [drop.x for drop in drops if drop.net == net and drop.channel == index]
            if net in riser_x:
                xs.append(riser_x[net])
            level = channel.level(net)
            tracks[net, index] = draw.box("Metal3", db.Box(min(xs) - DROP_WIDTH, level, max(xs) + DROP_WIDTH,
                                                           level + TRACK_WIDTH))

    # drops
    for drop in drops:
        _draw_drop(draw, drop, channels[drop.channel].level(drop.net))

    # risers
    for net, x in riser_x.items():
        levels = [channels[index].level(net) for index in sorted(present[net])]
        draw.box("Metal2", db.Box(x - DROP_WIDTH // 2, min(levels), x + DROP_WIDTH // 2, max(levels) + TRACK_WIDTH))
        for level in levels:
            _via2(draw, x, level)

    terminals = [Terminal(port, "Metal3", tracks[port, len(rows)], "port") for port in ports]
    return Primitive(cell, terminals)


def _rows(kit, specs):
    """Group specs into rows no wider than ROW_WIDTH, in order, measuring each from a scratch drawing."""
    scratch = db.Layout()
    scratch.dbu = 0.001
    groups, width = [], 0
    for spec in specs:
        drawn = (chain if isinstance(spec, ChainSpec) else device)(kit, scratch, spec)
        size = drawn.cell.bbox().width() + nm(kit.rule("pSD_b")) + 50
        if not groups or width + size > ROW_WIDTH:
            groups.append([])
            width = 0
        groups[-1].append(spec)
        width += size
    return groups


def _spread(drops):
    """Move a drain's drop right of a neighbouring source drop on a small device, lengthening its Metal2 bar over
    the device's end tap, which is free on Metal2."""
    for drain in (drop for drop in drops if drop.role == "drain" and drop.layer == "Metal2"):
        close = [drop.x for drop in drops if drop.down and drop.row == drain.row and drop.net != drain.net
                 and abs(drop.x - drain.x) < DROP_PITCH and drop.x < drain.x]
        if close:
            drain.x = snap(max(close) + DROP_PITCH, 5)
            box = drain.box
            drain.box = db.Box(box.left, box.bottom, max(box.right, drain.x + DROP_WIDTH // 2), box.top)
            drain.stretched = True


def _clear(kit, drops, terminals):
    """Move a gate's drop along its bar, away from the Metal2 drain bar of a short device just below it, so that the
    drop's Metal2 keeps M2.b from the bar."""
    space = nm(kit.rule("Mn_b"))
    bars = [(row, terminal) for row, terminal in terminals if terminal.layer == "Metal2"]
    for drop in (drop for drop in drops if not drop.down):
        for row, bar in bars:
            box = bar.box
            if row != drop.row or bar.net == drop.net or box.top + space <= drop.box.bottom:
                continue
            if box.left - space < drop.x + DROP_WIDTH // 2 and drop.x - DROP_WIDTH // 2 < box.right + space:
                drop.x = snap(box.left - space - DROP_WIDTH // 2)


def _slide(drops, channels):
    """Move a ring's drop right along its ring, a drop pitch at a time, while it would overlap another net's drop.
    A ring's corner can line up with a gate of the next row, whose drop meets it in the channel between them."""
    spans = {id(drop): _span(drop, channels) for drop in drops}
    for drop in (drop for drop in drops if drop.role == "" and drop.down):
        while any(other.net != drop.net and abs(other.x - drop.x) < DROP_PITCH
                  and spans[id(other)][0] < spans[id(drop)][1] and spans[id(drop)][0] < spans[id(other)][1]
                  for other in drops if other is not drop):
            if drop.x + DROP_PITCH + DROP_WIDTH // 2 > drop.box.right:
                break
            drop.x = snap(drop.x + DROP_PITCH)


def _span(drop, channels):
    level = channels[drop.channel].level(drop.net)
    return (level, drop.box.top) if drop.down else (drop.box.bottom, level + TRACK_WIDTH)


def _centre(box):
    return snap((box.left + box.right) // 2)


def _check(name, drops, channels):
    """Refuse two drops of different nets closer than the drop pitch whose Metal2 would overlap."""
    spans = []
    for drop in drops:
        level = channels[drop.channel].level(drop.net)
        spans.append((drop, level, drop.box.top) if drop.down else (drop, drop.box.bottom, level + TRACK_WIDTH))
    for index, (first, low, high) in enumerate(spans):
        for second, other_low, other_high in spans[index + 1:]:
            if first.net == second.net:
                continue
            if abs(first.x - second.x) < DROP_PITCH and low < other_high and other_low < high:
                raise KitError(f"{name}: the drops of {first.net} and {second.net} at x = {first.x} and {second.x} nm "
                               "would overlap")


def _draw_drop(draw, drop, level):
    kit = draw.kit
    half = DROP_WIDTH // 2
    box = drop.box
    if drop.layer == "Metal1":
        # A Via1 needs its end-cap enclosure on the Metal1 side too, so a thin bar gets a pad.
        size = nm(kit.rule("V1_a")) + 2 * nm(kit.rule("V1_c1"))
        height = max(box.height(), size)
        width = max(DROP_WIDTH, size)
        if drop.down:
            pad = db.Box(drop.x - width // 2, box.top - height, drop.x + width // 2, box.top)
        else:
            pad = db.Box(drop.x - width // 2, box.bottom, drop.x + width // 2, box.bottom + height)
        draw.box("Metal1", pad)
        draw.vias(pad)
        start = pad
    elif drop.layer == "Metal2":
        if getattr(drop, "stretched", False):
            draw.box("Metal2", box)
        start = db.Box(drop.x - half, box.bottom, drop.x + half, box.top)
    else:
        raise KitError(f"a drop cannot start on {drop.layer}")
    if drop.down:
        wire = db.Box(drop.x - half, level, drop.x + half, start.top)
    else:
        wire = db.Box(drop.x - half, start.bottom, drop.x + half, level + TRACK_WIDTH)
    draw.box("Metal2", wire)
    _via2(draw, drop.x, level)


def _via2(draw, x, level):
    kit = draw.kit
    half = DROP_WIDTH // 2
    size, space, end = nm(kit.rule("Vn_a")), nm(kit.rule("Vn_b1")), nm(kit.rule("Vn_c1"))
    draw.cuts("Via2", db.Box(x - half, level, x + half, level + TRACK_WIDTH), size, space, end)
