import klayout.db as db
import pytest

from obelo import load_kit
from obelo.device import DeviceSpec, ParameterError, device
from obelo.wells import isolated_well


@pytest.fixture(scope="module")
def kit():
    return load_kit()


def draw(kit, **values):
    layout = db.Layout()
    layout.dbu = 0.001
    spec = DeviceSpec(**{"kind": "nmos", "w": 3.0, "l": 0.13, "fingers": 1} | values)
    return layout, device(kit, layout, spec)


@pytest.mark.parametrize("values", [
    {"l": 0.13}, {"l": 10.0}, {"w": 0.3}, {"w": 10.0}, {"w": 30.0, "fingers": 100, "l": 0.13},
    {"fingers": 1}, {"kind": "pmos", "w": 0.3}, {"w": 6.0, "fingers": 20},
])
def test_just_inside_draws(kit, values):
    _, primitive = draw(kit, **values)
    assert {terminal.net for terminal in primitive.terminals} == {"D", "G", "S", "B"}


@pytest.mark.parametrize("values, message", [
    ({"l": 0.125}, r"l = 0.125 um is under the kit's minimum of 0.13 um \(nmos_minL\)"),
    ({"l": 10.005}, r"l = 10.005 um is over the kit's maximum of 10.0 um \(nmos_maxL\)"),
    ({"l": 0.1325}, r"l = 0.1325 um is no multiple of 5 nm"),
    ({"w": 0.145}, r"finger width w/fingers = 0.145 um is under the kit's minimum of 0.15 um \(nmos_minW\)"),
    ({"w": 10.005}, r"finger width w/fingers = 10.005 um is over the kit's maximum of 10.0 um \(nmos_maxW\)"),
    ({"w": 3.0025}, r"finger width w/fingers = 3.0025 um is no multiple of 10 nm"),
    ({"w": 3.005}, r"finger width w/fingers = 3.005 um is no multiple of 10 nm"),
    ({"w": 0.255}, r"finger width w/fingers = 0.255 um is no multiple of 10 nm"),
    ({"w": 0.29}, r"finger width w/fingers = 0.29 um is under 0.3 um, the least that holds the drain strap"),
    ({"fingers": 0}, r"fingers = 0 is outside 1 to 100 \(nmos_maxNG\)"),
    ({"w": 30.3, "fingers": 101}, r"fingers = 101 is outside 1 to 100 \(nmos_maxNG\)"),
    ({"fingers": 2.0}, r"fingers = 2.0 is not a whole number"),
    ({"kind": "npn"}, r"kind 'npn' is not one of nmos, pmos"),
    ({"kind": "pmos", "l": 0.125}, r"\(pmos_minL\)"),
])
def test_just_past_refuses(kit, values, message):
    with pytest.raises(ParameterError, match=message):
        draw(kit, **values)


def test_gate_contact_on_every_finger(kit):
    layout, primitive = draw(kit, w=30.0, fingers=10)
    poly = db.Region(primitive.cell.begin_shapes_rec(layout.layer(*kit.layer("GatPoly"))))
    contacts = db.Region(primitive.cell.begin_shapes_rec(layout.layer(*kit.layer("Cont"))))
    activ = db.Region(primitive.cell.begin_shapes_rec(layout.layer(*kit.layer("Activ"))))
    gate_bar = [terminal.box for terminal in primitive.terminals if terminal.net == "G"][0]
    on_gate = contacts & db.Region(gate_bar)
    assert on_gate.count() == 10
    assert (on_gate - poly).is_empty()
    assert (on_gate & activ).is_empty()


def test_isolated_well_refuses_pmos_and_foreign_body(kit):
    layout = db.Layout()
    with pytest.raises(ParameterError, match="holds NMOS only"):
        isolated_well(kit, layout, [DeviceSpec("pmos", 6.0, 0.13, 2, body="B")], "B", "ISO", "GND")
    with pytest.raises(ParameterError, match="not on the well's net B"):
        isolated_well(kit, layout, [DeviceSpec("nmos", 3.0, 0.13, 1, body="V2")], "B", "ISO", "GND")
    with pytest.raises(ParameterError, match="the guard GND must differ from the body GND"):
        isolated_well(kit, layout, [DeviceSpec("nmos", 3.0, 0.13, 1, body="GND")], "GND", "ISO", "GND")
    with pytest.raises(ParameterError, match="must differ from the body B and the ring GND"):
        isolated_well(kit, layout, [DeviceSpec("nmos", 3.0, 0.13, 1, body="B")], "B", "GND", "GND")


def test_isolated_well_ring_may_share_the_body_net(kit):
    layout = db.Layout()
    well = isolated_well(kit, layout, [DeviceSpec("nmos", 3.0, 0.13, 1, body="B")], "B", "B", "GND")
    assert [terminal.net for terminal in well.terminals[-3:]] == ["B", "B", "GND"]
