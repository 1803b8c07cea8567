# ---------------------------------------------------------------------------
# test_aged_netlist.py  Aged netlists, their shift sources and records
# ---------------------------------------------------------------------------

import json
import re
import subprocess
import sys
import threading

import pytest

from egret import paths
from egret.aged import netlist
from egret.aged.netlist import (_digits, aged_text, main, outer_gates, outer_interval, scale_parameter, shift_error,
                                worst_net, write_aged)
from egret.aged.probability import devices
from egret.errors import EgretError, StepError
from egret.stress import law as laws

CASES = paths.ROOT / "tests" / "cases" / "aged"
TABLE = paths.ROOT / "tests" / "cases" / "bti_shift_table.csv"
PROGRESS = re.compile(r"\S+: \d+ of \d+ runs")

A21BOI = "sky130_fd_sc_hd__a21boi_1"
NOR3   = "sky130_fd_sc_hd__nor3_4"
INNER  = "a_27_413#"

# hand shifts in mV of the case netlist
SHIFTS_MV = {
    "X0": 40.0,
    "X1": 12.0,
    "X2": 0.0,
    "X3": 0.0,
    "X4": 35.6359,
    "X5": 10.6907,
    "X6": 7.5,
    "X7": 0.000001,
}
SOURCES = {
    "X0": "Vshift_X0 shift_X0 a_27_413# 0.040000000",
    "X1": "Vshift_X1 shift_X1 A2 -0.012000000",
    "X2": "Vshift_X2 shift_X2 B1_N 0.000000000",
    "X3": "Vshift_X3 shift_X3 a_27_413# 0.000000000",
    "X4": "Vshift_X4 shift_X4 A1 0.035635900",
    "X5": "Vshift_X5 shift_X5 A1 -0.010690700",
    "X6": "Vshift_X6 shift_X6 B1_N -0.007500000",
    "X7": "Vshift_X7 shift_X7 A2 0.000000001",
}


def case_netlist(name="a21boi_1.spice"):
    return (CASES / name).read_text()


def shifted(text=None):
    _, found = devices(text or case_netlist(), A21BOI)
    return [{**device, "shift_mV": SHIFTS_MV[device["name"]]} for device in found]


def lines_of(text):
    return text.splitlines()


# ---------------------------------------------------------------------------
# Bin digits
# ---------------------------------------------------------------------------

def test_digits_from_text():
    assert _digits("336") == (3, 3, 6)
    assert _digits("006") == (0, 0, 6)


def test_digits_from_tuple():
    assert _digits((3, 0, 0)) == (3, 0, 0)


@pytest.mark.parametrize("code", ["3a6", "", "3 6", "-36"])
def test_digits_not_made_of_digits_fail(code):
    with pytest.raises(EgretError, match="digits"):
        _digits(code)


def test_scale_parameter_is_lower_case():
    assert scale_parameter("X12") == "scale_x12"


# ---------------------------------------------------------------------------
# Aged text of a hand-written netlist
# ---------------------------------------------------------------------------

def test_subckt_is_renamed():
    text = aged_text(A21BOI, f"{A21BOI}_b336", case_netlist(), shifted(), ["title"])
    heads = [line for line in lines_of(text) if line.lower().startswith(".subckt")]
    assert heads == [f".subckt {A21BOI}_b336 A1 A2 B1_N VGND VNB VPB VPWR Y", ".subckt load_probe Y VGND VNB"]


def test_header_lines_are_comments():
    text = aged_text(A21BOI, f"{A21BOI}_b336", case_netlist(), shifted(), ["first line", "", "last line"])
    assert lines_of(text)[:3] == ["* first line", "*", "* last line"]


def test_gate_moves_behind_its_source():
    text = aged_text(A21BOI, f"{A21BOI}_b336", case_netlist(), shifted(), ["title"])
    lines = lines_of(text)
    for device in shifted():
        name = device["name"]
        line = next(line for line in lines if line.startswith(name + " "))
        words = line.split()
        assert words[2] == f"shift_{name}"
        original = next(raw.split() for raw in lines_of(case_netlist()) if raw.startswith(name + " "))
        assert words[:2] + words[3:] == original[:2] + original[3:]
        assert lines[lines.index(line) + 1] == SOURCES[name]


def test_zero_shift_has_no_sign():
    text = aged_text(A21BOI, f"{A21BOI}_b336", case_netlist(), shifted(), ["title"])
    assert "-0.000000000" not in text
    assert SOURCES["X3"] in lines_of(text)


def test_only_the_cell_is_aged():
    text = aged_text(A21BOI, f"{A21BOI}_b336", case_netlist(), shifted(), ["title"])
    lines = lines_of(text)
    assert "X0 Y Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" in lines
    assert sum(1 for line in lines if line.startswith("Vshift_")) == 8
    assert "C0 Y VGND 0.12552f" in lines
    assert len(lines) == 1 + len(lines_of(case_netlist())) + 8


def test_scalable_sources():
    text = aged_text(A21BOI, f"{A21BOI}_b336", case_netlist(), shifted(), ["title"], scalable=True)
    lines = lines_of(text)
    assert "Vshift_X0 shift_X0 a_27_413# {0.040000000*scale_x0}" in lines
    assert "Vshift_X1 shift_X1 A2 {-0.012000000*scale_x1}" in lines
    assert "Vshift_X3 shift_X3 a_27_413# {0.000000000*scale_x3}" in lines


def test_device_absent_from_netlist_fails():
    extra = shifted() + [{**shifted()[0], "name": "X8"}]
    with pytest.raises(EgretError, match="X8"):
        aged_text(A21BOI, f"{A21BOI}_b336", case_netlist(), extra, ["title"])


def test_gate_mismatch_fails():
    devices_found = shifted()
    devices_found[3] = {**devices_found[3], "gate": "a_300_297#"}
    with pytest.raises(EgretError, match="X3"):
        aged_text(A21BOI, f"{A21BOI}_b336", case_netlist(), devices_found, ["title"])


def test_continuation_line_fails():
    text = case_netlist("continuation.spice")
    found = [device for device in shifted(case_netlist()) if device["name"] in ("X0", "X3")]
    with pytest.raises(EgretError, match="continuation"):
        aged_text(A21BOI, f"{A21BOI}_b336", text, found, ["title"])


# ---------------------------------------------------------------------------
# Outer table intervals, shift error and the worst net
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def table():
    return laws.read_table(TABLE)


@pytest.mark.parametrize("p, inside", [
    (0.0, False), (1e-9, True), (0.0005, True), (0.001, False), (0.0010001, False),
    (0.9989999, False), (0.999, False), (0.9990001, True), (0.9995, True), (1.0, False), (0.5, False),
])
def test_outer_interval(table, p, inside):
    assert outer_interval(table, p) is inside


def test_shift_error_is_error_times_slope(table):
    # 0.5 to 0.55 is one row interval of the table
    slope = (table.shift("pfet", 0.55) - table.shift("pfet", 0.5)) / 0.05
    assert shift_error(table, ["pfet"], 0.52, 0.01) == pytest.approx(abs(slope) * 0.01, rel=1e-9)


def test_shift_error_takes_the_larger_kind(table):
    pfet = shift_error(table, ["pfet"], 0.52, 0.01)
    nfet = shift_error(table, ["nfet"], 0.52, 0.01)
    assert pfet > nfet
    assert shift_error(table, ["nfet", "pfet"], 0.52, 0.01) == pfet
    assert shift_error(table, ["pfet", "nfet"], 0.52, 0.01) == pfet


def test_shift_error_across_a_row_takes_the_steeper_side(table):
    # 0.95 is a row; above it the pfet column falls faster
    above = abs(table.shift("pfet", 0.96) - table.shift("pfet", 0.95))
    below = abs(table.shift("pfet", 0.94) - table.shift("pfet", 0.95))
    assert above > below
    assert shift_error(table, ["pfet"], 0.95, 0.01) == pytest.approx(above, rel=1e-9)


def test_shift_error_stops_at_the_rails(table):
    assert shift_error(table, ["pfet"], 1.0, 0.01) == pytest.approx(table.shift("pfet", 0.99), rel=1e-9)
    assert shift_error(table, ["nfet"], 0.0, 0.0) == 0.0


def test_shift_error_of_a_net_without_gates_is_zero(table):
    assert shift_error(table, [], 0.5, 0.1) == 0.0


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_net_in_both_orders(order):
    errors = {"a": 0.2, "b": 0.3}
    nets = {name: {"shift_error_mV": errors[name]} for name in order}
    assert worst_net(nets) == ("b", 0.3)
    errors = {"a": 0.3, "b": 0.2}
    nets = {name: {"shift_error_mV": errors[name]} for name in order}
    assert worst_net(nets) == ("a", 0.3)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_net_tie_keeps_the_first_name(order):
    assert worst_net({name: {"shift_error_mV": 0.25} for name in order}) == ("a", 0.25)


def test_worst_net_of_nothing_fails():
    with pytest.raises(EgretError, match="no sampled net"):
        worst_net({})


def outer_devices():
    return [
        {"name": "X0", "kind": "pfet", "gate": "n1", "p": 0.9995},
        {"name": "X1", "kind": "nfet", "gate": "n1", "p": 0.9995},
        {"name": "X2", "kind": "pfet", "gate": "n1", "p": 0.9995},
        {"name": "X3", "kind": "pfet", "gate": "n2", "p": 0.999},
        {"name": "X4", "kind": "nfet", "gate": "n3", "p": 1.0},
        {"name": "X5", "kind": "nfet", "gate": "n4", "p": 0.0002},
    ]


def test_outer_gates_against_law1(table):
    found = outer_gates(outer_devices(), table, "law1")
    assert [(gate["net"], gate["kind"]) for gate in found] == [("n1", "nfet"), ("n1", "pfet"), ("n4", "nfet")]
    pfet = found[1]
    assert pfet["table_mV"] == pytest.approx((table.shift("pfet", 0.999) + 0.0) / 2, abs=1e-6)
    assert pfet["formula_mV"] == pytest.approx(40 * 0.0005 ** (1 / 6), abs=1e-6)
    assert pfet["formula_mV"] == pytest.approx(11.27, abs=0.01)
    assert pfet["difference_mV"] == pytest.approx(pfet["table_mV"] - pfet["formula_mV"], abs=2e-6)
    assert pfet["difference_mV"] < -4.9


def test_outer_gates_of_a_law_without_formula(table):
    found = outer_gates(outer_devices(), table, "zero")
    assert found and all(gate["formula_mV"] is None and gate["difference_mV"] is None for gate in found)


def test_no_outer_gates(table):
    assert outer_gates([device for device in outer_devices() if device["gate"] in ("n2", "n3")], table, "law1") == []


# ---------------------------------------------------------------------------
# Bad bins
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("code", ["36", "3366", "337"])
def test_bad_bin_code_names_the_cell(tmp_path, code):
    with pytest.raises(StepError, match=A21BOI) as caught:
        write_aged(A21BOI, code, "law1", build=tmp_path)
    assert caught.value.cell == A21BOI


def test_code_not_made_of_digits_names_the_cell(tmp_path):
    with pytest.raises(StepError, match=A21BOI):
        write_aged(A21BOI, "3a6", "law1", build=tmp_path)


def test_missing_netlist_names_the_cell(tmp_path):
    with pytest.raises(StepError, match=A21BOI) as caught:
        write_aged(A21BOI, "336", "law1", build=tmp_path)
    assert "missing" in str(caught.value)


def test_command_line_bad_bin(tmp_path, capsys):
    assert main([f"{A21BOI}_b06", "--build", str(tmp_path)]) == 1
    assert f"{A21BOI}_b06" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Shift table of the law
# ---------------------------------------------------------------------------

def test_law_without_table_names_the_law(tmp_path, capsys):
    assert main([f"{A21BOI}_b336", "--law", "law2", "--build", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "shift law 'law2' has no committed table" in error
    assert "--shift-table PATH" in error
    assert "shift table .:" not in error


def test_law_with_missing_table_names_law_and_path(tmp_path, capsys):
    missing = tmp_path / "absent.csv"
    assert main([f"{A21BOI}_b336", "--law", "law2", "--shift-table", str(missing),
                 "--build", str(tmp_path)]) == 1
    assert f"law law2: shift table {missing}: no such file" in capsys.readouterr().err


def test_table_with_a_middle_row_removed_fails(tmp_path, capsys):
    damaged = tmp_path / "bti_shift_table.csv"
    damaged.write_text("".join(line for line in TABLE.read_text().splitlines(keepends=True)
                               if not line.startswith("0.450,")))
    assert main([f"{A21BOI}_b336", "--shift-table", str(damaged), "--build", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert str(damaged) in error and "missing p = 0.45" in error
    assert not (tmp_path / "tt").exists()


def test_write_aged_with_law_without_table_names_the_cell(tmp_path):
    with pytest.raises(StepError, match="shift law 'law2' has no committed table") as caught:
        write_aged(A21BOI, "336", "law2", build=tmp_path)
    assert (caught.value.step, caught.value.cell) == ("aged", A21BOI)


# ---------------------------------------------------------------------------
# Workers
# ---------------------------------------------------------------------------

class FakeWriter:
    """Stands in for write_aged, with a barrier that only parallel calls pass."""

    def __init__(self, parties=None):
        self.calls = []
        self.lock = threading.Lock()
        self.barrier = threading.Barrier(parties, timeout=20) if parties else None

    def __call__(self, cell, digits, law_name, table_path, corner_name, view, build, jobs, *rest):
        with self.lock:
            self.calls.append({"cell": cell, "digits": digits, "law": law_name, "table": table_path,
                               "jobs": jobs, "thread": threading.get_ident()})
        if self.barrier:
            self.barrier.wait()
        return None, {"devices": []}


@pytest.mark.parametrize("setting, jobs", [("3", 3), ("1", 1)])
def test_jobs_default_to_egret_jobs(monkeypatch, capsys, setting, jobs):
    fake = FakeWriter()
    monkeypatch.setattr(netlist, "write_aged", fake)
    monkeypatch.setenv("EGRET_JOBS", setting)
    assert main([f"{A21BOI}_b336"]) == 0
    assert [call["jobs"] for call in fake.calls] == [jobs]
    assert capsys.readouterr().out.startswith("a21boi_1_b336: 0 devices")


def test_jobs_option_overrides_egret_jobs(monkeypatch):
    fake = FakeWriter()
    monkeypatch.setattr(netlist, "write_aged", fake)
    monkeypatch.setenv("EGRET_JOBS", "3")
    assert main([f"{A21BOI}_b336", "--jobs", "2"]) == 0
    assert [call["jobs"] for call in fake.calls] == [2]


@pytest.mark.parametrize("setting", ["0", "two", "-1"])
def test_bad_egret_jobs_fails(monkeypatch, capsys, setting):
    fake = FakeWriter()
    monkeypatch.setattr(netlist, "write_aged", fake)
    monkeypatch.setenv("EGRET_JOBS", setting)
    assert main([f"{A21BOI}_b336"]) == 1
    assert "EGRET_JOBS" in capsys.readouterr().err
    assert fake.calls == []


def test_bad_jobs_option_fails(monkeypatch, capsys):
    fake = FakeWriter()
    monkeypatch.setattr(netlist, "write_aged", fake)
    assert main([f"{A21BOI}_b336", "--jobs", "0"]) == 1
    assert "--jobs" in capsys.readouterr().err
    assert fake.calls == []


def test_bins_of_two_cells_run_at_once(monkeypatch):
    # each call waits at the barrier until the other arrives, so one after another would time out
    fake = FakeWriter(parties=2)
    monkeypatch.setattr(netlist, "write_aged", fake)
    monkeypatch.setenv("EGRET_JOBS", "4")
    assert main([f"{A21BOI}_b336", f"{NOR3}_b300"]) == 0
    assert sorted(call["cell"] for call in fake.calls) == [A21BOI, NOR3]
    assert len({call["thread"] for call in fake.calls}) == 2
    assert [call["jobs"] for call in fake.calls] == [2, 2]


def test_bins_of_one_cell_share_a_worker_in_order(monkeypatch, capsys):
    fake = FakeWriter()
    monkeypatch.setattr(netlist, "write_aged", fake)
    monkeypatch.setenv("EGRET_JOBS", "4")
    names = [f"{A21BOI}_b336", f"{NOR3}_b300", f"{A21BOI}_b006", f"{NOR3}_b330", f"{A21BOI}_b111"]
    assert main(names) == 0
    lines = capsys.readouterr().out.splitlines()
    assert sorted(line.rsplit(", ", 1)[1] for line in lines) == [f"{done} of 5 bins done" for done in range(1, 6)]
    for cell, codes in ((A21BOI, [(3, 3, 6), (0, 0, 6), (1, 1, 1)]), (NOR3, [(3, 0, 0), (3, 3, 0)])):
        calls = [call for call in fake.calls if call["cell"] == cell]
        assert [call["digits"] for call in calls] == codes
        assert len({call["thread"] for call in calls}) == 1


def test_bin_groups():
    groups = netlist.bin_groups([f"{A21BOI}_b336", f"{NOR3}_b300", f"{A21BOI}_b006"])
    assert groups == [[(f"{A21BOI}_b336", A21BOI, (3, 3, 6)), (f"{A21BOI}_b006", A21BOI, (0, 0, 6))],
                      [(f"{NOR3}_b300", NOR3, (3, 0, 0))]]


def test_shift_table_option_reaches_every_bin(monkeypatch):
    fake = FakeWriter()
    monkeypatch.setattr(netlist, "write_aged", fake)
    assert main([f"{A21BOI}_b336", f"{NOR3}_b300", "--law", "law2", "--shift-table", str(TABLE), "--jobs", "1"]) == 0
    assert {(call["law"], call["table"]) for call in fake.calls} == {("law2", TABLE)}


# ---------------------------------------------------------------------------
# Aged netlists of extracted cells
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    command = [sys.executable, "-m", "egret.extract", "--build", str(folder), A21BOI, NOR3]
    done = subprocess.run(command, cwd=paths.ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return folder


@pytest.fixture(scope="module")
def b336(build):
    return write_aged(A21BOI, "336", "law1", TABLE, build=build)


def by_gate_and_kind(record):
    found = {}
    for device in record["devices"]:
        found.setdefault((device["gate"], device["kind"]), []).append(device)
    return found


def test_written_files(build, b336):
    target, record = b336
    assert target == paths.aged_netlist("tt", "c", "law1", f"{A21BOI}_b336", build)
    assert json.loads(target.with_suffix(".json").read_text()) == record
    assert not list(target.parent.glob("*.part"))

    text = target.read_text()
    assert f".subckt {A21BOI}_b336 A1 A2 B1_N VGND VNB VPB VPWR Y" in lines_of(text)
    assert sum(1 for line in lines_of(text) if line.startswith("Vshift_X")) == 8


def test_record_fields(b336):
    _, record = b336
    assert record["digits"] == "336"
    assert record["law"] == "law1"
    assert record["shift_table"] == "tests/cases/bti_shift_table.csv"
    assert record["cell"] == A21BOI
    assert record["aged_cell"] == f"{A21BOI}_b336"
    assert record["pins"] == {"A1": 0.5, "A2": 0.5, "B1_N": 1.0}


def test_combinational_record_has_no_sample(b336):
    _, record = b336
    assert "sampling" not in record
    assert record["outer_interval"] == []


def test_record_probabilities(b336):
    _, record = b336
    expected = {"A1": 0.5, "A2": 0.5, "B1_N": 1.0, INNER: 0.0}
    for device in record["devices"]:
        assert device["p"] == pytest.approx(expected[device["gate"]], abs=1e-9)


def test_record_shift_is_table_lookup(b336):
    _, record = b336
    table = laws.read_table(TABLE)
    for device in record["devices"]:
        assert device["shift_mV"] == pytest.approx(table.shift(device["kind"], device["p"]), abs=1e-6)


def test_netlist_sources_match_record(b336):
    target, record = b336
    lines = lines_of(target.read_text())
    for device in record["devices"]:
        sign = 1 if device["kind"] == "pfet" else -1
        source = next(line for line in lines if line.startswith(f"Vshift_{device['name']} "))
        assert source.split()[1:3] == [f"shift_{device['name']}", device["gate"]]
        assert float(source.split()[3]) == pytest.approx(sign * device["shift_mV"] / 1000, abs=1e-12)


def test_a21boi_b006_from_command_line(build, capsys):
    assert main([f"{A21BOI}_b006", "--build", str(build)]) == 0
    # progress lines come every 15 s of a batch, so a slow machine prints some first
    lines = [line for line in capsys.readouterr().out.splitlines() if not PROGRESS.fullmatch(line)]
    assert lines[0].startswith("a21boi_1_b006: 8 devices")
    record = json.loads(paths.aged_netlist("tt", "c", "law1", f"{A21BOI}_b006", build)
                        .with_suffix(".json").read_text())
    found = by_gate_and_kind(record)
    for pin in ("A1", "A2"):
        assert [device["shift_mV"] for device in found[(pin, "pfet")]] == [40.0]
        assert [device["shift_mV"] for device in found[(pin, "nfet")]] == [0.0]
        assert all(device["p"] == 0 for device in found[(pin, "pfet")] + found[(pin, "nfet")])


def test_second_law_from_command_line(build, b336, capsys):
    table = build / "law2.csv"
    table.write_text(TABLE.read_text())
    assert main([f"{A21BOI}_b336", "--law", "law2", "--shift-table", str(table), "--build", str(build)]) == 0
    target = paths.aged_netlist("tt", "c", "law2", f"{A21BOI}_b336", build)
    record = json.loads(target.with_suffix(".json").read_text())
    assert (record["law"], record["shift_table"]) == ("law2", str(table))
    assert "law law2" in target.read_text()
    assert record["devices"] == b336[1]["devices"]


def test_bins_of_two_cells_in_parallel(build, b336, capsys, monkeypatch):
    monkeypatch.setenv("EGRET_JOBS", "2")
    assert main([f"{NOR3}_b300", f"{A21BOI}_b336", "--build", str(build)]) == 0
    lines = sorted(capsys.readouterr().out.splitlines())
    # progress lines come every few seconds on a loaded machine, so only the result lines count
    assert [line.split(":")[0] for line in lines if " devices, " in line] == ["a21boi_1_b336", "nor3_4_b300"]
    a21boi = json.loads(paths.aged_netlist("tt", "c", "law1", f"{A21BOI}_b336", build)
                        .with_suffix(".json").read_text())
    assert a21boi == b336[1]
    nor3 = json.loads(paths.aged_netlist("tt", "c", "law1", f"{NOR3}_b300", build)
                      .with_suffix(".json").read_text())
    assert nor3 == write_aged(NOR3, "300", "law1", TABLE, build=build, jobs=1)[1]


def test_nor3_b300(build):
    _, record = write_aged(NOR3, "300", "law1", TABLE, build=build)
    assert len(record["devices"]) == 24
    found = by_gate_and_kind(record)
    for pin in ("B", "C"):
        pfets = found[(pin, "pfet")]
        assert len(pfets) == 4
        assert {device["shift_mV"] for device in pfets} == {40.0}
        assert {device["shift_mV"] for device in found[(pin, "nfet")]} == {0.0}
    assert {device["p"] for device in found[("A", "pfet")]} == {0.5}
