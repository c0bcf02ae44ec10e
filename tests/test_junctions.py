from pathlib import Path

import numpy as np
import pytest

from obelo import junctions
from obelo.junctions import Junction, JunctionError
from obelo.measure import Waveforms, forward_bias
from obelo.netlist import Instance, NetlistError, read_netlist

REPOSITORY = Path(__file__).resolve().parents[1]
MAP = REPOSITORY / "design" / "body_map.txt"
FIXTURES = REPOSITORY / "tests" / "fixtures" / "pump"
FBB = FIXTURES / "pump_fbb.spice"
TWIN = FIXTURES / "pump_twin.spice"
CASES = Path(__file__).parent / "cases" / "measure"


def device(**params):
    nets = ("D", "G", "S", "B")
    return Instance("XM1", "sg13_lv_nmos", nets, dict(zip(("d", "g", "s", "b"), nets)),
                    {"l": 0.13e-6} | params, 1)


def well(found, kind, body):
    [match] = [item for item in found if item.kind == kind and item.body == body]
    return match


@pytest.fixture(scope="module")
def fbb():
    return junctions.wells(FBB, map_path=MAP)


# Diffusion

def test_diffusion_of_an_even_finger_count_by_hand():
    # Fingers of 30 / 12 = 2.5 um. The source has two end strips of 0.34 um and five inner strips of 0.38 um,
    # 2.5 x (2 x 0.34 + 5 x 0.38) = 6.45 um2, and the drain six inner strips, 2.5 x 6 x 0.38 = 5.7 um2.
    instance = read_netlist(FBB).subcircuit("pump_fbb").instances[0]
    assert (instance.name, instance.params["w"], instance.params["ng"]) == ("XMN11", 30e-6, 12)
    assert junctions.diffusion(instance) == (pytest.approx(6.45), pytest.approx(5.7))


def test_diffusion_of_an_odd_finger_count_is_symmetric():
    # One end strip and one inner strip on each side, 1 x (0.34 + 0.38) = 0.72 um2
    assert junctions.diffusion(device(w=3e-6, ng=3)) == (pytest.approx(0.72), pytest.approx(0.72))
    assert junctions.diffusion(device(w=2e-6, ng=1)) == (pytest.approx(0.68), pytest.approx(0.68))
    assert junctions.diffusion(device(w=3e-6, ng=3, m=2)) == (pytest.approx(1.44), pytest.approx(1.44))


def test_a_finger_under_the_kit_minimum_counts_as_the_minimum():
    # 0.15 x (2 x 0.34 + 3 x 0.38) = 0.273 um2 and 0.15 x 4 x 0.38 = 0.228 um2
    least = (pytest.approx(0.273), pytest.approx(0.228))
    assert junctions.diffusion(device(w=1.2e-6, ng=8)) == least
    assert junctions.diffusion(device(w=1.12e-6, ng=8)) == least
    assert junctions.diffusion(device(w=1.28e-6, ng=8))[0] > 0.273


def test_given_areas_are_taken_as_they_stand():
    assert junctions.diffusion(device(w=30e-6, ng=12, **{"as": 1e-12, "ad": 2e-12})) == \
        (pytest.approx(1.0), pytest.approx(2.0))


def test_a_drain_area_without_a_source_area_is_computed_as_the_kit_does():
    assert junctions.diffusion(device(w=30e-6, ng=12, ad=2e-12)) == (pytest.approx(6.45), pytest.approx(5.7))


def test_given_areas_are_multiplied_by_m():
    assert junctions.diffusion(device(w=30e-6, ng=12, m=2, **{"as": 1e-12, "ad": 2e-12})) == \
        (pytest.approx(2.0), pytest.approx(4.0))


# Wells and junctions

def test_stage_1_pmos_well_on_ground_has_its_source_as_anode(fbb):
    ground = well(fbb, "pmos", "GND")
    assert ground.stages == (1,)
    found = junctions.junctions([ground])
    source = Junction("V1", "GND", "stage-1 pmos well on GND, p+ V1 over the n-well")
    assert source in found

    # V1 above GND forward-biases the p+ source over the n-well
    time = np.array([0.0, 1e-6])
    bias, junction, _ = forward_bias(Waveforms(time, {"v1": np.array([0.0, 0.5])}), [source])
    assert (bias, junction) == (0.5, source)


def test_each_isolated_well_has_the_substrate_under_its_ring(fbb):
    found = junctions.junctions(fbb)
    isolated = [item for item in fbb if item.kind == "nmos" and not item.in_substrate()]
    assert [(item.body, item.stages) for item in isolated] == [("V2", (1,)), ("VOUT", (2, 4)), ("V4", (3,))]
    for item in isolated:
        assert Junction("GND", item.body, f"{item.name}, substrate under its n-ring and nBuLay") in found


@pytest.mark.parametrize("netlist", [FBB, TWIN], ids=["fbb", "twin"])
def test_every_drain_and_source_is_in_a_junction_of_its_well(netlist):
    pairs = {(junction.anode, junction.cathode) for junction in junctions.junctions(junctions.wells(netlist,
                                                                                                    map_path=MAP))}
    devices = [instance for instance in read_netlist(netlist).subcircuit(netlist.stem).instances if instance.is_mos]
    assert devices
    for instance in devices:
        body = instance.terminals["b"]
        for net in (instance.terminals["d"], instance.terminals["s"]):
            assert ((body, net) if instance.kind == "nmos" else (net, body)) in pairs, (instance.name, net)


# Well bipolars

def test_bipolars_put_one_device_on_each_diffusion_net_off_the_body(fbb):
    ports = read_netlist(FBB).subcircuit("pump_fbb").ports
    lines = junctions.bipolars("pump_fbb", ports, fbb).splitlines()
    assert f".subckt pump_fbb_wells {' '.join(ports)} beta=20" in lines
    assert lines[-1] == ".ends pump_fbb_wells"

    wanted = {(item.kind, item.body, net) for item in fbb if not item.in_substrate()
              for net in item.diffusion if net != item.body}
    devices = [line.split() for line in lines if line.startswith("x")]
    assert len(devices) == len(wanted)

    written = set()
    for name, collector, base, emitter, model, *_ in devices:
        if model == "well_npn":
            assert collector == base == name.split("_")[1]
            written.add(("nmos", base, emitter))
        else:
            assert (collector, model) == ("GND", "pnpMPA")
            written.add(("pmos", base, emitter))
    assert written == wanted

    # VOUT is a source in its own stage-4 well, and V4 in its own
    assert ("nmos", "VOUT", "VOUT") not in written
    assert ("pmos", "V4", "V4") not in written
    assert "xnpn_V2_VIN V2 V2 VIN well_npn area=12.9 beta={beta}" in lines
    assert "xpnp_GND_V1 GND GND V1 pnpMPA a=25.8p ac=172p" in lines


def test_bipolars_of_a_net_that_is_no_port_raise(fbb):
    ports = tuple(port for port in read_netlist(FBB).subcircuit("pump_fbb").ports if port != "U1")
    with pytest.raises(JunctionError, match="pump_fbb has no port for U1"):
        junctions.bipolars("pump_fbb", ports, fbb)


def test_main_writes_the_bipolars(tmp_path, capsys):
    path = tmp_path / "bench" / "pump_fbb_wells.spice"
    assert junctions.main([str(FBB), "--map", str(MAP), "--bipolars", str(path)]) == 0
    ports = read_netlist(FBB).subcircuit("pump_fbb").ports
    assert path.read_text() == junctions.bipolars("pump_fbb", ports, junctions.wells(FBB, map_path=MAP))

    assert junctions.main([str(TWIN), "--map", str(MAP)]) == 0
    listed = capsys.readouterr().out.splitlines()
    assert len(listed) == len(junctions.junctions(junctions.wells(TWIN, map_path=MAP)))
    assert listed[0] == "VIN    VIN    stage-1 nmos well on VIN, p-well over n+ VIN"


# Refused netlists

def test_wells_of_a_body_off_the_map_raise():
    with pytest.raises(JunctionError, match="XMN21 \\(line 10\\) is a stage-2 nmos with its body on V4, "
                                            "and the map wants VOUT"):
        junctions.wells(CASES / "body_moved" / "pump_fbb.spice", map_path=MAP)


def test_wells_of_a_missing_netlist_raise():
    with pytest.raises(NetlistError, match="no such netlist"):
        junctions.wells(CASES / "absent" / "pump_fbb.spice", map_path=MAP)


@pytest.mark.parametrize("netlist, message", [
    (CASES / "body_moved" / "pump_fbb.spice", "the bodies differ from"),
    (CASES / "absent" / "pump_fbb.spice", "no such netlist"),
], ids=["moved", "missing"])
def test_main_refuses_the_netlist_with_2(capsys, netlist, message):
    assert junctions.main([str(netlist), "--map", str(MAP)]) == 2
    out = capsys.readouterr()
    assert out.out == ""
    assert out.err.startswith("junctions: ")
    assert message in out.err


# Blocks

MINI = REPOSITORY / "tests" / "cases" / "body_map" / "pump_mini" / "pump_mini.spice"
MINI_MAP = MINI.parent / "body_map.txt"


@pytest.fixture(scope="module")
def mini():
    return junctions.wells(MINI, map_path=MINI_MAP)


def block_well(found, kind):
    [match] = [item for item in found if item.block == "load_switch" and item.kind == kind]
    return match


def test_block_pmos_form_an_n_well_of_their_own(mini):
    # XMP1 has one 1 um finger, 0.34 um2 of source on VOUT. XMP2 has four 1 um fingers, 1 x (2 x 0.34 + 0.38) =
    # 1.06 um2 of source on VOUT and 1 x 4 x 0.38 / 2 = 0.76 um2 of drain on VLOAD.
    well = block_well(mini, "pmos")
    assert (well.name, well.stages) == ("load_switch pmos well on VOUT", ())
    assert well.diffusion == {"VOUT": pytest.approx(1.4), "VLOAD": pytest.approx(0.76)}
    assert junctions.junctions([well]) == [
        Junction("VOUT", "VOUT", "load_switch pmos well on VOUT, p+ VOUT over the n-well"),
        Junction("VLOAD", "VOUT", "load_switch pmos well on VOUT, p+ VLOAD over the n-well"),
        Junction("GND", "VOUT", "load_switch pmos well on VOUT, substrate under the n-well"),
    ]


def test_block_nmos_on_the_substrate_net_have_one_junction_per_diffusion_net_off_it(mini):
    well = block_well(mini, "nmos")
    assert well.name == "load_switch nmos in the substrate"
    assert well.diffusion == {"GND": pytest.approx(1.02), "VLOAD": pytest.approx(0.34)}
    assert junctions.junctions([well]) == [
        Junction("GND", "VLOAD", "load_switch nmos in the substrate, substrate over n+ VLOAD")]


def test_inner_nets_of_a_block_are_listed_apart_from_the_diffusion(mini):
    assert block_well(mini, "pmos").inner == ("XSW.G",)
    assert block_well(mini, "nmos").inner == ("XSW.G", "XSW.MID", "XSW.NB")
    assert not [net for item in mini for net in item.diffusion if "." in net]


def test_substrate_nmos_get_no_bipolar(mini):
    ports = read_netlist(MINI).subcircuit("pump_mini").ports
    lines = junctions.bipolars("pump_mini", ports, mini).splitlines()
    assert "* load_switch nmos in the substrate" not in lines
    assert [line for line in lines if line.startswith("xnpn_GND")] == []
    assert "xpnp_VOUT_VLOAD GND VOUT VLOAD pnpMPA a=0.76p ac=5.065p" in lines


def test_the_pump_wells_and_port_nets_stay_beside_the_block(mini):
    assert [item.name for item in mini] == ["stage-1 nmos well on VOUT", "load_switch pmos well on VOUT",
                                            "load_switch nmos in the substrate", "stage-1 pmos well on GND"]
    assert well(mini, "pmos", "GND").diffusion == {"VOUT": 25.8, "U1": 11.4, "D1": 11.4}
    ports = read_netlist(MINI).subcircuit("pump_mini").ports
    assert {net for item in mini for net in (item.body, *item.diffusion)} == set(ports) - {"CK", "CKB"}


def test_the_load_switch_alone_gives_wells_named_for_its_block():
    found = junctions.wells(REPOSITORY / "tests" / "cases" / "body_map" / "load_switch.spice", map_path=MAP)
    assert [item.name for item in found] == ["load_switch pmos well on VOUT", "load_switch nmos in the substrate"]
