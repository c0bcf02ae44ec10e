"""Probe runs on the 40 us restart bench's extracted deck at slow_cold, each a copy with one edit."""

import argparse
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from obelo.measure import average, read_raw  # noqa: E402

DECK = ROOT / "build" / "signoff" / "pump.sim.restart" / "spec" / "restart" / "slow_cold"
SPICEINIT = ROOT / "characterise" / ".spiceinit"
SWITCH = ["gate", "x", "t", "nm", "pg"]
TIMES = [5.0, 12.0, 20.0, 30.0, 45.0, 50.0, 60.0, 80.0]
WINDOW = 1e-6

# Each variant: the load reference current, and the elements added inside pump_fbb.
VARIANTS = {
    "as_drawn": ("0.92u", []),
    "load_off_on_return": ("pwl(0 0.92u 45u 0.92u 45.01u 0)", []),
    "load_off_at_12us": ("pwl(0 0.92u 12u 0.92u 12.01u 0)", []),
    "hold_t": ("0.92u", ["Cprobe_t xsw_t GND 100f"]),
    "hold_nm": ("0.92u", ["Cprobe_nm xsw_nm GND 500f"]),
    "droop": ("0.92u", ["XMprobe_s xsw_lp xsw_lp VOUT VOUT sg13_lv_pmos w=0.3u l=1u",
                        "XMprobe_t xsw_gate VOUT xsw_lp VOUT sg13_lv_pmos w=0.6u l=0.5u",
                        "Cprobe_lp xsw_lp GND 200f"]),
    "clocks_off_switch": ("0.92u", []),
}
CLOCKS = ("CK", "CKB")


def prepare(name, folder):
    reference, added = VARIANTS[name]
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")

    # 80 us, and the switch's inner nodes saved
    deck = (DECK / "run.sp").read_text()
    deck = deck.replace("up=45u stop=75u", "up=45u stop=80u")
    deck = deck.replace("Iref 0 gate 0.92u", f"Iref 0 gate {reference}")
    saved = " ".join(f"xdut.xsw_{node}" for node in SWITCH + (["lp"] if name == "droop" else []))
    deck = deck.replace("save v(vin) v(ck) v(vout) v(vload)", f"save v(vin) v(ck) v(vout) v(vload) {saved}")
    if "stop=80u" not in deck or f"Iref 0 gate {reference}" not in deck:
        raise SystemExit(f"{DECK / 'run.sp'} is not the restart deck that this probe edits")
    (folder / "run.sp").write_text(deck)

    cells = (DECK / "cells.spice").read_text()
    if name == "clocks_off_switch":
        cells = ground_clock_coupling(cells)
    if added:
        if ".ends pump_fbb" not in cells:
            raise SystemExit(f"{DECK / 'cells.spice'} has no pump_fbb")
        cells = cells.replace(".ends pump_fbb", "\n".join(added) + "\n.ends pump_fbb", 1)
    (folder / "cells.spice").write_text(cells)


def ground_clock_coupling(cells):
    """Move every extracted capacitor between a clock and a node of the switch to ground."""
    lines, moved = [], 0
    for line in cells.splitlines():
        fields = line.split()
        if line.startswith("C") and len(fields) >= 4:
            first, second = fields[1], fields[2]
            if first in CLOCKS and second.startswith("xsw_") or second in CLOCKS and first.startswith("xsw_"):
                node = second if first in CLOCKS else first
                line = " ".join([fields[0], "GND", node, *fields[3:]])
                moved += 1
        lines.append(line)
    if not moved:
        raise SystemExit("no capacitor joins a clock to the switch, so there is nothing to move")
    return "\n".join(lines) + "\n"


def run(name, folder):
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    if status or not (folder / "bench.raw").exists():
        raise SystemExit(f"{name}: ngspice failed, see {folder / 'run.log'}")
    return name


def report(name, folder):
    """Means over the microsecond, ten clock cycles, that ends at each time, since the nodes move within a cycle."""
    wave = read_raw(folder / "bench.raw")
    vectors = ["vout", "vload", "i(vsense)", *(f"xdut.xsw_{node}" for node in SWITCH)]
    print(f"{name}")
    print("  t (us)  " + " ".join(f"{label:>7s}" for label in ["vout", "vload", "iload", *SWITCH]))
    for time in TIMES:
        stop = min(time * 1e-6, float(wave.time[-1]))
        values = [average(wave.time, wave[vector], stop - WINDOW, stop) for vector in vectors]
        values[2] *= 1e6
        print(f"  {time:6.1f}  " + " ".join(f"{value:7.3f}" for value in values))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="/tmp/switch-restart", help="folder for the runs")
    parser.add_argument("--jobs", type=int, default=3, help="runs side by side, one thread each")
    parser.add_argument("variants", nargs="*", default=list(VARIANTS), help="variants to run")
    options = parser.parse_args()

    unknown = sorted(set(options.variants) - set(VARIANTS))
    if unknown:
        raise SystemExit(f"no such variant: {', '.join(unknown)}")
    if not (DECK / "run.sp").exists():
        raise SystemExit(f"{DECK} holds no deck, so run signoff sim signoff/pump.toml restart --corner slow_cold first")

    folders = {name: Path(options.out) / name for name in options.variants}
    for name, folder in folders.items():
        prepare(name, folder)
    with ThreadPoolExecutor(options.jobs) as pool:
        for name in pool.map(lambda name: run(name, folders[name]), options.variants):
            report(name, folders[name])


if __name__ == "__main__":
    main()
