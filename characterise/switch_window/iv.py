"""Current that the extracted pump_fbb delivers into a held VOUT, from copies of the gain bench's decks."""

import argparse
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from obelo.measure import average, last_cycles, read_raw  # noqa: E402

DECKS = ROOT / "build" / "signoff" / "pump" / "spec" / "gain"
SPICEINIT = ROOT / "characterise" / ".spiceinit"
CORNERS = ("typical", "slow_cold", "fast_hot")
VOLTS = tuple(round(0.5 + 0.1 * step, 1) for step in range(11))
CYCLES = 200
WINDOW = 50


def prepare(source, folder, volts):
    deck = (source / "run.sp").read_text()

    # FBB pump alone, VOUT held at the given level
    deck, removed = re.subn(r"^(xtwin|xwells_twin|Vtwin) .*\n", "", deck, flags=re.M)
    deck, held = re.subn(r"^Vfbb vout 0 \S+", f"Vfbb vout 0 {volts}", deck, flags=re.M)
    deck, cycles = re.subn(r"cycles=\d+", f"cycles={CYCLES}", deck)
    deck = re.sub(r" v\(t_\w+\)=\S+", "", deck)
    deck = deck.replace("i(vfbb) i(vtwin)", "i(vfbb)")
    if (removed, held, cycles) != (3, 1, 1):
        raise SystemExit(f"{source / 'run.sp'} is not the gain deck that this study edits")

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    shutil.copy(source / "cells.spice", folder / "cells.spice")
    shutil.copy(SPICEINIT, folder / ".spiceinit")


def run(folder):
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    if status or not (folder / "bench.raw").exists():
        raise SystemExit(f"ngspice failed, see {folder / 'run.log'}")

    # Current over the last cycles, and its drift from the cycles before them
    wave = read_raw(folder / "bench.raw")
    start, stop = last_cycles(wave, WINDOW)
    before = average(wave.time, wave["i(vfbb)"], start - (stop - start), start)
    current = average(wave.time, wave["i(vfbb)"], start, stop)
    return 1e6 * current, 1e6 * (current - before)


def crossing(points, level, falling=True):
    """The highest VOUT at which the current falls through the level, or the lowest at which it rises through it,
    by linear interpolation."""
    points = sorted(points)
    found = []
    for (low, first), (high, second) in zip(points, points[1:]):
        if (first >= level > second) if falling else (first < level <= second):
            found.append(low + (first - level) / (first - second) * (high - low))
    if not found:
        return None
    return found[-1] if falling else found[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--decks", default=str(DECKS), help="the gain bench's folder of a signoff run")
    parser.add_argument("--out", default="/tmp/switch-window", help="folder for the runs")
    parser.add_argument("--jobs", type=int, default=3, help="runs side by side, one thread each")
    parser.add_argument("--load", type=float, default=1.05, help="current of the load and the detector, in uA")
    options = parser.parse_args()

    jobs = []
    for corner in CORNERS:
        source = Path(options.decks) / corner
        if not (source / "run.sp").exists():
            raise SystemExit(f"{source} holds no deck, so run signoff run signoff/pump.toml first")
        for volts in VOLTS:
            folder = Path(options.out) / f"{corner}_{volts:.1f}"
            prepare(source, folder, volts)
            jobs.append((corner, volts, folder))
    with ThreadPoolExecutor(options.jobs) as pool:
        results = list(pool.map(lambda job: run(job[2]), jobs))

    print("| VOUT (V) | " + " | ".join(f"{corner} (uA)" for corner in CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    table = {(corner, volts): result for (corner, volts, _), result in zip(jobs, results)}
    for volts in VOLTS:
        cells = [f"{table[corner, volts][0]:.3f} ({table[corner, volts][1]:+.3f})" for corner in CORNERS]
        print(f"| {volts:.1f} | " + " | ".join(cells) + " |")
    print()
    for corner in CORNERS:
        points = [(volts, table[corner, volts][0]) for volts in VOLTS]
        for name, level, falling in (("open", 0.0, True), (f"{options.load:g} uA, loaded", options.load, True),
                                     (f"{options.load:g} uA, lowest", options.load, False)):
            where = crossing(points, level, falling)
            text = f"{where:.3f} V" if where is not None else "not within the sweep"
            print(f"{corner}: VOUT at {name}: {text}")


if __name__ == "__main__":
    main()
