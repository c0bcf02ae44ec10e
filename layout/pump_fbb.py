"""Layout of pump_fbb on the pumps' common floorplan."""

from functools import partial

from obelo.place import script
from obelo.pump import build

CELL = "pump_fbb"

if __name__ == "__main__":
    script(CELL, partial(build, CELL))
