import os
import re
import subprocess
import sys
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parents[1]


def test_magic_gives_the_top_plate_its_area_term_to_the_substrate():
    result = subprocess.run([sys.executable, "characterise/floorplan/lone_unit.py"], cwd=REPOSITORY,
                            env=os.environ | {"PYTHONPATH": str(REPOSITORY)}, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stderr
    extracted = float(re.search(r"substrate ([0-9.]+) fF", result.stdout).group(1))
    hand = float(re.search(r"= ([0-9.]+) fF", result.stdout).group(1))

    # The top plate lies wholly over its own Metal5, so the whole figure is the area term that Metal5 should shield.
    assert abs(extracted - hand) <= 0.02 * hand
    assert 3.0 < extracted < 4.2


def test_a_unit_too_small_for_the_kit_fails():
    result = subprocess.run([sys.executable, "characterise/floorplan/lone_unit.py", "--size", "0.5"], cwd=REPOSITORY,
                            env=os.environ | {"PYTHONPATH": str(REPOSITORY)}, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode != 0
