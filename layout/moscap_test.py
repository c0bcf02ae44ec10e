"""Layout of moscap_test: the MOS capacitor of its netlist with the MIM units of its netlist drawn over it."""

import klayout.db as db

from obelo import load_kit
from obelo.array import capacitor_array, from_netlist as array_from_netlist
from obelo.moscap import from_netlist, mos_capacitor
from obelo.netlist import read_netlist
from obelo.place import label_ports, new_layout, script
from obelo.shapes import Drawing

CELL = "moscap_test"
# The schematic's port GND reaches no device: it is the guard ring and the MIM array's dummy ring.
GUARD = "GND"


def build(netlist_path, gds_path):
    kit = load_kit()
    schematic = read_netlist(netlist_path).subcircuit(CELL)
    layout, top = new_layout(CELL)

    capacitor = mos_capacitor(kit, layout, from_netlist(schematic, netlist_path), GUARD)
    top.insert(db.CellInstArray(capacitor.cell.cell_index(), db.Trans()))
    terminals = capacitor.placed(db.Trans())

    # MIM units centred over the capacitor
    spec = array_from_netlist([i for i in schematic.instances if i.model == "cap_cmim"], GUARD, netlist_path)
    array = capacitor_array(kit, layout, spec, name="moscap_test_mim")
    below, above = capacitor.cell.bbox(), array.cell.bbox()
    shift = db.Trans(db.Vector(below.center().x - above.center().x, below.center().y - above.center().y))
    top.insert(db.CellInstArray(array.cell.cell_index(), shift))
    terminals += array.placed(shift)

    # dummy ring down to the guard ring's lower left corner
    draw = Drawing(kit, top)
    dummy = next(t.box for t in terminals if t.role == "dummy")
    guard = next(t.box for t in terminals if t.role == "guard")
    corner = db.Box(guard.left, guard.bottom, guard.left + guard.height(), guard.top)
    width, middle = corner.width(), corner.center()
    draw.path("Metal2", [(dummy.center().x, dummy.center().y), (dummy.center().x, middle.y), (middle.x, middle.y)],
              width)
    draw.vias(corner)

    label_ports(kit, top, schematic.ports, terminals)
    layout.write(gds_path)


if __name__ == "__main__":
    script(CELL, build)
