"""Extract one cmim unit alone with Magic, as signoff's extraction runs it, and compare the top plate's capacitance to
the substrate with the area term of Magic's technology file."""

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from obelo.array import _pcell, _unit_top
from obelo.kit import load_kit
from obelo.shapes import Drawing

# The lines of signoff's extract.tcl that write the netlist
SCRIPT = """crashbackups stop
drc off
gds read "{gds}"
load "flat"
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o flat.spice
quit -noprompt
"""
TECH = "libs.tech/magic/ihp-sg13g2-extract.tech"
MAGICRC = "libs.tech/magic/ihp-sg13g2.magicrc"
AREA_RULE = re.compile(r"^\s*defaultareacap\s+allm6\s+metal6\s+([0-9.]+)", re.MULTILINE)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="PYTHONPATH=. python3 characterise/floorplan/lone_unit.py")
    parser.add_argument("--size", type=float, default=25.8, help="unit side in um")
    options = parser.parse_args(argv)

    kit = load_kit()
    root = Path(kit.root)
    side = round(options.size * 1000)
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)

        # one unit, top plate T, bottom plate B
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("flat")
        top.insert(db.CellInstArray(_pcell(kit, layout, side, side).cell_index(), db.Trans()))
        draw = Drawing(kit, top)
        draw.label("TopMetal1", "T", db.Point(side // 2, side // 2))
        draw.label("Metal5", "B", db.Point(-300, side // 2))
        top.flatten(True)
        layout.write(str(folder / "flat.gds"))

        (folder / "extract.tcl").write_text(SCRIPT.format(gds=folder / "flat.gds"))
        rc = root / MAGICRC
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"], cwd=folder,
                             capture_output=True, text=True, timeout=300)
        netlist = folder / "flat.spice"
        if run.returncode != 0 or not netlist.exists():
            print(f"lone unit: Magic wrote no netlist ({run.returncode})", file=sys.stderr)
            return 2
        text = netlist.read_text()

    found = re.search(r"^C\d+ T sub ([0-9.eE+-]+)f", text, re.MULTILINE)
    rule = AREA_RULE.search((root / TECH).read_text())
    if not found or not rule:
        print("lone unit: no capacitor from T to the substrate in Magic's netlist, or no metal6 area term in its "
              "technology file", file=sys.stderr)
        return 2
    extracted = float(found.group(1))

    plate = _unit_top(kit, side, side)
    area = (plate.width() / 1000) * (plate.height() / 1000)
    per_area = float(rule.group(1))
    print(f"unit {options.size:g} um: top plate to substrate {extracted:.3f} fF as Magic extracts it")
    print(f"hand: TopMetal1 plate {area:.1f} um2 x {per_area} aF/um2 (metal6 area term) = {area * per_area / 1000:.3f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
