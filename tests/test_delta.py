# ---------------------------------------------------------------------------
# test_delta.py  Ageing change of the library against ngspice
# ---------------------------------------------------------------------------

import json
import shutil

import pytest
from helpers import extract, rst_problem

from egret import paths
from egret.aged import delta
from egret.aged.delta import (LIMIT_FLOOR_NS, LIMIT_FRACTION, all_points, compare, judge, missed, open_bin,
                              read_tables, report_text, sample_points, worst, wrong_sign)
from egret.aged.netlist import write_aged
from egret.characterise import grid
from egret.errors import EgretError, StepError

CASES  = paths.ROOT / "tests" / "cases" / "delta"
A21BOI = "sky130_fd_sc_hd__a21boi_1"
BIN    = "sky130_fd_sc_hd__a21boi_1_b336"
HA2    = "sky130_fd_sc_hd__ha_2"
FLOP   = "sky130_fd_sc_hd__dfrtp_1"
PS     = 1e-3


# ---------------------------------------------------------------------------
# Bound
# ---------------------------------------------------------------------------

def test_limits():
    assert LIMIT_FRACTION == 0.10
    assert LIMIT_FLOOR_NS == 0.0005


# ngspice changes on the share (10%) side and on the floor (0.5 ps) side of the limit
@pytest.mark.parametrize("spice", [10 * PS, -10 * PS, 1 * PS, -1 * PS])
@pytest.mark.parametrize("direction", [1, -1])
def test_bound_in_both_directions(spice, direction):
    bound = max(LIMIT_FRACTION * abs(spice), LIMIT_FLOOR_NS)
    inside = judge(spice + direction * bound * (1 - 1e-6), spice)
    past = judge(spice + direction * bound * (1 + 1e-6), spice)
    assert inside["excess_ns"] < 0 and not missed(inside)
    assert past["excess_ns"] > 0 and missed(past)


@pytest.mark.parametrize("library_ps, spice_ps, within", [
    (11.01, 10.0, False), (10.99, 10.0, True), (8.99, 10.0, False), (9.01, 10.0, True),
    (-11.01, -10.0, False), (-10.99, -10.0, True),
    (1.51, 1.0, False), (1.49, 1.0, True), (0.49, 1.0, False), (0.51, 1.0, True),
    (5.51, 5.0, False), (5.49, 5.0, True),
])
def test_bound_is_the_larger_of_share_and_floor(library_ps, spice_ps, within):
    row = judge(library_ps * PS, spice_ps * PS)
    assert row["error_ns"] == pytest.approx((library_ps - spice_ps) * PS)
    assert row["limit_ns"] == pytest.approx(max(0.1 * abs(spice_ps), 0.5) * PS)
    assert (row["excess_ns"] <= 0) is within


@pytest.mark.parametrize("library_ps, spice_ps, wrong", [
    (-0.0005, 0.501, True), (-0.0005, 0.499, False),
    (0.0005, -0.501, True), (0.0005, -0.499, False),
    (0.0, 0.501, True), (0.0, 0.499, False),
    (0.3, 0.501, False), (-0.3, -0.501, False),
])
def test_sign_rule_at_the_floor(library_ps, spice_ps, wrong):
    assert wrong_sign(library_ps * PS, spice_ps * PS) is wrong
    row = judge(library_ps * PS, spice_ps * PS)
    assert row["wrong_sign"] is wrong
    if wrong:
        assert missed(row)
    elif abs(library_ps - spice_ps) < 0.5:
        assert not missed(row)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "0.1", True])
def test_non_number_fails(value):
    with pytest.raises(EgretError, match="not a finite number"):
        judge(value, 0.001)
    with pytest.raises(EgretError, match="not a finite number"):
        judge(0.001, value)


def _row(arc, excess, slew=0.1):
    return {"bin": BIN, "arc": arc, "table": "cell_rise", "slew_ns": slew, "load_pf": 0.001, "excess_ns": excess}


SMALL = _row("A1-Y", -0.0004)
LARGE = _row("B1_N-Y", -0.0001)


@pytest.mark.parametrize("rows", [[SMALL, LARGE], [LARGE, SMALL]])
def test_worst_takes_largest_excess(rows):
    assert worst(rows) is LARGE


@pytest.mark.parametrize("flip", [False, True])
def test_worst_tie_keeps_first_in_order(flip):
    first, second = _row("A1-Y", -0.0002, 0.2), _row("A1-Y", -0.0002, 0.3)
    rows = [second, first] if flip else [first, second]
    assert worst(rows) is first
    rows = [_row("A2-Y", -0.0002), _row("A1-Y", -0.0002, 0.9)]
    assert worst(rows if flip else rows[::-1])["arc"] == "A1-Y"


def test_worst_of_nothing_fails():
    with pytest.raises(EgretError, match="no point"):
        worst([])


# ---------------------------------------------------------------------------
# Points
# ---------------------------------------------------------------------------

def frozen(cell):
    return grid.cell_grids(paths.grids("tt"), cell)


@pytest.mark.parametrize("cell", [A21BOI, HA2, FLOP])
def test_every_point_is_off_the_grid(cell):
    for index_1, index_2 in frozen(cell).values():
        for chosen in (sample_points(index_1, index_2), all_points(index_1, index_2)):
            assert chosen
            assert all(x not in index_1 or y not in index_2 for x, y in chosen)
            assert all(index_1[0] < x < index_1[-1] or y not in index_2 for x, y in chosen)


@pytest.mark.parametrize("cell", [A21BOI, HA2, FLOP])
def test_sample_holds_the_last_interval_of_both_axes(cell):
    for index_1, index_2 in frozen(cell).values():
        last_1, last_2 = grid.midpoint(*index_1[-2:]), grid.midpoint(*index_2[-2:])
        chosen = sample_points(index_1, index_2)
        assert (last_1, last_2) in chosen
        assert (last_1, index_2[-1]) in chosen
        assert (index_1[0], last_2) in chosen
        assert (grid.midpoint(*index_1[:2]), grid.midpoint(*index_2[:2])) in chosen
        assert set(chosen) <= set(all_points(index_1, index_2))


def test_sample_is_a_fixed_list():
    index_1, index_2 = frozen(A21BOI)["Y"]
    middle_1, middle_2 = (len(index_1) - 2) // 2, (len(index_2) - 2) // 2

    def centre(index, interval):
        return grid.midpoint(index[interval], index[interval + 1])

    assert sample_points(index_1, index_2) == [
        (centre(index_1, 0), centre(index_2, 0)),
        (centre(index_1, middle_1), centre(index_2, middle_2)),
        (centre(index_1, -2), centre(index_2, -2)),
        (centre(index_1, -2), index_2[-1]),
        (index_1[0], centre(index_2, -2)),
    ]
    assert sample_points(index_1, index_2) == sample_points(list(index_1), list(index_2))


def test_middle_cell_of_an_even_count_is_the_lower():
    assert sample_points([1.0, 2.0, 3.0, 4.0, 5.0], [0.1, 0.2, 0.3])[1] == (2.5, 0.15)
    assert sample_points([1.0, 2.0, 3.0, 4.0], [0.1, 0.2, 0.3, 0.4])[1] == (2.5, 0.25)


def test_all_points_are_every_interval_centre():
    index_1, index_2 = [1.0, 2.0, 4.0], [0.1, 0.3]
    assert all_points(index_1, index_2) == [(1.0, 0.2), (1.5, 0.1), (1.5, 0.2), (1.5, 0.3), (2.0, 0.2),
                                            (3.0, 0.1), (3.0, 0.2), (3.0, 0.3), (4.0, 0.2)]
    index_1, index_2 = frozen(A21BOI)["Y"]
    lattice = (2 * len(index_1) - 1) * (2 * len(index_2) - 1)
    assert len(all_points(index_1, index_2)) == lattice - len(index_1) * len(index_2)


def test_sample_of_a_two_point_grid_has_no_repeats():
    assert sample_points([1.0, 2.0], [0.1, 0.3]) == [(1.5, 0.2), (1.5, 0.3), (1.0, 0.2)]


# ---------------------------------------------------------------------------
# Tables files and the bin's inputs
# ---------------------------------------------------------------------------

def test_read_committed_tables():
    data, arcs = read_tables(paths.LIB / "tt" / "law1" / f"{BIN}.json")
    assert data["cell"] == BIN
    assert sorted(arcs) == [("A1", "Y", "negative_unate"), ("A2", "Y", "negative_unate"),
                            ("B1_N", "Y", "positive_unate")]


@pytest.mark.parametrize("name, message", [
    ("absent.json", "tables file missing: .*absent.json"),
    ("garbled.json", "is not JSON"),
    ("no_arcs.json", "has no arcs"),
    ("arc_twice.json", "lists arc A1-Y .negative_unate. twice"),
])
def test_bad_tables_file_fails(name, message):
    with pytest.raises(EgretError, match=message):
        read_tables(CASES / name)


@pytest.fixture
def library(tmp_path, monkeypatch):
    """A lib folder with a21boi_1's committed files and an empty delta record of b336, and a build folder
    with b336's aged netlist and netlist record."""
    root = tmp_path / "lib"
    (root / "tt" / paths.FRESH).mkdir(parents=True)
    (root / "tt" / "law1").mkdir()
    shutil.copy(paths.grids("tt"), root / "tt")
    shutil.copy(paths.committed_tables("tt", A21BOI), root / "tt" / paths.FRESH)
    shutil.copy(paths.LIB / "tt" / "law1" / f"{BIN}.json", root / "tt" / "law1")
    monkeypatch.setattr(paths, "LIB", root)
    build = tmp_path / "build"
    netlist = paths.aged_netlist("tt", "c", "law1", BIN, build)
    netlist.parent.mkdir(parents=True)
    netlist.write_text(f"* aged netlist stand-in of {BIN}\n")
    aged = json.loads((root / "tt" / "law1" / f"{BIN}.json").read_text())
    record = {"digits": aged["digits"], "shift_table": aged["shift_table"], "scale": {}}
    netlist.with_suffix(".json").write_text(json.dumps(record))
    leaves = delta.record_path("tt", "law1", BIN, root)
    leaves.parent.mkdir()
    leaves.write_text(delta.record_text(BIN, "tt", "law1", "sample", {"rows": []}, "test fixture"))
    return root, build


def test_open_bin(library):
    _, build = library
    opened = open_bin(BIN, "tt", "law1", build)
    assert opened.cell == A21BOI
    assert sorted(opened.names.values()) == ["A1-Y", "A2-Y", "B1_N-Y"]
    assert opened.netlist == paths.aged_netlist("tt", "c", "law1", BIN, build)


def _fails(build, message):
    with pytest.raises(StepError, match=message) as caught:
        open_bin(BIN, "tt", "law1", build)
    assert caught.value.step == "delta" and caught.value.cell == BIN


def test_missing_aged_tables_fails(library):
    root, build = library
    (root / "tt" / "law1" / f"{BIN}.json").unlink()
    _fails(build, f"aged tables file missing: .*law1/{BIN}.json")


def test_missing_fresh_tables_fails(library):
    root, build = library
    (root / "tt" / paths.FRESH / f"{A21BOI}.json").unlink()
    _fails(build, f"fresh tables file missing: .*fresh/{A21BOI}.json")


def test_garbled_aged_tables_fails(library):
    root, build = library
    shutil.copy(CASES / "garbled.json", root / "tt" / "law1" / f"{BIN}.json")
    _fails(build, "aged tables file .* is not JSON")


def test_missing_aged_netlist_fails(library):
    _, build = library
    paths.aged_netlist("tt", "c", "law1", BIN, build).unlink()
    _fails(build, f"aged netlist missing: .*{BIN}.spice .python3 -m egret.aged.netlist {BIN} --law law1 writes it")


def test_aged_netlist_of_other_digits_fails(library):
    _, build = library
    record = paths.aged_netlist("tt", "c", "law1", BIN, build).with_suffix(".json")
    record.write_text(json.dumps({"digits": "006", "shift_table": "tests/cases/bti_shift_table.csv", "scale": {}}))
    _fails(build, "digits 006.* is not the one of")


def test_missing_grid_file_fails(library):
    root, build = library
    (root / "tt" / "grids.json").unlink()
    _fails(build, "no frozen grids")


def _rewrite(root, change):
    path = root / "tt" / "law1" / f"{BIN}.json"
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def test_arc_off_the_frozen_grid_fails(library):
    root, build = library
    _rewrite(root, lambda data: data["arcs"][1]["index_1"].__setitem__(-1, 1.6))
    _fails(build, "A2-Y is not on the frozen grid of Y")


def test_missing_arc_fails(library):
    root, build = library
    _rewrite(root, lambda data: data["arcs"].pop(2))
    _fails(build, "has no arc B1_N-Y")


def test_table_in_one_file_only_fails(library):
    root, build = library
    _rewrite(root, lambda data: data["arcs"][0].pop("fall_transition"))
    _fails(build, "fall_transition is in only one of the two tables files")


def test_fresh_file_of_another_cell_fails(library):
    root, build = library
    path = root / "tt" / paths.FRESH / f"{A21BOI}.json"
    data = json.loads(path.read_text())
    data["cell"] = HA2
    path.write_text(json.dumps(data))
    _fails(build, f"holds cell {HA2}")


@pytest.mark.parametrize("missing", ["tables", "netlist"])
def test_command_fails_naming_what_is_missing(library, capsys, missing):
    root, build = library
    if missing == "tables":
        (root / "tt" / "law1" / f"{BIN}.json").unlink()
        expected = f"aged tables file missing: {root}/tt/law1/{BIN}.json"
    else:
        paths.aged_netlist("tt", "c", "law1", BIN, build).unlink()
        expected = "aged netlist missing"
    assert delta.main([BIN, "--build", str(build), "--report", str(build / "delta.rst")]) == 1
    error = capsys.readouterr().err
    assert f"delta: {BIN}: " in error and expected in error
    assert not (build / "delta.rst").exists()


def test_unbuilt_corner_fails(capsys):
    assert delta.main([BIN, "--corner", "ss"]) == 1
    assert "corner ss is not built" in capsys.readouterr().err


def test_law_without_table_fails(library, capsys):
    _, build = library
    assert delta.main([BIN, "--build", str(build), "--law", "law2"]) == 1
    assert "shift law 'law2' has no committed table" in capsys.readouterr().err


def test_bins_of_another_shift_table_fail(library, tmp_path, capsys):
    _, build = library
    other = tmp_path / "other.csv"
    shutil.copy(paths.ROOT / "tests" / "cases" / "bti_shift_table.csv", other)
    assert delta.main([BIN, "--build", str(build), "--shift-table", str(other)]) == 1
    error = capsys.readouterr().err
    assert f"was built with shift table tests/cases/bti_shift_table.csv, not {other}" in error


def test_bin_named_twice_fails(library, capsys):
    _, build = library
    assert delta.main([BIN, BIN, "--build", str(build)]) == 1
    assert f"bin {BIN} is named twice" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

def exact(opened, points, side):
    """Measured tables that equal a tables file's bilinear values, as an engine would key them."""
    arcs = opened.fresh if side == "fresh" else opened.aged
    found = {}
    for key, arc in arcs.items():
        index_1, index_2 = opened.grids[key[1]]
        for table, edge, kind in delta.TABLES:
            for x, y in points[key[1]]:
                found.setdefault((opened.names[key], edge, x, y), {})[kind] = grid.bilinear(
                    index_1, index_2, arc[table], x, y)
    return found


def push(fresh, aged, key, kind):
    """Make ngspice's change 1.5 times the library's and 1 ps further out, on the same side of zero."""
    library = aged[key][kind] - fresh[key][kind]
    aged[key][kind] += 0.5 * library + (PS if library >= 0 else -PS)


def test_compare_of_exact_values(library):
    _, build = library
    opened = open_bin(BIN, "tt", "law1", build)
    points = {"Y": sample_points(*opened.grids["Y"])}
    rows = compare(opened, points, exact(opened, points, "fresh"), exact(opened, points, "aged"))
    assert len(rows) == 3 * 4 * 5
    assert all(row["error_ns"] == pytest.approx(0, abs=1e-15) and not missed(row) for row in rows)
    assert {row["arc"] for row in rows} == {"A1-Y", "A2-Y", "B1_N-Y"}


def test_compare_finds_a_miss(library):
    _, build = library
    opened = open_bin(BIN, "tt", "law1", build)
    point = sample_points(*opened.grids["Y"])[2]
    points = {"Y": [point]}
    fresh, aged = exact(opened, points, "fresh"), exact(opened, points, "aged")
    push(fresh, aged, ("A2-Y", "fall", *point), "delay")
    rows = compare(opened, points, fresh, aged)
    bad = [row for row in rows if missed(row)]
    assert [(row["arc"], row["table"], row["edge"]) for row in bad] == [("A2-Y", "cell_fall", "fall")]
    assert abs(bad[0]["error_ns"]) > PS and not bad[0]["wrong_sign"]
    assert worst(rows) is bad[0]


def test_compare_fails_on_a_missing_ngspice_value(library):
    _, build = library
    opened = open_bin(BIN, "tt", "law1", build)
    points = {"Y": sample_points(*opened.grids["Y"])[:1]}
    aged = exact(opened, points, "aged")
    aged.pop(("B1_N-Y", "rise", *points["Y"][0]))
    with pytest.raises(StepError, match="B1_N-Y cell_rise at .*: no ngspice value of the aged netlist"):
        compare(opened, points, exact(opened, points, "fresh"), aged)


def test_compare_fails_on_a_grid_point(library):
    _, build = library
    opened = open_bin(BIN, "tt", "law1", build)
    index_1, index_2 = opened.grids["Y"]
    points = {"Y": [(index_1[1], index_2[1])]}
    with pytest.raises(StepError, match="lies on the grid"):
        compare(opened, points, exact(opened, points, "fresh"), exact(opened, points, "aged"))


def test_failed_run_fails_the_command(library, monkeypatch, capsys):
    _, build = library

    def failing(*args, **kwargs):
        raise StepError("characterise", BIN, "A1-Y (no side pins) at slew 0.1 ns, load 0.001 pF: no convergence")

    monkeypatch.setattr(delta, "measure", failing)
    assert delta.main([BIN, "--build", str(build)]) == 1
    assert "no convergence" in capsys.readouterr().err


def test_command_fails_on_a_miss(library, monkeypatch, capsys):
    _, build = library
    opened = open_bin(BIN, "tt", "law1", build)
    points = {"Y": sample_points(*opened.grids["Y"])}
    late = points["Y"][-1]
    fresh = exact(opened, points, "fresh")
    aged = exact(opened, points, "aged")
    push(fresh, aged, ("B1_N-Y", "rise", *late), "slew")
    measured = {"fresh": fresh, "aged": aged}

    def fake(cell, chosen, corner_name, view, build, jobs, netlist=None, subckt=None, log=print):
        assert chosen == points
        return measured["aged" if netlist else "fresh"], 10 * len(chosen["Y"])

    monkeypatch.setattr(delta, "measure", fake)
    report = build / "delta.rst"
    assert delta.main([BIN, "--build", str(build), "--report", str(report)]) == 1
    captured = capsys.readouterr()
    assert f"delta a21boi_1_b336: 60 changes at 5 points, 1 past the bound, 0 of wrong sign" in captured.out
    assert "MISS" in captured.out
    assert "1 of 60 changes miss 10% or 0.5 ps, first" in captured.err
    assert f"B1_N-Y rise_transition at {late[0]:g} ns" in captured.err
    text = report.read_text()
    assert rst_problem(text) == ""
    assert "1 changes miss the bound" in text and "B1_N-Y rise_transition" in text


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def _result(rows):
    return {"rows": rows, "points": 1, "runs": 10, "fresh_runs": 10, "seconds": 1.0}


def test_report():
    first = {"bin": BIN, "arc": "A1-Y", "edge": "fall", "table": "cell_fall", "slew_ns": 0.0165, "load_pf": 0.0008,
             **judge(-1.23 * PS, -1.3 * PS)}
    second = {**first, "table": "fall_transition", **judge(0.25 * PS, 0.1 * PS)}
    text = report_text("python3 -m egret.aged.delta X (on 2026-12-20, 3 s)", {BIN: _result([first, second])},
                       "sample", "tt", "law1")
    assert rst_problem(text) == ""
    assert text.startswith(".. " + "-" * 75 + "\n.. delta.rst ")
    assert ".. Generated by python3 -m egret.aged.delta X (on 2026-12-20, 3 s)." in text
    assert "No change misses the bound." in text
    assert "constraint and pulse-width tables" in text
    # errors of +0.07 and +0.15 ps, and a share of +5.4% for the one past the floor
    counts = {" ".join(line.split()[:-1]): int(line.split()[-1]) for line in text.splitlines()
              if line.startswith("   ") and (" to " in line or "below" in line or "and above" in line)}
    assert counts["0.05 to 0.1"] == 1 and counts["0.1 to 0.2"] == 1
    assert counts["5 to 10"] == 1
    assert sum(counts.values()) == 3
    # the larger error is the nearer to its limit of 0.5 ps
    worst_line = ("The worst point of the run is sky130_fd_sc_hd__a21boi_1_b336 A1-Y fall_transition at 0.0165 ns, "
                  "0.8 fF, library +0.250 ps, ngspice +0.100 ps, error +0.150 ps of limit 0.500 ps.")
    assert worst_line in " ".join(text.split())


# ---------------------------------------------------------------------------
# Arcs left out
# ---------------------------------------------------------------------------

MUX_BIN = "sky130_fd_sc_hd__mux2i_2_b336"


def _change(related, pin, excess_ps, slew=0.1, arc=None, name=BIN):
    """A row against an ngspice change of 10 ps (limit 1 ps), past the limit by excess_ps."""
    return {"bin": name, "arc": arc or f"{related}-{pin}", "related_pin": related, "pin": pin, "edge": "rise",
            "table": "cell_rise", "slew_ns": slew, "load_pf": 0.001, **judge((11 + excess_ps) * PS, 10 * PS)}


@pytest.mark.parametrize("flip", [False, True])
@pytest.mark.parametrize("slews", [(0.1, 0.2), (0.2, 0.1)])
def test_left_out_keeps_the_worst_miss_of_each_arc(flip, slews):
    small, large = _change("A1", "Y", 0.2, slews[0]), _change("A1", "Y", 0.3, slews[1])
    other, within = _change("A2", "Y", 0.1), _change("B1_N", "Y", -0.1)
    rows = [small, large, other, within]
    assert delta.left_out(rows[::-1] if flip else rows) == {("A1", "Y"): large, ("A2", "Y"): other}


@pytest.mark.parametrize("flip", [False, True])
def test_left_out_tie_keeps_the_first_in_order(flip):
    first, second = _change("A1", "Y", 0.2, 0.1), _change("A1", "Y", 0.2, 0.2)
    assert first["excess_ns"] == second["excess_ns"]
    rows = [second, first] if flip else [first, second]
    assert delta.left_out(rows)[("A1", "Y")] is first


def test_left_out_just_past_the_limit():
    past, inside = _change("A1", "Y", 1e-6), _change("A2", "Y", -1e-6)
    assert past["excess_ns"] > 0 >= inside["excess_ns"]
    assert set(delta.left_out([past, inside])) == {("A1", "Y")}
    assert delta.left_out([inside]) == {}


@pytest.mark.parametrize("flip", [False, True])
def test_left_out_takes_both_halves_of_a_non_unate_arc(flip):
    positive = _change("S", "Y", 0.4, arc="S-Y/pos", name=MUX_BIN)
    negative = _change("S", "Y", 0.6, arc="S-Y/neg", name=MUX_BIN)
    rows = [negative, positive] if flip else [positive, negative]
    assert delta.left_out(rows) == {("S", "Y"): negative}


def test_record_round_trip(tmp_path):
    rows = [_change("B1_N", "Y", -0.1), _change("A1", "Y", 0.25), _change("A1", "Y", 0.1, 0.2)]
    text = delta.record_text(BIN, "tt", "law1", "sample", {"rows": rows}, "python3 -m egret.aged.delta X")
    path = delta.record_path("tt", "law1", BIN, tmp_path)
    assert path == tmp_path / "tt" / "law1" / "delta" / f"{BIN}.json"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    assert delta.read_record(BIN, "tt", "law1", tmp_path) == {("A1", "Y")}
    data = json.loads(text)
    assert (data["bin"], data["corner"], data["law"], data["points"]) == (BIN, "tt", "law1", "sample")
    assert (data["changes"], data["misses"]) == (3, 2)
    assert data["left_out"] == [{"related_pin": "A1", "pin": "Y", "arc": "A1-Y", "table": "cell_rise",
                                 "slew_ns": 0.1, "load_pf": 0.001, "library_ps": 11.25, "ngspice_ps": 10.0,
                                 "error_ps": 1.25, "limit_ps": 1.0}]


def _entry(**fields):
    return {"related_pin": "A1", "pin": "Y", **fields}


RECORD_FAULTS = {
    "garbled":       (None, "is garbled"),
    "list":          ([], r"is garbled \(no left_out list\)"),
    "no_list":       ({"bin": BIN, "corner": "tt", "law": "law1"}, r"is garbled \(no left_out list\)"),
    "object_list":   ({"bin": BIN, "corner": "tt", "law": "law1", "left_out": {}}, r"is garbled \(no left_out list\)"),
    "other_bin":     ({"bin": BIN[:-3] + "006", "corner": "tt", "law": "law1", "left_out": []}, "is garbled .it is the record of bin .*_b006"),
    "other_corner":  ({"bin": BIN, "corner": "ss", "law": "law1", "left_out": []}, "is garbled .it is the record of bin .*, corner ss"),
    "other_law":     ({"bin": BIN, "corner": "tt", "law": "law2", "left_out": []}, "is garbled .it is the record of bin .*, law law2"),
    "no_pin":        ({"bin": BIN, "corner": "tt", "law": "law1", "left_out": [{"related_pin": "A1"}]},
                      "is garbled .an arc without related_pin, pin, table"),
    "number_pin":    ({"bin": BIN, "corner": "tt", "law": "law1", "left_out": [_entry(pin=3)]},
                      "is garbled .an arc without related_pin, pin, table"),
    "string_entry":  ({"bin": BIN, "corner": "tt", "law": "law1", "left_out": ["A1-Y"]},
                      "is garbled .an arc without related_pin, pin, table"),
}


@pytest.mark.parametrize("data, message", list(RECORD_FAULTS.values()), ids=list(RECORD_FAULTS))
def test_bad_record_fails(data, message, tmp_path):
    path = delta.record_path("tt", "law1", BIN, tmp_path)
    path.parent.mkdir(parents=True)
    if data is None:
        shutil.copy(CASES / "garbled.json", path)
    else:
        path.write_text(json.dumps(data))
    with pytest.raises(StepError, match=f"record .*{BIN}.json {message}") as caught:
        delta.read_record(BIN, "tt", "law1", tmp_path)
    assert caught.value.step == "delta" and caught.value.cell == BIN


def test_missing_record_fails(tmp_path):
    with pytest.raises(StepError, match=f"record .*law1/delta/{BIN}.json is missing .python3 -m egret.aged.delta "
                                        f"{BIN} --record writes it") as caught:
        delta.read_record(BIN, "tt", "law1", tmp_path)
    assert caught.value.cell == BIN


def test_failed_is_a_miss_still_written():
    miss, within = _change("A1", "Y", 0.1), _change("A2", "Y", -0.1)
    assert delta.failed(miss) and not delta.failed(within)
    assert not delta.failed({**miss, "left_out": True})
    assert delta.failed({**miss, "left_out": False})
    assert not delta.failed({**within, "left_out": True})


def _stand_in(monkeypatch, rows):
    """check() on one bin whose comparison gives rows; the calls of measure are counted."""
    opened = delta.Bin(BIN, A21BOI, "c", {}, {}, {"Y": ([0.01, 1.5], [0.0005, 0.08])}, {}, None)
    calls = []

    def measure(*args, **kwargs):
        calls.append(args)
        return {}, 10

    monkeypatch.setattr(delta, "open_bin", lambda *args: opened)
    monkeypatch.setattr(delta, "measure", measure)
    monkeypatch.setattr(delta, "compare", lambda *args: [dict(row) for row in rows])
    return calls


def _check(lib, record=False):
    lines = []
    results = delta.check([BIN], which={"Y": [(0.1, 0.001)]}, log=lines.append, record=record, lib=lib)
    return results[BIN]["rows"], lines[-1]


def _write_record(lib, rows):
    path = delta.record_path("tt", "law1", BIN, lib)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(delta.record_text(BIN, "tt", "law1", "sample", {"rows": rows}, "test"))


MISSES = [_change("A1", "Y", 0.3), _change("A1", "Y", -0.2, 0.2), _change("A2", "Y", 0.1), _change("B1_N", "Y", -0.1)]


def test_check_marks_the_arcs_of_the_record(tmp_path, monkeypatch):
    _stand_in(monkeypatch, MISSES)
    _write_record(tmp_path, MISSES[:2])
    rows, verdict = _check(tmp_path)
    assert [row["left_out"] for row in rows] == [True, True, False, False]
    assert [row["arc"] for row in rows if delta.failed(row)] == ["A2-Y"]
    assert verdict.endswith(": MISS (left out: A1-Y)")


def test_check_with_record_leaves_out_every_miss(tmp_path, monkeypatch):
    _stand_in(monkeypatch, MISSES)
    rows, verdict = _check(tmp_path, record=True)
    assert [row["left_out"] for row in rows] == [True, True, True, False]
    assert not any(delta.failed(row) for row in rows)
    assert verdict.endswith(": PASS (left out: A1-Y, A2-Y)")
    assert not (tmp_path / "tt").exists()


def test_check_without_record_fails_before_ngspice(tmp_path, monkeypatch):
    calls = _stand_in(monkeypatch, MISSES)
    with pytest.raises(StepError, match="record .* is missing"):
        _check(tmp_path)
    assert calls == []


def test_command_writes_and_reads_the_record(library, monkeypatch, capsys):
    root, _ = library
    _stand_in(monkeypatch, MISSES)
    assert delta.main([BIN]) == 1
    assert "2 of 4 changes miss 10% or 0.5 ps" in capsys.readouterr().err
    assert delta.main([BIN, "--record"]) == 0
    path = delta.record_path("tt", "law1", BIN, root)
    assert f"delta: {path}" in capsys.readouterr().out
    data = json.loads(path.read_text())
    assert data["generator"].startswith(f"python3 -m egret.aged.delta {BIN} --corner tt --law law1 --points sample "
                                        f"--record (on ")
    assert [entry["arc"] for entry in data["left_out"]] == ["A1-Y", "A2-Y"]
    assert delta.main([BIN]) == 0
    assert ": PASS (left out: A1-Y, A2-Y)" in capsys.readouterr().out


def test_report_names_the_arcs_left_out():
    rows = [{**_change("A1", "Y", 0.3), "left_out": True}, {**_change("A2", "Y", 0.1), "left_out": False}]
    text = report_text("python3 -m egret.aged.delta X (on 2026-12-20, 3 s)", {BIN: _result(rows)},
                       "sample", "tt", "law1")
    assert rst_problem(text) == ""
    section = " ".join(text[text.index("4 Misses"):].split())
    assert "the bin's record under lib/tt/law1/delta names it with its worst miss. 2 changes miss the bound" \
        in section
    assert "A1-Y cell_rise at 0.1 ns, 1 fF, library +11.300 ps" in section
    assert "error +1.300 ps of limit 1.000 ps, arc left out" in section
    assert "error +1.100 ps of limit 1.000 ps, arc still in the written Liberty" in section


# ---------------------------------------------------------------------------
# One bin in ngspice
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = extract(tmp_path_factory.mktemp("build"), A21BOI)
    write_aged(A21BOI, "336", "law1", build=folder, jobs=2)
    index_1, index_2 = grid.cell_grids(paths.grids("tt"), A21BOI)["Y"]
    point = sample_points(index_1, index_2)[2]
    lines = []
    return delta.check([BIN], which={"Y": [point]}, build=folder, jobs=2, log=lines.append), point, lines


def test_one_point_in_ngspice(measured):
    results, point, lines = measured
    result = results[BIN]
    assert result["runs"] == 10 and result["fresh_runs"] == 10
    rows = result["rows"]
    assert len(rows) == 12
    assert {(row["slew_ns"], row["load_pf"]) for row in rows} == {point}
    assert any(line.startswith("delta a21boi_1_b336: 12 changes at 1 points") for line in lines)


def test_library_change_is_the_difference_of_the_committed_tables(measured):
    results, (x, y), _ = measured
    fresh = read_tables(paths.committed_tables("tt", A21BOI))[1]
    aged = read_tables(paths.LIB / "tt" / "law1" / f"{BIN}.json")[1]
    row = next(row for row in results[BIN]["rows"] if (row["arc"], row["table"]) == ("A1-Y", "cell_rise"))
    arc = ("A1", "Y", "negative_unate")
    index_1, index_2 = aged[arc]["index_1"], aged[arc]["index_2"]
    assert row["library_ns"] == pytest.approx(grid.bilinear(index_1, index_2, aged[arc]["cell_rise"], x, y)
                                              - grid.bilinear(index_1, index_2, fresh[arc]["cell_rise"], x, y))


def test_one_point_within_the_bound(measured):
    results, _, _ = measured
    # b336 slows A1 and A2 to Y rise through its shifted pfets
    rises = [row for row in results[BIN]["rows"] if row["table"] == "cell_rise" and row["arc"] != "B1_N-Y"]
    assert all(row["spice_ns"] > LIMIT_FLOOR_NS for row in rises)
    assert [row for row in results[BIN]["rows"] if missed(row)] == []


# ---------------------------------------------------------------------------
# Committed records
# ---------------------------------------------------------------------------

COMMITTED = sorted(path.stem for path in (paths.LIB / "tt" / "law1").glob("*.json"))


@pytest.mark.parametrize("name", COMMITTED)
def test_committed_bin_has_a_record_named_on_pending(name):
    pairs = delta.read_record(name, "tt", "law1")
    data = json.loads(delta.record_path("tt", "law1", name).read_text())
    assert data["points"] in ("sample", "all")
    assert data["generator"].startswith("python3 -m egret.aged.delta ")
    rows = {line.split(None, 1)[0]: line for line in (paths.ROOT / "signoff" / "pending").read_text().splitlines()
            if line and not line.startswith("#")}
    for entry in data["left_out"]:
        assert (entry["related_pin"], entry["pin"]) in pairs
        named = f"{name.removeprefix('sky130_fd_sc_hd__')} {entry['related_pin']} to {entry['pin']} " \
                f"({entry['table']} {entry['error_ps']:+.3f} ps of {entry['limit_ps']:.3f} ps"
        assert named in rows.get("egret:aged:left_out", ""), f"signoff/pending does not name {named}"
