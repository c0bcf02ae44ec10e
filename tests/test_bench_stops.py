import re
import subprocess
from pathlib import Path

import pytest

from obelo.measure import read_raw

REPOSITORY = Path(__file__).resolve().parents[1]
PERIOD = 100e-9
# Every vector that the load and start-up decks save, driven by ideal sources in place of the pump
NODES = ("vin", "ck", "ckb", "vout", "vload", "v1", "v2", "v4", "u1", "d1", "u2", "d2", "u3", "d3", "u4", "d4")


def control(bench):
    """The .param, .tran and .control lines of a bench schematic's code block, as xschem netlists them."""
    text = (REPOSITORY / "benches" / f"{bench}.sch").read_text()
    found = re.search(r'\{name=run only_toplevel=false value="(.*?)"\}', text, flags=re.S)
    assert found, f"benches/{bench}.sch has no run block"
    return found.group(1).replace("\\{", "{").replace("\\}", "}")


def run(tmp_path, bench, vout, vload="0"):
    """Run a bench's own run block on ideal sources, VOUT and VLOAD given as ngspice source values, and give the
    time at which the run ended."""
    sources = []
    for node in NODES:
        value = {"vout": vout, "vload": vload}.get(node, "0")
        name = {"vin": "Vin", "ck": "Vck", "ckb": "Vckb"}.get(node, f"V{node}")
        sources.append(f"{name} {node} 0 {value}" if node != "vload" else f"Vload sink 0 {value}")
    sources.append("Vsense sink vload 0")
    sources.append("Rload vload 0 1meg")
    deck = "\n".join([f"{bench} run block on ideal sources", *sources, control(bench), ".end", ""])
    (tmp_path / "deck.cir").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "Error" not in result.stdout + result.stderr
    return float(read_raw(tmp_path / "bench.raw").time[-1])


def step(at, level, before=0.0):
    return f"pwl(0 {before} {at} {before} {at + 1e-9} {level})"


# start-up

def test_startup_stops_ten_cycles_after_vout_reaches_0_8_v(tmp_path):
    assert run(tmp_path, "startup", step(30e-6, 1.0)) == pytest.approx(30e-6 + 10 * PERIOD, abs=2 * PERIOD / 20)


def test_startup_that_never_reaches_0_8_v_runs_all_800_cycles(tmp_path):
    assert run(tmp_path, "startup", step(30e-6, 0.79)) == pytest.approx(800 * PERIOD)


# load

def test_load_stops_151_cycles_after_release(tmp_path):
    end = run(tmp_path, "load", "1.4", step(70e-6, 1.3))
    assert end == pytest.approx(70e-6 + 151 * PERIOD, abs=PERIOD / 10)


def test_load_runs_at_least_500_cycles(tmp_path):
    assert run(tmp_path, "load", "1.4", step(20e-6, 1.3)) == pytest.approx(500 * PERIOD, abs=PERIOD / 10)


def test_load_counts_from_vload_over_half_vout_not_from_0_3_v(tmp_path):
    # VLOAD passes 0.3 V at 60 us and half of VOUT only at 62 us
    vload = "pwl(0 0 60e-6 0 60.001e-6 0.5 62e-6 0.5 62.001e-6 1.3)"
    assert run(tmp_path, "load", "1.4", vload) == pytest.approx(62e-6 + 151 * PERIOD, abs=PERIOD / 10)


def test_load_whose_switch_never_releases_runs_all_2000_cycles(tmp_path):
    assert run(tmp_path, "load", "1.4", "0.2") == pytest.approx(2000 * PERIOD)
