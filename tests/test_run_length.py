import importlib.util
from pathlib import Path

import pytest

from obelo import measure
from obelo.measure import MeasureError
from test_switch_measure import load_run

REPOSITORY = Path(__file__).resolve().parents[1]


def load_module():
    spec = importlib.util.spec_from_file_location("cut_load", REPOSITORY / "characterise/run_length/cut_load.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cut_load = load_module()


def test_the_whole_run_gives_the_load_bench_figures():
    wave = load_run()
    start, stop = measure.last_cycles(wave, 4)
    vload, efficiency = cut_load.figures(wave, wave.time[-1], cycles=4)
    assert vload == pytest.approx(measure.average(wave.time, wave["vload"], start, stop))
    assert efficiency == pytest.approx(measure.efficiency_pct(wave, "vload", "vsense", cut_load.SUPPLIES, start, stop))


def test_a_cut_run_averages_its_own_last_cycles():
    # VLOAD follows VOUT up to 1.3 V at 1 us, so the last 4 cycles before 0.9 us lie lower
    wave = load_run()
    end = wave.time[90]
    whole, _ = cut_load.figures(wave, wave.time[-1], cycles=4)
    cut, _ = cut_load.figures(wave, end, cycles=4)
    assert whole == pytest.approx(1.3)
    assert cut == pytest.approx(measure.average(wave.time, wave["vload"], end - 0.4e-6, end))
    assert cut < whole


def test_stops_count_from_the_release_with_the_least_run_as_a_floor():
    # The release lies at 0.5 us, 5 cycles of 100 ns into the 2 us run
    released, ends = cut_load.stops(load_run(), least=12, settle=[3, 30], after=4)
    assert released == pytest.approx(0.5e-6)
    assert dict(ends) == {"whole run": pytest.approx(2e-6), "12 cycles": pytest.approx(1.2e-6),
                          "release + 3 cycles": pytest.approx(0.8e-6), "the deck's stop": pytest.approx(1.2e-6)}


def test_a_run_that_never_releases_has_no_stops():
    with pytest.raises(MeasureError, match="never releases"):
        cut_load.stops(load_run(releases=False), least=12, settle=[3], after=4)
