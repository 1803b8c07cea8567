# ---------------------------------------------------------------------------
# test_paths.py  Build file locations per corner, view and law
# ---------------------------------------------------------------------------


import pytest

from egret import paths

CELL = "sky130_fd_sc_hd__a21boi_1"


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def test_tables_differ_between_corners():
    assert paths.tables("tt", "c", "law1", CELL) != paths.tables("ss", "c", "law1", CELL)


def test_tables_differ_between_laws():
    assert paths.tables("tt", "c", "law1", CELL) != paths.tables("tt", "c", "law2", CELL)


def test_tables_differ_between_views():
    assert paths.tables("tt", "c", "law1", CELL) != paths.tables("tt", "rc", "law1", CELL)


@pytest.mark.parametrize("law", ["law1", "law2"])
def test_tables_of_fresh_and_aged_differ(law):
    assert paths.tables("tt", "c", paths.FRESH, CELL) != paths.tables("tt", "c", law, CELL)


def test_tables_follow_build_folder(tmp_path):
    path = paths.tables("tt", "rc", "law1", CELL, tmp_path)
    assert path.is_relative_to(tmp_path)
    assert path.name == f"{CELL}.json"
    assert paths.tables("tt", "rc", "law1", CELL).is_relative_to(paths.BUILD)


# ---------------------------------------------------------------------------
# Liberty
# ---------------------------------------------------------------------------

def test_liberty_differs_between_corners():
    assert paths.liberty("tt", "c", "law1", CELL) != paths.liberty("ss", "c", "law1", CELL)


def test_liberty_differs_between_laws():
    assert paths.liberty("tt", "c", "law1", CELL) != paths.liberty("tt", "c", "law2", CELL)


@pytest.mark.parametrize("law", ["law1", "law2"])
def test_liberty_of_fresh_and_aged_differ(law):
    assert paths.liberty("tt", "c", paths.FRESH, CELL) != paths.liberty("tt", "c", law, CELL)


def test_liberty_differs_between_views():
    first = paths.liberty("tt", "c", "law1", CELL)
    second = paths.liberty("tt", "rc", "law1", CELL)
    assert first != second


def test_liberty_follows_build_folder(tmp_path):
    path = paths.liberty("tt", "c", "law1", CELL, build=tmp_path)
    assert path.is_relative_to(tmp_path)
    assert path.suffix == ".lib"


# ---------------------------------------------------------------------------
# Other locations
# ---------------------------------------------------------------------------

def test_extracted_differs_between_views():
    assert paths.extracted("c", CELL) != paths.extracted("rc", CELL)
    assert paths.VIEWS == ("c", "rc")


def test_committed_files_sit_under_lib():
    assert paths.committed_liberty("tt", CELL).is_relative_to(paths.LIB)
    assert paths.committed_tables("tt", CELL).is_relative_to(paths.LIB)
    assert paths.committed_liberty("tt", CELL) != paths.committed_liberty("ss", CELL)
    assert paths.grids("tt") != paths.grids("ss")


def test_runs_are_per_job(tmp_path):
    assert paths.runs("grids", tmp_path) != paths.runs("characterise", tmp_path)
    assert paths.runs("grids", tmp_path).is_relative_to(tmp_path)


def test_shown_is_relative_inside_the_repository(tmp_path):
    assert paths.shown(paths.ROOT / "tests" / "cases" / "bti_shift_table.csv") == "tests/cases/bti_shift_table.csv"
    outside = tmp_path / "x.json"
    assert paths.shown(outside) == str(outside)
