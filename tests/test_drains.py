from pathlib import Path

import pytest

from obelo.checks import drains

FIXTURES = Path(__file__).parent / "fixtures" / "drains"
CASES = Path(__file__).parent / "cases" / "drains"
SCHEMATIC = FIXTURES / "xpair_test.spice"
EXTRACTED = FIXTURES / "xpair_test.extracted.spice"


def run(capsys, schematic=SCHEMATIC, extracted=EXTRACTED):
    status = drains.main([str(schematic), str(extracted), "--cell", "xpair_test"])
    return status, capsys.readouterr()


def scaled(tmp_path, net, factor):
    """The fixture with the drain area of one finger on net scaled by factor."""
    lines = EXTRACTED.read_text().splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if line.startswith("X") and fields[1] == net:
            area = float(fields[6].split("=")[1].rstrip("p"))
            fields[6] = f"ad={area * factor:.6g}p"
            lines[index] = " ".join(fields)
            break
    path = tmp_path / "extracted.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_extracted_pairs_match_the_hand_calculation(capsys):
    status, out = run(capsys)
    assert status == 0
    # NMOS: six inner strips of 0.38 um by 2.5 um; PMOS: six of 0.38 um by 5 um
    assert "UN drain 5.7 um2 34.56 um, hand 5.7 um2 34.56 um" in out.out
    assert "DP drain 11.4 um2 64.56 um, hand 11.4 um2 64.56 um" in out.out


def test_one_finger_ten_percent_larger_is_just_inside(tmp_path, capsys):
    # one of twelve fingers at 1.1 is 0.83 % over the total
    status, _ = run(capsys, extracted=scaled(tmp_path, "UN", 1.1))
    assert status == 0


def test_one_finger_thirteen_percent_larger_is_just_outside(tmp_path, capsys):
    # one of twelve fingers at 1.13 is 1.08 % over the total
    status, out = run(capsys, extracted=scaled(tmp_path, "UN", 1.13))
    assert status == 1
    assert "UN: drain" in out.out and "MN1/MN2: drain UN" in out.out


@pytest.mark.parametrize("net", ["UN", "DN"])
def test_either_drain_larger_is_caught(tmp_path, capsys, net):
    status, out = run(capsys, extracted=scaled(tmp_path, net, 2.0))
    assert status == 1
    assert f"{net}: drain" in out.out


def test_a_drain_net_missing_from_the_extraction_is_caught(tmp_path, capsys):
    text = EXTRACTED.read_text().replace(" DP ", " DQ ")
    path = tmp_path / "extracted.spice"
    path.write_text(text)
    status, out = run(capsys, extracted=path)
    assert status == 1
    assert "DP: drain 0 um2" in out.out


def test_missing_netlist_fails(tmp_path, capsys):
    status, out = run(capsys, extracted=tmp_path / "none.spice")
    assert status == 2
    assert "no such netlist" in out.err


def test_garbled_netlist_fails(capsys):
    status, out = run(capsys, extracted=CASES / "garbled.spice")
    assert status == 2
    assert "garbled.spice:3" in out.err


def test_device_without_diffusion_figures_fails(tmp_path, capsys):
    text = EXTRACTED.read_text().replace("ad=0.475p ", "", 1)
    path = tmp_path / "extracted.spice"
    path.write_text(text)
    status, out = run(capsys, extracted=path)
    assert status == 2
    assert "has no ad or pd" in out.err


def test_schematic_without_pairs_fails(capsys):
    status, out = run(capsys, schematic=CASES / "no_pairs.spice")
    assert status == 2
    assert "no cross-coupled pair" in out.err


def test_net_names_match_in_any_case(tmp_path, capsys):
    text = EXTRACTED.read_text()
    for net in ("UN", "DN", "UP", "DP"):
        text = text.replace(f" {net} ", f" {net.lower()} ")
    path = tmp_path / "extracted.spice"
    path.write_text(text)
    status, out = run(capsys, extracted=path)
    assert status == 0
    assert "UN drain 5.7 um2" in out.out
