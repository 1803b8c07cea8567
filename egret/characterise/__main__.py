# ---------------------------------------------------------------------------
# __main__.py  Command line of the characterisation step
# ---------------------------------------------------------------------------

import argparse
import time
from pathlib import Path

from egret import cells, corners, kit, paths
from egret.aged import delta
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


def runner_of(cell, corner_name, view, jobs, job, netlist=None, subckt=None):
    if cells.get(cell).notes == "sequential":
        from egret.characterise.sequential import SequentialRunner
        return SequentialRunner(cell, corner_name, view, jobs=jobs, job=job, netlist=netlist, subckt=subckt)
    return CellRunner(cell, corner_name, view, jobs=jobs, job=job, netlist=netlist, subckt=subckt)


# name of an ageing-change table in the values of a grid refinement
CHANGE = " change"


def change_limits(name):
    """(fraction, floor) of a table: the ageing-shift check's bound on a change, else the grid's."""
    if name.endswith(CHANGE):
        return delta.LIMIT_FRACTION, delta.LIMIT_FLOOR_NS
    return grid.LIMIT_FRACTION, grid.LIMIT_FLOOR_NS


def point_values(fresh, aged):
    """{(x, y): {table: value}} of one refinement round.

    fresh is the fresh cell's measured table and aged maps each bin to its own,
    all keyed (arc, edge, x, y). Each bin adds the change (aged minus fresh) of
    every delay and slew; a bin without a value that the fresh cell has fails.
    """
    values = {}
    for (arc, edge, x, y), entry in fresh.items():
        here = values.setdefault((x, y), {})
        for kind in ("delay", "slew"):
            here[f"{arc}/{edge}/{kind}"] = entry[kind]
            for name, table in aged.items():
                other = table.get((arc, edge, x, y))
                if other is None or kind not in other:
                    raise StepError(STEP, name, f"no {kind} of {arc} {edge} at slew {x:g} ns, load {y:g} pF")
                here[f"{name}/{arc}/{edge}/{kind}{CHANGE}"] = other[kind] - entry[kind]
    return values


def aged_netlist(name, cell, corner_name, view, law, build=None):
    """Aged netlist of a bin of cell under law; a bin of another cell or a missing netlist fails."""
    base, _ = levels.parse_aged_name(name)
    if base != cell:
        raise StepError(STEP, name, f"is a bin of {base}, not of {cell}")
    netlist = paths.aged_netlist(corner_name, view, law, name, paths.BUILD if build is None else build)
    if not netlist.is_file():
        raise StepError(STEP, name, f"aged netlist missing: {paths.shown(netlist)} (python3 -m egret.aged.netlist "
                                    f"{name} --law {law} writes it)")
    return netlist


def refine_grids(names, corner_name, view, jobs, law=None, bins=(), target=None):
    """Refine the grid of each cell against ngspice, and against the ageing change of its bins under law."""
    target = Path(target) if target else paths.grids(corner_name)
    data = grid.load_grids(target) if target.exists() else {
        "generator": "make grids", "corner": corner_name, "view": view, "cells": {}}
    data["generator"] = "make grids"
    data["limit"] = (f"bilinear within {grid.LIMIT_FRACTION:.1%} or {grid.LIMIT_FLOOR_NS * 1e3:g} ps of ngspice at "
                     f"every interval centre, and the change of each bin named under 'bins' within "
                     f"{delta.LIMIT_FRACTION:.0%} or {delta.LIMIT_FLOOR_NS * 1e3:g} ps of ngspice's change there, "
                     f"at most {grid.MAX_POINTS} points an axis")
    for cell in names:
        own = [name for name in bins if levels.parse_aged_name(name)[0] == cell]
        runner = runner_of(cell, corner_name, view, jobs, "grids")
        aged_runners = {name: runner_of(cell, corner_name, view, jobs, "grids",
                                        aged_netlist(name, cell, corner_name, view, law), name)
                        for name in own}
        found = {}
        for pin, (start_1, start_2) in kit_grids(corner_name, cell).items():
            started = time.time()
            before = runner.runs + sum(item.runs for item in aged_runners.values())

            def evaluate(points):
                fresh, _ = runner.measure({pin: points})
                aged = {name: item.measure({pin: points})[0] for name, item in aged_runners.items()}
                return point_values(fresh, aged)

            label = f"{cells.short(cell)} {pin}"
            index_1, index_2, left = grid.refine(start_1, start_2, evaluate,
                                                 log=lambda line: print(f"{label}: {line}", flush=True),
                                                 limits=change_limits)
            runs = runner.runs + sum(item.runs for item in aged_runners.values()) - before
            found[pin] = {
                "index_1": index_1, "index_2": index_2,
                "kit_index_1": [grid.key(v) for v in start_1], "kit_index_2": [grid.key(v) for v in start_2],
                "misses_left": [{"table": name, "slew_ns": x, "load_pf": y, "excess_ns": round(excess, 6)}
                                for excess, name, x, y in left],
                "runs": runs,
            }
            print(f"{label}: grid {len(index_1)}x{len(index_2)}, {len(left)} misses left, "
                  f"{runs} runs, {time.time() - started:.0f} s", flush=True)
        data["cells"][cell] = {"pins": found, "law": law if own else None, "bins": own}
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
    parser.add_argument("--grids", default=None, help="grid file to read (tables) or write (grids) instead of "
                        "lib/CORNER/grids.json")
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--job", default="characterise", help="run folder name under build/runs")
    parser.add_argument("--law", default=paths.FRESH, help="shift law of aged bins (default: fresh cells)")
    parser.add_argument("--bins", nargs="+", default=[],
                        help="grids only: aged bins under --law whose ageing change also refines the grid")
    args = parser.parse_args(argv)
    def step():
        corners.corner(args.corner)
        if args.bins and (args.action != "grids" or args.law == paths.FRESH):
            raise EgretError("--bins belongs to grids and needs --law")
        for cell in args.cells:
            if args.law == paths.FRESH or args.action == "grids":
                cells.get(cell)
            else:
                levels.parse_aged_name(cell)
        for name in args.bins:
            base, _ = levels.parse_aged_name(name)
            if base not in args.cells:
                raise EgretError(f"bin {name} is of {base}, which is not among the cells to refine")
        if args.action == "grids":
            refine_grids(args.cells, args.corner, args.view, args.jobs, args.law, args.bins, args.grids)
        else:
            make_tables(args.cells, args.corner, args.view, Path(args.build), args.jobs,
                        Path(args.grids) if args.grids else corners.frozen_grids(args.corner), args.job, args.law)

    return run_step(step)


if __name__ == "__main__":
    raise SystemExit(main())
