import importlib.util
from pathlib import Path

import pytest

PATH = Path(__file__).resolve().parents[1] / "characterise" / "switch_restart" / "probe.py"
SPEC = importlib.util.spec_from_file_location("switch_restart_probe", PATH)
probe = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(probe)


def test_clock_coupling_to_the_switch_moves_to_ground_in_either_order():
    cells = "\n".join([".subckt pump_fbb CK CKB VOUT GND", "Cw1 CK xsw_nm 1.2e-14", "Cw2 xsw_gate CKB 1e-15",
                       "Cw3 CK U1 2e-14", "Cw4 xsw_x xsw_gate 3e-16", ".ends pump_fbb"])
    lines = probe.ground_clock_coupling(cells).splitlines()
    assert lines[1:5] == ["Cw1 GND xsw_nm 1.2e-14", "Cw2 GND xsw_gate 1e-15", "Cw3 CK U1 2e-14",
                          "Cw4 xsw_x xsw_gate 3e-16"]


def test_a_netlist_without_clock_coupling_to_the_switch_is_refused():
    with pytest.raises(SystemExit, match="nothing to move"):
        probe.ground_clock_coupling("Cw3 CK U1 2e-14\n")
