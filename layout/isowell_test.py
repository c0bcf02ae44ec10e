"""Layout of isowell_test: the NMOS of its netlist in one isolated well for each body net."""

from obelo.place import script, well_row

CELL = "isowell_test"
# The schematic's ports ISO and GND reach no device: ISO is the well's n-ring and GND its guard ring.
RINGS = {"B": "ISO"}
GUARD = "GND"


def build(netlist_path, gds_path):
    well_row(netlist_path, gds_path, CELL, RINGS, GUARD)


if __name__ == "__main__":
    script(CELL, build)
