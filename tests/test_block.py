from pathlib import Path

import klayout.db as db
import pytest

from obelo import load_kit
from obelo.block import block, chains, specs
from obelo.checks.guard_ring import check_file
from obelo.device import ChainSpec, DeviceSpec
from obelo.kit import KitError
from obelo.netlist import Instance, read_netlist
from obelo.place import label_ports

CASES = Path(__file__).parent / "cases" / "block"
CONDUCTORS = ("Metal1", "Via1", "Metal2", "Via2", "Metal3")


@pytest.fixture(scope="module")
def kit():
    return load_kit()


def subcircuit(name, case="tiny.spice"):
    return read_netlist(CASES / case).subcircuit(name)


def draw(kit, name, case="tiny.spice"):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, block(kit, layout, subcircuit(name, case), "GND")


def mos(name, drain, gate, source, w=0.3e-6):
    nodes = (drain, gate, source, "VDD")
    return Instance(name, "sg13_lv_pmos", nodes, dict(zip("dgsb", nodes)), {"w": w, "l": 10e-6, "ng": 1, "m": 1}, 1)


def named(found):
    return [([member.name for member in path], outer) for path, outer in found]


# Chains

def test_a_chain_of_three_is_found_in_order_with_its_outer_nets():
    devices = [mos("XM1", "N1", "G", "A"), mos("XM2", "N2", "G", "N1"), mos("XM3", "B", "G", "N2")]
    found, rest = chains(devices, {"A", "B", "G", "VDD"})
    assert named(found) == [(["XM1", "XM2", "XM3"], ["A", "B"])]
    assert rest == []


@pytest.mark.parametrize("devices, ports", [
    ([mos("XM1", "N1", "G", "A"), mos("XM2", "B", "G", "N1")], {"A", "B", "N1"}),
    ([mos("XM1", "N1", "G", "A"), mos("XM2", "B", "G", "N1"), mos("XM3", "C", "N1", "VDD")], {"A", "B", "C"}),
    ([mos("XM1", "N1", "G", "A"), mos("XM2", "B", "G", "N1", w=0.6e-6)], {"A", "B"}),
    ([mos("XM1", "N1", "G", "A"), mos("XM2", "B", "H", "N1")], {"A", "B"}),
], ids=["port", "gate", "width", "gate net"])
def test_a_broken_link_is_not_merged(devices, ports):
    found, rest = chains(devices, ports)
    assert found == []
    assert rest == devices


def test_two_separate_chains_are_found_apart():
    devices = [mos("XM1", "N1", "G", "A"), mos("XM2", "B", "G", "N1"),
               mos("XM3", "N2", "H", "C"), mos("XM4", "D", "H", "N2")]
    found, _ = chains(devices, {"A", "B", "C", "D"})
    assert named(found) == [(["XM1", "XM2"], ["A", "B"]), (["XM3", "XM4"], ["C", "D"])]


def test_specs_follow_netlist_order():
    assert specs(subcircuit("tiny")) == [
        DeviceSpec("pmos", 1.0, 0.5, 1, "MP", "OUT", "IN", "VDD", "VDD"),
        DeviceSpec("nmos", 1.0, 0.5, 1, "MN", "OUT", "IN", "GND", "GND"),
        ChainSpec("nmos", 0.3, 1.0, 2, ("MR1", "MR2"), ("OUT", "GND"), "EN", "GND"),
    ]


# Drawing

def test_block_gives_one_metal3_terminal_per_port(kit):
    _, drawn = draw(kit, "tiny")
    assert [(terminal.net, terminal.layer, terminal.role) for terminal in drawn.terminals] == [
        (port, "Metal3", "port") for port in ("IN", "EN", "OUT", "VDD", "GND")]


def test_port_tracks_lie_in_the_bottom_channel(kit):
    layout, drawn = draw(kit, "tiny")
    rows = [instance.bbox() for instance in drawn.cell.each_inst()]
    assert len(rows) == 2
    lowest = min(box.bottom for box in rows)
    assert all(terminal.box.top < lowest for terminal in drawn.terminals)


def test_block_passes_the_guard_ring_check(kit, tmp_path):
    layout, drawn = draw(kit, "tiny")
    label_ports(kit, drawn.cell, subcircuit("tiny").ports, drawn.terminals)
    path = tmp_path / "tiny.gds"
    layout.write(str(path))
    assert check_file(kit, path) == ("tiny", [])


@pytest.mark.parametrize("name, case", [
    ("tiny", "tiny.spice"),
    ("narrow", "tiny.spice"),
    ("load_switch", "switch_closed.spice"),
], ids=["tiny", "narrow", "ring_drop_over_a_gate"])
def test_no_metal2_of_different_nets_lies_closer_than_the_kit_space(kit, name, case):
    layout, drawn = draw(kit, name, case)

    # nets through the metals and vias up to Metal3
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, drawn.cell, []))
    layers = {layer: extractor.make_layer(layout.layer(*kit.layer(layer)), layer) for layer in CONDUCTORS}
    for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
        extractor.connect(layers[lower])
        extractor.connect(layers[lower], layers[upper])
    extractor.connect(layers["Metal3"])
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(drawn.cell.name)
    metal2 = [extractor.shapes_of_net(net, layers["Metal2"], True).merged() for net in circuit.each_net()]
    metal2 = [region for region in metal2 if not region.is_empty()]
    assert len(metal2) >= len(subcircuit(name, case).ports)

    space = round(kit.rule("Mn_b") * 1000)
    close = [pair for index, first in enumerate(metal2) for second in metal2[index + 1:]
             for pair in first.separation_check(second, space).each()]
    assert close == []


@pytest.mark.parametrize("name, message", [
    ("two_bodies", "two_bodies: the PMOS have their bodies on VDD, VDD2, and a block draws one n-well net"),
    ("off_guard", "off_guard: NMOS bodies on VSS, where a block draws NMOS in the substrate on GND only"),
    ("lonely_port", "lonely_port: the port SPARE reaches no device"),
])
def test_block_refuses(kit, name, message):
    with pytest.raises(KitError, match=message):
        draw(kit, name, "refused.spice")
