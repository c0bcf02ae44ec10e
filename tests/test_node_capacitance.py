import subprocess
import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
SCRIPT = REPOSITORY / "characterise" / "floorplan" / "node_capacitance.py"
CASES = Path(__file__).parent / "cases" / "node_capacitance"
SMALL = CASES / "pump_small.spice"
CLOCKS = CASES / "clocks.spice"
LARGEST = CASES / "largest.spice"
LIMITS = CASES / "limits.spice"

COLUMNS = ("own clock", "same phase", "GND", "steady", "other clock", "antiphase", "total", "load")
SUMMARY = "Wiring capacitance in fF of cell "
BOTH_LIMITS = "load at most 20 fF and U to D difference at most 2 fF."


def run(netlist, cell, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(netlist), "--cell", cell, *options],
                          cwd=REPOSITORY, capture_output=True, text=True)


def table(result):
    """Rows by node as a dictionary of the columns and the largest antiphase coupling as (node, fF)."""
    lines = result.stdout.splitlines()
    assert lines[0].split() == ["node", "own", "clock", "same", "phase", "GND", "steady", "other",
                                "clock", "antiphase", "total", "load", "largest", "antiphase"]
    rows = {}
    for line in lines[1:]:
        if line.startswith(SUMMARY):
            break
        node, *sums = line.split()[:len(COLUMNS) + 1]
        largest = line.split()[len(COLUMNS) + 1:]
        coupling = None if largest == ["none"] else (largest[0], float(largest[1]))
        rows[node] = (dict(zip(COLUMNS, map(float, sums))), coupling)
    return rows


def limit_lines(result):
    """The lines after the summary line."""
    lines = result.stdout.splitlines()
    summary = next(index for index, line in enumerate(lines) if line.startswith(SUMMARY))
    return lines[summary + 1:]


def columns(*values):
    """The eight columns in the table's order. Every hand value has one decimal, so the table prints it exactly."""
    return {column: pytest.approx(value) for column, value in zip(COLUMNS, values, strict=True)}


def test_every_column_is_the_hand_sum_of_the_capacitor_lines():
    result = run(SMALL, "pump_small")
    assert result.returncode == 0, result.stderr
    rows = table(result)
    assert list(rows) == ["U1", "D1", "U2", "D2"]

    # U1 has CK 5, U2 2, GND 8, VIN 4, CKB 3, D1 20 + 10 and D2 6 fF
    assert rows["U1"] == (columns(5, 2, 8, 4, 3, 20 + 10 + 6, 5 + 2 + 8 + 4 + 3 + 36, 8 + 4 + 3 + 36),
                          ("D1", 30.0))

    # D1 has CKB 7, D2 4, GND 9, v1 1.5, CK 2.5 and U1 20 + 10 fF
    assert rows["D1"] == (columns(7, 4, 9, 1.5, 2.5, 20 + 10, 7 + 4 + 9 + 1.5 + 2.5 + 30, 9 + 1.5 + 2.5 + 30),
                          ("U1", 30.0))

    # U2 has CK 20, U1 2, GND 11, v1 2.2, CKB 1.3 and D2 12 fF
    assert rows["U2"] == (columns(20, 2, 11, 2.2, 1.3, 12, 20 + 2 + 11 + 2.2 + 1.3 + 12, 11 + 2.2 + 1.3 + 12),
                          ("D2", 12.0))

    # D2 has CKB 18, D1 4, GND 7.7, VOUT 3.5, CK 0.6, U1 6 and U2 12 fF
    assert rows["D2"] == (columns(18, 4, 7.7, 3.5, 0.6, 6 + 12, 18 + 4 + 7.7 + 3.5 + 0.6 + 18, 7.7 + 3.5 + 0.6 + 18),
                          ("U2", 12.0))

    assert result.stdout.splitlines()[-1] == (
        f"{SUMMARY}pump_small in {SMALL}, load = GND + steady + other clock + antiphase.")


@pytest.mark.parametrize("cell", ["clocks_ck_first_node_first", "clocks_ckb_first_node_first",
                                  "clocks_ck_first_clock_first", "clocks_ckb_first_clock_first"])
def test_each_node_takes_its_own_clock_and_the_other_clock_apart_in_any_line_order(cell):
    rows = table(run(CLOCKS, cell))
    assert list(rows) == ["U1", "D1"]

    # U1 has CK 5, CKB 3 and D1 2 fF, D1 has CKB 7, CK 4 and U1 2 fF
    assert rows["U1"] == (columns(5, 0, 0, 0, 3, 2, 5 + 3 + 2, 3 + 2), ("D1", 2.0))
    assert rows["D1"] == (columns(7, 0, 0, 0, 4, 2, 7 + 4 + 2, 4 + 2), ("U1", 2.0))


@pytest.mark.parametrize("cell", ["largest_forward", "largest_reversed"])
def test_largest_antiphase_coupling_is_a_pumped_node_summed_over_both_orders(cell):
    rows = table(run(LARGEST, cell))
    assert list(rows) == ["U1", "D1", "U2", "D2", "U3", "D3"]

    # U1 to D1 is 12 + 7 fF over two lines, above the single lines to D3 18 fF and D2 16 fF, and
    # the 40 fF to CKB is the other clock
    assert rows["U1"][1] == ("D1", 19.0)
    assert rows["U1"][0]["other clock"] == pytest.approx(40)
    assert rows["D1"][1] == ("U2", 21.0)
    assert rows["U2"][1] == ("D1", 21.0)
    assert rows["D2"][1] == ("U1", 16.0)
    assert rows["D3"][1] == ("U1", 18.0)

    # U3 couples only to CKB and to U2, neither of them an antiphase pumped node
    assert rows["U3"][1] is None
    assert rows["U3"][0]["antiphase"] == 0


def test_without_limits_a_large_load_is_only_reported():
    result = run(LIMITS, "limits_over")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1].startswith(SUMMARY)
    assert table(result)["D2"][0]["load"] == pytest.approx(20.0)


def test_loads_at_and_just_under_the_limit_pass_and_the_bias_stage_is_not_judged():
    result = run(LIMITS, "limits_under", "--max-load", "20", "--max-difference", "2")
    assert result.returncode == 0, result.stdout + result.stderr

    # U4 carries 40 fF and D4 30 fF
    assert table(result)["U4"][0]["load"] == pytest.approx(40)
    assert limit_lines(result) == [f"Limits hold on stages 1 to 3 for {BOTH_LIMITS}"]


def test_a_load_just_past_the_limit_fails():
    result = run(LIMITS, "limits_over", "--max-load", "20")
    assert result.returncode == 1, result.stdout + result.stderr
    assert limit_lines(result) == ["D2 load 20.001 fF is above the limit of 20 fF.",
                                   "Limits do not hold on stages 1 to 3 for load at most 20 fF."]


@pytest.mark.parametrize("cell, returncode, lines", [
    ("difference_u_over", 1, ["Stage 1 loads of 18.001 fF on U1 and 16.000 fF on D1 differ by 2.001 fF, "
                              "above the limit of 2 fF."]),
    ("difference_d_over", 1, ["Stage 1 loads of 16.000 fF on U1 and 18.001 fF on D1 differ by 2.001 fF, "
                              "above the limit of 2 fF."]),
    ("difference_u_under", 0, []),
    ("difference_d_under", 0, []),
], ids=["U-over", "D-over", "U-under", "D-under"])
def test_a_difference_just_past_the_limit_fails_and_one_at_or_under_passes(cell, returncode, lines):
    # stage 2 differs by 2 fF exactly in every case
    result = run(LIMITS, cell, "--max-difference", "2")
    assert result.returncode == returncode, result.stdout + result.stderr
    verdict = "do not hold" if lines else "hold"
    assert limit_lines(result) == lines + [f"Limits {verdict} on stages 1 to 3 for U to D difference at most 2 fF."]


def test_a_stage_without_its_partner_fails_the_difference():
    result = run(LIMITS, "stage_unpaired", "--max-load", "20", "--max-difference", "2")
    assert result.returncode == 1, result.stdout + result.stderr
    assert limit_lines(result) == [
        "Stage 2 has U2 but no D2, so its U and D loads cannot be compared.",
        "Stage 3 has D3 but no U3, so its U and D loads cannot be compared.",
        f"Limits do not hold on stages 1 to 3 for {BOTH_LIMITS}"]

    # the load alone can still be judged
    assert run(LIMITS, "stage_unpaired", "--max-load", "20").returncode == 0


def test_a_cell_with_only_the_bias_stage_has_nothing_to_judge():
    result = run(LIMITS, "bias_stage_only", "--max-load", "20")
    assert result.returncode == 1, result.stdout + result.stderr
    assert limit_lines(result) == ["No pumped node of stages 1 to 3 to judge.",
                                   "Limits do not hold on stages 1 to 3 for load at most 20 fF."]


@pytest.mark.parametrize("netlist, cell, options, message", [
    (CASES / "absent.spice", "pump_small", [], "absent.spice: no such netlist"),
    (CASES / "absent.spice", "pump_small", ["--max-load", "20"], "absent.spice: no such netlist"),
    (CASES / "garbled.spice", "pump_small", [], "garbled.spice:6: cannot read capacitor line"),
    (CASES / "garbled.spice", "pump_small", ["--max-difference", "2"], "garbled.spice:6: cannot read capacitor line"),
    (SMALL, "pump_none", [], "there is no .subckt pump_none (subcircuits: pump_small, bias_only)"),
    (SMALL, "bias_only", [], ".subckt bias_only has no pumped node"),
    (SMALL, "pump_small", ["--max-load", "0"], "--max-load takes a positive number of fF, not '0'"),
    (SMALL, "pump_small", ["--max-load=-20"], "--max-load takes a positive number of fF, not '-20'"),
    (SMALL, "pump_small", ["--max-load", "20fF"], "--max-load takes a positive number of fF, not '20fF'"),
    (SMALL, "pump_small", ["--max-difference", "nan"], "--max-difference takes a positive number of fF, not 'nan'"),
    (SMALL, "pump_small", ["--max-difference", "inf"], "--max-difference takes a positive number of fF, not 'inf'"),
    (SMALL, "pump_small", ["--max-difference", ""], "--max-difference takes a positive number of fF, not ''"),
], ids=["missing", "missing-limited", "garbled", "garbled-limited", "unknown", "unpumped",
        "zero", "negative", "unit", "nan", "infinite", "empty"])
def test_a_netlist_or_limit_that_cannot_be_read_exits_2(netlist, cell, options, message):
    result = run(netlist, cell, *options)
    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert message in result.stderr
