# ---------------------------------------------------------------------------
# test_liberty.py  Liberty writer on hand-written tables
# ---------------------------------------------------------------------------

import copy
import json
import os
import re
import shutil
import subprocess
import sys

import pytest
from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString

from egret import cells, kit
from egret.errors import StepError
from egret.liberty import writer
from egret.paths import ROOT

CASES   = ROOT / "tests" / "cases" / "liberty"
CELL    = "sky130_fd_sc_hd__a21boi_1"
SOURCE  = CASES / f"{CELL}.json"
LIBRARY = "egret_sky130_fd_sc_hd__a21boi_1_tt"
MUX2I   = "sky130_fd_sc_hd__mux2i_2"
HA      = "sky130_fd_sc_hd__ha_2"
DFRTP   = "sky130_fd_sc_hd__dfrtp_1"
NEW     = (MUX2I, HA, DFRTP)
CHECKS  = ("rise_constraint", "fall_constraint")


@pytest.fixture
def tables():
    return json.loads(SOURCE.read_text())


@pytest.fixture
def written(tmp_path, tables):
    path = tmp_path / f"{CELL}.lib"
    writer.write_liberty(tables, path, str(SOURCE))
    return path


def _text(value):
    return value.value if isinstance(value, EscapedString) else value


def _read(path, name=CELL):
    library = parse_liberty(path.read_text())
    return library, library.get_group("cell", name)


def _vector(group, key):
    rows = group.get_array(key).tolist()
    assert len(rows) == 1
    return rows[0]


def _timings(pin):
    return {_text(timing["related_pin"]): timing for timing in pin.get_groups("timing")}


def _comment(path):
    text = path.read_text()
    assert text.startswith("/*\n")
    body = text[:text.index("*/")]
    return " ".join(body.replace("*", " ").split())


def _tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so the Liberty file cannot be checked with it")
    return path


def _flagged(output):
    return [line for line in output.splitlines() if "Warning" in line or "Error" in line]


# ---------------------------------------------------------------------------
# Case file
# ---------------------------------------------------------------------------

def test_case_entries_all_differ(tables):
    entries = []
    for arc in tables["arcs"]:
        rows, columns = len(arc["index_1"]), len(arc["index_2"])
        assert (rows, columns) == (3, 4)
        for name in writer.TABLES:
            assert [len(row) for row in arc[name]] == [columns] * rows
            entries += [value for row in arc[name] for value in row]
    assert len(entries) == len(set(entries)) == 3 * 4 * 4 * 3


# ---------------------------------------------------------------------------
# Tables and indexes
# ---------------------------------------------------------------------------

def test_tables_round_trip(written, tables):
    library, cell = _read(written)
    template = library.get_group("lu_table_template", "delay_3x4")
    assert _text(template["variable_1"]) == "input_net_transition"
    assert _text(template["variable_2"]) == "total_output_net_capacitance"
    assert _vector(template, "index_1") == tables["arcs"][0]["index_1"]
    assert _vector(template, "index_2") == tables["arcs"][0]["index_2"]

    timings = _timings(cell.get_group("pin", "Y"))
    assert sorted(timings) == sorted(arc["related_pin"] for arc in tables["arcs"])

    # JSON to Liberty
    for arc in tables["arcs"]:
        timing = timings[arc["related_pin"]]
        assert _text(timing["timing_sense"]) == arc["timing_sense"]
        assert _text(timing["timing_type"]) == arc["timing_type"]
        for name in writer.TABLES:
            table = timing.get_group(name)
            assert _text(table.args[0]) == "delay_3x4"
            assert _vector(table, "index_1") == arc["index_1"]
            assert _vector(table, "index_2") == arc["index_2"]
            assert table.get_array("values").tolist() == arc[name]

    # Liberty to JSON
    arcs = {arc["related_pin"]: arc for arc in tables["arcs"]}
    for related, timing in timings.items():
        assert sorted(group.group_name for group in timing.groups) == sorted(writer.TABLES)
        for table in timing.groups:
            assert table.get_array("values").tolist() == arcs[related][table.group_name]

    rise = timings["A1"].get_group("cell_rise").get_array("values").tolist()
    assert rise == arcs["A1"]["cell_rise"]
    assert rise != arcs["A1"]["cell_fall"]


def test_pins(written, tables):
    _, cell = _read(written)
    assert [_text(pin.args[0]) for pin in cell.get_groups("pin")] == list(tables["pins"])
    for name, given in tables["pins"].items():
        pin = cell.get_group("pin", name)
        assert _text(pin["direction"]) == given["direction"]
        assert _text(pin["related_power_pin"]) == "VPWR"
        assert _text(pin["related_ground_pin"]) == "VGND"
        if given["direction"] == "input":
            assert pin["rise_capacitance"] == given["rise_capacitance"]
            assert pin["fall_capacitance"] == given["fall_capacitance"]
            mean = (given["rise_capacitance"] + given["fall_capacitance"]) / 2
            assert pin["capacitance"] == pytest.approx(mean, abs=1e-6)
            assert pin["max_transition"] == max(value for arc in tables["arcs"] if arc["related_pin"] == name
                                                for value in arc["index_1"])
        else:
            assert _text(pin["function"]) == given["function"]
            assert pin["max_capacitance"] == max(value for arc in tables["arcs"] if arc["pin"] == name
                                                 for value in arc["index_2"])
            assert pin["max_transition"] == _largest_transition(tables, name)


def _largest_transition(tables, pin):
    return max(value for arc in tables["arcs"] if arc["pin"] == pin
               for name in ("rise_transition", "fall_transition") for row in arc.get(name, []) for value in row)


def test_output_limits_read_back(written, tables):
    # the case file's largest transition is the A2 rise at the largest load
    _, cell = _read(written)
    pin = cell.get_group("pin", "Y")
    assert pin["max_capacitance"] == 0.0526
    assert pin["max_transition"] == _largest_transition(tables, "Y") == 0.851347
    assert _text(pin["power_down_function"]) == "(!VPWR + VGND)"
    theirs = kit.liberty_cell("tt", CELL).get_group("pin", "Y")
    assert _text(pin["power_down_function"]) == _text(theirs["power_down_function"])

    # the kit states no power_down_function on inputs, and neither does the writer
    for name in ("A1", "A2", "B1_N"):
        assert "power_down_function" not in kit.liberty_cell("tt", CELL).get_group("pin", name)
        assert "power_down_function" not in cell.get_group("pin", name)


def _raise_transition(table, arc, value):
    def change(tables):
        tables["arcs"][arc][table][2][3] = value
    return change


# the largest transition placed in a fall table, in a rise table, and one print step apart both ways
LARGEST = {
    "fall_of_last_arc":  ([_raise_transition("fall_transition", 2, 0.9)], 0.9),
    "rise_of_first_arc": ([_raise_transition("rise_transition", 0, 0.9)], 0.9),
    "fall_then_rise":    ([_raise_transition("fall_transition", 1, 0.900001),
                           _raise_transition("rise_transition", 2, 0.900002)], 0.900002),
    "rise_then_fall":    ([_raise_transition("rise_transition", 1, 0.900002),
                           _raise_transition("fall_transition", 2, 0.900001)], 0.900002),
}


@pytest.mark.parametrize("changes, largest", list(LARGEST.values()), ids=list(LARGEST))
def test_output_max_transition_is_largest(changes, largest, tables, tmp_path):
    for change in changes:
        change(tables)
    path = tmp_path / "largest.lib"
    writer.write_liberty(tables, path, str(SOURCE))
    _, cell = _read(path)
    assert cell.get_group("pin", "Y")["max_transition"] == largest == _largest_transition(tables, "Y")


def _kit_pin_changed(monkeypatch, pin, values):
    """Kit cell whose pin carries the given power_down_function attributes instead of its own."""
    original = kit.liberty_cell

    def changed(corner, cell):
        group = copy.deepcopy(original(corner, cell))
        target = group.get_group("pin", pin)
        target.attributes = [item for item in target.attributes if item.name != "power_down_function"]
        target.attributes += [Attribute("power_down_function", EscapedString(value)) for value in values]
        return group

    monkeypatch.setattr(writer.kit, "liberty_cell", changed)


KIT_POWER_DOWN = {
    "output_missing":  ("Y", [], "kit output Y states no power_down_function"),
    "output_twice":    ("Y", ["(!VPWR + VGND)", "(!VPWR + VGND)"], "2 power_down_function attributes"),
    "unknown_supply":  ("Y", ["(!VDD + VGND)"], "names VDD, which is no pg_pin"),
    "signal_pin":      ("Y", ["(!VPWR + A1)"], "names A1, which is no pg_pin"),
    "empty":           ("Y", [""], "has power_down_function ''"),
    "input_garbled":   ("A2", ["(!VPWR + nokit)"], "names nokit, which is no pg_pin"),
}


@pytest.mark.parametrize("pin, values, telltale", list(KIT_POWER_DOWN.values()), ids=list(KIT_POWER_DOWN))
def test_kit_power_down_faults_fail(pin, values, telltale, tables, tmp_path, monkeypatch):
    _kit_pin_changed(monkeypatch, pin, values)
    path = tmp_path / "x.lib"
    with pytest.raises(StepError) as caught:
        writer.write_liberty(tables, path, str(SOURCE))
    assert caught.value.cell == CELL
    assert telltale in str(caught.value)
    assert not path.exists()


def test_kit_input_power_down_copied(tables, tmp_path, monkeypatch):
    # an input gets one only where the kit pin states it
    _kit_pin_changed(monkeypatch, "A2", ["(!VPWR + VGND)"])
    path = tmp_path / "x.lib"
    writer.write_liberty(tables, path, str(SOURCE))
    _, cell = _read(path)
    assert _text(cell.get_group("pin", "A2")["power_down_function"]) == "(!VPWR + VGND)"
    assert "power_down_function" not in cell.get_group("pin", "A1")


def test_capacitance_mean_either_order(written, tables):
    # A1 rises above its fall value and A2 below it
    _, cell = _read(written)
    assert tables["pins"]["A1"]["rise_capacitance"] > tables["pins"]["A1"]["fall_capacitance"]
    assert tables["pins"]["A2"]["rise_capacitance"] < tables["pins"]["A2"]["fall_capacitance"]
    assert cell.get_group("pin", "A1")["capacitance"] == 0.002334
    assert cell.get_group("pin", "A2")["capacitance"] == 0.002314


def test_no_power_or_wire_load(written):
    library, cell = _read(written)
    for name in ("wire_load", "power_lut_template", "leakage_power", "internal_power"):
        assert not library.get_groups(name)
        assert not cell.get_groups(name)
    assert "default_wire_load" not in library
    assert "cell_leakage_power" not in cell
    assert [_text(group.args[0]) for group in library.get_groups("lu_table_template")] == [
        "driver_waveform_template", "delay_3x4"]


# ---------------------------------------------------------------------------
# Kit facts
# ---------------------------------------------------------------------------

def test_header_matches_kit(written):
    library, _ = _read(written)
    header = kit.liberty_header("tt")
    assert _text(library.args[0]) == LIBRARY
    for name in writer.HEADER:
        assert library.get_attributes(name) == header.get_attributes(name), name
    assert library.get_attributes("voltage_map") == header.get_attributes("voltage_map")
    assert len(library.get_attributes("voltage_map")) == 8

    condition = _text(header["default_operating_conditions"])
    ours = library.get_group("operating_conditions", condition)
    theirs = header.get_group("operating_conditions", condition)
    assert {item.name: item.value for item in ours.attributes} == \
           {item.name: item.value for item in theirs.attributes}

    ours = library.get_group("normalized_driver_waveform")
    theirs = header.get_group("normalized_driver_waveform")
    assert ours.args == theirs.args
    assert ours["driver_waveform_name"] == theirs["driver_waveform_name"]
    for key in ("index_1", "index_2", "values"):
        assert ours.get_array(key).tolist() == theirs.get_array(key).tolist()
    template = _text(theirs.args[0])
    ours = library.get_group("lu_table_template", template)
    theirs = header.get_group("lu_table_template", template)
    assert [(item.name, item.value) for item in ours.attributes] == \
           [(item.name, item.value) for item in theirs.attributes]


def test_area_and_pg_pins(written):
    _, cell = _read(written)
    assert cell["area"] == kit.lef_area(CELL)
    theirs = kit.liberty_cell("tt", CELL).get_groups("pg_pin")
    ours = cell.get_groups("pg_pin")
    assert [_text(pin.args[0]) for pin in ours] == [_text(pin.args[0]) for pin in theirs]
    assert len(ours) == 4
    for mine, kits in zip(ours, theirs):
        assert {item.name: item.value for item in mine.attributes} == \
               {item.name: item.value for item in kits.attributes if item.name in writer.PG_ATTRIBUTES}


# ---------------------------------------------------------------------------
# Header comment
# ---------------------------------------------------------------------------

def test_comment_fresh(written):
    comment = _comment(written)
    assert f"Generated by egret.liberty from the tables file tests/cases/liberty/{CELL}.json" in comment
    assert "own ngspice runs on the c extracted view" in comment
    assert "Units, thresholds, slew derate, driver waveform, operating conditions and " \
           "voltage maps are read from the kit's tt Liberty" in comment
    assert "no table value is taken from it" in comment
    assert "No threshold shift is applied." in comment
    text = written.read_text()
    assert str(ROOT) not in text
    assert os.environ["PDK_ROOT"] not in text
    assert "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/" in text


def test_comment_relative_source(tmp_path, monkeypatch, tables):
    monkeypatch.chdir(ROOT)
    first = tmp_path / "relative.lib"
    writer.write_liberty(tables, first, f"tests/cases/liberty/{CELL}.json")
    monkeypatch.chdir(tmp_path)
    second = tmp_path / "absolute.lib"
    writer.write_liberty(tables, second, str(SOURCE))
    assert first.read_bytes() == second.read_bytes()


def _aged(tables):
    tables["law"] = "law1"
    tables["cell"] = CELL + "_b336"
    tables["base_cell"] = CELL
    tables["shift_table"] = "tests/cases/bti_shift_table.csv"
    return tables


def test_comment_aged(tmp_path, tables):
    path = tmp_path / "aged.lib"
    writer.write_liberty(_aged(tables), path, str(SOURCE))
    comment = _comment(path)
    assert "No threshold shift" not in comment
    assert f"{CELL}_b336 is a stress bin of {CELL}" in comment
    assert "stated assumption, not a calibrated model" in comment
    assert "tests/cases/bti_shift_table.csv" in comment
    library = parse_liberty(path.read_text())
    assert _text(library.args[0]) == f"egret_{CELL}_b336_tt_law1"
    assert _text(library.get_group("cell").args[0]) == f"{CELL}_b336"


# a missing value, an empty or wrong one, and one of the wrong type
AGED_FAULTS = [("shift_table", value, "shift_table") for value in (None, "", 3)] + \
              [("base_cell", value, "names no base_cell") for value in (None, "sky130_fd_sc_hd__nor3_4", 3)]


@pytest.mark.parametrize("key, value, telltale", AGED_FAULTS)
def test_aged_identity_faults_fail(tmp_path, tables, key, value, telltale):
    tables = _aged(tables)
    del tables[key]
    if value is not None:
        tables[key] = value
    with pytest.raises(StepError) as caught:
        writer.write_liberty(tables, tmp_path / "aged.lib", str(SOURCE))
    assert caught.value.cell == CELL + "_b336"
    assert telltale in str(caught.value)
    assert not (tmp_path / "aged.lib").exists()


# ---------------------------------------------------------------------------
# Determinism and file handling
# ---------------------------------------------------------------------------

def test_second_write_identical(written, tables, tmp_path):
    first = written.read_bytes()
    writer.write_liberty(copy.deepcopy(tables), written, str(SOURCE))
    assert written.read_bytes() == first
    other = tmp_path / "other.lib"
    writer.write_liberty(tables, other, str(SOURCE))
    assert other.read_bytes() == first
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted([written.name, other.name])


def test_command_line(written, tmp_path):
    output = tmp_path / "command.lib"
    result = subprocess.run([sys.executable, "-m", "egret.liberty", str(SOURCE), str(output)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert output.read_bytes() == written.read_bytes()


def test_command_line_failure(tmp_path):
    output = tmp_path / "command.lib"
    result = subprocess.run([sys.executable, "-m", "egret.liberty",
                             str(CASES / "garbled" / f"{CELL}.json"), str(output)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert f"liberty: {CELL}:" in result.stderr
    assert not output.exists()


def test_failed_replace_keeps_old_file(written, tables, monkeypatch):
    before = written.read_bytes()

    def refuse(source, target):
        raise OSError("disk full")

    monkeypatch.setattr(writer.os, "replace", refuse)
    tables["arcs"][0]["cell_rise"][0][0] = 0.5
    with pytest.raises(StepError) as caught:
        writer.write_liberty(tables, written, str(SOURCE))
    assert caught.value.cell == CELL
    assert written.read_bytes() == before
    assert [path.name for path in written.parent.iterdir()] == [written.name]


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

def _set(path, value):
    def change(tables):
        target = tables
        for key in path[:-1]:
            target = target[key]
        target[path[-1]] = value
    return change


def _delete(path):
    def change(tables):
        target = tables
        for key in path[:-1]:
            target = target[key]
        del target[path[-1]]
    return change


def _transpose(tables):
    table = tables["arcs"][1]["fall_transition"]
    tables["arcs"][1]["fall_transition"] = [list(column) for column in zip(*table)]


def _extra_row(tables):
    tables["arcs"][2]["cell_rise"].append([0.3, 0.4, 0.5, 0.6])


def _drop_pin(tables):
    del tables["pins"]["B1_N"]
    tables["arcs"] = [arc for arc in tables["arcs"] if arc["related_pin"] != "B1_N"]


def _duplicate_arc(tables):
    tables["arcs"].append(copy.deepcopy(tables["arcs"][0]))


BAD = {
    **{f"missing_{name}": _delete(("arcs", 1, name)) for name in writer.TABLES},
    "table_not_list":        _set(("arcs", 0, "cell_rise"), 0.1),
    "short_row":             _set(("arcs", 0, "cell_fall", 1), [0.072148, 0.086345, 0.140822]),
    "long_row":              _set(("arcs", 0, "cell_fall", 2), [0.1, 0.2, 0.3, 0.4, 0.5]),
    "extra_row":             _extra_row,
    "missing_row":           _delete(("arcs", 2, "rise_transition", 2)),
    "transposed":            _transpose,
    "nan":                   _set(("arcs", 1, "cell_rise", 2, 3), float("nan")),
    "infinite":              _set(("arcs", 1, "cell_rise", 0, 0), float("inf")),
    "negative_slew":         _set(("arcs", 0, "rise_transition", 0, 0), -0.0012),
    "zero":                  _set(("arcs", 2, "fall_transition", 1, 2), 0.0),
    "zero_when_printed":     _set(("arcs", 2, "fall_transition", 0, 0), 4e-7),
    "text_value":            _set(("arcs", 0, "cell_rise", 0, 1), "0.094317"),
    "index_1_repeated":      _set(("arcs", 1, "index_1"), [0.01, 0.12, 0.12]),
    "index_1_equal_printed": _set(("arcs", 0, "index_1"), [0.01, 0.12, 0.1200004]),
    "index_2_decreasing":    _set(("arcs", 2, "index_2"), [0.0005, 0.0185, 0.0042, 0.0526]),
    "index_2_zero":          _set(("arcs", 1, "index_2"), [0.0, 0.0042, 0.0185, 0.0526]),
    "index_1_negative":      _set(("arcs", 0, "index_1"), [-0.01, 0.12, 0.6]),
    "index_1_nan":           _set(("arcs", 2, "index_1"), [0.01, float("nan"), 0.6]),
    "index_1_empty":         _set(("arcs", 1, "index_1"), []),
    "index_1_past_table":    _set(("arcs", 1, "index_1"), [0.01, 0.12, 0.6, 1.5]),
    "index_2_missing":       _delete(("arcs", 1, "index_2")),
    "rise_capacitance":      _delete(("pins", "A2", "rise_capacitance")),
    "fall_capacitance":      _delete(("pins", "B1_N", "fall_capacitance")),
    "capacitance_zero":      _set(("pins", "A1", "fall_capacitance"), 0.0),
    "capacitance_nan":       _set(("pins", "A1", "rise_capacitance"), float("nan")),
    "unknown_related_pin":   _set(("arcs", 1, "related_pin"), "A3"),
    "unknown_output_pin":    _set(("arcs", 1, "pin"), "X"),
    "output_as_related_pin": _set(("arcs", 1, "related_pin"), "Y"),
    "duplicate_arc":         _duplicate_arc,
    "no_arcs":               _set(("arcs",), []),
    "timing_sense":          _set(("arcs", 0, "timing_sense"), "positive"),
    "timing_type":           _set(("arcs", 0, "timing_type"), "setup_rising"),
    "no_function":           _delete(("pins", "Y", "function")),
    "function_unknown_pin":  _set(("pins", "Y", "function"), "(!A1&C1)"),
    "pin_not_in_kit":        _set(("pins", "C1"), {"direction": "input", "rise_capacitance": 0.002,
                                                   "fall_capacitance": 0.002}),
    "kit_pin_missing":       _drop_pin,
    "direction":             _set(("pins", "A1", "direction"), "inout"),
    "no_pins":               _delete(("pins",)),
    "units":                 _set(("units", "time"), "ps"),
    "generator":             _set(("generator",), "hand"),
    "corner":                _set(("corner",), "nokit"),
    "view":                  _set(("view",), "nokit"),
    "no_law":                _delete(("law",)),
}


@pytest.mark.parametrize("change", list(BAD.values()), ids=list(BAD))
def test_bad_input_fails(change, tables, written):
    before = written.read_bytes()
    change(tables)
    with pytest.raises(StepError) as caught:
        writer.write_liberty(tables, written, str(SOURCE))
    assert caught.value.step == "liberty"
    assert caught.value.cell == CELL
    assert f"liberty: {CELL}: " in str(caught.value)
    assert written.read_bytes() == before
    assert [path.name for path in written.parent.iterdir()] == [written.name]


def _every_arc(key, value):
    def change(tables):
        for arc in tables["arcs"]:
            arc[key] = list(value)
    return change


GOOD = {
    "negative_delay":     _set(("arcs", 0, "cell_fall", 0, 0), -0.0012),
    "smallest_printed":   _set(("arcs", 2, "fall_transition", 0, 0), 6e-7),
    "index_1_one_step":   _every_arc("index_1", [0.01, 0.12, 0.120001]),
    "index_2_small":      _every_arc("index_2", [0.000001, 0.0042, 0.0185, 0.0526]),
}


@pytest.mark.parametrize("change", list(GOOD.values()), ids=list(GOOD))
def test_just_inside_limits(change, tables, tmp_path):
    change(tables)
    path = tmp_path / "limit.lib"
    writer.write_liberty(tables, path, str(SOURCE))
    _, cell = _read(path)
    timing = _timings(cell.get_group("pin", "Y"))["B1_N"]
    table = timing.get_group("fall_transition")
    assert table.get_array("values").min() > 0
    (arc,) = [arc for arc in tables["arcs"] if arc["related_pin"] == "B1_N"]
    assert _vector(table, "index_1") == arc["index_1"]


def test_missing_cell_name(tables, tmp_path):
    del tables["cell"]
    with pytest.raises(StepError) as caught:
        writer.write_liberty(tables, tmp_path / "x.lib", str(SOURCE))
    assert "no cell" in str(caught.value)


@pytest.mark.parametrize("folder", ["garbled", "array", "missing"])
def test_unreadable_json(folder, tmp_path):
    output = tmp_path / "x.lib"
    with pytest.raises(StepError) as caught:
        writer.write_from_file(CASES / folder / f"{CELL}.json", output)
    assert caught.value.cell == CELL
    assert str(ROOT) not in str(caught.value)
    assert not output.exists()


def test_kit_missing(tables, tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(StepError) as caught:
        writer.write_liberty(tables, tmp_path / "x.lib", str(SOURCE))
    assert caught.value.cell == CELL
    assert "PDK_ROOT" in str(caught.value)


# ---------------------------------------------------------------------------
# Two outputs, non-unate pairs and the flip-flop
# ---------------------------------------------------------------------------

def _case(name):
    return json.loads((CASES / f"{name}.json").read_text())


def _write(tables, folder):
    path = folder / f"{tables['cell']}.lib"
    writer.write_liberty(tables, path, str(CASES / f"{tables['cell']}.json"))
    return path


def _entries(group):
    """Every number of the tables of one arc or constraint entry."""
    found = []
    for name in writer.TABLES + CHECKS:
        for row in group.get(name, []):
            found += row if isinstance(row, list) else [row]
    return found


def _groups(cell):
    """Timing groups of a written cell by (related pin, pin, timing_sense, timing_type)."""
    found = {}
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            key = (_text(timing["related_pin"]), _text(pin.args[0]),
                   _text(timing.get("timing_sense")), _text(timing["timing_type"]))
            assert key not in found, key
            found[key] = timing
    return found


def _transitions(tables):
    """Largest transition of every input, over each table it is the related or constrained pin of."""
    found = {}
    for arc in tables["arcs"]:
        found.setdefault(arc["related_pin"], []).extend(arc["index_1"])
    for entry in tables.get("constraints", []):
        found.setdefault(entry["related_pin"], []).extend(entry["index_1"])
        found.setdefault(entry["pin"], []).extend(entry.get("index_2", []))
    return {pin: max(values) for pin, values in found.items()}


@pytest.mark.parametrize("name", NEW)
def test_new_case_entries_all_differ(name):
    tables = _case(name)
    entries = []
    for group in tables["arcs"] + tables.get("constraints", []):
        rows = len(group["index_1"])
        for table in writer.TABLES + CHECKS:
            if table not in group:
                continue
            if "index_2" in group:
                assert [len(row) for row in group[table]] == [len(group["index_2"])] * rows
            else:
                assert len(group[table]) == rows
        entries += _entries(group)
    assert len(entries) == len(set(entries)) > 100


@pytest.mark.parametrize("name", NEW)
def test_every_entry_round_trips(name, tmp_path):
    tables = _case(name)
    _, cell = _read(_write(tables, tmp_path), tables["cell"])
    groups = _groups(cell)
    assert len(groups) == len(tables["arcs"]) + len(tables.get("constraints", []))
    for arc in tables["arcs"]:
        timing = groups[(arc["related_pin"], arc["pin"], arc["timing_sense"], arc["timing_type"])]
        template = f"delay_{len(arc['index_1'])}x{len(arc['index_2'])}"
        names = [name for name in writer.TABLES if name in arc]
        assert sorted(group.group_name for group in timing.groups) == sorted(names)
        for table in timing.groups:
            assert _text(table.args[0]) == template
            assert _vector(table, "index_1") == arc["index_1"]
            assert _vector(table, "index_2") == arc["index_2"]
            assert table.get_array("values").tolist() == arc[table.group_name]
    for entry in tables.get("constraints", []):
        timing = groups[(entry["related_pin"], entry["pin"], None, entry["timing_type"])]
        assert sorted(group.group_name for group in timing.groups) == sorted(n for n in CHECKS if n in entry)
        for table in timing.groups:
            assert _vector(table, "index_1") == entry["index_1"]
            if "index_2" in entry:
                assert _vector(table, "index_2") == entry["index_2"]
                assert table.get_array("values").tolist() == entry[table.group_name]
            else:
                assert "index_2" not in table
                assert _vector(table, "values") == entry[table.group_name]


def test_two_outputs_own_grids(tmp_path):
    tables = _case(HA)
    library, cell = _read(_write(tables, tmp_path), tables["cell"])
    grids = {arc["pin"]: (arc["index_1"], arc["index_2"]) for arc in tables["arcs"]}
    assert [len(axis) for axis in grids["COUT"]] == [3, 4]
    assert [len(axis) for axis in grids["SUM"]] == [4, 3]

    # one delay template per shape, each with its own output's index
    for pin, template in (("COUT", "delay_3x4"), ("SUM", "delay_4x3")):
        group = library.get_group("lu_table_template", template)
        assert _text(group["variable_1"]) == "input_net_transition"
        assert _text(group["variable_2"]) == "total_output_net_capacitance"
        assert (_vector(group, "index_1"), _vector(group, "index_2")) == grids[pin]
        for timing in cell.get_group("pin", pin).get_groups("timing"):
            for table in timing.groups:
                assert _text(table.args[0]) == template
                assert (_vector(table, "index_1"), _vector(table, "index_2")) == grids[pin]

    # COUT has the larger load and SUM the larger transition, so neither grid can stand for both
    assert cell.get_group("pin", "COUT")["max_capacitance"] == max(grids["COUT"][1]) == 0.061
    assert cell.get_group("pin", "SUM")["max_capacitance"] == max(grids["SUM"][1]) == 0.038
    for pin in ("COUT", "SUM"):
        assert cell.get_group("pin", pin)["max_transition"] == _largest_transition(tables, pin)
        assert _text(cell.get_group("pin", pin)["power_down_function"]) == "(!VPWR + VGND)"
    assert _largest_transition(tables, "COUT") != _largest_transition(tables, "SUM")

    # A lists its SUM arcs first and B its COUT arc first
    first = {}
    for arc in tables["arcs"]:
        first.setdefault(arc["related_pin"], arc["pin"])
    assert first == {"A": "SUM", "B": "COUT"}
    for name in ("A", "B"):
        assert cell.get_group("pin", name)["max_transition"] == _transitions(tables)[name] == 1.4


@pytest.mark.parametrize("name, related, pin", [(MUX2I, "S", "Y"), (HA, "A", "SUM"), (HA, "B", "SUM")])
def test_non_unate_pair_in_two_groups(name, related, pin, tmp_path):
    assert cells.senses(cells.get(name))[(related, pin)][0] == "non_unate"
    tables = _case(name)
    _, cell = _read(_write(tables, tmp_path), tables["cell"])
    timings = [timing for timing in cell.get_group("pin", pin).get_groups("timing")
               if _text(timing["related_pin"]) == related]
    assert sorted(_text(timing["timing_sense"]) for timing in timings) == ["negative_unate", "positive_unate"]
    given = {arc["timing_sense"]: arc for arc in tables["arcs"]
             if (arc["related_pin"], arc["pin"]) == (related, pin)}
    for timing in timings:
        arc = given[_text(timing["timing_sense"])]
        assert _text(timing["timing_type"]) == "combinational"
        for table in writer.TABLES:
            assert timing.get_group(table).get_array("values").tolist() == arc[table]
    assert given["positive_unate"]["cell_rise"] != given["negative_unate"]["cell_rise"]


def test_unate_pairs_in_one_group(tmp_path):
    _, cell = _read(_write(_case(MUX2I), tmp_path), MUX2I)
    senses = {}
    for timing in cell.get_group("pin", "Y").get_groups("timing"):
        senses.setdefault(_text(timing["related_pin"]), []).append(_text(timing["timing_sense"]))
    assert senses == {"A0": ["negative_unate"], "A1": ["negative_unate"],
                      "S": ["positive_unate", "negative_unate"]}


@pytest.fixture
def flip_flop(tmp_path):
    tables = _case(DFRTP)
    path = _write(tables, tmp_path)
    library, cell = _read(path, DFRTP)
    return tables, path, library, cell


def test_flip_flop_ff_group(flip_flop):
    _, _, _, cell = flip_flop
    ff = cell.get_group("ff")
    assert [_text(argument) for argument in ff.args] == ["IQ", "IQ_N"]
    assert {item.name: _text(item.value) for item in ff.attributes} == {
        "clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}
    assert _text(cell.get_group("pin", "Q")["function"]) == "IQ"
    assert {name: _text(cell.get_group("pin", name)["clock"]) for name in ("CLK", "D", "RESET_B")} == {
        "CLK": "true", "D": "false", "RESET_B": "false"}
    assert "clock" not in cell.get_group("pin", "Q")


def test_flip_flop_delay_groups(flip_flop):
    _, _, _, cell = flip_flop
    timings = {_text(timing["timing_type"]): timing
               for timing in cell.get_group("pin", "Q").get_groups("timing")}
    assert sorted(timings) == ["clear", "rising_edge"]
    assert _text(timings["rising_edge"]["related_pin"]) == "CLK"
    assert sorted(group.group_name for group in timings["rising_edge"].groups) == sorted(writer.TABLES)
    assert _text(timings["clear"]["related_pin"]) == "RESET_B"
    assert _text(timings["clear"]["timing_sense"]) == "positive_unate"
    assert sorted(group.group_name for group in timings["clear"].groups) == ["cell_fall", "fall_transition"]


def test_flip_flop_checks(flip_flop):
    _, _, library, cell = flip_flop
    found = {}
    for name in ("CLK", "D", "RESET_B"):
        for timing in cell.get_group("pin", name).get_groups("timing"):
            tables = {group.group_name: _text(group.args[0]) for group in timing.groups}
            found[(name, _text(timing["timing_type"]))] = (_text(timing["related_pin"]),
                                                           _text(timing.get("related_output_pin")), tables)
    both = {"rise_constraint": "constraint_3x3", "fall_constraint": "constraint_3x3"}
    assert found == {
        ("D", "setup_rising"):         ("CLK", None, both),
        ("D", "hold_rising"):          ("CLK", None, both),
        ("RESET_B", "recovery_rising"): ("CLK", None, {"rise_constraint": "constraint_2x3"}),
        ("RESET_B", "removal_rising"):  ("CLK", None, {"rise_constraint": "constraint_2x3"}),
        ("CLK", "min_pulse_width"):     ("CLK", "Q", {"rise_constraint": "pulse_3",
                                                      "fall_constraint": "pulse_3"}),
        ("RESET_B", "min_pulse_width"): ("RESET_B", "Q", {"fall_constraint": "pulse_3"}),
    }

    templates = {_text(group.args[0]): group for group in library.get_groups("lu_table_template")}
    assert sorted(templates) == ["constraint_2x3", "constraint_3x3", "delay_3x4", "driver_waveform_template",
                                 "pulse_3"]
    for name in ("constraint_2x3", "constraint_3x3"):
        assert _text(templates[name]["variable_1"]) == "related_pin_transition"
        assert _text(templates[name]["variable_2"]) == "constrained_pin_transition"
    assert _text(templates["pulse_3"]["variable_1"]) == "related_pin_transition"
    assert "variable_2" not in templates["pulse_3"]
    assert "index_2" not in templates["pulse_3"]


def test_flip_flop_negative_constraints_printed(flip_flop):
    tables, path, _, cell = flip_flop
    (hold,) = [entry for entry in tables["constraints"] if entry["timing_type"] == "hold_rising"]
    value = hold["rise_constraint"][0][0]
    assert value < 0
    assert f"\"{value:.6f}, " in path.read_text()
    timing = [timing for timing in cell.get_group("pin", "D").get_groups("timing")
              if _text(timing["timing_type"]) == "hold_rising"][0]
    assert timing.get_group("rise_constraint").get_array("values").tolist() == hold["rise_constraint"]
    assert (timing.get_group("rise_constraint").get_array("values") < 0).any()


def test_flip_flop_limits(flip_flop):
    tables, _, _, cell = flip_flop
    # CLK takes its largest transition from its pulse width table, D and RESET_B from a constrained axis
    assert _transitions(tables) == {"CLK": 1.2, "D": 1.3, "RESET_B": 1.6}
    for name, largest in _transitions(tables).items():
        assert cell.get_group("pin", name)["max_transition"] == largest
    assert cell.get_group("pin", "Q")["max_capacitance"] == 0.08
    assert cell.get_group("pin", "Q")["max_transition"] == _largest_transition(tables, "Q")
    assert _text(cell.get_group("pin", "Q")["power_down_function"]) == "(!VPWR + VGND)"


def test_flip_flop_max_transition_from_clear(tmp_path):
    # the clear arc carries fall tables only, and here it holds the largest transition
    tables = _case(DFRTP)
    clear = next(arc for arc in tables["arcs"] if arc["timing_type"] == "clear")
    clear["fall_transition"][-1][-1] = 0.9
    _, cell = _read(_write(tables, tmp_path), DFRTP)
    assert cell.get_group("pin", "Q")["max_transition"] == 0.9


def _constraint(tables, pin, kind):
    (entry,) = [entry for entry in tables["constraints"]
                if (entry["pin"], entry["timing_type"]) == (pin, kind)]
    return entry


def _pulse(pin, table, position, value):
    def change(tables):
        _constraint(tables, pin, "min_pulse_width")[table][position] = value
    return change


def _no_ff(tables):
    del tables["ff"]


def _no_clocked_on(tables):
    del tables["ff"]["clocked_on"]


def _unknown_constraint_pin(tables):
    _constraint(tables, "D", "setup_rising")["pin"] = "E"


def _output_as_related(tables):
    _constraint(tables, "D", "hold_rising")["related_pin"] = "Q"


def _no_related_output(tables):
    del _constraint(tables, "CLK", "min_pulse_width")["related_output_pin"]


def _short_setup(tables):
    del _constraint(tables, "D", "setup_rising")["fall_constraint"][1]


def _transposed_recovery(tables):
    entry = _constraint(tables, "RESET_B", "recovery_rising")
    entry["rise_constraint"] = [list(column) for column in zip(*entry["rise_constraint"])]


def _pulse_as_rows(tables):
    entry = _constraint(tables, "RESET_B", "min_pulse_width")
    entry["fall_constraint"] = [entry["fall_constraint"]]


def _pulse_with_index_2(tables):
    _constraint(tables, "CLK", "min_pulse_width")["index_2"] = [0.01, 0.4]


def _constraint_twice(tables):
    tables["constraints"].append(copy.deepcopy(_constraint(tables, "D", "hold_rising")))


def _rise_on_clear(tables):
    clear = next(arc for arc in tables["arcs"] if arc["timing_type"] == "clear")
    clear["cell_rise"] = copy.deepcopy(clear["cell_fall"])


def _fall_on_recovery(tables):
    recovery = _constraint(tables, "RESET_B", "recovery_rising")
    recovery["fall_constraint"] = copy.deepcopy(recovery["rise_constraint"])


def _setup_on_combinational(tables):
    tables["constraints"] = [{"pin": "A1", "related_pin": "A2", "timing_type": "setup_rising",
                              "index_1": [0.01, 0.6], "index_2": [0.01, 0.6],
                              "rise_constraint": [[0.11, 0.12], [0.13, 0.14]],
                              "fall_constraint": [[0.15, 0.16], [0.17, 0.18]]}]


def _clock_on_combinational(tables):
    tables["pins"]["A1"]["clock"] = True


def _half_twice(tables):
    (positive,) = [arc for arc in tables["arcs"]
                   if (arc["related_pin"], arc["timing_sense"]) == ("S", "positive_unate")]
    again = copy.deepcopy(positive)
    again["cell_rise"][0][0] += 0.001
    tables["arcs"].append(again)


# each case names the fault in its message
NEW_BAD = {
    "constraint_unknown_pin":    (DFRTP, _unknown_constraint_pin,
                                  "names 'E', which is no input pin"),
    "constraint_output_related": (DFRTP, _output_as_related,
                                  "names 'Q', which is no input pin"),
    "pulse_no_related_output":   (DFRTP, _no_related_output,
                                  "related_output_pin None, which is no output pin"),
    "constraint_short_table":    (DFRTP, _short_setup,
                                  "fall_constraint of setup_rising of D to CLK has 2 rows, index_1 has 3"),
    "constraint_transposed":     (DFRTP, _transposed_recovery,
                                  "recovery_rising of RESET_B to CLK has 3 rows, index_1 has 2"),
    "pulse_as_rows":             (DFRTP, _pulse_as_rows,
                                  "fall_constraint of min_pulse_width of RESET_B to RESET_B has 1 entries"),
    "pulse_with_index_2":        (DFRTP, _pulse_with_index_2,
                                  "has an index_2, a pulse width has none"),
    "pulse_zero":                (DFRTP, _pulse("CLK", "rise_constraint", 1, 0.0),
                                  "min_pulse_width of CLK to CLK [1] is 0.0, not above zero"),
    "pulse_negative":            (DFRTP, _pulse("RESET_B", "fall_constraint", 2, -0.05),
                                  "[2] is -0.05, not above zero"),
    "pulse_zero_when_printed":   (DFRTP, _pulse("CLK", "fall_constraint", 0, 4e-7),
                                  "[0] is 4e-07, not above zero"),
    "ff_no_clocked_on":          (DFRTP, _no_clocked_on,
                                  "ff has no clocked_on"),
    "ff_missing":                (DFRTP, _no_ff,
                                  "names unknown pin IQ"),
    "constraint_twice":          (DFRTP, _constraint_twice,
                                  "hold_rising of D is given twice"),
    "constraints_without_ff":    (CELL,  _setup_on_combinational,
                                  "constraints are given for a cell with no ff group"),
    "clock_without_ff":          (CELL,  _clock_on_combinational,
                                  "pin A1 is a clock of a cell with no ff group"),
    "clear_with_rise":           (DFRTP, _rise_on_clear,
                                  "is clear and cannot carry cell_rise"),
    "recovery_with_fall":        (DFRTP, _fall_on_recovery,
                                  "recovery_rising of RESET_B to CLK cannot carry fall_constraint"),
    "non_unate_half_twice":      (MUX2I, _half_twice,
                                  "arc S->Y (positive_unate, combinational) is given twice"),
}


@pytest.mark.parametrize("name, change, telltale", list(NEW_BAD.values()), ids=list(NEW_BAD))
def test_new_bad_input_names_fault(name, change, telltale, tmp_path):
    tables = _case(name)
    change(tables)
    path = tmp_path / f"{name}.lib"
    with pytest.raises(StepError) as caught:
        writer.write_liberty(tables, path, str(CASES / f"{name}.json"))
    assert caught.value.step == "liberty"
    assert caught.value.cell == name
    assert telltale in str(caught.value)
    assert not path.exists()


def test_smallest_printed_pulse_width(tmp_path):
    tables = _case(DFRTP)
    _pulse("CLK", "fall_constraint", 0, 6e-7)(tables)
    _, cell = _read(_write(tables, tmp_path), tables["cell"])
    timing = cell.get_group("pin", "CLK").get_groups("timing")[0]
    assert _vector(timing.get_group("fall_constraint"), "values")[0] == 0.000001


# ---------------------------------------------------------------------------
# Arcs left out by the ageing-shift check
# ---------------------------------------------------------------------------

MUX_BIN = MUX2I + "_b336"
RECORD  = "lib/tt/law1/delta/sky130_fd_sc_hd__mux2i_2_b336.json"


def _aged_case(name, code="336"):
    tables = _case(name)
    tables.update(law="law1", cell=f"{name}_b{code}", base_cell=name, shift_table="tests/cases/bti_shift_table.csv")
    return tables


def _record(tables, *pairs, error_ps=1.234):
    entries = [{"related_pin": related, "pin": pin, "arc": f"{related}-{pin}", "table": "cell_fall",
                "slew_ns": 0.2, "load_pf": 0.01, "library_ps": 5.0, "ngspice_ps": 5.0 - error_ps,
                "error_ps": error_ps, "limit_ps": 0.5} for related, pin in pairs]
    return {"generator": "test", "bin": tables["cell"], "corner": tables["corner"], "law": tables["law"],
            "points": "sample", "changes": 48, "misses": len(pairs), "left_out": entries}


def _leave_out(tables, record, folder, name=None):
    path = folder / f"{name or tables['cell']}.lib"
    writer.write_liberty(tables, path, str(CASES / f"{MUX2I}.json"), None if record is None else (record, RECORD))
    return path


def test_leave_out_drops_both_halves(tmp_path):
    tables = _aged_case(MUX2I)
    _, cell = _read(_leave_out(tables, _record(tables, ("S", "Y")), tmp_path), MUX_BIN)
    assert sorted(key[:3] for key in _groups(cell)) == [("A0", "Y", "negative_unate"),
                                                         ("A1", "Y", "negative_unate")]
    assert cell.get_group("pin", "S")["max_transition"] == 0.9


# the largest transition of Y (S to Y falling, 1.2622) in a left-out arc and in a kept one
@pytest.mark.parametrize("related", [("S",), ("A0", "A1")])
def test_leave_out_keeps_pin_limits(related, tmp_path):
    tables = _aged_case(MUX2I)
    record = _record(tables, *[(name, "Y") for name in related])
    _, cell = _read(_leave_out(tables, record, tmp_path), MUX_BIN)
    kept = {key[0] for key in _groups(cell)}
    assert kept == {"A0", "A1", "S"} - set(related)
    output = cell.get_group("pin", "Y")
    assert output["max_transition"] == _largest_transition(tables, "Y") == 1.2622
    assert output["max_capacitance"] == 0.12
    for name in ("A0", "A1", "S"):
        assert cell.get_group("pin", name)["max_transition"] == 0.9


def test_leave_out_comment(tmp_path):
    tables = _aged_case(MUX2I)
    record = _record(tables, ("A0", "Y"), ("S", "Y"))
    record["left_out"][0].update(table="rise_transition", error_ps=-0.612, limit_ps=0.6)
    comment = _comment(_leave_out(tables, record, tmp_path))
    assert comment.endswith("Left out, because the ageing change of the arc misses ngspice's by more than 10% "
                            f"or 0.5 ps (ageing-shift check record {RECORD}): "
                            "A0 to Y: rise_transition error -0.612 ps of 0.600 ps "
                            "S to Y: cell_fall error +1.234 ps of 0.500 ps")


def test_empty_record_leaves_the_file_unchanged(tmp_path):
    tables = _aged_case(MUX2I)
    plain = _leave_out(copy.deepcopy(tables), None, tmp_path, "plain").read_bytes()
    assert _leave_out(tables, _record(tables), tmp_path).read_bytes() == plain


def test_leave_out_on_two_outputs(tmp_path):
    # an output whose every arc is left out keeps its pin and limits
    tables = _aged_case(HA, "33")
    _, cell = _read(_leave_out(tables, _record(tables, ("A", "COUT")), tmp_path), tables["cell"])
    assert sorted(key[:2] for key in _groups(cell) if key[1] == "COUT") == [("B", "COUT")]
    assert cell.get_group("pin", "COUT")["max_transition"] == _largest_transition(tables, "COUT")
    _, cell = _read(_leave_out(tables, _record(tables, ("A", "COUT"), ("B", "COUT")), tmp_path / "both"),
                    tables["cell"])
    assert [key for key in _groups(cell) if key[1] == "COUT"] == []
    assert cell.get_group("pin", "COUT")["max_transition"] == _largest_transition(tables, "COUT")
    assert sorted({key[:2] for key in _groups(cell) if key[1] == "SUM"}) == [("A", "SUM"), ("B", "SUM")]


def _changed(key, value):
    def change(record):
        if value is None:
            del record[key]
        else:
            record[key] = value
        return record
    return change


def _entry_changed(key, value):
    def change(record):
        if value is None:
            del record["left_out"][0][key]
        else:
            record["left_out"][0][key] = value
        return record
    return change


RECORD_FAULTS = {
    "other_bin":          (_changed("bin", MUX2I + "_b006"), "is not the ageing-shift record of"),
    "fresh_cell":         (_changed("bin", MUX2I), "is not the ageing-shift record of"),
    "other_law":          (_changed("law", "law2"), f"is not the ageing-shift record of {MUX_BIN} (corner tt, "
                                                      "law law1)"),
    "other_corner":       (_changed("corner", "ss"), "is not the ageing-shift record of"),
    "not_an_object":      (lambda record: record["left_out"], "is not the ageing-shift record of"),
    "no_left_out":        (_changed("left_out", None), "is not the ageing-shift record of"),
    "left_out_object":    (_changed("left_out", {"S": "Y"}), "is not the ageing-shift record of"),
    "entry_no_pin":       (_entry_changed("pin", None), "holds an arc without related_pin, pin, table"),
    "entry_no_table":     (_entry_changed("table", None), "holds an arc without related_pin, pin, table"),
    "entry_no_error":     (_entry_changed("error_ps", None), "holds an arc without"),
    "entry_text_error":   (_entry_changed("error_ps", "1.234"), "error_ps of S->Y is not a number: '1.234'"),
    "entry_no_limit":     (_entry_changed("limit_ps", None), "holds an arc without"),
    "entry_nan_limit":    (_entry_changed("limit_ps", float("nan")), "limit_ps of S->Y is nan"),
    "entry_as_text":      (lambda record: {**record, "left_out": ["S-Y"]}, "holds an arc without"),
    "pair_not_in_tables": (_entry_changed("related_pin", "B"), "leaves out B->Y, which the tables do not hold"),
    "pair_reversed":      (lambda record: _entry_changed("pin", "S")(_entry_changed("related_pin", "Y")(record)),
                           "leaves out Y->S, which the tables do not hold"),
}


@pytest.mark.parametrize("change, telltale", list(RECORD_FAULTS.values()), ids=list(RECORD_FAULTS))
def test_bad_record_fails(change, telltale, tmp_path):
    tables = _aged_case(MUX2I)
    with pytest.raises(StepError) as caught:
        _leave_out(tables, change(_record(tables, ("S", "Y"))), tmp_path)
    assert caught.value.step == "liberty" and caught.value.cell == MUX_BIN
    assert telltale in str(caught.value)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("record, telltale", [("absent.json", "is missing"), ("garbled.json", "is garbled")])
def test_unreadable_record_fails(record, telltale, tmp_path):
    source = tmp_path / "tables.json"
    source.write_text(json.dumps(_aged_case(MUX2I)))
    output = tmp_path / "out.lib"
    with pytest.raises(StepError, match=f"ageing-shift record tests/cases/delta/{record} {telltale}") as caught:
        writer.write_from_file(source, output, ROOT / "tests" / "cases" / "delta" / record)
    assert caught.value.cell == MUX_BIN
    assert not output.exists()


def test_leave_out_command_line(tmp_path):
    tables = _aged_case(MUX2I)
    source, record = tmp_path / "tables.json", tmp_path / "record.json"
    source.write_text(json.dumps(tables))

    def run(data):
        record.write_text(json.dumps(data))
        return subprocess.run([sys.executable, "-m", "egret.liberty", str(source), str(tmp_path / "out.lib"),
                               "--leave-out", str(record)], cwd=ROOT, capture_output=True, text=True)

    result = run(_record(tables, ("S", "Y")))
    assert result.returncode == 0, result.stderr
    _, cell = _read(tmp_path / "out.lib", MUX_BIN)
    assert "S" not in {key[0] for key in _groups(cell)}
    result = run({**_record(tables, ("S", "Y")), "bin": MUX2I + "_b006"})
    assert result.returncode == 1
    assert (f"delta: {MUX_BIN}: ageing-shift record " in result.stderr
            and f"is garbled (it is the record of bin {MUX2I}_b006" in result.stderr)


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------

EDGE = re.compile(r"^(\w+) ([v^]) -> (\w+) ([v^])$")
VALUE = re.compile(r"^(Delay|Slew) = ([-0-9.]+)$")


def _sta(script, folder):
    result = subprocess.run([_tool("sta"), "-no_init", "-exit", str(script)], cwd=folder,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not _flagged(output), output
    return result.stdout


def _sta_reads(path, library, folder):
    script = folder / "read.tcl"
    script.write_text(f"read_liberty {path}\n"
                      f"puts \"egret cells [llength [get_lib_cells {library}/*]]\"\n")
    stdout = _sta(script, folder)
    assert "egret cells 1" in stdout.splitlines(), stdout


def _dcalc(stdout):
    """Delay and slew of each edge that report_dcalc printed, keyed by (edge, Delay or Slew)."""
    found = {}
    edge = None
    for line in stdout.splitlines():
        line = line.strip()
        match = EDGE.match(line)
        if match:
            edge = match.groups()
            continue
        match = VALUE.match(line)
        if match and edge is not None:
            found.setdefault((edge, match.group(1)), float(match.group(2)))
    return found


def _yosys_reads(path, cell):
    yosys = _tool("yosys")
    script = f"read_liberty -lib {path}; select -assert-mod-count 1 ={cell}"
    result = subprocess.run([yosys, "-q", "-p", script], capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not _flagged(output), output


def test_opensta_reads(written, tmp_path):
    _sta_reads(written, LIBRARY, tmp_path)


@pytest.mark.parametrize("name", NEW)
def test_opensta_reads_new_cases(name, tmp_path):
    _sta_reads(_write(_case(name), tmp_path), writer.library_name(name, "tt"), tmp_path)


def test_opensta_delays(written, tables, tmp_path):
    # Input slew and load sit on interior grid points, so each delay is a table entry.
    row, column = 1, 2
    index_1, index_2 = tables["arcs"][0]["index_1"], tables["arcs"][0]["index_2"]
    assert all((arc["index_1"], arc["index_2"]) == (index_1, index_2) for arc in tables["arcs"])
    script = tmp_path / "delay.tcl"
    script.write_text(f"read_liberty {written}\n"
                      f"read_verilog {CASES / 'top.v'}\n"
                      "link_design top\n"
                      f"set_input_transition {index_1[row]} [all_inputs]\n"
                      f"set_load {index_2[column]} [get_ports y]\n"
                      "report_dcalc -from u1/A1 -to u1/Y -digits 6\n"
                      "report_dcalc -from u1/B1_N -to u1/Y -digits 6\n")
    stdout = _sta(script, tmp_path)
    found = _dcalc(stdout)

    arcs = {arc["related_pin"]: arc for arc in tables["arcs"]}
    expected = {}
    for related, into, out in (("A1", "^", "v"), ("A1", "v", "^"), ("B1_N", "^", "^"), ("B1_N", "v", "v")):
        side = "rise" if out == "^" else "fall"
        arc = arcs[related]
        expected[((related, into, "Y", out), "Delay")] = arc[f"cell_{side}"][row][column]
        expected[((related, into, "Y", out), "Slew")] = arc[f"{side}_transition"][row][column]
    assert set(expected) <= set(found), stdout
    for key, value in expected.items():
        assert found[key] == pytest.approx(value, abs=1e-6), key


def test_opensta_non_unate_delays(tmp_path):
    # S rising gives Y rising through the positive_unate group and Y falling through the negative_unate one
    tables = _case(MUX2I)
    row, column = 1, 2
    halves = {arc["timing_sense"]: arc for arc in tables["arcs"] if arc["related_pin"] == "S"}
    index_1, index_2 = halves["positive_unate"]["index_1"], halves["positive_unate"]["index_2"]
    script = tmp_path / "delay.tcl"
    script.write_text(f"read_liberty {_write(tables, tmp_path)}\n"
                      f"read_verilog {CASES / 'top_mux2i.v'}\n"
                      "link_design top_mux2i\n"
                      f"set_input_transition {index_1[row]} [all_inputs]\n"
                      f"set_load {index_2[column]} [get_ports y]\n"
                      "report_dcalc -from u1/S -to u1/Y -digits 6\n")
    stdout = _sta(script, tmp_path)
    found = _dcalc(stdout)

    expected = {}
    for into, out, sense in (("^", "^", "positive_unate"), ("v", "v", "positive_unate"),
                             ("^", "v", "negative_unate"), ("v", "^", "negative_unate")):
        side = "rise" if out == "^" else "fall"
        arc = halves[sense]
        expected[(("S", into, "Y", out), "Delay")] = arc[f"cell_{side}"][row][column]
        expected[(("S", into, "Y", out), "Slew")] = arc[f"{side}_transition"][row][column]
    assert set(found) == set(expected), stdout
    for key, value in expected.items():
        assert found[key] == pytest.approx(value, abs=1e-6), key


def test_yosys_reads(written):
    _yosys_reads(written, CELL)


@pytest.mark.parametrize("name", NEW)
def test_yosys_reads_new_cases(name, tmp_path):
    _yosys_reads(_write(_case(name), tmp_path), name)
