import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from obelo import measure
from obelo.junctions import Junction
from obelo.measure import MeasureError, Waveforms

REPOSITORY = Path(__file__).resolve().parents[1]
PERIOD = 100e-9
EDGE = 0.05
FIGURE = re.compile(r"^(\S+) = (\S+)$", re.MULTILINE)


def raw_bytes(columns, flags="real"):
    """An ngspice binary raw file of the columns, the first of which is the axis."""
    names = list(columns)
    table = np.column_stack([np.asarray(columns[name], dtype=float) for name in names]).astype("<f8")
    kinds = ["time"] + ["current" if "#" in name or name.startswith("i(") else "voltage" for name in names[1:]]
    header = ["Title: bench", "Date:", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    header.append("Binary:")
    return ("\n".join(header) + "\n").encode() + table.tobytes()


def at(cycle, fraction=0.0):
    return (cycle + fraction) * PERIOD


def pump(ck_charges, ckb_charges, end=None):
    """CK, CKB and a current through vpump that carries each charge in a triangle inside its clock's high half."""
    corners = {"ck": [], "ckb": [], "i(vpump)": []}
    width = (0.5 - EDGE) * PERIOD
    for cycle, (high, low) in enumerate(zip(ck_charges, ckb_charges)):
        corners["ck"] += [(at(cycle), 0), (at(cycle, EDGE), 1), (at(cycle, 0.5), 1), (at(cycle, 0.5 + EDGE), 0)]
        corners["ckb"] += [(at(cycle), 1), (at(cycle, EDGE), 0), (at(cycle, 0.5), 0), (at(cycle, 0.5 + EDGE), 1)]
        corners["i(vpump)"] += [(at(cycle, EDGE), 0), (at(cycle, 0.25 + EDGE / 2), 2 * high / width),
                                (at(cycle, 0.5), 0), (at(cycle, 0.5 + EDGE), 0),
                                (at(cycle, 0.75 + EDGE / 2), 2 * low / width), (at(cycle + 1), 0)]

    end = at(len(ck_charges)) if end is None else end
    time = np.unique([t for points in corners.values() for t, _ in points] + [end])
    time = time[time <= end]
    vectors = {name: np.interp(time, [t for t, _ in points], [v for _, v in points])
               for name, points in corners.items()}
    return Waveforms(time, vectors)


def constant(levels):
    """Waveforms that hold each vector at its level over 0 to 1 us."""
    time = np.linspace(0, 1e-6, 11)
    return Waveforms(time, {name: np.full_like(time, level) for name, level in levels.items()})


# Raw files

def test_read_raw_round_trips_and_normalises_names(tmp_path):
    time = np.array([0.0, 1e-9, 2e-9, 4e-9])
    columns = {"time": time, "v(out)": [0.0, 0.5, 1.0, 1.2], "vin#branch": [-1e-3, -2e-3, -3e-3, -4e-3],
               "i(vck)": [1e-6, 0.0, -1e-6, 0.0], "CK": [0.0, 1.2, 1.2, 0.0]}
    path = tmp_path / "bench.raw"
    path.write_bytes(raw_bytes(columns))

    wave = measure.read_raw(path)
    assert sorted(wave.vectors) == ["ck", "i(vck)", "i(vin)", "out"]
    assert np.array_equal(wave.time, time)
    assert np.array_equal(wave["out"], columns["v(out)"])
    assert np.array_equal(wave["OUT"], columns["v(out)"])
    assert np.array_equal(wave["i(vin)"], columns["vin#branch"])
    assert np.array_equal(wave["i(vck)"], columns["i(vck)"])
    assert np.array_equal(wave["ck"], columns["CK"])


def test_ground_reads_as_zero_and_an_unknown_vector_raises():
    wave = constant({"out": 1.0})
    assert not wave["GND"].any()
    assert not wave["0"].any()
    with pytest.raises(MeasureError, match="the waveforms hold no vin"):
        wave["vin"]


def good():
    return {"time": [0.0, 1e-9, 2e-9], "v(out)": [0.0, 0.5, 1.0]}


def broken(name):
    """The bytes of a raw file spoilt in one way, or None for no file."""
    if name == "missing":
        return None
    if name == "no_binary":
        return raw_bytes(good()).replace(b"Binary:\n", b"Values:\n")
    if name == "truncated":
        return raw_bytes(good())[:-8]
    if name == "complex":
        data = raw_bytes(good(), flags="complex")
        return data + data[data.index(b"Binary:\n") + len(b"Binary:\n"):]
    if name == "not_time":
        return raw_bytes({"v(out)": [0.0, 0.5, 1.0], "time": [0.0, 1e-9, 2e-9]})
    if name == "backwards":
        return raw_bytes({"time": [0.0, 2e-9, 1e-9], "v(out)": [0.0, 0.5, 1.0]})
    if name == "one_point":
        return raw_bytes({"time": [0.0], "v(out)": [0.0]})
    raise ValueError(name)


BROKEN = [("missing", "no such waveform file"), ("no_binary", "no Binary: line"),
          ("truncated", "5 values where 2 variables at 3 points need 6"), ("complex", "complex data"),
          ("not_time", "the first must be time"), ("backwards", "runs backwards"), ("one_point", "has 1 points")]


@pytest.mark.parametrize("name, message", BROKEN, ids=[name for name, _ in BROKEN])
def test_a_broken_raw_file_raises(tmp_path, name, message):
    path = tmp_path / "bench.raw"
    data = broken(name)
    if data is not None:
        path.write_bytes(data)
    with pytest.raises(MeasureError, match=re.escape(message)):
        measure.read_raw(path)


@pytest.mark.parametrize("name", [name for name, _ in BROKEN])
def test_main_on_a_broken_raw_file_fails_and_prints_no_figure(tmp_path, capsys, name):
    path = tmp_path / "bench.raw"
    data = broken(name)
    if data is not None:
        path.write_bytes(data)
    status = measure.main(["load", "--raw", str(path)])
    out = capsys.readouterr()
    assert status != 0
    assert not FIGURE.search(out.out)
    assert out.err.startswith("measure: ")


def test_two_points_are_enough(tmp_path):
    path = tmp_path / "bench.raw"
    path.write_bytes(raw_bytes({"time": [0.0, 1e-9], "v(out)": [0.0, 1.0]}))
    assert len(measure.read_raw(path).time) == 2


def test_main_prints_the_phase_figures(tmp_path, capsys):
    wave = pump([3e-12] * 5, [2e-12] * 5)
    path = tmp_path / "bench.raw"
    # The load's sense source carries no charge here
    path.write_bytes(raw_bytes({"time": wave.time, **wave.vectors, "i(vsense)": np.zeros_like(wave.time)}))
    assert measure.main(["phase", "--raw", str(path), "--cycles", "4"]) == 0

    figures = {name: float(value) for name, value in FIGURE.findall(capsys.readouterr().out)}
    assert figures == {"drift_pct": pytest.approx(0.0, abs=1e-9), "mismatch_pct": pytest.approx(40.0),
                       "charge_ck_fc": pytest.approx(3000.0), "charge_ckb_fc": pytest.approx(2000.0)}


# Integral and average

TIME = np.array([0.0, 1.0, 3.0, 4.0])
VALUES = np.array([0.0, 2.0, 2.0, -2.0])


def test_integral_and_average_by_hand():
    # 1 under the ramp to 1, 4 under the flat to 3, and 0 under the fall from 2 to -2
    assert measure.integral(TIME, VALUES, 0.0, 4.0) == pytest.approx(5.0)
    assert measure.average(TIME, VALUES, 0.0, 4.0) == pytest.approx(1.25)


def test_integral_with_ends_between_samples():
    # From 0.5 (value 1) to 3.5 (value 0): 0.75 + 4 + 0.5
    assert measure.integral(TIME, VALUES, 0.5, 3.5) == pytest.approx(5.25)
    assert measure.average(TIME, VALUES, 0.5, 3.5) == pytest.approx(1.75)

    # Both ends inside one segment
    assert measure.integral(TIME, VALUES, 1.5, 2.5) == pytest.approx(2.0)
    assert measure.integral(TIME, VALUES, 3.25, 3.75) == pytest.approx(0.0)


@pytest.mark.parametrize("start, stop", [(-1e-9, 4.0), (0.0, 4.0 + 1e-9), (5.0, 6.0), (2.0, 2.0), (3.0, 1.0)],
                         ids=["before", "after", "outside", "empty", "reversed"])
def test_a_window_outside_the_run_raises(start, stop):
    with pytest.raises(MeasureError, match="lies outside the run"):
        measure.integral(TIME, VALUES, start, stop)
    with pytest.raises(MeasureError, match="lies outside the run"):
        measure.average(TIME, VALUES, start, stop)


# Crossings

def test_first_rise_takes_the_rise_after_a_fall_from_above():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([1.0, 0.0, 0.0, 1.0, 1.0])
    assert list(measure.crossings(time, values, 0.5, rising=False)) == [0.5]
    assert list(measure.crossings(time, values, 0.5, rising=True)) == [2.5]
    assert measure.first_rise(time, values, 0.5) == 2.5


def test_a_waveform_that_never_reaches_the_level_raises():
    with pytest.raises(MeasureError, match="never rises through 0.5"):
        measure.first_rise(np.array([0.0, 1.0, 2.0]), np.array([0.0, 0.3, 0.2]), 0.5)


def test_level_just_above_the_peak_raises_and_just_below_gives_a_time():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 1.0, 0.0])
    with pytest.raises(MeasureError, match="never rises"):
        measure.first_rise(time, values, 1.0 + 1e-9)
    assert measure.first_rise(time, values, 1.0 - 1e-9) == pytest.approx(1.0)


# Last cycles

def test_last_cycles_needs_the_whole_run():
    wave = pump([1.0] * 5, [1.0] * 5)
    start, stop = measure.last_cycles(wave, 5)
    assert start == pytest.approx(0.0, abs=1e-15)
    assert stop == at(5)

    with pytest.raises(MeasureError, match="the run is 5.0 cycles long, shorter than the 6 cycles"):
        measure.last_cycles(wave, 6)


def test_a_run_just_short_of_the_cycles_raises():
    wave = pump([1.0] * 5, [1.0] * 5, end=at(4, 0.99))
    assert measure.last_cycles(wave, 4)[1] == at(4, 0.99)
    with pytest.raises(MeasureError, match="shorter than the 5 cycles"):
        measure.last_cycles(wave, 5)


def test_a_clock_that_rises_once_gives_no_period():
    wave = pump([1.0], [1.0])
    with pytest.raises(MeasureError, match="rises through 0.5 1 times"):
        measure.last_cycles(wave, 1)


# Forward bias

def test_forward_bias_takes_the_larger_junction_in_either_order():
    time = np.array([0.0, 1e-6, 2e-6, 3e-6])
    wave = Waveforms(time, {"a": np.array([0.0, 0.3, 0.0, 0.0]), "b": np.zeros(4),
                            "c": np.array([0.0, 0.0, 0.0, 0.7]), "d": np.array([0.0, 0.0, 0.0, 0.2])})
    smaller = Junction("a", "b", "smaller")
    larger = Junction("c", "d", "larger")
    assert measure.forward_bias(wave, [smaller, larger]) == (pytest.approx(0.5), larger, 3e-6)
    assert measure.forward_bias(wave, [larger, smaller]) == (pytest.approx(0.5), larger, 3e-6)


def test_forward_bias_reads_ground_as_zero():
    wave = constant({"v1": 0.4, "vout": -0.3})
    assert measure.forward_bias(wave, [Junction("V1", "GND", "anode")])[0] == pytest.approx(0.4)
    assert measure.forward_bias(wave, [Junction("0", "VOUT", "cathode")])[0] == pytest.approx(0.3)


def test_forward_bias_of_a_net_without_a_vector_raises():
    with pytest.raises(MeasureError, match="the waveforms hold no U1"):
        measure.forward_bias(constant({"v1": 0.4}), [Junction("V1", "GND", "known"), Junction("U1", "V1", "unknown")])
    with pytest.raises(MeasureError, match="no junctions"):
        measure.forward_bias(constant({"v1": 0.4}), [])


def test_gain_forward_bias_leaves_out_the_first_cycles(tmp_path, capsys, monkeypatch):
    # A held VOUT forward-biases a well at the first step, before the pump has reached the state it is held in
    wave = pump([3e-12] * 5, [2e-12] * 5)
    early = np.where(wave.time < at(1), 0.9, 0.2)
    settled = np.where(wave.time > at(4, 0.5), 0.5, 0.2)
    columns = {"time": wave.time, **wave.vectors, "early": early, "settled": settled,
               "i(vfbb)": np.full_like(wave.time, 2e-6), "i(vtwin)": np.full_like(wave.time, 1e-6)}
    path = tmp_path / "bench.raw"
    path.write_bytes(raw_bytes(columns))
    found = [Junction("early", "0", "first cycle"), Junction("settled", "0", "last cycle")]
    monkeypatch.setattr(measure, "pump_junctions", lambda *netlist_and_map: found)
    assert measure.main(["gain", "--raw", str(path), "--cycles", "2"]) == 0
    out = capsys.readouterr().out
    figures = {name: float(value) for name, value in FIGURE.findall(out)}
    assert figures["forward_v"] == pytest.approx(0.5)
    assert figures["ratio"] == pytest.approx(2.0)
    assert "whole run 0.9000 V" in out


# Start-up

def startup_run(end=3e-6):
    """VOUT rising 0.4 V a microsecond under 20 clock cycles a microsecond, through 0.8 V at 2 us, and two
    junctions, one biased 0.5 V before the crossing and one 0.9 V after it."""
    time = np.linspace(0.0, end, int(round(end / 5e-9)) + 1)
    ck = ((time % 50e-9) < 25e-9).astype(float)
    vout = 0.4 * time / 1e-6
    before = np.where(time < 1.5e-6, 0.5, 0.0)
    after = np.where(time > 2.2e-6, 0.9, 0.0)
    return {"time": time, "ck": ck, "ckb": 1 - ck, "vout": vout, "before": before, "after": after}


def run_startup(tmp_path, capsys, monkeypatch, columns):
    path = tmp_path / "bench.raw"
    path.write_bytes(raw_bytes(columns))
    found = [Junction("before", "0", "during the start-up"), Junction("after", "0", "after the start-up")]
    monkeypatch.setattr(measure, "pump_junctions", lambda *netlist_and_map: found)
    status = measure.main(["startup", "--raw", str(path)])
    out = capsys.readouterr()
    return status, {name: float(value) for name, value in FIGURE.findall(out.out)}, out


def test_startup_forward_bias_ends_where_vout_reaches_its_level(tmp_path, capsys, monkeypatch):
    status, figures, out = run_startup(tmp_path, capsys, monkeypatch, startup_run())
    assert status == 0, out.err
    assert figures == {"forward_v": pytest.approx(0.5), "time_us": pytest.approx(2.0)}
    assert "whole run 0.9000 V" in out.out


def test_a_startup_run_that_stops_before_the_level_fails(tmp_path, capsys, monkeypatch):
    status, figures, out = run_startup(tmp_path, capsys, monkeypatch, startup_run(end=1.995e-6))
    assert (status, figures) == (1, {})
    assert "never rises through 0.8" in out.err


def test_a_startup_run_without_vout_fails(tmp_path, capsys, monkeypatch):
    columns = startup_run()
    del columns["vout"]
    status, figures, out = run_startup(tmp_path, capsys, monkeypatch, columns)
    assert (status, figures) == (1, {})
    assert "vout" in out.err


# Power and efficiency

def test_a_source_that_delivers_power_has_a_negative_current(tmp_path):
    # 1.2 V through 1 kohm into 1 kohm, with vsense between the two resistors
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "deck.cir").write_text("""* supply, series resistor and load
vin in 0 dc 1.2
rseries in mid 1k
vsense mid out 0
rload out 0 1k
.tran 1n 10n
.control
set filetype=binary
run
write bench.raw
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "deck.cir"], capture_output=True, text=True, cwd=tmp_path, timeout=10)
    assert result.returncode == 0, result.stdout + result.stderr

    wave = measure.read_raw(tmp_path / "bench.raw")
    assert wave["i(vin)"] == pytest.approx(-0.6e-3)
    assert measure.power_delivered(wave, "in", "vin", 0, 10e-9) == pytest.approx(0.72e-3)
    assert measure.efficiency_pct(wave, "out", "vsense", [("in", "vin")], 0, 10e-9) == pytest.approx(50.0)


@pytest.mark.parametrize("current", [0.0, 1e-3], ids=["idle", "absorbing"])
def test_efficiency_without_power_from_the_supplies_raises(current):
    wave = constant({"vin": 1.2, "i(vin)": current, "vout": 1.0, "i(vsense)": 1e-3})
    with pytest.raises(MeasureError, match="so no efficiency can be given"):
        measure.efficiency_pct(wave, "vout", "vsense", [("vin", "vin")], 0, 1e-6)


def test_efficiency_with_the_least_power_from_the_supplies():
    wave = constant({"vin": 1.0, "i(vin)": -1e-12, "vout": 1.0, "i(vsense)": 1e-15})
    assert measure.efficiency_pct(wave, "vout", "vsense", [("vin", "vin")], 0, 1e-6) == pytest.approx(0.1)


# Current ratio

def test_current_ratio_is_numerator_over_denominator_in_either_order():
    wave = constant({"i(vfbb)": 3e-6, "i(vtwin)": 2e-6})
    ratio, top, bottom = measure.current_ratio(wave, "vfbb", "vtwin", 0, 1e-6)
    assert (ratio, top, bottom) == (pytest.approx(1.5), pytest.approx(3e-6), pytest.approx(2e-6))
    assert measure.current_ratio(wave, "vtwin", "vfbb", 0, 1e-6)[0] == pytest.approx(2 / 3)


@pytest.mark.parametrize("denominator", [0.0, -1e-6])
def test_current_ratio_without_a_positive_denominator_raises(denominator):
    wave = constant({"i(vfbb)": 3e-6, "i(vtwin)": denominator})
    with pytest.raises(MeasureError, match="so no ratio can be given"):
        measure.current_ratio(wave, "vfbb", "vtwin", 0, 1e-6)


# Phase charges

@pytest.mark.parametrize("first, second", [(3e-12, 2e-12), (2e-12, 3e-12)])
def test_phase_charges_keep_the_clock_order(first, second):
    wave = pump([first] * 4, [second] * 4)
    ck, ckb = measure.phase_charges(wave, "vpump", 0, at(4))
    assert ck == pytest.approx(first)
    assert ckb == pytest.approx(second)


def test_halves_not_wholly_inside_the_window_are_left_out():
    # The CK half of cycle 0 and the CKB half of cycle 3 each straddle an end of the window
    wave = pump([30e-12, 3e-12, 3e-12, 3e-12, 3e-12], [2e-12, 2e-12, 2e-12, 20e-12, 2e-12])
    ck, ckb = measure.phase_charges(wave, "vpump", at(0, 0.25), at(3, 0.75))
    assert ck == pytest.approx(3e-12)
    assert ckb == pytest.approx(2e-12)


def test_a_window_without_a_whole_half_raises():
    wave = pump([3e-12] * 4, [2e-12] * 4)
    with pytest.raises(MeasureError, match="ck has no whole high half"):
        measure.phase_charges(wave, "vpump", at(1, 0.1), at(1, 0.5))


def test_mismatch_is_symmetric_and_over_the_mean():
    assert measure.mismatch_pct(3.0, 2.0) == measure.mismatch_pct(2.0, 3.0) == pytest.approx(100 * 1 / 2.5)
    assert measure.mismatch_pct(2.0, 2.0) == 0


@pytest.mark.parametrize("first, second", [(1.0, -1.0), (-2.0, 1.0), (0.0, 0.0)])
def test_mismatch_without_a_positive_mean_raises(first, second):
    with pytest.raises(MeasureError, match="no positive mean"):
        measure.mismatch_pct(first, second)


def test_mismatch_with_the_least_positive_mean():
    assert measure.mismatch_pct(1e-18, 0.0) == pytest.approx(200.0)


# Drift of the charge per cycle

def drifting(drift, cycles=8):
    """A pump of the phase bench's 8 cycles whose charge per cycle follows a line through 105 fC at cycle 4, the
    middle of the 5 whole cycles in the window of the last 6, and moves by drift percent of it across those 5. Each
    cycle's CK half carries 53.5 of every 105 parts, as in a settled pump with a 3 % mismatch."""
    totals = [105e-15 * (1 + drift / 100 * (cycle - 4) / 5) for cycle in range(cycles)]
    return pump([total * 53.5 / 105 for total in totals], [total * 51.5 / 105 for total in totals])


def run_phase(tmp_path, capsys, wave, cycles=6):
    path = tmp_path / "bench.raw"
    path.write_bytes(raw_bytes({"time": wave.time, **wave.vectors, "i(vsense)": np.zeros_like(wave.time)}))
    status = measure.main(["phase", "--raw", str(path), "--cycles", str(cycles)])
    out = capsys.readouterr()
    return status, {name: float(value) for name, value in FIGURE.findall(out.out)}, out


def test_cycle_charges_run_from_one_ck_rise_to_the_next():
    # The window of the last 6 cycles starts half an edge before the rise of cycle 2, and the rise of cycle 7 ends
    # its whole cycle after the run
    wave = pump([3e-12, 4e-12, 5e-12, 6e-12, 7e-12, 8e-12, 9e-12, 10e-12], [2e-12] * 8)
    charges = measure.cycle_charges(wave, ("vpump",), *measure.last_cycles(wave, 6))
    assert charges == pytest.approx([7e-12, 8e-12, 9e-12, 10e-12, 11e-12])


def test_drift_is_the_fitted_change_across_the_cycles_over_the_mean():
    # A slope of 1 over 3 cycles about a mean of 2, where the first and last differ by 2
    assert measure.drift_pct([1.0, 2.0, 3.0]) == pytest.approx(150.0)
    assert measure.drift_pct([3.0, 2.0, 1.0]) == pytest.approx(-150.0)
    assert measure.drift_pct([2.0, 2.0]) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("charges, message", [([], "holds 0 whole clock cycles"),
                                              ([1e-12], "holds 1 whole clock cycle,"),
                                              ([1e-12, -2e-12], "no drift can be given")],
                         ids=["none", "one", "negative"])
def test_drift_without_two_cycles_or_a_positive_mean_raises(charges, message):
    with pytest.raises(MeasureError, match=message):
        measure.drift_pct(charges)


def drift_rows():
    """The maxima of the rows that hold the phase bench's drift, by row name."""
    with open(REPOSITORY / "signoff" / "pump.toml", "rb") as file:
        rows = tomllib.load(file)["spec"]
    return {row["name"]: row["max"] for row in rows if row["figure"] == "phase.drift_pct"}


def test_the_drift_rows_hold_the_samples_and_the_nominal_pump_to_the_limit():
    assert drift_rows() == {"phase_drift": measure.DRIFT_LIMIT, "phase_drift_nominal": measure.DRIFT_LIMIT}


def test_a_settled_phase_run_prints_its_drift(tmp_path, capsys):
    status, figures, out = run_phase(tmp_path, capsys, drifting(0.0))
    assert status == 0, out.err
    assert figures == {"drift_pct": pytest.approx(0.0, abs=1e-9), "mismatch_pct": pytest.approx(100 * 2 / 52.5),
                       "charge_ck_fc": pytest.approx(53.5), "charge_ckb_fc": pytest.approx(51.5)}
    assert re.search(r"^\* charge per cycle drifts [+-]0\.000 % across the 5 whole cycles", out.out, re.MULTILINE)
    assert "limit" not in out.out


@pytest.mark.parametrize("drift", [0.49, -0.49, 0.51, -0.51],
                         ids=["under-rising", "under-falling", "past-rising", "past-falling"])
def test_a_phase_run_just_under_the_drift_limit_meets_the_rows_and_one_just_past_fails_them(tmp_path, capsys, drift):
    status, figures, out = run_phase(tmp_path, capsys, drifting(drift))
    assert status == 0, out.err
    assert figures["drift_pct"] == pytest.approx(abs(drift), rel=1e-3)
    assert f"drifts {drift:+.3f} %" in out.out

    past = abs(drift) > measure.DRIFT_LIMIT
    assert all((figures["drift_pct"] > limit) == past for limit in drift_rows().values())
    message = f"more than the {measure.DRIFT_LIMIT} % limit, so the run did not start from this pump's settled state"
    assert (message in out.out) == past
    assert ("limit" in out.out) == past


def test_a_phase_window_of_one_whole_cycle_fails(tmp_path, capsys):
    # The last 2 cycles hold one rise-to-rise cycle, as the rise of the last cycle ends it after the run
    status, figures, out = run_phase(tmp_path, capsys, drifting(0.0), cycles=2)
    assert (status, figures) == (1, {})
    assert "the window holds 1 whole clock cycle, too few to judge" in out.err
