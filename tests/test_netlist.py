import os
import shutil
import subprocess
from pathlib import Path

import pytest

from obelo.device import DeviceSpec
from obelo.netlist import NetlistError, read_netlist

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "netlist"


def run_rule(tmp_path, name, schematic):
    """Run the make rule on a copy of the schematic, with a HOME that does not exist."""
    design = tmp_path / "design"
    design.mkdir()
    shutil.copy(schematic, design / f"{name}.sch")
    command = ["make", "-f", str(REPOSITORY / "design" / "netlist.mk"), "-C", str(tmp_path),
               f"build/netlist/{name}.spice"]
    result = subprocess.run(command, env=os.environ | {"HOME": str(tmp_path / "nohome")},
                            capture_output=True, text=True)
    return result, tmp_path / "build" / "netlist" / f"{name}.spice"


def test_xschem_netlists_isowell_test(tmp_path):
    result, path = run_rule(tmp_path, "isowell_test", REPOSITORY / "design" / "isowell_test.sch")
    assert result.returncode == 0, result.stdout + result.stderr

    lines = path.read_text().splitlines()
    assert ".subckt isowell_test D1 G1 S1 D2 G2 S2 B ISO GND" in lines
    assert "XM1 D1 G1 S1 B sg13_lv_nmos w=30u l=0.13u ng=10 m=1" in lines
    assert "XM2 D2 G2 S2 B sg13_lv_nmos w=30u l=0.13u ng=10 m=1" in lines
    assert lines[-1] == ".ends"

    cell = read_netlist(path).subcircuit("isowell_test")
    assert cell.ports == ("D1", "G1", "S1", "D2", "G2", "S2", "B", "ISO", "GND")
    assert [instance.spec() for instance in cell.instances] == [
        DeviceSpec("nmos", 30.0, 0.13, 10, "M1", "D1", "G1", "S1", "B"),
        DeviceSpec("nmos", 30.0, 0.13, 10, "M2", "D2", "G2", "S2", "B"),
    ]
    assert {body: [m.name for m in group] for body, group in cell.by_body().items()} == {"B": ["XM1", "XM2"]}


def test_missing_symbol_fails_the_rule(tmp_path):
    broken = tmp_path / "broken.sch"
    text = (REPOSITORY / "design" / "isowell_test.sch").read_text()
    broken.write_text(text.replace("sg13_lv_nmos.sym", "sg13_lv_nomos.sym"))

    result, path = run_rule(tmp_path, "broken", broken)
    assert result.returncode != 0
    assert "cannot find" in result.stderr
    assert not path.exists()


def test_continued_lines_and_suffixes():
    netlist = read_netlist(CASES / "continued.spice")
    assert netlist.globals == ["VDD", "gnd"]
    assert netlist.top == []
    stage = netlist.subcircuit("STAGE")
    assert stage.ports == ("IN", "Out", "ck", "GND")

    nmos, pmos, cap, resistor, buffer = stage.instances
    assert (nmos.model, nmos.line) == ("sg13_lv_nmos", 9)
    assert nmos.terminals == {"d": "Out", "g": "ck", "s": "IN", "b": "GND"}
    assert nmos.params == {"w": pytest.approx(30e-6), "l": pytest.approx(0.13e-6), "ng": 10, "m": 1}
    assert pmos.spec() == DeviceSpec("pmos", 60.0, 0.13, 20, "MP1", "Out", "ck", "IN", "VDD")
    assert cap.terminals == {"c0": "Out", "c1": "ck"}
    assert cap.params["m"] == 4
    assert resistor.nodes == ("IN", "Out") and resistor.terminals == {}
    assert resistor.params["l"] == pytest.approx(2.5e6)
    assert buffer.params == pytest.approx({"gain": 1.5e3, "drive": 2e9, "trip": 0.4, "t": 1e12, "f": 3e-15,
                                           "p": 2e-12, "n": 5e-9, "m": 1e-3})


@pytest.mark.parametrize("case, line, message", [
    ("garbled.spice", 4, "cannot read line"),
    ("three_nodes.spice", 3, "MOSFET XM2 has 3 nodes"),
    ("bad_value.spice", 3, "cannot read w of XM1 = 3x0u"),
    ("braced_value.spice", 2, r"cannot read w of XM1 = \{2\*wn\}"),
    ("duplicate.spice", 3, "instance xm1 is also defined on line 2"),
    ("no_ends.spice", 1, ".subckt isowell_test has no .ends"),
])
def test_bad_netlist_names_file_and_line(case, line, message):
    with pytest.raises(NetlistError, match=message) as caught:
        read_netlist(CASES / case)
    assert str(caught.value).startswith(f"{CASES / case}:{line}: ")


def test_missing_and_empty_files(tmp_path):
    with pytest.raises(NetlistError, match="no such netlist") as caught:
        read_netlist(tmp_path / "nothere.spice")
    assert str(tmp_path / "nothere.spice") in str(caught.value)

    with pytest.raises(NetlistError, match="comments_only.spice: the netlist is empty"):
        read_netlist(CASES / "comments_only.spice")


def test_subcircuit_asked_of_a_top_level_netlist():
    netlist = read_netlist(CASES / "top_level.spice")
    with pytest.raises(NetlistError, match=r"top_level.spice:3: there is no .subckt isowell_test, and instance XM1"):
        netlist.subcircuit("isowell_test")
    with pytest.raises(NetlistError, match=r"continued.spice: there is no .subckt pump"):
        read_netlist(CASES / "continued.spice").subcircuit("pump")


def test_multiplier_is_refused():
    device = read_netlist(CASES / "multiplied.spice").subcircuit("pair").instances[0]
    with pytest.raises(NetlistError, match="XM1 .line 2. has m=2"):
        device.spec()


@pytest.mark.parametrize("cell, expected", [
    ("first", [("WA", ["XA1", "XA2"]), ("WB", ["XB1", "XB2"])]),
    ("second", [("WB", ["XB2", "XB1"]), ("WA", ["XA2", "XA1"])]),
])
def test_grouping_by_body_keeps_first_seen_order(cell, expected):
    groups = read_netlist(CASES / "bodies.spice").subcircuit(cell).by_body()
    assert [(body, [device.name for device in group]) for body, group in groups.items()] == expected


# Flattening

def test_flat_names_expanded_devices_by_instance_path_and_block():
    buffer = read_netlist(CASES / "two_level.spice").flat("buffer")
    assert buffer.ports == ("IN", "EN", "OUT", "VDD", "GND")
    assert [(instance.name, instance.block) for instance in buffer.instances] == [
        ("XM1", ""),
        ("XA.XMP", "inverter"), ("XA.XMN", "inverter"), ("XA.XMS", "inverter"),
        ("XB.XMP", "inverter"), ("XB.XMN", "inverter"), ("XB.XMS", "inverter"),
    ]


def test_flat_maps_ports_and_prefixes_inner_nets():
    devices = {instance.name: instance for instance in read_netlist(CASES / "two_level.spice").flat("buffer").instances}
    assert devices["XA.XMP"].terminals == {"d": "MID", "g": "IN", "s": "VDD", "b": "VDD"}
    assert devices["XB.XMP"].nodes == ("OUT", "MID", "VDD", "VDD")
    assert devices["XA.XMN"].terminals["s"] == devices["XA.XMS"].terminals["d"] == "XA.NET"
    assert devices["XB.XMN"].terminals["s"] == "XB.NET"
    assert devices["XM1"].terminals == {"d": "OUT", "g": "EN", "s": "GND", "b": "GND"}


@pytest.mark.parametrize("cell, line, message", [
    ("loop", 4, "XL places loop inside itself"),
    ("outer", 10, "XO places outer inside itself"),
], ids=["directly", "through another"])
def test_flat_refuses_a_subcircuit_placed_inside_itself(cell, line, message):
    path = CASES / "placed_inside.spice"
    with pytest.raises(NetlistError, match=message) as caught:
        read_netlist(path).flat(cell)
    assert str(caught.value).startswith(f"{path}:{line}: ")


def test_flat_refuses_a_node_count_that_differs_from_the_ports():
    with pytest.raises(NetlistError, match=r"node_count.spice:3: XS has 3 nodes, and inverter takes 4 \(A Y VDD GND\)"):
        read_netlist(CASES / "node_count.spice").flat("short")


def test_flat_leaves_a_netlist_without_subcircuit_instances_unchanged():
    netlist = read_netlist(CASES / "continued.spice")
    stage = netlist.subcircuit("stage")
    flat = netlist.flat("stage")
    assert (flat.name, flat.ports) == (stage.name, stage.ports)
    assert flat.instances == stage.instances
