"""Layout of xpair_test: an NMOS pair in an isolated well beside a PMOS pair in an n-well."""

from obelo.place import script, well_row

CELL = "xpair_test"
# ISO is the NMOS well's n-ring and GND the substrate under both guard rings. Neither reaches a device.
RINGS = {"BN": "ISO"}
GUARD = "GND"


def build(netlist_path, gds_path):
    well_row(netlist_path, gds_path, CELL, RINGS, GUARD)


if __name__ == "__main__":
    script(CELL, build)
