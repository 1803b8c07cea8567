# ---------------------------------------------------------------------------
# operating.py  Table DC operating points against ngspice .op
# ---------------------------------------------------------------------------

import argparse
import datetime
import itertools
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from egret import cells, corners, kit, paths
from egret.characterise import arcs as arcdefs
from egret.characterise.engine import Measure, Ngspice, Point
from egret.devices import SERVED, dc, geometry, report
from egret.errors import EgretError, StepError, run_step

STEP = "operating"
JOB  = "operating"
SECTION = 1

LIMIT_V     = 1e-3      # node voltage against ngspice .op
GMIN        = 1e-12     # the decks' gmin
GMIN_FACTOR = 10        # the second ngspice run, for nodes set by gmin

# one committed bin of each cell
BINS = {
    "sky130_fd_sc_hd__a21boi_1": "sky130_fd_sc_hd__a21boi_1_b336",
    "sky130_fd_sc_hd__nor3_4":   "sky130_fd_sc_hd__nor3_4_b330",
    "sky130_fd_sc_hd__mux2i_2":  "sky130_fd_sc_hd__mux2i_2_b333",
    "sky130_fd_sc_hd__ha_2":     "sky130_fd_sc_hd__ha_2_b33",
    "sky130_fd_sc_hd__dfrtp_1":  "sky130_fd_sc_hd__dfrtp_1_b36",
}

# a sequential cell is held in reset, so it has one operating point a vector
HELD = {"RESET_B": 0}


@dataclass(frozen=True)
class Case:
    cell: str
    view: str
    name: str          # subcircuit: the cell or its bin
    netlist: Path

    @property
    def label(self):
        return f"{cells.short(self.name)} {self.view}"


def cases(names, views, build=paths.BUILD, corner_name="tt", law="law1"):
    found = []
    for cell in names:
        for view in views:
            found.append(Case(cell, view, cell, paths.extracted(view, cell, build)))
        aged = BINS.get(cell)
        if aged is None:
            raise EgretError(f"no committed bin is named for {cell}")
        found.append(Case(cell, "c", aged, paths.aged_netlist(corner_name, "c", law, aged, build)))
    for case in found:
        if not case.netlist.is_file():
            raise StepError(STEP, case.name, f"netlist missing: {paths.shown(case.netlist)}")
    return found


def served_cases(build=paths.BUILD, corner_name="tt", law="law1"):
    """The served cells and views, and the committed bin of each served cell."""
    found, seen = [], set()
    for cell, view in SERVED:
        found.append(Case(cell, view, cell, paths.extracted(view, cell, build)))
        if cell not in seen:
            seen.add(cell)
            found.append(Case(cell, "c", BINS[cell], paths.aged_netlist(corner_name, "c", law, BINS[cell], build)))
    for case in found:
        if not case.netlist.is_file():
            raise StepError(STEP, case.name, f"netlist missing: {paths.shown(case.netlist)}")
    return found


def vectors(cell):
    """Input vectors (0 and 1 in input order); a sequential cell's held pins keep their level."""
    info = cells.get(cell)
    free = [pin for pin in info.inputs if not (info.notes == "sequential" and pin in HELD)]
    found = []
    for bits in itertools.product((0, 1), repeat=len(free)):
        levels = dict(zip(free, bits))
        found.append(tuple(levels.get(pin, HELD.get(pin)) for pin in info.inputs))
    return found


# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------

def conducting(circuit, volts, vdd):
    """Devices whose gate drive passes half the supply at one solution."""
    on = []
    for device in circuit.devices:
        gate = volts[device.gate] + device.geometry.sign * device.offset
        drain, source = volts[device.drain], volts[device.source]
        drive = gate - min(drain, source) if device.geometry.sign > 0 else max(drain, source) - gate
        on.append(drive > vdd / 2)
    return on


def rail_paths(circuit, volts, vdd):
    """Nodes joined to a rail through resistors and conducting devices."""
    links = {}
    for a, b, _ in circuit.resistors:
        links.setdefault(a, set()).add(b)
        links.setdefault(b, set()).add(a)
    for device, on in zip(circuit.devices, conducting(circuit, volts, vdd)):
        if on:
            a, b = device.inner_drain, device.inner_source
            links.setdefault(a, set()).add(b)
            links.setdefault(b, set()).add(a)
    rails = [circuit.nodes.index(name) for name in ("VPWR", "VGND")]
    reached, frontier = set(rails), list(rails)
    while frontier:
        node = frontier.pop()
        for other in links.get(node, ()):
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    return reached


def judge(table, spice, spice_gmin, path):
    """Verdict of one node: pass, gmin (a node set by gmin) or miss."""
    for value in (table, spice, spice_gmin):
        if not np.isfinite(value):
            raise EgretError(f"node voltage {value!r} is not a finite number")
    miss = table - spice
    moved = spice_gmin - spice
    if abs(miss) <= LIMIT_V:
        verdict = "pass"
    elif not path and abs(moved) > abs(miss):
        verdict = "gmin"
    else:
        verdict = "miss"
    return {"table": table, "spice": spice, "spice_gmin": spice_gmin, "miss": miss, "moved": moved,
            "path": path, "verdict": verdict}


def worst(rows):
    """Row of the largest miss; a tie keeps the first."""
    found = None
    for row in rows:
        if found is None or abs(row["miss"]) > abs(found["miss"]):
            found = row
    return found


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def compared_nodes(circuit):
    return [name for number, name in enumerate(circuit.nodes)
            if number not in circuit.fixed and ":" not in name]


def _reader(names):
    lowered = {name.lower(): f"n{number}" for number, name in enumerate(names)}

    def read(line):
        head, _, value = line.partition("=")
        name = head.strip().lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        name = name.removeprefix("xdut.")
        return (lowered[name], value.strip()) if name in lowered else None
    return read


def spice_points(case, circuit, corner_name, gmin, build, jobs):
    """ngspice .op of every vector: {vector: {node: volts}}."""
    info = cells.get(case.cell)
    corner = corners.corner(corner_name)
    names = compared_nodes(circuit)
    ports, _ = kit.read_subckt(case.netlist.read_text(), case.name)
    sources = [f".param {' '.join(f'v_{pin.lower()}=0' for pin in info.inputs)}"]
    sources += [f"Vin_{pin.lower()} {pin} 0 {{v_{pin.lower()}}}" for pin in info.inputs]
    fields = {"cell": case.name, "models": str(kit.models()), "process": corner.process,
              "netlist": str(case.netlist.resolve()), "temp": f"{corner.temp:g}", "vdd": f"{corner.vdd:g}",
              "input_sources": "\n".join(sources), "ports": arcdefs.port_map(ports),
              "options": f".option gmin={gmin:g}"}
    points = []
    for vector in vectors(case.cell):
        params = {f"v_{pin.lower()}": corner.vdd * bit for pin, bit in zip(info.inputs, vector)}
        # a port is a node of the deck, an inner net one of the instance
        measures = [Measure(f"n{number}", f"print v({name})" if name in ports else f"print v(xdut.{name})")
                    for number, name in enumerate(names)]
        points.append(Point(key=vector, params=params, tstop=0, tstep=0, measures=measures, analysis="op"))
    folder = Path(build) / "runs" / JOB / f"{cells.short(case.name)}_{case.view}_{gmin:g}"
    results = Ngspice(folder, jobs).run("op.sp", fields, points, reader=_reader(names),
                                        label=f"{case.label} gmin {gmin:g}")
    out = {}
    for vector, result in results.items():
        if not result.ok:
            raise StepError(STEP, case.name, f"ngspice .op at {vector}: {result.error}")
        out[vector] = {name: result.values[f"n{number}"] for number, name in enumerate(names)}
    return out


def check_case(case, models, corner_name="tt", build=paths.BUILD, jobs=None):
    info = cells.get(case.cell)
    corner = corners.corner(corner_name)
    circuit = dc.read_circuit(case.netlist.read_text(), case.name, info.inputs, models.resistances)
    solver = dc.Solver(circuit, models)
    chosen = vectors(case.cell)
    started = time.time()
    solution = solver.operating_point(dc.vector_levels(circuit, info.inputs, chosen, corner.vdd))
    seconds = time.time() - started
    spice = spice_points(case, circuit, corner_name, GMIN, build, jobs)
    moved = spice_points(case, circuit, corner_name, GMIN * GMIN_FACTOR, build, jobs)
    rows, failed = [], []
    for number, vector in enumerate(chosen):
        if not solution.converged[number]:
            failed.append((vector, solution.reason[number]))
            continue
        volts = solution.volts[number]
        # paths to a rail are judged at ngspice's solution, not at the one under test
        theirs = volts.copy()
        for name, value in spice[vector].items():
            theirs[circuit.nodes.index(name)] = value
        reached = rail_paths(circuit, theirs, corner.vdd)
        for name in compared_nodes(circuit):
            node = circuit.nodes.index(name)
            row = judge(volts[node], spice[vector][name], moved[vector][name], node in reached)
            rows.append({**row, "node": name, "vector": vector})
    return {"case": case, "rows": rows, "failed": failed, "vectors": len(chosen), "seconds": seconds,
            "iterations": int(solution.iterations.max())}


def needed_keys(case_list, build=paths.BUILD):
    return geometry.cell_keys(sorted({case.cell for case in case_list}), build)


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def _vector_text(cell, vector):
    return " ".join(f"{pin}={bit}" for pin, bit in zip(cells.get(cell).inputs, vector))


def report_text(run, results, corner_name):
    from egret.aged.invariants import _wrapped
    lines = [f"Run: ``{run}``.", "",
             f"Every extracted netlist below was solved by Newton on the device tables of corner {corner_name} "
             f"(modified nodal analysis of the transistors, their series resistors, junctions with gmin across "
             f"each, and the view's resistors) and compared node by node with ngspice .op on the same netlist, "
             f"for every input vector (dfrtp_1 with RESET_B low). A node passes within "
             f"{LIMIT_V * 1e3:g} mV. A node that misses passes as set by gmin only where it has no path to a "
             f"rail through resistors and conducting devices at ngspice's solution and ngspice's own value moves by more than its "
             f"miss when gmin is raised tenfold to {GMIN * GMIN_FACTOR:g} S. A vector converges when no node "
             f"moves by more than {dc.CONVERGED_V * 1e6:g} uV and no free node is left with more than "
             f"{dc.RESIDUAL_A:g} A. One that does not converge within {dc.ITERATIONS} Newton iterations, and "
             f"again along a ramp of {dc.RAMP_STEPS} steps, is a failed vector. Table 1 gives each netlist.", "",
             ".. list-table:: Table DC operating points against ngspice .op", "   :header-rows: 1", "",
             "   * - Netlist", "     - Vectors", "     - Nodes compared", "     - Worst miss (mV)",
             "     - Set by gmin", "     - Misses", "     - Failed vectors"]
    for result in results:
        rows = result["rows"]
        top = worst(rows)
        where = f"{top['miss'] * 1e3:+.3f} ({top['node']}, {_vector_text(result['case'].cell, top['vector'])})" \
            if top else "none"
        lines += [f"   * - {result['case'].label}", f"     - {result['vectors']}", f"     - {len(rows)}",
                  f"     - {where}", f"     - {sum(r['verdict'] == 'gmin' for r in rows)}",
                  f"     - {sum(r['verdict'] == 'miss' for r in rows)}", f"     - {len(result['failed'])}"]
    lines += [""]
    gmin_rows = [(result, row) for result in results for row in result["rows"] if row["verdict"] == "gmin"]
    if gmin_rows:
        lines += ["The nodes set by gmin, with the table's miss and ngspice's move under the tenfold gmin:", ""]
        lines += [f"* {result['case'].label} {row['node']} at {_vector_text(result['case'].cell, row['vector'])}: "
                  f"table {row['table'] * 1e3:.3f} mV, ngspice {row['spice'] * 1e3:.3f} mV, miss "
                  f"{row['miss'] * 1e3:+.3f} mV, move {row['moved'] * 1e3:+.3f} mV"
                  for result, row in gmin_rows]
    else:
        lines += ["No node is set by gmin."]
    misses = [(result, row) for result in results for row in result["rows"] if row["verdict"] == "miss"]
    failed = [(result, item) for result in results for item in result["failed"]]
    lines += [""]
    if misses or failed:
        lines += ["Misses and failed vectors:", ""]
        lines += [f"* {result['case'].label} {row['node']} at {_vector_text(result['case'].cell, row['vector'])}: "
                  f"miss {row['miss'] * 1e3:+.3f} mV, move {row['moved'] * 1e3:+.3f} mV"
                  + (", path to a rail" if row["path"] else "") for result, row in misses]
        lines += [f"* {result['case'].label} at {_vector_text(result['case'].cell, vector)}: {reason}"
                  for result, (vector, reason) in failed]
    else:
        lines += ["No node misses and every vector converges."]
    return "\n".join(_wrapped(lines)).rstrip("\n") + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m egret.devices.operating",
                                     description="Table DC operating points against ngspice .op")
    parser.add_argument("cells", nargs="*", default=None)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--views", nargs="+", default=list(paths.VIEWS), choices=paths.VIEWS)
    parser.add_argument("--served", action="store_true",
                        help="the cells and views that the solver serves, with their bins, in place of cells")
    parser.add_argument("--report", type=Path, default=None)
    parser.add_argument("--build", type=Path, default=paths.BUILD)
    parser.add_argument("--jobs", type=int, default=None)
    args = parser.parse_args(argv)
    if args.served and args.cells:
        parser.error("--served takes no cells")
    names = args.cells or list(BINS)

    def step():
        started = time.time()
        corners.corner(args.corner)
        for cell in names:
            cells.get(cell)
        if args.served:
            case_list = served_cases(args.build, args.corner)
        else:
            case_list = cases(names, args.views, args.build, args.corner)
        models = dc.Models(args.corner, needed_keys(case_list, args.build), args.build)
        results = []
        for number, case in enumerate(case_list, 1):
            result = check_case(case, models, args.corner, args.build, args.jobs)
            results.append(result)
            top = worst(result["rows"])
            print(f"{STEP}: {case.label}: {result['vectors']} vectors, {len(result['rows'])} nodes, worst "
                  + (f"{top['miss'] * 1e3:+.3f} mV at {top['node']}" if top else "none")
                  + f", {sum(r['verdict'] == 'gmin' for r in result['rows'])} set by gmin, "
                  f"{sum(r['verdict'] == 'miss' for r in result['rows'])} misses, "
                  f"{len(result['failed'])} failed vectors ({number} of {len(case_list)})", flush=True)
        if args.report:
            command = "python3 -m egret.devices.operating " + " ".join(argv if argv is not None else sys.argv[1:])
            run = f"{command} (on {datetime.date.today().isoformat()}, {time.time() - started:.0f} s)"
            report.write_section(args.report, SECTION, report_text(run, results, args.corner))
        bad = sum(sum(r["verdict"] == "miss" for r in result["rows"]) + len(result["failed"]) for result in results)
        if bad:
            raise StepError(STEP, "cells", f"{bad} node misses or failed vectors (see the lines above)")

    return run_step(step)


if __name__ == "__main__":
    raise SystemExit(main())
