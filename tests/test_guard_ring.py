import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from cases import guard_ring as cases
from obelo import load_kit
from obelo.checks.guard_ring import Flat, main, read

REPOSITORY = Path(__file__).resolve().parents[1]
WELL = "nBuLay at (1.065, 1.03)"


@pytest.fixture(scope="module")
def kit():
    return load_kit()


@pytest.fixture
def check(capsys, tmp_path):
    """Write layouts into tmp_path and run the check on them, giving its exit code and output lines."""

    def run(*layouts, options=()):
        paths = []
        for number, layout in enumerate(layouts):
            paths.append(str(layout) if isinstance(layout, (str, Path))
                         else str(cases.write(layout, tmp_path / f"case{number}.gds")))
        code = main(paths + list(options))
        captured = capsys.readouterr()
        return code, captured.out.splitlines(), captured.err

    return run


def findings(lines):
    return [line.split(": ", 2)[2] for line in lines[:-1]]


# rings as built

def test_isolated_well_as_built_passes(kit, check):
    layout, _ = cases.isolated(kit)
    code, lines, _ = check(layout)
    assert (code, lines) == (0, ["guard-ring check: clean, 1 layout"])


def test_wide_isolated_well_passes(kit, check):
    layout, _ = cases.isolated(kit, cases.WIDE)
    assert check(layout)[0] == 0


def test_guard_ring_missing(kit, check):
    layout, cell = cases.isolated(kit)
    cases.delete_guard(kit, cell)
    code, lines, _ = check(layout)
    assert code == 1
    assert findings(lines) == [f"{WELL} has no closed guard ring on GND"]
    assert lines[-1] == "guard-ring check: 1 finding in 1 layout"


def test_guard_ring_with_one_contact_pitch_gap(kit, check):
    layout, cell = cases.isolated(kit)
    outer, width = cases.rings(kit, cell)[-1]
    cases.cut(kit, cell, cases.across(outer, width, 340))
    code, lines, _ = check(layout)
    assert code == 1
    assert findings(lines) == [f"{WELL} has no closed guard ring on GND, open at (4.98, 1.03)"]


def test_guard_ring_without_contacts(kit, check):
    layout, cell = cases.isolated(kit)
    cases.keep_inside(kit, cell, cases.region(kit, cell, "NWell").bbox(), names=("Cont",))
    code, lines, _ = check(layout)
    assert findings(lines) == [f"guard ring of {WELL} has no contacts under Metal1"]


def test_capacitor_as_built_passes(kit, check):
    layout, _ = cases.capacitor(kit)
    code, lines, _ = check(layout)
    assert (code, lines) == (0, ["guard-ring check: clean, 1 layout"])


def test_capacitor_without_its_guard_ring(kit, check):
    layout, cell = cases.capacitor(kit)
    cases.delete_guard(kit, cell)
    code, lines, _ = check(layout)
    assert code == 1
    assert len(findings(lines)) == 1
    assert findings(lines)[0].endswith("has no closed guard ring on GND")


def test_capacitor_with_its_n_ring_cut(kit, check):
    layout, cell = cases.capacitor(kit)
    well = cases.region(kit, cell, "NWell").bbox()
    cases.cut(kit, cell, cases.across(well, cases.RING_WIDTH, 340))
    code, lines, _ = check(layout)
    assert code == 1
    assert len(findings(lines)) == 1
    assert "has no closed NWell ring over it, open at" in findings(lines)[0]


def test_large_capacitor_as_built_passes(kit, check):
    layout, _ = cases.capacitor(kit, cases.LARGE_CAPACITOR)
    assert check(layout)[0] == 0


# A listed miss: the check takes a diffusion as reached when any part of it lies within 20 um of a tap, and Magic's
# LU.b wants every point of it so. Magic's full rules found the first drawing of the MOS capacitor, without tap
# strips under its rows, more than 20 um from a tap in two places, and the check passed it.
@pytest.mark.xfail(strict=True, reason="the check measures LU.b to the nearest part of a diffusion, not to its "
                                       "farthest point")
def test_capacitor_rows_far_from_every_tap(kit, check):
    layout, _ = cases.capacitor(kit, cases.LARGE_CAPACITOR)
    cases.delete_row_taps(kit, layout)
    code, lines, _ = check(layout)
    assert code == 1
    assert any("lies more than 20 um from the body tap of its p-well (LU.b)" in line for line in findings(lines))


# NWell ring and n+ tie

def test_nwell_ring_with_one_contact_pitch_gap(kit, check):
    layout, cell = cases.isolated(kit)
    well = cases.region(kit, cell, "NWell").bbox()
    cases.cut(kit, cell, cases.across(well, cases.RING_WIDTH, 340))
    code, lines, _ = check(layout)
    assert code == 1
    assert findings(lines) == [f"{WELL} has no closed NWell ring over it, open at (3.805, 1.03)"]


def test_nwell_and_nbulay_overlap_broken(kit, check):
    layout, cell = cases.isolated(kit)
    buried = cases.region(kit, cell, "nBuLay").bbox()
    cases.cut(kit, cell, cases.across(buried, cases.RING_WIDTH - cases.BURIED_INSET, 340), names=("nBuLay",))
    code, lines, _ = check(layout)
    assert code == 1
    assert len(findings(lines)) == 1
    assert "has no closed NWell ring over it" in findings(lines)[0]


def test_n_tie_with_one_contact_pitch_gap(kit, check):
    layout, cell = cases.isolated(kit)
    outer, width = cases.rings(kit, cell)[1]
    cases.cut(kit, cell, cases.across(outer, width, 340), names=("Activ", "Metal1"))
    code, lines, _ = check(layout)
    assert findings(lines) == [f"NWell ring of {WELL} has no closed n+ tie, open at (4.005, 1.03)"]


# contacts along a ring

@pytest.mark.parametrize("ring, gap, found", [
    (-1, 12000, False), (-1, 12005, True), (1, 12000, False), (1, 12005, True),
])
def test_contact_gap_at_the_latch_up_limit(kit, check, ring, gap, found):
    layout, cell = cases.isolated(kit, cases.WIDE)
    outer, width = cases.rings(kit, cell)[ring]
    cases.respace(kit, cell, outer, width, outer.left + 500, gap)
    code, lines, _ = check(layout)
    assert code == (1 if found else 0)
    if found:
        assert len(findings(lines)) == 1
        assert "has contacts" in findings(lines)[0] and "12.005 um apart" in findings(lines)[0]
        assert "over the 12 um that LU.c1 and LU.d1 allow" in findings(lines)[0]


@pytest.mark.parametrize("gaps", [(12005, 12000), (12000, 12005)])
def test_contact_gaps_just_past_and_inside_in_both_orders(kit, check, gaps):
    layout, cell = cases.isolated(kit, cases.WIDE)
    outer, width = cases.rings(kit, cell)[-1]
    bottom = cases.respace(kit, cell, outer, width, outer.left + 500, gaps[0])
    top = cases.respace(kit, cell, outer, width, outer.left + 500, gaps[1], side=cases.top_side)
    past = bottom if gaps[0] > gaps[1] else top
    code, lines, _ = check(layout)
    assert code == 1
    assert len(findings(lines)) == 1
    assert "12.005 um apart at" in findings(lines)[0]
    assert f", {past.center().y / 1000:g})" in findings(lines)[0]


@pytest.mark.parametrize("gaps", [(12500, 13000), (13000, 12500)])
def test_two_contact_gaps_past_the_limit_in_both_orders(kit, check, gaps):
    layout, cell = cases.isolated(kit, cases.WIDE)
    outer, width = cases.rings(kit, cell)[-1]
    moved = [cases.respace(kit, cell, outer, width, outer.left + 500, gaps[0]),
             cases.respace(kit, cell, outer, width, outer.left + 500, gaps[1], side=cases.top_side)]
    code, lines, _ = check(layout)
    assert code == 1
    expected = []
    for contact, gap in zip(moved, gaps):
        x = (contact.left - gap / 2) / 1000
        expected.append(f"guard ring of nBuLay at (6.92, 2.03) has contacts on GND {gap / 1000:g} um apart at "
                        f"({x:g}, {contact.center().y / 1000:g}), over the 12 um that LU.c1 and LU.d1 allow")
    assert sorted(findings(lines)) == sorted(expected)


# body taps

@pytest.mark.parametrize("left, right, found", [
    (20.0, None, False), (20.005, None, True),
    (20.005, 20.0, False), (20.0, 20.005, False),
    (20.005, 25.0, True), (25.0, 20.005, True),
])
def test_body_tap_at_the_latch_up_limit(kit, check, left, right, found):
    layout, _ = cases.tap_layout(kit, left=left, right=right)
    code, lines, _ = check(layout)
    assert code == (1 if found else 0), lines
    if found:
        assert len(findings(lines)) == 1
        assert findings(lines)[0].startswith("NMOS at (0.405, 0.5) in nBuLay at (")
        assert findings(lines)[0].endswith("lies more than 20 um from the body tap of its p-well (LU.b)")


def test_body_tap_past_magic_pwell_closing_passes(kit, check):
    # Magic's drawn p-well splits here, and its extraction still puts the body on the tap's net.
    layout, _ = cases.tap_layout(kit, left=1.105)
    assert check(layout)[0] == 0


def test_body_tap_cut_off_by_nwell(kit, check):
    layout, _ = cases.split_layout(kit)
    code, lines, _ = check(layout)
    assert code == 1
    assert findings(lines) == [
        "NMOS at (0.405, 0.5) in nBuLay at (-1.235, 0.51) has no contacted body tap in its p-well"]


def test_body_tap_without_contact(kit, check):
    layout, cell = cases.tap_layout(kit, left=1.0)
    nmos = cases.region(kit, cell, "Activ").interacting(cases.region(kit, cell, "GatPoly")).bbox()
    cases.cut(kit, cell, db.Box(nmos.left - 1300, nmos.bottom, nmos.left - 1000, nmos.top), names=())
    code, lines, _ = check(layout)
    assert findings(lines) == [
        "NMOS at (0.405, 0.5) in nBuLay at (-0.235, 0.51) has no contacted body tap in its p-well"]


def test_pwell_matches_magic_body_node(kit, tmp_path):
    # Magic's node of the body of tap_layout(left=1.5): pw 494760 2836 in 5 nm units (see the case file).
    layout, _ = cases.tap_layout(kit, left=1.5)
    layout, top = read(cases.write(layout, tmp_path / "tap.gds"))
    flat = Flat(kit, layout, top, "GND")
    wells = flat.pwells(flat.nbulay)
    assert len(wells) == 1
    assert wells[0].area() * 1e-6 == pytest.approx(494760 * 0.005 ** 2)
    assert wells[0].perimeter() * 1e-3 == pytest.approx(2836 * 0.005)


# ground

def test_guard_ring_not_on_ground(kit, check):
    layout, _ = cases.isolated(kit, ground="VSS")
    code, lines, _ = check(layout)
    assert findings(lines) == [f"guard ring of {WELL} is not connected to GND"]


def test_ground_named_by_option(kit, check):
    layout, _ = cases.isolated(kit, ground="VSS")
    code, lines, _ = check(layout, options=["--ground", "VSS"])
    assert code == 0


@pytest.mark.parametrize("vias, code", [(True, 0), (False, 1)])
def test_ground_through_metal2(kit, check, vias, code):
    layout, cell = cases.isolated(kit, ground=None)
    outer, width = cases.rings(kit, cell)[-1]
    cases.strap(kit, cell, cases.bottom_side(outer, width), "GND", vias=vias)
    assert check(layout)[0] == code


def test_ground_label_on_metal1_drawing(kit, check):
    layout, cell = cases.isolated(kit, ground=None)
    outer, width = cases.rings(kit, cell)[-1]
    position = db.Trans(outer.center().x, outer.bottom + width // 2)
    cell.shapes(layout.layer(*kit.layer("Metal1"))).insert(db.Text("GND", position))
    assert check(layout)[0] == 0


def test_ground_label_in_a_subcell_only(kit, check):
    layout, cell = cases.isolated(kit)
    top = layout.create_cell("holder")
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    code, lines, _ = check(layout)
    assert findings(lines) == [f"guard ring of {WELL} is not connected to GND"]


@pytest.mark.parametrize("inner, outer", [("GND", None), (None, "GND")])
def test_two_guard_rings_one_on_ground_in_both_orders(kit, check, inner, outer):
    layout, _ = cases.two_guards(kit, inner, outer)
    assert check(layout)[0] == 0


def test_two_guard_rings_neither_on_ground(kit, check):
    layout, _ = cases.two_guards(kit, None, None)
    code, lines, _ = check(layout)
    assert findings(lines) == [f"guard ring of {WELL} is not connected to GND"]


@pytest.mark.parametrize("open_ring", [0, 1])
def test_two_guard_rings_one_open_in_both_orders(kit, check, open_ring):
    layout, cell = cases.two_guards(kit, "GND", "GND")
    outer, width = cases.rings(kit, cell)[2 + open_ring]
    cases.cut(kit, cell, cases.across(outer, width, 340), names=("Activ", "Metal1"))
    assert check(layout)[0] == 0


# n-wells

def test_pmos_well_with_guard_ring_passes(kit, check):
    layout, _ = cases.pmos_layout(kit)
    assert check(layout)[0] == 0


def test_pmos_well_without_guard_ring(kit, check):
    layout, _ = cases.pmos_layout(kit, guarded=False)
    code, lines, _ = check(layout)
    assert findings(lines) == ["NWell at (0.405, 1) has no closed guard ring on GND"]


# files

def test_nothing_to_check_passes(check):
    layout = cases.new_layout()
    layout.create_cell("bare").shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    code, lines, _ = check(layout)
    assert code == 0
    assert lines[0].endswith("case0.gds: bare: no nBuLay and no NWell, nothing found to check")
    assert lines[1:] == ["guard-ring check: clean, 1 layout"]


def test_missing_gds_fails(check, tmp_path):
    code, lines, error = check(tmp_path / "absent.gds")
    assert code == 2
    assert "absent.gds: no such file" in error
    assert lines[-1] == "guard-ring check: failed, 1 of 1 layout could not be judged"


@pytest.mark.parametrize("damage", ["truncated", "junk after header", "text", "empty"])
def test_garbled_gds_fails(kit, check, tmp_path, damage):
    layout, _ = cases.isolated(kit)
    data = cases.write(layout, tmp_path / "good.gds").read_bytes()
    damaged = {"truncated": data[:len(data) // 2], "junk after header": data[:4] + bytes(range(7, 250)) * 3,
               "text": b"isowell_test\n", "empty": b""}[damage]
    path = tmp_path / "damaged.gds"
    path.write_bytes(damaged)
    code, lines, error = check(path)
    assert code == 2
    assert "damaged.gds:" in error


def test_no_top_cell_fails(check):
    code, _, error = check(cases.new_layout())
    assert code == 2
    assert "no top cell" in error


def test_two_top_cells_fail(kit, check):
    layout, _ = cases.isolated(kit)
    layout.create_cell("stray").shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    code, _, error = check(layout)
    assert code == 2
    assert "2 top cells (isowell_test, stray), not one" in error


def test_nbulay_without_activ_fails(kit, check):
    layout = cases.new_layout()
    cell = layout.create_cell("buried")
    cell.shapes(layout.layer(*kit.layer("nBuLay"))).insert(db.Box(0, 0, 10000, 10000))
    cell.shapes(layout.layer(*kit.layer("Metal1"))).insert(db.Box(0, 0, 1000, 1000))
    code, _, error = check(layout)
    assert code == 2
    assert "buried has nBuLay but no Activ, pSD or Cont, so its wells cannot be judged" in error


def test_several_layouts_are_counted(kit, check):
    clean, _ = cases.isolated(kit)
    faulty, cell = cases.isolated(kit)
    cases.delete_guard(kit, cell)
    code, lines, _ = check(clean, faulty)
    assert code == 1
    assert lines[-1] == "guard-ring check: 1 finding in 2 layouts"


def test_one_unreadable_layout_fails_the_run(kit, check, tmp_path):
    layout, _ = cases.isolated(kit)
    code, lines, _ = check(layout, tmp_path / "absent.gds")
    assert code == 2
    assert lines[-1] == "guard-ring check: failed, 1 of 2 layouts could not be judged"


@pytest.mark.parametrize("fault, code, last", [
    (False, 0, "guard-ring check: clean, 1 layout"), (True, 1, "guard-ring check: 1 finding in 1 layout"),
])
def test_command_line(kit, tmp_path, fault, code, last):
    layout, cell = cases.isolated(kit)
    if fault:
        cases.delete_guard(kit, cell)
    path = cases.write(layout, tmp_path / "isowell_test.gds")
    result = subprocess.run([sys.executable, "-m", "obelo.checks.guard_ring", str(path)], cwd=REPOSITORY,
                            env=os.environ | {"PYTHONPATH": str(REPOSITORY)}, capture_output=True, text=True)
    assert result.returncode == code, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == last
    if fault:
        assert result.stdout.splitlines()[0] == f"{path}: isowell_test: {WELL} has no closed guard ring on GND"


def test_command_line_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "obelo.checks.guard_ring", str(tmp_path / "absent.gds")],
                            cwd=REPOSITORY, env=os.environ | {"PYTHONPATH": str(REPOSITORY)},
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_command_line_without_the_kit(tmp_path):
    result = subprocess.run([sys.executable, "-m", "obelo.checks.guard_ring", str(tmp_path / "any.gds")],
                            cwd=REPOSITORY, env=os.environ | {"PYTHONPATH": str(REPOSITORY), "PDK_ROOT": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "ihp-sg13g2" in result.stderr
