# ---------------------------------------------------------------------------
# test_constraint_check.py  Dense reference check of constraint tables
# ---------------------------------------------------------------------------

import json
import subprocess
import sys

import pytest

from egret import paths
from egret.characterise import constraint_check, sequential
from egret.characterise.constraint_check import LIMIT_FLOOR_NS, LIMIT_FRACTION, chosen, excess, read_tables, worst
from egret.errors import EgretError

CASES = paths.ROOT / "tests" / "cases" / "sequential"
GOOD  = CASES / "tables.json"


def _run(*args):
    return subprocess.run([sys.executable, "-m", "egret.characterise.constraint_check", *map(str, args)],
                          cwd=paths.ROOT, capture_output=True, text=True)


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

# dense values on the relative (5%) and on the absolute (2 ps) side of the limit
@pytest.mark.parametrize("dense", [0.3, -0.3, 0.01, -0.01])
@pytest.mark.parametrize("direction", [1, -1])
def test_limit_in_both_directions(dense, direction):
    limit = max(LIMIT_FRACTION * abs(dense), LIMIT_FLOOR_NS)
    inside = dense + direction * limit * (1 - 1e-6)
    past = dense + direction * limit * (1 + 1e-6)
    assert excess(inside, dense) < 0
    assert excess(past, dense) > 0


def test_limit_is_the_larger_of_share_and_floor():
    assert LIMIT_FRACTION == 0.05 and LIMIT_FLOOR_NS == 0.002
    assert excess(0.1 + 0.0049, 0.1) < 0
    assert excess(0.1 + 0.0051, 0.1) > 0
    assert excess(0.02 + 0.0019, 0.02) < 0
    assert excess(0.02 + 0.0021, 0.02) > 0


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "0.1", True])
def test_non_number_fails(value):
    with pytest.raises(EgretError, match="not a finite number"):
        excess(value, 0.1)


SMALL = {"name": "hold_rising rise", "excess": -0.004}
LARGE = {"name": "setup_rising fall", "excess": 0.001}


@pytest.mark.parametrize("order", [(SMALL, LARGE), (LARGE, SMALL)])
def test_worst_takes_largest_excess(order):
    assert worst(list(order)) is LARGE


@pytest.mark.parametrize("order", [0, 1])
def test_worst_tie_keeps_first_name(order):
    first = {"name": "a", "excess": 0.0}
    second = {"name": "b", "excess": 0.0}
    lines = [first, second] if order == 0 else [second, first]
    assert worst(lines) is first


def test_worst_of_nothing_fails():
    with pytest.raises(EgretError):
        worst([])


# ---------------------------------------------------------------------------
# Tables file
# ---------------------------------------------------------------------------

def test_case_file_gives_two_entries_per_table_and_edge():
    entries = chosen(read_tables(GOOD))
    names = [(check.timing_type, check.pin, edge) for check, edge, *_ in entries]
    expected = [("setup_rising", "D", "rise"), ("setup_rising", "D", "fall"),
                ("hold_rising", "D", "rise"), ("hold_rising", "D", "fall"),
                ("recovery_rising", "RESET_B", "rise"), ("removal_rising", "RESET_B", "rise"),
                ("min_pulse_width", "CLK", "rise"), ("min_pulse_width", "CLK", "fall"),
                ("min_pulse_width", "RESET_B", "fall")]
    assert names == [name for name in expected for _ in range(2)]
    assert [entry[6] for entry in entries] == [True, False] * len(expected)
    data = json.loads(GOOD.read_text())

    # on the grid: first related slew, middle constrained slew
    setup = entries[0]
    assert setup[2:5] == (0.01, 0.5, 0.0005)
    assert setup[5] == data["constraints"][0]["rise_constraint"][0][1]

    # off the grid: centre of the first cell, bilinear of its four corners
    between = entries[1]
    table = data["constraints"][0]
    assert between[2:4] == ((table["index_1"][0] + table["index_1"][1]) / 2,
                            (table["index_2"][0] + table["index_2"][1]) / 2)
    corners = [table["rise_constraint"][i][j] for i in (0, 1) for j in (0, 1)]
    assert between[5] == pytest.approx(sum(corners) / 4)

    pulse, pulse_between = entries[12], entries[13]
    assert pulse[2:5] == (0.5, None, 0.0005)
    assert pulse[5] == data["constraints"][4]["rise_constraint"][1]
    widths = data["constraints"][4]["rise_constraint"]
    assert pulse_between[3] is None
    assert pulse_between[5] == pytest.approx((widths[0] + widths[1]) / 2)
    assert all(check in sequential.CHECKS for check, *_ in entries)


def test_grid_entries_alone_are_the_gated_ones():
    every = chosen(read_tables(GOOD))
    on_grid = chosen(read_tables(GOOD), between=False)
    assert on_grid == [entry for entry in every if entry[6]]
    assert len(on_grid) == 9


def test_missing_file_fails(tmp_path):
    done = _run(tmp_path / "absent.json")
    assert done.returncode != 0
    assert "tables file missing" in done.stderr


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text(GOOD.read_text()[:-200])
    done = _run(garbled)
    assert done.returncode != 0
    assert "is not JSON" in done.stderr


@pytest.mark.parametrize("key", ["cell", "corner", "view", "law", "constraints"])
def test_file_without_a_section_fails(tmp_path, key):
    data = json.loads(GOOD.read_text())
    del data[key]
    path = tmp_path / "cut.json"
    path.write_text(json.dumps(data))
    done = _run(path)
    assert done.returncode != 0
    assert f"has no {key}" in done.stderr


@pytest.mark.parametrize("change, telltale", [
    (lambda data: data["constraints"][0].pop("index_2"),                 "no index_2"),
    (lambda data: data["constraints"][0].__setitem__("rise_constraint", [[0.1]]), "no rise_constraint entry"),
    (lambda data: data["constraints"][4].pop("load_pf"),                 "no load_pf"),
    (lambda data: data["constraints"][1].__setitem__("timing_type", "skew_rising"), "no constraint"),
])
def test_garbled_table_fails(tmp_path, change, telltale):
    data = json.loads(GOOD.read_text())
    change(data)
    path = tmp_path / "changed.json"
    path.write_text(json.dumps(data))
    with pytest.raises(EgretError, match=telltale):
        chosen(read_tables(path))


def test_missing_netlist_fails(tmp_path):
    done = _run(GOOD, "--build", tmp_path)
    assert done.returncode != 0
    assert "netlist missing" in done.stderr


def test_aged_file_needs_its_base_cell(tmp_path):
    data = json.loads(GOOD.read_text())
    data["law"] = "law1"
    data["cell"] = "sky130_fd_sc_hd__dfrtp_1_b000"
    with pytest.raises(EgretError, match="base_cell"):
        constraint_check.netlist_of(data, tmp_path)


# ---------------------------------------------------------------------------
# What gates
# ---------------------------------------------------------------------------

def _line(name, excess, on_grid):
    return {"name": name, "table": 0.1, "dense": 0.1, "state": "", "excess": excess, "limit": 0.005,
            "on_grid": on_grid}


@pytest.mark.parametrize("lines, code", [
    ([_line("a", -0.001, True), _line("b", 0.004, False)], 0),
    ([_line("a", 0.0001, True), _line("b", -0.004, False)], 1),
    ([_line("a", -0.0001, True), _line("b", -0.004, False)], 0),
])
def test_only_entries_on_the_grid_gate(monkeypatch, capsys, lines, code):
    monkeypatch.setattr(constraint_check, "check", lambda *args, **kwargs: lines)
    assert constraint_check.main([str(GOOD)]) == code
    if code == 0 and lines[1]["excess"] > 0:
        assert "worst between points: b" in capsys.readouterr().out


def test_grid_option_runs_no_entry_between_points(monkeypatch, capsys):
    seen = {}

    def fake(*args, **kwargs):
        seen["between"] = kwargs["between"]
        return [_line("a", -0.001, True)]

    monkeypatch.setattr(constraint_check, "check", fake)
    assert constraint_check.main([str(GOOD), "--entries", "grid"]) == 0
    assert seen["between"] is False
    out = capsys.readouterr().out
    assert "entries between points not run" in out and "worst between points" not in out
    assert constraint_check.main([str(GOOD)]) == 0
    assert seen["between"] is True
