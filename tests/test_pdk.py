import pytest

from sulqa import pdk


def test_models_found_under_pdk_root():
    assert pdk.spice_lib().name == "sky130.lib.spice"


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pdk.KitError, match="PDK_ROOT is not set"):
        pdk.spice_lib()


def test_pdk_root_without_the_kit(monkeypatch, tmp_path):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pdk.KitError, match="no sky130A"):
        pdk.spice_lib()


def test_kit_without_model_library(monkeypatch, tmp_path):
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pdk.KitError, match="no model library"):
        pdk.spice_lib()


def test_grid():
    assert pdk.to_nm(0.42) == 420
    with pytest.raises(ValueError):
        pdk.to_nm(0.4213)


def test_grid_refuses_a_fraction_of_a_nanometre():
    # 0.4201 um rounds to 420 nm, which is on the grid, but the size is not
    with pytest.raises(ValueError):
        pdk.to_nm(0.4201)
    with pytest.raises(ValueError):
        pdk.to_nm(0.4200000001)
    with pytest.raises(ValueError):
        pdk.to_nm(float("inf"))
    assert pdk.to_nm(0.15) == 150
    assert pdk.to_nm(4) == 4000
