# ---------------------------------------------------------------------------
# test_memory.py  Memory of one ngspice worker over many runs
# ---------------------------------------------------------------------------

import importlib.util
import os
import shutil
import subprocess
import threading
from pathlib import Path

import pytest

from egret import paths
from egret.characterise import engine
from egret.characterise.engine import Measure, Point

CASES = paths.ROOT / "tests" / "cases" / "memory"
PATCH = paths.ROOT / "tests" / "faults" / "plots_kept.patch"

RUNS         = 200
PLANTED_RUNS = 60
SETTLED      = 20
SAMPLE       = 0.02

# A ladder run keeps about 0.7 MB of vectors, so a worker that kept every run
# would grow by over 120 MB between run 20 and run 200. 8 MB leaves room for
# allocator slack and is still a fifteenth of that.
GROWTH_LIMIT_KB = 8 * 1024


def _ngspice_child():
    """Pid of an ngspice process started by this test process, or None."""
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            stat = (entry / "stat").read_text()
        except OSError:
            continue
        name = stat[stat.index("(") + 1:stat.rindex(")")]
        parent = int(stat[stat.rindex(")") + 2:].split()[1])
        if name == "ngspice" and parent == os.getpid():
            return int(entry.name)
    return None


def _resident_kb(pid):
    try:
        for line in (Path("/proc") / str(pid) / "status").read_text().splitlines():
            if line.startswith("VmRSS:"):
                return int(line.split()[1])
    except OSError:
        return None
    return None


def _growth(module, run_dir, runs):
    """RSS growth (kB) of one worker from run SETTLED to the end of a ladder batch."""
    points = [Point(key=index, params={}, tstop=2e-9, tstep=1e-12,
                    measures=[Measure("v_end", "meas tran v_end find v(n40) at=2e-9")])
              for index in range(runs)]
    found = {}
    samples = []
    log = run_dir / "w0" / "ngspice.log"

    def batch():
        found.update(module.Ngspice(run_dir, jobs=1).run("ladder.sp", {}, points))

    worker = threading.Thread(target=batch)
    worker.start()
    pid = None
    while worker.is_alive():
        pid = pid or _ngspice_child()
        if pid:
            resident = _resident_kb(pid)
            try:
                done = log.read_text(errors="replace").count("\n@end ")
            except OSError:
                done = 0
            if resident is not None:
                samples.append((done, resident))
        worker.join(SAMPLE)

    assert len(found) == runs
    assert all(result.ok for result in found.values()), \
        next(result.error for result in found.values() if not result.ok)
    settled = [resident for done, resident in samples if done >= SETTLED]
    late = [resident for done, resident in samples if done >= runs - SETTLED]
    assert settled and late, f"too few RSS samples ({len(samples)}) to judge growth"
    return max(settled) - settled[0]


def test_worker_memory_stays_flat(tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "DECKS", CASES)
    growth = _growth(engine, tmp_path / "runs", RUNS)
    assert growth < GROWTH_LIMIT_KB, \
        f"worker grew by {growth} kB from run {SETTLED} to run {RUNS}, limit {GROWTH_LIMIT_KB} kB"


def test_kept_plots_fail(tmp_path, monkeypatch):
    tool = shutil.which("patch")
    if tool is None:
        pytest.fail("patch is not on PATH, so the planted fault cannot be applied")
    planted = tmp_path / "planted"
    (planted / "egret" / "characterise").mkdir(parents=True)
    shutil.copy(Path(engine.__file__), planted / "egret" / "characterise" / "engine.py")
    applied = subprocess.run([tool, "-p1", "-i", str(PATCH)], cwd=planted, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    spec = importlib.util.spec_from_file_location("planted_engine",
                                                  planted / "egret" / "characterise" / "engine.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    monkeypatch.setattr(paths, "DECKS", CASES)
    growth = _growth(module, tmp_path / "runs", PLANTED_RUNS)
    assert growth >= GROWTH_LIMIT_KB, f"the planted fault grew the worker by only {growth} kB"
