# ---------------------------------------------------------------------------
# test_corners.py  Built corners and their frozen grids
# ---------------------------------------------------------------------------

import pytest

from egret import corners, paths
from egret.characterise.__main__ import main
from egret.errors import EgretError

CELL = "sky130_fd_sc_hd__a21boi_1"

# a kit corner the flow holds no settings for
SS = corners.Corner("ss", "ss", 1.6, 100.0, "ss_100C_1v60")


@pytest.fixture
def ss_settings(monkeypatch):
    monkeypatch.setitem(corners.CORNERS, "ss", SS)
    assert not paths.grids("ss").exists()


def test_built_corner():
    assert corners.corner("tt").kit_lib == "tt_025C_1v80"
    assert corners.frozen_grids("tt") == paths.LIB / "tt" / "grids.json"


def test_corner_without_settings_is_not_built():
    with pytest.raises(EgretError) as failure:
        corners.corner("ss")
    assert str(failure.value) == ("corner ss is not built: the flow has no settings and no frozen grids "
                                  "for it (built: tt)")


def test_corner_without_frozen_grids_is_not_built(ss_settings):
    assert corners.corner("ss") is SS
    with pytest.raises(EgretError) as failure:
        corners.frozen_grids("ss")
    assert str(failure.value).startswith("corner ss is not built: no frozen grids for it (lib/ss/grids.json")


@pytest.mark.parametrize("action", [["tables"], ["tables", CELL], ["grids", CELL]])
def test_command_line_names_the_unbuilt_corner(capsys, action):
    assert main(action + ["--corner", "ss"]) == 1
    error = capsys.readouterr().err
    assert error.startswith("egret: corner ss is not built:")
    assert "no frozen grids" in error


def test_command_line_tables_without_frozen_grids(capsys, ss_settings):
    assert main(["tables", CELL, "--corner", "ss"]) == 1
    error = capsys.readouterr().err
    assert error.startswith("egret: corner ss is not built: no frozen grids for it")
    assert "lib/ss/grids.json is missing" in error
