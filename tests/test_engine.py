# ---------------------------------------------------------------------------
# test_engine.py  ngspice log parsing, workers and deck rendering
# ---------------------------------------------------------------------------

import os

import pytest
from helpers import extract

from egret import paths
from egret.characterise import engine
from egret.characterise.engine import Measure, Point, parse_log, point_block, render
from egret.characterise.tables import CellRunner
from egret.errors import EgretError, StepError

CASES    = paths.ROOT / "tests" / "cases" / "engine"
CELL     = "sky130_fd_sc_hd__a21boi_1"
NAMES    = ["delay_a", "slew_a", "delay_b", "slew_b"]
POINT    = (0.1224745, 0.0061643630)

# values of the good points in every log case
GOOD = {
    0: {"delay_a": 3.146614e-11, "slew_a": 2.878399e-11, "delay_b": 7.584221e-11, "slew_b": 5.661843e-11},
    1: {"delay_a": 4.021377e-11, "slew_a": 3.305127e-11, "delay_b": 9.118406e-11, "slew_b": 6.940215e-11},
    2: {"delay_a": 5.870192e-11, "slew_a": 4.412868e-11, "delay_b": 1.204539e-10, "slew_b": 8.831750e-11},
}


def _parse(name, count=3):
    text = (CASES / name).read_text()
    return parse_log(text, count, [NAMES] * count)


# ---------------------------------------------------------------------------
# Log parsing
# ---------------------------------------------------------------------------

def test_good_log_gives_every_value():
    results = _parse("good.log")
    assert [result.key for result in results] == [0, 1, 2]
    for index, result in enumerate(results):
        assert result.ok, result.error
        assert result.values == GOOD[index]


@pytest.mark.parametrize("name, telltale", [
    ("no_end.log",          "no output"),
    ("out_of_interval.log", "out of interval"),
    ("missing_measure.log", "missing measure(s) slew_a"),
    ("nan.log",             "non-finite value"),
    ("garbled_number.log",  "unparsable value"),
])
def test_fault_fails_its_own_point_only(name, telltale):
    first, middle, last = _parse(name)
    assert not middle.ok
    assert telltale in middle.error
    assert middle.values == {}

    assert first.ok and first.values == GOOD[0]
    assert last.ok and last.values == GOOD[2]


def test_cut_short_log_fails_every_later_point():
    results = _parse("cut_short.log", count=4)
    assert results[0].ok and results[0].values == GOOD[0]
    for result in results[1:]:
        assert not result.ok
        assert "no output" in result.error
        assert result.values == {}


def test_unknown_measures_are_ignored():
    results = _parse("extra_measure.log")
    for index, result in enumerate(results):
        assert result.ok, result.error
        assert result.values == GOOD[index]


def test_expected_names_are_per_point():
    text = (CASES / "good.log").read_text()
    results = parse_log(text, 3, [NAMES, ["delay_a"], NAMES + ["level_a"]])
    assert results[0].values == GOOD[0]
    assert results[1].values == {"delay_a": GOOD[1]["delay_a"]}
    assert not results[2].ok
    assert "level_a" in results[2].error


def test_point_block_is_framed_by_its_marks():
    point = Point(key="p", params={"slew": 1.2e-10, "t1": 5e-11}, tstop=4e-9, tstep=1e-12,
                  measures=[Measure("delay_a", "meas tran delay_a find v(y) at=1e-9")])
    lines = point_block(7, point).splitlines()
    assert lines[0] == "echo @begin 7"
    assert lines[-1] == "echo @end 7"
    assert "alterparam slew=1.200000e-10" in lines
    assert "alterparam t1=5.000000e-11" in lines
    assert lines.index("reset") < lines.index("tran 1.0000e-12 4.000000e-09")
    assert "meas tran delay_a find v(y) at=1e-9" in lines


# ---------------------------------------------------------------------------
# Workers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("value", ["0", "-1", "x"])
def test_bad_job_count_fails(monkeypatch, value):
    monkeypatch.setenv("EGRET_JOBS", value)
    with pytest.raises(EgretError, match="EGRET_JOBS"):
        engine.workers()


def test_job_count_from_environment(monkeypatch):
    monkeypatch.setenv("EGRET_JOBS", "3")
    assert engine.workers() == 3


def test_job_count_defaults_to_cores(monkeypatch):
    monkeypatch.delenv("EGRET_JOBS", raising=False)
    assert engine.workers() == len(os.sched_getaffinity(0))


# ---------------------------------------------------------------------------
# Deck rendering
# ---------------------------------------------------------------------------

DECK_FIELDS = {
    "cell": CELL, "models": "models.spice", "process": "tt", "netlist": "cell.spice",
    "temp": "25", "vdd": "1.8", "slew_span": "0.6", "input_sources": "", "loads": "",
    "ports": "A1 A2 B1_N VGND VGND VPWR VPWR Y", "points": "",
}


def test_render_fills_every_placeholder():
    deck = render("cell.sp", DECK_FIELDS)
    assert "${" not in deck
    assert f"Xdut A1 A2 B1_N VGND VGND VPWR VPWR Y {CELL}" in deck


def test_render_names_missing_placeholder():
    fields = {name: value for name, value in DECK_FIELDS.items() if name != "slew_span"}
    with pytest.raises(EgretError, match="slew_span"):
        render("cell.sp", fields)


# ---------------------------------------------------------------------------
# Real ngspice run
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return extract(tmp_path_factory.mktemp("build"), CELL)


def test_a21boi_fall_is_faster_than_rise(build):
    runner = CellRunner(CELL, build=build, jobs=1)
    table, _ = runner.measure({"Y": [POINT]})
    x, y = (float(f"{value:.9g}") for value in POINT)
    rise = table[("A1-Y", "rise", x, y)]["delay"]
    fall = table[("A1-Y", "fall", x, y)]["delay"]
    assert 0 < fall < rise


def test_missing_netlist_names_cell(tmp_path):
    with pytest.raises(StepError, match=CELL) as caught:
        CellRunner(CELL, build=tmp_path, jobs=1)
    assert "missing" in str(caught.value)


def test_garbled_netlist_names_cell(build, tmp_path):
    text = paths.extracted("c", CELL, build).read_text()
    kept = [line for line in text.splitlines() if not line.lower().startswith(".subckt")]
    assert len(kept) < len(text.splitlines())

    target = paths.extracted("c", CELL, tmp_path)
    target.parent.mkdir(parents=True)
    target.write_text("\n".join(kept) + "\n")
    with pytest.raises(StepError, match=CELL) as caught:
        CellRunner(CELL, build=tmp_path, jobs=1)
    assert "garbled" in str(caught.value)


# ---------------------------------------------------------------------------
# Exit status
# ---------------------------------------------------------------------------

FAKE = """#!/bin/sh
echo "@begin 0"
echo "delay_a = 1.0e-10"
echo "@end 0"
exit {code}
"""


@pytest.mark.parametrize("code", [0, 3])
def test_nonzero_exit_fails_every_point(tmp_path, monkeypatch, code):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(FAKE.format(code=code))
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    fields = {name: "x" for name in ("cell", "models", "process", "netlist", "temp", "vdd",
                                     "slew_span", "input_sources", "loads", "ports")}
    point = Point(key="only", params={"slew": 1e-10}, tstop=1e-9, tstep=1e-12,
                  measures=[Measure("delay_a", "meas tran delay_a ...")])
    result = engine.Ngspice(tmp_path / "runs", jobs=1).run("cell.sp", fields, [point])["only"]
    if code == 0:
        assert result.ok and result.values == {"delay_a": 1.0e-10}
    else:
        assert not result.ok and result.values == {}
        assert f"ngspice exit {code}" in result.error


def test_spiceinit_sets_one_thread(tmp_path):
    from egret import kit
    kit.write_spiceinit(tmp_path)
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert "set num_threads=1" in lines
    assert any("ngbehavior" in line for line in lines)
