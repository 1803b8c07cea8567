# ---------------------------------------------------------------------------
# dc.py  DC operating point of a cell from device tables
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass, field

import numpy as np

from egret import kit, paths
from egret.devices import geometry as geometries
from egret.devices import hermite, sample
from egret.errors import EgretError, StepError

STEP = "dc"

ITERATIONS   = 100      # Newton iterations of one solve
RAMP_STEPS   = 10       # supply and input ramp of the fallback solve
CONVERGED_V  = 1e-7     # largest node update of the last iteration
RESIDUAL_A   = 1e-9     # largest current left at a free node after the last iteration
MARGIN_V     = 0.15     # iterates are held this far outside the rails
QUANTITIES   = ("id", "isub")

# ports tied to a rail in every deck of the project
RAILS = {"VGND": "VGND", "VNB": "VGND", "VPWR": "VPWR", "VPB": "VPWR"}

_RESISTOR = re.compile(r"^R\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)
_SHIFT = re.compile(r"^V\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)
_NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


@dataclass
class Device:
    name: str
    geometry: object
    drain: int
    gate: int
    source: int
    bulk: int
    inner_drain: int
    inner_source: int
    offset: float           # on the table's Vgs axis, from an aged netlist's gate source
    drain_junction: tuple   # (ad, pd)
    source_junction: tuple  # (as, ps)


@dataclass
class Circuit:
    cell: str
    nodes: list
    fixed: dict                                     # node index: name of the level that sets it
    devices: list
    resistors: list = field(default_factory=list)   # (a, b, conductance)

    def index(self, name):
        try:
            return self.nodes.index(name)
        except ValueError:
            raise StepError(STEP, self.cell, f"no node {name}") from None


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def _lines(text, subckt):
    inside, body = False, []
    for line in kit.joined_lines(text):
        words = line.split()
        if not words:
            continue
        if not inside:
            inside = words[0].lower() == ".subckt" and words[1:2] == [subckt]
            continue
        if words[0].lower() == ".ends":
            return body
        body.append(line)
    raise StepError(STEP, subckt, "no complete .subckt in the netlist")


def read_circuit(text, subckt, inputs, resistances):
    """Circuit of one extracted or aged netlist.

    inputs are the input pins, set per vector. resistances maps a geometry key
    to its (drain, source) series resistance in ohm, which the tables leave
    out. A line of any other kind than a transistor, a resistor, a capacitor or
    an aged netlist's gate source fails.
    """
    ports, _ = kit.read_subckt(text, subckt)
    nodes, fixed = [], {}

    def node(name):
        name = RAILS.get(name, name) if name in ports else name
        if name not in nodes:
            nodes.append(name)
        return nodes.index(name)

    for name in ("VGND", "VPWR", *inputs):
        fixed[node(name)] = name
    shifts, devices, resistors = {}, [], []
    body = _lines(text, subckt)
    for line in body:
        head = line.split()[0][0].upper()
        if head == "V":
            match = _SHIFT.match(line)
            if not match or not _NUMBER.match(match.group(3)):
                raise StepError(STEP, subckt, f"unreadable source line: '{line.strip()}'")
            shifts[match.group(1)] = (match.group(2), float(match.group(3)))
    for line in body:
        words = line.split()
        head = words[0][0].upper()
        if head in "XM":
            geometry, params = geometries.parse_line(line, subckt)
            drain, gate, source, bulk = words[1:5]
            offset = 0.0
            if gate in shifts:
                gate, level = shifts.pop(gate)
                # the source raises the gate, which is a lower Vsg for a pfet
                offset = geometry.sign * level
            if geometry.key not in resistances:
                raise StepError(STEP, subckt, f"no device table of {geometry.key} ({words[0]})")
            r_drain, r_source = resistances[geometry.key]
            outer = [node(net) for net in (drain, gate, source, bulk)]
            inner_drain = node(f"{words[0]}:d") if r_drain > 0 else outer[0]
            inner_source = node(f"{words[0]}:s") if r_source > 0 else outer[2]
            for a, b, value in ((outer[0], inner_drain, r_drain), (outer[2], inner_source, r_source)):
                if value > 0:
                    resistors.append((a, b, 1.0 / value))
            devices.append(Device(words[0], geometry, *outer, inner_drain, inner_source, offset,
                                  (params["ad"], params["pd"]), (params["as"], params["ps"])))
        elif head == "R":
            match = _RESISTOR.match(line)
            if not match or not _NUMBER.match(match.group(3)) or float(match.group(3)) <= 0:
                raise StepError(STEP, subckt, f"unreadable resistor line: '{line.strip()}'")
            resistors.append((node(match.group(1)), node(match.group(2)), 1.0 / float(match.group(3))))
        elif head == "C":
            continue
        elif head != "V":
            raise StepError(STEP, subckt, f"unhandled line: '{line.strip()}'")
    if shifts:
        raise StepError(STEP, subckt, f"gate source of {', '.join(sorted(shifts))} drives no transistor")
    if not devices:
        raise StepError(STEP, subckt, "the netlist holds no transistor")
    for port in ports:
        node(port)
    return Circuit(subckt, nodes, fixed, devices, resistors)


# ---------------------------------------------------------------------------
# Device models
# ---------------------------------------------------------------------------

class Junction:
    """Cubic Hermite in one axis of a junction current, slopes from three-point parabolas."""

    def __init__(self, levels, values):
        self.levels = np.asarray(levels, dtype=float)
        self.values = np.asarray(values, dtype=float)
        if self.levels.ndim != 1 or len(self.levels) < 3 or not np.all(np.diff(self.levels) > 0):
            raise EgretError("junction levels must rise, three or more")
        if self.values.shape != self.levels.shape or not np.all(np.isfinite(self.values)):
            raise EgretError("junction values must be finite, one a level")
        self.slopes = hermite.slope_weights(self.levels) @ self.values

    def __call__(self, voltage):
        voltage = np.asarray(voltage, dtype=float)
        low, high = self.levels[0], self.levels[-1]
        if np.any(~np.isfinite(voltage)) or np.any(voltage < low) or np.any(voltage > high):
            bad = voltage[~((voltage >= low) & (voltage <= high))].flat[0]
            raise EgretError(f"junction level {bad:.6g} V lies outside the table's {low:g} to {high:g} V")
        cell = np.clip(np.searchsorted(self.levels, voltage, side="right") - 1, 0, len(self.levels) - 2)
        width = self.levels[cell + 1] - self.levels[cell]
        t = (voltage - self.levels[cell]) / width
        y0, y1 = self.values[cell], self.values[cell + 1]
        m0, m1 = self.slopes[cell] * width, self.slopes[cell + 1] * width
        h00, h10, h01, h11 = 2 * t**3 - 3 * t**2 + 1, t**3 - 2 * t**2 + t, -2 * t**3 + 3 * t**2, t**3 - t**2
        value = h00 * y0 + h10 * m0 + h01 * y1 + h11 * m1
        d00, d10, d01, d11 = 6 * t**2 - 6 * t, 3 * t**2 - 4 * t + 1, -6 * t**2 + 6 * t, 3 * t**2 - 2 * t
        slope = (d00 * y0 + d10 * m0 + d01 * y1 + d11 * m1) / width
        return value, slope


class Models:
    """Device tables of the geometries of one or more circuits, evaluated in one gather."""

    def __init__(self, corner_name, keys, build=paths.BUILD):
        self.keys = sorted(set(keys))
        tables = [sample.load(corner_name, key, build) for key in self.keys]
        first = tables[0]
        self.set = hermite.TableSet.from_samples(first.axes.vgs, first.axes.vds, first.axes.vbs,
                                                 [{name: table.arrays[name] for name in QUANTITIES}
                                                  for table in tables])
        self.gmin = first.metadata["gmin_S"]
        self.tables = dict(zip(self.keys, tables))
        self.resistances = {key: (table.metadata["series_resistance_ohm"]["drain"],
                                  table.metadata["series_resistance_ohm"]["source"])
                            for key, table in self.tables.items()}

    def junctions(self, device):
        """(drain, source) junction current functions of one device, n-type sign, without gmin."""
        table = self.tables[device.geometry.key]
        return tuple(Junction(table.axes.junction, table.junction(side, "current", *area))
                     for side, area in (("drain", device.drain_junction), ("source", device.source_junction)))


# ---------------------------------------------------------------------------
# Newton
# ---------------------------------------------------------------------------

@dataclass
class Solution:
    volts: np.ndarray          # (vectors, nodes)
    converged: np.ndarray      # (vectors,)
    iterations: np.ndarray     # (vectors,)
    reason: list               # per vector, empty where converged


class Solver:
    def __init__(self, circuit, models):
        self.circuit = circuit
        self.models = models
        devices = circuit.devices
        self.sign = np.array([d.geometry.sign for d in devices], dtype=float)
        self.table = np.array([models.keys.index(d.geometry.key) for d in devices], dtype=np.intp)
        self.offset = np.array([d.offset for d in devices])
        self.terminals = np.array([[d.inner_drain, d.gate, d.inner_source, d.bulk] for d in devices], dtype=np.intp)
        self.junction = [models.junctions(d) for d in devices]
        self.free = np.array([i for i in range(len(circuit.nodes)) if i not in circuit.fixed], dtype=np.intp)
        self.position = -np.ones(len(circuit.nodes), dtype=np.intp)
        self.position[self.free] = np.arange(len(self.free))

    def currents(self, volts):
        """Current leaving every node into the elements, and its Jacobian, for a batch of node voltages."""
        batch, count = volts.shape
        residual = np.zeros((batch, count))
        jacobian = np.zeros((batch, count, count))
        rows = np.arange(batch)

        def add(node, value):
            residual[:, node] += value

        def slope(node, other, value):
            jacobian[rows, node, other] += value

        for a, b, conductance in self.circuit.resistors:
            current = conductance * (volts[:, a] - volts[:, b])
            add(a, current)
            add(b, -current)
            for node, sense in ((a, 1), (b, -1)):
                slope(node, a, sense * conductance)
                slope(node, b, -sense * conductance)

        # channel, in n-type sign, with drain and source exchanged where vds < 0
        drain, gate, source, bulk = (volts[:, self.terminals[:, k]] for k in range(4))
        sign = self.sign
        swap = sign * (drain - source) < 0
        high = np.where(swap, source, drain)
        low = np.where(swap, drain, source)
        high_node = np.where(swap, self.terminals[:, 2], self.terminals[:, 0])
        low_node = np.where(swap, self.terminals[:, 0], self.terminals[:, 2])
        vgs, vds, vbs = sign * (gate - low), sign * (high - low), sign * (bulk - low)
        result = self.models.set.evaluate(np.broadcast_to(self.table, vgs.shape), vgs, vds, vbs,
                                          np.broadcast_to(self.offset, vgs.shape))
        for number, name in enumerate(QUANTITIES):
            value, d_gs, d_ds, d_bs = (result[..., number, k] for k in range(4))
            # physical current from the high node into the device and out of the low node or the bulk
            into = sign * value
            out_node = low_node if name == "id" else np.broadcast_to(self.terminals[:, 3], low_node.shape)
            for device in range(len(self.sign)):
                h, o = high_node[:, device], out_node[:, device]
                g, d, s, b = self.terminals[device, 1], h, low_node[:, device], self.terminals[device, 3]
                np.add.at(residual, (rows, h), into[:, device])
                np.add.at(residual, (rows, o), -into[:, device])
                # derivatives of the n-type current by the physical node voltages (sign squared is 1)
                parts = ((g, d_gs[:, device]), (d, d_ds[:, device]), (b, d_bs[:, device]),
                         (s, -(d_gs[:, device] + d_ds[:, device] + d_bs[:, device])))
                for node, value_slope in parts:
                    np.add.at(jacobian, (rows, h, node), value_slope)
                    np.add.at(jacobian, (rows, o, node), -value_slope)

        # junctions from the bulk into each diffusion, with gmin across each
        for device, (drain_junction, source_junction) in enumerate(self.junction):
            s = self.sign[device]
            b = self.terminals[device, 3]
            for node, function in ((self.terminals[device, 0], drain_junction),
                                   (self.terminals[device, 2], source_junction)):
                level = s * (volts[:, b] - volts[:, node])
                value, level_slope = function(level)
                current = s * (value + self.models.gmin * level)
                conductance = level_slope + self.models.gmin
                add(b, current)
                add(node, -current)
                slope(b, b, conductance)
                slope(b, node, -conductance)
                slope(node, b, -conductance)
                slope(node, node, conductance)
        return residual, jacobian

    def solve(self, levels, iterations=ITERATIONS, start=None):
        """Node voltages for a batch of vectors; levels maps each fixed level name to an array of volts."""
        count = len(self.circuit.nodes)
        batch = len(next(iter(levels.values())))
        volts = np.zeros((batch, count))
        for node, name in self.circuit.fixed.items():
            volts[:, node] = levels[name]
        supply = np.max([np.max(levels[name]) for name in self.circuit.fixed.values()])
        if start is None:
            volts[:, self.free] = supply / 2
        else:
            volts[:, self.free] = start[:, self.free]
        floor, ceiling = -MARGIN_V, supply + MARGIN_V
        converged = np.zeros(batch, dtype=bool)
        used = np.zeros(batch, dtype=int)
        for _ in range(iterations):
            active = ~converged
            if not active.any():
                break
            residual, jacobian = self.currents(volts[active])
            free = self.free
            matrix = jacobian[:, free][:, :, free]
            try:
                update = np.linalg.solve(matrix, -residual[:, free][..., None])[..., 0]
            except np.linalg.LinAlgError:
                raise StepError(STEP, self.circuit.cell, "singular Jacobian") from None
            # damping: no node moves by more than 0.2 V in one iteration
            scale = np.minimum(1.0, 0.2 / np.maximum(np.abs(update).max(axis=1), 1e-30))
            step = update * scale[:, None]
            moved = volts[active]
            moved[:, free] = np.clip(moved[:, free] + step, floor, ceiling)
            volts[active] = moved
            used[active] += 1
            done = (np.abs(update).max(axis=1) <= CONVERGED_V) & (scale == 1.0)
            converged[np.flatnonzero(active)[done]] = True
        left = np.full(batch, np.inf)
        if converged.any():
            residual, _ = self.currents(volts[converged])
            left[converged] = np.abs(residual[:, self.free]).max(axis=1)
        reason = []
        for vector in range(batch):
            if converged[vector] and left[vector] > RESIDUAL_A:
                converged[vector] = False
                reason.append(f"{left[vector]:.3g} A left at a node after the last iteration")
            elif not converged[vector]:
                reason.append(f"no convergence in {iterations} Newton iterations")
            elif np.any(np.isclose(volts[vector, self.free], floor)) or \
                    np.any(np.isclose(volts[vector, self.free], ceiling)):
                converged[vector] = False
                reason.append("a node rests on the iteration limit outside the rails")
            else:
                reason.append("")
        return Solution(volts, converged, used, reason)

    def operating_point(self, levels):
        """Newton from mid-supply; vectors that fail are solved again along a ramp of every level."""
        first = self.solve(levels)
        if first.converged.all():
            return first
        failed = np.flatnonzero(~first.converged)
        part = {name: np.asarray(value)[failed] for name, value in levels.items()}
        volts = None
        for step in range(1, RAMP_STEPS + 1):
            ramped = {name: value * step / RAMP_STEPS for name, value in part.items()}
            found = self.solve(ramped, start=volts)
            volts = found.volts
            if not found.converged.all() and step == RAMP_STEPS:
                break
        first.volts[failed] = found.volts
        first.converged[failed] = found.converged
        first.iterations[failed] += found.iterations
        for number, vector in enumerate(failed):
            first.reason[vector] = found.reason[number] and f"after a ramp of {RAMP_STEPS} steps: " \
                                                            f"{found.reason[number]}"
        return first


def vector_levels(circuit, inputs, vectors, vdd):
    """Level of every fixed node for each input vector (tuples of 0 and 1 in input order)."""
    vectors = np.asarray(vectors, dtype=float)
    levels = {"VGND": np.zeros(len(vectors)), "VPWR": np.full(len(vectors), vdd)}
    for number, pin in enumerate(inputs):
        levels[pin] = vectors[:, number] * vdd
    missing = sorted(set(circuit.fixed.values()) - set(levels))
    if missing:
        raise StepError(STEP, circuit.cell, f"no level for {', '.join(missing)}")
    return levels

