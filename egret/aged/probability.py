# ---------------------------------------------------------------------------
# probability.py  Gate signal probability of every transistor
# ---------------------------------------------------------------------------

import itertools
import re
from pathlib import Path

from egret import cells, kit, paths, tools
from egret.characterise import arcs as arcdefs
from egret.characterise.engine import Measure, Ngspice, Point
from egret.corners import corner as get_corner
from egret.errors import EgretError, StepError

STEP = "probability"
SUPPLIES = {"VGND": 0.0, "VNB": 0.0, "VPWR": 1.0, "VPB": 1.0}

_NODE = re.compile(r"^\s*(?:v\()?xdut\.(\S+?)\)?\s*=\s*(\S+)\s*$", re.IGNORECASE)


def devices(netlist_text, cell):
    """Transistors of an extracted netlist: name, drain, gate, source, bulk, model."""
    ports, found = kit.read_subckt(netlist_text, cell)
    transistors = []
    for device in found:
        model = device["model"]
        kind = "pfet" if "pfet" in model else "nfet" if "nfet" in model else None
        if kind is None:
            continue
        drain, gate, source, bulk = device["nets"]
        transistors.append({"name": device["name"], "drain": drain, "gate": gate, "source": source,
                            "bulk": bulk, "model": model, "kind": kind, "params": device["params"]})
    if not transistors:
        raise EgretError(f"no transistor in the netlist of {cell}")
    return ports, transistors


def inner_gates(ports, transistors):
    """Inner nets that drive a gate; stack nodes between channels need no probability."""
    return sorted({device["gate"] for device in transistors} - set(ports))


def operating_points(cell, netlist, ports, nets, corner_name="tt", build=paths.BUILD, jobs=1):
    """Logic value of every inner net for every input vector, from ngspice .op."""
    info = cells.get(cell)
    corner = get_corner(corner_name)
    vectors = list(itertools.product((0, 1), repeat=len(info.inputs)))
    sources = [f"Vin_{pin.lower()} {pin} 0 {{v_{pin.lower()}}}" for pin in info.inputs]
    sources = [f".param {' '.join(f'v_{pin.lower()}=0' for pin in info.inputs)}"] + sources
    fields = {"cell": cell, "models": str(kit.models()), "process": corner.process,
              "netlist": str(Path(netlist).resolve()), "temp": f"{corner.temp:g}", "vdd": f"{corner.vdd:g}",
              "input_sources": "\n".join(sources), "ports": arcdefs.port_map(ports)}
    points = []
    for vector in vectors:
        params = {f"v_{pin.lower()}": corner.vdd * bit for pin, bit in zip(info.inputs, vector)}
        measures = [Measure(f"n{index}", f"print v(xdut.{net})") for index, net in enumerate(nets)]
        points.append(Point(key=vector, params=params, tstop=0, tstep=0, measures=measures,
                            analysis="op"))
    results = Ngspice(Path(build) / "runs" / "probability" / cells.short(cell), jobs).run(
        "op.sp", fields, points, reader=_node_reader(nets))
    logic = {}
    for vector in vectors:
        result = results[vector]
        if not result.ok:
            raise StepError(STEP, cell, f"operating point at {dict(zip(info.inputs, vector))}: {result.error}")
        levels = {}
        for index, net in enumerate(nets):
            volts = result.values[f"n{index}"]
            if 0.1 * corner.vdd < volts < 0.9 * corner.vdd:
                raise StepError(STEP, cell, f"net {net} sits at {volts:.3f} V, between the rails, "
                                            f"at {dict(zip(info.inputs, vector))}")
            levels[net] = int(volts > 0.5 * corner.vdd)
        logic[vector] = levels
    return info.inputs, logic


def _node_reader(nets):
    names = {net.lower(): f"n{index}" for index, net in enumerate(nets)}

    def read(line):
        match = _NODE.match(line)
        if match and match.group(1).lower() in names:
            return names[match.group(1).lower()], match.group(2)
        return None
    return read


def net_probabilities(pin_probability, inputs, logic):
    """Probability that each net is high, with the inputs taken as independent."""
    found = {}
    for pin in inputs:
        p = pin_probability[pin]
        if not 0.0 <= p <= 1.0:
            raise EgretError(f"pin {pin} has probability {p}, outside 0 to 1")
        found[pin] = p
    for vector, levels in logic.items():
        weight = 1.0
        for pin, bit in zip(inputs, vector):
            weight *= pin_probability[pin] if bit else 1.0 - pin_probability[pin]
        for net, level in levels.items():
            found[net] = found.get(net, 0.0) + weight * level
    for net, value in SUPPLIES.items():
        found[net] = value
    return found
