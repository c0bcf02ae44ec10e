import subprocess
import sys
from pathlib import Path

import pytest

from cases import dummy_ring as cases
from obelo import load_kit
from obelo.checks.dummy_ring import REACH, main

REPOSITORY = Path(__file__).resolve().parents[1]
SMALL = "MIM array of 4 units at (10.9, 11.125) faces no MIM within 5 um along its"
SPANS = {"left": "y = 0 to 22.25", "right": "y = 0 to 22.25", "bottom": "x = 0 to 21.8", "top": "x = 0 to 21.8"}
FLANKED = "MIM array of 4 units at (22.7, 11.125) faces no MIM within 5 um along its"


@pytest.fixture(scope="module")
def kit():
    return load_kit()


@pytest.fixture
def check(capsys, tmp_path):
    """Write layouts into tmp_path and run the check on them, giving its exit code and output lines."""

    def run(*layouts):
        paths = []
        for number, layout in enumerate(layouts):
            if isinstance(layout, (str, Path)):
                paths.append(str(layout))
            else:
                path = tmp_path / f"case{number}.gds"
                layout.write(str(path))
                paths.append(str(path))
        code = main(paths)
        captured = capsys.readouterr()
        return code, captured.out.splitlines(), captured.err

    return run


def findings(lines):
    return [line.split(": ", 2)[2] for line in lines[:-1]]


# arrays as built

def test_array_as_built_passes(kit, check):
    layout, _ = cases.array(kit)
    assert check(layout)[:2] == (0, ["dummy-ring check: clean, 1 layout"])


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_each_strip_removed_is_flagged(kit, check, side):
    layout, cell = cases.array(kit)
    cases.remove_strip(kit, cell, side)
    code, lines, _ = check(layout)
    assert code == 1
    assert findings(lines) == [f"{SMALL} {side} edge from {SPANS[side]} um"]
    assert lines[-1] == "dummy-ring check: 1 finding in 1 layout"


def test_an_array_without_its_ring_is_flagged_on_every_side(kit, check):
    layout, _ = cases.ringless(kit)
    code, lines, _ = check(layout)
    assert code == 1
    assert findings(lines) == [f"{SMALL} {side} edge from {SPANS[side]} um" for side in SPANS]


# dummy units outside the units' bounding box

def test_an_array_flanked_by_dummy_units_passes(kit, check):
    layout, _ = cases.array(kit, cases.FLANKED)
    assert check(layout)[:2] == (0, ["dummy-ring check: clean, 1 layout"])


def test_a_column_of_dummy_units_is_not_the_ring(kit, check):
    layout, cell = cases.array(kit, cases.FLANKED)
    cases.remove_strip(kit, cell, "right")
    code, lines, _ = check(layout)
    assert code == 1
    assert findings(lines) == [f"{FLANKED} right edge from y = 0 to 22.25 um"]


@pytest.mark.parametrize("spec", [cases.TWICE_FLANKED, cases.PARTLY], ids=["dummies", "partly_units"])
def test_two_columns_of_dummy_units_pass(kit, check, spec):
    layout, _ = cases.array(kit, spec)
    assert check(layout)[:2] == (0, ["dummy-ring check: clean, 1 layout"])


def test_a_dummy_of_another_size_is_not_absorbed(kit, check):
    layout, cell = cases.array(kit, cases.FLANKED)
    cases.narrow_right_column(kit, cell)
    code, lines, _ = check(layout)
    assert code == 1
    assert findings(lines) == ["MIM array of 4 units at (16.8, 11.125) faces no MIM within 5 um along its right "
                               "edge from y = 10 to 12.25 um"]


def test_dummy_units_without_a_ring_are_flagged_around_them(kit, check):
    layout, _ = cases.ringless(kit, cases.FLANKED)
    code, lines, _ = check(layout)
    assert code == 1
    assert findings(lines) == [f"{FLANKED} {side} edge from {span} um" for side, span in
                               (("left", "y = 0 to 22.25"), ("right", "y = 0 to 22.25"),
                                ("bottom", "x = 0 to 45.4"), ("top", "x = 0 to 45.4"))]


# just past each limit

def test_a_gap_of_one_rule_step_in_a_strip(kit, check):
    layout, cell = cases.array(kit)
    cases.split_strip(kit, cell, "left", cases.STEP)
    code, lines, _ = check(layout)
    assert code == 1
    assert findings(lines) == [f"{SMALL} left edge from y = 10.495 to 10.5 um"]


def test_a_gap_of_one_rule_step_in_a_lying_strip(kit, check):
    layout, cell = cases.array(kit)
    cases.split_strip(kit, cell, "bottom", cases.STEP)
    code, lines, _ = check(layout)
    assert code == 1
    assert findings(lines) == [f"{SMALL} bottom edge from x = 10.27 to 10.275 um"]


@pytest.mark.xfail(strict=True, reason="listed miss: the check judges what each edge of the array faces, and a "
                                      "break in a lying strip where it runs past the outermost units faces none")
def test_a_gap_of_one_rule_step_in_a_strip_past_the_units(kit, check):
    layout, cell = cases.array(kit)
    cases.split_strip(kit, cell, "bottom", cases.STEP, at=-1000)
    assert check(layout)[0] == 1


def test_a_strip_one_step_short_of_the_corner(kit, check):
    layout, cell = cases.array(kit)
    cases.shorten_strip(kit, cell, "left", cases.STEP)
    code, lines, _ = check(layout)
    assert code == 1
    assert findings(lines) == [f"{SMALL} left edge from y = 0 to 0.005 um"]


def test_a_strip_without_its_cuts(kit, check):
    layout, cell = cases.array(kit)
    cases.keep_cuts(kit, cell, "left", 0)
    code, lines, _ = check(layout)
    assert code == 1
    assert findings(lines) == ["MIM at (-2.8, 11.125), 2 x 22.25 um, has no Vmim cut under TopMetal1, so its top "
                               "plate floats"]


def test_a_strip_with_one_cut_passes(kit, check):
    layout, cell = cases.array(kit)
    cases.keep_cuts(kit, cell, "left", 1)
    assert check(layout)[0] == 0


def test_a_strip_at_the_reach_passes_and_one_step_further_is_flagged(kit, check):
    at, beyond = cases.array(kit), cases.array(kit)
    cases.move_left_strip(kit, at[1], round(REACH * 1000))
    cases.move_left_strip(kit, beyond[1], round(REACH * 1000) + cases.STEP)
    assert check(at[0])[0] == 0
    code, lines, _ = check(beyond[0])
    assert code == 1
    assert findings(lines) == [f"{SMALL} left edge from y = 0 to 22.25 um"]


# the review's survivor

def test_moscap_test_with_one_strip_removed_is_flagged(check, tmp_path):
    gds = cases.survivor(tmp_path / "moscap_test.gds")
    code, lines, _ = check(gds)
    assert code == 1
    assert findings(lines) == ["MIM array of 4 units at (20.57, 23.18) faces no MIM within 5 um along its left edge "
                               "from y = -3.745 to 50.105 um"]


# the pumps as built

@pytest.fixture(scope="module")
def pumps(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pump")
    return [cases.pump(cell, folder / f"{cell}.gds") for cell in ("pump_fbb", "pump_twin")]


def test_the_pumps_pass(check, pumps):
    assert check(*pumps)[:2] == (0, ["dummy-ring check: clean, 2 layouts"])


# cells without an array

def test_a_cell_without_mim_says_so_and_passes(kit, check):
    layout = cases.new_layout()
    layout.create_cell("empty")
    code, lines, _ = check(layout)
    assert (code, lines) == (0, [f"{lines[0].split(': ')[0]}: empty: no MIM capacitor array, nothing found to check",
                                 "dummy-ring check: clean, 1 layout"])


def test_a_lone_capacitor_is_not_an_array(kit, check):
    layout, _ = cases.lone(kit)
    code, lines, _ = check(layout)
    assert code == 0
    assert lines[0].endswith("array_test: no MIM capacitor array (1 lone MIM capacitor), nothing found to check")


def test_a_capacitor_beside_dummy_units_is_an_array(kit, check):
    layout, _ = cases.lone_between_dummies(kit)
    code, lines, _ = check(layout)
    assert code == 1
    assert findings(lines) == [f"MIM array of 1 unit at (16.8, 5) faces no MIM within 5 um along its {side} edge "
                               f"from {span} um" for side, span in
                               (("left", "y = 0 to 10"), ("right", "y = 0 to 10"), ("bottom", "x = 0 to 33.6"),
                                ("top", "x = 0 to 33.6"))]


def test_dummy_units_alone_are_no_array(kit, check):
    layout, cell = cases.ringless(kit, cases.FLANKED)
    cases.clear_units(kit, cell)
    code, lines, _ = check(layout)
    assert code == 0
    assert lines[0].endswith("array_test: no MIM capacitor array, nothing found to check")


def test_mim_without_metal5_under_it(kit, check):
    layout, cell = cases.array(kit)
    strip = cases.strips(kit, cell)["left"]
    cases.clear(kit, cell, strip.enlarged(5000, 0), names=("Metal5",))
    code, lines, _ = check(layout)
    assert code == 1
    assert "MIM at (-2.8, 11.125), 2 x 22.25 um, has no Metal5 under it" in findings(lines)


# inputs that cannot be judged

def test_a_missing_gds_fails(check, tmp_path):
    code, lines, error = check(tmp_path / "missing.gds")
    assert code == 2
    assert "no such file" in error
    assert lines == ["dummy-ring check: failed, 1 of 1 layout could not be judged"]


def test_a_garbled_gds_fails(check, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02" + b"\xff" * 64)
    code, _, error = check(garbled)
    assert code == 2
    assert "garbled GDS" in error


def test_a_good_and_a_missing_gds_fail_together(kit, check, tmp_path):
    layout, _ = cases.array(kit)
    code, lines, _ = check(layout, tmp_path / "missing.gds")
    assert code == 2
    assert lines[-1] == "dummy-ring check: failed, 1 of 2 layouts could not be judged"


def test_the_command_runs_on_a_built_cell(kit, tmp_path):
    layout, cell = cases.array(kit)
    cases.remove_strip(kit, cell, "top")
    path = tmp_path / "array.gds"
    layout.write(str(path))
    result = subprocess.run([sys.executable, "-m", "obelo.checks.dummy_ring", str(path)], cwd=REPOSITORY,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "faces no MIM within 5 um along its top edge" in result.stdout
