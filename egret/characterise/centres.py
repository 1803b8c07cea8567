# ---------------------------------------------------------------------------
# centres.py  Committed tables against ngspice at every cell centre
# ---------------------------------------------------------------------------

import argparse
import json
import math
import time
from pathlib import Path

from egret import cells, paths
from egret.characterise import grid
from egret.errors import EgretError, StepError, run_step

STEP = "cell centres"

TABLES = (("cell_rise", "rise", "delay"), ("cell_fall", "fall", "delay"),
          ("rise_transition", "rise", "slew"), ("fall_transition", "fall", "slew"))


def read_tables(path):
    """Committed tables file of a fresh cell; a missing or garbled one fails."""
    path = Path(path)
    if not path.is_file():
        raise EgretError(f"{STEP}: tables file {path} is missing")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise EgretError(f"{STEP}: tables file {path} is garbled: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("arcs"), list) or not data["arcs"]:
        raise EgretError(f"{STEP}: tables file {path} has no arcs")
    return data


def cell_centres(index_1, index_2):
    """The centre of every cell of a grid, both axes off the grid."""
    return [(grid.midpoint(a, b), grid.midpoint(c, d))
            for a, b in zip(index_1, index_1[1:]) for c, d in zip(index_2, index_2[1:])]


def compare(data, measured, names):
    """Lines of table against ngspice at each measured centre.

    measured maps (engine arc name, edge, x, y) to {"delay", "slew"}; names
    maps the index of each arc in the tables file to its engine arc name.
    """
    lines = []
    for number, arc in enumerate(data["arcs"]):
        name = names[number]
        for table, edge, kind in TABLES:
            if table not in arc:
                continue
            index_1, index_2, values = arc["index_1"], arc["index_2"], arc[table]
            for x, y in cell_centres(index_1, index_2):
                found = measured.get((name, edge, x, y))
                if found is None or kind not in found:
                    raise EgretError(f"{STEP}: no ngspice value for {name} {table} at {x:g} ns, {y:g} pF")
                exact = found[kind]
                approx = grid.bilinear(index_1, index_2, values, x, y)
                lines.append({"arc": name, "table": table, "slew_ns": x, "load_pf": y, "table_ns": approx,
                              "ngspice_ns": exact, "excess_ns": grid.miss(approx, exact),
                              "error_pct": 100 * (approx - exact) / abs(exact) if exact else math.inf})
    return lines


def worst(lines):
    """The line with the largest excess; equal excesses keep the first in table order."""
    if not lines:
        raise EgretError(f"{STEP}: nothing to compare")
    best = lines[0]
    for line in lines[1:]:
        if line["excess_ns"] > best["excess_ns"]:
            best = line
    return best


def engine_names(data, cell):
    """Engine arc name of each arc of a tables file, in file order."""
    known = {}
    if cells.get(cell).notes != "sequential":
        known = {(arc.related_pin, arc.pin, arc.sense): arc.name for arc in cells.arcs(cells.get(cell))}
    names = []
    for arc in data["arcs"]:
        try:
            key = (arc["related_pin"], arc["pin"], arc["timing_sense"])
        except (TypeError, KeyError):
            raise EgretError(f"{STEP}: an arc of {cell} lacks its pins or sense") from None
        if arc.get("timing_type") in ("rising_edge", "clear"):
            names.append(f"{key[0]}-{key[1]}")
        elif key in known:
            names.append(known[key])
        else:
            raise EgretError(f"{STEP}: {cell} has no {key[2]} arc {key[0]} to {key[1]} in the catalogue")
    return names


def check(cell, corner_name="tt", view="c", jobs=None, job="centres", lib=None):
    from egret.characterise.__main__ import runner_of
    path = Path(lib) if lib else paths.ROOT / "lib" / corner_name / "fresh" / f"{cell}.json"
    data = read_tables(path)
    names = engine_names(data, cell)
    runner = runner_of(cell, corner_name, view, jobs, job)
    points = {}
    for arc in data["arcs"]:
        points.setdefault(arc["pin"], set()).update(cell_centres(arc["index_1"], arc["index_2"]))
    measured = {}
    for pin, wanted in sorted(points.items()):
        table, _ = runner.measure({pin: sorted(wanted)})
        measured.update(table)
    return compare(data, measured, names)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m egret.characterise.centres",
                                     description="Committed fresh tables against ngspice at every cell centre")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--view", default="c")
    parser.add_argument("--jobs", type=int, default=None)
    args = parser.parse_args(argv)

    def step():
        failed = []
        for cell in args.cells:
            started = time.time()
            lines = check(cell, args.corner, args.view, args.jobs)
            tables = {}
            for line in lines:
                tables.setdefault((line["arc"], line["table"]), []).append(line)
            for (arc, table), group in tables.items():
                top = worst(group)
                largest = max(group, key=lambda line: abs(line["error_pct"]))
                print(f"{cells.short(cell)} {arc} {table}: {len(group)} centres, largest error "
                      f"{largest['error_pct']:+.2f}% at {largest['slew_ns']:g} ns, {largest['load_pf'] * 1e3:g} fF; "
                      f"worst excess {top['excess_ns'] * 1e3:+.3f} ps", flush=True)
            misses = [line for line in lines if line["excess_ns"] > 0]
            print(f"{cells.short(cell)}: {len(lines)} centre values, {len(misses)} past "
                  f"{grid.LIMIT_FRACTION:.1%} or {grid.LIMIT_FLOOR_NS * 1e3:g} ps, {time.time() - started:.0f} s",
                  flush=True)
            failed += [(cell, line) for line in misses]
        if failed:
            cell, line = failed[0]
            raise StepError(STEP, cell, f"{len(failed)} centre values miss; first {line['arc']} {line['table']} at "
                            f"{line['slew_ns']:g} ns, {line['load_pf']:g} pF: table {line['table_ns']:.6f}, "
                            f"ngspice {line['ngspice_ns']:.6f} ns")

    return run_step(step)


if __name__ == "__main__":
    raise SystemExit(main())
