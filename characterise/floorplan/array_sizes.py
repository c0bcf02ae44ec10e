"""Draws candidate capacitor arrays for the pump with obelo's array primitive and prints their footprint."""

import sys

import klayout.db as db

from obelo import load_kit
from obelo.array import ArraySpec, capacitor_array
from obelo.device import ParameterError

STAGES = [f"C{stage}{phase}" for stage in (1, 2, 3) for phase in "UD"]
BIAS = ["C4U", "C4D"]

# name, unit side in um, units of each pump capacitor, units of each bias capacitor, capacitors, grid
CANDIDATES = [
    ("caparray_test", 18.2, 8, None, ["C1", "C2"], None),
    ("three stages", 18.2, 8, None, STAGES, None),
    ("three stages, 1 pF units", 25.8, 4, None, STAGES, None),
    ("three stages and bias, 0.5 pF units", 18.2, 8, 2, STAGES + BIAS, None),
    ("three stages and bias, 0.5 pF units", 18.2, 8, 1, STAGES + BIAS, None),
    ("three stages and bias, 0.4 pF units", 16.3, 10, 1, STAGES + BIAS, None),
    ("three stages and bias, 0.25 pF units", 12.85, 16, 1, STAGES + BIAS, None),
    ("three stages and bias, 1 pF units", 25.8, 4, 1, STAGES + BIAS, (7, 4)),
    ("three stages and bias, 1 pF units", 25.8, 4, 1, STAGES + BIAS, (6, 5)),
    ("three stages and bias, 1 pF units", 25.8, 4, 1, STAGES + BIAS, (9, 3)),
]


def nets(capacitor):
    """The pump's nets: top plates on the pumped nodes, bottom plates on CK for U and CKB for D."""
    if capacitor in ("C1", "C2"):
        return f"TOP{capacitor[1]}", f"BOT{capacitor[1]}"
    return f"{capacitor[2]}{capacitor[1]}", "CK" if capacitor[2] == "U" else "CKB"


def main():
    kit = load_kit()
    print(f"{'array':40} {'unit um':>8} {'grid':>7} {'pF':>7} {'um2':>9} {'um2/pF':>7} {'in ring':>8} {'MIM':>7}")
    for name, side, units, bias, capacitors, grid in CANDIDATES:
        counts = {capacitor: bias if capacitor in BIAS else units for capacitor in capacitors}
        rows, columns = grid or (None, None)
        spec = ArraySpec(w=side, l=side, counts=counts, nets={capacitor: nets(capacitor) for capacitor in capacitors},
                         rows=rows, columns=columns)
        layout = db.Layout()
        layout.dbu = 0.001
        try:
            array = capacitor_array(kit, layout, spec)
        except ParameterError as error:
            print(f"{name:40} {side:8.2f} refused: {error}")
            continue
        box = array.cell.dbbox()
        area = box.width() * box.height()
        farads = spec.unit_capacitance() * sum(counts.values())
        grid = _grid(array)
        mim = db.Region(array.cell.begin_shapes_rec(layout.layer(*kit.layer("MIM"))))
        ring = mim.bbox().to_dtype(layout.dbu)
        units = sum(counts.values()) * side * side
        print(f"{name:40} {side:8.2f} {grid:>7} {farads * 1e12:7.3f} {area:9.0f} {area / (farads * 1e12):7.0f} "
              f"{ring.width() * ring.height():8.0f} {units:7.0f}")
    return 0


def _grid(array):
    """Rows x columns, counted from the unit instances."""
    origins = {(instance.trans.disp.x, instance.trans.disp.y) for instance in array.cell.each_inst()
               if instance.cell.name.endswith("_unit")}
    return f"{len({y for _, y in origins})}x{len({x for x, _ in origins})}"


if __name__ == "__main__":
    sys.exit(main())
