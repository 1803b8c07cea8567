# ---------------------------------------------------------------------------
# delta.py  Ageing change of delay and slew against ngspice
# ---------------------------------------------------------------------------

import json
import math
import os
import time
from dataclasses import dataclass
from pathlib import Path

from egret import cells, corners, jsonfile, paths
from egret.characterise import grid
from egret.errors import EgretError, StepError
from egret.stress import law as laws
from egret.stress import levels

STEP = "delta"
JOB  = "delta"

# folder of the bins' records under lib/CORNER/LAW
RECORDS = "delta"

# bound on the library's change, signed values
LIMIT_FRACTION = 0.10
LIMIT_FLOOR_NS = 0.0005

# table, output edge, measured value
TABLES = (("cell_rise", "rise", "delay"), ("cell_fall", "fall", "delay"),
          ("rise_transition", "rise", "slew"), ("fall_transition", "fall", "slew"))
IDENTITY = ("cell", "corner", "view", "law")

HISTOGRAM_PS  = (-0.5, -0.2, -0.1, -0.05, 0, 0.05, 0.1, 0.2, 0.5)
HISTOGRAM_PCT = (-10, -5, -2, -1, 0, 1, 2, 5, 10)


# ---------------------------------------------------------------------------
# Bound
# ---------------------------------------------------------------------------

def limit(spice):
    return max(LIMIT_FRACTION * abs(spice), LIMIT_FLOOR_NS)


def wrong_sign(library, spice):
    """True where ngspice's change is past the floor and the library's lacks its sign.

    Past the floor the bound alone already keeps the sign. The rule is judged
    on its own so that a miss names it.
    """
    return abs(spice) > LIMIT_FLOOR_NS and not library * spice > 0


def judge(library, spice):
    """Error, limit, excess (<= 0 is within) and sign of one library change (ns) against ngspice's."""
    for value in (library, spice):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise EgretError(f"change {value!r} is not a finite number")
    error = library - spice
    bound = limit(spice)
    return {"library_ns": library, "spice_ns": spice, "error_ns": error, "limit_ns": bound,
            "excess_ns": abs(error) - bound, "wrong_sign": wrong_sign(library, spice)}


def missed(row):
    return row["excess_ns"] > 0 or row["wrong_sign"]


def failed(row):
    """A miss on an arc that the written Liberty still holds."""
    return missed(row) and not row.get("left_out", False)


def order(row):
    return (row["bin"], row["arc"], row["table"], row["slew_ns"], row["load_pf"])


def worst(rows):
    """The row with the largest excess; equal excesses keep the first by bin, arc, table, slew and load."""
    if not rows:
        raise EgretError(f"{STEP}: no point to compare")
    found = None
    for row in sorted(rows, key=order):
        if found is None or row["excess_ns"] > found["excess_ns"]:
            found = row
    return found


# ---------------------------------------------------------------------------
# Points off the grid
# ---------------------------------------------------------------------------

def centres(index):
    return [grid.midpoint(a, b) for a, b in zip(index, index[1:])]


def all_points(index_1, index_2):
    """Every interval centre of both axes: one-axis centres and cell centres."""
    return [(x, y) for x in grid.lattice(index_1) for y in grid.lattice(index_2)
            if x not in index_1 or y not in index_2]


def sample_points(index_1, index_2):
    """The centres of the first, middle and last cells, the last slew interval's centre at the
    largest load and the last load interval's centre at the smallest slew.

    Of an even count of intervals the lower middle one is taken.
    """
    along_1, along_2 = centres(index_1), centres(index_2)
    chosen = [(along_1[0], along_2[0]),
              (along_1[(len(along_1) - 1) // 2], along_2[(len(along_2) - 1) // 2]),
              (along_1[-1], along_2[-1]),
              (along_1[-1], index_2[-1]),
              (index_1[0], along_2[-1])]
    return list(dict.fromkeys(chosen))


POINTS = {"sample": sample_points, "all": all_points}


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def read_tables(path):
    """A tables file with its arcs keyed (related pin, pin, sense); a missing or garbled one fails."""
    path = Path(path)
    where = paths.shown(path)
    data = jsonfile.read_object(path, "tables file", IDENTITY)
    if not isinstance(data.get("arcs"), list) or not data["arcs"]:
        raise EgretError(f"tables file {where} has no arcs")
    arcs = {}
    for arc in data["arcs"]:
        fields = ("related_pin", "pin", "timing_sense")
        if not isinstance(arc, dict) or not all(isinstance(arc.get(field), str) for field in fields):
            raise EgretError(f"tables file {where} holds an arc without related_pin, pin and timing_sense")
        key = tuple(arc[field] for field in fields)
        if key in arcs:
            raise EgretError(f"tables file {where} lists arc {key[0]}-{key[1]} ({key[2]}) twice")
        if not any(table in arc for table, _, _ in TABLES):
            raise EgretError(f"tables file {where}: arc {key[0]}-{key[1]} ({key[2]}) has no delay or "
                             f"transition table")
        arcs[key] = arc
    return data, arcs


def engine_arcs(cell):
    """Engine arc name of each (related pin, pin, sense) of a cell."""
    if cells.get(cell).notes == "sequential":
        from egret.characterise import sequential
        return {(sequential.CLOCK, sequential.OUTPUT, "non_unate"): sequential.CLOCK_ARC,
                (sequential.CLEAR, sequential.OUTPUT, "positive_unate"): sequential.CLEAR_ARC}
    return {(arc.related_pin, arc.pin, arc.sense): arc.name for arc in cells.arcs(cells.get(cell))}


def _index(values):
    """An index as the grid file keys it, or None where it is not a list of numbers."""
    if (not isinstance(values, list)
            or any(isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) for v in values)):
        return None
    return [grid.key(v) for v in values]


@dataclass
class Bin:
    name: str
    cell: str
    view: str
    fresh: dict
    aged: dict
    grids: dict
    names: dict
    netlist: Path


def open_bin(name, corner_name, law, build=paths.BUILD, shift_table=None):
    """Tables, grids and aged netlist of one bin; anything missing or not matching fails naming it.

    shift_table is the law's table as the tables file names it, where it is to be held to one.
    """
    def fail(message):
        return StepError(STEP, name, message)

    try:
        cell, _ = levels.parse_aged_name(name)
        grids = grid.cell_grids(corners.frozen_grids(corner_name), cell)
    except EgretError as error:
        raise fail(str(error)) from None
    fresh_path = paths.committed_tables(corner_name, cell)
    aged_path = paths.LIB / corner_name / law / f"{name}.json"
    found = {}
    for side, path, expected in (("fresh", fresh_path, (cell, corner_name, paths.FRESH)),
                                 ("aged", aged_path, (name, corner_name, law))):
        try:
            data, arcs = read_tables(path)
        except EgretError as error:
            raise fail(f"{side} {error}") from None
        stated = (data["cell"], data["corner"], data["law"])
        if stated != expected:
            raise fail(f"{paths.shown(path)} holds cell {stated[0]}, corner {stated[1]}, law {stated[2]} "
                       f"where {expected[0]}, {expected[1]}, {expected[2]} belongs")
        found[side] = (data, arcs, path)
    (fresh, fresh_arcs, _), (aged, aged_arcs, _) = found["fresh"], found["aged"]
    if aged.get("base_cell") != cell:
        raise fail(f"{paths.shown(aged_path)} names base cell {aged.get('base_cell')!r}, not {cell}")
    if fresh["view"] != aged["view"]:
        raise fail(f"fresh tables of view {fresh['view']} and aged tables of view {aged['view']}")
    if shift_table is not None and aged.get("shift_table") != shift_table:
        raise fail(f"{paths.shown(aged_path)} was built with shift table {aged.get('shift_table')}, "
                   f"not {shift_table}")

    # arcs of both files against the cell's own, each on its pin's frozen grid
    names = engine_arcs(cell)
    for _, arcs, path in found.values():
        absent = sorted(set(names) - set(arcs))
        if absent:
            key = absent[0]
            raise fail(f"{paths.shown(path)} has no arc {key[0]}-{key[1]} ({key[2]})")
        extra = sorted(set(arcs) - set(names))
        if extra:
            key = extra[0]
            raise fail(f"{paths.shown(path)} holds arc {key[0]}-{key[1]} ({key[2]}), which {cell} does not have")
    for _, arcs, path in found.values():
        for key, arc in arcs.items():
            if key[1] not in grids:
                raise fail(f"no frozen grid for output {key[1]}")
            if (_index(arc.get("index_1")), _index(arc.get("index_2"))) != tuple(grids[key[1]]):
                raise fail(f"{paths.shown(path)}: {names[key]} is not on the frozen grid of {key[1]}")
            for table, _, _ in TABLES:
                if (table in arc) != (table in aged_arcs[key]):
                    raise fail(f"{names[key]}: {table} is in only one of the two tables files")

    netlist = paths.aged_netlist(corner_name, aged["view"], law, name, build)
    if not netlist.is_file():
        raise fail(f"aged netlist missing: {paths.shown(netlist)} (python3 -m egret.aged.netlist {name} "
                   f"--law {law} writes it)")
    record_path = netlist.with_suffix(".json")
    try:
        record = json.loads(record_path.read_text())
    except FileNotFoundError:
        raise fail(f"aged netlist record missing: {paths.shown(record_path)}") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise fail(f"aged netlist record {paths.shown(record_path)} is garbled: {error}") from None
    if not isinstance(record, dict):
        raise fail(f"aged netlist record {paths.shown(record_path)} does not hold an object")
    stated = (record.get("digits"), record.get("shift_table"), record.get("scale") or {})
    if stated != (aged.get("digits"), aged.get("shift_table"), {}):
        raise fail(f"aged netlist {paths.shown(netlist)} (digits {stated[0]}, table {stated[1]}"
                   + (", scaled" if stated[2] else "") + f") is not the one of {paths.shown(aged_path)} "
                   f"(digits {aged.get('digits')}, table {aged.get('shift_table')})")
    return Bin(name, cell, aged["view"], fresh_arcs, aged_arcs, grids, names, netlist)


# ---------------------------------------------------------------------------
# Arcs left out
# ---------------------------------------------------------------------------

def record_path(corner_name, law, name, lib=None):
    """Record of a bin's last check: its points and the arcs that leave the written Liberty."""
    return Path(paths.LIB if lib is None else lib) / corner_name / law / RECORDS / f"{name}.json"


def left_out(rows):
    """Worst miss of every arc that misses, keyed (related pin, pin), both halves of an arc together."""
    found = {}
    for row in sorted(rows, key=order):
        if not missed(row):
            continue
        pair = (row["related_pin"], row["pin"])
        if pair not in found or row["excess_ns"] > found[pair]["excess_ns"]:
            found[pair] = row
    return found


def record_entry(row):
    return {"related_pin": row["related_pin"], "pin": row["pin"], "arc": row["arc"], "table": row["table"],
            "slew_ns": row["slew_ns"], "load_pf": row["load_pf"],
            "library_ps": round(row["library_ns"] * 1e3, 3), "ngspice_ps": round(row["spice_ns"] * 1e3, 3),
            "error_ps": round(row["error_ns"] * 1e3, 3), "limit_ps": round(row["limit_ns"] * 1e3, 3)}


def record_text(name, corner_name, law, which, result, run):
    entries = [record_entry(row) for _, row in sorted(left_out(result["rows"]).items())]
    data = {"generator": run, "bin": name, "corner": corner_name, "law": law, "points": which,
            "changes": len(result["rows"]), "misses": sum(1 for row in result["rows"] if missed(row)),
            "left_out": entries}
    return json.dumps(data, indent=1) + "\n"


def load_record(path, name, corner_name=None, law=None):
    """A bin's record as written by --record; a missing or garbled one, or one of another bin, fails.

    corner_name and law, where given, must be the record's own. Every entry
    left out names its pins and table and carries a finite error and limit.
    """
    path = Path(path)
    where = paths.shown(path)

    def garbled(reason):
        return StepError(STEP, name, f"ageing-shift record {where} is garbled ({reason})")

    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise StepError(STEP, name, f"ageing-shift record {where} is missing (python3 -m egret.aged.delta {name} "
                                    f"--record writes it)") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise garbled(error) from None
    if not isinstance(data, dict) or not isinstance(data.get("left_out"), list):
        raise garbled("no left_out list")
    stated = (data.get("bin"), data.get("corner"), data.get("law"))
    wanted = (name, corner_name or stated[1], law or stated[2])
    if stated != wanted or not all(isinstance(part, str) for part in stated):
        raise garbled(f"it is the record of bin {stated[0]}, corner {stated[1]}, law {stated[2]}")
    for entry in data["left_out"]:
        if (not isinstance(entry, dict)
                or not all(isinstance(entry.get(key), str) for key in ("related_pin", "pin", "table"))
                or not all(isinstance(entry.get(key), (int, float)) and not isinstance(entry.get(key), bool)
                           and math.isfinite(entry[key]) for key in ("error_ps", "limit_ps"))):
            raise garbled("an arc without related_pin, pin, table and a finite error_ps and limit_ps")
    return data


def record_pairs(data):
    """(related pin, pin) pairs that a loaded record leaves out."""
    return {(entry["related_pin"], entry["pin"]) for entry in data["left_out"]}


def read_record(name, corner_name, law, lib=None):
    """(related pin, pin) pairs that a bin's record leaves out; a missing or garbled record fails."""
    return record_pairs(load_record(record_path(corner_name, law, name, lib), name, corner_name, law))


# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------

def measure(cell, points, corner_name, view, build, jobs, netlist=None, subckt=None, log=print):
    """Delay and slew (ns) keyed (engine arc, edge, slew, load) and the run count, from the library's runner.

    The fresh cell runs its extracted netlist; netlist and subckt select an aged one.
    """
    if cells.get(cell).notes == "sequential":
        from egret.characterise.sequential import SequentialRunner
        runner = SequentialRunner(cell, corner_name, view, build, jobs, JOB, netlist, subckt, log=log)
    else:
        from egret.characterise.tables import CellRunner
        runner = CellRunner(cell, corner_name, view, build, jobs, JOB, netlist, subckt)
    table, _ = runner.measure(points)
    return table, runner.runs


def compare(opened, points, fresh, aged):
    """Library change against ngspice change at every point of every arc edge of a bin.

    points maps each output pin to its points; fresh and aged are the measured
    tables of the fresh and the aged netlist. A point on the grid or a point
    without an ngspice value fails.
    """
    rows = []
    for key in sorted(opened.aged):
        arc_name = opened.names[key]
        new, old = opened.aged[key], opened.fresh[key]
        index_1, index_2 = opened.grids[key[1]]
        for table, edge, kind in TABLES:
            if table not in new:
                continue
            for x, y in points[key[1]]:
                where = f"{arc_name} {table} at slew {x:g} ns, load {y:g} pF"
                if x in index_1 and y in index_2:
                    raise StepError(STEP, opened.name, f"{where} lies on the grid")
                try:
                    library = (grid.bilinear(index_1, index_2, new[table], x, y)
                               - grid.bilinear(index_1, index_2, old[table], x, y))
                except (EgretError, TypeError, IndexError) as error:
                    raise StepError(STEP, opened.name, f"{where}: table unreadable ({error})") from None
                values = []
                for side, measured in (("fresh", fresh), ("aged", aged)):
                    entry = measured.get((arc_name, edge, x, y))
                    if entry is None or kind not in entry:
                        raise StepError(STEP, opened.name, f"{where}: no ngspice value of the {side} netlist")
                    values.append(entry[kind])
                try:
                    verdict = judge(library, values[1] - values[0])
                except EgretError as error:
                    raise StepError(STEP, opened.name, f"{where}: {error}") from None
                rows.append({"bin": opened.name, "arc": arc_name, "related_pin": key[0], "pin": key[1],
                             "edge": edge, "table": table, "slew_ns": x, "load_pf": y, **verdict})
    return rows


def check(names, corner_name="tt", law="law1", which="sample", build=paths.BUILD, jobs=None, log=print,
          shift_table=None, record=False, lib=None):
    """Rows and run counts of every bin, the fresh cell run once for the bins it shares.

    which is "sample", "all" or a map of output pin to points for every bin.
    Without record a row that misses on an arc which the bin's committed
    record leaves out is marked left_out; with record every arc that misses
    is left out and the caller writes the new record.
    """
    corners.corner(corner_name)
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise EgretError(f"{STEP}: bin {repeated[0]} is named twice")
    opened = [open_bin(name, corner_name, law, build, shift_table) for name in names]
    listed = {item.name: set() if record else read_record(item.name, corner_name, law, lib) for item in opened}
    by_cell = {}
    for item in opened:
        by_cell.setdefault(item.cell, []).append(item)

    found = {}
    done = 0
    for cell, group in by_cell.items():
        if isinstance(which, dict):
            points = {pin: [(grid.key(x), grid.key(y)) for x, y in chosen] for pin, chosen in which.items()}
            absent = sorted(set(group[0].grids) - set(points))
            if absent:
                raise StepError(STEP, cell, f"no points given for output {', '.join(absent)}")
        else:
            points = {pin: POINTS[which](*index) for pin, index in group[0].grids.items()}
        count = sum(len(chosen) for chosen in points.values())
        log(f"{STEP}: {cells.short(cell)} fresh, {count} points")
        fresh, fresh_runs = measure(cell, points, corner_name, group[0].view, build, jobs, log=log)
        for item in group:
            started = time.time()
            done += 1
            log(f"{STEP}: {cells.short(item.name)} aged, {count} points (bin {done} of {len(opened)})")
            aged, runs = measure(cell, points, corner_name, item.view, build, jobs, item.netlist, item.name, log)
            rows = compare(item, points, fresh, aged)
            pairs = set(left_out(rows)) if record else listed[item.name]
            for row in rows:
                row["left_out"] = (row["related_pin"], row["pin"]) in pairs
            found[item.name] = {"rows": rows, "points": count, "runs": runs,
                                "fresh_runs": fresh_runs if item is group[0] else 0,
                                "seconds": time.time() - started}
            log(verdict_line(item.name, found[item.name]))
    return found


def verdict_line(name, result):
    rows = result["rows"]
    top = worst(rows)
    bad = [row for row in rows if failed(row)]
    out = sorted({row["arc"] for row in rows if missed(row) and row.get("left_out")})
    return (f"{STEP} {cells.short(name)}: {len(rows)} changes at {result['points']} points, "
            f"{sum(1 for row in rows if row['excess_ns'] > 0)} past the bound, "
            f"{sum(1 for row in rows if row['wrong_sign'])} of wrong sign, worst {describe(top)}: "
            + ("MISS" if bad else "PASS") + (f" (left out: {', '.join(out)})" if out else ""))


def describe(row):
    return (f"{row['arc']} {row['table']} at {row['slew_ns']:g} ns, {row['load_pf'] * 1e3:g} fF, "
            f"library {row['library_ns'] * 1e3:+.3f} ps, ngspice {row['spice_ns'] * 1e3:+.3f} ps, "
            f"error {row['error_ns'] * 1e3:+.3f} ps of limit {row['limit_ns'] * 1e3:.3f} ps"
            + (", wrong sign" if row["wrong_sign"] else ""))


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def histogram(values, bounds):
    counts = [0] * (len(bounds) + 1)
    for value in values:
        counts[sum(1 for bound in bounds if value >= bound)] += 1
    return counts


def labels(bounds):
    return ([f"below {bounds[0]:g}"] + [f"{low:g} to {high:g}" for low, high in zip(bounds, bounds[1:])]
            + [f"{bounds[-1]:g} and above"])


def shares(rows):
    """Error as a percentage of ngspice's change, where that change is past the floor."""
    return [row["error_ns"] / abs(row["spice_ns"]) * 100 for row in rows if abs(row["spice_ns"]) > LIMIT_FLOOR_NS]


def report_text(run, results, which, corner_name, law):
    from egret.aged.invariants import _table, _wrapped

    lines = [
        ".. " + "-" * 75,
        ".. delta.rst  Ageing change of delay and slew against ngspice",
        ".. " + "-" * 75,
        "",
        f".. Generated by {run}. Rewrite it with that command.",
        "",
        "=" * 50,
        "egret-aging: ageing change against ngspice",
        "=" * 50,
        "",
        "1 Method",
        "========",
        "",
        "The library's ageing change at a point is the bilinear value of the bin's "
        "aged table minus that of the fresh cell's table, both read from the "
        f"committed tables files (lib/{corner_name}/fresh and lib/{corner_name}/{law}). "
        "The ngspice change is the value measured on the bin's aged netlist minus "
        "the value measured on the fresh extracted netlist, with the runner and the "
        "side-state rule of the library (the slowest side state's delay and the "
        "largest slew of any side state).",
        "",
        f"Every arc edge of every delay and transition table is compared, "
        f"both halves of a non-unate arc included. The library's change must lie "
        f"within {LIMIT_FRACTION:.0%} of ngspice's change or {LIMIT_FLOOR_NS * 1e3:g} ps, "
        f"whichever is larger, and must have ngspice's sign wherever ngspice's change "
        f"exceeds {LIMIT_FLOOR_NS * 1e3:g} ps. A failed or missing ngspice run fails "
        "the check. The constraint and pulse-width tables of dfrtp_1 are not part "
        "of this check.",
        "",
    ]
    if which == "all":
        lines += ["The points lie off the frozen grid of each output pin. This run takes every "
                  "interval centre of both axes, that is every centre of one axis at a grid value "
                  "of the other and every cell centre."]
    else:
        lines += ["The points lie off the frozen grid of each output pin. This run takes a fixed "
                  "sample of five points a pin: the centres of the first, middle and last cells, "
                  "the centre of the last slew interval at the largest load and the centre of the "
                  "last load interval at the smallest slew."]
    lines += ["", "2 Result", "========", "",
              "Table 1 counts the compared changes of each bin. A change within the floor is one "
              f"whose ngspice value lies within {LIMIT_FLOOR_NS * 1e3:g} ps of zero.", ""]

    rows = []
    for name, result in results.items():
        found = result["rows"]
        rows.append([name, result["points"], len(found), sum(1 for row in found if not missed(row)),
                     sum(1 for row in found if row["excess_ns"] > 0), sum(1 for row in found if row["wrong_sign"]),
                     sum(1 for row in found if abs(row["spice_ns"]) <= LIMIT_FLOOR_NS),
                     result["runs"] + result["fresh_runs"]])
    lines += _table("Changes per bin", ["Bin", "Points", "Changes", "Within", "Past the bound", "Wrong sign",
                                        "Within the floor", "Runs"], rows)
    lines += ["The runs of the fresh cell are counted with the first bin of that cell. Table 2",
              "names the point of each bin that lies closest to its limit or furthest past it.", ""]

    rows = []
    for name, result in results.items():
        top = worst(result["rows"])
        rows.append([cells.short(name), top["arc"], top["edge"], top["table"], f"{top['slew_ns']:g}",
                     f"{top['load_pf'] * 1e3:g}", f"{top['library_ns'] * 1e3:+.3f}", f"{top['spice_ns'] * 1e3:+.3f}",
                     f"{top['error_ns'] * 1e3:+.3f}", f"{top['limit_ns'] * 1e3:.3f}"])
    lines += _table("Worst point per bin", ["Bin", "Arc", "Edge", "Table", "Slew (ns)", "Load (fF)",
                                            "Library (ps)", "ngspice (ps)", "Error (ps)", "Limit (ps)"], rows)
    everything = [row for result in results.values() for row in result["rows"]]
    top = worst(everything)
    lines += [f"The worst point of the run is {top['bin']} {describe(top)}.", ""]

    lines += ["3 Error histograms", "==================", "",
              "Table 3 counts the error (library change minus ngspice change) in ps per bin.", ""]
    header = ["Error (ps)"] + [cells.short(name) for name in results]
    counts = {name: histogram([row["error_ns"] * 1e3 for row in result["rows"]], HISTOGRAM_PS)
              for name, result in results.items()}
    lines += _table("Error in ps", header,
                    [[label] + [counts[name][index] for name in results]
                     for index, label in enumerate(labels(HISTOGRAM_PS))])
    lines += [f"Table 4 counts the error as a share of the ngspice change, over the changes "
              f"larger than the {LIMIT_FLOOR_NS * 1e3:g} ps floor.", ""]
    header = ["Error (%)"] + [cells.short(name) for name in results]
    counts = {name: histogram(shares(result["rows"]), HISTOGRAM_PCT) for name, result in results.items()}
    lines += _table("Error as a share of the ngspice change", header,
                    [[label] + [counts[name][index] for name in results]
                     for index, label in enumerate(labels(HISTOGRAM_PCT))])

    misses = [row for row in everything if missed(row)]
    lines += ["4 Misses", "========", ""]
    if misses:
        lines += [f"An arc that misses leaves the written Liberty of its bin, both halves of a non-unate arc "
                  f"together, and the bin's record under lib/{corner_name}/{law}/{RECORDS} names it with its "
                  f"worst miss. {len(misses)} changes miss the bound:", ""]
        lines += [f"* {row['bin']} {describe(row)}" + (", arc left out" if row.get("left_out") else
                                                       ", arc still in the written Liberty")
                  for row in sorted(misses, key=order)]
    else:
        lines += ["No change misses the bound."]
    return "\n".join(_wrapped(lines)).rstrip("\n") + "\n"


def main(argv=None):
    import argparse
    import datetime
    import sys
    from egret.errors import run_step

    parser = argparse.ArgumentParser(prog="python3 -m egret.aged.delta",
                                     description="Aged-minus-fresh delay and slew of bins against ngspice "
                                                 "at points off the grid")
    parser.add_argument("bins", nargs="+")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--law", default="law1")
    parser.add_argument(laws.TABLE_OPTION, dest="shift_table", type=Path, default=None,
                        help="shift table of the law (default: the law's committed table)")
    parser.add_argument("--points", choices=tuple(POINTS), default="sample")
    parser.add_argument("--report", type=Path, default=None)
    parser.add_argument("--record", action="store_true",
                        help="leave out every arc that misses and rewrite each bin's record under "
                             "lib/CORNER/LAW/delta (default: read the committed records)")
    parser.add_argument("--build", type=Path, default=paths.BUILD)
    parser.add_argument("--jobs", type=int, default=None, help="ngspice processes at once (default: EGRET_JOBS "
                        "or one a core)")
    args = parser.parse_args(argv)

    def step():
        started = time.time()
        if args.jobs is not None and args.jobs < 1:
            raise EgretError(f"--jobs must be 1 or more, not {args.jobs}")
        corners.corner(args.corner)
        table = laws.load(args.law, args.shift_table)
        results = check(args.bins, args.corner, args.law, args.points, args.build, args.jobs,
                        lambda line: print(line, flush=True), paths.shown(table.path), args.record)
        rows = [row for result in results.values() for row in result["rows"]]
        runs = sum(result["runs"] + result["fresh_runs"] for result in results.values())
        command = "python3 -m egret.aged.delta " + " ".join(argv if argv is not None else sys.argv[1:])
        if args.record:
            # the record names the run without its machine's paths and worker count
            run = (f"python3 -m egret.aged.delta {' '.join(args.bins)} --corner {args.corner} --law {args.law} "
                   f"--points {args.points} --record (on {datetime.date.today().isoformat()})")
            for name, result in results.items():
                target = record_path(args.corner, args.law, name)
                target.parent.mkdir(parents=True, exist_ok=True)
                temporary = target.with_name(target.name + ".part")
                temporary.write_text(record_text(name, args.corner, args.law, args.points, result, run))
                os.replace(temporary, target)
                print(f"{STEP}: {paths.shown(target)}", flush=True)
        if args.report:
            run = command + f" (on {datetime.date.today().isoformat()}, {time.time() - started:.0f} s)"
            text = report_text(run, results, args.points, args.corner, args.law)
            args.report.parent.mkdir(parents=True, exist_ok=True)
            temporary = args.report.with_name(args.report.name + ".part")
            temporary.write_text(text)
            os.replace(temporary, args.report)
        bad = sorted((row for row in rows if failed(row)), key=order)
        print(f"{STEP}: {len(rows)} changes of {len(results)} bins, {runs} runs, {time.time() - started:.0f} s",
              flush=True)
        if bad:
            raise StepError(STEP, bad[0]["bin"] if len(results) == 1 else "bins",
                            f"{len(bad)} of {len(rows)} changes miss {LIMIT_FRACTION:.0%} or "
                            f"{LIMIT_FLOOR_NS * 1e3:g} ps, first {bad[0]['bin']} {describe(bad[0])}")

    return run_step(step)


if __name__ == "__main__":
    raise SystemExit(main())
