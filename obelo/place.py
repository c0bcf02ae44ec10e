"""Steps that every cell's layout script shares."""

import argparse
import sys

import klayout.db as db

from .kit import KitError, load_kit
from .netlist import NetlistError, read_netlist
from .pair import find_pairs
from .shapes import Drawing, nm, row
from .wells import isolated_well, n_well


def script(cell, build, argv=None):
    """The command line of a layout script: NETLIST GDS. A kit or netlist error stops it with the cell's name."""
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("gds")
    arguments = parser.parse_args(argv)
    try:
        build(arguments.netlist, arguments.gds)
    except (KitError, NetlistError) as error:
        sys.exit(f"{cell}: {error}")


def new_layout(cell):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(cell)


def well_row(netlist_path, gds_path, cell, rings, guard):
    """A cell of wells only: one well for each body net of its netlist in a row, guard rings joined."""
    kit = load_kit()
    schematic = read_netlist(netlist_path).subcircuit(cell)
    layout, top = new_layout(cell)
    placed = wells(kit, layout, schematic, rings, guard)
    terminals = row(top, list(placed.values()), nm(kit.rule("NBL_c")))
    join(kit, top, terminals, guard)
    label_ports(kit, top, schematic.ports, terminals)
    layout.write(gds_path)


def label_ports(kit, top, ports, terminals):
    """Label each port once, on the metal of its first terminal, in the top cell."""
    draw = Drawing(kit, top)
    for port in ports:
        found = [terminal for terminal in terminals if terminal.net == port]
        if not found:
            raise KitError(f"{top.name}: the port {port} has no terminal in the layout")
        draw.label(found[0].layer, port, found[0].box.center())


def wells(kit, layout, schematic, rings, guard, prefix="", arrange=None):
    """One well for each body net and kind of the schematic's MOS devices, cross-coupled pairs drawn as pairs.
    NMOS go into isolated p-wells whose n-ring net rings names, or the body net itself where rings is None, and PMOS
    into n-wells. arrange, where given, takes each pair found and gives the pair to draw. Returns a dict (kind, body
    net) to well."""
    placed = {}
    for body, instances in schematic.by_body().items():
        specs = [instance.spec() for instance in instances]
        for kind in ("nmos", "pmos"):
            pairs, single = find_pairs([spec for spec in specs if spec.kind == kind])
            if arrange is not None:
                pairs = [arrange(pair) for pair in pairs]
            items = pairs + single
            if not items:
                continue
            if kind == "nmos":
                if rings is not None and body not in rings:
                    raise KitError(f"{schematic.name}: the NMOS body net {body} has no n-ring net in the layout script")
                ring = body if rings is None else rings[body]
                placed[kind, body] = isolated_well(kit, layout, items, body, ring, guard,
                                                   name=f"{prefix}isowell_{body}")
            else:
                placed[kind, body] = n_well(kit, layout, items, body, guard, name=f"{prefix}nwell_{body}")
    return placed


def join(kit, top, terminals, net):
    """Join the terminals of net, such as the bottom sides of the guard rings in a row, with one bar of their metal
    along the lowest of them."""
    found = [terminal for terminal in terminals if terminal.net == net]
    layers = {terminal.layer for terminal in found}
    if len(layers) != 1:
        raise KitError(f"{top.name}: the terminals of {net} lie on {len(layers)} metals, not one")
    layer = layers.pop()
    draw = Drawing(kit, top)
    bottom = min(terminal.box.bottom for terminal in found)
    height = max(terminal.box.height() for terminal in found)
    bar = draw.box(layer, db.Box(min(t.box.left for t in found), bottom, max(t.box.right for t in found),
                                 bottom + height))
    for terminal in found:
        draw.box(layer, db.Box(terminal.box.left, bottom, terminal.box.right, terminal.box.top))
    return bar
