import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from obelo import measure
from obelo.junctions import Junction, Well, junctions

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "hand"
KIT_INIT = REPOSITORY / "characterise" / ".spiceinit"


def simulate(folder, deck, init=None):
    """Run a hand deck in folder and return the path of the bench.raw that it writes."""
    shutil.copy(CASES / deck, folder)
    shutil.copy(CASES / "stage.inc", folder)
    if init is None:
        (folder / ".spiceinit").write_text("set num_threads=1\n")
    else:
        shutil.copy(init, folder / ".spiceinit")

    # Let a missing ngspice raise, so that the test fails rather than drops out
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    raw = folder / "bench.raw"
    assert raw.exists(), result.stdout + result.stderr
    return raw


def figures(capsys, *argv):
    assert measure.main(list(argv)) == 0, capsys.readouterr().err
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        if not line.startswith("*"):
            name, _, value = line.partition(" = ")
            printed[name] = float(value)
    return printed


@pytest.fixture
def deck_junction(monkeypatch):
    """Stand a junction of the deck's own nodes in for the pump netlist, whose nodes a hand deck lacks."""
    def use(anode, cathode):
        found = [Junction(anode, cathode, f"{anode} over {cathode}")]
        monkeypatch.setattr(measure, "pump_junctions", lambda *netlist_and_map: found)
    return use


def test_each_half_phase_carries_its_capacitor_times_the_swing(tmp_path, capsys):
    raw = simulate(tmp_path, "phase.cir")
    printed = figures(capsys, "phase", "--raw", str(raw), "--cycles", "20")

    # 4 pF and 2 pF, each pumped from 0.4 + 0.4 V into 0.6 V
    ck, ckb = 4e-12 * 0.2 * 1e15, 2e-12 * 0.2 * 1e15
    assert list(printed) == ["drift_pct", "mismatch_pct", "charge_ck_fc", "charge_ckb_fc"]
    assert printed["charge_ck_fc"] == pytest.approx(ck, rel=1e-3)

    # Each whole cycle carries both halves, 1,200 fC, so the settled stage does not drift.
    assert printed["drift_pct"] < 0.05
    assert printed["charge_ckb_fc"] == pytest.approx(ckb, rel=1e-3)
    assert printed["mismatch_pct"] == pytest.approx(100 * (ck - ckb) / ((ck + ckb) / 2), rel=1e-3)


def test_gain_ratio_is_the_fbb_current_over_the_twin(tmp_path, capsys, deck_junction):
    raw = simulate(tmp_path, "gain.cir")
    deck_junction("vout", "0")
    printed = figures(capsys, "gain", "--raw", str(raw), "--cycles", "20")

    # Two capacitors a side, each moving C * 0.2 V every 100 ns
    fbb, twin = 2 * 3e-12 * 0.2 / 100e-9, 2 * 2e-12 * 0.2 / 100e-9
    assert printed["fbb_ua"] == pytest.approx(fbb * 1e6, rel=1e-3)
    assert printed["twin_ua"] == pytest.approx(twin * 1e6, rel=1e-3)
    assert printed["ratio"] == pytest.approx(fbb / twin, rel=1e-3)


@pytest.mark.parametrize("kind, source, body, bias", [
    ("pmos", "p_forward", "p_forward_body", 0.6),
    ("pmos", "p_reverse", "p_reverse_body", -0.6),
    ("nmos", "n_forward", "n_forward_body", 0.6),
    ("nmos", "n_reverse", "n_reverse_body", -0.6),
], ids=["pmos_forward", "pmos_reverse", "nmos_forward", "nmos_reverse"])
def test_forward_bias_is_positive_only_where_the_junction_conducts(tmp_path, kind, source, body, bias):
    raw = simulate(tmp_path, "junction.cir", init=KIT_INIT)
    wave = measure.read_raw(raw)

    # The source and drain of each device share one net, 2 x 10 um x 0.34 um a finger
    well = Well(kind, body, (1,), {source: 400 * 2 * 10 * 0.34})
    diffusion = [junction for junction in junctions([well]) if source in (junction.anode, junction.cathode)]
    assert len(diffusion) == 1
    figure, junction, _ = measure.forward_bias(wave, diffusion)
    assert figure == pytest.approx(bias, abs=1e-6)

    current = abs(measure.average(wave.time, wave[f"i(v{body})"], wave.time[0], wave.time[-1]))
    if figure > 0:
        assert current > 1e-6, f"{junction.name} at {figure:+.2f} V carries only {current:.3g} A"
    else:
        assert current < 1e-9, f"{junction.name} at {figure:+.2f} V carries {current:.3g} A"


def test_startup_time_is_the_rising_crossing(tmp_path, capsys, deck_junction):
    raw = simulate(tmp_path, "startup.cir")
    deck_junction("vout", "0")
    printed = figures(capsys, "startup", "--raw", str(raw))

    # 0.5 V at 3 us, rising at 0.25 V/us
    assert printed["time_us"] == pytest.approx(3 + (0.8 - 0.5) / 0.25, abs=1e-3)

    wave = measure.read_raw(raw)
    falls = measure.crossings(wave.time, wave["vout"], 0.8, rising=False)
    assert falls * 1e6 == pytest.approx([1 + 0.2 / 0.5], abs=1e-3)


def test_startup_time_never_takes_a_falling_crossing(tmp_path, capsys, deck_junction):
    raw = simulate(tmp_path, "startup_fall.cir")
    deck_junction("vout", "0")
    assert measure.main(["startup", "--raw", str(raw)]) == 1
    output = capsys.readouterr()
    assert "time_us" not in output.out
    assert "never rises through 0.8, and ends at 0.5" in output.err


def test_efficiency_counts_the_power_that_each_clock_delivers(tmp_path, capsys, deck_junction):
    raw = simulate(tmp_path, "efficiency.cir")
    deck_junction("vout", "0")
    printed = figures(capsys, "load", "--raw", str(raw), "--cycles", "20")

    # C * V^2 * f for each clock
    load = 0.4 * 1e-6
    clock = 4e-12 * 0.4 ** 2 / 100e-9
    assert printed["vout"] == pytest.approx(0.4, rel=1e-6)
    assert printed["iload_ua"] == pytest.approx(1.0, rel=1e-6)
    assert printed["efficiency_pct"] == pytest.approx(100 * load / (load + 2 * clock), rel=5e-3)


def netlist_cell(folder, name):
    """Netlist design/NAME.sch in folder with the project's make rule, and return the netlist."""
    design = folder / "design"
    design.mkdir(parents=True)
    for suffix in (".sch", ".sym"):
        shutil.copy(REPOSITORY / "design" / f"{name}{suffix}", design)
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)

    command = ["make", "-f", str(REPOSITORY / "design" / "netlist.mk"), "-C", str(folder),
               f"build/netlist/{name}.spice"]
    result = subprocess.run(command, env=os.environ | {"HOME": str(home)}, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "build" / "netlist" / f"{name}.spice"


def sweep_level(path):
    """Whether a DC sweep written by wrdata starts released, and the VOUT at which it first changes state."""
    vout, vload = np.loadtxt(path, unpack=True)
    excess = vload - vout / 2
    state = (excess > 0) & (vout > measure.RELEASE_FLOOR)
    index = int(np.nonzero(state != state[0])[0][0])
    pair = [index - 1, index]
    order = np.argsort(excess[pair])
    return bool(state[0]), float(np.interp(0.0, excess[pair][order], vout[pair][order]))


def test_switch_levels_of_a_slow_ramp_are_the_dc_levels(tmp_path, capsys):
    netlist = netlist_cell(tmp_path / "cell", "load_switch")
    run = tmp_path / "run"
    run.mkdir()
    shutil.copy(netlist, run)
    raw = simulate(run, "switch_levels.cir", init=KIT_INIT)
    printed = figures(capsys, "switch_ramp", "--raw", str(raw))

    up_released, release = sweep_level(run / "up.txt")
    down_released, drop_out = sweep_level(run / "down.txt")
    assert not up_released and down_released
    assert printed["v_on"] == pytest.approx(release, abs=0.02)
    assert printed["v_off"] == pytest.approx(drop_out, abs=0.02)
    assert printed["v_on"] - printed["v_off"] > 0.05
