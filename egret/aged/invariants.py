# ---------------------------------------------------------------------------
# invariants.py  Zero-shift and per-edge monotonic checks of aged bins
# ---------------------------------------------------------------------------

import json
import os
import time
from pathlib import Path

from egret import cells, paths
from egret.aged.netlist import aged_text, gate_shifts, scale_parameter, write_aged
from egret.aged.probability import inner_gates, operating_points
from egret.characterise import arcs as arcdefs
from egret.characterise.engine import Ngspice
from egret.characterise.tables import CellRunner
from egret.corners import corner as get_corner
from egret.errors import EgretError, StepError
from egret.stress import law as laws
from egret.stress import levels

STEP = "invariants"

# zero shift against the fresh tables, per entry
ZERO_FRACTION = 0.001
ZERO_FLOOR_NS = 0.0001

SCALES = (0.0, 0.5, 1.0, 1.5)
ZERO_LAW = "zero"
ZERO_TABLE = paths.ROOT / "tests" / "cases" / "bti_shift_zero.csv"


# ---------------------------------------------------------------------------
# Zero shift
# ---------------------------------------------------------------------------

def zero_excess(aged, fresh, fraction=ZERO_FRACTION, floor=ZERO_FLOOR_NS):
    """How far an entry of the zero-shift cell lies past its bound (<= 0 is within)."""
    return abs(aged - fresh) - max(fraction * abs(fresh), floor)


def _keyed(tables, kind):
    if kind == "arcs":
        return {(entry["related_pin"], entry["pin"], entry["timing_sense"], entry["timing_type"]): entry
                for entry in tables.get("arcs", [])}
    return {(entry["pin"], entry["related_pin"], entry["timing_type"]): entry
            for entry in tables.get("constraints", [])}


TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
               "rise_constraint", "fall_constraint")


def compare_tables(aged, fresh):
    """Every entry of every table of two tables files, with its excess over the zero bound."""
    rows = []
    for kind in ("arcs", "constraints"):
        aged_entries, fresh_entries = _keyed(aged, kind), _keyed(fresh, kind)
        if len(aged_entries) != len(aged.get(kind, [])):
            raise EgretError(f"the aged tables list one of their {kind} twice")
        if set(aged_entries) != set(fresh_entries):
            differ = sorted("-".join(key[:2]) for key in set(aged_entries) ^ set(fresh_entries))
            raise EgretError(f"the two tables files hold different {kind} ({', '.join(differ)})")
        pairs = [key[:2] for key in aged_entries]
        for key, entry in aged_entries.items():
            other = fresh_entries[key]
            if kind == "constraints":
                label = f"{key[0]}-{key[1]} {key[2]}"
            elif pairs.count(key[:2]) > 1:
                label = f"{key[0]}-{key[1]} {key[2]}"
            else:
                label = f"{key[0]}-{key[1]}"
            if entry.get("index_1") != other.get("index_1") or entry.get("index_2") != other.get("index_2"):
                raise EgretError(f"the two tables files have different grids for {label}")
            for name in TABLE_NAMES:
                if (name in entry) != (name in other):
                    raise EgretError(f"{label}: {name} is in only one of the two tables files")
                if name not in entry:
                    continue
                values, references = entry[name], other[name]
                if values and not isinstance(values[0], list):
                    values, references = [values], [references]
                for i, row in enumerate(values):
                    for j, value in enumerate(row):
                        rows.append({"table": f"{label}/{name}", "i": i, "j": j, "aged": value,
                                     "fresh": references[i][j], "excess": zero_excess(value, references[i][j])})
    return rows


def zero_check(name, build=paths.BUILD, jobs=None, corner_name="tt", view="c"):
    """The bin written with the all-zero table must reproduce the fresh tables of the same build."""
    from egret.characterise.grid import cell_grids
    from egret.characterise.tables import build_tables

    cell, digits = levels.parse_aged_name(name)
    write_aged(cell, digits, ZERO_LAW, ZERO_TABLE, corner_name, view, build, jobs or 1)
    grids = cell_grids(paths.grids(corner_name), cell)
    # the fresh tables of the same build, so that both sides come from one tool run
    fresh_path = paths.tables(corner_name, view, paths.FRESH, cell, build)
    if not fresh_path.is_file():
        raise StepError(STEP, name, f"fresh tables missing: {fresh_path} (build them first)")
    fresh = json.loads(fresh_path.read_text())
    aged = build_tables(cell, grids, corner_name, view, build, jobs, "zero", ZERO_LAW, name)
    try:
        return compare_tables(aged, fresh)
    except EgretError as error:
        raise StepError(STEP, name, str(error)) from None


# ---------------------------------------------------------------------------
# Conducting devices
# ---------------------------------------------------------------------------

def _paths_to_rail(start, rail, other_rail, on_devices):
    """Devices on some simple path of conducting channels from a net to a rail."""
    found = set()

    def walk(net, seen, used):
        if net == rail:
            found.update(used)
            return
        if net == other_rail:
            return
        for device in on_devices:
            ends = (device["drain"], device["source"])
            if net not in ends or device["name"] in used:
                continue
            following = ends[1] if ends[0] == net else ends[0]
            if following in seen:
                continue
            walk(following, seen | {following}, used | {device["name"]})

    walk(start, {start}, frozenset())
    return found


def conducting(transistors, levels_after, levels_before, output, out_edge, ports):
    """Devices that conduct an output edge.

    These are the devices on a path of conducting channels from the output to
    the rail it ends at, and, for each such device whose gate net switched, the
    devices that conduct that gate net's own edge. A device that only turns
    off, or that feeds charge in from a side node, is not among them.
    """
    rails = {"rise": ("VPWR", "VGND"), "fall": ("VGND", "VPWR")}

    def on(device):
        level = levels_after[device["gate"]]
        return level == 1 if device["kind"] == "nfet" else level == 0

    on_devices = [device for device in transistors if on(device)]
    by_name = {device["name"]: device for device in transistors}
    found = set()
    pending = [(output, out_edge)]
    done = set()
    while pending:
        net, edge = pending.pop()
        if (net, edge) in done:
            continue
        done.add((net, edge))
        rail, other = rails[edge]
        for name in _paths_to_rail(net, rail, other, on_devices):
            found.add(name)
            gate = by_name[name]["gate"]
            if gate in ports or levels_after[gate] == levels_before[gate]:
                continue
            pending.append((gate, "rise" if levels_after[gate] else "fall"))
    return found


def edge_devices(name, arc_name, transistors, levels_after, levels_before, output, out_edge, ports):
    """Devices that conduct one output edge of a bin; an edge that none conducts fails."""
    found = conducting(transistors, levels_after, levels_before, output, out_edge, ports)
    if not found:
        raise StepError(STEP, name, f"{arc_name} {out_edge}: no device conducts the edge")
    return found


def net_levels(inputs, vector, logic_levels, cell_info):
    """Logic level of every port and inner gate net for one input vector."""
    values = dict(zip(inputs, vector))
    found = {**values, **logic_levels, "VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}
    for pin, function in cell_info.outputs.items():
        found[pin] = int(cells.evaluate(function, values))
    return found


# ---------------------------------------------------------------------------
# Monotonic check
# ---------------------------------------------------------------------------

def _scalable(name, shifted, job, build, jobs, law_name, corner_name, view):
    """Runner and deck fields of a netlist whose every shift source is times its own parameter."""
    cell, _ = levels.parse_aged_name(name)
    netlist = paths.extracted(view, cell, build)
    target = Path(build) / corner_name / view / law_name / "scalable" / f"{name}.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(aged_text(cell, name, netlist.read_text(), shifted, [f"{name}: scalable aged netlist"],
                                scalable=True))
    runner = CellRunner(cell, corner_name, view, build, jobs, job, target, name)
    fields = arcdefs.deck_fields(runner.info, runner.corner, target, runner.ports, runner.span, name)
    fields["input_sources"] += "\n.param " + " ".join(f"{scale_parameter(d['name'])}=1" for d in shifted)
    return runner, fields


def monotonic_check(name, grids, build=paths.BUILD, jobs=None, law_name="law1", corner_name="tt",
                    view="c", table_path=None):
    """Delays of every arc, side state and output edge of a bin as the shifts of the
    devices that conduct that edge are scaled by SCALES, the others held.

    grids maps each output pin to the (slew ns, load pF) points of its arcs.
    Returns one row per (arc, state, edge, point) with the delays in scale order.
    """
    cell, digits = levels.parse_aged_name(name)
    info = cells.get(cell)
    if info.notes == "sequential":
        raise StepError(STEP, name, "the per-edge scaling check is not built for a cell with latches")
    try:
        table = laws.load(law_name, table_path)
    except EgretError as error:
        raise StepError(STEP, name, str(error)) from None
    ports, shifted, _ = gate_shifts(cell, digits, table, corner_name, view, build, jobs or 1)
    gates = inner_gates(ports, shifted)
    netlist = paths.extracted(view, cell, build)
    inputs, logic = operating_points(cell, netlist, ports, gates, corner_name, build, jobs or 1)
    runner, fields = _scalable(name, shifted, "monotonic", build, jobs, law_name, corner_name, view)

    shift = {device["name"]: device["shift_mV"] for device in shifted}
    cases = []
    batch = []
    for arc in runner.arcs:
        for state in arc.side_states:
            levels_side = dict(state)
            for tag, in_edge in arcdefs.EDGES:
                out_edge = arcdefs.output_edges(arc.sense)[0 if in_edge == "rise" else 1]
                before = tuple(levels_side.get(pin, 0 if in_edge == "rise" else 1) if pin != arc.related_pin
                               else (0 if in_edge == "rise" else 1) for pin in inputs)
                after = tuple(levels_side.get(pin) if pin != arc.related_pin
                              else (1 if in_edge == "rise" else 0) for pin in inputs)
                levels_before = net_levels(inputs, before, logic[before], info)
                levels_after = net_levels(inputs, after, logic[after], info)
                devices = edge_devices(name, arc.name, shifted, levels_after, levels_before, arc.pin, out_edge,
                                       ports)
                case = (arc.name, arc.pin, state, out_edge, tag, tuple(sorted(devices)))
                cases.append(case)
                for factor in SCALES:
                    for point in arcdefs.points(info, arc, state, grids[arc.pin], runner.corner.vdd, runner.span):
                        if point.key[-1] != tag:
                            continue
                        point.params.update({scale_parameter(d["name"]): factor if d["name"] in devices else 1.0
                                             for d in shifted})
                        point.key = point.key + (out_edge, factor)
                        batch.append(point)
    results = Ngspice(Path(build) / "runs" / "monotonic" / cells.short(name), jobs).run(
        "cell.sp", fields, batch, label=f"per-edge scaling {cells.short(name)}")

    rows = []
    for arc_name, pin, state, out_edge, tag, devices in cases:
        for x, y in grids[pin]:
            delays = []
            for factor in SCALES:
                result = results[(arc_name, state, x, y, tag, out_edge, factor)]
                if not result.ok:
                    raise StepError(STEP, name, f"{arc_name} {out_edge} at scale {factor}, slew {x:g} ns, "
                                                f"load {y:g} pF: {result.error}")
                delays.append(result.values[f"delay_{tag}"] * 1e9)
            rows.append({"arc": arc_name, "state": arcdefs.state_label(state), "edge": out_edge,
                         "devices": list(devices), "slew_ns": x, "load_pf": y, "delays_ns": delays,
                         "falls": falls(delays), "exercised": any(shift[d] != 0 for d in devices)})
    return rows


def falls(delays):
    """Steps at which a delay falls as the scale grows (an empty list holds the invariant)."""
    return [index for index in range(1, len(delays)) if delays[index] < delays[index - 1]]


# ---------------------------------------------------------------------------
# Whole-table scaling
# ---------------------------------------------------------------------------

def whole_table_delays(name, arc_name, out_edge, point, build=paths.BUILD, jobs=None, law_name="law1",
                       corner_name="tt", view="c", table_path=None):
    """Delay of one arc edge as every shift of the bin is scaled together."""
    cell, digits = levels.parse_aged_name(name)
    info = cells.get(cell)
    try:
        table = laws.load(law_name, table_path)
    except EgretError as error:
        raise StepError(STEP, name, str(error)) from None
    _, shifted, _ = gate_shifts(cell, digits, table, corner_name, view, build, jobs or 1)
    runner, fields = _scalable(name, shifted, "whole", build, jobs, law_name, corner_name, view)
    arc = next(a for a in runner.arcs if a.name == arc_name)
    state = arc.side_states[0]
    tag = "a" if arcdefs.output_edges(arc.sense)[0] == out_edge else "b"
    batch = []
    for factor in SCALES:
        for run in arcdefs.points(info, arc, state, [point], runner.corner.vdd, runner.span):
            if run.key[-1] != tag:
                continue
            run.params.update({scale_parameter(d["name"]): factor for d in shifted})
            run.key = run.key + (factor,)
            batch.append(run)
    results = Ngspice(Path(build) / "runs" / "whole" / cells.short(name), jobs).run(
        "cell.sp", fields, batch, label=f"whole-table scaling {cells.short(name)}")
    delays = []
    for run in batch:
        result = results[run.key]
        if not result.ok:
            raise StepError(STEP, name, f"{arc_name} {out_edge} at whole-table scale {run.key[-1]}: {result.error}")
        delays.append(result.values[f"delay_{tag}"] * 1e9)
    return arcdefs.state_label(state), delays


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

NAMED_CASE = ("sky130_fd_sc_hd__a21boi_1_b006", "A1-Y", "fall", (1.5, 0.0005))
HISTOGRAM_PCT = (-10, -5, -2, -1, 0, 1, 2, 5, 10, 20, 50, 100)


def sample_points(cell, corner_name="tt"):
    """The four corners and the middle entry of each output's frozen grid."""
    from egret.characterise.grid import cell_grids
    found = {}
    for pin, (index_1, index_2) in cell_grids(paths.grids(corner_name), cell).items():
        middle = (index_1[len(index_1) // 2], index_2[len(index_2) // 2])
        found[pin] = [(index_1[0], index_2[0]), (index_1[0], index_2[-1]), (index_1[-1], index_2[0]),
                      (index_1[-1], index_2[-1]), middle]
    return found


def all_points(cell, corner_name="tt"):
    from egret.characterise.grid import cell_grids
    return {pin: [(x, y) for x in index_1 for y in index_2]
            for pin, (index_1, index_2) in cell_grids(paths.grids(corner_name), cell).items()}


def change_histogram(aged_tables, fresh_tables):
    """Counts of (aged - fresh) / fresh in percent per output edge, over every delay entry."""
    fresh_arcs = _keyed(fresh_tables, "arcs")
    counts = {}
    for key, arc in _keyed(aged_tables, "arcs").items():
        other = fresh_arcs.get(key)
        if other is None:
            raise EgretError(f"arc {arc['related_pin']}-{arc['pin']} ({arc['timing_sense']}) "
                             f"is not in the fresh tables")
        for edge in ("rise", "fall"):
            bins = counts.setdefault(edge, [0] * (len(HISTOGRAM_PCT) + 1))
            if f"cell_{edge}" not in arc:
                continue
            for row, reference_row in zip(arc[f"cell_{edge}"], other[f"cell_{edge}"]):
                for value, reference in zip(row, reference_row):
                    change = (value - reference) / abs(reference) * 100
                    index = sum(1 for bound in HISTOGRAM_PCT if change >= bound)
                    bins[index] += 1
    return counts


def _histogram_labels():
    bounds = HISTOGRAM_PCT
    labels = [f"below {bounds[0]}"]
    labels += [f"{low} to {high}" for low, high in zip(bounds, bounds[1:])]
    return labels + [f"{bounds[-1]} and above"]


def _table(title, header, rows):
    cells_text = [[str(value) for value in row] for row in [header] + rows]
    widths = [max(len(row[column]) for row in cells_text) for column in range(len(header))]
    rule = "   " + "  ".join("=" * width for width in widths)

    def line(row):
        return ("   " + "  ".join(value.ljust(width) for value, width in zip(row, widths))).rstrip()

    return [f".. table:: {title}", "", rule, line(cells_text[0]), rule] + \
        [line(row) for row in cells_text[1:]] + [rule, ""]


def report_text(run, zero, monotonic, whole, histograms, law_name="law1", table_path=None):
    if not histograms:
        raise EgretError("no committed bin to count the change of")
    lines = [
        ".. " + "-" * 75,
        ".. aged.rst  Invariants and ageing change of the aged bins",
        ".. " + "-" * 75,
        "",
        f".. Generated by {run}. Rewrite it with that command.",
        "",
        "=" * 40,
        "egret-aging: aged bins and invariants",
        "=" * 40,
        "",
        "The aged bins shift each transistor's threshold by the table of law "
        f"{law_name} ({paths.shown(laws.table_path(law_name, table_path))}), which is a stated assumption",
        "and not a calibrated model, because the kits carry no BTI data. This report",
        f"was written by ``{run}``.",
        "",
        "1 Zero shift",
        "============",
        "",
        "A bin written with the all-zero table must reproduce the fresh tables of",
        f"the same build within {ZERO_FRACTION:.1%} or {ZERO_FLOOR_NS * 1e3:g} ps at every entry of every table. "
        "Table 1 gives the result.",
        "",
    ]
    rows = []
    for name, entries in zero.items():
        worst = max(entries, key=lambda row: abs(row["aged"] - row["fresh"]))
        rows.append([name, len(entries), sum(1 for row in entries if row["excess"] > 0),
                     f"{abs(worst['aged'] - worst['fresh']) * 1e3:.4f}", worst["table"]])
    lines += _table("Zero shift against the fresh tables",
                    ["Bin", "Entries", "Past the bound", "Worst difference (ps)", "In table"], rows)

    lines += [
        "2 Delay against the shift, per edge",
        "===================================",
        "",
        "For each arc, side state and output edge, the shifts of the devices that",
        "conduct that edge are scaled by " + ", ".join(f"{s:g}" for s in SCALES) +
        " with the others held, and no delay may fall.",
        "The devices that conduct an edge are those on a path of conducting channels",
        "from the output to the rail it ends at, and the devices that conduct the edge",
        "of any such device's gate net. Table 2 gives the result.",
        "",
    ]
    rows = []
    for (name, points_label), entries in monotonic.items():
        cases = {(row["arc"], row["state"], row["edge"]) for row in entries}
        idle = {(row["arc"], row["state"], row["edge"]) for row in entries if not row["exercised"]}
        falling = [row for row in entries if row["falls"]]
        rows.append([name, points_label, len(cases), len(idle), len(entries), len(falling)])
    lines += _table("Per-edge scaling", ["Bin", "Points", "Arc edges and states", "Not exercised",
                                         "Delays checked", "Falls"], rows)
    lines += ["An arc edge is not exercised where every device that conducts it has a zero",
              "shift in the bin, so that its four scales give the same netlist. Transitions",
              "and pin capacitance are not gated by this check, because a slower device can",
              "legitimately narrow an output transition.", ""]
    for (name, _), entries in monotonic.items():
        for row in entries:
            if row["falls"]:
                lines += [f"* {name} {row['arc']} {row['edge']} ({row['state']}) at {row['slew_ns']:g} ns, "
                          f"{row['load_pf']:g} pF: " + ", ".join(f"{d * 1e3:.3f}" for d in row["delays_ns"]) + " ps"]
    lines += [""]

    name, arc_name, edge, point = NAMED_CASE
    number = 3
    if whole is not None:
        state, delays = whole
        lines += [
            f"{number} Whole-table scaling",
            "=" * (len(str(number)) + 20),
            "",
            "Scaling every shift of a bin together is not expected to slow every edge.",
            f"For {name} {arc_name.replace('-', ' to ')} {edge} ({state}) at {point[0]:g} ns and "
            f"{point[1] * 1e3:g} fF the delay is",
            ", ".join(f"{d * 1e3:.2f} ps" for d in delays) + " at scales " +
            ", ".join(f"{s:g}" for s in SCALES) + ". The shifted pfets turn off sooner and fight",
            "the pull-down less, which is physics and not a fault, so the invariant of",
            "section 2 is checked per edge.",
            "",
        ]
        number += 1
    lines += [
        f"{number} Change from the fresh cell",
        "=" * (len(str(number)) + 27),
        "",
    ]
    lines += ["Table 3 counts the delay entries of each committed bin by their change from",
              "the fresh entry, in percent, per output edge.", ""]
    header = ["Change (%)"] + [f"{cells.short(n)} {e}" for n in histograms for e in ("rise", "fall")]
    rows = []
    for index, label in enumerate(_histogram_labels()):
        rows.append([label] + [histograms[n][e][index] for n in histograms for e in ("rise", "fall")])
    lines += _table("Delay change from fresh", header, rows)
    return "\n".join(_wrapped(lines)).rstrip("\n") + "\n"


def _wrapped(lines):
    """Prose lines folded to 79 columns; tables, titles and comments kept as they are."""
    import textwrap
    found = []
    for line in lines:
        if len(line) <= 79 or line.startswith((" ", "..", "=", "*")):
            found.append(line)
        else:
            found.extend(textwrap.wrap(line, 79, break_on_hyphens=False))
    return found


def main(argv=None):
    import argparse
    import datetime
    import sys
    from egret.errors import run_step

    parser = argparse.ArgumentParser(prog="python3 -m egret.aged.invariants")
    parser.add_argument("--zero", nargs="*", default=[], help="bins for the zero-shift check")
    parser.add_argument("--monotonic", nargs="*", default=[], help="bins for the per-edge check")
    parser.add_argument("--points", choices=("sample", "all"), default="sample")
    parser.add_argument("--whole", action="store_true", help="also the named whole-table case")
    parser.add_argument("--report", type=Path, default=None)
    parser.add_argument("--corner", default="tt")
    laws.add_options(parser)
    parser.add_argument("--build", type=Path, default=paths.BUILD)
    parser.add_argument("--jobs", type=int, default=None)
    args = parser.parse_args(argv)
    failed = []

    def step():
        started = time.time()
        get_corner(args.corner)
        laws.load(args.law, args.shift_table)
        zero = {}
        for name in args.zero:
            zero[name] = zero_check(name, args.build, args.jobs, args.corner)
            bad = [row for row in zero[name] if row["excess"] > 0]
            worst = max(abs(row["aged"] - row["fresh"]) for row in zero[name]) * 1e3
            print(f"zero shift {cells.short(name)}: {len(zero[name])} entries, {len(bad)} past the bound, "
                  f"worst {worst:.4f} ps", flush=True)
            if bad:
                failed.append(f"zero shift {name}: {bad[0]['table']} [{bad[0]['i']}][{bad[0]['j']}] "
                              f"{bad[0]['aged']:.6f} ns against fresh {bad[0]['fresh']:.6f} ns")
        monotonic = {}
        for name in args.monotonic:
            cell, _ = levels.parse_aged_name(name)
            chosen = sample_points(cell, args.corner) if args.points == "sample" else all_points(cell, args.corner)
            rows = monotonic_check(name, chosen, args.build, args.jobs, args.law, args.corner,
                                   table_path=args.shift_table)
            monotonic[(name, args.points)] = rows
            bad = [row for row in rows if row["falls"]]
            print(f"per-edge scaling {cells.short(name)}: {len(rows)} delays at "
                  f"{sum(len(points) for points in chosen.values())} points, "
                  f"{len(bad)} fall", flush=True)
            for row in bad:
                failed.append(f"{name} {row['arc']} {row['edge']} ({row['state']}) at {row['slew_ns']:g} ns, "
                              f"{row['load_pf']:g} pF falls: {row['delays_ns']}")
        whole = None
        if args.whole:
            name, arc_name, edge, point = NAMED_CASE
            whole = whole_table_delays(name, arc_name, edge, point, args.build, args.jobs, args.law, args.corner,
                                       table_path=args.shift_table)
            print(f"whole-table scaling {cells.short(name)} {arc_name} {edge}: "
                  + ", ".join(f"{d * 1e3:.2f} ps" for d in whole[1]), flush=True)
        if args.report:
            histograms = {}
            for path in sorted((paths.LIB / args.corner / args.law).glob("*.json")):
                aged = json.loads(path.read_text())
                fresh = json.loads(paths.committed_tables(args.corner, aged["base_cell"]).read_text())
                histograms[aged["cell"]] = change_histogram(aged, fresh)
            if not histograms:
                raise StepError(STEP, args.law, f"no committed bin under {paths.shown(paths.LIB / args.corner / args.law)}, "
                                                f"so the report would count no change")
            run = "python3 -m egret.aged.invariants " + " ".join(argv if argv is not None else sys.argv[1:])
            run += f" (on {datetime.date.today().isoformat()}, {time.time() - started:.0f} s)"
            text = report_text(run, zero, monotonic, whole, histograms, args.law, args.shift_table)
            temporary = args.report.with_name(args.report.name + ".part")
            temporary.write_text(text)
            os.replace(temporary, args.report)
        if failed:
            raise StepError(STEP, "invariants", "; ".join(failed[:5]) + (f" and {len(failed) - 5} more"
                                                                         if len(failed) > 5 else ""))

    return run_step(step)


if __name__ == "__main__":
    raise SystemExit(main())
