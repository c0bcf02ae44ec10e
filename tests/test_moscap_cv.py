import importlib.util
import math
import os
import re
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

PATH = Path(__file__).resolve().parents[1] / "characterise" / "moscap" / "cv.py"
SPEC = importlib.util.spec_from_file_location("moscap_cv", PATH)
cv = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cv)

CASES = Path(__file__).parent / "cases" / "moscap_cv"
GOOD = CASES / "typical.out"
LINE = "moscap 0.4 -0.00108162 2.59854E-09"
EPSILON0 = 8.8541878128e-12


def with_line(old, new):
    text = GOOD.read_text()
    assert text.count(old + "\n") == 1
    return text.replace(old + "\n", new + "\n" if new else "")


def farads(admittance):
    return -admittance / (2 * math.pi * 10e6)


def test_a_good_log_gives_every_point_in_sweep_order():
    result = cv.read(GOOD)
    assert [point.volts for point in result.points] == list(cv.VOLTS)
    assert len(cv.VOLTS) == 19 and cv.VOLTS[0] == -0.4 and cv.VOLTS[-1] == 1.4

    point = result.points[cv.VOLTS.index(0.4)]
    assert point.capacitance == pytest.approx(farads(-0.00108162), rel=1e-9)
    assert point.capacitance * 1e12 == pytest.approx(17.21, abs=0.01)
    assert point.current == pytest.approx(2.59854e-9, rel=1e-9)
    assert result.points[0].current == pytest.approx(-1.12124e-11, rel=1e-9)
    assert result.mim == pytest.approx(farads(-0.000251978), rel=1e-9)


def test_a_missing_corner_output_is_refused(tmp_path):
    with pytest.raises(SystemExit, match="run.log: no output of this corner"):
        cv.read(tmp_path / "run.log")


def test_a_log_without_points_is_refused():
    with pytest.raises(SystemExit, match="no_points.out: ngspice printed no point of the sweep"):
        cv.read(CASES / "no_points.out")


def test_a_log_one_voltage_short_is_refused():
    with pytest.raises(SystemExit, match=r"truncated.out: ngspice printed 18 of 19 points, and none at 0.7 V"):
        cv.read(CASES / "truncated.out")


def test_a_garbled_line_is_refused():
    with pytest.raises(SystemExit, match=r"garbled.out:117: cannot read line: moscap 0.4 -0.00108162 2.59854E-$"):
        cv.read(CASES / "garbled.out")


@pytest.mark.parametrize("line", [
    "moscap 0.4 -0.00108162",
    "moscap 0.4 -0.00108162 2.59854E-09 1",
    "moscap 0.4 nan 2.59854E-09",
    "moscap 0.4 -0.00108162 2,59854E-09",
], ids=["short", "long", "nan", "comma"])
def test_a_line_of_other_fields_is_refused(line):
    with pytest.raises(SystemExit, match="cannot read line"):
        cv.parse(with_line(LINE, line), "run.log")


def test_an_ngspice_error_is_refused_even_with_every_point():
    text = with_line(LINE, "Error: no such vector i(vgate)\n" + LINE)
    with pytest.raises(SystemExit, match=r"run.log:117: ngspice reports Error: no such vector"):
        cv.parse(text, "run.log")


def test_a_voltage_within_a_millivolt_counts_and_one_just_past_is_refused():
    result = cv.parse(with_line(LINE, LINE.replace("0.4", "0.4009", 1)), "run.log")
    assert result.points[cv.VOLTS.index(0.4)].volts == 0.4

    with pytest.raises(SystemExit, match="0.4011 V is no voltage of the sweep"):
        cv.parse(with_line(LINE, LINE.replace("0.4", "0.4011", 1)), "run.log")


def test_a_voltage_printed_twice_is_refused():
    with pytest.raises(SystemExit, match="run.log:118: 0.4 V is printed twice"):
        cv.parse(with_line(LINE, LINE + "\n" + LINE), "run.log")


@pytest.mark.parametrize("admittance", ["0", "1e-12"], ids=["zero", "negative_capacitance"])
def test_a_capacitance_that_is_not_positive_is_refused(admittance):
    with pytest.raises(SystemExit, match="the gate capacitance of .* F is not positive"):
        cv.parse(with_line(LINE, f"moscap 0.4 {admittance} 2.59854E-09"), "run.log")

    # The smallest admittance of the right sign passes
    result = cv.parse(with_line(LINE, "moscap 0.4 -1e-18 2.59854E-09"), "run.log")
    assert result.points[cv.VOLTS.index(0.4)].capacitance > 0


@pytest.mark.parametrize("lines, count", [("", 0), ("mim -0.000251978\nmim -0.000251978", 2)],
                         ids=["none", "two"])
def test_a_log_without_one_mim_line_is_refused(lines, count):
    with pytest.raises(SystemExit, match=f"ngspice printed {count} MIM lines, not one"):
        cv.parse(with_line("mim -0.000251978", lines), "run.log")


POINTS = [cv.Point(-0.4, 3.1e-12, 0.0), cv.Point(0.0, 2.5e-12, 0.0), cv.Point(0.1, 2.6e-12, 0.0),
          cv.Point(1.2, 20.2e-12, 0.0), cv.Point(1.4, 20.1e-12, 0.0)]


@pytest.mark.parametrize("points", [POINTS, POINTS[::-1]], ids=["rising", "falling"])
def test_smallest_and_largest_are_picked_in_either_order(points):
    smallest, largest = cv.extremes(points)
    assert (smallest.volts, smallest.capacitance) == (0.0, 2.5e-12)
    assert (largest.volts, largest.capacitance) == (1.2, 20.2e-12)


def test_figures_per_area():
    assert cv.femtofarads_per_um2(17.2145e-12, 1600) == pytest.approx(10.759, rel=1e-4)
    assert cv.picoamperes_per_um2(637.603e-9, 1600) == pytest.approx(398.50, rel=1e-4)
    assert cv.femtofarads_per_um2(farads(-0.000251978), 4 * 25.8 * 25.8) == pytest.approx(1.5062, rel=1e-4)


def test_areas_are_read_from_the_schematic():
    assert cv.areas(CASES / "schematic.spice") == pytest.approx((1600.0, 4 * 25.8 * 25.8))
    assert cv.areas(CASES / "one_finger.spice") == pytest.approx((100.0, 100.0))


@pytest.mark.parametrize("body, gate, mim", [
    ("XMC K G K K sg13_lv_nmos w=10u l=10u ng=1 m=1\n", 100, 0),
    ("XCM MT MB cap_cmim w=10e-6 l=10e-6 m=1\n", 0, 100),
], ids=["no_mim", "no_mos"])
def test_a_schematic_without_both_capacitors_is_refused(tmp_path, body, gate, mim):
    netlist = tmp_path / "moscap_test.spice"
    netlist.write_text(f".subckt moscap_test G K MT MB GND\n{body}.ends\n")
    with pytest.raises(SystemExit, match=f"holds {gate} um2 of gate and {mim} um2 of MIM"):
        cv.areas(netlist)


def test_a_schematic_of_another_cell_is_refused(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other G K MT MB GND\n.ends\n")
    with pytest.raises(SystemExit, match="there is no .subckt moscap_test"):
        cv.areas(netlist)


@pytest.mark.parametrize("corner, mos, cap, temperature", [
    ("typical", "mos_tt", "cap_typ", 27), ("slow_cold", "mos_ss", "cap_bcs", -40), ("fast_hot", "mos_ff", "cap_bcs", 85),
])
def test_a_deck_takes_its_corner_and_the_whole_sweep(tmp_path, corner, mos, cap, temperature):
    netlist = CASES / "schematic.spice"
    cv.prepare(netlist, tmp_path, corner)
    deck = (tmp_path / "run.sp").read_text()
    assert f".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib {mos}\n" in deck
    assert f".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib {cap}\n" in deck
    assert f".include {netlist.resolve()}\n" in deck
    assert f".temp {temperature}\n" in deck
    assert "foreach volts -0.4 -0.3 -0.2 -0.1 0.0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4\n" in deck
    assert deck.count("ac lin 1 1e+07 1e+07\n") == 2
    assert " gnd " not in deck.lower()
    assert (tmp_path / ".spiceinit").read_text() == cv.SPICEINIT.read_text()


def test_a_missing_netlist_is_refused_before_any_deck(tmp_path):
    with pytest.raises(SystemExit, match="absent.spice: no such netlist"):
        cv.prepare(tmp_path / "absent.spice", tmp_path / "typical", "typical")
    assert not (tmp_path / "typical").exists()


def test_tables_take_their_voltages_from_the_sweep():
    results = {"typical": cv.read(GOOD)}
    gate, mim = 1600.0, 4 * 25.8 * 25.8
    assert cv.capacitance_rows(results, gate, mim)[2] == "| typical | 1.560 | 10.759 | 12.201 | 12.634 | 1.506 |"
    assert cv.current_rows(results, gate)[2] == "| typical | 1.624 | 41.44 | 139.3 | 398.5 |"
    assert cv.extreme_rows(results)[2] == "| typical | 2.496 | 0.0 | 20.389 | 1.4 |"

    rows = cv.sweep_rows(results, gate)
    assert len(rows) == 2 + 19
    assert rows[2 + cv.VOLTS.index(0.4)] == "| 0.4 | 17.215 | 10.759 | 2.599 |"

    with pytest.raises(SystemExit, match="0.5 V lies off the sweep"):
        cv.at(cv.Result(results["typical"].points[:9], results["typical"].mim), 0.5)


def test_the_plot_is_well_formed_and_names_its_command():
    result = cv.read(GOOD)
    curves = {corner: [(point.volts, cv.femtofarads_per_um2(point.capacitance, 1600)) for point in result.points]
              for corner in cv.CORNERS}
    levels = {corner: 1.5 for corner in cv.CORNERS}
    command = cv.command(["build/netlist/moscap_test.spice", "--svg", "doc/moscap_cv.svg", "--jobs=2"])
    assert command == "python3 characterise/moscap/cv.py build/netlist/moscap_test.spice -g doc/moscap_cv.svg -j 2"

    text = cv.plot(curves, levels, command)
    assert text.splitlines()[0] == f"<!-- Written by {command} -->"
    root = ElementTree.fromstring(text)
    namespace = "{http://www.w3.org/2000/svg}"
    assert len(root.findall(f"{namespace}polyline")) == 3
    assert len([line for line in root.findall(f"{namespace}line") if line.get("stroke-dasharray")]) == 3 + 3
    labels = [element.text for element in root.findall(f"{namespace}text")]
    assert "V(G) - V(K) (V)" in labels and "capacitance per area (fF/um2)" in labels
    assert "-0.4" in labels and "1.4" in labels and "14" in labels

    with pytest.raises(ValueError, match="may not stand in an XML comment"):
        cv.plot(curves, levels, "python3 characterise/moscap/cv.py --svg plot.svg")


def oxide_capacitance():
    """eps0 x 3.9 / toxo of sg13g2_lv_nmos at mos_tt, in fF/um2."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    parameters = (models / "sg13g2_moslv_parm.lib").read_text()
    thickness = set(re.findall(r"toxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_lv_nmos_toxo'", parameters))
    assert len(thickness) == 1, thickness

    corners = (models / "cornerMOSlv.lib").read_text()
    typical = re.search(r"^\.LIB mos_tt\n(.*?)^\.ENDL mos_tt", corners, re.M | re.S).group(1)
    factor = re.findall(r"\.param sg13g2_lv_nmos_toxo\s*=\s*([0-9.]+)", typical)
    assert len(factor) == 1, factor

    return EPSILON0 * 3.9 / (float(thickness.pop()) * float(factor[0])) * 1e3


@pytest.fixture(scope="module")
def one_finger(tmp_path_factory):
    """The study's deck on one 10 um x 10 um finger and one 10 um x 10 um MIM unit, at typical and 1.2 V."""
    netlist = CASES / "one_finger.spice"
    folder = tmp_path_factory.mktemp("one_finger")
    cv.prepare(netlist, folder, "typical", (1.2,))
    return cv.areas(netlist), cv.run(folder, (1.2,))


def test_gate_capacitance_in_inversion_lies_below_the_oxide_figure(one_finger):
    oxide = oxide_capacitance()
    assert oxide == pytest.approx(15.41, abs=0.01)

    (gate, _), result = one_finger
    simulated = cv.femtofarads_per_um2(result.points[0].capacitance, gate)

    # Poly depletion and the depth of the inversion layer add capacitance in series with the oxide, so the device
    # gives less than the oxide alone
    assert 0.6 * oxide < simulated < 1.0 * oxide, f"{simulated:.2f} fF/um2 against {oxide:.2f} of the oxide"


def test_mim_figure_is_the_model_area_and_perimeter_terms(one_finger):
    (_, mim), result = one_finger

    # cap_cmim at typical: 1.5 fF/um2 over the area and 0.04 fF/um along the perimeter
    hand = (1.5 * 10 * 10 + 0.04 * 2 * (10 + 10)) / 100
    assert hand == pytest.approx(1.516)
    assert cv.femtofarads_per_um2(result.mim, mim) == pytest.approx(hand, rel=0.01)


def test_gate_current_agrees_with_a_sense_source_in_the_gate(one_finger, tmp_path):
    _, result = one_finger

    # The same finger at 1.2 V with a 0 V source in series with its gate, read at the operating point
    deck = f"""* gate current through a sense source
.lib {cv.MODELS}/cornerMOSlv.lib mos_tt
.temp 27
vdrive drive 0 dc 1.2
vsense drive gate dc 0
xfinger 0 gate 0 0 sg13_lv_nmos w=10u l=10u ng=1 m=1
.control
op
echo "sense $&i(vsense)"
.endc
.end
"""
    (tmp_path / "sense.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text(cv.SPICEINIT.read_text())
    output = subprocess.run(["ngspice", "-b", "sense.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert output.returncode == 0, output.stdout + output.stderr
    sensed = [float(line.split()[1]) for line in output.stdout.splitlines() if line.startswith("sense ")]
    assert len(sensed) == 1, output.stdout

    # ngspice gives a source's current from its positive node through the source, so current into the gate is
    # positive in both
    assert sensed[0] > 0
    assert result.points[0].current == pytest.approx(sensed[0], rel=0.01)
