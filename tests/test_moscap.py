import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from obelo import load_kit
from obelo.device import ParameterError
from obelo.moscap import CapacitorSpec, capacitors, from_netlist, mos_capacitor, squarest_rows
from obelo.netlist import NetlistError, read_netlist

REPOSITORY = Path(__file__).resolve().parents[1]
FIXTURE = Path(__file__).parent / "fixtures" / "moscap" / "moscap_test.spice"
CASES = Path(__file__).parent / "cases" / "moscap"
PROBE = CapacitorSpec(w=160.0, l=10.0, fingers=16)


@pytest.fixture(scope="module")
def kit():
    return load_kit()


def draw(kit, **values):
    layout = db.Layout()
    layout.dbu = 0.001
    spec = CapacitorSpec(**{"w": 20.0, "l": 2.0, "fingers": 4} | values)
    return layout, mos_capacitor(kit, layout, spec, "GND")


def region(kit, cell, name):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*kit.layer(name)))).merged()


def build(netlist, gds):
    return subprocess.run([sys.executable, str(REPOSITORY / "layout" / "moscap_test.py"), str(netlist), str(gds)],
                          env=os.environ | {"PYTHONPATH": str(REPOSITORY)}, capture_output=True, text=True)


@pytest.fixture(scope="module")
def moscap_test(tmp_path_factory):
    gds = tmp_path_factory.mktemp("moscap") / "moscap_test.gds"
    result = build(FIXTURE, gds)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(gds))
    return layout


@pytest.mark.parametrize("values", [
    {"l": 10.0}, {"l": 0.13}, {"w": 100.0, "fingers": 10}, {"w": 0.3, "fingers": 1}, {"w": 30.0, "fingers": 100},
])
def test_just_inside_draws(kit, values):
    _, capacitor = draw(kit, **values)
    assert [terminal.role for terminal in capacitor.terminals] == ["gate", "body", "ring", "guard"]
    assert [terminal.net for terminal in capacitor.terminals] == ["G", "K", "K", "GND"]


@pytest.mark.parametrize("values, message", [
    ({"l": 10.005}, r"l = 10.005 um is over the kit's maximum of 10.0 um \(nmos_maxL\)"),
    ({"l": 0.125}, r"l = 0.125 um is under the kit's minimum of 0.13 um \(nmos_minL\)"),
    ({"w": 40.04, "fingers": 4}, r"finger width w/fingers = 10.01 um is over the kit's maximum of 10.0 um"),
    ({"w": 1.16, "fingers": 4}, r"finger width w/fingers = 0.29 um is under 0.3 um"),
    ({"w": 30.3, "fingers": 101}, r"fingers = 101 is outside 1 to 100 \(nmos_maxNG\)"),
    ({"rows": 3}, r"has 4 fingers, which 3 rows do not share evenly"),
    ({"rows": 0}, r"has rows = 0, not a whole number of at least 1"),
    ({"kind": "pmos"}, r"is a pmos: a MOS capacitor is an NMOS in an isolated p-well"),
    ({"plate": "G"}, r"has its gate and its plate on one net, G"),
    ({"gate": "GND"}, r"the guard GND must differ from the gate GND and the plate K"),
])
def test_just_past_refuses(kit, values, message):
    with pytest.raises(ParameterError, match=message):
        draw(kit, **values)


def test_probe_size_comes_out_in_four_rows_of_four():
    assert squarest_rows(PROBE) == 4
    assert squarest_rows(CapacitorSpec(w=10.0, l=10.0, fingers=1)) == 1


def test_drawn_gate_area_is_the_schematic_area(kit):
    layout = db.Layout()
    layout.dbu = 0.001
    capacitor = mos_capacitor(kit, layout, PROBE, "GND")
    gate = region(kit, capacitor.cell, "GatPoly") & region(kit, capacitor.cell, "Activ")
    assert gate.area() * 1e-6 == pytest.approx(PROBE.area, rel=1e-9)
    assert gate.count() == 16


def test_gate_contacted_only_outside_diffusion_on_every_finger(kit):
    layout, capacitor = draw(kit, w=40.0, l=10.0, fingers=4, rows=2)
    contacts = region(kit, capacitor.cell, "Cont")
    poly = region(kit, capacitor.cell, "GatPoly")
    on_poly = contacts & poly
    assert (on_poly & region(kit, capacitor.cell, "Activ")).is_empty()
    fingers = (poly & region(kit, capacitor.cell, "Activ")).each()
    for finger in fingers:
        column = db.Region(finger.bbox().enlarged(0, 1000))
        assert (on_poly & column).count() >= 20


def test_capacitors_are_found_by_their_nets():
    schematic = read_netlist(FIXTURE).subcircuit("moscap_test")
    assert capacitors(schematic) == [CapacitorSpec(160.0, 10.0, 16, "MC", "G", "K")]
    assert from_netlist(schematic).area == pytest.approx(1600.0)


@pytest.mark.parametrize("case, message", [
    ("no_capacitor.spice", "moscap_test has 0 MOS capacitors, and the cell draws one"),
    ("two_capacitors.spice", "moscap_test has 2 MOS capacitors, and the cell draws one"),
])
def test_netlist_without_one_capacitor_refused(case, message):
    schematic = read_netlist(CASES / case).subcircuit("moscap_test")
    with pytest.raises(NetlistError, match=message):
        from_netlist(schematic)


@pytest.mark.parametrize("case, message", [
    ("garbled.spice", "garbled.spice"),
    ("missing.spice", "missing.spice"),
    ("past_length.spice", r"moscap_test: l = 10.005 um is over the kit's maximum of 10.0 um"),
    ("two_capacitors.spice", "moscap_test has 2 MOS capacitors"),
])
def test_layout_script_stops_on_a_bad_netlist(tmp_path, case, message):
    gds = tmp_path / "moscap_test.gds"
    result = build(CASES / case, gds)
    assert result.returncode != 0
    assert re.search(message, result.stderr), result.stderr
    assert not gds.exists()


def test_cell_holds_the_probe_capacitor_under_four_mim_units(kit, moscap_test):
    mim = region(kit, moscap_test.top_cell(), "MIM")
    units = [polygon for polygon in mim.each() if polygon.bbox().width() == polygon.bbox().height() == 25800]
    assert len(units) == 4
    gate = region(kit, moscap_test.top_cell(), "GatPoly") & region(kit, moscap_test.top_cell(), "Activ")
    assert gate.area() * 1e-6 == pytest.approx(1600.0)
    assert (gate - db.Region(mim.bbox())).is_empty()


def test_via4_keeps_mim_i_from_every_mim(kit, moscap_test):
    vias = region(kit, moscap_test.top_cell(), "Via4")
    mim = region(kit, moscap_test.top_cell(), "MIM")
    assert (vias & mim).is_empty()
    assert vias.separation_check(mim, 810).count() == 0


def test_capacitor_uses_no_metal_above_metal2(kit):
    layout = db.Layout()
    layout.dbu = 0.001
    capacitor = mos_capacitor(kit, layout, PROBE, "GND")
    for name in ("Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"):
        assert region(kit, capacitor.cell, name).is_empty(), name
