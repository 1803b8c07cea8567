# ---------------------------------------------------------------------------
# options.py  Deck integration options against a tight reference
# ---------------------------------------------------------------------------

import datetime
import math
import os
import re
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from egret import cells, paths
from egret.characterise.tables import CellRunner
from egret.errors import EgretError, StepError, run_step

STEP = "options"
JOB  = "options"

# the option line of every deck template
OPTION_LINE = re.compile(r"^\.option .*$", re.M)
TEMPLATES   = ("cell.sp", "seq.sp")

# option sets, the first is the reference
SETS = (("gear-1e-6", "method=gear reltol=1e-6"),
        ("trap-1e-6", "method=trap reltol=1e-6"),
        ("gear-1e-4", "method=gear reltol=1e-4"),
        ("trap-1e-4", "method=trap reltol=1e-4"),
        ("gear-1e-3", "method=gear reltol=1e-3"),
        ("trap-1e-3", "method=trap reltol=1e-3"))

# kit index points of a21boi_1 Y: both ends and two inside
SLEWS_NS = (0.01, 0.122474, 0.650743, 1.5)
LOADS_PF = (0.0005, 0.00616436, 0.0328978, 0.0759987)

KINDS = ("delay", "slew", "delay change", "slew change")


@dataclass
class Worst:
    kind: str
    error_ns: float
    reference_ns: float
    where: str


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def decks_with(options, target):
    """A copy of the deck folder in target whose templates carry options on their option line."""
    target = Path(target)
    if target.exists():
        shutil.rmtree(target)
    shutil.copytree(paths.DECKS, target)
    for name in TEMPLATES:
        path = target / name
        text = path.read_text()
        found = OPTION_LINE.findall(text)
        if len(found) != 1:
            raise EgretError(f"deck {name} has {len(found)} option lines, not one")
        path.write_text(OPTION_LINE.sub(f".option {options}", text))
    return target


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

def changes(fresh, aged):
    """Aged minus fresh delay and slew (ns) at every key of the fresh table; a missing value fails."""
    out = {}
    for key, entry in fresh.items():
        other = aged.get(key)
        if other is None:
            raise EgretError(f"no aged value at {key}")
        out[key] = {f"{kind} change": other[kind] - entry[kind] for kind in ("delay", "slew")}
    return out


def worst(reference, other, kind):
    """Largest |other - reference| of kind over the reference's keys; a missing or non-finite value fails.

    A tie keeps the first key in sorted order.
    """
    found = None
    for key in sorted(reference, key=str):
        if key not in other or kind not in other[key] or kind not in reference[key]:
            raise EgretError(f"no {kind} at {key}")
        value, base = other[key][kind], reference[key][kind]
        if not (math.isfinite(value) and math.isfinite(base)):
            raise EgretError(f"{kind} at {key} is not finite")
        error = value - base
        if found is None or abs(error) > abs(found.error_ns):
            found = Worst(kind, error, base, " ".join(f"{part:g}" if isinstance(part, float) else str(part)
                                                      for part in key))
    if found is None:
        raise EgretError(f"no {kind} to compare")
    return found


def merged(fresh, aged):
    """Fresh values and their ageing change in one table keyed as the fresh one."""
    change = changes(fresh, aged)
    return {key: {**fresh[key], **change[key]} for key in fresh}


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def measure_set(cell, aged_name, options, corner_name, build, log=print):
    """Fresh and aged tables of one option set at the study's points, with seconds and runs."""
    decks = decks_with(options, Path(build) / "runs" / JOB / "decks")
    saved = paths.DECKS
    paths.DECKS = decks
    try:
        points = {pin: [(x, y) for x in SLEWS_NS for y in LOADS_PF] for pin in cells.get(cell).outputs}
        started = time.process_time(), time.time()
        fresh_runner = CellRunner(cell, corner_name, "c", build, 1, JOB)
        fresh, _ = fresh_runner.measure(points)
        netlist = paths.aged_netlist(corner_name, "c", "law1", aged_name, build)
        aged_runner = CellRunner(cell, corner_name, "c", build, 1, JOB, netlist, aged_name)
        aged, _ = aged_runner.measure(points)
        seconds = time.time() - started[1]
    finally:
        paths.DECKS = saved
    log(f"{STEP}: {options}: {fresh_runner.runs + aged_runner.runs} runs, {seconds:.0f} s")
    return merged(fresh, aged), seconds, fresh_runner.runs + aged_runner.runs


def study(cell, aged_name, corner_name="tt", build=paths.BUILD, log=print):
    results = {}
    for name, options in SETS:
        results[name] = measure_set(cell, aged_name, options, corner_name, build, log)
    reference = results[SETS[0][0]][0]
    rows = []
    for name, options in SETS[1:]:
        table, seconds, runs = results[name]
        rows.append((name, options, seconds / runs, [worst(reference, table, kind) for kind in KINDS]))
    return rows, results[SETS[0][0]][1] / results[SETS[0][0]][2]


def report_text(run, cell, aged_name, rows, reference_seconds):
    from egret.aged.invariants import _wrapped
    lines = [".. " + "-" * 75, ".. deck_options.rst  Deck integration options against a tight reference",
             ".. " + "-" * 75, "",
             f".. Generated by {run}. Rewrite it with that command.", "",
             "=" * 50, "egret-aging: deck integration options", "=" * 50, "",
             f"The fresh cell {cell} and its bin {aged_name} were run at {len(SLEWS_NS)} by {len(LOADS_PF)} "
             f"points of the kit's index (slews {', '.join(f'{x:g}' for x in SLEWS_NS)} ns, loads "
             f"{', '.join(f'{y * 1e3:g}' for y in LOADS_PF)} fF) on one worker under each option set, with "
             f"every arc and side state of the library's runner. Every value is compared with the reference "
             f"set ``{SETS[0][1]}``, which took {reference_seconds:.2f} s a run. A change is the bin's value "
             f"minus the fresh cell's at one point. Table 1 gives the largest difference from the reference in "
             f"ps, with its sign.", "",
             ".. list-table:: Largest difference from the reference (ps)", "   :header-rows: 1", "",
             "   * - Options", "     - s a run"] + [f"     - {kind}" for kind in KINDS]
    for name, options, per_run, found in rows:
        lines += [f"   * - ``{options}``", f"     - {per_run:.2f}"]
        lines += [f"     - {item.error_ns * 1e3:+.4f}" for item in found]
    lines += ["", "The largest differences lie at these points (arc, edge, slew in ns, load in pF):", ""]
    for name, options, _, found in rows:
        for item in found:
            lines.append(f"* ``{options}`` {item.kind}: {item.where}, reference {item.reference_ns * 1e3:.4f} ps")
    return "\n".join(_wrapped(lines)).rstrip("\n") + "\n"


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(prog="python3 -m egret.characterise.options",
                                     description="Delay, slew and ageing change under other deck options")
    parser.add_argument("--cell", default="sky130_fd_sc_hd__a21boi_1")
    parser.add_argument("--bin", default="sky130_fd_sc_hd__a21boi_1_b336")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--report", type=Path, default=None)
    args = parser.parse_args(argv)

    def step():
        started = time.time()
        cells.get(args.cell)
        if cells.get(args.cell).notes == "sequential":
            raise StepError(STEP, args.cell, "the study runs combinational cells only")
        rows, reference_seconds = study(args.cell, args.bin, args.corner,
                                        log=lambda line: print(line, flush=True))
        command = "python3 -m egret.characterise.options " + " ".join(argv if argv is not None else sys.argv[1:])
        run = f"{command} (on {datetime.date.today().isoformat()}, {time.time() - started:.0f} s)"
        text = report_text(run, args.cell, args.bin, rows, reference_seconds)
        print(text, end="")
        if args.report:
            temporary = args.report.with_name(args.report.name + ".part")
            temporary.write_text(text)
            os.replace(temporary, args.report)

    return run_step(step)


if __name__ == "__main__":
    raise SystemExit(main())
