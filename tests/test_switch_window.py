import importlib.util
from pathlib import Path

import pytest

PATH = Path(__file__).resolve().parents[1] / "characterise" / "switch_window" / "iv.py"
SPEC = importlib.util.spec_from_file_location("switch_window_iv", PATH)
iv = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(iv)

# Current into a held VOUT that rises to a peak and falls through zero, in V and uA
CURVE = [(0.5, 0.5), (0.8, 0.95), (0.9, 1.21), (1.0, 1.54), (1.2, 2.23), (1.3, 2.24), (1.4, 1.66), (1.5, -1.75)]


@pytest.mark.parametrize("points", [CURVE, CURVE[::-1]], ids=["rising", "falling"])
def test_crossings_take_the_loaded_and_lowest_levels_in_either_order(points):
    assert iv.crossing(points, 1.05, falling=False) == pytest.approx(0.8 + 0.1 * 0.10 / 0.26)
    assert iv.crossing(points, 1.05) == pytest.approx(1.4 + 0.1 * 0.61 / 3.41)
    assert iv.crossing(points, 0.0) == pytest.approx(1.4 + 0.1 * 1.66 / 3.41)


def test_a_level_just_past_the_peak_has_no_crossing():
    assert iv.crossing(CURVE, 2.241) is None
    assert iv.crossing(CURVE, 2.241, falling=False) is None
    assert iv.crossing(CURVE, 2.239) == pytest.approx(1.3 + 0.1 * 0.001 / 0.58)


def test_a_deck_that_is_not_the_gain_bench_is_refused(tmp_path):
    source = tmp_path / "typical"
    source.mkdir()
    (source / "run.sp").write_text("* another bench\nVfbb vout 0 0.9\n.param cycles=200\n")
    (source / "cells.spice").write_text("")
    with pytest.raises(SystemExit, match="is not the gain deck"):
        iv.prepare(source, tmp_path / "run", 1.0)


LAG_PATH = PATH.parent / "lag.py"
LAG_SPEC = importlib.util.spec_from_file_location("switch_window_lag", LAG_PATH)
lag = importlib.util.module_from_spec(LAG_SPEC)
LAG_SPEC.loader.exec_module(lag)


def test_the_release_level_is_read_from_the_switch_bench_log(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("v_on = 0.94\nv_off = 0.68\n")
    assert lag.release_level(log) == 0.94


@pytest.mark.parametrize("text", ["v_off = 0.68\n", "v_on = 0.94\nv_on = 0.95\n"], ids=["none", "two"])
def test_a_log_without_one_release_level_is_refused(tmp_path, text):
    log = tmp_path / "post.log"
    log.write_text(text)
    with pytest.raises(SystemExit, match="release levels, not one"):
        lag.release_level(log)


def test_a_missing_log_is_refused(tmp_path):
    with pytest.raises(SystemExit, match="no such log"):
        lag.release_level(tmp_path / "post.log")
