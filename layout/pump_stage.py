"""Layout of pump_stage: one doubler stage on the pumps' floorplan, drawn by the same router as the pumps."""

from functools import partial

from obelo.place import script
from obelo.pump import build

CELL = "pump_stage"
# The NMOS well's n-ring is on a net of its own.
RINGS = {"BN": "ISO"}
STEADY = ["BP", "BN", "ISO", "OUT", "IN", "GND"]

if __name__ == "__main__":
    script(CELL, partial(build, CELL, steady=STEADY, rings=RINGS))
