"""The phase bench's .ic line from the last state of a settled run at the clock phase where the phase deck starts."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from obelo.measure import MeasureError, read_raw  # noqa: E402

RAW = ROOT / "build" / "signoff" / "pump" / "spec" / "load" / "typical" / "bench.raw"
NODES = ("vout", "v1", "v2", "v4", "u1", "d1", "u2", "d2", "u3", "d3", "u4", "d4")
# CK counts as still low within this fraction of its swing above its low level.
LOW = 1e-3


def rise_starts(clock):
    """Indices of the samples at which the clock still lies at its low level and the next sample lies above it."""
    low = clock <= clock.min() + LOW * (clock.max() - clock.min())
    return np.nonzero(low[:-1] & ~low[1:])[0]


def settled_state(wave):
    """The time and node voltages of the last sample at which CK starts to rise. The phase deck's clocks have no
    delay, so its time zero lies there, with CK low and CKB high."""
    starts = rise_starts(wave["ck"])
    if len(starts) < 2:
        raise MeasureError(f"CK starts to rise {len(starts)} times in the run, too few to hold a whole cycle")
    index = int(starts[-1])
    return float(wave.time[index]), {node: float(wave[node][index]) for node in NODES}


def ic_line(voltages):
    return ".ic " + " ".join(f"v({node})={volts:.4f}" for node, volts in voltages.items())


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="initial.py", description=__doc__)
    parser.add_argument("--raw", default=str(RAW), help="waveforms of a settled run from rest (default: the load "
                                                        "bench's at typical from signoff run signoff/pump.toml)")
    options = parser.parse_args(argv)

    try:
        when, voltages = settled_state(read_raw(options.raw))
    except MeasureError as error:
        print(f"initial: {error}", file=sys.stderr)
        return 2

    print(f"* initial voltages from {shown(options.raw)} at {when * 1e6:.3f} us, where CK starts to rise")
    print(ic_line(voltages))
    return 0


if __name__ == "__main__":
    sys.exit(main())
