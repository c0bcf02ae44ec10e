import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from obelo import load_kit
from obelo.array import ArraySpec, capacitor_array, centroid, check, common_centroid
from obelo.device import ParameterError
from obelo.shapes import nm

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "caparray"
FIXTURES = Path(__file__).parent / "fixtures" / "caparray"
CONDUCTORS = [("Metal2", "Via2"), ("Via2", "Metal3"), ("Metal3", "Via3"), ("Via3", "Metal4"), ("Metal4", "Via4"), ("Via4", "Metal5"),
              ("Metal5", "TopVia1"), ("TopVia1", "TopMetal1"), ("TopMetal1", "Vmim"), ("Vmim", "MIM"),
              ("TopMetal1", "TopVia2"), ("TopVia2", "TopMetal2")]


@pytest.fixture(scope="module")
def kit():
    return load_kit()


def spec(**values):
    counts = values.pop("counts", {"A": 2, "B": 2})
    nets = values.pop("nets", None) or {name: (f"T{name}", f"B{name}") for name in counts}
    return ArraySpec(**{"w": 4.0, "l": 4.0, "counts": counts, "nets": nets} | values)


def draw(kit, **values):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, capacitor_array(kit, layout, spec(**values))


@pytest.mark.parametrize("values", [{"w": 1.14, "l": 2.0}, {"w": 2.0, "l": 1.14}, {"ring": 1.14}])
def test_just_at_mim_a_draws(kit, values):
    _, primitive = draw(kit, **values)
    assert primitive.nets() == ["BA", "BB", "DUMMY", "TA", "TB"]


@pytest.mark.parametrize("values, message", [
    ({"w": 1.135, "l": 2.0}, r"unit w = 1.135 um is under the kit's minimum of 1.14 um \(MIM.a\)"),
    ({"w": 2.0, "l": 1.135}, r"unit l = 1.135 um is under the kit's minimum of 1.14 um \(MIM.a\)"),
    ({"ring": 1.135}, r"ring width = 1.135 um is under the kit's minimum of 1.14 um \(MIM.a\)"),
    ({"w": 75.0, "l": 75.005}, r"unit area = 5625.38 um2 is over the kit's maximum of 5625.0 um2 \(MIM.g\)"),
    ({"w": 1.14, "l": 1.14}, r"unit area = 1.2996 um2 is under the kit's minimum of 1.3 um2 \(MIM.f\)"),
    ({"w": 4.0025}, r"unit w = 4.0025 um is no multiple of 5 nm"),
    ({"ring": 2.001}, r"ring width = 2.001 um is no multiple of 5 nm"),
])
def test_just_past_refuses(kit, values, message):
    with pytest.raises(ParameterError, match=message):
        check(kit, spec(**values))


def test_largest_unit_passes_the_check(kit):
    plan = check(kit, spec(w=75.0, l=75.0))
    assert (plan.rows, plan.columns) == (2, 2)


@pytest.mark.parametrize("nets, message", [
    ({"A": ("TA", "TA"), "B": ("TB", "BB")}, "capacitor A has both plates on TA"),
    ({"A": ("TA", "BA"), "B": ("TA", "BB")}, "capacitors A and B share the top-plate net TA"),
    ({"A": ("TA", "BA"), "B": ("TB", "TA")}, "the net TA is the top plate of A and the bottom plate of B"),
    ({"A": ("TA", "DUMMY"), "B": ("TB", "BB")}, "capacitor A has a plate on the dummy net DUMMY"),
    ({"A": ("TA", "BA")}, r"counts and nets name different capacitors \(B\)"),
])
def test_nets_are_checked(kit, nets, message):
    with pytest.raises(ParameterError, match=message):
        check(kit, ArraySpec(4.0, 4.0, {"A": 2, "B": 2}, nets))


def test_common_centroid_with_unequal_counts_in_either_order():
    grid = common_centroid({"A": 12, "B": 4}, 4, 4)
    assert common_centroid({"B": 4, "A": 12}, 4, 4) == grid
    cells = [name for line in grid for name in line]
    assert (cells.count("A"), cells.count("B")) == (12, 4)
    assert centroid(grid, "A") == centroid(grid, "B") == (1.5, 1.5)


def test_equal_counts_give_a_checkerboard():
    grid = common_centroid({"A": 8, "B": 8}, 4, 4)
    for row, line in enumerate(grid):
        for column, name in enumerate(line):
            assert name == ("A" if (row + column) % 2 == 0 else "B")


def test_odd_count_takes_the_centre_and_dummies_fill_the_rest():
    grid = common_centroid({"A": 9, "B": 8, "C": 6}, 5, 5)
    cells = [name for line in grid for name in line]
    assert grid[2][2] == "A"
    assert [cells.count(name) for name in ("A", "B", "C", None)] == [9, 8, 6, 2]
    for name in ("A", "B", "C"):
        assert centroid(grid, name) == (2.0, 2.0)


def test_two_odd_counts_share_a_mirrored_pair_outside_the_even_units():
    for counts in ({"A": 4, "B": 4, "P": 1, "Q": 1}, {"Q": 1, "P": 1, "B": 4, "A": 4}):
        grid = common_centroid(counts, 2, 5)
        assert centroid(grid, "A") == centroid(grid, "B") == (0.5, 2.0)
        (p_row, p_column), (q_row, q_column) = centroid(grid, "P"), centroid(grid, "Q")
        assert (p_row + q_row, p_column + q_column) == (1.0, 4.0)
        assert {p_column, q_column} == {0.0, 4.0}
        assert [name for line in grid for name in line].count(None) == 0


def test_bottom_plates_share_a_bus(kit):
    nets = {"A": ("TA", "CK"), "B": ("TB", "CKB"), "C": ("TC", "CK"), "D": ("TD", "CKB")}
    values = ArraySpec(18.2, 18.2, dict.fromkeys(nets, 2), nets)
    plan = check(kit, values)
    assert plan.names == ["A", "C", "B", "D"]
    assert plan.bottoms == ["CK", "CKB"]
    layout = db.Layout()
    layout.dbu = 0.001
    terminals = capacitor_array(kit, layout, values).terminals
    assert [terminal.net for terminal in terminals if terminal.layer == "Metal3"] == ["CK", "CKB"]
    assert [terminal.net for terminal in terminals if terminal.layer == "TopMetal1"] == ["TA", "TC", "TB", "TD"]


@pytest.mark.parametrize("counts, rows, columns, message", [
    ({"A": 3, "B": 5, "C": 1}, 2, 5, "capacitor A has an odd unit count and no other capacitor to share a mirrored "
                                     "pair with, and a 2 x 5 grid has no centre cell"),
    ({"A": 3, "B": 4}, 2, 4, "capacitor A has an odd unit count and no other capacitor to share a mirrored pair "
                             "with, and a 2 x 4 grid has no centre cell"),
    ({"A": 10, "B": 8}, 4, 4, r"18 units do not fit in 4 x 4 = 16 cells"),
    ({"A": 0, "B": 4}, 2, 2, "capacitor A's unit count = 0 is not a whole number of at least 1"),
])
def test_common_centroid_refuses(counts, rows, columns, message):
    with pytest.raises(ParameterError, match=message):
        common_centroid(counts, rows, columns)


def test_row_without_room_for_its_tracks_is_refused(kit):
    counts = {name: 2 for name in "ABCDEFGH"}
    with pytest.raises(ParameterError, match=r"row 0 of a 4 x 4 grid holds 4 nets .* room for 3 TopMetal2 tracks"):
        check(kit, spec(w=10.0, l=10.0, counts=counts, rows=4, columns=4))


PUMP = {f"C{stage}{phase}": 1 if stage == 4 else 4 for stage in (1, 2, 3, 4) for phase in "UD"}
PUMP_NETS = {name: (f"{name[2]}{name[1]}", "CK" if name[2] == "U" else "CKB") for name in PUMP}


@pytest.mark.parametrize("side, counts, rows, columns, nets", [
    (18.2, {name: 2 for name in "ABCDEFGH"}, None, None, None),
    (18.2, {"A": 9, "B": 8, "C": 6}, 5, 5, None),
    (25.8, PUMP, 4, 7, PUMP_NETS),
])
def test_every_plate_reaches_its_own_terminal(kit, side, counts, rows, columns, nets):
    layout = db.Layout()
    layout.dbu = 0.001
    values = spec(w=side, l=side, counts=counts, rows=rows, columns=columns, nets=nets)
    plan = check(kit, values)
    primitive = capacitor_array(kit, layout, values)
    primitive.cell.flatten(True)

    network = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, primitive.cell, []))
    layers = {}
    for pair in CONDUCTORS:
        for name in pair:
            if name not in layers:
                layers[name] = network.make_layer(layout.layer(*kit.layer(name)), name)
                network.connect(layers[name])
        network.connect(layers[pair[0]], layers[pair[1]])
    network.extract_netlist()

    def net(layer, point):
        found = network.probe_net(layers[layer], point)
        assert found is not None, f"nothing on {layer} at {point}"
        return found.cluster_id

    terminals = {}
    for terminal in primitive.terminals:
        found = net(terminal.layer, terminal.box.center())
        assert terminals.setdefault(terminal.net, found) == found
    assert len(set(terminals.values())) == len(terminals) == len({net for pair in values.nets.values() for net in pair}) + 1
    middle = nm(side / 2)
    for row, line in enumerate(plan.grid):
        for column, name in enumerate(line):
            x, y = column * plan.pitch_x, row * plan.pitch_y
            top, bottom = values.nets[name] if name else (values.dummy, values.dummy)
            assert net("TopMetal1", db.Point(x + middle, y + middle)) == terminals[top]
            assert net("Metal5", db.Point(x - 300, y + middle)) == terminals[bottom]


def test_xschem_netlists_caparray_test(tmp_path):
    design = tmp_path / "design"
    design.mkdir()
    (design / "caparray_test.sch").write_text((REPOSITORY / "design" / "caparray_test.sch").read_text())
    command = ["make", "-f", str(REPOSITORY / "design" / "netlist.mk"), "-C", str(tmp_path),
               "build/netlist/caparray_test.spice"]
    result = subprocess.run(command, env=os.environ | {"HOME": str(tmp_path / "nohome")},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    lines = (tmp_path / "build" / "netlist" / "caparray_test.spice").read_text().splitlines()
    expected = (FIXTURES / "caparray_test.spice").read_text().splitlines()
    assert lines[1:] == expected[1:]


def test_layout_labels_every_port(tmp_path):
    result = run_layout(FIXTURES / "caparray_test.spice", tmp_path / "caparray_test.gds")
    assert result.returncode == 0, result.stderr

    layout = db.Layout()
    layout.read(str(tmp_path / "caparray_test.gds"))
    top = layout.cell("caparray_test")
    labels = {shape.text_string for layer in layout.layer_indexes() for shape in top.shapes(layer).each()
              if shape.is_text()}
    assert labels == {"TOP1", "BOT1", "TOP2", "BOT2", "DUMMY", "GND"}


def run_layout(netlist, gds):
    environment = os.environ | {"PYTHONPATH": str(REPOSITORY)}
    return subprocess.run([sys.executable, str(REPOSITORY / "layout" / "caparray_test.py"), str(netlist), str(gds)],
                          env=environment, capture_output=True, text=True)


@pytest.mark.parametrize("case, message", [
    ("garbled.spice", "cannot read line, 'XC3' follows the parameters"),
    ("mixed_units.spice", "units of 10 x 10 um, 18.2 x 18.2 um, and one array takes one unit size"),
])
def test_bad_netlist_fails_the_layout(tmp_path, case, message):
    result = run_layout(CASES / case, tmp_path / "caparray_test.gds")
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "caparray_test.gds").exists()


def test_via4_keeps_mim_i_from_every_mim(kit):
    layout, primitive = draw(kit, w=18.2, l=18.2, counts={"A": 8, "B": 6}, rows=4, columns=4)

    def region(name):
        return db.Region(primitive.cell.begin_shapes_rec(layout.layer(*kit.layer(name)))).merged()

    vias = region("Via4")
    assert vias.count() > 0
    assert (vias & region("MIM")).is_empty()
    assert vias.separation_check(region("MIM"), 810).count() == 0


def test_unit_capacitance_by_hand():
    # 1.5 fF/um2 over 18.2 um x 18.2 um plus 40 aF/um around it
    assert ArraySpec(18.2, 18.2, {}, {}).unit_capacitance() == pytest.approx(1.5e-15 * 18.2 ** 2 + 40e-18 * 4 * 18.2)


def test_unit_capacitance_matches_the_kit_model(tmp_path):
    # A 1 V/us ramp charges the kit's cap_cmim at the typical corner with C times 1e6 amperes.
    deck = tmp_path / "unit.cir"
    deck.write_text(f"""* one cmim unit and eight, charged by a 1 V/us ramp
.lib {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
xone one 0 cap_cmim w=18.2u l=18.2u m=1
xeight eight 0 cap_cmim w=18.2u l=18.2u m=8
vone one 0 pwl(0 0 1u 1)
veight eight 0 pwl(0 0 1u 1)
.control
set num_threads=1
tran 10n 1u
meas tran one avg i(vone) from=0.2u to=0.8u
meas tran eight avg i(veight) from=0.2u to=0.8u
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    measured = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0] in ("one", "eight") and fields[1] == "=":
            measured[fields[0]] = -float(fields[2]) / 1e6
    unit = ArraySpec(18.2, 18.2, {}, {}).unit_capacitance()
    assert measured["one"] == pytest.approx(unit, rel=1e-3)
    assert measured["eight"] == pytest.approx(8 * unit, rel=1e-3)


def test_bands_keep_each_phase_in_its_own_rows():
    bands = [[name for name in PUMP if name.endswith("D")], [name for name in PUMP if name.endswith("U")]]
    grid = common_centroid(PUMP, 4, 7, bands)
    assert {name[-1] for row in (0, 3) for name in grid[row] if name} == {"D"}
    assert {name[-1] for row in (1, 2) for name in grid[row] if name} == {"U"}
    for name in PUMP:
        if PUMP[name] % 2 == 0:
            assert centroid(grid, name) == (1.5, 3.0)
    assert [name for line in grid for name in line].count(None) == 2

    twin = {name: count for name, count in PUMP.items() if not name.startswith("C4")}
    twin_grid = common_centroid(twin, 4, 7, [[name for name in band if name in twin] for band in bands])
    assert twin_grid == [[None if name in ("C4U", "C4D") else name for name in line] for line in grid]


@pytest.mark.parametrize("bands, message", [
    (("CK",), "the bands CK are not the bottom-plate nets CK, CKB, each once"),
    (("CK", "CKB", "CK"), "the bands CK, CKB, CK are not the bottom-plate nets"),
])
def test_bands_must_name_every_bottom_net_once(kit, bands, message):
    with pytest.raises(ParameterError, match=message):
        check(kit, spec(w=25.8, l=25.8, counts=PUMP, nets=PUMP_NETS, rows=4, columns=7, bands=bands))


def test_band_without_room_is_refused():
    with pytest.raises(ParameterError, match="the band of B needs 2 cells, and the rows left hold 0"):
        common_centroid({"A": 6, "B": 2}, 4, 2, [["A"], ["B"]])
