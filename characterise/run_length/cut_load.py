"""The load bench's figures from its waveforms cut off at earlier times, for choosing where its run can stop."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from obelo.measure import (MeasureError, average, efficiency_pct, first_release, last_cycles, read_raw,  # noqa: E402
                           window)

RUN = ROOT / "build" / "signoff" / "pump" / "spec" / "load"
CORNERS = ("typical", "slow_cold", "fast_hot")
PERIOD = 100e-9
SUPPLIES = [("vin", "vin"), ("ck", "vck"), ("ckb", "vckb")]


def figures(wave, end, cycles=50):
    """Mean VLOAD and efficiency over the last cycles of the run cut off at end."""
    cut = window(wave, wave.time[0], end)
    start, stop = last_cycles(cut, cycles)
    return (average(cut.time, cut["vload"], start, stop),
            efficiency_pct(cut, "vload", "vsense", SUPPLIES, start, stop))


def stops(wave, least, settle, after):
    """The ends to compare: the whole run, the least run, each count of cycles after release, and the deck's own
    stop, after cycles past release but not before the least run."""
    release = first_release(wave)
    if release is None:
        raise MeasureError("the load switch never releases")
    released = float(wave.time[release[0]])
    ends = [("whole run", float(wave.time[-1])), (f"{least} cycles", least * PERIOD)]
    ends += [(f"release + {count} cycles", released + count * PERIOD) for count in settle]
    ends.append(("the deck's stop", max(released + after * PERIOD, least * PERIOD)))
    return released, [(name, end) for name, end in ends if end <= wave.time[-1]]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(RUN), help="the load bench's folder of a signoff run")
    parser.add_argument("--least", type=int, default=500, help="the fewest cycles a run takes")
    parser.add_argument("--settle", type=int, nargs="+", default=[101, 151, 301, 401],
                        help="cycles after release at which to cut")
    parser.add_argument("--after", type=int, default=151, help="cycles after release at which the deck stops")
    options = parser.parse_args()

    print("| corner | cut at | end | mean VLOAD | efficiency |")
    print("|---|---|---|---|---|")
    for corner in CORNERS:
        raw = Path(options.run) / corner / "bench.raw"
        if not raw.exists():
            raise SystemExit(f"{raw}: no such file, so run signoff run signoff/pump.toml first")
        wave = read_raw(raw)
        released, ends = stops(wave, options.least, options.settle, options.after)
        print(f"| {corner} | release | {released * 1e6:.2f} us | | |")
        for name, end in ends:
            vload, efficiency = figures(wave, end)
            print(f"| {corner} | {name} | {end * 1e6:.2f} us | {vload:.6g} V | {efficiency:.6g} % |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
