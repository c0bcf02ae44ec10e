import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from obelo import load_kit

REPOSITORY = Path(__file__).resolve().parents[1]
FIXTURES = Path(__file__).parent / "fixtures" / "pump"
CELLS = ("pump_fbb", "pump_twin")
LABELS = {"VIN", "CK", "CKB", "VOUT", "GND", "V1", "V2", "U1", "D1", "U2", "D2", "U3", "D3"}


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
    shield = db.Region(top.shapes(layout.layer(*kit.layer("Metal4"))))
    ground = trunk(kit, layout, "GND")
    vias = db.Region(top.shapes(layout.layer(*kit.layer("Via3"))))

    # every shield piece stands on the ground trunk
    pieces = [piece for piece in shield.merged().each() if piece.bbox().bottom <= ground.top]
    assert pieces
    for piece in pieces:
        assert not (vias & db.Region(piece) & db.Region(ground)).is_empty(), piece

    # the gaps are only the spacing around the array's Metal4 tracks
    for net in ("VIN", "V1", "V2", "VOUT", "V4") if cell == "pump_fbb" else ("VIN", "V1", "V2", "VOUT"):
        box = trunk(kit, layout, net)
        covered = (db.Region(box) & region(kit, layout, "Metal4")).area()
        assert covered >= 0.85 * box.area(), net
