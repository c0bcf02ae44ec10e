"""Figures of the pump benches, computed from the waveforms that each deck writes to bench.raw.

signoff runs this after each run of a bench deck (its post key), in the project's root with SIGNOFF_DIR set to the
run's folder, and judges every "name = number" line that it prints."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .checks.body_map import MAP, MapError
from .junctions import JunctionError, junctions, wells
from .netlist import NetlistError

RAW = "bench.raw"
GROUND = ("0", "gnd")
# The load switch counts as released where VLOAD exceeds half of VOUT, which a load of kit devices reaches only once
# the pass device carries most of its current. Below this VOUT nothing is read from VLOAD.
RELEASE_FLOOR = 0.1
# The switch bench reads the currents and the drop only this far from a level at which the switch changes state,
# outside the transient of the change.
SETTLE = 0.05
LOW = 0.8
# A phase run whose charge per cycle drifts by more than this across its window, in percent, started away from its
# settled state and reads a false mismatch. The rows phase_drift and phase_drift_nominal of signoff/pump.toml fail it.
DRIFT_LIMIT = 0.5


class MeasureError(Exception):
    pass


@dataclass
class Waveforms:
    time: np.ndarray
    vectors: dict

    def __getitem__(self, name):
        key = name.lower()
        if key in GROUND:
            return np.zeros_like(self.time)
        if key not in self.vectors:
            known = ", ".join(sorted(self.vectors))
            raise MeasureError(f"the waveforms hold no {name} (they hold {known})")
        return self.vectors[key]


def vector_name(name):
    """v(out) and out name a node, i(vin) and vin#branch the current through a source."""
    name = name.lower()
    if name.endswith("#branch"):
        return f"i({name[:-len('#branch')]})"
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def read_raw(path):
    """The first plot of an ngspice binary raw file, which must be a real transient."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such waveform file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not an ngspice binary raw file (no Binary: line)")
    header = data[:marker].decode("ascii", errors="replace").splitlines()

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(names):
                raise MeasureError(f"{path}: cannot read the variable line {line!r}")
            names.append(words[1])
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
            continue
        fields[key.strip()] = value.strip()

    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: the header gives no variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path}: complex data, where a transient is real")
    if len(names) != count or not names or names[0].lower() != "time":
        raise MeasureError(f"{path}: {len(names)} variables listed of {count}, and the first must be time")

    body = data[marker + len(b"Binary:\n"):]
    if len(body) < count * points * 8:
        raise MeasureError(f"{path}: {len(body) // 8} values where {count} variables at {points} points need "
                           f"{count * points}")
    table = np.frombuffer(body, dtype="<f8", count=count * points).reshape(points, count)
    time = np.abs(table[:, 0])
    if points < 2 or np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: the time axis has {points} points or runs backwards")
    return Waveforms(time, {vector_name(name): table[:, index] for index, name in enumerate(names) if index})


def integral(time, values, start, stop):
    """The integral of a piecewise-linear waveform from start to stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the interval {start:.4g} s to {stop:.4g} s lies outside the run, "
                           f"{time[0]:.4g} s to {time[-1]:.4g} s")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)


def average(time, values, start, stop):
    return integral(time, values, start, stop) / (stop - start)


def crossings(time, values, level, rising):
    """Times at which the waveform passes level upwards (rising) or downwards."""
    above = values >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def first_rise(time, values, level):
    found = crossings(time, values, level, rising=True)
    if not len(found):
        raise MeasureError(f"the waveform never rises through {level:g}, and ends at {values[-1]:.4g}")
    return float(found[0])


def high_halves(time, clock, level):
    """Each interval from a rising to the next falling crossing of the clock through level."""
    rises = crossings(time, clock, level, rising=True)
    falls = crossings(time, clock, level, rising=False)
    halves = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            halves.append((float(rise), float(later[0])))
    return halves


def period(time, clock, level):
    rises = crossings(time, clock, level, rising=True)
    if len(rises) < 2:
        raise MeasureError(f"the clock rises through {level:g} {len(rises)} times, too few for a period")
    return float(np.median(np.diff(rises)))


def last_cycles(wave, cycles, clock="ck"):
    """The window of the last whole clock cycles, from a rising clock edge to the end of the run."""
    level = (wave[clock].max() + wave[clock].min()) / 2
    cycle = period(wave.time, wave[clock], level)
    start = wave.time[-1] - cycles * cycle
    if start < wave.time[0]:
        raise MeasureError(f"the run is {wave.time[-1] / cycle:.1f} cycles long, shorter than the {cycles} "
                           "cycles to average")
    return start, float(wave.time[-1])


def forward_bias(wave, found_junctions, nets=None):
    """The largest V(anode) - V(cathode) of any junction over the whole run, the junction and the time."""
    if not found_junctions:
        raise MeasureError("no junctions to measure")
    nets = nets or {}
    worst = None
    for junction in found_junctions:
        bias = wave[nets.get(junction.anode, junction.anode)] - wave[nets.get(junction.cathode, junction.cathode)]
        index = int(np.argmax(bias))
        if worst is None or bias[index] > worst[0]:
            worst = (float(bias[index]), junction, float(wave.time[index]))
    return worst


def power_delivered(wave, node, source, start, stop):
    """The mean power that a voltage source from node to ground delivers. ngspice gives the current into the
    source's positive terminal, so a source that delivers power carries a negative current."""
    return -average(wave.time, wave[node] * wave[f"i({source})"], start, stop)


def efficiency_pct(wave, output, load, supplies, start, stop):
    """Power into the load over the power that the supplies deliver, in percent. The load current is the current
    through a sense source in series with the load, positive towards the load."""
    drawn = sum(power_delivered(wave, node, source, start, stop) for node, source in supplies)
    if drawn <= 0:
        raise MeasureError(f"the supplies deliver {drawn:.4g} W, so no efficiency can be given")
    delivered = average(wave.time, wave[output] * wave[f"i({load})"], start, stop)
    return 100 * delivered / drawn


def current_ratio(wave, numerator, denominator, start, stop):
    """Mean current into one holding source over the mean current into the other."""
    top = average(wave.time, wave[f"i({numerator})"], start, stop)
    bottom = average(wave.time, wave[f"i({denominator})"], start, stop)
    if bottom <= 0:
        raise MeasureError(f"{denominator} takes {bottom:.4g} A, so no ratio can be given")
    return top / bottom, top, bottom


def phase_charges(wave, sources, start, stop, clocks=("ck", "ckb")):
    """The mean charge that the summed currents through the sources carry in each high half of each clock, over the
    halves wholly inside the window."""
    if isinstance(sources, str):
        sources = (sources,)
    current = sum(wave[f"i({source})"] for source in sources)
    charges = []
    for clock in clocks:
        level = (wave[clock].max() + wave[clock].min()) / 2
        halves = [(a, b) for a, b in high_halves(wave.time, wave[clock], level) if start <= a and b <= stop]
        if not halves:
            raise MeasureError(f"{clock} has no whole high half between {start:.4g} s and {stop:.4g} s")
        charges.append(sum(integral(wave.time, current, a, b) for a, b in halves) / len(halves))
    return charges


def cycle_charges(wave, sources, start, stop, clock="ck"):
    """The charge that the summed currents through the sources carry in each whole clock cycle inside the window, from
    one rising crossing of the clock to the next, so that each cycle holds one CK-high and one CKB-high half."""
    current = sum(wave[f"i({source})"] for source in sources)
    level = (wave[clock].max() + wave[clock].min()) / 2
    rises = [float(rise) for rise in crossings(wave.time, wave[clock], level, rising=True) if start <= rise <= stop]
    return [integral(wave.time, current, first, second) for first, second in zip(rises, rises[1:])]


def drift_pct(charges):
    # The drift is the least-squares slope of the charge per cycle times the number of cycles, over the mean charge
    # per cycle, which is how far the fitted line moves across the window in percent of the mean.
    count = len(charges)
    if count < 2:
        raise MeasureError(f"the window holds {count} whole clock cycle{'' if count == 1 else 's'}, too few to judge "
                           "the drift of the charge per cycle")
    mean = float(np.mean(charges))
    if mean <= 0:
        raise MeasureError(f"the charge per cycle has a mean of {mean:.4g} C, so no drift can be given")
    slope = float(np.polyfit(np.arange(count), charges, 1)[0])
    return 100 * slope * count / mean


def mismatch_pct(first, second):
    mean = (first + second) / 2
    if mean <= 0:
        raise MeasureError(f"the half-phase charges {first:.4g} C and {second:.4g} C have no positive mean")
    return 100 * abs(first - second) / mean


def released(wave):
    return (wave["vload"] > wave["vout"] / 2) & (wave["vout"] > RELEASE_FLOOR)


def level_at(wave, index):
    """VOUT where VLOAD - VOUT/2 changes sign between sample index - 1 and index, by linear interpolation."""
    vout, vload = wave["vout"], wave["vload"]
    if index == 0:
        return float(vout[index])
    before, after = vload[index - 1] - vout[index - 1] / 2, vload[index] - vout[index] / 2
    if (before > 0) == (after > 0):
        # The state changed where VOUT passed the floor, with VLOAD on the same side of VOUT/2 at both samples.
        fraction = (RELEASE_FLOOR - vout[index - 1]) / (vout[index] - vout[index - 1])
    else:
        fraction = before / (before - after)
    return float(vout[index - 1] + min(max(fraction, 0.0), 1.0) * (vout[index] - vout[index - 1]))


def first_release(wave):
    """The index and VOUT of the first sample at which the switch is released, or None where it never is."""
    found = np.nonzero(released(wave))[0]
    if not len(found):
        return None
    index = int(found[0])
    return index, level_at(wave, index)


def switch_figures(wave):
    """Release and drop-out levels, currents and drop of the switch bench, whose VOUT rises to its peak and falls
    back. The current drawn is the current that the VOUT source delivers, and the detector's is that less the load
    current through Vsense."""
    vout, vload = wave["vout"], wave["vload"]
    drawn = -wave["i(vout)"]
    load = wave["i(vsense)"]
    peak = int(np.argmax(vout))
    if peak == 0 or peak == len(vout) - 1:
        raise MeasureError("VOUT does not rise and fall back within the run")
    top = int(np.nonzero(vout >= vout[peak] - 1e-6)[0][-1])

    release = first_release(wave)
    if release is None or release[0] > peak:
        raise MeasureError(f"the switch never releases while VOUT rises to {vout[peak]:.4g} V")
    on_index, v_on = release
    state = released(wave)
    if not state[top]:
        raise MeasureError("the switch is open at the top of the ramp")
    opened = np.nonzero(~state[top:])[0]
    if not len(opened):
        raise MeasureError(f"the switch never drops out while VOUT falls to {vout[-1]:.4g} V")
    off_index = int(opened[0]) + top
    v_off = level_at(wave, off_index)

    index = np.arange(len(vout))
    before = (index < on_index) & (vout < v_on - SETTLE)
    low = before & (vout < LOW)
    between = before & (vout >= LOW)
    rising = (index > on_index) & (index <= top) & (vout >= v_on + SETTLE)
    falling = (index > top) & (index < off_index) & (vout >= v_off + SETTLE)
    if not low.any() or not rising.any():
        raise MeasureError(f"the ramp holds no sample below {min(LOW, v_on - SETTLE):.3g} V before release or above "
                           f"{v_on + SETTLE:.3g} V after it")
    detector = drawn - load
    carrying = (rising | falling) & (load >= 0.9e-6)
    if not carrying.any():
        raise MeasureError("the load never carries 0.9 uA while the switch is released")

    after = 1e9 * float(detector[rising | falling].max())
    figures = [("v_on", v_on), ("v_off", v_off), ("hysteresis_v", v_on - v_off),
               ("i_low_na", 1e9 * float(drawn[low].max())), ("i_after_na", after)]
    if between.any():
        rise = 1e9 * float(drawn[between].max())
        figures += [("i_rise_na", rise), ("i_on_na", max(rise, after))]
    else:
        print(f"* no sample lies between {LOW} V and {SETTLE * 1e3:.0f} mV under the release level of {v_on:.4f} V, "
              "so no current is read there")
        figures.append(("i_on_na", after))
    figures.append(("drop_mv", 1e3 * float((vout - vload)[carrying].max())))
    return figures


def outages(wave, supply="vin"):
    """(start, end) of each interval in which the supply is below half of its highest value."""
    level = wave[supply].max() / 2
    falls = crossings(wave.time, wave[supply], level, rising=False)
    rises = crossings(wave.time, wave[supply], level, rising=True)
    found = []
    for fall in falls:
        later = rises[rises > fall]
        if not len(later):
            raise MeasureError(f"the supply {supply} falls at {fall * 1e6:.3f} us and does not return")
        found.append((float(fall), float(later[0])))
    return found


def restart_figures(wave, cycles):
    """Mean VLOAD over the last cycles before each next outage and before the end, once the supply has returned,
    each named by the length of the outage before it."""
    gaps = outages(wave)
    if not gaps:
        raise MeasureError("the supply never goes away")
    ticks = crossings(wave.time, wave["ck"], (wave["ck"].max() + wave["ck"].min()) / 2, rising=True)
    if len(ticks) < 2:
        raise MeasureError("the clock rises too few times for a period")
    cycle = float(np.median(np.diff(ticks)))
    ends = [start for start, _ in gaps[1:]] + [float(wave.time[-1])]
    figures = []
    for (start, back), stop in zip(gaps, ends):
        first = stop - cycles * cycle
        if first < back:
            raise MeasureError(f"the {(back - start) * 1e6:.0f} us outage leaves {(stop - back) / cycle:.1f} cycles "
                               f"before the next event, fewer than the {cycles} to average")
        figures.append((f"vload_{round((back - start) * 1e6)}us", average(wave.time, wave["vload"], first, stop)))
    return figures


def pump_junctions(netlist, map_path=MAP):
    return junctions(wells(netlist, None, map_path))


def report(figures):
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def window(wave, start, stop):
    """The samples from start to stop."""
    inside = (wave.time >= start) & (wave.time <= stop)
    return Waveforms(wave.time[inside], {name: values[inside] for name, values in wave.vectors.items()})


def measure(bench, wave, options):
    if bench == "switch_ramp":
        return switch_figures(wave)
    if bench == "restart":
        return restart_figures(wave, options.cycles)

    figures = []
    start, stop = last_cycles(wave, options.cycles) if bench != "startup" else (wave.time[0], wave.time[-1])
    if bench in ("load", "startup", "gain"):
        # The gain bench forces VOUT to 0.9 V from its first step, so only its settled cycles are a state of the
        # pump. The start-up ends where VOUT first reaches its level, and its deck runs a few cycles past that.
        found = pump_junctions(options.netlist, options.map)
        judged = wave
        if bench == "gain":
            judged = window(wave, start, stop)
        elif bench == "startup":
            judged = window(wave, start, first_rise(wave.time, wave["vout"], options.level))
        bias, junction, when = forward_bias(judged, found)
        print(f"* largest forward bias at {when * 1e6:.3f} us: {junction.name}")
        if judged is not wave:
            whole, junction, when = forward_bias(wave, found)
            print(f"* largest over the whole run {whole:.4f} V at {when * 1e6:.3f} us: {junction.name}")
        figures.append(("forward_v", bias))

    if bench == "load":
        # The load sits on VLOAD behind the load switch, so the row's VOUT is the load's.
        figures.append(("vout", average(wave.time, wave["vload"], start, stop)))
        figures.append(("iload_ua", 1e6 * average(wave.time, wave["i(vsense)"], start, stop)))
        figures.append(("efficiency_pct", efficiency_pct(wave, "vload", "vsense",
                                                         [("vin", "vin"), ("ck", "vck"), ("ckb", "vckb")],
                                                         start, stop)))
        release = first_release(wave)
        if release is None:
            print("* the load switch never releases")
        else:
            cycle = (stop - start) / options.cycles
            after = (start - float(wave.time[release[0]])) / cycle
            if after < options.settle:
                raise MeasureError(f"the window of the last {options.cycles} cycles starts {after:.1f} cycles after "
                                   f"the switch releases, fewer than the {options.settle} that the pump needs to "
                                   "settle into its load")
            settled = average(wave.time, wave["vout"], start, stop)
            figures += [("release_v", release[1]), ("release_margin_v", settled - release[1]),
                        ("release_us", 1e6 * float(wave.time[release[0]]))]
    elif bench == "gain":
        ratio, fbb, twin = current_ratio(wave, "vfbb", "vtwin", start, stop)
        figures += [("ratio", ratio), ("fbb_ua", fbb * 1e6), ("twin_ua", twin * 1e6)]
    elif bench == "startup":
        figures.append(("time_us", 1e6 * first_rise(wave.time, wave["vout"], options.level)))
    elif bench == "phase":
        sources = ("vpump", "vsense")
        first, second = phase_charges(wave, sources, start, stop)
        charges = cycle_charges(wave, sources, start, stop)
        drift = drift_pct(charges)
        print(f"* charge per cycle drifts {drift:+.3f} % across the {len(charges)} whole cycles of the window")
        if abs(drift) > DRIFT_LIMIT:
            print(f"* that is more than the {DRIFT_LIMIT} % limit, so the run did not start from this pump's settled "
                  "state, and its mismatch is no figure of the pump")
        figures.append(("drift_pct", abs(drift)))
        figures += [("mismatch_pct", mismatch_pct(first, second)), ("charge_ck_fc", first * 1e15),
                    ("charge_ckb_fc", second * 1e15)]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m obelo.measure",
                                     description="Print the figures of a pump or load-switch bench from its "
                                                 "waveforms.")
    parser.add_argument("bench", choices=("load", "gain", "startup", "phase", "switch_ramp", "restart"))
    parser.add_argument("--raw", help=f"waveforms (default: {RAW} in $SIGNOFF_DIR)")
    parser.add_argument("--netlist", default="build/netlist/pump_fbb.spice",
                        help="schematic netlist whose junctions are measured")
    parser.add_argument("--map", default=str(MAP), help="body map that the netlist must follow")
    parser.add_argument("--cycles", type=int, default=20, help="clock cycles at the end of the run to average")
    parser.add_argument("--level", type=float, default=0.8, help="VOUT that ends the start-up, in V")
    parser.add_argument("--settle", type=int, default=0,
                        help="clock cycles that the load bench needs between release and its window")
    options = parser.parse_args(argv)

    raw = options.raw
    if raw is None:
        if "SIGNOFF_DIR" not in os.environ:
            print("measure: give --raw, or run under signoff, which sets SIGNOFF_DIR", file=sys.stderr)
            return 2
        raw = Path(os.environ["SIGNOFF_DIR"]) / RAW
    if options.cycles < 1:
        print(f"measure: --cycles {options.cycles} averages nothing", file=sys.stderr)
        return 2
    if options.settle < 0:
        print(f"measure: --settle {options.settle} is not a number of cycles", file=sys.stderr)
        return 2

    try:
        figures = measure(options.bench, read_raw(raw), options)
    except (MeasureError, JunctionError, MapError, NetlistError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
