# ---------------------------------------------------------------------------
# tables.py  Delay, slew and capacitance tables of one cell
# ---------------------------------------------------------------------------

import json
import os
from pathlib import Path

from egret import cells, kit, paths
from egret.characterise import arcs as arcdefs
from egret.characterise.engine import Ngspice
from egret.corners import corner as get_corner
from egret.errors import EgretError, StepError

STEP = "characterise"

# capacitance point: the grid slew nearest this, at the smallest load
CAPACITANCE_SLEW_NS = 0.1


def _key(value):
    return float(f"{value:.9g}")


class CellRunner:
    """ngspice runs of every arc and side state of one cell at any (slew, load) points."""

    def __init__(self, cell, corner_name="tt", view="c", build=paths.BUILD, jobs=None, job="characterise",
                 netlist=None, subckt=None):
        self.cell = cell
        self.info = cells.get(cell)
        self.corner = get_corner(corner_name)
        self.view = view
        self.build = Path(build)
        self.subckt = subckt or cell
        self.netlist = Path(netlist) if netlist else paths.extracted(view, cell, self.build)
        if not self.netlist.is_file():
            raise StepError(STEP, self.subckt, f"netlist missing: {self.netlist}")
        try:
            self.ports = kit.read_subckt(self.netlist.read_text(), self.subckt)[0]
        except EgretError as error:
            raise StepError(STEP, self.subckt, f"garbled netlist {self.netlist}: {error}") from None
        try:
            self.span = arcdefs.ramp_span(corner_name)
            arcdefs.thresholds(corner_name)
            self.models = kit.models()
        except EgretError as error:
            raise StepError(STEP, cell, str(error)) from None
        self.arcs = cells.arcs(self.info)
        self.jobs = jobs
        self.job = job
        self.runs = 0

    def measure(self, grid_points):
        """Per point, per arc and output edge, the slowest side state's delay and slew (ns).

        Also gives per arc, state and point the input charge (C) of each edge.
        """
        grid_points = [(_key(x), _key(y)) for x, y in grid_points]
        fields = arcdefs.deck_fields(self.info, self.corner, self.netlist, self.ports, self.span, self.subckt)
        batch = []
        for arc in self.arcs:
            for state in arc.side_states:
                batch += arcdefs.points(self.info, arc, state, grid_points, self.corner.vdd, self.span)
        folder = self.build / "runs" / self.job / cells.short(self.subckt)
        results = Ngspice(folder, self.jobs).run("cell.sp", fields, batch)
        self.runs += len(batch)

        table = {}
        charges = {}
        for arc in self.arcs:
            for x, y in grid_points:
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
                    state, entry = arcdefs.slowest(by_edge[edge])
                    table[(arc.name, edge, x, y)] = {"delay": entry["delay"] * 1e9,
                                                     "slew": entry["slew"] * 1e9,
                                                     "state": arcdefs.state_label(state)}
        return table, charges


def build_tables(cell, index_1, index_2, corner_name="tt", view="c", build=paths.BUILD, jobs=None,
                 job="characterise", law=paths.FRESH, aged_cell=None):
    """Tables of a fresh cell, or of one aged bin (law and aged_cell) from its aged netlist."""
    netlist = record = None
    if law != paths.FRESH:
        netlist = paths.aged_netlist(corner_name, view, law, aged_cell, build)
        try:
            record = json.loads(netlist.with_suffix(".json").read_text())
        except (OSError, ValueError) as error:
            raise StepError(STEP, aged_cell, f"no readable record beside {netlist}: {error}") from None
    runner = CellRunner(cell, corner_name, view, build, jobs, job, netlist, aged_cell)
    index_1 = [_key(v) for v in index_1]
    index_2 = [_key(v) for v in index_2]
    grid = [(x, y) for x in index_1 for y in index_2]
    table, charges = runner.measure(grid)

    vdd = runner.corner.vdd
    cap_slew = min(index_1, key=lambda v: abs(v - CAPACITANCE_SLEW_NS))
    cap_load = index_2[0]
    pins = {}
    for pin in runner.info.inputs:
        arc = next(a for a in runner.arcs if a.related_pin == pin)
        rises = [charges[(arc.name, s, cap_slew, cap_load)][0] for s in arc.side_states]
        falls = [charges[(arc.name, s, cap_slew, cap_load)][1] for s in arc.side_states]
        pins[pin] = {"direction": "input",
                     "rise_capacitance": sum(rises) / len(rises) / vdd * 1e12,
                     "fall_capacitance": sum(falls) / len(falls) / vdd * 1e12}
    for pin, function in runner.info.outputs.items():
        pins[pin] = {"direction": "output", "function": function}

    arc_tables = []
    for arc in runner.arcs:
        entry = {"related_pin": arc.related_pin, "pin": arc.pin, "timing_sense": arc.sense,
                 "timing_type": "combinational"}
        for edge in ("rise", "fall"):
            entry[f"cell_{edge}"] = [[table[(arc.name, edge, x, y)]["delay"] for y in index_2]
                                     for x in index_1]
            entry[f"{edge}_transition"] = [[table[(arc.name, edge, x, y)]["slew"] for y in index_2]
                                           for x in index_1]
            states = sorted({table[(arc.name, edge, x, y)]["state"] for x in index_1 for y in index_2})
            entry[f"{edge}_states"] = states
        arc_tables.append(entry)

    identity = {"cell": cell, "law": paths.FRESH}
    if record is not None:
        identity = {"cell": aged_cell, "base_cell": cell, "law": law, "digits": record["digits"],
                    "shift_table": record["shift_table"]}
    return {
        "generator": "egret.characterise",
        **identity, "corner": corner_name, "view": view,
        "units": {"time": "ns", "capacitance": "pF"},
        "index_1": index_1, "index_2": index_2,
        "capacitance_point": {"slew_ns": cap_slew, "load_pf": cap_load},
        "pins": pins,
        "arcs": arc_tables,
        "runs": runner.runs,
    }


def write_json(data, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".part")
    temporary.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    os.replace(temporary, path)
