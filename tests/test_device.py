import klayout.db as db
import pytest

from obelo import load_kit
from obelo.device import ChainSpec, DeviceSpec, ParameterError, chain, device
from obelo.wells import isolated_well, substrate_row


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


# Chains

def draw_chain(kit, **values):
    layout = db.Layout()
    layout.dbu = 0.001
    spec = ChainSpec(**{"kind": "nmos", "w": 0.3, "l": 1.0, "fingers": 3, "names": ("M1", "M2", "M3"),
                        "ends": ("IN", "OUT"), "gate": "EN", "body": "GND"} | values)
    return layout, chain(kit, layout, spec)


def test_chain_terminals_are_the_gate_the_two_ends_and_the_taps(kit):
    _, primitive = draw_chain(kit)
    assert primitive.cell.name == "nmos_M1_M3"
    assert [(terminal.net, terminal.role) for terminal in primitive.terminals] == [
        ("EN", "gate"), ("IN", "end"), ("OUT", "end"), ("GND", "body"), ("GND", "body")]
    first, last = primitive.terminals[1:3]
    assert first.box.right < last.box.left


def test_chain_of_one_finger_is_refused(kit):
    with pytest.raises(ParameterError, match="a chain of 1 finger is a device, not a chain"):
        draw_chain(kit, fingers=1, names=("M1",))


@pytest.mark.parametrize("values", [{"w": 10.0}, {"l": 10.0}, {"l": 0.13}, {"fingers": 100, "l": 0.13}])
def test_chain_just_inside_draws(kit, values):
    _, primitive = draw_chain(kit, **values)
    assert {terminal.net for terminal in primitive.terminals} == {"EN", "IN", "OUT", "GND"}


@pytest.mark.parametrize("values, message", [
    ({"w": 10.005}, r"finger width w/fingers = 10.005 um is over the kit's maximum of 10.0 um \(nmos_maxW\)"),
    ({"w": 0.145}, r"finger width w/fingers = 0.145 um is under the kit's minimum of 0.15 um \(nmos_minW\)"),
    ({"l": 10.005}, r"l = 10.005 um is over the kit's maximum of 10.0 um \(nmos_maxL\)"),
    ({"l": 0.125}, r"l = 0.125 um is under the kit's minimum of 0.13 um \(nmos_minL\)"),
    ({"fingers": 101, "l": 0.13}, r"fingers = 101 is outside 1 to 100 \(nmos_maxNG\)"),
])
def test_chain_just_past_a_kit_limit_is_refused(kit, values, message):
    with pytest.raises(ParameterError, match=message):
        draw_chain(kit, **values)


@pytest.mark.parametrize("make", ["chain", "device"])
def test_narrow_fingers_keep_the_least_metal1_area(kit, make):
    if make == "chain":
        layout, primitive = draw_chain(kit, l=0.13, fingers=4)
    else:
        layout, primitive = draw(kit, kind="pmos", w=1.2, fingers=4)
    metal1 = db.Region(primitive.cell.begin_shapes_rec(layout.layer(*kit.layer("Metal1")))).merged()
    via1 = db.Region(primitive.cell.begin_shapes_rec(layout.layer(*kit.layer("Via1"))))

    # The chain's inner strips touch no terminal, and the device's drain strips each carry a Via1.
    terminals = db.Region([terminal.box for terminal in primitive.terminals])
    pieces = metal1.not_interacting(terminals) if make == "chain" else metal1.interacting(via1)
    assert pieces.count() == (3 if make == "chain" else 2)
    least = round(kit.rule("M1_d") * 1e6)
    assert min(polygon.area() for polygon in pieces.each()) >= least


def test_substrate_row_refuses_pmos_and_a_body_off_the_guard(kit):
    layout = db.Layout()
    with pytest.raises(ParameterError, match="holds NMOS only"):
        substrate_row(kit, layout, [DeviceSpec("pmos", 1.0, 0.5, body="GND")], "GND")
    with pytest.raises(ParameterError, match="has its body on VSS, not on the well's net GND"):
        substrate_row(kit, layout, [ChainSpec("nmos", 0.3, 1.0, 2, body="VSS")], "GND")
