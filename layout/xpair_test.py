"""Layout of xpair_test: an NMOS pair in an isolated well beside a PMOS pair in an n-well."""

import argparse
import sys

import klayout.db as db

from obelo import load_kit
from obelo.netlist import read_netlist
from obelo.place import join, label_ports, row, wells
from obelo.shapes import nm

CELL = "xpair_test"
# ISO is the NMOS well's n-ring and GND the substrate under both guard rings. Neither reaches a device.
RINGS = {"BN": "ISO"}
GUARD = "GND"


def build(netlist_path, gds_path):
    kit = load_kit()
    schematic = read_netlist(netlist_path).subcircuit(CELL)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)

    placed = wells(kit, layout, schematic, RINGS, GUARD)
    terminals = row(top, list(placed.values()), nm(kit.rule("NBL_c")))
    join(kit, top, terminals, GUARD)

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
