# ---------------------------------------------------------------------------
# test_invariants.py  Zero-shift and per-edge scaling checks
# ---------------------------------------------------------------------------

import copy
import json
import shutil

import pytest
from helpers import extract, rst_problem

from egret import cells, corners, paths
from egret.aged import invariants
from egret.aged.invariants import (HISTOGRAM_PCT, SCALES, ZERO_FLOOR_NS, ZERO_FRACTION, _paths_to_rail,
                                   change_histogram, compare_tables, conducting, edge_devices, falls,
                                   monotonic_check, net_levels, report_text, sample_points, zero_excess)
from egret.aged.probability import devices
from egret.errors import EgretError
from egret.characterise.grid import cell_grids
from egret.corners import Corner
from egret.errors import EgretError, StepError

A21BOI = "sky130_fd_sc_hd__a21boi_1"
BIN    = "sky130_fd_sc_hd__a21boi_1_b336"
INNER  = "a_27_413#"
PORTS  = ("A1", "A2", "B1_N", "VGND", "VNB", "VPB", "VPWR", "Y")
RUN    = "python3 -m egret.aged.invariants --report reports/aged.rst"

# a21boi_1 as extracted, Y = !((A1 & A2) | !B1_N)
A21BOI_DEVICES = [
    {"name": "X0", "kind": "pfet", "drain": "a_300_297#", "gate": INNER,  "source": "Y"},
    {"name": "X1", "kind": "nfet", "drain": "VGND",       "gate": "A2",   "source": "a_384_47#"},
    {"name": "X2", "kind": "pfet", "drain": "VPWR",       "gate": "B1_N", "source": INNER},
    {"name": "X3", "kind": "nfet", "drain": "Y",          "gate": INNER,  "source": "VGND"},
    {"name": "X4", "kind": "pfet", "drain": "VPWR",       "gate": "A1",   "source": "a_300_297#"},
    {"name": "X5", "kind": "nfet", "drain": "a_384_47#",  "gate": "A1",   "source": "Y"},
    {"name": "X6", "kind": "nfet", "drain": "VGND",       "gate": "B1_N", "source": INNER},
    {"name": "X7", "kind": "pfet", "drain": "a_300_297#", "gate": "A2",   "source": "VPWR"},
]


def a21boi_levels(a1, a2, b1_n):
    """Every net level of a21boi_1, written out from its function."""
    return {"A1": a1, "A2": a2, "B1_N": b1_n, INNER: 1 - b1_n, "Y": int((not (a1 and a2)) and b1_n),
            "VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}


# ---------------------------------------------------------------------------
# Zero-shift bound
# ---------------------------------------------------------------------------

def test_bound_constants():
    assert ZERO_FRACTION == 0.001
    assert ZERO_FLOOR_NS == 0.0001


@pytest.mark.parametrize("fresh, difference, inside", [
    (0.2,   0.000199, True),
    (0.2,   0.000201, False),
    (0.2,  -0.000199, True),
    (0.2,  -0.000201, False),
    (0.05,  0.000099, True),
    (0.05,  0.000101, False),
    (0.05, -0.000099, True),
    (0.05, -0.000101, False),
])
def test_zero_excess_at_the_bound(fresh, difference, inside):
    excess = zero_excess(fresh + difference, fresh)
    assert (excess <= 0) == inside
    bound = max(0.001 * fresh, 0.0001)
    assert excess == pytest.approx(abs(difference) - bound, abs=1e-12)


def test_zero_excess_of_equal_entries():
    assert zero_excess(0.3, 0.3) == pytest.approx(-0.0003, abs=1e-15)
    assert zero_excess(0.02, 0.02) == pytest.approx(-0.0001, abs=1e-15)


# ---------------------------------------------------------------------------
# Table comparison
# ---------------------------------------------------------------------------

TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def tables_file(arcs=(("A1", "Y"), ("A2", "Y")), index_1=(0.01, 0.1), index_2=(0.0005, 0.005, 0.05)):
    found = {"arcs": []}
    for number, (related, pin) in enumerate(arcs):
        arc = {"related_pin": related, "pin": pin, "timing_sense": "negative_unate",
               "timing_type": "combinational", "index_1": list(index_1), "index_2": list(index_2)}
        for offset, name in enumerate(TABLE_NAMES):
            arc[name] = [[0.05 + 0.1 * i + 0.01 * j + 0.02 * offset + 0.03 * number for j in range(len(index_2))]
                         for i in range(len(index_1))]
        found["arcs"].append(arc)
    return found


def test_compare_reports_every_entry():
    fresh = tables_file()
    aged = tables_file()
    aged["arcs"][1]["cell_fall"][1][2] += 0.001
    rows = compare_tables(aged, fresh)

    assert len(rows) == 2 * 4 * 2 * 3
    expected = {(f"{related}-Y/{name}", i, j) for related in ("A1", "A2") for name in TABLE_NAMES
                for i in range(2) for j in range(3)}
    assert {(row["table"], row["i"], row["j"]) for row in rows} == expected

    past = [row for row in rows if row["excess"] > 0]
    assert [(row["table"], row["i"], row["j"]) for row in past] == [("A2-Y/cell_fall", 1, 2)]
    fresh_value = fresh["arcs"][1]["cell_fall"][1][2]
    assert past[0]["fresh"] == fresh_value
    assert past[0]["excess"] == pytest.approx(0.001 - 0.001 * fresh_value, abs=1e-12)


def test_compare_matches_arcs_by_pins():
    fresh = tables_file()
    aged = tables_file()
    fresh["arcs"].reverse()
    assert all(row["excess"] <= 0 for row in compare_tables(aged, fresh))


@pytest.mark.parametrize("index", ["index_1", "index_2"])
def test_compare_fails_on_different_grids(index):
    aged = tables_file()
    aged["arcs"][1][index][-1] *= 1.01
    with pytest.raises(EgretError, match="grids"):
        compare_tables(aged, tables_file())


def test_compare_fails_on_arc_missing_from_fresh():
    aged = tables_file(arcs=(("A1", "Y"), ("B1_N", "Y")))
    with pytest.raises(EgretError, match="B1_N-Y"):
        compare_tables(aged, tables_file())


def test_compare_fails_on_extra_fresh_arc():
    fresh = tables_file(arcs=(("A1", "Y"), ("A2", "Y"), ("B1_N", "Y")))
    with pytest.raises(EgretError, match="different arcs"):
        compare_tables(tables_file(), fresh)


def _split(tables):
    """The A2-Y arc as the two halves of a non-unate pair."""
    half = copy.deepcopy(tables["arcs"][1])
    half["timing_sense"] = "positive_unate"
    half["cell_rise"] = [[value + 0.5 for value in row] for row in half["cell_rise"]]
    tables["arcs"].append(half)
    return tables


def _constraints(tables, offset=0.0):
    tables["constraints"] = [
        {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising", "index_1": [0.01, 0.5],
         "index_2": [0.01, 0.5, 1.5], "rise_constraint": [[0.1, 0.2, 0.3], [0.0, -0.1, 0.2]],
         "fall_constraint": [[0.4, 0.5, 0.6], [0.7, 0.8, 0.9 + offset]]},
        {"pin": "CLK", "related_pin": "CLK", "related_output_pin": "Q", "timing_type": "min_pulse_width",
         "index_1": [0.01, 0.5], "rise_constraint": [0.15, 0.25]},
    ]
    return tables


def test_compare_labels_the_halves_of_a_non_unate_pair():
    aged, fresh = _split(tables_file()), _split(tables_file())
    aged["arcs"][2]["cell_rise"][0][1] += 0.002
    rows = compare_tables(aged, fresh)
    tables = {row["table"] for row in rows}
    assert "A2-Y negative_unate/cell_rise" in tables and "A2-Y positive_unate/cell_rise" in tables
    assert "A1-Y/cell_rise" in tables
    past = [(row["table"], row["i"], row["j"]) for row in rows if row["excess"] > 0]
    assert past == [("A2-Y positive_unate/cell_rise", 0, 1)]


def test_compare_fails_on_a_missing_half():
    with pytest.raises(EgretError, match="different arcs"):
        compare_tables(tables_file(), _split(tables_file()))


def test_compare_covers_constraints_and_pulse_widths():
    aged, fresh = _constraints(tables_file(), 0.0011), _constraints(tables_file())
    rows = compare_tables(aged, fresh)
    assert sum(1 for row in rows if row["table"].startswith("D-CLK setup_rising/")) == 12
    assert sum(1 for row in rows if row["table"] == "CLK-CLK min_pulse_width/rise_constraint") == 2
    past = [(row["table"], row["i"], row["j"]) for row in rows if row["excess"] > 0]
    assert past == [("D-CLK setup_rising/fall_constraint", 1, 2)]

    # just inside the bound: 0.1% of 0.9 ns is 0.0009 ns
    inside = compare_tables(_constraints(tables_file(), 0.00089), fresh)
    assert all(row["excess"] <= 0 for row in inside)


def test_compare_fails_on_a_constraint_table_in_one_file_only():
    aged, fresh = _constraints(tables_file()), _constraints(tables_file())
    del aged["constraints"][0]["fall_constraint"]
    with pytest.raises(EgretError, match="fall_constraint is in only one"):
        compare_tables(aged, fresh)
    with pytest.raises(EgretError, match="different constraints"):
        compare_tables(tables_file(), _constraints(tables_file()))


# ---------------------------------------------------------------------------
# Falls
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("delays, expected", [
    ([1, 2, 2, 3],                     []),
    ([1, 3, 2],                        [2]),
    ([3, 1, 2, 4],                     [1]),
    ([4, 3, 2, 1],                     [1, 2, 3]),
    ([0.2, 0.2 - 1e-15, 0.3, 0.4],     [1]),
    ([0.1, 0.2, 0.3, 0.3 - 1e-15],     [3]),
    ([0.1],                            []),
])
def test_falls(delays, expected):
    assert falls(delays) == expected


# ---------------------------------------------------------------------------
# Conducting devices
# ---------------------------------------------------------------------------

def on_devices(levels):
    return [device for device in A21BOI_DEVICES
            if levels[device["gate"]] == (1 if device["kind"] == "nfet" else 0)]


def test_path_through_series_stack():
    levels = a21boi_levels(1, 1, 1)
    assert _paths_to_rail("Y", "VGND", "VPWR", on_devices(levels)) == {"X1", "X5"}
    assert _paths_to_rail("Y", "VPWR", "VGND", on_devices(levels)) == set()


def test_path_through_parallel_pair():
    levels = a21boi_levels(0, 0, 1)
    assert _paths_to_rail("Y", "VPWR", "VGND", on_devices(levels)) == {"X0", "X4", "X7"}


def test_path_stops_at_the_other_rail():
    shorted = [{"name": "P", "drain": "Y", "source": "VPWR"},
               {"name": "N", "drain": "VPWR", "source": "VGND"},
               {"name": "M", "drain": "Y", "source": "n1"}]
    assert _paths_to_rail("Y", "VGND", "VPWR", shorted) == set()
    assert _paths_to_rail("Y", "VPWR", "VGND", shorted) == {"P"}


def test_path_does_not_reuse_a_net():
    ring = [{"name": "A", "drain": "Y", "source": "n1"},
            {"name": "B", "drain": "n1", "source": "n2"},
            {"name": "C", "drain": "n2", "source": "Y"},
            {"name": "D", "drain": "n2", "source": "VGND"}]
    assert _paths_to_rail("Y", "VGND", "VPWR", ring) == {"A", "B", "C", "D"}


@pytest.mark.parametrize("before, after, edge, expected", [
    # A1 rises under A2 and B1_N high, not the B1 pfet X0 on the dead pull-up node
    ((0, 1, 1), (1, 1, 1), "fall", {"X1", "X5"}),
    # A1 falls under A2 and B1_N high
    ((1, 1, 1), (0, 1, 1), "rise", {"X0", "X4"}),
    # B1_N rises under A1 high and A2 low, with the inverter nfet that pulls the inner net low
    ((1, 0, 0), (1, 0, 1), "rise", {"X0", "X6", "X7"}),
    # B1_N rises under A1 and A2 low, both parallel pfets
    ((0, 0, 0), (0, 0, 1), "rise", {"X0", "X4", "X6", "X7"}),
    # B1_N falls under A1 high and A2 low, with the inverter pfet that pulls the inner net high
    ((1, 0, 1), (1, 0, 0), "fall", {"X2", "X3"}),
])
def test_conducting(before, after, edge, expected):
    found = conducting(A21BOI_DEVICES, a21boi_levels(*after), a21boi_levels(*before), "Y", edge, PORTS)
    assert found == expected


def test_output_without_conducting_path():
    levels = a21boi_levels(1, 1, 1)
    assert conducting(A21BOI_DEVICES, levels, a21boi_levels(0, 1, 1), "Y", "rise", PORTS) == set()


def test_edge_without_conducting_device_names_step_and_bin():
    # Y cannot rise with A1, A2 and B1_N all high
    with pytest.raises(StepError) as failure:
        edge_devices(BIN, "A1-Y", A21BOI_DEVICES, a21boi_levels(1, 1, 1), a21boi_levels(0, 1, 1), "Y", "rise",
                     PORTS)
    assert (failure.value.step, failure.value.cell) == ("invariants", BIN)
    assert str(failure.value) == f"invariants: {BIN}: A1-Y rise: no device conducts the edge"


def test_edge_devices_of_a_conducted_edge():
    found = edge_devices(BIN, "A1-Y", A21BOI_DEVICES, a21boi_levels(1, 1, 1), a21boi_levels(0, 1, 1), "Y",
                         "fall", PORTS)
    assert found == {"X1", "X5"}


def test_net_levels():
    info = cells.get(A21BOI)
    for vector in ((0, 0, 0), (1, 1, 1), (1, 0, 1), (1, 1, 0)):
        found = net_levels(info.inputs, vector, {INNER: 1 - vector[2]}, info)
        assert found == a21boi_levels(*vector)


# ---------------------------------------------------------------------------
# Change histogram
# ---------------------------------------------------------------------------

def histogram_tables():
    """Two arcs of 2 x 2 delays whose changes land exactly on or between the bin bounds."""
    kind = {"timing_sense": "negative_unate", "timing_type": "combinational"}
    fresh = {"arcs": [
        {"related_pin": "A1", "pin": "Y", **kind,
         "cell_rise": [[1.0, 1.0], [0.125, 1.0]], "cell_fall": [[1.0, 2.0], [4.0, 50.0]]},
        {"related_pin": "A2", "pin": "Y", **kind,
         "cell_rise": [[10.0, 20.0], [1.0, 1.0]], "cell_fall": [[1.0, 1.0], [1.0, 1.0]]},
    ]}
    aged = {"arcs": [
        {"related_pin": "A2", "pin": "Y", **kind,
         "cell_rise": [[9.0, 19.0], [1.0, 1.5]], "cell_fall": [[1.0, 1.0], [1.0, 1.0]]},
        {"related_pin": "A1", "pin": "Y", **kind,
         "cell_rise": [[1.0, 1.5], [0.25, 0.75]], "cell_fall": [[0.96875, 2.0625], [3.75, 49.5]]},
    ]}
    return aged, fresh


def test_histogram_bins():
    labels = invariants._histogram_labels()
    assert len(labels) == len(HISTOGRAM_PCT) + 1
    assert (labels[0], labels[5], labels[-1]) == ("below -10", "0 to 1", "100 and above")


def test_change_histogram():
    # changes in percent: rise 0, 50, 100, -25, -10, -5, 0, 50 and fall -3.125, 3.125, -6.25, -1, 0 (x4)
    counts = change_histogram(*histogram_tables())
    rise = [0] * 13
    for index, count in ((0, 1), (1, 1), (2, 1), (5, 2), (11, 2), (12, 1)):
        rise[index] = count
    fall = [0] * 13
    for index, count in ((1, 1), (2, 1), (4, 1), (5, 4), (7, 1)):
        fall[index] = count
    assert counts == {"rise": rise, "fall": fall}


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def hand_histograms():
    return {BIN: change_histogram(*histogram_tables())}


def test_report_without_zero_or_scaling_data():
    text = report_text(RUN, {}, {}, None, hand_histograms())
    assert rst_problem(text) == ""
    assert f"``{RUN}``" in text
    assert "0.1% or 0.1 ps" in text


def test_report_without_any_bin_fails():
    with pytest.raises(EgretError, match="no committed bin"):
        report_text(RUN, {}, {}, None, {})


def test_report_with_data():
    rows = compare_tables(tables_file(), tables_file())
    scaling = [{"arc": "A1-Y", "state": "A2=1 B1_N=1", "edge": "rise", "devices": ["X0", "X4"],
                "slew_ns": 0.01, "load_pf": 0.0005, "delays_ns": delays, "falls": falls(delays),
                "exercised": True}
               for delays in ([0.1, 0.11, 0.12, 0.13], [0.1, 0.11, 0.105, 0.13])]
    whole = ("A2=1 B1_N=1", [0.05, 0.049, 0.048, 0.047])
    text = report_text(RUN, {BIN: rows}, {(BIN, "sample"): scaling}, whole, hand_histograms())
    assert rst_problem(text) == ""
    assert "* sky130_fd_sc_hd__a21boi_1_b336 A1-Y rise (A2=1 B1_N=1) at 0.01 ns, 0.0005 pF: " \
           "100.000, 110.000, 105.000, 130.000 ps" in text
    assert "3 Whole-table scaling" in text


def test_command_line_report(tmp_path):
    report = tmp_path / "aged.rst"
    assert invariants.main(["--report", str(report)]) == 0
    text = report.read_text()
    assert rst_problem(text) == ""
    assert f"python3 -m egret.aged.invariants --report {report}" in text
    assert not list(tmp_path.glob("*.part"))


# ---------------------------------------------------------------------------
# Report of another corner or law
# ---------------------------------------------------------------------------

TABLE = paths.ROOT / "tests" / "cases" / "bti_shift_table.csv"
SS    = Corner("ss", "ss", 1.6, 100.0, "ss_100C_1v60")


def committed_copy(root, corner, law, bins):
    """A lib folder holding a21boi_1's fresh tables and the given committed bins under corner and law."""
    fresh = root / corner / paths.FRESH
    fresh.mkdir(parents=True, exist_ok=True)
    shutil.copy(paths.LIB / "tt" / paths.FRESH / f"{A21BOI}.json", fresh)
    aged = root / corner / law
    aged.mkdir(parents=True, exist_ok=True)
    for name in bins:
        shutil.copy(paths.LIB / "tt" / "law1" / f"{name}.json", aged)


def change_columns(text):
    header = next(line for line in text.splitlines() if line.lstrip().startswith("Change (%)"))
    return header.split()[2::2]


@pytest.mark.parametrize("corner, law, options", [
    ("tt", "law1", []),
    ("tt", "law2", ["--law", "law2", "--shift-table", str(TABLE)]),
    ("ss", "law1", ["--corner", "ss"]),
])
def test_report_follows_corner_and_law(tmp_path, monkeypatch, corner, law, options):
    monkeypatch.setitem(corners.CORNERS, "ss", SS)
    library = tmp_path / "lib"
    committed_copy(library, "tt", "law1", [f"{A21BOI}_b006"])
    committed_copy(library, corner, law, [f"{A21BOI}_b336"] if (corner, law) != ("tt", "law1") else [])
    monkeypatch.setattr(paths, "LIB", library)
    report = tmp_path / "aged.rst"
    assert invariants.main(["--report", str(report)] + options) == 0
    text = report.read_text()
    expected = "a21boi_1_b006" if (corner, law) == ("tt", "law1") else "a21boi_1_b336"
    assert change_columns(text) == [expected, expected]
    assert f"table of law {law} (tests/cases/bti_shift_table.csv)" in " ".join(text.split())


def test_report_of_law_without_bins_fails(tmp_path, monkeypatch, capsys):
    library = tmp_path / "lib"
    committed_copy(library, "tt", "law1", [])
    monkeypatch.setattr(paths, "LIB", library)
    report = tmp_path / "aged.rst"
    assert invariants.main(["--report", str(report)]) == 1
    assert f"invariants: law1: no committed bin under {library / 'tt' / 'law1'}" in capsys.readouterr().err
    assert not report.exists()


def test_report_of_unbuilt_corner_fails(tmp_path, capsys):
    report = tmp_path / "aged.rst"
    assert invariants.main(["--report", str(report), "--corner", "ss"]) == 1
    assert "corner ss is not built" in capsys.readouterr().err
    assert not report.exists()


def test_report_of_law_without_table_fails(tmp_path, capsys):
    report = tmp_path / "aged.rst"
    assert invariants.main(["--report", str(report), "--law", "law2"]) == 1
    error = capsys.readouterr().err
    assert "shift law 'law2' has no committed table" in error and "--shift-table PATH" in error
    assert not report.exists()


def test_report_of_law_with_missing_table_fails(tmp_path, capsys):
    missing = tmp_path / "absent.csv"
    assert invariants.main(["--report", str(tmp_path / "aged.rst"), "--law", "law2", "--shift-table",
                            str(missing)]) == 1
    assert f"law law2: shift table {missing}: no such file" in capsys.readouterr().err


def test_sample_points():
    grids = json.loads(paths.grids("tt").read_text())["cells"][A21BOI]["pins"]
    index_1, index_2 = grids["Y"]["index_1"], grids["Y"]["index_2"]
    assert sample_points(A21BOI) == {"Y": [(index_1[0], index_2[0]), (index_1[0], index_2[-1]),
                                           (index_1[-1], index_2[0]), (index_1[-1], index_2[-1]),
                                           (index_1[len(index_1) // 2], index_2[len(index_2) // 2])]}


# ---------------------------------------------------------------------------
# Per-edge scaling in ngspice
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def scaling(tmp_path_factory):
    folder = extract(tmp_path_factory.mktemp("build"), A21BOI)
    index_1, index_2 = cell_grids(paths.grids("tt"), A21BOI)["Y"]
    point = (index_1[4], index_2[4])
    assert point == pytest.approx((0.1224745, 0.00616436), abs=1e-6)
    rows = monotonic_check(BIN, {"Y": [point]}, folder, jobs=4)
    _, found = devices(paths.extracted("c", A21BOI, folder).read_text(), A21BOI)
    return rows, found


def test_scaling_has_no_falls(scaling):
    rows, _ = scaling
    # A1, A2 one side state each, B1_N three, two output edges each
    assert len(rows) == 10
    for row in rows:
        assert len(row["delays_ns"]) == len(SCALES)
        assert row["falls"] == []
        assert row["falls"] == falls(row["delays_ns"])


def test_a1_rise_grows_with_scale(scaling):
    rows, _ = scaling
    row = next(row for row in rows if row["arc"] == "A1-Y" and row["edge"] == "rise")
    delays = row["delays_ns"]
    assert all(later > earlier for earlier, later in zip(delays, delays[1:]))


def test_a1_fall_is_conducted_by_the_series_nfets(scaling):
    rows, found = scaling
    row = next(row for row in rows if row["arc"] == "A1-Y" and row["edge"] == "fall")
    series = sorted(d["name"] for d in found if d["kind"] == "nfet" and d["gate"] in ("A1", "A2"))
    assert row["devices"] == series
