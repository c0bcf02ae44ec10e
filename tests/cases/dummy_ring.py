"""Layouts for the dummy-ring check, drawn with the library and then cut where a case needs a fault.

The survivor is the case that a random layout draw found at review: moscap_test with one of the four MIM strips of
its dummy ring removed, which DRC, LVS and every other check of the project passed.
"""

import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import klayout.db as db

from cases.guard_ring import new_layout
from obelo import load_kit
from obelo.array import ArraySpec, capacitor_array
from obelo.shapes import Drawing

REPOSITORY = Path(__file__).resolve().parents[2]
SURVIVOR_NETLIST = REPOSITORY / "tests/fixtures/moscap/moscap_test.spice"
PUMP_FIXTURES = REPOSITORY / "tests/fixtures/pump"
SMALL = ArraySpec(w=10, l=10, counts={"A": 2, "B": 2}, nets={"A": ("TA", "BA"), "B": ("TB", "BB")})
# The library fills the cells nearest the centre first, so these grids hold whole columns of dummy units outside
# the units' bounding box. PARTLY's second columns from each side hold one unit and one dummy each.
FLANKED = replace(SMALL, rows=2, columns=4)
TWICE_FLANKED = replace(SMALL, rows=2, columns=6)
PARTLY = replace(SMALL, counts={"A": 4, "B": 2}, rows=2, columns=6)
STEP = 5


def region(kit, cell, name):
    return db.Region(cell.shapes(cell.layout().layer(*kit.layer(name)))).merged()


def array(kit, spec=SMALL):
    """A capacitor array as the library draws it, alone in its layout."""
    layout = new_layout()
    drawn = capacitor_array(kit, layout, spec, name="array_test")
    return layout, drawn.cell


def strips(kit, cell):
    """The MIM strips drawn in the cell itself, by side. The units are instances of their own cell."""
    pieces = [polygon.bbox() for polygon in region(kit, cell, "MIM").each()]
    if len(pieces) != 4:
        raise ValueError(f"{cell.name} holds {len(pieces)} MIM shapes of its own, not the four strips of a ring")
    upright = sorted((box for box in pieces if box.height() > box.width()), key=lambda box: box.left)
    lying = sorted((box for box in pieces if box.height() <= box.width()), key=lambda box: box.bottom)
    return {"left": upright[0], "right": upright[-1], "bottom": lying[0], "top": lying[-1]}


def cuts(kit, cell, box):
    return sorted((cut.bbox() for cut in region(kit, cell, "Vmim").each() if cut.bbox().inside(box)),
                  key=lambda cut: (cut.bottom, cut.left))


def clear(kit, cell, box, names=("MIM", "Vmim")):
    """Remove the named layers of the cell inside box."""
    for name in names:
        index = cell.layout().layer(*kit.layer(name))
        kept = db.Region(cell.shapes(index)) - db.Region(box)
        cell.shapes(index).clear()
        cell.shapes(index).insert(kept)


def remove_strip(kit, cell, side):
    clear(kit, cell, strips(kit, cell)[side])


def split_strip(kit, cell, side="left", width=STEP, at=None):
    """Cut a gap of width across a strip at a place along it, by default between the two Vmim cuts at its
    middle."""
    strip = strips(kit, cell)[side]
    upright = side in ("left", "right")
    if at is None:
        held = cuts(kit, cell, strip)
        first, second = held[len(held) // 2 - 1:len(held) // 2 + 1]
        at = (first.top + second.bottom) // 2 if upright else (first.right + second.left) // 2
    if upright:
        clear(kit, cell, db.Box(strip.left, at, strip.right, at + width), names=("MIM",))
    else:
        clear(kit, cell, db.Box(at, strip.bottom, at + width, strip.top), names=("MIM",))


def shorten_strip(kit, cell, side="left", length=STEP):
    """Take length off the lower end of a side strip."""
    strip = strips(kit, cell)[side]
    clear(kit, cell, db.Box(strip.left, strip.bottom, strip.right, strip.bottom + length))


def keep_cuts(kit, cell, side, count):
    """Leave only the first count Vmim cuts of a strip."""
    for cut in cuts(kit, cell, strips(kit, cell)[side])[count:]:
        clear(kit, cell, cut, names=("Vmim",))


def move_left_strip(kit, cell, distance):
    """Move the left strip and its cuts outwards so that distance lies between it and the units, with Metal5 and
    TopMetal1 drawn from it back to the rings, which stay where they are."""
    strip = strips(kit, cell)["left"]
    # The units of the left column start at x = 0 in the array's frame.
    shift = -distance - strip.right
    moved = strip.moved(db.Vector(shift, 0))
    held = cuts(kit, cell, strip)
    clear(kit, cell, strip)
    draw = Drawing(kit, cell)
    draw.box("MIM", moved)
    for cut in held:
        draw.box("Vmim", cut.moved(db.Vector(shift, 0)))
    reach = db.Box(moved.left - 1000, moved.bottom, strip.right, moved.top)
    draw.box("Metal5", reach)
    draw.box("TopMetal1", reach)


def narrow_right_column(kit, cell, width=1000):
    """Flatten the cell and take width off the right side of each MIM in the column next to the right strip, so
    that its pieces no longer have a unit's size."""
    ring = list(strips(kit, cell).values())
    cell.flatten(True)
    column = [polygon.bbox() for polygon in region(kit, cell, "MIM").each() if polygon.bbox() not in ring]
    right = max(box.right for box in column)
    for box in column:
        if box.right == right:
            clear(kit, cell, db.Box(right - width, box.bottom, right, box.top))


def clear_units(kit, cell):
    """Flatten the cell and remove the MIM and Vmim between its outermost columns."""
    cell.flatten(True)
    pieces = [polygon.bbox() for polygon in region(kit, cell, "MIM").each()]
    clear(kit, cell, db.Box(min(box.right for box in pieces), min(box.bottom for box in pieces),
                            max(box.left for box in pieces), max(box.top for box in pieces)))


def ringless(kit, spec=SMALL):
    """An array as the library draws it, with all four strips of its ring removed."""
    layout, cell = array(kit, spec)
    for strip in strips(kit, cell).values():
        clear(kit, cell, strip)
    return layout, cell


def lone(kit):
    """One MIM capacitor of the kit's PCell, as the library draws a unit, with nothing beside it."""
    return ringless(kit, ArraySpec(w=10, l=10, counts={"A": 1}, nets={"A": ("TA", "BA")}))


def lone_between_dummies(kit):
    """One MIM capacitor between two dummy units, without a ring."""
    return ringless(kit, ArraySpec(w=10, l=10, counts={"A": 1}, nets={"A": ("TA", "BA")}, rows=1, columns=3))


def survivor(gds):
    """moscap_test built from its fixture netlist, with the left strip of its dummy ring removed."""
    sys.path.insert(0, str(REPOSITORY))
    from layout.moscap_test import build

    kit = load_kit()
    build(str(SURVIVOR_NETLIST), str(gds))
    layout = db.Layout()
    layout.read(str(gds))
    remove_strip(kit, layout.cell("moscap_test_mim"), "left")
    layout.write(str(gds))
    return gds


def pump(cell, gds):
    """A pump built from its fixture netlist by its layout script, as tests/test_pump.py builds it."""
    result = subprocess.run([sys.executable, str(REPOSITORY / "layout" / f"{cell}.py"),
                             str(PUMP_FIXTURES / f"{cell}.spice"), str(gds)],
                            env=os.environ | {"PYTHONPATH": str(REPOSITORY)}, capture_output=True, text=True)
    if result.returncode:
        raise RuntimeError(f"layout/{cell}.py failed: {result.stderr}")
    return gds
