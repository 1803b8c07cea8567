# ---------------------------------------------------------------------------
# test_liberty_check.py  Timing group check and its planted fault
# ---------------------------------------------------------------------------

import copy
import json
import os
import shutil
import subprocess
import sys

import pytest
from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group

from egret import cells, kit
from egret.aged import delta
from egret.liberty import check, writer
from egret.paths import ROOT, shown

CASES   = ROOT / "tests" / "cases" / "liberty"
TEXT    = ROOT / "tests" / "cases" / "liberty_check"
PATCH   = ROOT / "tests" / "faults" / "dropped_timing_group.patch"
A21BOI  = "sky130_fd_sc_hd__a21boi_1"
MUX2I   = "sky130_fd_sc_hd__mux2i_2"
HA      = "sky130_fd_sc_hd__ha_2"
DFRTP   = "sky130_fd_sc_hd__dfrtp_1"
NEEDS   = "needs exactly one positive_unate and one negative_unate group"


def _case(name):
    return json.loads((CASES / f"{name}.json").read_text())


def _write(tables, folder, name=None):
    path = folder / f"{name or tables['cell']}.lib"
    writer.write_liberty(tables, path, str(CASES / f"{tables['cell']}.json"))
    return path


def _run(capsys, *paths):
    code = check.main([str(path) for path in paths])
    output = capsys.readouterr()
    assert output.err == ""
    return code, output.out.splitlines()


def _faults(lines):
    return [line for line in lines if line.startswith("FAULT ")]


def _tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so the planted fault cannot be applied")
    return path


# ---------------------------------------------------------------------------
# Good files
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, groups", [(A21BOI, 3), (MUX2I, 4), (HA, 6), (DFRTP, 0)])
def test_written_case_passes(name, groups, tmp_path, capsys):
    path = _write(_case(name), tmp_path)
    code, lines = _run(capsys, path)
    assert code == 0, lines
    plural = "group" if groups == 1 else "groups"
    assert lines == [f"{path}: {name}: {groups} combinational {plural}, pass"]


def test_committed_libraries_pass(capsys):
    paths = sorted((ROOT / "lib" / "tt").glob("*/*.lib"))
    assert len(paths) >= 6
    code, lines = _run(capsys, *paths)
    assert code == 0, lines
    assert len(lines) == len(paths)
    assert all(line.endswith(", pass") for line in lines), lines


def test_kit_groups_pass(tmp_path, capsys):
    # the kit writes each non-unate pair as two groups, as the check expects
    path = tmp_path / "kit.lib"
    groups = [kit.liberty_cell("tt", name) for name in cells.CATALOGUE]
    path.write_text(str(Group("library", [EscapedString("kit_cells")], [], groups)) + "\n")
    code, lines = _run(capsys, path)
    assert code == 0, lines
    assert len(lines) == len(cells.CATALOGUE)
    assert f"{path}: {HA}: 6 combinational groups, pass" in lines
    assert f"{path}: {MUX2I}: 4 combinational groups, pass" in lines


def test_negative_group_first_passes(capsys):
    code, lines = _run(capsys, TEXT / "mux2i_2_good.lib")
    assert code == 0, lines
    assert lines == [f"tests/cases/liberty_check/mux2i_2_good.lib: {MUX2I}: 4 combinational groups, pass"]


# ---------------------------------------------------------------------------
# Faulty groups
# ---------------------------------------------------------------------------

BAD_TEXT = {
    "mux2i_2_no_negative.lib":       f"{MUX2I}: S to Y is non_unate and {NEEDS}, found 1 positive_unate",
    "mux2i_2_positive_twice.lib":    f"{MUX2I}: S to Y is non_unate and {NEEDS}, "
                                     f"found 1 negative_unate, 2 positive_unate",
    "mux2i_2_one_non_unate.lib":     f"{MUX2I}: S to Y is non_unate and {NEEDS}, found 1 non_unate",
    "mux2i_2_negative_clocked.lib":  f"{MUX2I}: S to Y is non_unate and {NEEDS}, found 1 positive_unate",
    "a21boi_1_non_unate.lib":        f"{A21BOI}: A1 to Y is negative_unate and needs exactly one "
                                     f"negative_unate group, found 1 non_unate",
    "dfrtp_1_combinational.lib":     f"{DFRTP}: D to Q is no arc of {DFRTP}, found 1 positive_unate",
}


@pytest.mark.parametrize("name, fault", list(BAD_TEXT.items()), ids=list(BAD_TEXT))
def test_faulty_groups_fail(name, fault, capsys):
    code, lines = _run(capsys, TEXT / name)
    assert code == 1
    label = f"tests/cases/liberty_check/{name}"
    assert _faults(lines) == [f"FAULT {label}: {fault}"]
    (cell_line,) = [line for line in lines if not line.startswith("FAULT ")]
    assert cell_line.startswith(f"{label}: ") and cell_line.endswith(", 1 fault")


def test_negative_group_removed_fails(tmp_path, capsys):
    tables = _case(MUX2I)
    tables["arcs"] = [arc for arc in tables["arcs"]
                      if (arc["related_pin"], arc["timing_sense"]) != ("S", "negative_unate")]
    path = _write(tables, tmp_path)
    code, lines = _run(capsys, path)
    assert code == 1
    assert _faults(lines) == [f"FAULT {path}: {MUX2I}: S to Y is non_unate and {NEEDS}, "
                              f"found 1 positive_unate"]


def test_positive_group_doubled_fails(tmp_path, capsys):
    # the writer refuses an arc given twice, so the group is copied in the written Liberty
    library = parse_liberty(_write(_case(HA), tmp_path).read_text())
    pin = library.get_group("cell").get_group("pin", "SUM")
    (positive,) = [timing for timing in pin.get_groups("timing")
                   if (timing["related_pin"].value, timing["timing_sense"].value) == ("B", "positive_unate")]
    pin.groups.append(copy.deepcopy(positive))
    path = tmp_path / "doubled.lib"
    path.write_text(str(library) + "\n")
    code, lines = _run(capsys, path)
    assert code == 1
    assert _faults(lines) == [f"FAULT {path}: {HA}: B to SUM is non_unate and {NEEDS}, "
                              f"found 1 negative_unate, 2 positive_unate"]
    assert lines[0] == f"{path}: {HA}: 7 combinational groups, 1 fault"


def test_unate_pair_as_non_unate_fails(tmp_path, capsys):
    tables = _case(A21BOI)
    (arc,) = [arc for arc in tables["arcs"] if arc["related_pin"] == "B1_N"]
    arc["timing_sense"] = "non_unate"
    path = _write(tables, tmp_path)
    code, lines = _run(capsys, path)
    assert code == 1
    assert _faults(lines) == [f"FAULT {path}: {A21BOI}: B1_N to Y is positive_unate and needs exactly one "
                              f"positive_unate group, found 1 non_unate"]


def test_missing_pair_fails(tmp_path, capsys):
    tables = _case(HA)
    tables["arcs"] = [arc for arc in tables["arcs"] if (arc["related_pin"], arc["pin"]) != ("A", "COUT")]
    path = _write(tables, tmp_path)
    code, lines = _run(capsys, path)
    assert code == 1
    assert _faults(lines) == [f"FAULT {path}: {HA}: A to COUT is positive_unate and needs exactly one "
                              f"positive_unate group, found no combinational group"]


def test_every_fault_of_a_cell_listed(tmp_path, capsys):
    tables = _case(HA)
    tables["arcs"] = [arc for arc in tables["arcs"] if arc["timing_sense"] != "negative_unate"]
    path = _write(tables, tmp_path)
    code, lines = _run(capsys, path)
    assert code == 1
    assert [line.split(": ", 2)[2] for line in _faults(lines)] == [
        f"A to SUM is non_unate and {NEEDS}, found 1 positive_unate",
        f"B to SUM is non_unate and {NEEDS}, found 1 positive_unate"]
    assert lines[0] == f"{path}: {HA}: 4 combinational groups, 2 faults"


# ---------------------------------------------------------------------------
# Cell names
# ---------------------------------------------------------------------------

def test_aged_names(capsys):
    code, lines = _run(capsys, TEXT / "aged.lib")
    assert code == 1
    label = "tests/cases/liberty_check/aged.lib"
    assert lines == [
        f"{label}: {A21BOI}_b336: 3 combinational groups, pass",
        f"FAULT {label}: {A21BOI}_b33: neither a cell of the catalogue nor a stress bin of one "
        f"(aged cell name '{A21BOI}_b33': 2 digits where pins A1 A2 B1_N need 3)"]


def test_unknown_cell_fails(capsys):
    code, lines = _run(capsys, TEXT / "unknown_cell.lib")
    assert code == 1
    assert len(lines) == 1
    assert lines[0].startswith("FAULT tests/cases/liberty_check/unknown_cell.lib: sky130_fd_sc_hd__xor2_1: "
                               "neither a cell of the catalogue")


# ---------------------------------------------------------------------------
# Arcs left out by the ageing-shift record
# ---------------------------------------------------------------------------

MUX_BIN  = MUX2I + "_b336"
LEFT_OUT = "is left out by the ageing-shift record and still has"


def _aged(name=MUX2I, code="336"):
    tables = _case(name)
    tables.update(law="law1", cell=f"{name}_b{code}", base_cell=name, shift_table="tests/cases/bti_shift_table.csv")
    return tables


def _record(tables, folder, *pairs):
    """The bin's record beside its Liberty file, as egret.aged.delta writes it, one miss of each pair."""
    rows = [{"bin": tables["cell"], "arc": f"{related}-{pin}", "related_pin": related, "pin": pin, "edge": "fall",
             "table": "cell_fall", "slew_ns": 0.2, "load_pf": 0.01, **delta.judge(0.0062, 0.005)}
            for related, pin in pairs]
    path = folder / "delta" / f"{tables['cell']}.json"
    path.parent.mkdir(exist_ok=True)
    path.write_text(delta.record_text(tables["cell"], "tt", "law1", "sample", {"rows": rows}, "test"))
    return path


def _written(tables, folder, record=None):
    path = folder / f"{tables['cell']}.lib"
    source = str(CASES / f"{tables['base_cell']}.json")
    writer.write_liberty(tables, path, source, writer.read_record(record, tables["cell"]) if record else None)
    return path


def test_left_out_pair_absent_passes(tmp_path, capsys):
    tables = _aged()
    path = _written(tables, tmp_path, _record(tables, tmp_path, ("S", "Y")))
    code, lines = _run(capsys, path)
    assert code == 0, lines
    assert lines == [f"{path}: {MUX_BIN}: 2 combinational groups, S to Y left out, pass"]


def test_left_out_pair_still_present_fails(tmp_path, capsys):
    tables = _aged()
    path = _written(tables, tmp_path)
    _record(tables, tmp_path, ("A0", "Y"), ("S", "Y"))
    code, lines = _run(capsys, path)
    assert code == 1
    assert lines == [f"{path}: {MUX_BIN}: 4 combinational groups, A0 to Y left out, S to Y left out, 2 faults",
                     f"FAULT {path}: {MUX_BIN}: A0 to Y {LEFT_OUT} 1 negative_unate",
                     f"FAULT {path}: {MUX_BIN}: S to Y {LEFT_OUT} 1 negative_unate, 1 positive_unate"]


def test_left_out_pair_that_is_no_arc_fails(tmp_path, capsys):
    tables = _aged()
    path = _written(tables, tmp_path, _record(tables, tmp_path, ("S", "Y")))
    _record(tables, tmp_path, ("S", "Y"), ("Y", "S"))
    code, lines = _run(capsys, path)
    assert code == 1
    assert _faults(lines) == [f"FAULT {path}: {MUX_BIN}: the ageing-shift record leaves out Y to S, "
                              f"which is no arc of {MUX2I}"]


def test_left_out_flip_flop_arc(tmp_path, capsys):
    tables = _aged(DFRTP, "35")
    good = _written(tables, tmp_path, _record(tables, tmp_path, ("CLK", "Q")))
    code, lines = _run(capsys, good)
    assert code == 0, lines
    assert lines == [f"{good}: {DFRTP}_b35: 0 combinational groups, CLK to Q left out, pass"]
    _written(tables, tmp_path)
    code, lines = _run(capsys, good)
    assert code == 1
    assert _faults(lines) == [f"FAULT {good}: {DFRTP}_b35: CLK to Q {LEFT_OUT} 1 rising_edge"]


GARBLED_RECORDS = {
    "not_json":         None,
    "binary":           b"{\xff}",
    "array":            [],
    "no_left_out":      {"bin": MUX_BIN},
    "left_out_object":  {"bin": MUX_BIN, "left_out": {}},
    "left_out_text":    {"bin": MUX_BIN, "left_out": "S Y"},
    "entry_no_pin":     {"bin": MUX_BIN, "left_out": [{"related_pin": "S"}]},
    "entry_as_text":    {"bin": MUX_BIN, "left_out": ["S-Y"]},
    "entry_null_pin":   {"bin": MUX_BIN, "left_out": [{"related_pin": None, "pin": "Y"},
                                                      {"related_pin": "S", "pin": "Y"}]},
    "other_bin":        {"bin": MUX2I + "_b006", "left_out": []},
}


@pytest.mark.parametrize("content", list(GARBLED_RECORDS.values()), ids=list(GARBLED_RECORDS))
def test_garbled_record_fails(content, tmp_path, capsys):
    path = _written(_aged(), tmp_path)
    record = tmp_path / "delta" / f"{MUX_BIN}.json"
    record.parent.mkdir()
    if content is None:
        shutil.copy(ROOT / "tests" / "cases" / "delta" / "garbled.json", record)
    elif isinstance(content, bytes):
        record.write_bytes(content)
    else:
        record.write_text(json.dumps(content))
    code, lines = _run(capsys, path)
    assert code == 1
    assert lines[0] == f"{path}: {MUX_BIN}: 4 combinational groups, 1 fault"
    assert lines[1].startswith(f"FAULT {path}: {MUX_BIN}: ageing-shift record {shown(record)} is garbled (")
    assert len(lines) == 2


def test_missing_record_fails(tmp_path, capsys):
    path = _written(_aged(), tmp_path)
    code, lines = _run(capsys, path)
    assert code == 1
    record = shown(tmp_path / "delta" / f"{MUX_BIN}.json")
    assert lines == [f"{path}: {MUX_BIN}: 4 combinational groups, 1 fault",
                     f"FAULT {path}: {MUX_BIN}: ageing-shift record {record} is missing "
                     f"(python3 -m egret.aged.delta {MUX_BIN} --record writes it)"]


# ---------------------------------------------------------------------------
# Unreadable input
# ---------------------------------------------------------------------------

def test_garbled_file_fails(capsys):
    code, lines = _run(capsys, TEXT / "garbled.lib")
    assert code == 1
    assert len(lines) == 1
    assert lines[0].startswith("FAULT tests/cases/liberty_check/garbled.lib: not readable as Liberty: ")


def test_binary_file_fails(tmp_path, capsys):
    path = tmp_path / "binary.lib"
    path.write_bytes(b"library (x) { \xff\xfe }\n")
    code, lines = _run(capsys, path)
    assert code == 1
    assert len(lines) == 1
    assert lines[0].startswith(f"FAULT {path}: not readable as Liberty: ")


@pytest.mark.parametrize("kind", ["missing", "folder"])
def test_unreadable_path_fails(kind, tmp_path, capsys):
    path = tmp_path / "absent.lib"
    if kind == "folder":
        path.mkdir()
    code, lines = _run(capsys, path)
    assert code == 1
    assert len(lines) == 1
    assert lines[0].startswith(f"FAULT {path}: cannot read: ")


def test_no_cell_fails(capsys):
    code, lines = _run(capsys, TEXT / "no_cell.lib")
    assert code == 1
    assert lines == ["FAULT tests/cases/liberty_check/no_cell.lib: holds no cell"]


def test_top_group_not_library_fails(tmp_path, capsys):
    path = tmp_path / "cell.lib"
    path.write_text(f"cell ({MUX2I}) {{\n}}\n")
    code, lines = _run(capsys, path)
    assert code == 1
    assert lines == [f"FAULT {path}: holds a cell group, not a library"]


def test_one_bad_file_among_good_fails(tmp_path, capsys):
    good = _write(_case(MUX2I), tmp_path)
    code, lines = _run(capsys, good, TEXT / "no_cell.lib", TEXT / "mux2i_2_good.lib")
    assert code == 1
    assert len(lines) == 3
    assert lines[1] == "FAULT tests/cases/liberty_check/no_cell.lib: holds no cell"


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def _command(*arguments):
    return subprocess.run([sys.executable, "-m", "egret.liberty.check", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_line(tmp_path):
    good = _command(_write(_case(HA), tmp_path))
    assert good.returncode == 0, good.stdout + good.stderr
    assert good.stdout.endswith(": 6 combinational groups, pass\n")
    bad = _command(TEXT / "mux2i_2_no_negative.lib")
    assert bad.returncode == 1
    assert "S to Y is non_unate" in bad.stdout


def test_command_line_without_files():
    result = _command()
    assert result.returncode != 0
    assert "files" in result.stderr


# ---------------------------------------------------------------------------
# Planted fault
# ---------------------------------------------------------------------------

def test_patch_says_it_is_planted():
    lines = PATCH.read_text().splitlines()
    assert lines[0] == "Deliberate test bug: do not apply outside the planted-fault run."
    assert "negative_unate" in lines[1]


def test_dropped_timing_group_caught(tmp_path):
    planted = tmp_path / "planted"
    shutil.copytree(ROOT / "egret", planted / "egret", ignore=shutil.ignore_patterns("__pycache__"))
    (planted / "tests" / "cases" / "liberty").mkdir(parents=True)
    for name in (MUX2I, HA):
        shutil.copy(CASES / f"{name}.json", planted / "tests" / "cases" / "liberty")
    applied = subprocess.run([_tool("patch"), "-p1", "-i", str(PATCH)], cwd=planted,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    def written(root, name):
        output = tmp_path / root.name / f"{name}.lib"
        environment = {**os.environ, "PYTHONPATH": str(root)}
        result = subprocess.run([sys.executable, "-m", "egret.liberty",
                                 f"tests/cases/liberty/{name}.json", str(output)],
                                cwd=root, env=environment, capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
        return output

    result = _command(written(planted, MUX2I), written(planted, HA))
    assert result.returncode == 1, result.stdout
    faults = [line.split(": ", 2)[2] for line in result.stdout.splitlines() if line.startswith("FAULT ")]
    assert faults == [f"{pair} is non_unate and {NEEDS}, found 1 positive_unate"
                      for pair in ("S to Y", "A to SUM", "B to SUM")]

    result = _command(written(ROOT, MUX2I), written(ROOT, HA))
    assert result.returncode == 0, result.stdout
    assert len(result.stdout.splitlines()) == 2
