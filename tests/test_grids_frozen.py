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


@pytest.mark.parametrize("cell", cells.NAMES)
def test_built_cell_has_a_grid_with_no_miss_left(frozen, cell):
    grids = grid.cell_grids(paths.grids(CORNER), cell)
    assert sorted(grids) == sorted(cells.get(cell).outputs)
    for pin, (index_1, index_2) in grids.items():
        entry = frozen["cells"][cell]["pins"][pin]
        assert entry["misses_left"] == [], f"{cell} {pin}: the frozen grid still misses {entry['misses_left'][:3]}"
        assert len(index_1) <= grid.MAX_POINTS and len(index_2) <= grid.MAX_POINTS
        assert set(entry["kit_index_1"]) <= set(index_1)
        assert set(entry["kit_index_2"]) <= set(index_2)


@pytest.mark.parametrize("cell", cells.NAMES)
def test_committed_tables_use_the_frozen_grid(cell):
    grids = grid.cell_grids(paths.grids(CORNER), cell)
    tables = json.loads(paths.committed_tables(CORNER, cell).read_text())
    for arc in tables["arcs"]:
        assert (arc["index_1"], arc["index_2"]) == grids[arc["pin"]], f"{cell} {arc['related_pin']}-{arc['pin']}"
    assert tables["view"] == frozen_view()


def frozen_view():
    return grid.load_grids(paths.grids(CORNER))["view"]
