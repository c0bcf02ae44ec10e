"""Layout of pump_fbb on the pumps' common floorplan."""

from functools import partial

from obelo.place import script
from obelo.pump import build

CELL = "pump_fbb"
# Trunks from the wells down. Each net keeps its height in both pumps, and ground runs lowest.
STEADY = ["V4", "VOUT", "V2", "V1", "VIN", "GND"]

if __name__ == "__main__":
    script(CELL, partial(build, CELL, steady=STEADY, spare_columns=2))
