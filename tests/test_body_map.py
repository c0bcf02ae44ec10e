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
    assert out.out == f"body-map check: 57 devices match {MAP} (45 in pump_fbb, 12 in pump_twin)\n"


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
                                       "for it on line 19")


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
    assert f"body_map.txt:13: {message}" in out.err


def test_a_missing_map_fails(tmp_path, capsys):
    status, out = run(capsys, FBB, table=tmp_path / "body_map.txt")
    assert status == 2
    assert "no such map" in out.err


# Blocks

MINI = CASES / "pump_mini" / "pump_mini.spice"
MINI_MAP = CASES / "pump_mini" / "body_map.txt"


def test_a_pump_holding_a_block_matches_its_map(capsys):
    status, out = run(capsys, MINI, table=MINI_MAP)
    assert status == 0
    assert out.out == f"body-map check: 10 devices match {MINI_MAP} (10 in pump_mini)\n"


def test_the_load_switch_devices_are_held_to_the_rows_under_its_own_name(capsys):
    status, out = run(capsys, CASES / "load_switch.spice")
    assert status == 0
    assert out.out == f"body-map check: 29 devices match {MAP} (29 in load_switch)\n"


def test_a_block_device_with_its_body_on_the_wrong_net_is_named(tmp_path, capsys):
    path = edited(tmp_path, MINI, "XMP2 VLOAD G VOUT VOUT", "XMP2 VLOAD G VOUT VLOAD")
    status, out = run(capsys, path, table=MINI_MAP)
    assert status == 1
    assert out.out.splitlines()[0] == ("pump_mini: XSW.XMP2 (line 13) is a load_switch pmos with its body on VLOAD, "
                                       "and the map wants VOUT")


def test_a_block_row_without_a_device_is_caught(tmp_path, capsys):
    path = edited(tmp_path, MINI, "XSW VOUT VLOAD GND load_switch\n", "")
    status, out = run(capsys, path, table=MINI_MAP)
    assert status == 1
    assert out.out.splitlines()[:2] == [
        "pump_mini: no nmos of load_switch is in the netlist, and the map has a row for it on line 6",
        "pump_mini: no pmos of load_switch is in the netlist, and the map has a row for it on line 7",
    ]


def test_a_block_device_without_a_row_is_caught(tmp_path, capsys):
    table = edited(tmp_path, MINI_MAP, "pump_mini  pmos  load_switch  VOUT\n", "")
    status, out = run(capsys, MINI, table=table)
    assert status == 1
    assert out.out.splitlines()[:2] == [
        "pump_mini: XSW.XMP1 (line 12) is a load_switch pmos, and the map has no row for it",
        "pump_mini: XSW.XMP2 (line 13) is a load_switch pmos, and the map has no row for it",
    ]


@pytest.mark.parametrize("stage", ["1st", "load-switch", "0x2"])
def test_a_stage_that_is_neither_a_number_nor_a_name_is_refused(tmp_path, stage):
    table = edited(tmp_path, MINI_MAP, "pump_mini  nmos  1  ", f"pump_mini  nmos  {stage}  ")
    with pytest.raises(body_map.MapError, match=f"body_map.txt:4: stage {stage} is neither a whole number from 1 "
                                                "up nor the name of a block"):
        body_map.read_map(table)
