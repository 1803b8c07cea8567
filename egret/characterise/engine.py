# ---------------------------------------------------------------------------
# engine.py  Batched ngspice runs, one process per worker
# ---------------------------------------------------------------------------

import math
import os
import re
import shutil
import string
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from egret import kit, paths, tools
from egret.errors import EgretError

BEGIN = "@begin"
END = "@end"
_MEASURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
_MARK = re.compile(r"^\s*(@begin|@end)\s+(\d+)\s*$")
_DONE = re.compile(r"^@end \d+\s*$", re.M)

PROGRESS_SECONDS = 15


@dataclass
class Point:
    """One run: parameter values, run length and the measures it must give."""
    key: object
    params: dict
    tstop: float
    tstep: float
    measures: list
    analysis: str = "tran"


@dataclass
class Result:
    key: object
    values: dict = field(default_factory=dict)
    error: str = ""

    @property
    def ok(self):
        return not self.error


def workers():
    """One worker per core, or EGRET_JOBS where it is set."""
    value = os.environ.get("EGRET_JOBS")
    if value:
        if not value.isdigit() or int(value) < 1:
            raise EgretError(f"EGRET_JOBS must be a whole number of 1 or more, not '{value}'")
        return int(value)
    return len(os.sched_getaffinity(0))


def render(template_name, fields):
    text = (paths.DECKS / template_name).read_text()
    try:
        return string.Template(text).substitute(fields)
    except KeyError as missing:
        raise EgretError(f"deck {template_name}: no value for {missing}") from None


def point_block(index, point):
    lines = [f"echo {BEGIN} {index}"]
    for name, value in point.params.items():
        lines.append(f"alterparam {name}={value:.6e}")
    lines.append("reset")
    if point.analysis == "op":
        lines.append("op")
    elif point.analysis == "tran":
        lines.append(f"tran {point.tstep:.4e} {point.tstop:.6e}")
    else:
        raise EgretError(f"unknown analysis '{point.analysis}'")
    lines.extend(measure.text for measure in point.measures)
    # Free the run's plot once it is measured, because ngspice keeps every
    # plot of a process and a worker would otherwise grow with each run.
    lines.append("destroy all")
    lines.append(f"echo {END} {index}")
    return "\n".join(lines)


@dataclass
class Measure:
    name: str
    text: str


def _measure_line(line):
    match = _MEASURE.match(line)
    return (match.group(1), match.group(2)) if match else None


def parse_log(text, count, expected, reader=_measure_line):
    """Results of points 0..count-1 from an ngspice log.

    expected maps a point index to the measure names it must give, and reader
    turns a line into a (name, value text) pair or None. A point whose block
    is cut short, holds an error or lacks a measure has failed.
    """
    blocks = {}
    current = None
    for line in text.splitlines():
        mark = _MARK.match(line)
        if mark:
            kind, index = mark.group(1), int(mark.group(2))
            if kind == BEGIN:
                current = index
                blocks[current] = {"lines": [], "closed": False}
            elif current == index:
                blocks[current]["closed"] = True
                current = None
            continue
        if current is not None:
            blocks[current]["lines"].append(line)

    results = []
    for index in range(count):
        result = Result(index)
        block = blocks.get(index)
        if block is None or not block["closed"]:
            result.error = "no output (ngspice stopped before this point ended)"
            results.append(result)
            continue
        problems = []
        for line in block["lines"]:
            lowered = line.lower()
            if "error" in lowered or "failed" in lowered or "aborted" in lowered:
                problems.append(line.strip())
                continue
            found = reader(line)
            if found and found[0] in expected[index]:
                try:
                    value = float(found[1])
                except ValueError:
                    problems.append(f"unparsable value: {line.strip()}")
                    continue
                if not math.isfinite(value):
                    problems.append(f"non-finite value: {line.strip()}")
                    continue
                result.values[found[0]] = value
        missing = [name for name in expected[index] if name not in result.values]
        if missing:
            problems.append("missing measure(s) " + ", ".join(missing))
        if problems:
            result.error = "; ".join(problems[:4])
            result.values = {}
        results.append(result)
    return results


class Progress:
    """Prints the runs finished so far while a batch runs, counted in the worker logs."""

    def __init__(self, folder, label, planned, log=print, every=None):
        self.folder = Path(folder)
        self.label = label
        self.planned = planned
        self.log = log
        self.every = every or PROGRESS_SECONDS
        self.stop = threading.Event()
        self.thread = threading.Thread(target=self._watch, daemon=True)

    def count(self):
        done = 0
        for log in self.folder.glob("w*/ngspice.log"):
            try:
                done += len(_DONE.findall(log.read_text(errors="replace")))
            except OSError:
                continue
        return done

    def _watch(self):
        while not self.stop.wait(self.every):
            self.log(f"{self.label}: {self.count()} of {self.planned} runs")

    def __enter__(self):
        self.thread.start()
        return self

    def __exit__(self, *exc):
        self.stop.set()
        self.thread.join()


class Ngspice:
    """Runs one deck template over many points, split across workers."""

    def __init__(self, run_dir, jobs=None):
        self.binary = tools.require("ngspice")
        self.run_dir = Path(run_dir)
        self.jobs = jobs or workers()

    def run(self, template_name, fields, points, reader=_measure_line, label=None, log=print):
        """Results by point key; progress goes to log under label (default: the run folder's name)."""
        if not points:
            return {}
        chunks = [points[start::self.jobs] for start in range(self.jobs)]
        chunks = [chunk for chunk in chunks if chunk]
        if self.run_dir.exists():
            shutil.rmtree(self.run_dir)

        def one(number):
            folder = self.run_dir / f"w{number}"
            folder.mkdir(parents=True)
            kit.write_spiceinit(folder)
            chunk = chunks[number]
            blocks = "\n".join(point_block(i, p) for i, p in enumerate(chunk))
            deck = render(template_name, {**fields, "points": blocks})
            (folder / "deck.sp").write_text(deck)
            env = {**os.environ, "OMP_NUM_THREADS": "1"}
            with open(folder / "ngspice.log", "w") as stream:
                process = subprocess.run([self.binary, "-b", "deck.sp"], cwd=folder, env=env,
                                         stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            text = (folder / "ngspice.log").read_text(errors="replace")
            expected = [[m.name for m in p.measures] for p in chunk]
            results = parse_log(text, len(chunk), expected, reader)
            # a failed measure leaves the exit status at 0, so any other status is a crash
            if process.returncode != 0:
                for result in results:
                    result.values = {}
                    result.error = (result.error + "; " if result.error else "") + \
                        f"ngspice exit {process.returncode} (see {folder / 'ngspice.log'})"
            return [(point.key, result) for point, result in zip(chunk, results)]

        out = {}
        with Progress(self.run_dir, label or self.run_dir.name, len(points), log), \
                ThreadPoolExecutor(max_workers=len(chunks)) as pool:
            for pairs in pool.map(one, range(len(chunks))):
                for key, result in pairs:
                    result.key = key
                    out[key] = result
        return out
