# ---------------------------------------------------------------------------
# test_progress.py  Runs done of runs planned while a batch runs
# ---------------------------------------------------------------------------

import os
import re

from egret.characterise import engine
from egret.characterise.engine import Measure, Point, Progress, point_block

LINE = re.compile(r"(?P<label>.+): (?P<done>\d+) of (?P<planned>\d+) runs")

# three points, a pause before each
FAKE = """#!/bin/sh
for index in 0 1 2; do
  sleep 0.4
  echo "@begin $index"
  echo "delay_a = 1.0e-10"
  echo "@end $index"
done
"""

FIELDS = {name: "x" for name in ("cell", "models", "process", "netlist", "temp", "vdd",
                                 "slew_span", "input_sources", "loads", "ports")}


def _fake_ngspice(folder, monkeypatch):
    tools = folder / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(FAKE)
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")


def _points(count):
    return [Point(key=index, params={"slew": 1e-10}, tstop=1e-9, tstep=1e-12,
                  measures=[Measure("delay_a", "meas tran delay_a ...")]) for index in range(count)]


def test_batch_prints_runs_done_of_planned(tmp_path, monkeypatch):
    _fake_ngspice(tmp_path, monkeypatch)
    monkeypatch.setattr(engine, "PROGRESS_SECONDS", 0.1)
    lines = []
    results = engine.Ngspice(tmp_path / "runs" / "a21boi_1", jobs=1).run(
        "cell.sp", FIELDS, _points(3), log=lines.append)
    assert all(result.ok for result in results.values())

    found = [LINE.fullmatch(line) for line in lines]
    assert lines and all(found), lines
    assert {match["label"] for match in found} == {"a21boi_1"}
    assert {match["planned"] for match in found} == {"3"}
    done = [int(match["done"]) for match in found]
    assert done == sorted(done) and done[-1] <= 3
    assert done[0] < 3, "no line was printed while the batch ran"


def test_batch_label_is_printed(tmp_path, monkeypatch):
    _fake_ngspice(tmp_path, monkeypatch)
    monkeypatch.setattr(engine, "PROGRESS_SECONDS", 0.1)
    lines = []
    engine.Ngspice(tmp_path / "runs", jobs=1).run("cell.sp", FIELDS, _points(3), label="dfrtp_1 delays",
                                                  log=lines.append)
    assert lines and all(line.startswith("dfrtp_1 delays: ") for line in lines), lines


def test_count_adds_every_worker_log(tmp_path):
    for worker, text in (("w0", "@begin 0\n@end 0\n@begin 1\n@end 1\n@begin 2\n"),
                         ("w1", "@begin 0\nv = 1\n@end 0\nnote @end 1\n")):
        (tmp_path / worker).mkdir()
        (tmp_path / worker / "ngspice.log").write_text(text)
    assert Progress(tmp_path, "x", 6).count() == 3


def test_count_without_logs_is_zero(tmp_path):
    assert Progress(tmp_path / "missing", "x", 4).count() == 0


def test_point_block_frees_its_plot():
    point = Point(key="p", params={}, tstop=1e-9, tstep=1e-12,
                  measures=[Measure("delay_a", "meas tran delay_a find v(y) at=1e-9")])
    lines = point_block(3, point).splitlines()
    assert lines[-2:] == ["destroy all", "echo @end 3"]
    assert lines.index("meas tran delay_a find v(y) at=1e-9") < lines.index("destroy all")
