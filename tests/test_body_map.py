from pathlib import Path

import pytest

from obelo.checks import body_map

REPOSITORY = Path(__file__).resolve().parents[1]
MAP = REPOSITORY / "design" / "body_map.txt"
CASES = Path(__file__).parent / "cases" / "body_map"
FBB = CASES / "pump_fbb.spice"
TWIN = CASES / "pump_twin.spice"


def run(capsys, *netlists, table=MAP):
    status = body_map.main(["--map", str(table), *map(str, netlists)])
    return status, capsys.readouterr()


def edited(tmp_path, source, old, new):
    """A copy of a case netlist under its own stem with one piece of text replaced."""
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


def test_both_pumps_match_the_map(capsys):
    status, out = run(capsys, FBB, TWIN)
    assert status == 0
    assert out.out == f"body-map check: 28 switches match {MAP} (16 in pump_fbb, 12 in pump_twin)\n"


def test_net_names_match_in_any_case(tmp_path, capsys):
    path = edited(tmp_path, FBB, "XMN21 U2 D2 V1 VOUT", "XMN21 u2 D2 v1 vout")
    status, _ = run(capsys, path, TWIN)
    assert status == 0


@pytest.mark.parametrize("body", ["V4", "V2"])
def test_a_body_moved_one_net_up_or_down_is_caught_in_either_order(tmp_path, capsys, body):
    fbb = edited(tmp_path, FBB, "XMN21 U2 D2 V1 VOUT", f"XMN21 U2 D2 V1 {body}")
    status, out = run(capsys, fbb, TWIN)
    assert status == 1
    assert f"pump_fbb: XMN21 (line 8) is a stage-2 nmos with its body on {body}, and the map wants VOUT" \
        in out.out.splitlines()

    status_reversed, out_reversed = run(capsys, TWIN, fbb)
    assert status_reversed == 1
    assert sorted(out_reversed.out.splitlines()) == sorted(out.out.splitlines())


@pytest.mark.parametrize("old, new, finding", [
    ("XMN11 U1 D1 VIN", "XMN11 V1 D1 VIN", "XMN11 (line 4) has no stage"),
    ("XMN11 U1 D1 VIN", "XMN11 U1 D1 D2", "XMN11 (line 4) has its drain U1 on stage 1 and its source D2 on stage 2"),
    ("XMN11 U1 D1 VIN V2 sg13_lv_nmos", "XMN11 U1 D1 VIN V2 sg13_hv_nmos", "XMN11 (line 4) is a sg13_hv_nmos"),
], ids=["none", "two", "model"])
def test_a_switch_without_a_stage_or_model_is_caught(tmp_path, capsys, old, new, finding):
    status, out = run(capsys, edited(tmp_path, FBB, old, new))
    assert status == 1
    assert f"pump_fbb: {finding}" in out.out


def test_a_switch_without_a_row_is_caught(tmp_path, capsys):
    status, out = run(capsys, edited(tmp_path, TWIN, "XMN31 U3 D3", "XMN31 U4 D4"))
    assert status == 1
    assert "pump_twin: XMN31 (line 12) is a stage-4 nmos, and the map has no row for it" in out.out


def test_a_row_without_a_switch_is_caught(tmp_path, capsys):
    text = "".join(line for line in FBB.read_text().splitlines(keepends=True) if not line.startswith("XMP4"))
    path = tmp_path / FBB.name
    path.write_text(text)
    status, out = run(capsys, path)
    assert status == 1
    assert out.out.splitlines()[0] == ("pump_fbb: no pmos of stage 4 is in the netlist, and the map has a row "
                                       "for it on line 16")


@pytest.mark.parametrize("netlist, message", [
    (CASES / "none" / "pump_fbb.spice", "no such netlist"),
    (CASES / "garbled" / "pump_fbb.spice", "pump_fbb.spice:3: cannot read parameter"),
    (REPOSITORY / "tests" / "fixtures" / "drains" / "xpair_test.spice", "the map has no rows for xpair_test"),
], ids=["missing", "garbled", "unmapped"])
def test_an_unreadable_or_unmapped_netlist_fails(capsys, netlist, message):
    status, out = run(capsys, netlist)
    assert status == 2
    assert message in out.err


@pytest.mark.parametrize("old, new, message", [
    ("pump_fbb VIN", "pump_stage VIN", "there is no .subckt pump_fbb"),
    ("XMN21 U2 D2 V1 VOUT sg13_lv_nmos w=30u l=0.13u ng=12 m=1", ".include stage2.spice",
     "pump_fbb.spice:8: .include stage2.spice may bring in devices"),
], ids=["subckt", "include"])
def test_a_netlist_the_check_cannot_read_whole_fails(tmp_path, capsys, old, new, message):
    status, out = run(capsys, edited(tmp_path, FBB, old, new))
    assert status == 2
    assert message in out.err


@pytest.mark.parametrize("old, new, message", [
    ("pump_fbb    nmos  2      VOUT", "pump_fbb    nmos  2", "3 columns where the map has 4"),
    ("pump_fbb    nmos  2      VOUT", "pump_fbb    nfet  2      VOUT", "unknown kind nfet"),
], ids=["columns", "kind"])
def test_a_garbled_map_fails(tmp_path, capsys, old, new, message):
    status, out = run(capsys, FBB, table=edited(tmp_path, MAP, old, new))
    assert status == 2
    assert f"body_map.txt:10: {message}" in out.err


def test_a_missing_map_fails(tmp_path, capsys):
    status, out = run(capsys, FBB, table=tmp_path / "body_map.txt")
    assert status == 2
    assert "no such map" in out.err
