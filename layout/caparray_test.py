"""Layout of caparray_test: the cap_cmim instances of its netlist in one common-centroid array."""

import klayout.db as db

from obelo import load_kit
from obelo.array import capacitor_array, from_netlist
from obelo.netlist import read_netlist
from obelo.place import label_ports, new_layout, script
from obelo.shapes import Drawing, Terminal
from obelo.wells import IMPLANT_ENCLOSURE

CELL = "caparray_test"
# The schematic's ports DUMMY and GND reach no capacitor: DUMMY is the array's ring and GND a substrate tap.
DUMMY = "DUMMY"
SUBSTRATE = "GND"
TAP_WIDTH = 300
TAP_LENGTH = 3000
TAP_GAP = 2000


def substrate_tap(kit, cell, box):
    """A contacted p+ strip on the substrate, as the Metal1 that the substrate net names."""
    draw = Drawing(kit, cell)
    draw.box("Activ", box)
    draw.contacts(box)
    draw.box("pSD", box.enlarged(IMPLANT_ENCLOSURE, IMPLANT_ENCLOSURE))
    return draw.box("Metal1", box)


def build(netlist_path, gds_path):
    kit = load_kit()
    schematic = read_netlist(netlist_path).subcircuit(CELL)
    spec = from_netlist(schematic.instances, DUMMY, netlist_path)
    layout, top = new_layout(CELL)

    array = capacitor_array(kit, layout, spec, name="caparray")
    top.insert(db.CellInstArray(array.cell.cell_index(), db.Trans()))
    terminals = array.placed(db.Trans())

    # substrate tap beside the array's lower left corner
    box = array.cell.bbox()
    left = box.left - TAP_GAP - TAP_WIDTH
    tap = substrate_tap(kit, top, db.Box(left, box.bottom, left + TAP_WIDTH, box.bottom + TAP_LENGTH))
    terminals.append(Terminal(SUBSTRATE, "Metal1", tap))

    label_ports(kit, top, schematic.ports, terminals)
    layout.write(gds_path)


if __name__ == "__main__":
    script(CELL, build)
