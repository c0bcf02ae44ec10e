import re

import numpy as np
import pytest

from obelo import measure
from obelo.junctions import Junction
from obelo.measure import LOW, RELEASE_FLOOR, SETTLE, MeasureError, Waveforms
from test_measure import FIGURE, pump, raw_bytes

ON, OFF = 1.03, 0.67
DROP = 0.02
LOAD = 1e-6
DETECTOR = 5e-9
SPIKE = 40e-9
EPSILON = 1e-6
GRID = [round(0.1 * step, 3) for step in range(17)]
# main prints six significant digits
PRINTED = 1e-5


def row(vout, closed, extra=0.0, load=LOAD, drop=DROP, vload=None):
    """VOUT, VLOAD, the current drawn from Vout and the load current of one sample."""
    if not closed:
        return vout, 0.0 if vload is None else vload, DETECTOR + extra, 0.0
    return vout, vout - drop if vload is None else vload, load + DETECTOR + extra, load


def crossing(level, rising):
    """Two samples 10 mV either side of level, with VLOAD - VOUT/2 at -10 mV below and +10 mV above, so that the
    change of state lies halfway between them at level."""
    below = (level - 0.01, (level - 0.01) / 2 - 0.01, DETECTOR, 0.0)
    above = (level + 0.01, (level + 0.01) / 2 + 0.01, LOAD + DETECTOR, LOAD)
    return [below, above] if rising else [above, below]


def ramp(up=GRID, down=None, on=ON, off=OFF, rise=None, fall=None, **common):
    """Samples of VOUT through the levels up, two more at the last, and then down through the levels down. The switch
    releases at on and drops out at off. rise and fall map a level to the arguments of its row, and add the level
    where it is not one of the samples already."""
    down = up[-2::-1] if down is None else down
    rising = {level: {} for level in up} | (rise or {})
    falling = {level: {} for level in down} | (fall or {})

    rows = sorted([row(level, level > on, **(common | extra)) for level, extra in rising.items()] + crossing(on, True))
    rows += [rows[-1]] * 2
    rows += sorted([row(level, level > off, **(common | extra)) for level, extra in falling.items()]
                   + crossing(off, False), reverse=True)
    return rows


def wave_of(rows):
    vout, vload, drawn, load = (np.array(column, dtype=float) for column in zip(*rows))
    time = np.arange(len(vout)) * 1e-6
    return Waveforms(time, {"vout": vout, "vload": vload, "i(vout)": -drawn, "i(vsense)": load})


def switch(rows):
    return dict(measure.switch_figures(wave_of(rows)))


def raw_of(wave, leave_out=()):
    """A raw file of the waveforms under ngspice's own names, without the vectors in leave_out."""
    columns = {"time": wave.time}
    for name, values in wave.vectors.items():
        if name not in leave_out:
            columns[f"{name[2:-1]}#branch" if name.startswith("i(") else f"v({name})"] = values
    return raw_bytes(columns)


def run_main(tmp_path, capsys, bench, data, *options):
    path = tmp_path / "bench.raw"
    path.write_bytes(data)
    status = measure.main([bench, "--raw", str(path), *options])
    out = capsys.readouterr()
    return status, {name: float(value) for name, value in FIGURE.findall(out.out)}, out


# Release state

def test_released_needs_vload_above_half_of_vout_and_vout_above_the_floor():
    vout = np.array([RELEASE_FLOOR - EPSILON, RELEASE_FLOOR, RELEASE_FLOOR + EPSILON, 1.0, 1.0])
    vload = np.array([vout[0], vout[1], vout[2], 0.5, 0.5 + EPSILON])
    wave = Waveforms(np.arange(5.0), {"vout": vout, "vload": vload})
    assert list(measure.released(wave)) == [False, False, True, False, True]


@pytest.mark.parametrize("level, v_on", [(RELEASE_FLOOR - EPSILON, ON), (RELEASE_FLOOR + EPSILON, RELEASE_FLOOR)],
                         ids=["under", "over"])
def test_vload_following_vout_counts_only_above_the_floor(level, v_on):
    figures = switch(ramp(rise={level: {"vload": level}}))
    assert figures["v_on"] == pytest.approx(v_on, abs=1e-6)


def test_a_release_at_the_floor_lies_between_its_two_samples():
    levels = np.array([0.0, 0.05, 0.15, 0.3])
    wave = Waveforms(np.arange(4) * 1e-6, {"vout": levels, "vload": levels})
    index, level = measure.first_release(wave)
    assert index == 2
    assert 0.05 <= level <= 0.15


# Levels

def test_figures_of_a_plain_ramp():
    figures = switch(ramp())
    assert list(figures) == ["v_on", "v_off", "hysteresis_v", "i_low_na", "i_after_na", "i_rise_na", "i_on_na",
                             "drop_mv"]
    assert figures == {"v_on": pytest.approx(ON, abs=1e-9), "v_off": pytest.approx(OFF, abs=1e-9),
                       "hysteresis_v": pytest.approx(ON - OFF, abs=1e-9), "i_low_na": pytest.approx(5.0),
                       "i_after_na": pytest.approx(5.0), "i_rise_na": pytest.approx(5.0),
                       "i_on_na": pytest.approx(5.0), "drop_mv": pytest.approx(20.0)}


def test_levels_by_hand_on_uneven_crossings():
    # VLOAD - VOUT/2 from -30 mV at 0.9 V to +60 mV at 1.0 V, and from +10 mV at 0.7 V to -30 mV at 0.6 V
    rows = [row(0.0, False), row(0.4, False), row(0.8, False), row(0.9, False, vload=0.42),
            row(1.0, True, vload=0.56), row(1.2, True), row(1.4, True), row(1.6, True), row(1.6, True),
            row(1.4, True), row(1.2, True), row(1.0, True), row(0.8, True), row(0.7, True, vload=0.36),
            row(0.6, False, vload=0.27), row(0.4, False), row(0.0, False)]
    wave = wave_of(rows)
    on_index = measure.first_release(wave)[0]
    assert wave["vout"][on_index - 1:on_index + 1] == pytest.approx([0.9, 1.0])

    figures = dict(measure.switch_figures(wave))
    assert figures["v_on"] == pytest.approx(0.9 + 0.1 * 0.03 / 0.09, abs=1e-9)
    assert figures["v_off"] == pytest.approx(0.7 - 0.1 * 0.01 / 0.04, abs=1e-9)
    assert figures["hysteresis_v"] == pytest.approx(0.9 + 0.1 / 3 - 0.675, abs=1e-9)


@pytest.mark.parametrize("on, off", [(ON, OFF), (OFF, ON)], ids=["drops_out_lower", "drops_out_higher"])
def test_release_is_the_rising_crossing_and_drop_out_the_falling(on, off):
    figures = switch(ramp(on=on, off=off))
    assert figures["v_on"] == pytest.approx(on, abs=1e-9)
    assert figures["v_off"] == pytest.approx(off, abs=1e-9)
    assert figures["hysteresis_v"] == pytest.approx(on - off, abs=1e-9)


# Window edges

@pytest.mark.parametrize("level, figure", [(LOW - EPSILON, "i_low_na"), (LOW, "i_rise_na")], ids=["under", "at"])
def test_low_limit_splits_the_currents_before_release(level, figure):
    figures = switch(ramp(rise={level: {"extra": SPIKE}}))
    assert figures[figure] == pytest.approx(45.0)
    other = {"i_low_na", "i_rise_na"} - {figure}
    assert figures[other.pop()] == pytest.approx(5.0)


@pytest.mark.parametrize("level, shown", [(LOW - EPSILON, False), (LOW, True)], ids=["under", "at"])
def test_rise_current_only_with_a_sample_from_low_before_release(capsys, level, shown):
    up = [0.0, 0.2, 0.4, 0.6, level, 1.0, 1.2, 1.4, 1.6]
    figures = dict(measure.switch_figures(wave_of(ramp(up=up, on=0.9, rise={level: {"extra": SPIKE}}))))
    comment = capsys.readouterr().out
    assert ("i_rise_na" in figures) == shown
    assert comment.startswith("* no sample lies between 0.8 V and 50 mV under the release level of 0.9000 V") != shown
    assert figures["i_on_na"] == pytest.approx(45.0 if shown else 5.0)


@pytest.mark.parametrize("offset, figure", [(-EPSILON, 45.0), (EPSILON, 5.0)], ids=["inside", "past"])
def test_settle_before_release(offset, figure):
    figures = switch(ramp(rise={ON - SETTLE + offset: {"extra": SPIKE}}))
    assert figures["i_rise_na"] == pytest.approx(figure)


# One sample carries 40 nA more, or drops 100 mV where the others drop 20 mV
AFTER = [({"extra": SPIKE}, "i_after_na", 45.0, 5.0), ({"drop": 0.1}, "drop_mv", 100.0, 20.0)]
SETTLED = [(EPSILON, True), (-EPSILON, False)]


@pytest.mark.parametrize("extra, name, inside_value, past_value", AFTER, ids=["current", "drop"])
@pytest.mark.parametrize("offset, inside", SETTLED, ids=["inside", "past"])
def test_settle_after_release_on_the_rise(extra, name, inside_value, past_value, offset, inside):
    figures = switch(ramp(rise={ON + SETTLE + offset: extra}))
    assert figures[name] == pytest.approx(inside_value if inside else past_value)


@pytest.mark.parametrize("extra, name, inside_value, past_value", AFTER, ids=["current", "drop"])
@pytest.mark.parametrize("offset, inside", SETTLED, ids=["inside", "past"])
def test_settle_after_drop_out_on_the_fall(extra, name, inside_value, past_value, offset, inside):
    figures = switch(ramp(fall={OFF + SETTLE + offset: extra}))
    assert figures[name] == pytest.approx(inside_value if inside else past_value)


def test_load_just_under_0_9_ua_raises_and_at_it_gives_the_drop():
    with pytest.raises(MeasureError, match="the load never carries 0.9 uA"):
        switch(ramp(load=0.9e-6 - 1e-12))
    assert switch(ramp(load=0.9e-6))["drop_mv"] == pytest.approx(20.0)


@pytest.mark.parametrize("load, drop", [(0.9e-6 - 1e-12, 20.0), (0.9e-6, 100.0)], ids=["under", "at"])
def test_drop_counts_only_while_the_load_carries_0_9_ua(load, drop):
    assert switch(ramp(rise={1.3: {"drop": 0.1, "load": load}}))["drop_mv"] == pytest.approx(drop)


@pytest.mark.parametrize("start, fails", [(LOW - EPSILON, False), (LOW, True)], ids=["under", "at"])
def test_a_ramp_needs_a_sample_in_the_low_window(start, fails):
    rows = ramp(up=[start, 0.9, 1.2, 1.6])
    if fails:
        with pytest.raises(MeasureError, match="the ramp holds no sample below 0.8 V before release"):
            switch(rows)
    else:
        assert switch(rows)["i_low_na"] == pytest.approx(5.0)


@pytest.mark.parametrize("offset, fails", [(EPSILON, False), (-EPSILON, True)], ids=["inside", "past"])
def test_a_ramp_needs_a_sample_after_release_on_the_rise(offset, fails):
    peak = ON + SETTLE + offset
    rows = ramp(up=[0.0, 0.5, 0.9, peak])
    if fails:
        with pytest.raises(MeasureError, match="or above 1.08 V after it"):
            switch(rows)
    else:
        assert switch(rows)["i_after_na"] == pytest.approx(5.0)


# Largest values

LARGEST = [
    ("i_low_na", {0.3: {"extra": 30e-9}, 0.6: {"extra": 20e-9}}, {}, 35.0),
    ("i_rise_na", {0.8: {"extra": 30e-9}, 0.9: {"extra": 20e-9}}, {}, 35.0),
    ("i_after_na", {1.2: {"extra": 30e-9}}, {1.2: {"extra": 20e-9}}, 35.0),
    ("i_after_na", {1.2: {"extra": 30e-9}, 1.4: {"extra": 20e-9}}, {}, 35.0),
    ("drop_mv", {1.2: {"drop": 0.06}}, {1.2: {"drop": 0.04}}, 60.0),
    ("drop_mv", {}, {1.4: {"drop": 0.06}, 1.0: {"drop": 0.04}}, 60.0),
    ("i_on_na", {0.8: {"extra": 30e-9}}, {1.2: {"extra": 20e-9}}, 35.0),
]


def swapped(rise, fall):
    """The same levels with their values in reverse order."""
    levels = [("rise", level) for level in rise] + [("fall", level) for level in fall]
    values = [rise[level] for level in rise] + [fall[level] for level in fall]
    values.reverse()
    sides = {"rise": {}, "fall": {}}
    for (side, level), value in zip(levels, values):
        sides[side][level] = value
    return sides["rise"], sides["fall"]


@pytest.mark.parametrize("order", ["larger_first", "larger_last"])
@pytest.mark.parametrize("name, rise, fall, largest", LARGEST,
                         ids=["i_low", "i_rise", "i_after_rise_and_fall", "i_after_on_the_rise", "drop_rise_and_fall",
                              "drop_on_the_fall", "i_on_rise_and_after"])
def test_the_largest_value_wins_in_either_order(name, rise, fall, largest, order):
    if order == "larger_last":
        rise, fall = swapped(rise, fall)
    assert switch(ramp(rise=rise, fall=fall))[name] == pytest.approx(largest)


# Failures

def never_releases():
    return [row(level, False) for level in GRID + GRID[-2::-1]]


def never_drops_out():
    return ramp(down=[1.4, 1.2, 1.0, 0.8], off=0.5)[:-2]


FAILURES = [
    ("never_falls", lambda: sorted([row(level, level > ON) for level in GRID] + crossing(ON, True)),
     "VOUT does not rise and fall back"),
    ("never_releases", never_releases, "the switch never releases while VOUT rises to 1.6 V"),
    ("open_at_the_top", lambda: ramp(rise={1.6: {"vload": 0.0}}), "the switch is open at the top of the ramp"),
    ("never_drops_out", never_drops_out, "the switch never drops out while VOUT falls to 0.8 V"),
]


@pytest.mark.parametrize("rows, message", [(rows, message) for _, rows, message in FAILURES],
                         ids=[name for name, _, _ in FAILURES])
def test_a_ramp_without_both_changes_of_state_raises(rows, message):
    with pytest.raises(MeasureError, match=message):
        switch(rows())


def load_run(releases=True):
    """A load run of 20 cycles of 100 ns at 10 samples a cycle. VOUT climbs to 1.4 V over the first 1 us, and VLOAD
    follows 0.1 V below it from 0.5 us on, or stays at 0.3 VOUT where the switch never releases."""
    steps = np.arange(201)
    ck = ((steps % 10 >= 1) & (steps % 10 <= 5)).astype(float)
    vout = np.minimum(steps, 100) * 0.014
    vload = np.where(steps >= 50, vout - 0.1, 0.0) if releases else 0.3 * vout
    full = np.ones(len(steps))
    return Waveforms(steps * 10e-9, {"vin": 0.4 * full, "i(vin)": -10e-6 * full, "ck": ck, "ckb": 1 - ck,
                                     "i(vck)": 0 * full, "i(vckb)": 0 * full, "vout": vout, "vload": vload,
                                     "i(vsense)": 1e-6 * full})


def restart(outages, levels, recovery=10e-6, lead=3e-6):
    """VIN at 1 V but for each outage, a CK of 1 us cycles while VIN is up, and VLOAD at 0.5 V before the first
    outage, 0 during each, and after each climbing from 0 to its level 5 us before the next outage or the end."""
    edge = 10e-9
    vin, vload, ck = [(0.0, 1.0)], [(0.0, 0.5)], []
    stretches = [(0.0, lead)]
    now = lead
    for outage in outages:
        back = now + outage
        vin += [(now, 1.0), (now + edge, 0.0), (back, 0.0), (back + edge, 1.0)]
        now = back + recovery
        stretches.append((back, now))

    for (start, stop), level in zip(stretches, [0.5, *levels]):
        if start > 0:
            vload += [(start, 0.0), (max(start + edge, stop - 5e-6), level)]
        vload += [(stop, level)] if stop == now else [(stop + edge, level), (stop + 2 * edge, 0.0)]
        for cycle in range(int(round((stop - start) / 1e-6, 6))):
            tick = start + cycle * 1e-6
            ck += [(tick, 0.0), (tick + edge, 1.0), (tick + 0.5e-6, 1.0), (tick + 0.5e-6 + edge, 0.0)]

    time = np.unique([t for points in (vin, vload, ck) for t, _ in points] + [now])
    vectors = {name: np.interp(time, [t for t, _ in points], [v for _, v in points])
               for name, points in (("vin", vin), ("vload", vload), ("ck", ck))}
    return Waveforms(time, vectors)


def never_returns():
    wave = restart([3e-6], [0.6])
    vin = np.where(wave.time > 10e-6, 0.0, wave["vin"])
    return Waveforms(wave.time, wave.vectors | {"vin": vin})


MAIN_FAILURES = [
    ("switch_no_vload", "switch_ramp", lambda: raw_of(wave_of(ramp()), ("vload",)), "the waveforms hold no vload"),
    ("switch_no_vsense", "switch_ramp", lambda: raw_of(wave_of(ramp()), ("i(vsense)",)),
     r"the waveforms hold no i\(vsense\)"),
    ("never_releases", "switch_ramp", lambda: raw_of(wave_of(never_releases())), "never releases"),
    ("never_drops_out", "switch_ramp", lambda: raw_of(wave_of(never_drops_out())), "never drops out"),
    ("load_no_vload", "load", lambda: raw_of(load_run(), ("vload",)), "the waveforms hold no vload"),
    ("load_no_vsense", "load", lambda: raw_of(load_run(), ("i(vsense)",)), r"the waveforms hold no i\(vsense\)"),
    ("restart_never_returns", "restart", lambda: raw_of(never_returns()), "and does not return"),
]


@pytest.mark.parametrize("bench, data, message", [case[1:] for case in MAIN_FAILURES],
                         ids=[case[0] for case in MAIN_FAILURES])
def test_main_on_missing_or_garbled_input_fails_and_prints_no_figure(tmp_path, capsys, monkeypatch, bench, data,
                                                                     message):
    monkeypatch.setattr(measure, "pump_junctions", lambda *netlist_and_map: [Junction("vload", "vout", "switch")])
    status, figures, out = run_main(tmp_path, capsys, bench, data(), "--cycles", "4")
    assert status == 1
    assert figures == {}
    assert out.err.startswith("measure: ")
    assert re.search(message, out.err)


def test_main_prints_the_switch_figures(tmp_path, capsys):
    status, figures, _ = run_main(tmp_path, capsys, "switch_ramp", raw_of(wave_of(ramp())))
    assert status == 0
    assert figures["v_on"] == pytest.approx(ON, abs=1e-6)
    assert figures["v_off"] == pytest.approx(OFF, abs=1e-6)
    assert figures["drop_mv"] == pytest.approx(20.0)


def test_the_comment_does_not_call_a_release_at_0_83_v_below_0_8_v(capsys):
    up = [0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6]
    figures = dict(measure.switch_figures(wave_of(ramp(up=up, on=0.83))))
    assert "i_rise_na" not in figures
    assert "below 0.8 V" not in capsys.readouterr().out


# Restart

@pytest.mark.parametrize("outages", [(3e-6, 7e-6), (7e-6, 3e-6)], ids=["short_first", "long_first"])
def test_restart_names_each_outage_by_its_length(tmp_path, capsys, outages):
    status, figures, out = run_main(tmp_path, capsys, "restart", raw_of(restart(outages, [0.6, 0.8])), "--cycles", "4")
    assert status == 0, out.err
    first, second = (f"vload_{round(outage * 1e6)}us" for outage in outages)
    assert list(figures) == [first, second]
    assert figures[first] == pytest.approx(0.6, rel=PRINTED)
    assert figures[second] == pytest.approx(0.8, rel=PRINTED)


def test_outages_run_from_fall_to_rise_at_half_the_supply():
    found = measure.outages(restart([3e-6, 7e-6], [0.6, 0.8]))
    assert found == [pytest.approx((3.005e-6, 6.005e-6)), pytest.approx((16.005e-6, 23.005e-6))]


@pytest.mark.parametrize("recovery, fails", [(3e-6, True), (4e-6, True), (4e-6 + 10e-9, False)],
                         ids=["one_cycle_short", "just_short", "just_long_enough"])
def test_restart_needs_the_cycles_after_the_supply_returns(recovery, fails):
    wave = restart([5e-6], [0.6], recovery=recovery)
    if fails:
        with pytest.raises(MeasureError, match="fewer than the 4 to average"):
            measure.restart_figures(wave, 4)
    else:
        assert dict(measure.restart_figures(wave, 4)) == {"vload_5us": pytest.approx(0.6)}


def test_restart_without_an_outage_or_a_period_raises():
    wave = restart([], [])
    with pytest.raises(MeasureError, match="the supply never goes away"):
        measure.restart_figures(wave, 1)

    wave = restart([5e-6], [0.6], recovery=1e-6, lead=0.0)
    with pytest.raises(MeasureError, match="the clock rises too few times"):
        measure.restart_figures(wave, 1)


# Load

def test_load_takes_vout_from_vload_and_the_release_margin_from_vout(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(measure, "pump_junctions", lambda *netlist_and_map: [Junction("vload", "vout", "switch")])
    status, figures, out = run_main(tmp_path, capsys, "load", raw_of(load_run()), "--cycles", "4")
    assert status == 0, out.err

    # VOUT at 0.686 V and 0.700 V either side, VLOAD - VOUT/2 from -0.343 V to +0.25 V
    release = 0.686 + 0.014 * 0.343 / (0.343 + 0.25)
    assert figures == {"forward_v": pytest.approx(0.0), "vout": pytest.approx(1.3, rel=PRINTED),
                       "iload_ua": pytest.approx(1.0, rel=PRINTED),
                       "efficiency_pct": pytest.approx(100 * 1.3 * 1e-6 / (0.4 * 10e-6), rel=PRINTED),
                       "release_v": pytest.approx(release, rel=PRINTED),
                       "release_margin_v": pytest.approx(1.4 - release, rel=PRINTED),
                       "release_us": pytest.approx(0.5, rel=PRINTED)}


@pytest.mark.parametrize("settle, fails", [(11, False), (12, True)], ids=["eleven_cycles", "one_cycle_short"])
def test_load_needs_its_settling_cycles_between_release_and_window(tmp_path, capsys, monkeypatch, settle, fails):
    # The release at 0.5 us lies 11 cycles before the window of the last 4 cycles of the 2 us run
    monkeypatch.setattr(measure, "pump_junctions", lambda *netlist_and_map: [Junction("vload", "vout", "switch")])
    status, figures, out = run_main(tmp_path, capsys, "load", raw_of(load_run()), "--cycles", "4",
                                    "--settle", str(settle))
    if fails:
        assert (status, figures) == (1, {})
        assert "starts 11.0 cycles after the switch releases, fewer than the 12" in out.err
    else:
        assert status == 0, out.err
        assert figures["vout"] == pytest.approx(1.3, rel=PRINTED)


def test_a_load_run_that_stops_soon_after_release_fails(tmp_path, capsys, monkeypatch):
    # A run cut off 7 cycles after release, as a deck whose stop came too early would leave it
    monkeypatch.setattr(measure, "pump_junctions", lambda *netlist_and_map: [Junction("vload", "vout", "switch")])
    cut = measure.window(load_run(), 0.0, 1.2e-6)
    status, figures, out = run_main(tmp_path, capsys, "load", raw_of(cut), "--cycles", "4", "--settle", "5")
    assert (status, figures) == (1, {})
    assert "starts 3.0 cycles after the switch releases, fewer than the 5" in out.err


def test_a_negative_settle_is_refused(tmp_path, capsys):
    status, figures, out = run_main(tmp_path, capsys, "load", raw_of(load_run()), "--settle", "-1")
    assert (status, figures) == (2, {})
    assert "--settle -1" in out.err


def test_load_without_a_release_prints_a_comment_in_its_place(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(measure, "pump_junctions", lambda *netlist_and_map: [Junction("vload", "vout", "switch")])
    status, figures, out = run_main(tmp_path, capsys, "load", raw_of(load_run(releases=False)), "--cycles", "4")
    assert status == 0, out.err
    assert list(figures) == ["forward_v", "vout", "iload_ua", "efficiency_pct"]
    assert figures["vout"] == pytest.approx(0.3 * 1.4, rel=PRINTED)
    assert "* the load switch never releases" in out.out.splitlines()


# Phase

def pump_and_load():
    """The pump's charges through vpump, and the load's through vsense, on one time axis."""
    wave = pump([3e-12] * 5, [2e-12] * 5)
    load = pump([1e-12] * 5, [1e-12] * 5)
    return Waveforms(wave.time, wave.vectors | {"i(vsense)": load["i(vpump)"]})


def test_phase_charges_sum_the_sources():
    wave = pump_and_load()
    assert measure.phase_charges(wave, "vpump", 0, 5e-7) == pytest.approx([3e-12, 2e-12])
    assert measure.phase_charges(wave, ("vpump",), 0, 5e-7) == pytest.approx([3e-12, 2e-12])
    assert measure.phase_charges(wave, ("vpump", "vsense"), 0, 5e-7) == pytest.approx([4e-12, 3e-12])


def test_main_phase_counts_the_charge_of_the_load(tmp_path, capsys):
    wave = pump_and_load()
    status, figures, out = run_main(tmp_path, capsys, "phase", raw_bytes({"time": wave.time, **wave.vectors}),
                                    "--cycles", "4")
    assert status == 0, out.err
    assert figures == {"drift_pct": pytest.approx(0.0, abs=1e-6),
                       "mismatch_pct": pytest.approx(100 / 3.5, rel=PRINTED),
                       "charge_ck_fc": pytest.approx(4000.0, rel=PRINTED),
                       "charge_ckb_fc": pytest.approx(3000.0, rel=PRINTED)}
