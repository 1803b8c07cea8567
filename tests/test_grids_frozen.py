# ---------------------------------------------------------------------------
# test_grids_frozen.py  Frozen grids of the built cells
# ---------------------------------------------------------------------------

import json

import pytest

from egret import cells, paths
from egret.characterise import grid

CORNER = "tt"


@pytest.fixture(scope="module")
def frozen():
    return grid.load_grids(paths.grids(CORNER))


@pytest.mark.parametrize("cell", cells.BUILT)
def test_built_cell_has_a_grid_with_no_miss_left(frozen, cell):
    index_1, index_2 = grid.cell_grid(paths.grids(CORNER), cell)
    entry = frozen["cells"][cell]
    assert entry["misses_left"] == [], f"{cell}: the frozen grid still misses {entry['misses_left'][:3]}"
    assert len(index_1) <= grid.MAX_POINTS and len(index_2) <= grid.MAX_POINTS
    assert set(entry["kit_index_1"]) <= set(index_1)
    assert set(entry["kit_index_2"]) <= set(index_2)


@pytest.mark.parametrize("cell", cells.BUILT)
def test_committed_tables_use_the_frozen_grid(cell):
    index_1, index_2 = grid.cell_grid(paths.grids(CORNER), cell)
    tables = json.loads(paths.committed_tables(CORNER, cell).read_text())
    assert tables["index_1"] == index_1
    assert tables["index_2"] == index_2
    assert tables["view"] == frozen_view()


def frozen_view():
    return grid.load_grids(paths.grids(CORNER))["view"]
