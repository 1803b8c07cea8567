# ---------------------------------------------------------------------------
# test_bad_input.py  Missing kit files stop a step by name
# ---------------------------------------------------------------------------

import shutil

import pytest

from egret import kit, paths
from egret.characterise.tables import CellRunner
from egret.errors import StepError

CELL = "sky130_fd_sc_hd__a21boi_1"


@pytest.fixture
def empty_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    kit.liberty_header.cache_clear()
    kit._liberty_text.cache_clear()
    yield
    kit.liberty_header.cache_clear()
    kit._liberty_text.cache_clear()


@pytest.fixture
def netlist_build(tmp_path):
    target = paths.extracted("c", CELL, tmp_path / "build")
    target.parent.mkdir(parents=True)
    shutil.copy(paths.ROOT / "tests" / "cases" / "extract" / "a21boi_1.spice", target)
    return tmp_path / "build"


def test_characterise_without_kit_names_step_and_cell(empty_kit, netlist_build):
    with pytest.raises(StepError) as caught:
        CellRunner(CELL, build=netlist_build, jobs=1)
    assert "characterise" in str(caught.value)
    assert CELL in str(caught.value)
    assert "kit file missing" in str(caught.value)


def test_characterise_without_pdk_root_names_step_and_cell(monkeypatch, netlist_build):
    monkeypatch.delenv("PDK_ROOT")
    kit.liberty_header.cache_clear()
    kit._liberty_text.cache_clear()
    with pytest.raises(StepError, match=f"characterise: {CELL}: PDK_ROOT"):
        CellRunner(CELL, build=netlist_build, jobs=1)
    kit.liberty_header.cache_clear()
    kit._liberty_text.cache_clear()
