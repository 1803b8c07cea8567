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


# ---------------------------------------------------------------------------
# Ageing change as a refinement criterion
# ---------------------------------------------------------------------------

from egret.aged import delta                       # noqa: E402
from egret.characterise import __main__ as command  # noqa: E402
from egret.errors import StepError                  # noqa: E402

CHANGE_NAME = "sky130_fd_sc_hd__a21boi_1_b336/A1-Y/fall/slew change"


def _change_values(bump):
    """A planar fresh slew and a planar change, the change bumped by bump (ns) at one cell centre."""
    values = _lattice_values(lambda x, y: {"slew": 0.5 + x + 7 * y, CHANGE_NAME: 0.001 + 0.002 * x + 0.01 * y})
    x = grid.midpoint(AXIS_1[1], AXIS_1[2])
    y = grid.midpoint(AXIS_2[0], AXIS_2[1])
    values[(x, y)][CHANGE_NAME] += bump
    return values, x, y


def test_change_limits_follow_the_shift_check():
    assert command.change_limits(CHANGE_NAME) == (delta.LIMIT_FRACTION, delta.LIMIT_FLOOR_NS) == (0.10, 0.0005)
    assert command.change_limits("A1-Y/fall/slew") == (grid.LIMIT_FRACTION, grid.LIMIT_FLOOR_NS) == (0.025, 0.001)


@pytest.mark.parametrize("factor, missed", [(0.99, False), (1.01, True)])
@pytest.mark.parametrize("sign", [1, -1])
def test_change_floor_just_either_side(factor, missed, sign):
    # the change is about 1.5 ps at this centre, so its floor of 0.5 ps is the limit; the
    # grid's own bound (1 ps) would let 0.505 ps pass
    values, x, y = _change_values(0.0)
    exact = values[(x, y)][CHANGE_NAME]
    assert 0.1 * abs(exact) < delta.LIMIT_FLOOR_NS
    values[(x, y)][CHANGE_NAME] = exact - sign * factor * delta.LIMIT_FLOOR_NS
    worst_1, worst_2, where = grid.misses(AXIS_1, AXIS_2, values, command.change_limits)
    assert bool(where) == missed
    if missed:
        assert [(name, at_x, at_y) for _, name, at_x, at_y in where] == [(CHANGE_NAME, x, y)]
    assert grid.misses(AXIS_1, AXIS_2, values) == ({}, {}, [])


@pytest.mark.parametrize("factor, missed", [(0.99, False), (1.01, True)])
@pytest.mark.parametrize("sign", [1, -1])
def test_change_fraction_just_either_side(factor, missed, sign):
    # a change of about 20 ps: 10% of it (2 ps) is the limit, past the floor
    values = _lattice_values(lambda x, y: {"slew": 0.5 + x + 7 * y, CHANGE_NAME: sign * (0.02 + 0.002 * x + 0.01 * y)})
    x = grid.midpoint(AXIS_1[1], AXIS_1[2])
    y = grid.midpoint(AXIS_2[0], AXIS_2[1])
    bilinear = values[(x, y)][CHANGE_NAME]
    exact = bilinear / (1 + delta.LIMIT_FRACTION * factor)
    assert delta.LIMIT_FRACTION * abs(exact) > delta.LIMIT_FLOOR_NS
    values[(x, y)][CHANGE_NAME] = exact
    where = grid.misses(AXIS_1, AXIS_2, values, command.change_limits)[2]
    assert [(name, at_x, at_y) for _, name, at_x, at_y in where] == ([(CHANGE_NAME, x, y)] if missed else [])


def test_refine_grows_for_a_change_alone():
    # the fresh slew is straight, so only the change's curvature along axis 2 adds points
    def evaluate(points):
        return {(x, y): {"slew": 0.5 + x + y, CHANGE_NAME: 0.001 * y * y} for x, y in points}

    index_1, index_2, left = grid.refine(START, START, evaluate, log=lambda line: None,
                                         limits=command.change_limits)
    assert left == []
    assert index_1 == START
    assert len(index_2) > len(START)
    assert grid.refine(START, START, evaluate, log=lambda line: None) == (START, START, [])


FRESH = {("A1-Y", "fall", 0.1, 0.001): {"delay": 0.030, "slew": 0.020},
         ("A1-Y", "rise", 0.1, 0.001): {"delay": 0.040, "slew": 0.050}}


def test_point_values_name_each_change():
    aged = {"b1": {key: {"delay": entry["delay"] + 0.002, "slew": entry["slew"] - 0.001}
                   for key, entry in FRESH.items()}}
    values = command.point_values(FRESH, aged)
    here = values[(0.1, 0.001)]
    assert here["A1-Y/fall/delay"] == 0.030
    assert here["A1-Y/rise/slew"] == 0.050
    assert here["b1/A1-Y/fall/delay change"] == pytest.approx(0.002)
    assert here["b1/A1-Y/rise/slew change"] == pytest.approx(-0.001)
    assert len(here) == 8


@pytest.mark.parametrize("cut", ["point", "slew"])
def test_point_values_missing_aged_value_fails(cut):
    aged = {key: dict(entry) for key, entry in FRESH.items()}
    if cut == "point":
        del aged[("A1-Y", "rise", 0.1, 0.001)]
    else:
        del aged[("A1-Y", "fall", 0.1, 0.001)]["slew"]
    with pytest.raises(StepError) as caught:
        command.point_values(FRESH, {"b1": aged})
    assert caught.value.cell == "b1"


def test_bins_of_another_cell_or_without_law_fail():
    assert command.main(["grids", CELL, "--law", "law1", "--bins", "sky130_fd_sc_hd__nor3_4_b300"]) != 0
    assert command.main(["grids", CELL, "--bins", "sky130_fd_sc_hd__a21boi_1_b336"]) != 0
    assert command.main(["tables", "sky130_fd_sc_hd__a21boi_1_b336", "--law", "law1",
                         "--bins", "sky130_fd_sc_hd__a21boi_1_b336"]) != 0


def test_missing_aged_netlist_fails(tmp_path):
    with pytest.raises(StepError, match="aged netlist missing") as caught:
        command.aged_netlist("sky130_fd_sc_hd__a21boi_1_b336", CELL, "tt", "c", "law1", tmp_path)
    assert caught.value.cell == "sky130_fd_sc_hd__a21boi_1_b336"
    with pytest.raises(StepError, match="not of"):
        command.aged_netlist("sky130_fd_sc_hd__nor3_4_b300", CELL, "tt", "c", "law1")
