"""Layout of isowell_test: the NMOS of its netlist in one isolated well for each body net."""

import argparse
import sys

import klayout.db as db

from obelo import load_kit
from obelo.netlist import read_netlist
from obelo.place import label_ports, row, wells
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

    placed = wells(kit, layout, schematic, RINGS, GUARD)
    terminals = row(top, list(placed.values()), nm(kit.rule("NBL_c")))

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
