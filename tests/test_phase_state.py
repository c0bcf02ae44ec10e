import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from test_measure import raw_bytes

REPOSITORY = Path(__file__).resolve().parents[1]
SCRIPT = REPOSITORY / "characterise/phase_state/initial.py"
# Times in ns
PERIOD = 100
DELAY = 50
EDGE = 1
VDD = 0.4
LEVELS = {"vout": 1.3, "v1": 0.68, "v2": 0.99, "v4": 1.58, "u1": 0.4, "d1": 0.68, "u2": 0.68, "d2": 0.99,
          "u3": 0.99, "d3": 1.3, "u4": 1.27, "d4": 1.595}
EXPECTED = (".ic v(vout)=1.3000 v(v1)=0.6800 v(v2)=0.9900 v(v4)=1.5800 v(u1)=0.4000 v(d1)=0.6800 v(u2)=0.6800 "
            "v(d2)=0.9900 v(u3)=0.9900 v(d3)=1.3000 v(u4)=1.2700 v(d4)=1.5950")


def load_module():
    spec = importlib.util.spec_from_file_location("initial", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


initial = load_module()


def settled_run(end=500):
    """The load deck's clocks, delayed 50 ns, on 10 steps a cycle with samples at every corner, up to end in ns, and
    nodes that rise to their levels at 450 ns, the last start of a CK rise, and lie 0.1 V above them after it."""
    corners = [start + offset for start in range(DELAY, end + 1, PERIOD) for offset in (0, EDGE, PERIOD // 2,
                                                                                      PERIOD // 2 + EDGE)]
    nanoseconds = np.unique(np.concatenate([np.arange(0, end + 1, 10), corners]))
    nanoseconds = nanoseconds[nanoseconds <= end]
    phase = (nanoseconds - DELAY) % PERIOD
    ck = VDD * np.clip(np.minimum(phase / EDGE, (PERIOD / 2 + EDGE - phase) / EDGE), 0, 1)
    ck[nanoseconds < DELAY] = 0
    columns = {"time": nanoseconds * 1e-9, "ck": ck, "ckb": VDD - ck}
    last = DELAY + 4 * PERIOD
    for node, level in LEVELS.items():
        columns[node] = np.where(nanoseconds <= last, level * nanoseconds / last, level + 0.1)
    return columns


def write(tmp_path, columns):
    path = tmp_path / "bench.raw"
    path.write_bytes(raw_bytes(columns))
    return path


def test_the_clock_starts_to_rise_on_the_delayed_period():
    columns = settled_run()
    starts = initial.rise_starts(columns["ck"])
    assert columns["time"][starts] == pytest.approx([1e-9 * (DELAY + cycle * PERIOD) for cycle in range(5)])


def test_a_settled_run_gives_its_ic_line_and_the_time_taken(tmp_path):
    path = write(tmp_path, settled_run())
    result = subprocess.run([sys.executable, str(SCRIPT), "--raw", str(path)], capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [f"* initial voltages from {path} at 0.450 us, where CK starts to rise",
                                          EXPECTED]


def test_a_run_that_stops_inside_a_rise_takes_its_start(tmp_path, capsys):
    # The run stops an edge into the rise at 450 ns
    path = write(tmp_path, settled_run(end=DELAY + 4 * PERIOD + EDGE))
    assert initial.main(["--raw", str(path)]) == 0
    assert capsys.readouterr().out.splitlines()[1] == EXPECTED


def test_a_missing_vector_fails(tmp_path, capsys):
    columns = settled_run()
    del columns["d3"]
    assert initial.main(["--raw", str(write(tmp_path, columns))]) == 2
    out = capsys.readouterr()
    assert out.out == ""
    assert out.err.count("\n") == 1
    assert out.err.startswith("initial: the waveforms hold no d3")


def test_a_missing_file_fails(tmp_path, capsys):
    assert initial.main(["--raw", str(tmp_path / "bench.raw")]) == 2
    out = capsys.readouterr()
    assert out.out == ""
    assert out.err == f"initial: {tmp_path / 'bench.raw'}: no such waveform file\n"


@pytest.mark.parametrize("end", [100, DELAY + PERIOD], ids=["one rise", "ends on the second"])
def test_a_run_without_a_whole_cycle_fails(tmp_path, capsys, end):
    assert initial.main(["--raw", str(write(tmp_path, settled_run(end=end)))]) == 2
    out = capsys.readouterr()
    assert out.out == ""
    assert out.err == "initial: CK starts to rise 1 times in the run, too few to hold a whole cycle\n"
