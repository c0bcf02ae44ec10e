"""Capacitance and gate current of the MOS capacitor in moscap_test against the voltage across it, beside the MIM
units of the same cell, at the specification's three corners."""

import argparse
import csv
import math
import shlex
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from obelo.netlist import NetlistError, read_netlist  # noqa: E402

SCHEMATIC = ROOT / "build" / "netlist" / "moscap_test.spice"
SPICEINIT = ROOT / "characterise" / ".spiceinit"
OUT = Path("/tmp/characterise-moscap")
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
CELL = "moscap_test"
CORNERS = {
    "typical": ("mos_tt", "cap_typ", 27),
    "slow_cold": ("mos_ss", "cap_bcs", -40),
    "fast_hot": ("mos_ff", "cap_bcs", 85),
}
FREQUENCY = 10e6
VOLTS = tuple(round(-0.4 + 0.1 * step, 1) for step in range(19))
TOLERANCE = 1e-3
CAPACITANCE_VOLTS = (0.0, 0.4, 0.8, 1.2)
CURRENT_VOLTS = (0.4, 0.8, 1.0, 1.2)
COLOURS = {"typical": "#1f77b4", "slow_cold": "#2ca02c", "fast_hot": "#d62728"}
SHORT = {"--schematic": "-s", "--out": "-o", "--jobs": "-j", "--csv": "-c", "--svg": "-g"}


@dataclass(frozen=True)
class Point:
    volts: float
    capacitance: float
    current: float


@dataclass(frozen=True)
class Result:
    points: tuple
    mim: float


def areas(schematic):
    """Gate area of the MOS devices and MIM area of the cap_cmim units of moscap_test, in um2."""
    try:
        cell = read_netlist(schematic).subcircuit(CELL)
    except NetlistError as error:
        raise SystemExit(str(error)) from None

    gate = mim = 0.0
    for instance in cell.instances:
        size = instance.params.get("w", 0.0) * instance.params.get("l", 0.0) * instance.params.get("m", 1.0) * 1e12
        if instance.is_mos:
            gate += size
        elif instance.model == "cap_cmim":
            mim += size
    if gate <= 0 or mim <= 0:
        raise SystemExit(f"{schematic}: .subckt {CELL} holds {gate:g} um2 of gate and {mim:g} um2 of MIM, and the "
                         "study needs both")
    return gate, mim


def deck(netlist, corner, volts=VOLTS):
    mos, cap, temperature = CORNERS[corner]
    sweep = " ".join(f"{value:.1f}" for value in volts)
    frequency = f"{FREQUENCY:.6g}"

    # Name no node gnd, which ngspice takes for node 0.
    return f"""* {CELL} at {corner}, capacitance at {FREQUENCY / 1e6:g} MHz
.lib {MODELS}/cornerMOSlv.lib {mos}
.lib {MODELS}/cornerCAP.lib {cap}
.include {Path(netlist).resolve()}
.temp {temperature}

vgate gate 0 dc 0 ac 1
vclock clock 0 dc 0
vtop top 0 dc 0 ac 0
vbottom bottom 0 dc 0
vsubstrate substrate 0 dc 0
xcell gate clock top bottom substrate {CELL}

.control
foreach volts {sweep}
  alter vgate dc = $volts
  op
  let current = -i(vgate)
  set current = $&current
  ac lin 1 {frequency} {frequency}
  let admittance = imag(i(vgate))
  echo "moscap $volts $&admittance $current"
  destroy all
end

* MIM units at 0 V, gate held
alter vgate dc = 0
alter vgate acmag = 0
alter vtop acmag = 1
ac lin 1 {frequency} {frequency}
let admittance = imag(i(vtop))
echo "mim $&admittance"
.endc
.end
"""


def prepare(netlist, folder, corner, volts=VOLTS):
    if not Path(netlist).is_file():
        raise SystemExit(f"{netlist}: no such netlist")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(netlist, corner, volts))
    shutil.copy(SPICEINIT, folder / ".spiceinit")


def run(folder, volts=VOLTS):
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    if status:
        raise SystemExit(f"ngspice failed with status {status}, see {folder / 'run.log'}")
    return read(folder / "run.log", volts)


def read(log, volts=VOLTS):
    try:
        text = Path(log).read_text()
    except FileNotFoundError:
        raise SystemExit(f"{log}: no output of this corner") from None
    return parse(text, log, volts)


def parse(text, where, volts=VOLTS):
    """The sweep's points in its order and the MIM capacitance, from the lines that the deck echoes."""
    found = {}
    mim = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if words[0].lower().startswith(("error", "fatal")):
            raise SystemExit(f"{where}:{number}: ngspice reports {line.strip()}")

        if words[0] == "moscap":
            volts_read, admittance, current = numbers(words[1:], 3, where, number, line)
            grid = on_grid(volts_read, volts)
            if grid is None:
                raise SystemExit(f"{where}:{number}: {volts_read:g} V is no voltage of the sweep")
            if grid in found:
                raise SystemExit(f"{where}:{number}: {grid:.1f} V is printed twice")
            found[grid] = Point(grid, capacitance(admittance, "gate", where, number), current)
        elif words[0] == "mim":
            (admittance,) = numbers(words[1:], 1, where, number, line)
            mim.append(capacitance(admittance, "MIM", where, number))

    if not found:
        raise SystemExit(f"{where}: ngspice printed no point of the sweep")
    missing = [f"{value:.1f}" for value in volts if value not in found]
    if missing:
        raise SystemExit(f"{where}: ngspice printed {len(found)} of {len(volts)} points, and none at "
                         f"{', '.join(missing)} V")
    if len(mim) != 1:
        raise SystemExit(f"{where}: ngspice printed {len(mim)} MIM lines, not one")
    return Result(tuple(found[value] for value in volts), mim[0])


def numbers(words, count, where, number, line):
    try:
        values = [float(word) for word in words]
    except ValueError:
        values = []
    if len(values) != count or not all(math.isfinite(value) for value in values):
        raise SystemExit(f"{where}:{number}: cannot read line: {line.strip()}")
    return values


def on_grid(value, volts):
    for grid in volts:
        if abs(value - grid) <= TOLERANCE:
            return grid
    return None


def capacitance(admittance, what, where, number):
    """The capacitance in F from the imaginary part of the current into the AC source, which is -j omega C."""
    farads = -admittance / (2 * math.pi * FREQUENCY)
    if farads <= 0:
        raise SystemExit(f"{where}:{number}: the {what} capacitance of {farads + 0:.4g} F is not positive")
    return farads


def femtofarads_per_um2(farads, area):
    return farads * 1e15 / area


def picoamperes_per_um2(amperes, area):
    return amperes * 1e12 / area


def extremes(points):
    """The points of smallest and largest capacitance, the lower voltage first where two are equal."""
    ordered = sorted(points, key=lambda point: point.volts)
    return min(ordered, key=lambda point: point.capacitance), max(ordered, key=lambda point: point.capacitance)


def at(result, volts):
    grid = on_grid(volts, [point.volts for point in result.points])
    if grid is None:
        raise SystemExit(f"{volts:.1f} V lies off the sweep")
    return next(point for point in result.points if point.volts == grid)


def sweep_rows(results, gate):
    corners = list(results)
    rows = ["| V(G) - V(K) (V) | " + " | ".join(f"{corner} (pF) | {corner} (fF/um2) | {corner} (nA)"
                                                for corner in corners) + " |",
            "|---|" + "---|---|---|" * len(corners)]
    for points in zip(*(results[corner].points for corner in corners)):
        cells = []
        for point in points:
            cells += [f"{point.capacitance * 1e12:.3f}", f"{femtofarads_per_um2(point.capacitance, gate):.3f}",
                      f"{point.current * 1e9:.4g}"]
        rows.append(f"| {points[0].volts:.1f} | " + " | ".join(cells) + " |")
    return rows


def capacitance_rows(results, gate, mim):
    rows = ["| corner | " + " | ".join(f"{volts:.1f} V (fF/um2)" for volts in CAPACITANCE_VOLTS) + " | MIM (fF/um2) |",
            "|---|" + "---|" * (len(CAPACITANCE_VOLTS) + 1)]
    for corner, result in results.items():
        cells = [f"{femtofarads_per_um2(at(result, volts).capacitance, gate):.3f}" for volts in CAPACITANCE_VOLTS]
        rows.append(f"| {corner} | " + " | ".join(cells) + f" | {femtofarads_per_um2(result.mim, mim):.3f} |")
    return rows


def current_rows(results, gate):
    rows = ["| corner | " + " | ".join(f"{volts:.1f} V (pA/um2)" for volts in CURRENT_VOLTS) + " |",
            "|---|" + "---|" * len(CURRENT_VOLTS)]
    for corner, result in results.items():
        cells = [f"{picoamperes_per_um2(at(result, volts).current, gate):.4g}" for volts in CURRENT_VOLTS]
        rows.append(f"| {corner} | " + " | ".join(cells) + " |")
    return rows


def extreme_rows(results):
    rows = ["| corner | smallest (pF) | at (V) | largest (pF) | at (V) |", "|---|---|---|---|---|"]
    for corner, result in results.items():
        smallest, largest = extremes(result.points)
        rows.append(f"| {corner} | {smallest.capacitance * 1e12:.3f} | {smallest.volts:.1f} | "
                    f"{largest.capacitance * 1e12:.3f} | {largest.volts:.1f} |")
    return rows


def write_csv(path, results, gate, mim):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "volts", "capacitance_pf", "capacitance_ff_per_um2", "gate_current_na",
                         "gate_current_pa_per_um2", "mim_ff_per_um2"])
        for corner, result in results.items():
            for point in result.points:
                writer.writerow([corner, f"{point.volts:.1f}", f"{point.capacitance * 1e12:.6g}",
                                 f"{femtofarads_per_um2(point.capacitance, gate):.6g}", f"{point.current * 1e9:.6g}",
                                 f"{picoamperes_per_um2(point.current, gate):.6g}",
                                 f"{femtofarads_per_um2(result.mim, mim):.6g}"])


def step_for(span):
    """The smallest tick step of 1, 2 or 5 times a power of ten that divides the span into ten steps or fewer."""
    power = 10 ** math.floor(math.log10(span))
    for factor in (0.1, 0.2, 0.5, 1, 2, 5, 10):
        if span / (factor * power) <= 10:
            return factor * power
    return 10 * power


def plot(curves, levels, command):
    """SVG text of capacitance per area against voltage, curves and levels in fF/um2 by corner."""
    if "--" in command:
        raise ValueError(f"'--' may not stand in an XML comment: {command}")
    width, height = 720, 450
    left, right, top, bottom = 80, 20, 40, 60
    inner_width, inner_height = width - left - right, height - top - bottom

    volts = [volts for points in curves.values() for volts, _ in points]
    x_low, x_high = min(volts), max(volts)
    x_step = step_for(x_high - x_low)
    y_top = 1.05 * max([value for points in curves.values() for _, value in points] + list(levels.values()))
    y_step = step_for(y_top)
    y_high = y_step * math.ceil(y_top / y_step)

    def x(value):
        return left + (value - x_low) / (x_high - x_low) * inner_width

    def y(value):
        return top + (1 - value / y_high) * inner_height

    parts = [f"<!-- Written by {command} -->",
             f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
             f'viewBox="0 0 {width} {height}" font-family="sans-serif" font-size="12">',
             f'<rect x="0" y="0" width="{width}" height="{height}" fill="white"/>']

    # Grid and ticks
    count = round((x_high - x_low) / x_step)
    for index in range(count + 1):
        value = x_low + index * x_step
        position = x(value)
        parts.append(f'<line x1="{position:.1f}" y1="{top}" x2="{position:.1f}" y2="{top + inner_height}" '
                     'stroke="#e0e0e0"/>')
        parts.append(f'<line x1="{position:.1f}" y1="{top + inner_height}" x2="{position:.1f}" '
                     f'y2="{top + inner_height + 5}" stroke="black"/>')
        parts.append(f'<text x="{position:.1f}" y="{top + inner_height + 19}" text-anchor="middle">'
                     f'{value:.1f}</text>')
    for index in range(round(y_high / y_step) + 1):
        value = index * y_step
        position = y(value)
        parts.append(f'<line x1="{left}" y1="{position:.1f}" x2="{left + inner_width}" y2="{position:.1f}" '
                     'stroke="#e0e0e0"/>')
        parts.append(f'<line x1="{left - 5}" y1="{position:.1f}" x2="{left}" y2="{position:.1f}" stroke="black"/>')
        parts.append(f'<text x="{left - 8}" y="{position + 4:.1f}" text-anchor="end">{value:g}</text>')

    # Axes and labels
    parts.append(f'<rect x="{left}" y="{top}" width="{inner_width}" height="{inner_height}" fill="none" '
                 'stroke="black"/>')
    parts.append(f'<text x="{left + inner_width / 2:.1f}" y="{height - 15}" text-anchor="middle">'
                 'V(G) - V(K) (V)</text>')
    parts.append(f'<text x="20" y="{top + inner_height / 2:.1f}" text-anchor="middle" '
                 f'transform="rotate(-90 20 {top + inner_height / 2:.1f})">capacitance per area (fF/um2)</text>')
    parts.append(f'<text x="{left + inner_width / 2:.1f}" y="24" text-anchor="middle" font-size="14">'
                 f'{CELL} at {FREQUENCY / 1e6:g} MHz, MOS per um2 of gate, MIM per um2 of MIM (dashed)</text>')

    # Curves
    for corner, points in curves.items():
        colour = COLOURS.get(corner, "black")
        path = " ".join(f"{x(volts):.1f},{y(value):.1f}" for volts, value in points)
        parts.append(f'<polyline points="{path}" fill="none" stroke="{colour}" stroke-width="2"/>')
        for volts, value in points:
            parts.append(f'<circle cx="{x(volts):.1f}" cy="{y(value):.1f}" r="2.5" fill="{colour}"/>')

    # Shift each corner's dashes by one dash, so that levels of the same MIM corner show both colours
    for index, (corner, level) in enumerate(levels.items()):
        colour = COLOURS.get(corner, "black")
        parts.append(f'<line x1="{left}" y1="{y(level):.1f}" x2="{left + inner_width}" y2="{y(level):.1f}" '
                     f'stroke="{colour}" stroke-width="1.5" stroke-dasharray="4 8" stroke-dashoffset="{-4 * index}"/>')

    # Legend
    for index, corner in enumerate(curves):
        colour = COLOURS.get(corner, "black")
        row = top + 20 + 18 * index
        parts.append(f'<line x1="{left + 15}" y1="{row}" x2="{left + 45}" y2="{row}" stroke="{colour}" '
                     'stroke-width="2"/>')
        parts.append(f'<text x="{left + 52}" y="{row + 4}">{corner}, MOS</text>')
        parts.append(f'<line x1="{left + 160}" y1="{row}" x2="{left + 190}" y2="{row}" stroke="{colour}" '
                     'stroke-width="1.5" stroke-dasharray="4 4"/>')
        parts.append(f'<text x="{left + 197}" y="{row + 4}">{corner}, MIM</text>')

    parts.append("</svg>")
    return "\n".join(parts) + "\n"


def command(argv):
    """The command line with each long option in its short form, since XML forbids '--' in a comment."""
    words = ["python3", "characterise/moscap/cv.py"]
    for word in argv:
        name, equals, value = word.partition("=")
        if name in SHORT:
            words += [SHORT[name], value] if equals else [SHORT[name]]
        else:
            words.append(word)
    return shlex.join(words)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description=__doc__, allow_abbrev=False)
    parser.add_argument("netlist", help="netlist of .subckt moscap_test, schematic or extracted")
    parser.add_argument("-s", "--schematic", default=str(SCHEMATIC), help="schematic netlist, for the areas")
    parser.add_argument("-o", "--out", default=str(OUT), help="folder for the runs, one folder a corner")
    parser.add_argument("-j", "--jobs", type=int, default=3, help="runs side by side, one thread each")
    parser.add_argument("-c", "--csv", help="CSV of all points")
    parser.add_argument("-g", "--svg", help="SVG of capacitance per area against voltage")
    options = parser.parse_args(argv)

    gate, mim = areas(options.schematic)
    folders = {}
    for corner in CORNERS:
        folders[corner] = Path(options.out) / corner
        prepare(options.netlist, folders[corner], corner)

    # Run every corner before failing, so that the message names each corner that failed
    with ThreadPoolExecutor(options.jobs) as pool:
        futures = {corner: pool.submit(run, folder) for corner, folder in folders.items()}
    results, failures = {}, []
    for corner, future in futures.items():
        try:
            results[corner] = future.result()
        except SystemExit as error:
            failures.append(f"{corner}: {error}")
    if failures:
        raise SystemExit("\n".join(failures))

    print(f"Gate {gate:g} um2 and MIM {mim:g} um2 from {options.schematic}, simulated {options.netlist} at "
          f"{FREQUENCY / 1e6:g} MHz.")
    print()
    print("\n".join(sweep_rows(results, gate)))
    print()
    print("\n".join(capacitance_rows(results, gate, mim)))
    print()
    print("\n".join(current_rows(results, gate)))
    print()
    print("\n".join(extreme_rows(results)))

    if options.csv:
        write_csv(options.csv, results, gate, mim)
    if options.svg:
        curves = {corner: [(point.volts, femtofarads_per_um2(point.capacitance, gate)) for point in result.points]
                  for corner, result in results.items()}
        levels = {corner: femtofarads_per_um2(result.mim, mim) for corner, result in results.items()}
        Path(options.svg).write_text(plot(curves, levels, command(argv)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
