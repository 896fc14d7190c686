import pytest

from cedprim import mos
from cedprim.tech import model_library, technology


def test_kit_is_found_through_pdk_root(monkeypatch, tmp_path):
    (tmp_path / "sky130A" / "libs.tech").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert technology().root == tmp_path / "sky130A"
    assert model_library() == tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def test_unset_pdk_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ValueError, match="^PDK_ROOT is not set"):
        technology()
    with pytest.raises(ValueError, match="PDK_ROOT"):
        mos.mos()


def test_empty_pdk_root_is_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ValueError, match=r"^PDK_ROOT: 'sky130A' is not installed"):
        technology()
    with pytest.raises(ValueError, match="^PDK_ROOT"):
        model_library()


def test_an_unknown_kit_is_refused_before_the_folder_is_read(monkeypatch, tmp_path):
    (tmp_path / "nokit" / "libs.tech").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ValueError, match="^kit: 'nokit' is not supported"):
        technology("nokit")
