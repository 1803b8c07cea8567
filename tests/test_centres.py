# ---------------------------------------------------------------------------
# test_centres.py  Cell-centre check of the committed tables
# ---------------------------------------------------------------------------

import json

import pytest

from egret.characterise import centres, grid
from egret.errors import EgretError

INDEX_1 = [0.1, 0.3, 0.7]
INDEX_2 = [0.001, 0.004, 0.01]
# every corner differs; 1 ns and 5 ns per pF make the table planar
VALUES = [[1.0 + x + 5.0 * y for y in INDEX_2] for x in INDEX_1]


def _tables(values=VALUES):
    return {"arcs": [{"related_pin": "A", "pin": "Y", "timing_sense": "negative_unate",
                      "index_1": INDEX_1, "index_2": INDEX_2, "cell_rise": values}]}


def _planar(x, y):
    return 1.0 + x + 5.0 * y


def _measured(function):
    return {("A-Y", "rise", x, y): {"delay": function(x, y)} for x, y in centres.cell_centres(INDEX_1, INDEX_2)}


def test_centres_are_off_the_grid_in_both_axes():
    points = centres.cell_centres(INDEX_1, INDEX_2)
    assert len(points) == 4
    assert all(x not in INDEX_1 and y not in INDEX_2 for x, y in points)
    assert (grid.midpoint(0.3, 0.7), grid.midpoint(0.004, 0.01)) in points


def test_planar_table_meets_the_limit():
    lines = centres.compare(_tables(), _measured(_planar), ["A-Y"])
    assert len(lines) == 4
    assert all(abs(line["error_pct"]) < 1e-9 for line in lines)
    assert all(line["excess_ns"] < 0 for line in lines)


def test_axis_centres_pass_and_cell_centre_fails():
    # the cell's four axis centres lie on the plane, its centre 50 ps off it
    x0, x1, y0, y1 = 0.3, 0.7, 0.004, 0.01
    xm, ym = grid.midpoint(x0, x1), grid.midpoint(y0, y1)

    def bumped(x, y):
        return _planar(x, y) + (0.05 if (x, y) == (xm, ym) else 0.0)

    for x, y in ((xm, y0), (xm, y1), (x0, ym), (x1, ym)):
        assert grid.miss(grid.bilinear(INDEX_1, INDEX_2, VALUES, x, y), bumped(x, y)) < 0
    lines = centres.compare(_tables(), _measured(bumped), ["A-Y"])
    top = centres.worst(lines)
    assert (top["slew_ns"], top["load_pf"]) == (xm, ym)
    assert top["excess_ns"] > 0
    assert [line for line in lines if line["excess_ns"] > 0] == [top]


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("past, passes", [(-1e-6, True), (1e-6, False)])
def test_limit_just_past_in_both_directions(sign, past, passes):
    # the floor of 1 ps governs below 40 ps; 2.5% above
    for exact in (0.02, 0.2):
        limit = max(grid.LIMIT_FRACTION * exact, grid.LIMIT_FLOOR_NS)
        measured = _measured(lambda x, y: exact)
        table = _tables([[exact + sign * (limit + past)] * 3] * 3)
        lines = centres.compare(table, measured, ["A-Y"])
        assert all((line["excess_ns"] <= 0) == passes for line in lines)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_in_both_orders(order):
    lines = [{"excess_ns": -0.001, "name": "a"}, {"excess_ns": 0.002, "name": "b"}]
    if order:
        lines.reverse()
    assert centres.worst(lines)["name"] == "b"


def test_worst_of_equal_keeps_the_first():
    lines = [{"excess_ns": 0.001, "name": "a"}, {"excess_ns": 0.001, "name": "b"}]
    assert centres.worst(lines)["name"] == "a"
    assert centres.worst(lines[::-1])["name"] == "b"


def test_missing_ngspice_value_fails():
    measured = _measured(_planar)
    measured.pop(next(iter(measured)))
    with pytest.raises(EgretError, match="no ngspice value for A-Y cell_rise"):
        centres.compare(_tables(), measured, ["A-Y"])


def test_missing_tables_file_fails(tmp_path):
    with pytest.raises(EgretError, match="is missing"):
        centres.read_tables(tmp_path / "nokit.json")


@pytest.mark.parametrize("text, telltale", [("{", "garbled"), ("[]", "no arcs"), ('{"arcs": []}', "no arcs")])
def test_garbled_tables_file_fails(tmp_path, text, telltale):
    path = tmp_path / "cell.json"
    path.write_text(text)
    with pytest.raises(EgretError, match=telltale):
        centres.read_tables(path)


def test_engine_names_follow_the_catalogue():
    mux = {"arcs": [{"related_pin": "S", "pin": "Y", "timing_sense": sense}
                    for sense in ("positive_unate", "negative_unate")]}
    assert centres.engine_names(mux, "sky130_fd_sc_hd__mux2i_2") == ["S-Y/pos", "S-Y/neg"]
    flop = {"arcs": [{"related_pin": "CLK", "pin": "Q", "timing_sense": "non_unate", "timing_type": "rising_edge"}]}
    assert centres.engine_names(flop, "sky130_fd_sc_hd__dfrtp_1") == ["CLK-Q"]
    wrong = {"arcs": [{"related_pin": "A1", "pin": "Y", "timing_sense": "positive_unate"}]}
    with pytest.raises(EgretError, match="no positive_unate arc A1 to Y"):
        centres.engine_names(wrong, "sky130_fd_sc_hd__a21boi_1")


def test_committed_file_reads():
    data = centres.read_tables(centres.paths.ROOT / "lib" / "tt" / "fresh" / "sky130_fd_sc_hd__ha_2.json")
    names = centres.engine_names(data, "sky130_fd_sc_hd__ha_2")
    assert len(names) == len(data["arcs"]) == 6
    assert json.dumps(names).count("/pos") == 2
