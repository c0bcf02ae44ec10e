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
    assert labels(layouts["pump_fbb"]) == LABELS | {"V4", "U4", "D4"}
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
