# ---------------------------------------------------------------------------
# test_bad_input.py  Bad input stops a step by name
# ---------------------------------------------------------------------------

import json
import shutil

import pytest

from egret import kit, paths
from egret.characterise.__main__ import main
from egret.characterise.engine import Ngspice, Result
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


# ---------------------------------------------------------------------------
# Failed runs
# ---------------------------------------------------------------------------

def _failing_run(error):
    def run(self, template_name, fields, points):
        found = {}
        for point in points:
            found[point.key] = Result(point.key, {}, error)
        return found
    return run


def test_unparsable_measure_names_step_and_cell(monkeypatch, netlist_build):
    monkeypatch.setattr(Ngspice, "run", _failing_run("unparsable value: delay_a = 1.2.3e-9"))
    runner = CellRunner(CELL, build=netlist_build, jobs=1)
    with pytest.raises(StepError, match=f"characterise: {CELL}: .*unparsable value"):
        runner.measure({"Y": [(0.1224745, 0.006164363)]})


def test_failed_run_leaves_built_tables_alone(monkeypatch, netlist_build, tmp_path, capsys):
    grids = tmp_path / "grids.json"
    grid = {"index_1": [0.01, 0.1], "index_2": [0.0005, 0.001]}
    grids.write_text(json.dumps({"cells": {CELL: {"pins": {"Y": grid}}}}))
    target = paths.tables("tt", "c", paths.FRESH, CELL, netlist_build)
    target.parent.mkdir(parents=True)
    target.write_text("earlier tables\n")
    monkeypatch.setattr(Ngspice, "run", _failing_run("no output (ngspice stopped before this point ended)"))
    code = main(["tables", CELL, "--build", str(netlist_build), "--grids", str(grids), "--jobs", "1"])
    assert code == 1
    assert "ngspice stopped before this point ended" in capsys.readouterr().err
    assert target.read_text() == "earlier tables\n"
    assert [path.name for path in target.parent.iterdir()] == [target.name]
