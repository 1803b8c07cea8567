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
from liberty.types import EscapedString

from egret import kit
from egret.errors import StepError
from egret.liberty import writer
from egret.paths import ROOT

CASES   = ROOT / "tests" / "cases" / "liberty"
CELL    = "sky130_fd_sc_hd__a21boi_1"
SOURCE  = CASES / f"{CELL}.json"
LIBRARY = "egret_sky130_fd_sc_hd__a21boi_1_tt"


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


def _read(path):
    library = parse_liberty(path.read_text())
    return library, library.get_group("cell", CELL)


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
    rows, columns = len(tables["index_1"]), len(tables["index_2"])
    assert (rows, columns) == (3, 4)
    entries = []
    for arc in tables["arcs"]:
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
    assert _vector(template, "index_1") == tables["index_1"]
    assert _vector(template, "index_2") == tables["index_2"]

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
            assert _vector(table, "index_1") == tables["index_1"]
            assert _vector(table, "index_2") == tables["index_2"]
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
            assert pin["max_transition"] == max(tables["index_1"])
        else:
            assert _text(pin["function"]) == given["function"]
            assert pin["max_capacitance"] == max(tables["index_2"])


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
    "index_1_repeated":      _set(("index_1",), [0.01, 0.12, 0.12]),
    "index_1_equal_printed": _set(("index_1",), [0.01, 0.12, 0.1200004]),
    "index_2_decreasing":    _set(("index_2",), [0.0005, 0.0185, 0.0042, 0.0526]),
    "index_2_zero":          _set(("index_2",), [0.0, 0.0042, 0.0185, 0.0526]),
    "index_1_negative":      _set(("index_1",), [-0.01, 0.12, 0.6]),
    "index_1_nan":           _set(("index_1",), [0.01, float("nan"), 0.6]),
    "index_1_empty":         _set(("index_1",), []),
    "index_2_missing":       _delete(("index_2",)),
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


GOOD = {
    "negative_delay":     _set(("arcs", 0, "cell_fall", 0, 0), -0.0012),
    "smallest_printed":   _set(("arcs", 2, "fall_transition", 0, 0), 6e-7),
    "index_1_one_step":   _set(("index_1",), [0.01, 0.12, 0.120001]),
    "index_2_small":      _set(("index_2",), [0.000001, 0.0042, 0.0185, 0.0526]),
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
    assert _vector(table, "index_1") == tables["index_1"]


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
# Readers
# ---------------------------------------------------------------------------

EDGE = re.compile(r"^(\w+) ([v^]) -> (\w+) ([v^])$")
VALUE = re.compile(r"^(Delay|Slew) = ([-0-9.]+)$")


def test_opensta_reads(written, tmp_path):
    sta = _tool("sta")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {written}\n"
                      f"puts \"egret cells [llength [get_lib_cells {LIBRARY}/*]]\"\n")
    result = subprocess.run([sta, "-no_init", "-exit", str(script)], cwd=tmp_path,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not _flagged(output), output
    assert "egret cells 1" in result.stdout.splitlines(), output


def test_opensta_delays(written, tables, tmp_path):
    # Input slew and load sit on interior grid points, so each delay is a table entry.
    sta = _tool("sta")
    row, column = 1, 2
    script = tmp_path / "delay.tcl"
    script.write_text(f"read_liberty {written}\n"
                      f"read_verilog {CASES / 'top.v'}\n"
                      "link_design top\n"
                      f"set_input_transition {tables['index_1'][row]} [all_inputs]\n"
                      f"set_load {tables['index_2'][column]} [get_ports y]\n"
                      "report_dcalc -from u1/A1 -to u1/Y -digits 6\n"
                      "report_dcalc -from u1/B1_N -to u1/Y -digits 6\n")
    result = subprocess.run([sta, "-no_init", "-exit", str(script)], cwd=tmp_path,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not _flagged(output), output

    found = {}
    edge = None
    for line in result.stdout.splitlines():
        line = line.strip()
        match = EDGE.match(line)
        if match:
            edge = match.groups()
            continue
        match = VALUE.match(line)
        if match and edge is not None:
            found.setdefault((edge, match.group(1)), float(match.group(2)))

    arcs = {arc["related_pin"]: arc for arc in tables["arcs"]}
    expected = {}
    for related, into, out in (("A1", "^", "v"), ("A1", "v", "^"), ("B1_N", "^", "^"), ("B1_N", "v", "v")):
        side = "rise" if out == "^" else "fall"
        arc = arcs[related]
        expected[((related, into, "Y", out), "Delay")] = arc[f"cell_{side}"][row][column]
        expected[((related, into, "Y", out), "Slew")] = arc[f"{side}_transition"][row][column]
    assert set(expected) <= set(found), output
    for key, value in expected.items():
        assert found[key] == pytest.approx(value, abs=1e-6), key


def test_yosys_reads(written):
    yosys = _tool("yosys")
    result = subprocess.run([yosys, "-q", "-p",
                             f"read_liberty -lib {written}; select -assert-mod-count 1 ={CELL}"],
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not _flagged(output), output
