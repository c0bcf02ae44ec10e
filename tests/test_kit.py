import os
import subprocess
import sys
from pathlib import Path

import pytest

from obelo.kit import KitError, kit_root, load_kit


def test_kit_loads_pcells_and_layers():
    kit = load_kit()
    assert kit.layer("Activ") == (1, 0)
    assert kit.layer("nBuLay") == (32, 0)
    assert kit.layer("Metal1.text") == (8, 25)
    assert kit.rule("Cnt_a") == pytest.approx(0.16)
    assert kit.library.layout().pcell_declaration("nmos") is not None


def test_wrong_kit_name_stops():
    with pytest.raises(KitError, match="nokit"):
        load_kit("nokit")


def test_missing_pdk_root_stops(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit_root()


def test_pdk_root_without_kit_stops(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="not found"):
        load_kit()


def test_unknown_layer_and_rule_stop():
    kit = load_kit()
    with pytest.raises(KitError, match="no layer"):
        kit.layer("Metal9")
    with pytest.raises(KitError, match="no rule"):
        kit.rule("XYZ_a")


def test_loading_the_kit_leaves_the_shared_temporary_folder_alone(tmp_path):
    # The kit's PCell code writes via_stack_code_pre.py to the temporary folder and deletes it. Another process's
    # file of that name must survive a fresh load, or two builds side by side break each other.
    shared = tmp_path / "shared"
    shared.mkdir()
    other = shared / "via_stack_code_pre.py"
    other.write_text("# another process's file\n")
    environment = dict(os.environ, TMPDIR=str(shared), PYTHONPATH=str(Path(__file__).resolve().parents[1]))
    subprocess.run([sys.executable, "-c", "from obelo.kit import load_kit; load_kit()"], env=environment,
                   check=True, timeout=300)
    assert other.read_text() == "# another process's file\n"
    assert sorted(path.name for path in shared.iterdir()) == ["via_stack_code_pre.py"]
