# ---------------------------------------------------------------------------
# test_stress.py  Shift table, stress levels, binning and bin codes
# ---------------------------------------------------------------------------

import itertools
import math

import pytest

from egret import cells, paths
from egret.errors import EgretError
from egret.stress import law, levels
from egret.stress.__main__ import report_text

TABLE  = paths.ROOT / "tests" / "cases" / "bti_shift_table.csv"
REPORT = paths.ROOT / "reports" / "stress.rst"
CASES  = paths.ROOT / "tests" / "cases" / "stress"

A21BOI = "sky130_fd_sc_hd__a21boi_1"
DFRTP  = "sky130_fd_sc_hd__dfrtp_1"

ROUNDING_MV    = 0.00005
INNER_LIMIT_MV = 3.7
OUTER_LIMIT_MV = 9.7
INNER_P        = [index / 100 for index in range(1, 100)]
OUTER_P        = [0.001, 0.005] + INNER_P + [0.995, 0.999]


def _rows(path):
    """Rows of a shift table as (p, pfet, nfet), read independently of read_table."""
    rows = []
    for line in path.read_text().splitlines():
        if line.startswith("#") or line.startswith("p,"):
            continue
        rows.append(tuple(float(field) for field in line.split(",")))
    return rows


def _interpolate(rows, column, p):
    for low, high in zip(rows, rows[1:]):
        if low[0] <= p <= high[0]:
            fraction = (p - low[0]) / (high[0] - low[0])
            return low[column] + fraction * (high[column] - low[column])
    raise AssertionError(f"p = {p} not covered by the rows")


def _pfet(p):
    return 40 * (1 - p) ** (1 / 6)


def _nfet(p):
    return 12 * p ** (1 / 6)


@pytest.fixture(scope="module")
def table():
    return law.load("law1")


# ---------------------------------------------------------------------------
# Table file
# ---------------------------------------------------------------------------

def test_table_has_every_row():
    tails = [0.001, 0.005, 0.01, 0.02, 0.03, 0.04]
    expected = sorted({round(index / 20, 3) for index in range(21)} | set(tails)
                      | {round(1 - p, 3) for p in tails})
    assert [round(row[0], 3) for row in _rows(TABLE)] == expected


def test_table_values_follow_the_formula():
    for p, pfet, nfet in _rows(TABLE):
        assert abs(pfet - _pfet(p)) <= ROUNDING_MV + 1e-12, p
        assert abs(nfet - _nfet(p)) <= ROUNDING_MV + 1e-12, p


def test_table_rows_have_four_decimals():
    for line in TABLE.read_text().splitlines():
        if line[0].isdigit():
            p, pfet, nfet = line.split(",")
            assert len(p.split(".")[1]) == 3
            assert len(pfet.split(".")[1]) == len(nfet.split(".")[1]) == 4


def test_table_header_states_its_origin(table):
    header = TABLE.read_text().split("p,pfet_mV,nfet_mV")[0]
    assert "python3 -m egret.stress table" in header
    assert "40 * (1 - p)^(1/6)" in header and "12 * p^(1/6)" in header
    assert "10 years" in header and "25 C" in header and "tt" in header
    assert "stated assumption" in header and "no BTI data" in header
    assert table.name == "law1"
    assert "stated assumption" in table.header


def test_table_file_is_current():
    assert TABLE.read_text() == law.table_text()


def test_table_states_its_rows():
    stated = []
    for line in TABLE.read_text().splitlines():
        if line.startswith("# rows:"):
            stated += [float(field) for field in line.split(":")[1].split()]
    assert stated == [row[0] for row in _rows(TABLE)] == law.table_rows()
    assert len(stated) == 33


def test_report_is_current(table):
    assert REPORT.read_text() == report_text(table, TABLE)


def test_report_names_its_run_and_table():
    text = REPORT.read_text()
    assert "python3 -m egret.stress report" in text
    assert "tests/cases/bti_shift_table.csv" in text
    assert "stated assumption" in text
    assert str(paths.ROOT) not in text


# ---------------------------------------------------------------------------
# Lookup
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("kind, column", [("pfet", 1), ("nfet", 2)])
@pytest.mark.parametrize("p", [0.0, 0.001, 0.025, 0.123, 0.5, 0.77, 0.951, 0.97, 0.999, 1.0])
def test_lookup_interpolates_between_rows(table, kind, column, p):
    expected = _interpolate(_rows(TABLE), column, p)
    assert table.shift(kind, p) == pytest.approx(expected, abs=1e-9)


def test_lookup_hits_the_rows_exactly(table):
    for p, pfet, nfet in _rows(TABLE):
        assert table.shift("pfet", p) == pfet
        assert table.shift("nfet", p) == nfet


@pytest.mark.parametrize("p", [-0.001, 1.001, math.nan, math.inf, "0.5", None])
def test_lookup_refuses_bad_probability(table, p):
    with pytest.raises(EgretError):
        table.shift("pfet", p)


def test_lookup_refuses_unknown_kind(table):
    with pytest.raises(EgretError, match="xfet"):
        table.shift("xfet", 0.5)


def test_unknown_law_fails():
    with pytest.raises(EgretError, match="law9") as failure:
        law.load("law9")
    assert "--shift-table PATH" in str(failure.value)
    assert "law1 at tests/cases/bti_shift_table.csv" in str(failure.value)


def test_law_table_defaults_to_the_committed_one():
    assert law.table_path("law1") == TABLE
    assert law.table_path("law1", None) == TABLE
    assert law.table_path("law9", CASES / "good.csv") == CASES / "good.csv"
    assert law.load("law1").path == TABLE


def test_second_law_is_named_by_its_table():
    table = law.load("law2", CASES / "good.csv")
    assert table.name == "law2"
    assert table.shift("pfet", 0.25) == pytest.approx(30.0)


def test_second_law_with_a_missing_table_names_law_and_path():
    with pytest.raises(EgretError) as failure:
        law.load("law2", CASES / "absent.csv")
    assert "law law2" in str(failure.value)
    assert str(CASES / "absent.csv") in str(failure.value)
    assert "no such file" in str(failure.value)


# ---------------------------------------------------------------------------
# Bad tables
# ---------------------------------------------------------------------------

BAD_TABLES = [
    ("wrong_columns.csv", 4),
    ("extra_column.csv",  4),
    ("word.csv",          4),
    ("nan.csv",           4),
    ("repeated_p.csv",    5),
    ("falling_p.csv",     5),
    ("not_from_zero.csv", 3),
    ("not_to_one.csv",    5),
    ("p_above_one.csv",   5),
    ("p_below_zero.csv",  3),
    ("pfet_rises.csv",    4),
    ("nfet_falls.csv",    5),
    ("negative_pfet.csv", 5),
    ("negative_nfet.csv", 3),
    ("no_header.csv",     2),
    ("comments_only.csv", 3),
    ("no_rows.csv",       2),
    ("no_comments.csv",   1),
    ("unstated.csv",      2),
    ("stated_word.csv",   2),
    ("stated_repeated.csv", 2),
]

# each just inside the rule its bad twin breaks
INSIDE_TABLES = [
    "good.csv",
    "close_p.csv",
    "two_rows.csv",
    "flat_pfet.csv",
    "flat_nfet.csv",
    "zero_shift.csv",
    "exponent.csv",
    "rows_only.csv",
    "rows_on_two_lines.csv",
]


@pytest.mark.parametrize("name, line", BAD_TABLES)
def test_bad_table_fails_naming_file_and_line(name, line):
    with pytest.raises(EgretError) as failure:
        law.read_table(CASES / name)
    assert name in str(failure.value)
    assert f"line {line}:" in str(failure.value)


def test_missing_table_fails_naming_the_file():
    missing = CASES / "absent.csv"
    assert not missing.exists()
    with pytest.raises(EgretError, match="absent.csv"):
        law.read_table(missing)


@pytest.mark.parametrize("name", INSIDE_TABLES)
def test_table_inside_the_rules_passes(name):
    table = law.read_table(CASES / name)
    assert table.p[0] == 0 and table.p[-1] == 1


def test_p_outside_range_is_named():
    with pytest.raises(EgretError, match="outside 0 to 1"):
        law.read_table(CASES / "p_above_one.csv")


def test_table_without_stated_rows_is_named():
    with pytest.raises(EgretError, match="states no rows"):
        law.read_table(CASES / "unstated.csv")


@pytest.mark.parametrize("name, telltale", [
    ("missing_row.csv", "2 rows where its header states 3, missing p = 0.5"),
    ("extra_row.csv",   "3 rows where its header states 2, p = 0.5 not stated"),
])
def test_rows_other_than_stated_fail(name, telltale):
    with pytest.raises(EgretError) as failure:
        law.read_table(CASES / name)
    assert f"shift table {CASES / name}: {telltale}" == str(failure.value)


# ---------------------------------------------------------------------------
# Damaged copies of the law1 table
# ---------------------------------------------------------------------------

MIDDLE_P = [f"{p:.3f}" for p in law.table_rows()[1:-1]]


def _copy_without(tmp_path, p, stated_too=False):
    lines = TABLE.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(f"{p},")]
    assert len(kept) == len(lines) - 1
    if stated_too:
        kept = [line.replace(f" {p}", "") if line.startswith("# rows:") else line for line in kept]
    copy = tmp_path / "bti_shift_table.csv"
    copy.write_text("".join(kept))
    return copy


@pytest.mark.parametrize("p", MIDDLE_P)
def test_middle_row_removed_fails(tmp_path, p):
    copy = _copy_without(tmp_path, p)
    for load in (lambda: law.read_table(copy), lambda: law.load("law1", copy)):
        with pytest.raises(EgretError) as failure:
            load()
        assert str(copy) in str(failure.value)
        assert f"32 rows where its header states 33, missing p = {float(p):g}" in str(failure.value)


def test_middle_row_removed_with_its_statement_fails_against_the_generator(tmp_path):
    copy = _copy_without(tmp_path, "0.450", stated_too=True)
    assert len(law.read_table(copy).p) == 32
    with pytest.raises(EgretError) as failure:
        law.load("law1", copy)
    assert str(failure.value) == (f"law law1: shift table {copy}: 32 rows where python3 -m egret.stress "
                                  "table for law1 states 33, missing p = 0.45")


def test_copy_of_the_table_loads(tmp_path):
    copy = tmp_path / "copy.csv"
    copy.write_text(TABLE.read_text())
    assert law.load("law1", copy).p == law.load("law1").p


def test_garbled_row_of_the_table_fails(tmp_path):
    copy = tmp_path / "garbled.csv"
    copy.write_text(TABLE.read_text().replace("0.450,", "0.45O,"))
    with pytest.raises(EgretError) as failure:
        law.load("law1", copy)
    assert str(copy) in str(failure.value)
    assert "p '0.45O' is not a number" in str(failure.value)


def test_missing_table_of_the_law_fails(tmp_path):
    missing = tmp_path / "absent.csv"
    with pytest.raises(EgretError) as failure:
        law.load("law1", missing)
    assert str(failure.value) == f"law law1: shift table {missing}: no such file"


# ---------------------------------------------------------------------------
# Levels and binning
# ---------------------------------------------------------------------------

def test_levels():
    assert [levels.level_of(digit) for digit in range(7)] == [0, 0.03, 0.15, 0.5, 0.85, 0.97, 1]


@pytest.mark.parametrize("digit", [-1, 7, 3.0, "3", True, None])
def test_bad_digit_fails(digit):
    with pytest.raises(EgretError):
        levels.level_of(digit)


def test_hand_case(table):
    digit, error = levels.binning_error(0.88, table)
    assert digit == 4 and levels.level_of(digit) == 0.85

    rows = _rows(TABLE)
    pfet_error = abs(_interpolate(rows, 1, 0.88) - _interpolate(rows, 1, 0.85))
    nfet_error = abs(_interpolate(rows, 2, 0.88) - _interpolate(rows, 2, 0.85))
    assert pfet_error == pytest.approx(1.143, abs=0.001)
    assert nfet_error == pytest.approx(0.067, abs=0.001)
    assert error == pytest.approx(max(pfet_error, nfet_error), abs=1e-9)

    # the same errors by the formula
    assert abs(_pfet(0.88) - _pfet(0.85)) == pytest.approx(1.06, abs=0.005)
    assert abs(_nfet(0.88) - _nfet(0.85)) == pytest.approx(0.07, abs=0.005)

    # evenly spaced levels round by probability to 1, so the pfets get nothing
    even = min((0, 0.25, 0.5, 0.75, 1), key=lambda level: abs(level - 0.88))
    assert even == 1 and _pfet(even) == 0
    assert _pfet(0.88) == pytest.approx(28.09, abs=0.005)


@pytest.mark.parametrize("order", [(1, 2, 3, 4, 5), (5, 4, 3, 2, 1)])
@pytest.mark.parametrize("name, nearer", [("near_tie_lower.csv", 2), ("near_tie_upper.csv", 3)])
def test_near_tie_picks_the_nearer(order, name, nearer):
    table = law.read_table(CASES / name)
    apart = abs(levels.distance(0.325, 2, table) - levels.distance(0.325, 3, table))
    assert apart == pytest.approx(0.001, abs=1e-9)
    assert levels.nearest_level(0.325, table, order)[0] == nearer


@pytest.mark.parametrize("order", [(1, 2, 3, 4, 5), (5, 4, 3, 2, 1), (3, 2), (2, 3)])
def test_exact_tie_picks_the_lower_digit(order):
    table = law.read_table(CASES / "tie.csv")
    assert levels.distance(0.325, 2, table) == levels.distance(0.325, 3, table) == 10
    assert levels.nearest_level(0.325, table, order) == (2, 10)


def test_digit_for_uses_the_nearest_inner_level(table):
    for p in OUTER_P:
        digit = levels.digit_for(p, True, table)
        distances = {inner: levels.distance(p, inner, table) for inner in levels.INNER_DIGITS}
        assert distances[digit] == min(distances.values())


# The plan gives both limits to 0.1 mV, so the worst error is compared at
# that precision (the formula itself gives 3.73 mV and 9.65 mV).

def test_binning_error_within_plan_for_ordinary_nets(table):
    worst, at = max((levels.binning_error(p, table)[1], p) for p in INNER_P)
    assert round(worst, 1) <= INNER_LIMIT_MV, f"{worst:.4f} mV at p = {at}"


def test_binning_error_within_plan_up_to_the_tails(table):
    worst, at = max((levels.binning_error(p, table)[1], p) for p in OUTER_P)
    assert round(worst, 1) <= OUTER_LIMIT_MV, f"{worst:.4f} mV at p = {at}"


def test_binning_error_past_the_tails_exceeds_the_limit(table):
    assert levels.binning_error(0.9999, table)[1] > OUTER_LIMIT_MV


def test_constant_nets(table):
    assert levels.digit_for(0, False, table) == 0
    assert levels.digit_for(1, False, table) == 6
    assert levels.digit_for(0.0, False, table) == 0
    assert levels.digit_for(1.0, False, table) == 6


@pytest.mark.parametrize("p", [0.5, 0.001, 0.999, 1e-12])
def test_constant_net_with_toggling_p_fails(table, p):
    with pytest.raises(EgretError, match="constant net"):
        levels.digit_for(p, False, table)


@pytest.mark.parametrize("p", [0, 1, 0.0, 1.0])
def test_toggling_net_at_a_rail_fails(table, p):
    with pytest.raises(EgretError, match="toggling net"):
        levels.digit_for(p, True, table)
    with pytest.raises(EgretError, match="toggling net"):
        levels.binning_error(p, table)


@pytest.mark.parametrize("p", [-0.1, 1.1, math.nan])
def test_probability_outside_range_fails(table, p):
    for toggles in (True, False):
        with pytest.raises(EgretError):
            levels.digit_for(p, toggles, table)


# ---------------------------------------------------------------------------
# Bin codes and names
# ---------------------------------------------------------------------------

def test_coded_pins():
    assert levels.coded_pins(DFRTP) == ("D", "RESET_B")
    assert levels.coded_pins(A21BOI) == ("A1", "A2", "B1_N")
    for name, cell in cells.CATALOGUE.items():
        if name != DFRTP:
            assert levels.coded_pins(name) == cell.inputs


def test_coded_pins_of_unknown_cell_fails():
    with pytest.raises(EgretError, match="nocell"):
        levels.coded_pins("sky130_fd_sc_hd__nocell_1")


def test_a21boi_example():
    name = levels.aged_name(A21BOI, (3, 3, 6))
    assert name == "sky130_fd_sc_hd__a21boi_1_b336"
    assert levels.bin_code((3, 3, 6)) == "b336"
    cell, digits = levels.parse_aged_name(name)
    assert cell == A21BOI
    pins = dict(zip(levels.coded_pins(cell), (levels.level_of(digit) for digit in digits)))
    assert pins == {"A1": 0.5, "A2": 0.5, "B1_N": 1.0}


def test_names_round_trip():
    for name in cells.CATALOGUE:
        width = len(levels.coded_pins(name))
        for digits in itertools.product(range(7), repeat=width):
            assert levels.parse_aged_name(levels.aged_name(name, digits)) == (name, digits)


@pytest.mark.parametrize("name", [
    "sky130_fd_sc_hd__nocell_1_b33",
    "sky130_fd_sc_hd__a21boi_1_b33",
    "sky130_fd_sc_hd__a21boi_1_b3360",
    "sky130_fd_sc_hd__a21boi_1_b337",
    "sky130_fd_sc_hd__a21boi_1_b3a6",
    "sky130_fd_sc_hd__a21boi_1_B336",
    "sky130_fd_sc_hd__a21boi_1_b",
    "sky130_fd_sc_hd__a21boi_1",
    "sky130_fd_sc_hd__dfrtp_1_b333",
    "_b336",
])
def test_bad_name_fails(name):
    with pytest.raises(EgretError):
        levels.parse_aged_name(name)


@pytest.mark.parametrize("cell, digits", [
    (A21BOI, (3, 3)),
    (A21BOI, (3, 3, 6, 0)),
    (A21BOI, (3, 3, 7)),
    (DFRTP, (3, 3, 3)),
    ("sky130_fd_sc_hd__nocell_1", (3,)),
])
def test_bad_aged_name_request_fails(cell, digits):
    with pytest.raises(EgretError):
        levels.aged_name(cell, digits)
