"""How long after VOUT passes the switch bench's release level the switch releases in the load bench."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from obelo.measure import first_release, first_rise, read_raw  # noqa: E402

RUN = ROOT / "build" / "signoff" / "pump" / "spec"
CORNERS = ("typical", "slow_cold", "fast_hot")


def release_level(post_log):
    if not post_log.exists():
        raise SystemExit(f"{post_log}: no such log, so run signoff run signoff/pump.toml first")
    found = re.findall(r"^v_on = (\S+)$", post_log.read_text(), flags=re.M)
    if len(found) != 1:
        raise SystemExit(f"{post_log} gives {len(found)} release levels, not one")
    return float(found[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(RUN), help="the spec folder of a signoff run")
    options = parser.parse_args()

    print("| corner | V_on (V) | VOUT passes V_on (us) | release (us) | lag (us) | VOUT at release (V) |")
    print("|---|---|---|---|---|---|")
    for corner in CORNERS:
        level = release_level(Path(options.run) / "switch_ramp" / corner / "post.log")
        wave = read_raw(Path(options.run) / "load" / corner / "bench.raw")
        passed = first_rise(wave.time, wave["vout"], level)
        release = first_release(wave)
        if release is None:
            raise SystemExit(f"the switch never releases in the load bench at {corner}")
        index, vout = release
        when = float(wave.time[index])
        print(f"| {corner} | {level:.3f} | {passed * 1e6:.2f} | {when * 1e6:.2f} | {(when - passed) * 1e6:.2f} | "
              f"{vout:.3f} |")


if __name__ == "__main__":
    main()
