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
