"""Layout of isowell_test: the NMOS of its netlist in one isolated well for each body net."""

import argparse
import sys

import klayout.db as db

from obelo import KitError, load_kit
from obelo.isowell import isolated_well
from obelo.netlist import read_netlist
from obelo.place import label_ports
from obelo.shapes import nm

CELL = "isowell_test"
# The schematic's ports ISO and GND reach no device: ISO is the well's n-ring and GND its guard ring.
RINGS = {"B": "ISO"}
GUARD = "GND"


def build(netlist_path, gds_path):
    kit = load_kit()
    schematic = read_netlist(netlist_path).subcircuit(CELL)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)

    terminals, x = [], 0
    for body, instances in schematic.by_body().items():
        if body not in RINGS:
            raise KitError(f"{netlist_path}: the body net {body} has no n-ring net in {__file__}")
        well = isolated_well(kit, layout, [instance.spec() for instance in instances], body, RINGS[body], GUARD,
                             name=f"isowell_{body}")
        box = well.cell.bbox()
        trans = db.Trans(db.Vector(x - box.left, -box.bottom))
        top.insert(db.CellInstArray(well.cell.cell_index(), trans))
        terminals += well.placed(trans)
        x += box.width() + nm(kit.rule("NBL_c"))

    label_ports(kit, top, schematic.ports, terminals)
    layout.write(gds_path)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("gds")
    arguments = parser.parse_args(argv)
    build(arguments.netlist, arguments.gds)


if __name__ == "__main__":
    sys.exit(main())
