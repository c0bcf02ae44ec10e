import subprocess
import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
SCRIPT = REPOSITORY / "characterise" / "floorplan" / "node_capacitance.py"
CASES = Path(__file__).parent / "cases" / "node_capacitance"
SMALL = CASES / "pump_small.spice"


def run(netlist, cell):
    return subprocess.run([sys.executable, str(SCRIPT), str(netlist), "--cell", cell],
                          cwd=REPOSITORY, capture_output=True, text=True)


def table(result):
    """Rows by node as in phase, antiphase, GND, steady, total, load and the largest antiphase coupling."""
    assert result.returncode == 0, result.stderr
    rows = {}
    for line in result.stdout.splitlines()[1:-1]:
        node, *sums, largest, value = line.split()
        rows[node] = ([float(sum_) for sum_ in sums], largest, float(value))
    return rows


def test_couplings_add_over_lines_in_either_order_and_case():
    result = run(SMALL, "pump_small")
    rows = table(result)
    assert list(rows) == ["U1", "D1", "U2", "D2"]

    # U1 has D1 20 + 10, CK 5, CKB 3, GND 8, VIN 4, U2 2 and D2 6 fF
    in_phase, antiphase, ground, steady = 5 + 2, 30 + 3 + 6, 8, 4
    assert rows["U1"] == ([in_phase, antiphase, ground, steady, 58.0, steady + ground + 2 * antiphase], "D1", 30.0)

    # D1 has U1 30, CKB 7, GND 9 and V1 1.5 fF
    assert rows["D1"] == ([7.0, 30.0, 9.0, 1.5, 47.5, 1.5 + 9 + 2 * 30], "U1", 30.0)
    assert rows["U2"] == ([2.0, 12.0, 0.0, 0.0, 14.0, 24.0], "D2", 12.0)
    assert rows["D2"] == ([0.0, 18.0, 0.0, 0.0, 18.0, 36.0], "U2", 12.0)

    assert result.stdout.splitlines()[-1].startswith("Wiring capacitance in fF of cell pump_small in ")


def test_largest_antiphase_coupling_is_the_sum_over_both_orders():
    # U1 to D1 is 12 + 7 fF over two lines, above the single lines of 18 fF to D3 and 16 fF to D2
    rows = table(run(SMALL, "pump_pick"))
    assert list(rows) == ["U1", "D1", "D2", "D3"]
    assert rows["U1"][1:] == ("D1", 19.0)
    assert rows["D1"][1:] == ("U1", 19.0)
    assert rows["D2"][1:] == ("U1", 16.0)
    assert rows["D3"][1:] == ("U1", 18.0)


@pytest.mark.parametrize("netlist, cell, message", [
    (CASES / "absent.spice", "pump_small", "absent.spice: no such netlist"),
    (CASES / "garbled.spice", "pump_small", "garbled.spice:6: cannot read capacitor line"),
    (SMALL, "pump_none", "there is no .subckt pump_none (subcircuits: pump_small, pump_pick, bias_only)"),
    (SMALL, "bias_only", ".subckt bias_only has no pumped node"),
], ids=["missing", "garbled", "unknown", "unpumped"])
def test_a_netlist_that_cannot_be_read_exits_2(netlist, cell, message):
    result = run(netlist, cell)
    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert message in result.stderr
