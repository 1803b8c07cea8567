# ---------------------------------------------------------------------------
# test_grid.py  Bilinear lookup and grid refinement
# ---------------------------------------------------------------------------

import math

import pytest

from egret import paths
from egret.characterise import grid
from egret.errors import EgretError

CASES = paths.ROOT / "tests" / "cases" / "grid"
CELL  = "sky130_fd_sc_hd__a21boi_1"

# 3x4 table, every entry different
INDEX_1 = [0.1, 0.2, 0.4]
INDEX_2 = [1.0, 2.0, 4.0, 8.0]
VALUES  = [[1.0,  4.0,  9.0, 16.0],
           [2.0,  7.0,  3.0, 11.0],
           [5.0, 13.0,  6.0,  8.0]]

# lattice for misses()
AXIS_1 = [0.01, 0.05, 0.2, 0.5]
AXIS_2 = [0.001, 0.01, 0.05]


def _lookup(x, y, values=VALUES):
    return grid.bilinear(INDEX_1, INDEX_2, values, x, y)


def _planar(x, y):
    return {"delay": 1 + 2 * x + 3 * y + 4 * x * y, "slew": 0.5 + x + 7 * y}


def _lattice_values(function, index_1=AXIS_1, index_2=AXIS_2):
    return {(x, y): function(x, y) for x in grid.lattice(index_1) for y in grid.lattice(index_2)}


class Evaluator:
    """Synthetic evaluate for refine() that records every point asked for."""

    def __init__(self, function):
        self.function = function
        self.asked = []

    def __call__(self, points):
        self.asked += points
        return {(x, y): {"delay": self.function(x, y)} for x, y in points}


# ---------------------------------------------------------------------------
# Bilinear lookup
# ---------------------------------------------------------------------------

def test_case_entries_all_differ():
    entries = [value for row in VALUES for value in row]
    assert len(entries) == len(set(entries)) == 12


def test_exact_at_every_grid_point():
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            assert _lookup(x, y) == pytest.approx(VALUES[i][j], abs=1e-12)


def test_cell_centres_average_their_corners():
    for i in range(len(INDEX_1) - 1):
        for j in range(len(INDEX_2) - 1):
            x = (INDEX_1[i] + INDEX_1[i + 1]) / 2
            y = (INDEX_2[j] + INDEX_2[j + 1]) / 2
            corners = VALUES[i][j] + VALUES[i + 1][j] + VALUES[i][j + 1] + VALUES[i + 1][j + 1]
            assert _lookup(x, y) == pytest.approx(corners / 4)


def test_last_interval_of_each_axis():
    assert _lookup(0.3, 2.0) == pytest.approx((7.0 + 13.0) / 2)
    assert _lookup(0.2, 6.0) == pytest.approx((3.0 + 11.0) / 2)
    assert _lookup(0.35, 7.0) == pytest.approx(7.875)


def test_hand_computed_point():
    # u = 0.25 between 0.2 and 0.4, v = 0.75 between 4 and 8
    assert _lookup(0.25, 7.0) == pytest.approx(8.625)


@pytest.mark.parametrize("x, y", [(0.09, 2.0), (0.41, 2.0), (0.2, 0.5), (0.2, 8.5), (0.05, 9.0)])
def test_outside_index_fails(x, y):
    with pytest.raises(EgretError, match="outside"):
        _lookup(x, y)


@pytest.mark.parametrize("index_1, index_2", [
    ([0.1, 0.1, 0.4], INDEX_2),
    ([0.1, 0.4, 0.2], INDEX_2),
    (INDEX_1, [1.0, 2.0, 2.0, 8.0]),
    (INDEX_1, [8.0, 4.0, 2.0, 1.0]),
])
def test_non_increasing_index_fails(index_1, index_2):
    with pytest.raises(EgretError, match="not increasing"):
        grid.bilinear(index_1, index_2, VALUES, 0.2, 4.0)


@pytest.mark.parametrize("values", [
    VALUES[:2],
    [row[:3] for row in VALUES],
    VALUES[:2] + [VALUES[2][:3]],
    [list(row) for row in zip(*VALUES)],
])
def test_wrong_shape_table_fails(values):
    with pytest.raises(EgretError, match="shape"):
        _lookup(0.2, 4.0, values)


# ---------------------------------------------------------------------------
# Miss against the limit
# ---------------------------------------------------------------------------

# above 40 ps the 2.5% share sets the limit, below it the 1 ps floor
@pytest.mark.parametrize("exact, limit", [
    (0.1,   0.0025),
    (-0.1,  0.0025),
    (0.02,  0.001),
    (-0.02, 0.001),
    (0.04,  0.001),
])
@pytest.mark.parametrize("sign", [1, -1])
def test_miss_limit(exact, limit, sign):
    assert grid.miss(exact + sign * 0.99 * limit, exact) < 0
    assert grid.miss(exact + sign * 1.01 * limit, exact) > 0
    assert grid.miss(exact + sign * 1.2 * limit, exact) == pytest.approx(0.2 * limit)


def test_miss_of_non_finite_fails():
    with pytest.raises(EgretError):
        grid.miss(math.nan, 0.1)
    with pytest.raises(EgretError):
        grid.miss(0.1, math.inf)


# ---------------------------------------------------------------------------
# Misses over a lattice
# ---------------------------------------------------------------------------

def test_lattice_adds_interval_centres():
    assert grid.lattice([1.0, 2.0, 4.0]) == [1.0, 1.5, 2.0, 3.0, 4.0]


def test_planar_table_has_no_misses():
    assert grid.misses(AXIS_1, AXIS_2, _lattice_values(_planar)) == ({}, {}, [])


@pytest.mark.parametrize("interval", [0, 1, 2])
def test_bump_on_axis_1(interval):
    values = _lattice_values(_planar)
    x = grid.midpoint(AXIS_1[interval], AXIS_1[interval + 1])
    y = AXIS_2[1]
    values[(x, y)]["delay"] += 0.5

    worst_1, worst_2, where = grid.misses(AXIS_1, AXIS_2, values)
    assert list(worst_1) == [interval]
    assert worst_2 == {}
    assert [(name, at_x, at_y) for _, name, at_x, at_y in where] == [("delay", x, y)]
    assert worst_1[interval] == pytest.approx(where[0][0])


@pytest.mark.parametrize("interval", [0, 1])
def test_bump_on_axis_2(interval):
    values = _lattice_values(_planar)
    x = AXIS_1[2]
    y = grid.midpoint(AXIS_2[interval], AXIS_2[interval + 1])
    values[(x, y)]["slew"] -= 0.5

    worst_1, worst_2, where = grid.misses(AXIS_1, AXIS_2, values)
    assert worst_1 == {}
    assert list(worst_2) == [interval]
    assert [(name, at_x, at_y) for _, name, at_x, at_y in where] == [("slew", x, y)]


def test_bump_at_cell_centre_counts_on_both_axes():
    values = _lattice_values(_planar)
    x = grid.midpoint(AXIS_1[1], AXIS_1[2])
    y = grid.midpoint(AXIS_2[0], AXIS_2[1])
    values[(x, y)]["delay"] += 0.5

    worst_1, worst_2, _ = grid.misses(AXIS_1, AXIS_2, values)
    assert list(worst_1) == [1]
    assert list(worst_2) == [0]


# ---------------------------------------------------------------------------
# Refinement
# ---------------------------------------------------------------------------

START = [1.0, 2.0, 4.0]


def test_refine_keeps_a_grid_that_meets_the_limit():
    evaluate = Evaluator(lambda x, y: 1 + 2 * x + 3 * y + 4 * x * y)
    index_1, index_2, left = grid.refine(START, START, evaluate, log=lambda line: None)
    assert (index_1, index_2, left) == (START, START, [])
    assert len(evaluate.asked) == 5 * 5


@pytest.mark.parametrize("axis", [1, 2])
def test_refine_grows_only_the_curved_axis(axis):
    if axis == 1:
        evaluate = Evaluator(lambda x, y: x * x + y)
    else:
        evaluate = Evaluator(lambda x, y: x + y * y)
    index_1, index_2, left = grid.refine(START, START, evaluate, log=lambda line: None)
    curved, straight = (index_1, index_2) if axis == 1 else (index_2, index_1)
    assert left == []
    assert len(curved) > len(START)
    assert straight == START, f"straight axis {axis % 2 + 1} grew to {straight}"


@pytest.mark.parametrize("axis", [1, 2])
def test_refine_stops_when_no_miss_remains(axis):
    if axis == 1:
        function = lambda x, y: x * x + y
    else:
        function = lambda x, y: x + y * y
    evaluate = Evaluator(function)
    lines = []
    index_1, index_2, left = grid.refine(START, START, evaluate, log=lines.append)
    assert left == []
    assert lines[-1].endswith(": 0 misses")

    values = _lattice_values(lambda x, y: {"delay": function(x, y)}, index_1, index_2)
    assert grid.misses(index_1, index_2, values) == ({}, {}, [])
    assert len(evaluate.asked) == len(set(evaluate.asked)) == len(values)


def test_refine_never_passes_the_point_limit():
    evaluate = Evaluator(lambda x, y: math.sin(40 * x) + math.sin(30 * y))
    index_1, index_2, left = grid.refine([0.1, 1.0], [0.1, 1.0], evaluate, log=lambda line: None)
    assert len(index_1) == len(index_2) == grid.MAX_POINTS == 13
    assert left
    assert len(evaluate.asked) == len(set(evaluate.asked))


def test_refine_with_smaller_limit():
    evaluate = Evaluator(lambda x, y: math.sin(40 * x) + math.sin(30 * y))
    index_1, index_2, left = grid.refine([0.1, 1.0], [0.1, 1.0], evaluate, limit=5, log=lambda line: None)
    assert len(index_1) == len(index_2) == 5
    assert left


def test_refine_fails_on_short_evaluate():
    def evaluate(points):
        return {(x, y): {"delay": x + y} for x, y in points[1:]}

    with pytest.raises(EgretError, match="no value"):
        grid.refine(START, START, evaluate, log=lambda line: None)


# ---------------------------------------------------------------------------
# Frozen grid file
# ---------------------------------------------------------------------------

def test_cell_grids_reads_good_file():
    (pin, (index_1, index_2)), = grid.cell_grids(CASES / "good.json", CELL).items()
    assert pin == "Y"
    assert index_1 == [0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5]
    assert len(index_2) == 7
    assert grid.load_grids(CASES / "good.json")["corner"] == "tt"


def test_cell_grids_takes_thirteen_values():
    _, index_2 = grid.cell_grids(CASES / "thirteen_values.json", CELL)["Y"]
    assert len(index_2) == 13


@pytest.mark.parametrize("name, cell, telltale", [
    ("absent.json",          CELL,                      "missing"),
    ("not_json.json",        CELL,                      "not JSON"),
    ("no_cells.json",        CELL,                      "no 'cells'"),
    ("good.json",            "sky130_fd_sc_hd__nor3_4", "no frozen grid"),
    ("one_value.json",       CELL,                      "2 to 13 values"),
    ("fourteen_values.json", CELL,                      "2 to 13 values"),
    ("zero.json",            CELL,                      "not a positive number"),
    ("decreasing.json",      CELL,                      "not increasing"),
    ("no_pins.json",         CELL,                      "no grid per output pin"),
])
def test_cell_grids_fault_fails(name, cell, telltale):
    path = CASES / name
    assert path.exists() == (name != "absent.json")
    with pytest.raises(EgretError, match=telltale):
        grid.cell_grids(path, cell)


# json reads NaN, and NaN passes both the sign and the order comparisons
def test_cell_grids_rejects_nan():
    with pytest.raises(EgretError):
        grid.cell_grids(CASES / "nan.json", CELL)
