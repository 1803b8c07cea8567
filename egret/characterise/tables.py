# ---------------------------------------------------------------------------
# tables.py  Delay, slew and capacitance tables of one cell
# ---------------------------------------------------------------------------

import json
import os
from pathlib import Path

from egret import cells, kit, paths
from egret.characterise import arcs as arcdefs
from egret.characterise.engine import Ngspice, workers
from egret.corners import corner as get_corner
from egret.errors import EgretError, StepError

STEP = "characterise"

# capacitance point: the grid slew nearest this, at the smallest load
CAPACITANCE_SLEW_NS = 0.1


def _key(value):
    return float(f"{value:.9g}")


def open_netlist(cell, view, build, netlist=None, subckt=None):
    """Path, subcircuit name and ports of the netlist that a runner simulates.

    The default is the cell's extracted netlist of the view; a missing or
    garbled netlist fails naming the subcircuit.
    """
    subckt = subckt or cell
    path = Path(netlist) if netlist else paths.extracted(view, cell, Path(build))
    if not path.is_file():
        raise StepError(STEP, subckt, f"netlist missing: {path}")
    try:
        ports = kit.read_subckt(path.read_text(), subckt)[0]
    except EgretError as error:
        raise StepError(STEP, subckt, f"garbled netlist {path}: {error}") from None
    return path, subckt, ports


def kit_setup(cell, corner_name):
    """Input ramp span and model file of the corner, read from the kit."""
    try:
        span = arcdefs.ramp_span(corner_name)
        arcdefs.thresholds(corner_name)
        return span, kit.models()
    except EgretError as error:
        raise StepError(STEP, cell, str(error)) from None


class CellRunner:
    """ngspice runs of every arc and side state of one cell at any (slew, load) points."""

    def __init__(self, cell, corner_name="tt", view="c", build=paths.BUILD, jobs=None, job="characterise",
                 netlist=None, subckt=None):
        self.cell = cell
        self.info = cells.get(cell)
        self.corner = get_corner(corner_name)
        self.view = view
        self.build = Path(build)
        self.netlist, self.subckt, self.ports = open_netlist(cell, view, self.build, netlist, subckt)
        self.span, self.models = kit_setup(cell, corner_name)
        self.arcs = cells.arcs(self.info)
        self.jobs = jobs
        self.job = job
        self.runs = 0

    def measure(self, grids):
        """Per point, per arc and output edge, the slowest side state's delay and the largest slew (ns).

        grids maps each output pin to its (slew ns, load pF) points, and an arc
        runs on the points of its own output. Also gives per arc, state and
        point the input charge (C) of each edge.
        """
        grids = {pin: [(_key(x), _key(y)) for x, y in points] for pin, points in grids.items()}
        unknown = sorted(set(grids) - set(self.info.outputs))
        if unknown:
            raise StepError(STEP, self.subckt, f"no output pin {', '.join(unknown)}")
        arcs = [arc for arc in self.arcs if arc.pin in grids]
        fields = arcdefs.deck_fields(self.info, self.corner, self.netlist, self.ports, self.span, self.subckt)
        batch = []
        for arc in arcs:
            for state in arc.side_states:
                batch += arcdefs.points(self.info, arc, state, grids[arc.pin], self.corner.vdd, self.span)
        folder = self.build / "runs" / self.job / cells.short(self.subckt)
        print(f"{cells.short(self.subckt)}: {len(batch)} runs on {self.jobs or workers()} workers", flush=True)
        results = Ngspice(folder, self.jobs).run("cell.sp", fields, batch)
        self.runs += len(batch)

        table = {}
        charges = {}
        for arc in arcs:
            for x, y in grids[arc.pin]:
                by_edge = {"rise": {}, "fall": {}}
                for state in arc.side_states:
                    where = (f"{arc.name} ({arcdefs.state_label(state) or 'no side pins'}) "
                             f"at slew {x:g} ns, load {y:g} pF")
                    values = {}
                    for tag, in_edge in arcdefs.EDGES:
                        result = results[(arc.name, state, x, y, tag)]
                        if not result.ok:
                            raise StepError(STEP, self.subckt, f"{where}, input {in_edge}: {result.error}")
                        values.update(result.values)
                    try:
                        edges = arcdefs.edge_values(values, arc.sense, self.corner.vdd)
                    except EgretError as error:
                        raise StepError(STEP, self.subckt, f"{where}: {error}") from None
                    for edge in ("rise", "fall"):
                        by_edge[edge][state] = edges[edge]
                    charges[(arc.name, state, x, y)] = (edges["charge_rise"], edges["charge_fall"])
                for edge in ("rise", "fall"):
                    state, slew_state, entry = arcdefs.worst(by_edge[edge])
                    table[(arc.name, edge, x, y)] = {"delay": entry["delay"] * 1e9,
                                                     "slew": entry["slew"] * 1e9,
                                                     "state": arcdefs.state_label(state),
                                                     "slew_state": arcdefs.state_label(slew_state)}
        return table, charges


def capacitance(runner, grids, charges):
    """Input pins with their capacitance (pF) from the charge over a full swing.

    Each pin is averaged over the distinct side states of all its arcs, each
    state taken from the first arc that runs it, at the grid slew nearest
    CAPACITANCE_SLEW_NS and the smallest load of that arc's output grid. A
    settled swing draws a charge set by the two DC states alone, so the load
    on the outputs does not enter.
    """
    vdd = runner.corner.vdd
    pins = {}
    for pin in runner.info.inputs:
        taken = {}
        for arc in runner.arcs:
            if arc.related_pin != pin:
                continue
            index_1, index_2 = grids[arc.pin]
            point = (min(index_1, key=lambda v: abs(v - CAPACITANCE_SLEW_NS)), index_2[0])
            for state in arc.side_states:
                taken.setdefault(arcdefs.state_label(state), (charges[(arc.name, state, *point)], arc.name, point))
        if not taken:
            raise StepError(STEP, runner.subckt, f"input {pin} has no arc to measure its capacitance on")
        rises = [charge[0] for charge, _, _ in taken.values()]
        falls = [charge[1] for charge, _, _ in taken.values()]
        pins[pin] = {"direction": "input",
                     "rise_capacitance": sum(rises) / len(rises) / vdd * 1e12,
                     "fall_capacitance": sum(falls) / len(falls) / vdd * 1e12,
                     "capacitance_point": {label: {"arc": arc, "slew_ns": x, "load_pf": y}
                                           for label, (_, arc, (x, y)) in sorted(taken.items())}}
    return pins


def build_tables(cell, grids, corner_name="tt", view="c", build=paths.BUILD, jobs=None,
                 job="characterise", law=paths.FRESH, aged_cell=None):
    """Tables of a fresh cell, or of one aged bin (law and aged_cell) from its aged netlist.

    grids maps each output pin to its frozen (index_1, index_2).
    """
    netlist = record = None
    if law != paths.FRESH:
        netlist = paths.aged_netlist(corner_name, view, law, aged_cell, build)
        try:
            record = json.loads(netlist.with_suffix(".json").read_text())
        except (OSError, ValueError) as error:
            raise StepError(STEP, aged_cell, f"no readable record beside {netlist}: {error}") from None
    grids = {pin: ([_key(v) for v in index_1], [_key(v) for v in index_2])
             for pin, (index_1, index_2) in grids.items()}
    info = cells.get(cell)
    missing = sorted(set(info.outputs) - set(grids))
    if missing:
        raise StepError(STEP, aged_cell or cell, f"no frozen grid for output {', '.join(missing)}")

    if info.notes == "sequential":
        from egret.characterise.sequential import sequential_tables
        (pin,) = info.outputs
        part = sequential_tables(cell, *grids[pin], corner_name, view, build, jobs, job, netlist, aged_cell)
    else:
        part = _combinational(cell, grids, corner_name, view, build, jobs, job, netlist, aged_cell)

    identity = {"cell": cell, "law": paths.FRESH}
    if record is not None:
        identity = {"cell": aged_cell, "base_cell": cell, "law": law, "digits": record["digits"],
                    "shift_table": record["shift_table"]}
    return {
        "generator": "egret.characterise",
        **identity, "corner": corner_name, "view": view,
        "units": {"time": "ns", "capacitance": "pF"},
        **part,
    }


def _combinational(cell, grids, corner_name, view, build, jobs, job, netlist, aged_cell):
    runner = CellRunner(cell, corner_name, view, build, jobs, job, netlist, aged_cell)
    table, charges = runner.measure({pin: [(x, y) for x in index_1 for y in index_2]
                                     for pin, (index_1, index_2) in grids.items()})

    pins = capacitance(runner, grids, charges)
    for pin, function in runner.info.outputs.items():
        pins[pin] = {"direction": "output", "function": function}

    arc_tables = []
    for arc in runner.arcs:
        index_1, index_2 = grids[arc.pin]
        entry = {"related_pin": arc.related_pin, "pin": arc.pin, "timing_sense": arc.sense,
                 "timing_type": "combinational", "index_1": index_1, "index_2": index_2}
        for edge in ("rise", "fall"):
            entry[f"cell_{edge}"] = [[table[(arc.name, edge, x, y)]["delay"] for y in index_2]
                                     for x in index_1]
            entry[f"{edge}_transition"] = [[table[(arc.name, edge, x, y)]["slew"] for y in index_2]
                                           for x in index_1]
            for field, key in (("states", "state"), ("slew_states", "slew_state")):
                entry[f"{edge}_{field}"] = sorted({table[(arc.name, edge, x, y)][key]
                                                   for x in index_1 for y in index_2})
        arc_tables.append(entry)
    return {"pins": pins, "arcs": arc_tables, "runs": runner.runs}


def write_json(data, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".part")
    temporary.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    os.replace(temporary, path)
