# ---------------------------------------------------------------------------
# test_arcs.py  Arc measures, edge checks and side state choice
# ---------------------------------------------------------------------------

import re

import pytest
from liberty.parser import parse_liberty

from egret import cells, kit, paths
from egret.characterise import arcs
from egret.characterise.arcs import SETTLE_LIMIT
from egret.characterise.engine import render
from egret.corners import corner
from egret.errors import EgretError

HEADER = paths.ROOT / "tests" / "cases" / "engine" / "kit_header.lib"
CELL   = "sky130_fd_sc_hd__a21boi_1"
VDD    = 1.8
EDGE   = SETTLE_LIMIT * VDD
INSIDE = 0.99 * EDGE
PAST   = 1.01 * EDGE

THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)


def _values(level_a, level_b, slew_a=3e-11, slew_b=6e-11):
    return {"delay_a": 4e-11, "slew_a": slew_a, "level_a": level_a, "charge_a": -4.7e-15,
            "delay_b": 8e-11, "slew_b": slew_b, "level_b": level_b, "charge_b": 4.6e-15}


def _header(monkeypatch, text):
    group = parse_liberty(text)
    monkeypatch.setattr(kit, "liberty_header", lambda corner_name: group)


# signal, level and edge of each trig and targ clause
_CLAUSE = re.compile(r"(trig|targ) v\((\w+)\) val=(\S+) (rise|fall)=1")


def _clauses(measure):
    return {kind: (signal, float(level), edge) for kind, signal, level, edge in _CLAUSE.findall(measure.text)}


# ---------------------------------------------------------------------------
# Output edges
# ---------------------------------------------------------------------------

def test_output_edges():
    assert arcs.output_edges("positive_unate") == ("rise", "fall")
    assert arcs.output_edges("negative_unate") == ("fall", "rise")


def test_non_unate_has_no_output_edges():
    with pytest.raises(EgretError, match="non_unate"):
        arcs.output_edges("non_unate")


# ---------------------------------------------------------------------------
# Edge values and settling
# ---------------------------------------------------------------------------

# window a ends low and window b high for a negative unate arc
@pytest.mark.parametrize("level_a, level_b", [
    (INSIDE,        VDD),
    (-INSIDE,       VDD),
    (0.0,           VDD - INSIDE),
    (0.0,           VDD + INSIDE),
])
def test_level_inside_settle_limit_passes(level_a, level_b):
    edges = arcs.edge_values(_values(level_a, level_b), "negative_unate", VDD)
    assert edges["fall"] == {"delay": 4e-11, "slew": 3e-11}
    assert edges["rise"] == {"delay": 8e-11, "slew": 6e-11}
    assert edges["charge_rise"] == pytest.approx(4.7e-15)
    assert edges["charge_fall"] == pytest.approx(4.6e-15)


@pytest.mark.parametrize("level_a, level_b, rail", [
    (PAST,          VDD,          "low"),
    (-PAST,         VDD,          "low"),
    (0.0,           VDD - PAST,   "high"),
    (0.0,           VDD + PAST,   "high"),
])
def test_level_past_settle_limit_fails(level_a, level_b, rail):
    with pytest.raises(EgretError, match=f"{rail} rail"):
        arcs.edge_values(_values(level_a, level_b), "negative_unate", VDD)


def test_positive_unate_rails():
    edges = arcs.edge_values(_values(VDD - INSIDE, INSIDE), "positive_unate", VDD)
    assert edges["rise"]["delay"] == 4e-11
    assert edges["fall"]["delay"] == 8e-11
    with pytest.raises(EgretError, match="high rail"):
        arcs.edge_values(_values(VDD - PAST, 0.0), "positive_unate", VDD)
    with pytest.raises(EgretError, match="low rail"):
        arcs.edge_values(_values(VDD, PAST), "positive_unate", VDD)


@pytest.mark.parametrize("slew", [0.0, -1e-12])
@pytest.mark.parametrize("tag", ["a", "b"])
def test_slew_not_positive_fails(tag, slew):
    values = _values(0.0, VDD, **{f"slew_{tag}": slew})
    with pytest.raises(EgretError, match="not positive"):
        arcs.edge_values(values, "negative_unate", VDD)


# ---------------------------------------------------------------------------
# Slowest side state
# ---------------------------------------------------------------------------

LOW  = (("A1", 0), ("A2", 1))
HIGH = (("A1", 1), ("A2", 0))


@pytest.mark.parametrize("order", [(LOW, HIGH), (HIGH, LOW)])
def test_slowest_takes_larger_delay_and_its_slew(order):
    entries = {LOW: {"delay": 0.21, "slew": 0.05}, HIGH: {"delay": 0.19, "slew": 0.30}}
    state, entry = arcs.slowest({name: entries[name] for name in order})
    assert state == LOW
    assert entry == {"delay": 0.21, "slew": 0.05}


@pytest.mark.parametrize("order", [(LOW, HIGH), (HIGH, LOW)])
def test_slowest_tie_is_independent_of_order(order):
    entries = {LOW: {"delay": 0.2, "slew": 0.05}, HIGH: {"delay": 0.2, "slew": 0.30}}
    state, entry = arcs.slowest({name: entries[name] for name in order})
    assert state == LOW
    assert entry["slew"] == 0.05


def test_slowest_of_nothing_fails():
    with pytest.raises(EgretError):
        arcs.slowest({})
    with pytest.raises(EgretError):
        arcs.worst({})


@pytest.mark.parametrize("order", [(LOW, HIGH), (HIGH, LOW)])
def test_worst_takes_each_figure_at_its_own_worst(order):
    entries = {LOW: {"delay": 0.21, "slew": 0.05}, HIGH: {"delay": 0.19, "slew": 0.30}}
    delay_state, slew_state, entry = arcs.worst({name: entries[name] for name in order})
    assert (delay_state, slew_state) == (LOW, HIGH)
    assert entry == {"delay": 0.21, "slew": 0.30}


@pytest.mark.parametrize("order", [(LOW, HIGH), (HIGH, LOW)])
def test_worst_slew_tie_is_independent_of_order(order):
    entries = {LOW: {"delay": 0.2, "slew": 0.30}, HIGH: {"delay": 0.1, "slew": 0.30}}
    _, slew_state, entry = arcs.worst({name: entries[name] for name in order})
    assert slew_state == LOW
    assert entry["slew"] == 0.30


# ---------------------------------------------------------------------------
# Measures
# ---------------------------------------------------------------------------

def _both(related, sense, tstop):
    found = {}
    for tag, _ in arcs.EDGES:
        found.update({m.name: m for m in arcs.measures(tag, related, "Y", sense, VDD, tstop)})
    return found


def test_negative_unate_measures():
    tstop = 4e-9
    found = _both("A1", "negative_unate", tstop)
    assert sorted(found) == sorted(f"{kind}_{tag}" for kind in ("delay", "slew", "level", "charge")
                                   for tag in "ab")

    # input rise, output fall
    assert _clauses(found["delay_a"]) == {"trig": ("A1", 0.9, "rise"), "targ": ("Y", 0.9, "fall")}
    assert _clauses(found["slew_a"]) == {"trig": ("Y", 1.44, "fall"), "targ": ("Y", 0.36, "fall")}

    # input fall, output rise
    assert _clauses(found["delay_b"]) == {"trig": ("A1", 0.9, "fall"), "targ": ("Y", 0.9, "rise")}
    assert _clauses(found["slew_b"]) == {"trig": ("Y", 0.36, "rise"), "targ": ("Y", 1.44, "rise")}

    # settle check just before each run ends, charge over the whole run
    for tag in "ab":
        level = float(re.search(r"at=(\S+)", found[f"level_{tag}"].text).group(1))
        assert level == pytest.approx(tstop - arcs.LEVEL_MARGIN)
        assert re.search(r"from=(\S+) to=(\S+)", found[f"charge_{tag}"].text).groups() == ("0",
                                                                                         "4.000000e-09")
    assert "i(Vin_a1)" in found["charge_a"].text


def test_positive_unate_measures():
    found = _both("B1_N", "positive_unate", 4e-9)
    assert _clauses(found["delay_a"]) == {"trig": ("B1_N", 0.9, "rise"), "targ": ("Y", 0.9, "rise")}
    assert _clauses(found["slew_a"]) == {"trig": ("Y", 0.36, "rise"), "targ": ("Y", 1.44, "rise")}
    assert _clauses(found["delay_b"]) == {"trig": ("B1_N", 0.9, "fall"), "targ": ("Y", 0.9, "fall")}
    assert _clauses(found["slew_b"]) == {"trig": ("Y", 1.44, "fall"), "targ": ("Y", 0.36, "fall")}
    assert "i(Vin_b1_n)" in found["charge_a"].text


# ---------------------------------------------------------------------------
# Run times and points
# ---------------------------------------------------------------------------

def test_run_times_leave_room_to_settle():
    span = 0.6
    t1, tstop = arcs.run_times(1.2e-10, 0.0, span)
    assert t1 == arcs.START
    assert tstop - t1 == pytest.approx(1.2e-10 / span + arcs.SETTLE_FIXED)

    loaded = arcs.run_times(1.2e-10, 1e-13, span)
    assert loaded[1] - tstop == pytest.approx(arcs.SETTLE_PER_FARAD * 1e-13)


def test_points_hold_side_pins_and_load_one_output():
    cell = cells.get(CELL)
    arc = next(arc for arc in cells.arcs(cell) if arc.name == "A1-Y")
    state = (("A2", 1), ("B1_N", 0))
    grid = [(0.1224745, 0.0061643630), (0.001, 0.0005)]
    found = arcs.points(cell, arc, state, grid, VDD, 0.6)
    assert [point.key for point in found] == [("A1-Y", state, x, y, tag) for x, y in grid for tag in "ab"]

    rising, falling = found[0].params, found[1].params
    assert (rising["from_a1"], rising["to_a1"]) == (0.0, VDD)
    assert (falling["from_a1"], falling["to_a1"]) == (VDD, 0.0)
    for params in (rising, falling):
        assert (params["from_a2"], params["to_a2"]) == (VDD, VDD)
        assert (params["from_b1_n"], params["to_b1_n"]) == (0.0, 0.0)
        assert params["load_y"] == pytest.approx(0.0061643630e-12)
        assert params["slew"] == pytest.approx(0.1224745e-9)

    assert found[0].tstep == arcs.MAX_STEP
    assert found[2].tstep == 1e-13
    assert [measure.name for measure in found[0].measures][0] == "delay_a"
    assert [measure.name for measure in found[1].measures][0] == "delay_b"


# ---------------------------------------------------------------------------
# Labels, ports and deck fields
# ---------------------------------------------------------------------------

def test_state_label():
    assert arcs.state_label((("A2", 1), ("B1_N", 0))) == "A2=1 B1_N=0"
    assert arcs.state_label(()) == ""


def test_port_map_ties_wells_to_rails():
    ports = kit.cdl(CELL)[0]
    assert arcs.port_map(ports) == "A1 A2 B1_N VGND VGND VPWR VPWR Y"


def test_deck_fields_fill_cell_deck(tmp_path):
    cell = cells.get(CELL)
    netlist = tmp_path / f"{CELL}.spice"
    fields = arcs.deck_fields(cell, corner("tt"), netlist, kit.cdl(CELL)[0], 0.6)
    assert fields["netlist"] == str(netlist.resolve())
    assert fields["vdd"] == "1.8"
    assert "Vin_b1_n B1_N 0 PWL(" in fields["input_sources"]
    assert "Cload_y Y 0 {load_y}" in fields["loads"]

    deck = render("cell.sp", {**fields, "points": ""})
    assert "${" not in deck


# ---------------------------------------------------------------------------
# Kit header
# ---------------------------------------------------------------------------

def test_ramp_span_of_kit():
    assert arcs.ramp_span("tt") == pytest.approx(0.6, abs=1e-6)


def test_kit_thresholds_pass():
    found = arcs.thresholds("tt")
    assert found["input_threshold_pct_rise"] == 50.0
    assert found["slew_upper_threshold_pct_fall"] == 80.0


def test_case_header_passes(monkeypatch):
    _header(monkeypatch, HEADER.read_text())
    assert arcs.thresholds("tt")["slew_lower_threshold_pct_rise"] == 20.0
    assert arcs.ramp_span("tt") == pytest.approx(0.6, abs=1e-6)


@pytest.mark.parametrize("name", THRESHOLDS)
def test_changed_threshold_fails(monkeypatch, name):
    text = HEADER.read_text()
    line = re.search(rf"^\s*{name} : (\S+);$", text, re.M)
    assert line is not None
    changed = text.replace(line.group(0), line.group(0).replace(line.group(1), "30.000000000"))
    _header(monkeypatch, changed)
    with pytest.raises(EgretError):
        arcs.thresholds("tt")


@pytest.mark.parametrize("name", THRESHOLDS)
def test_missing_threshold_fails(monkeypatch, name):
    text = re.sub(rf"^\s*{name} : \S+;\n", "", HEADER.read_text(), flags=re.M)
    _header(monkeypatch, text)
    with pytest.raises(EgretError, match=name):
        arcs.thresholds("tt")


def test_bent_driver_waveform_fails(monkeypatch):
    text = HEADER.read_text().replace("0.1020620700", "0.1500000000")
    _header(monkeypatch, text)
    with pytest.raises(EgretError, match="straight ramp"):
        arcs.ramp_span("tt")
