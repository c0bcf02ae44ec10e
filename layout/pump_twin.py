"""Layout of pump_twin on the pumps' common floorplan, with the FBB pump's spare columns left to dummy units."""

from functools import partial

from obelo.place import script
from obelo.pump import build

CELL = "pump_twin"
STEADY = ["V4", "VOUT", "V2", "V1", "VIN", "GND"]

if __name__ == "__main__":
    script(CELL, partial(build, CELL, steady=STEADY, spare_columns=2))
