import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from obelo import load_kit, pump
from obelo.moscap import mos_capacitor

REPOSITORY = Path(__file__).resolve().parents[1]
FIXTURES = Path(__file__).parent / "fixtures" / "pump"
CELLS = ("pump_fbb", "pump_twin")
LABELS = {"VIN", "CK", "CKB", "VOUT", "GND", "V1", "V2", "U1", "D1", "U2", "D2", "U3", "D3"}
STEADY = {"pump_fbb": ("VIN", "V1", "V2", "VOUT", "V4"), "pump_twin": ("VIN", "V1", "V2", "VOUT")}
# the unit pitch across columns, in um
PITCH = 27.6


@pytest.fixture(scope="module")
def kit():
    return load_kit()


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pump")
    built = {}
    for cell in CELLS:
        gds = folder / f"{cell}.gds"
        result = subprocess.run([sys.executable, str(REPOSITORY / "layout" / f"{cell}.py"),
                                 str(FIXTURES / f"{cell}.spice"), str(gds)],
                                env=os.environ | {"PYTHONPATH": str(REPOSITORY)}, capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
        layout = db.Layout()
        layout.read(str(gds))
        built[cell] = layout
    return built


def region(kit, layout, name):
    top = layout.top_cell()
    return db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(name)))).merged()


def labels(layout):
    top = layout.top_cell()
    return {shape.text_string for layer in layout.layer_indexes() for shape in top.shapes(layer).each()
            if shape.is_text()}


def test_both_pumps_label_their_ports_and_probed_nodes(layouts):
    assert labels(layouts["pump_fbb"]) == LABELS | {"V4", "U4", "D4", "VLOAD"}
    assert labels(layouts["pump_twin"]) == LABELS


def test_twin_keeps_the_placement_of_the_fbb_pump(kit, layouts):
    fbb, twin = layouts["pump_fbb"], layouts["pump_twin"]
    assert (region(kit, twin, "MIM") ^ region(kit, fbb, "MIM")).is_empty()
    gates = region(kit, twin, "GatPoly")
    assert not gates.is_empty()
    assert (gates - region(kit, fbb, "GatPoly")).is_empty()
    assert (region(kit, fbb, "GatPoly") - gates).count() > 0


def test_fbb_pump_fits_the_core(layouts):
    box = layouts["pump_fbb"].top_cell().dbbox()
    assert box.width() * box.height() <= 30000


@pytest.mark.parametrize("cell", CELLS)
def test_via4_keeps_mim_i_from_every_mim(kit, layouts, cell):
    vias = region(kit, layouts[cell], "Via4")
    assert vias.count() > 0
    assert vias.separation_check(region(kit, layouts[cell], "MIM"), 810).count() == 0


def trunk(kit, layout, net):
    """The top cell's Metal3 box that carries the net's label."""
    top = layout.top_cell()
    texts = [shape.text for shape in top.shapes(layout.layer(*kit.layer("Metal3.text"))).each()
             if shape.is_text() and shape.text_string == net]
    boxes = [shape.box for shape in top.shapes(layout.layer(*kit.layer("Metal3"))).each()
             if shape.is_box() and any(shape.box.contains(text.trans.disp.to_p()) for text in texts)]
    assert len(boxes) == 1, (net, boxes)
    return boxes[0]


@pytest.mark.parametrize("cell", CELLS)
def test_steady_trunks_lie_under_the_grounded_shield(kit, layouts, cell):
    layout = layouts[cell]
    top = layout.top_cell()
    ground = trunk(kit, layout, "GND")
    metal4 = db.Region(top.shapes(layout.layer(*kit.layer("Metal4")))).merged()
    vias = db.Region(top.shapes(layout.layer(*kit.layer("Via3"))))

    # the shield is the widest Metal4 on the ground trunk and stands on it
    pieces = list(metal4.interacting(db.Region(ground)).each())
    shield = db.Region(max(pieces, key=lambda piece: piece.area()))
    assert not (vias & shield & db.Region(ground)).is_empty()

    for net in STEADY[cell]:
        box = trunk(kit, layout, net)
        covered = (db.Region(box) & shield).area()
        assert covered >= 0.9 * box.area(), net


def nets(kit, layout):
    """Each labelled net's shapes from Metal1 to TopMetal2, by layer name."""
    top = layout.top_cell()
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    stack = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1",
             "TopMetal1", "TopVia2", "TopMetal2"]
    layers = {name: extractor.make_layer(layout.layer(*kit.layer(name)), name) for name in stack}
    for name in stack:
        extractor.connect(layers[name])
    for lower, upper in zip(stack, stack[1:]):
        extractor.connect(layers[lower], layers[upper])
    for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"):
        text = extractor.make_text_layer(layout.layer(*kit.layer(f"{name}.text")), f"{name}.text")
        extractor.connect(layers[name], text)
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(top.name)
    found = {}
    for net in circuit.each_net():
        if net.name:
            found[net.name] = {name: extractor.shapes_of_net(net, layers[name], True) for name in stack}
    return found


@pytest.mark.parametrize("cell", CELLS)
def test_each_pumped_node_stays_under_its_stage(kit, layouts, cell):
    found = nets(kit, layouts[cell])
    pitch = PITCH * 1000
    for stage in (1, 2, 3):
        # The wells of a stage may reach a few um past its columns.
        left = (stage - 1) * 2 * pitch - 900 - 5000
        right = stage * 2 * pitch - 900 + 5000
        for half in "UD":
            shapes = db.Region()
            for layer, region in found[f"{half}{stage}"].items():
                if layer.startswith("Metal") or layer.startswith("TopMetal"):
                    shapes += region
            box = shapes.bbox()
            assert left <= box.left and box.right <= right, (half, stage, box)


@pytest.mark.parametrize("cell", CELLS)
def test_u_and_d_of_a_stage_carry_the_same_plates_and_drops(kit, layouts, cell):
    found = nets(kit, layouts[cell])
    for stage in (1, 2, 3):
        for layer in ("Metal4", "Metal5", "TopMetal1", "TopMetal2"):
            up = found[f"U{stage}"][layer].area()
            down = found[f"D{stage}"][layer].area()
            assert abs(up - down) <= 0.02 * max(up, down), (stage, layer, up, down)


@pytest.fixture(scope="module")
def floorplans(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rooms")
    return {cell: pump.build(cell, str(FIXTURES / f"{cell}.spice"), str(folder / f"{cell}.gds"),
                             steady=["V4", "VOUT", "V2", "V1", "VIN", "GND"], spare_columns=2)
            for cell in CELLS}


@pytest.mark.parametrize("cell", CELLS)
def test_rooms_hold_the_mos_capacitor_under_each_node(kit, layouts, floorplans, cell):
    layout = layouts[cell]
    rooms = floorplans[cell].rooms
    assert sorted(rooms) == ["D1", "D2", "D3", "U1", "U2", "U3"]

    # the room is the capacitor primitive's footprint for 1,600 um2 of gate
    scratch = db.Layout()
    scratch.dbu = 0.001
    footprint = mos_capacitor(kit, scratch, pump.ROOM_GATE, "GND").cell.bbox()
    assert pump.ROOM_GATE.area == 1600

    # nothing of the front end or the first two metals lies in a room
    taken = db.Region()
    for name in ("Activ", "GatPoly", "NWell", "nBuLay", "pSD", "Cont", "Metal1", "Metal2"):
        taken += region(kit, layout, name)
    for node, room in rooms.items():
        assert (room.width(), room.height()) == (footprint.width(), footprint.height())
        assert (taken & db.Region(room)).is_empty(), node

    # under the node's own units: most of the room lies under the node's top plates
    found = nets(kit, layout)
    for node, room in rooms.items():
        assert (found[node]["TopMetal1"] & db.Region(room)).area() >= 0.8 * room.area(), node


def test_a_stage_capacitor_of_fewer_units_leaves_its_outer_cells_empty(kit, tmp_path):
    # the planted fault cap_halved draws the stage-1 capacitor on U1 with two units
    text = (FIXTURES / "pump_fbb.spice").read_text()
    halved = text.replace("XC1U U1 CK cap_cmim w=25.8e-6 l=25.8e-6 m=4", "XC1U U1 CK cap_cmim w=25.8e-6 l=25.8e-6 m=2")
    assert halved != text
    netlist = tmp_path / "pump_fbb.spice"
    netlist.write_text(halved)
    plan = pump.build("pump_fbb", str(netlist), str(tmp_path / "pump_fbb.gds"),
                      steady=["V4", "VOUT", "V2", "V1", "VIN", "GND"], spare_columns=2)

    layout = db.Layout()
    layout.read(str(tmp_path / "pump_fbb.gds"))
    units = [instance.bbox() for instance in layout.top_cell().each_inst() if instance.cell.name == "pump_fbb_unit"]
    assert len(units) == 4 * 8 - 2

    # the two cells left are those of U1 farthest from the band
    found = nets(kit, layout)
    plates = found["U1"]["TopMetal1"]
    assert plates.bbox().top < plan.centre + 40000
