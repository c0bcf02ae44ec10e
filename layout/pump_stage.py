"""Layout of pump_stage: one doubler stage with its switches and wells under its capacitor array."""

import klayout.db as db

from obelo import KitError, load_kit
from obelo.array import MODEL, capacitor_array, from_netlist
from obelo.netlist import read_netlist
from obelo.place import join, label_ports, new_layout, script, wells
from obelo.shapes import Drawing, nm, row, snap

CELL = "pump_stage"
RINGS = {"BN": "ISO"}
GUARD = "GND"
PUMPED = ("U", "D")
TRUNK_WIDTH = 1000
STACK_LENGTH = 3000
# The wells sit this far inside the array's lower left corner, clear of its Metal3 buses.
INSET = (6000, 8000)
TRUNK_GAP = 2000


def build(netlist_path, gds_path):
    kit = load_kit()
    schematic = read_netlist(netlist_path).subcircuit(CELL)
    layout, top = new_layout(CELL)
    draw = Drawing(kit, top)

    # capacitors
    capacitors = [instance for instance in schematic.instances if instance.model == MODEL]
    array = capacitor_array(kit, layout, from_netlist(capacitors, GUARD, netlist_path), name=f"{CELL}_array")
    top.insert(db.CellInstArray(array.cell.cell_index(), db.Trans()))
    terminals = array.placed(db.Trans())

    # switches in their wells under the array
    switches = layout.create_cell(f"{CELL}_switches")
    placed = wells(kit, layout, schematic, RINGS, GUARD, prefix=f"{CELL}_")
    inner = row(switches, list(placed.values()), nm(kit.rule("NBL_c")))
    join(kit, switches, inner, GUARD)
    shift = db.Trans(db.Vector(*INSET))
    top.insert(db.CellInstArray(switches.cell_index(), shift))
    inner = [terminal.transformed(shift) for terminal in inner]
    terminals += inner
    box = switches.bbox().transformed(shift)

    # pumped nodes: Metal3 trunks from the top-plate buses, above the wells for U and below them for D
    heights = {PUMPED[0]: box.top + TRUNK_GAP, PUMPED[1]: box.bottom - TRUNK_GAP - TRUNK_WIDTH}
    for net, height in heights.items():
        bus = _one(array_terminals(terminals, net, "TopMetal1"), net)
        tracks = [terminal.box for terminal in inner if terminal.net == net and terminal.layer == "Metal2"]
        if not tracks:
            raise KitError(f"{CELL}: no switch drain reaches {net}")
        left = min(snap(track.center().x) for track in tracks) - TRUNK_WIDTH // 2
        draw.box("Metal3", db.Box(left, height, bus.right, height + TRUNK_WIDTH))
        draw.stack(db.Box(bus.left, height, bus.right, height + STACK_LENGTH), "Metal3", "TopMetal1")
        for track in tracks:
            x = snap(track.center().x) - TRUNK_WIDTH // 2
            drop = db.Box(x, track.bottom, x + TRUNK_WIDTH, track.top)
            draw.stack(drop, "Metal2", "Metal3")
            draw.box("Metal3", db.Box(x, min(height, track.bottom), x + TRUNK_WIDTH, max(height + TRUNK_WIDTH, track.top)))

    # dummy ring to the guard rings
    corner = _one(array_terminals(terminals, GUARD, "Metal2"), GUARD)
    draw.stack(corner, "Metal1", "Metal2")
    guard = min((terminal.box for terminal in inner if terminal.net == GUARD), key=lambda box: box.left)
    middle = snap(corner.center().x)
    draw.path("Metal1", [(middle, snap(corner.center().y)), (middle, guard.bottom), (guard.left, guard.bottom)],
              guard.height())

    label_ports(kit, top, list(schematic.ports) + list(PUMPED), _inner_first(terminals, inner))
    layout.write(gds_path)


def array_terminals(terminals, net, layer):
    return [terminal.box for terminal in terminals if terminal.net == net and terminal.layer == layer]


def _one(boxes, net):
    if len(boxes) != 1:
        raise KitError(f"{CELL}: the array gave {len(boxes)} terminals on {net}, not one")
    return boxes[0]


def _inner_first(terminals, inner):
    """Label the pumped nodes on the switches' drain tracks, where a probe meets them first."""
    return [terminal for terminal in inner if terminal.layer == "Metal2"] + terminals


if __name__ == "__main__":
    script(CELL, build)
