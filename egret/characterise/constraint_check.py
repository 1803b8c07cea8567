# ---------------------------------------------------------------------------
# constraint_check.py  Dense reference bisection of constraint entries
# ---------------------------------------------------------------------------

import argparse
import math
from pathlib import Path

from egret import jsonfile, paths
from egret.characterise import grid, sequential
from egret.errors import EgretError, run_step

STEP = "constraint check"

# dense run: 16 steps over the same 2 ns window resolve 0.03 ps
DENSE_STEPS    = 16
DENSE_MAX_STEP = 0.25e-12

# agreement with the table
LIMIT_FRACTION = 0.05
LIMIT_FLOOR_NS = 0.002

IDENTITY = ("cell", "corner", "view", "law")


def excess(table_value, dense_value):
    """How far the table's value lies past the limit around the dense one (<= 0 is within)."""
    for value in (table_value, dense_value):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise EgretError(f"constraint value {value!r} is not a finite number")
    return abs(table_value - dense_value) - max(LIMIT_FRACTION * abs(dense_value), LIMIT_FLOOR_NS)


def worst(lines):
    """The line with the largest excess; equal excesses keep the first by name."""
    if not lines:
        raise EgretError("no entry to compare")
    best = None
    for line in sorted(lines, key=lambda item: item["name"]):
        if best is None or line["excess"] > best["excess"]:
            best = line
    return best


# ---------------------------------------------------------------------------
# Tables file
# ---------------------------------------------------------------------------

def read_tables(path):
    data = jsonfile.read_object(path, "tables file", IDENTITY)
    constraints = data.get("constraints")
    if not isinstance(constraints, list) or not constraints:
        raise EgretError(f"tables file {path} has no constraints")
    return data


def _check_of(table):
    for check in sequential.CHECKS:
        if (table.get("timing_type"), table.get("pin")) == (check.timing_type, check.pin):
            return check
    raise EgretError(f"no constraint {table.get('timing_type')!r} of pin {table.get('pin')!r} is known")


def _number_list(table, key, label):
    values = table.get(key)
    if (not isinstance(values, list) or not values
            or any(isinstance(v, bool) or not isinstance(v, (int, float)) for v in values)):
        raise EgretError(f"{label} has no {key} of numbers")
    return [float(v) for v in values]


def chosen(data, between=True):
    """The entries checked in each constraint table, with the table's value.

    Two-axis tables are checked at the first related-pin slew and the middle
    constrained-pin slew, pulse widths at the middle slew. With between, each
    table is also measured off its grid, at the centre of its first cell (of
    its first interval for a pulse width), against the table's bilinear
    (linear) value there, which shows what the kit's coarse constraint grids
    cost between points. Returns (check, edge, x, y, load pF, table value, on
    grid) per entry.
    """
    found = []
    for table in data["constraints"]:
        if not isinstance(table, dict):
            raise EgretError(f"constraint {table!r} is not an object")
        check = _check_of(table)
        label = f"{check.timing_type} of {check.pin}"
        index_1 = _number_list(table, "index_1", label)
        two_axes = check.timing_type != "min_pulse_width"
        index_2 = _number_list(table, "index_2", label) if two_axes else None
        load = table.get("load_pf")
        if isinstance(load, bool) or not isinstance(load, (int, float)) or not load >= 0:
            raise EgretError(f"{label} has no load_pf")
        for edge in check.edges:
            values = table.get(f"{edge}_constraint")
            if two_axes:
                row, column = 0, len(index_2) // 2
                try:
                    value = values[row][column]
                    off_grid = grid.bilinear(index_1, index_2, values, grid.midpoint(*index_1[:2]),
                                             grid.midpoint(*index_2[:2]))
                except (TypeError, IndexError, KeyError):
                    raise EgretError(f"{label} has no {edge}_constraint entry [{row}][{column}]") from None
                found.append((check, edge, index_1[row], index_2[column], float(load), value, True))
                if between:
                    found.append((check, edge, grid.midpoint(*index_1[:2]), grid.midpoint(*index_2[:2]),
                                  float(load), off_grid, False))
            else:
                row = len(index_1) // 2
                try:
                    value = values[row]
                    off_grid = (values[0] + values[1]) / 2
                except (TypeError, IndexError, KeyError):
                    raise EgretError(f"{label} has no {edge}_constraint entry [{row}]") from None
                found.append((check, edge, index_1[row], None, float(load), value, True))
                if between:
                    found.append((check, edge, grid.midpoint(*index_1[:2]), None, float(load), off_grid, False))
    return found


def netlist_of(data, build):
    """Netlist, subcircuit and catalogue cell of a tables file."""
    cell = data["cell"]
    if data["law"] == paths.FRESH:
        return paths.extracted(data["view"], cell, build), cell, cell
    base = data.get("base_cell")
    if not isinstance(base, str):
        raise EgretError(f"aged tables of {cell} name no base_cell")
    return paths.aged_netlist(data["corner"], data["view"], data["law"], cell, build), cell, base


# ---------------------------------------------------------------------------
# Check
# ---------------------------------------------------------------------------

def check(path, build=paths.BUILD, jobs=None, job="constraint_check", netlist=None, subckt=None,
          steps=DENSE_STEPS, max_step=DENSE_MAX_STEP, log=print, between=True):
    """Dense bisection of the chosen entries of each constraint table; returns the compared lines."""
    data = read_tables(path)
    entries = chosen(data, between)
    default_netlist, default_subckt, cell = netlist_of(data, Path(build))
    runner = sequential.SequentialRunner(cell, data["corner"], data["view"], build, jobs, job,
                                         netlist or default_netlist, subckt or default_subckt,
                                         max_step=max_step, log=log)
    dense = {}
    for load in sorted({entry[4] for entry in entries}):
        wanted = [entry[:4] for entry in entries if entry[4] == load]
        dense.update(runner.limits(wanted, load, steps))

    lines = []
    for check_, edge, x, y, load, value, on_grid in entries:
        found, state = dense[(check_, edge, x, y)]
        name = sequential.describe(check_, edge, x, y) + ("" if on_grid else " (between points)")
        try:
            over = excess(value, found)
        except EgretError as error:
            raise EgretError(f"{name}: {error}") from None
        lines.append({"name": name, "table": value, "dense": found, "state": state, "excess": over,
                      "limit": max(LIMIT_FRACTION * abs(found), LIMIT_FLOOR_NS), "on_grid": on_grid})
    for line in lines:
        log(f"{line['name']}: table {line['table']:.6f} ns, dense {line['dense']:.6f} ns, "
            f"limit {line['limit']:.6f} ns, excess {line['excess']:+.6f} ns"
            + (f" ({line['state']})" if line["state"] else "")
            + (("  MISS" if line["on_grid"] else "  past the bound, listed") if line["excess"] > 0 else ""))
    log(f"{runner.runs} runs at {max_step * 1e12:g} ps, {steps} steps")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m egret.characterise.constraint_check",
                                     description="Dense reference bisection of one entry per constraint table")
    parser.add_argument("tables", help="tables file (JSON) of the cell")
    parser.add_argument("--build", default=str(paths.BUILD))
    parser.add_argument("--netlist", default=None, help="netlist to run (default: the cell's own)")
    parser.add_argument("--subckt", default=None)
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--job", default="constraint_check", help="run folder name under build/runs")
    parser.add_argument("--entries", choices=("all", "grid"), default="all",
                        help="all: the gated entry on the grid and the listed one between points of each "
                             "table (main job); grid: the gated entries only (CI)")
    args = parser.parse_args(argv)

    # Entries on the grid are gated. Between points the kit's coarse grids are
    # known to miss (signoff/pending, egret:dfrtp_1:constraint_grids), so those
    # entries are measured and printed, never gated.
    def step():
        lines = check(args.tables, Path(args.build), args.jobs, args.job, args.netlist, args.subckt,
                      between=args.entries == "all")
        if args.entries == "grid":
            print("entries between points not run (--entries grid)")
        gated = [line for line in lines if line["on_grid"]]
        between = [line for line in lines if not line["on_grid"]]
        top = worst(gated)
        print(f"worst on the grid: {top['name']}, excess {top['excess']:+.6f} ns")
        if between:
            far = worst(between)
            print(f"worst between points: {far['name']}, table {far['table'] * 1e3:.2f} ps, "
                  f"dense {far['dense'] * 1e3:.2f} ps, excess {far['excess'] * 1e3:+.2f} ps")
        misses = [line for line in gated if line["excess"] > 0]
        if misses:
            raise EgretError(f"{STEP}: {len(misses)} of {len(gated)} entries on the grid miss 5% or 2 ps")
        print(f"{STEP}: {len(gated)} entries on the grid within 5% or 2 ps")

    return run_step(step)


if __name__ == "__main__":
    raise SystemExit(main())
