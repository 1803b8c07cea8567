# ---------------------------------------------------------------------------
# __main__.py  Command line of the characterisation step
# ---------------------------------------------------------------------------

import argparse
import time
from pathlib import Path

from egret import cells, corners, kit, paths
from egret.characterise import grid
from egret.characterise.tables import STEP, CellRunner, build_tables, write_json
from egret.errors import EgretError, StepError, run_step
from egret.stress import levels


def kit_grids(corner_name, cell):
    """Index of the kit's first delay table of each output pin (slew in ns, load in pF)."""
    group = kit.liberty_cell(corner_name, cell)
    found = {}
    for pin in group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            tables = timing.get_groups("cell_rise") or timing.get_groups("cell_fall")
            if tables and pin.args[0].value not in found:
                table = tables[0]
                found[pin.args[0].value] = ([float(v) for v in table.get_array("index_1").ravel()],
                                            [float(v) for v in table.get_array("index_2").ravel()])
    missing = sorted(set(cells.get(cell).outputs) - set(found))
    if missing:
        raise StepError(STEP, cell, f"the kit Liberty has no delay table for output {', '.join(missing)}")
    return found


def runner_of(cell, corner_name, view, jobs, job):
    if cells.get(cell).notes == "sequential":
        from egret.characterise.sequential import SequentialRunner
        return SequentialRunner(cell, corner_name, view, jobs=jobs, job=job)
    return CellRunner(cell, corner_name, view, jobs=jobs, job=job)


def refine_grids(names, corner_name, view, jobs):
    target = paths.grids(corner_name)
    data = grid.load_grids(target) if target.exists() else {
        "generator": "python3 -m egret.characterise grids", "corner": corner_name, "view": view,
        "limit": f"bilinear within {grid.LIMIT_FRACTION:.1%} or {grid.LIMIT_FLOOR_NS * 1e3:g} ps "
                 f"of ngspice at every interval centre, at most {grid.MAX_POINTS} points an axis",
        "cells": {}}
    for cell in names:
        runner = runner_of(cell, corner_name, view, jobs, "grids")
        found = {}
        for pin, (start_1, start_2) in kit_grids(corner_name, cell).items():
            started = time.time()
            before = runner.runs

            def evaluate(points):
                table, _ = runner.measure({pin: points})
                values = {}
                for (arc, edge, x, y), entry in table.items():
                    values.setdefault((x, y), {})[f"{arc}/{edge}/delay"] = entry["delay"]
                    values[(x, y)][f"{arc}/{edge}/slew"] = entry["slew"]
                return values

            label = f"{cells.short(cell)} {pin}"
            index_1, index_2, left = grid.refine(start_1, start_2, evaluate,
                                                 log=lambda line: print(f"{label}: {line}", flush=True))
            found[pin] = {
                "index_1": index_1, "index_2": index_2,
                "kit_index_1": [grid.key(v) for v in start_1], "kit_index_2": [grid.key(v) for v in start_2],
                "misses_left": [{"table": name, "slew_ns": x, "load_pf": y, "excess_ns": round(excess, 6)}
                                for excess, name, x, y in left[:20]],
                "runs": runner.runs - before,
            }
            print(f"{label}: grid {len(index_1)}x{len(index_2)}, {len(left)} misses left, "
                  f"{runner.runs - before} runs, {time.time() - started:.0f} s", flush=True)
        data["cells"][cell] = {"pins": found}
        write_json(data, target)


def make_tables(names, corner_name, view, build, jobs, grids_file, job, law=paths.FRESH):
    """Tables of fresh cells, or with a law of aged bins named like CELL_bCODE."""
    for number, name in enumerate(names, 1):
        started = time.time()
        cell, aged_cell = name, None
        if law != paths.FRESH:
            cell, _ = levels.parse_aged_name(name)
            aged_cell = name
        try:
            grids = grid.cell_grids(grids_file, cell)
        except EgretError as error:
            raise StepError(STEP, name, str(error)) from None
        print(f"{cells.short(name)}: cell {number} of {len(names)}", flush=True)
        data = build_tables(cell, grids, corner_name, view, build, jobs, job, law, aged_cell)
        out = paths.tables(corner_name, view, law, name, build)
        write_json(data, out)
        sizes = ", ".join(f"{pin} {len(x)}x{len(y)}" for pin, (x, y) in grids.items())
        print(f"{cells.short(name)}: grid {sizes}, {data['runs']} runs, "
              f"{time.time() - started:.0f} s -> {paths.shown(out)}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m egret.characterise")
    parser.add_argument("action", choices=("grids", "tables"))
    parser.add_argument("cells", nargs="*", default=list(cells.NAMES))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--view", default="c")
    parser.add_argument("--build", default=str(paths.BUILD))
    parser.add_argument("--grids", default=None)
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--job", default="characterise", help="run folder name under build/runs")
    parser.add_argument("--law", default=paths.FRESH, help="shift law of aged bins (default: fresh cells)")
    args = parser.parse_args(argv)
    def step():
        corners.corner(args.corner)
        for cell in args.cells:
            if args.law == paths.FRESH:
                cells.get(cell)
            else:
                levels.parse_aged_name(cell)
        if args.action == "grids":
            refine_grids(args.cells, args.corner, args.view, args.jobs)
        else:
            make_tables(args.cells, args.corner, args.view, Path(args.build), args.jobs,
                        Path(args.grids) if args.grids else corners.frozen_grids(args.corner), args.job, args.law)

    return run_step(step)


if __name__ == "__main__":
    raise SystemExit(main())
