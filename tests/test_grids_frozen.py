# ---------------------------------------------------------------------------
# test_grids_frozen.py  Frozen grids of the built cells
# ---------------------------------------------------------------------------

import json

import pytest

from egret import cells, paths
from egret.aged import delta
from egret.characterise import grid
from egret.characterise.__main__ import CHANGE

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
        fresh = [miss for miss in entry["misses_left"] if not miss["table"].endswith(CHANGE)]
        assert fresh == [], f"{cell} {pin}: the frozen grid still misses {fresh[:3]}"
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


@pytest.mark.parametrize("cell", cells.NAMES)
def test_change_missed_at_a_full_grid_leaves_its_arc_out(frozen, cell):
    # a change that still misses when an axis is full must leave the bin's Liberty
    entry = frozen["cells"][cell]
    for pin, grids in entry["pins"].items():
        for miss in grids["misses_left"]:
            if not miss["table"].endswith(CHANGE):
                continue
            name, arc = miss["table"].split("/")[:2]
            assert name in entry["bins"]
            pairs = delta.read_record(name, CORNER, entry["law"])
            related = arc.split("-")[0]
            assert (related, pin) in pairs, f"{name} {arc} misses at a full grid and is not left out"


def test_refined_bins_are_the_committed_ones(frozen):
    refined = {name for entry in frozen["cells"].values() for name in entry.get("bins", [])}
    committed = {path.stem for path in (paths.LIB / CORNER / "law1").glob("*.json")}
    assert refined <= committed
