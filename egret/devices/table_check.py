# ---------------------------------------------------------------------------
# table_check.py  Device tables against ngspice off their grid
# ---------------------------------------------------------------------------

import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from egret import corners, kit, paths, rst
from egret.characterise.engine import render, workers
from egret.devices import geometry as geometries
from egret.devices import hermite, sample
from egret.devices import SERVED
from egret.devices import report as solver_report
from egret.devices.dc import Junction
from egret.devices.geometry import STEP
from egret.errors import EgretError, StepError, run_step

SECTION = 2

MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__special_nfet_01v8")

# current points
SEED         = 4109     # numpy default_rng([SEED, model number in MODELS])
POINTS       = 210      # a model
LAST_POINTS  = 10       # in the last interval of each axis
JOINT_POINTS = 10       # in the two vgs intervals at JOINT, the last of the draw
JOINT        = -0.2     # V, where the vgs step changes from 0.1 V to 25 mV
DIGITS       = 6        # decimals of a drawn coordinate in V
DRAWS        = 100      # draws of one point before the draw fails
RELATIVE     = 0.01     # of |Id|
FLOOR        = 0.001    # of the device's own Id at vgs = vds = vdd, vbs = 0

# offset points, each at a gate source of +OFFSET_LEVEL and -OFFSET_LEVEL
OFFSET_SEED   = 4111    # numpy default_rng([OFFSET_SEED, model number in MODELS])
OFFSET_POINTS = 12      # a model, the last with drain and source exchanged
OFFSET_LEVEL  = 0.03    # V
OFFSET_BOX    = ((0.25, 1.0), (0.0, 1.0), (-0.5, 0.0))     # vgs, vds, vbs as fractions of vdd

# error over bound; a bin holds its upper edge, so 1 is the last passing value
BINS = (0.0, 0.01, 0.03, 0.1, 0.3, 1.0, 3.0, 10.0, math.inf)

# ramps in n-type levels: the gate from RAMP_START to vdd, the drain from 0 V
# to vdd and the bulk from 0 V to -vdd
RAMPS        = ("gate", "drain", "bulk")
RAMP_START   = -0.5     # V
RAMP_TIME    = 1e-6     # s
RAMP_STEP    = 1e-9     # s, largest time step
RAMP_SLACK   = 1e-6     # V, ramp ends against their set levels
LEAK_STEP    = 0.01     # V, DC sweep of the drain and bulk ramps' leakage
CHARGE_LIMIT = 0.02     # of the ramp's swing
TERMINALS    = {"qg": "vg", "qd": "vd", "qs": "vs", "qb": "vb"}


def _short(model):
    return model.split("__")[-1]


def _print(text):
    print(text, flush=True)


def _count(number, noun):
    plural = noun[:-1] + "ies" if noun.endswith("y") else noun + ("es" if noun.endswith("s") else "s")
    return f"{number} {noun if number == 1 else plural}"


# ---------------------------------------------------------------------------
# Bound and figures
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    model: str
    key: str
    vgs: float
    vds: float
    vbs: float
    table: float        # A, n-type sign
    spice: float        # A, n-type sign
    on: float           # A, the device's Id at vgs = vds = vdd, vbs = 0
    last: tuple = ()    # axes whose last interval holds the point
    joint: bool = False  # in one of the two vgs intervals at JOINT

    @property
    def bound(self):
        return max(RELATIVE * abs(self.spice), FLOOR * self.on)

    @property
    def floor(self):
        return FLOOR * self.on > RELATIVE * abs(self.spice)

    @property
    def error(self):
        return abs(self.table - self.spice)

    @property
    def ratio(self):
        return self.error / self.bound

    @property
    def passed(self):
        return self.error <= self.bound

    def bias(self):
        return f"vgs {self.vgs:.6f} V, vds {self.vds:.6f} V, vbs {self.vbs:.6f} V"


@dataclass(frozen=True)
class Shifted(Point):
    level: float = 0.0  # V, gate source that raises the device gate; the table offset is sign times this

    def bias(self):
        return f"{super().bias()}, gate source {self.level * 1000:+.0f} mV"


def worst(points):
    """The point of the largest error over bound; the first of equal ones."""
    if not points:
        raise EgretError("no points to pick the worst of")
    return max(points, key=lambda point: point.ratio)


def histogram(ratios):
    """Counts of error over bound in BINS."""
    ratios = np.asarray(ratios, dtype=float)
    if np.any(~np.isfinite(ratios)) or np.any(ratios < 0):
        raise EgretError("an error over bound is negative or not finite")
    found = np.searchsorted(np.asarray(BINS[1:-1]), ratios, side="left")
    return [int(count) for count in np.bincount(found, minlength=len(BINS) - 1)]


def bin_name(number):
    low, high = BINS[number], BINS[number + 1]
    if number == 0:
        return f"{low:g} to {high:g}"
    if math.isinf(high):
        return f"above {low:g}"
    return f"above {low:g} to {high:g}"


@dataclass
class Currents:
    model: str
    keys: list
    points: list
    seed: list = field(default_factory=list)
    last: int = LAST_POINTS
    core_seconds: float = 0.0
    joint: int = JOINT_POINTS

    def worst(self):
        return worst(self.points)

    def joint_points(self):
        return [point for point in self.points if point.joint]

    def joint_worst(self):
        found = self.joint_points()
        if not found:
            raise EgretError(f"{self.model}: no point in the vgs intervals at the {JOINT:g} V joint")
        return worst(found)

    def misses(self):
        return [point for point in self.points if not point.passed]

    def histogram(self):
        return histogram([point.ratio for point in self.points])


@dataclass
class Offsets:
    model: str
    key: str
    points: list
    seed: list = field(default_factory=list)
    core_seconds: float = 0.0

    def worst(self):
        return worst(self.points)

    def misses(self):
        return [point for point in self.points if not point.passed]

    def histogram(self):
        return histogram([point.ratio for point in self.points])


# ---------------------------------------------------------------------------
# Point draw
# ---------------------------------------------------------------------------

def _levels(axes):
    return [np.asarray(axis, dtype=float) for axis in (axes.vgs, axes.vds, axes.vbs)]


def joint_interval(axes):
    """(below, above): the vgs levels on either side of the JOINT level."""
    vgs = np.asarray(axes.vgs, dtype=float)
    found = np.nonzero(np.abs(vgs - JOINT) <= 0.5 * 10.0 ** -DIGITS)[0]
    if not found.size or found[0] in (0, len(vgs) - 1):
        raise EgretError(f"axis vgs has no inner level at the {JOINT:g} V joint")
    return float(vgs[found[0] - 1]), float(vgs[found[0] + 1])


def draw(axes, count, seed, last=LAST_POINTS, joint=JOINT_POINTS):
    """Points (count, 3) in n-type sign, none with a coordinate on a level of its axis.

    Points 0 to last - 1 lie in the last interval of vgs, the next last points
    in that of vds and the next last in that of vbs, with their other
    coordinates uniform over the table. The final joint points lie in the vgs
    intervals just above and just below JOINT in turn, their other coordinates
    uniform over the table. The rest are uniform over the whole table.
    """
    levels = _levels(axes)
    for name, axis in zip(sample.AXIS_NAMES["n"], levels):
        if axis.ndim != 1 or len(axis) < 2:
            raise EgretError(f"axis {name} has no interval to draw in")
    if last < 0 or joint < 0 or count < 3 * last + joint:
        raise EgretError(f"{count} points cannot hold {last} in the last interval of each axis "
                         f"and {joint} at the vgs joint")
    below, above = joint_interval(axes) if joint else (None, None)

    # the joint points come last, so the points before them follow the draw without them
    rng = np.random.default_rng(seed)
    low = np.array([axis[0] for axis in levels])
    high = np.array([axis[-1] for axis in levels])
    slack = 0.5 * 10.0 ** -DIGITS
    points = np.empty((count, 3))
    for number in range(count):
        bottom = low.copy()
        top = high.copy()
        if number < 3 * last:
            which = number // last
            bottom[which] = levels[which][-2]
        elif number >= count - joint:
            upper = (number - count + joint) % 2 == 0
            bottom[0], top[0] = (JOINT, above) if upper else (below, JOINT)
        for _ in range(DRAWS):
            point = np.round(rng.uniform(bottom, top), DIGITS)
            if all(np.abs(axis - value).min() > slack for axis, value in zip(levels, point)):
                break
        else:
            raise EgretError(f"point {number} fell on a level in each of {DRAWS} draws")
        points[number] = point
    return points


def last_intervals(axes, point):
    """Names of the axes whose last interval holds the point."""
    return tuple(name for name, axis, value in zip(sample.AXIS_NAMES["n"], _levels(axes), point)
                 if axis[-2] < value <= axis[-1])


def at_joint(axes, point):
    try:
        below, above = joint_interval(axes)
    except EgretError:
        return False
    return bool(below < point[0] < above)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def _fields(geometry, corner, devices, analysis):
    return {
        "key": geometry.key,
        "models": kit.models(),
        "process": corner.process,
        "temp": sample._level(corner.temp),
        "gmin": f"{sample.GMIN:.6g}",
        "devices": "\n".join(devices),
        "analysis": "\n".join(analysis),
    }


def _copy(geometry):
    return sample._line(geometry, 0, geometry.w * geometry.nf)


def point_deck(geometry, points, corner):
    """One op of the device at every point, each copy on its own gate, drain and bulk sources."""
    sign = geometry.sign
    line = _copy(geometry)
    on = sample._level(sign * corner.vdd)
    devices = ["* on bias", f"Vgon gon 0 {on}", f"Vdon don 0 {on}", f"Xon don gon 0 0 {line}", "",
               "* one copy a point"]
    saves = [f"save {sample.vector('on', geometry, 'id')}"]
    for number, point in enumerate(points):
        gate, drain, bulk = (sample._level(sign * value) for value in point)
        devices += [f"Vg{number} g{number} 0 {gate}", f"Vd{number} d{number} 0 {drain}",
                    f"Vb{number} b{number} 0 {bulk}", f"Xp{number} d{number} g{number} 0 b{number} {line}"]
        saves.append(f"save {sample.vector(f'p{number}', geometry, 'id')}")
    return render("device_check.sp", _fields(geometry, corner, devices, saves + ["op", "write points.raw"]))


def ramp_levels(ramp, corner):
    """Swept node of a ramp and its start and end level in n-type sign."""
    if ramp == "gate":
        return "g", RAMP_START, corner.vdd
    if ramp == "drain":
        return "d", 0.0, corner.vdd
    if ramp == "bulk":
        return "b", 0.0, -corner.vdd
    raise EgretError(f"no {ramp} ramp")


def ramp_deck(geometry, corner, ramp="gate", device=None):
    """A linear ramp of one terminal with the others held at 0 V.

    device, where given, is an extracted instance whose drain and source areas
    and perimeters the ramped device takes. The drain and bulk ramps also sweep
    their terminal in DC, for the leakage along the ramp.
    """
    sign = geometry.sign
    node, start, stop = ramp_levels(ramp, corner)
    start, stop = sign * start + 0.0, sign * stop + 0.0
    line = _copy(geometry) if device is None else sample._line(geometry, device.ad, device.pd, device.as_, device.ps)
    levels = {terminal: "0" for terminal in "gdsb"}
    levels[node] = f"pwl(0 {sample._level(start)} {RAMP_TIME:.6g} {sample._level(stop)})"
    devices = [f"V{terminal} {terminal} 0 {level}" for terminal, level in levels.items()]
    devices.append(f"Xr d g s b {line}")
    currents = " ".join(f"i({source})" for source in TERMINALS.values())
    analysis = [f"tran {RAMP_STEP:.6g} {RAMP_TIME:.6g} 0 {RAMP_STEP:.6g}", f"write ramp.raw v({node}) {currents}"]
    if ramp != "gate":
        step = sample._level(LEAK_STEP if stop > start else -LEAK_STEP)
        analysis += [f"dc V{node} {sample._level(start)} {sample._level(stop)} {step}",
                     f"write leak.raw v({node}) {currents}"]
    return render("device_check.sp", _fields(geometry, corner, devices, analysis))


def offset_deck(geometry, points, levels, corner):
    """One op of the device at every point and gate source level, each copy on its own sources."""
    sign = geometry.sign
    line = _copy(geometry)
    on = sample._level(sign * corner.vdd)
    devices = ["* on bias", f"Vgon gon 0 {on}", f"Vdon don 0 {on}", f"Xon don gon 0 0 {line}", "",
               "* one copy a point, its gate raised by its own source"]
    saves = [f"save {sample.vector('on', geometry, 'id')}"]
    for number, (point, level) in enumerate(zip(points, levels)):
        gate, drain, bulk = (sample._level(sign * value) for value in point)
        devices += [f"Vg{number} g{number} 0 {gate}", f"Vo{number} x{number} g{number} {sample._level(level)}",
                    f"Vd{number} d{number} 0 {drain}", f"Vb{number} b{number} 0 {bulk}",
                    f"Xp{number} d{number} x{number} 0 b{number} {line}"]
        saves.append(f"save i(vd{number}) {sample.vector(f'p{number}', geometry, 'id')}")
    return render("device_check.sp", _fields(geometry, corner, devices, saves + ["op", "write offsets.raw"]))


# ---------------------------------------------------------------------------
# Current check
# ---------------------------------------------------------------------------

def lookup(table, quantity):
    return hermite.Tricubic(table.axes.vgs, table.axes.vds, table.axes.vbs, {quantity: table.arrays[quantity]})


def spice_currents(geometry, points, corner, folder):
    """ngspice's Id at every point and at the on bias, the run and the ngspice version."""
    run = sample.run_deck(folder, point_deck(geometry, points, corner))
    raw = sample.read_raw(Path(folder) / "points.raw", 1)
    currents = np.array([raw[sample.vector(f"p{number}", geometry, "id")][0] for number in range(len(points))])
    on = float(raw[sample.vector("on", geometry, "id")][0])
    if not on > 0:
        raise EgretError(f"{geometry.key}: Id at the on bias is {on:g} A, not above 0")
    return currents, on, run, raw.command


def check_geometry(geometry, table, points, corner, folder):
    """Points of one geometry: the table's Id against ngspice's at the same bias."""
    spice, on, run, version = spice_currents(geometry, points, corner, folder)
    values = lookup(table, "id").evaluate(points[:, 0], points[:, 1], points[:, 2])[:, 0, hermite.VALUE]
    found = [Point(geometry.model, geometry.key, *map(float, point), float(value), float(current), on,
                   last_intervals(table.axes, point), at_joint(table.axes, point))
             for point, value, current in zip(points, values, spice)]
    return found, run, version


def model_tables(model, found, corner_name, build):
    """Geometries and tables of one model; tables on other axes than the first fail."""
    chosen = sorted(geometry for geometry in found if geometry.model == model)
    if not chosen:
        raise StepError(STEP, model, "no geometry of this model in the cells")
    tables = [sample.load(corner_name, geometry.key, build) for geometry in chosen]
    first = _levels(tables[0].axes)
    for geometry, table in zip(chosen[1:], tables[1:]):
        if not all(np.array_equal(mine, theirs) for mine, theirs in zip(first, _levels(table.axes))):
            raise StepError(STEP, geometry.key, f"table on other axes than {chosen[0].key}")
    return chosen, tables


def _pool(tasks, jobs, log):
    """Results of (label, action) tasks, jobs at a time; any failure fails after all have run."""
    results = {}
    failures = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(action): label for label, action in tasks}
        for done, future in enumerate(as_completed(futures), 1):
            label = futures[future]
            try:
                results[label] = future.result()
            except EgretError as error:
                failures.append(f"{label}: {error}")
                log(f"run {done} of {len(futures)}: {label} failed: {error}")
                continue
            log(f"run {done} of {len(futures)}: {label}")
    if failures:
        raise StepError(STEP, "table check", f"{len(failures)} of {len(tasks)} runs failed: " + "; ".join(failures))
    return results


def check_current(found, corner_name="tt", jobs=2, build=paths.BUILD, models=MODELS, count=POINTS,
                  last=LAST_POINTS, seed=SEED, joint=JOINT_POINTS, log=_print):
    """[Currents] of every model, and the ngspice versions; one ngspice op a geometry."""
    corner = corners.corner(corner_name)
    plans = []
    for model in models:
        if model not in MODELS:
            raise StepError(STEP, model, "not a model of the table check")
        chosen, tables = model_tables(model, found, corner_name, build)
        points = draw(tables[0].axes, count, [seed, MODELS.index(model)], last, joint)
        owner = np.arange(count) % len(chosen)
        plans.append((model, chosen, tables, points, owner))

    folder = paths.runs("table_check", build)
    tasks = []
    for model, chosen, tables, points, owner in plans:
        for number, (geometry, table) in enumerate(zip(chosen, tables)):
            mine = points[owner == number]
            tasks.append((geometry.key, lambda g=geometry, t=table, p=mine:
                          check_geometry(g, t, p, corner, folder / g.key / "points")))
    done = _pool(tasks, jobs, log)

    results = []
    versions = set()
    for model, chosen, tables, points, owner in plans:
        lists = [iter(done[geometry.key][0]) for geometry in chosen]
        ordered = [next(lists[number]) for number in owner]
        core = sum(done[geometry.key][1].core_seconds for geometry in chosen)
        versions.update(done[geometry.key][2] for geometry in chosen)
        results.append(Currents(model, [geometry.key for geometry in chosen], ordered,
                                [seed, MODELS.index(model)], last, core, joint))
    return results, versions


# ---------------------------------------------------------------------------
# Charge check
# ---------------------------------------------------------------------------

@dataclass
class Charge:
    model: str
    key: str
    swing: float                                    # C, ngspice's change of qg, or of the terminal that changes most
    table: dict                                     # C, change over the ramp
    measured: dict                                  # C, integral of the terminal current
    difference: dict                                # C, largest |table - integral| along the ramp
    times: int = 0
    core_seconds: float = 0.0
    ramp: str = "gate"
    device: object = None                           # extracted instance whose areas the device takes
    leakage: dict = field(default_factory=dict)     # C, largest integral of ngspice's DC current along the ramp

    @property
    def bound(self):
        return CHARGE_LIMIT * abs(self.swing)

    def share(self, quantity):
        return self.difference[quantity] / abs(self.swing)

    def passed(self, quantity):
        return self.difference[quantity] <= self.bound

    def misses(self):
        return [quantity for quantity in TERMINALS if not self.passed(quantity)]

    def worst(self):
        """The terminal of the largest difference; the first of equal ones in TERMINALS order."""
        return max(TERMINALS, key=lambda quantity: self.difference[quantity])

    def leakage_share(self):
        if not self.leakage:
            raise EgretError(f"{self.key}: no leakage figure of the {self.ramp} ramp")
        return max(abs(value) for value in self.leakage.values()) / abs(self.swing)


def commonest(found, model):
    """The geometry of a model with the most devices; of equal ones, the first in order."""
    counts = [(len(devices), geometry) for geometry, devices in found.items() if geometry.model == model]
    if not counts:
        raise StepError(STEP, model, "no geometry of this model in the cells")
    most = max(count for count, _ in counts)
    return min(geometry for count, geometry in counts if count == most)


def integral(time, current):
    """Trapezoidal integral of current over time, from the first point to each."""
    return np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])


def ramp_charges(model, key, time, currents, charges, sign, ramp="gate"):
    """Charge of one ramp from the terminal currents and the table charges along it.

    currents maps each quantity to its source's current as ngspice gives it,
    and charges maps it to the table's charge at each time point. The swing of
    the gate ramp is ngspice's change of qg, and that of another ramp the
    largest change of a terminal.
    """
    table, measured, difference = {}, {}, {}
    for quantity in TERMINALS:
        # the current leaves the terminal through its source, in physical sign
        inflow = -sign * integral(time, currents[quantity])
        change = charges[quantity] - charges[quantity][0]
        table[quantity] = float(change[-1])
        measured[quantity] = float(inflow[-1])
        difference[quantity] = float(np.abs(change - inflow).max())
    if ramp == "gate":
        swing = measured["qg"]
        if not swing:
            raise EgretError(f"{key}: the gate charge does not change over the ramp")
    else:
        swing = max(abs(value) for value in measured.values())
        if not swing:
            raise EgretError(f"{key}: no terminal charge changes over the {ramp} ramp")
    return Charge(model, key, swing, table, measured, difference, len(time), ramp=ramp)


def junction_charge(table, side, area, level):
    """Junction charge of one diffusion (ad, pd) at each level in n-type sign, on the bulk side."""
    values = table.junction(side, "charge", *area)
    return Junction(table.axes.junction, values)(level)[0]


def table_charges(table, vgs, vds, vbs, drain=None, source=None):
    """qg, qd, qs and qb of the table at each bias, with the junction charge of (ad, pd) areas where given.

    A junction's charge sits on the bulk, and its negative on the diffusion.
    """
    charges = {quantity: lookup(table, quantity).evaluate(vgs, vds, vbs)[:, 0, hermite.VALUE]
               for quantity in TERMINALS}
    for side, area, level, quantity in (("drain", drain, vbs - vds, "qd"), ("source", source, vbs, "qs")):
        if area is not None:
            charge = junction_charge(table, side, area, level)
            charges[quantity] = charges[quantity] - charge
            charges["qb"] = charges["qb"] + charge
    return charges


def leakage(time, swept, levels, currents, sign):
    """Largest integral along the ramp of ngspice's DC current into each terminal, in n-type sign.

    swept is the ramp's level at each time point, and levels and currents the
    DC sweep of the same terminal.
    """
    order = np.argsort(levels)
    levels = np.asarray(levels)[order]
    if swept.min() < levels[0] - RAMP_SLACK or swept.max() > levels[-1] + RAMP_SLACK:
        raise EgretError(f"the DC sweep from {levels[0]:.6g} to {levels[-1]:.6g} V does not hold the ramp's "
                         f"{swept.min():.6g} to {swept.max():.6g} V")
    found = {}
    for quantity in TERMINALS:
        inflow = -sign * integral(time, np.interp(swept, levels, np.asarray(currents[quantity])[order]))
        found[quantity] = float(np.abs(inflow).max())
    return found


def compare_ramp(geometry, table, corner, folder, ramp="gate", device=None):
    """Charge of a ramp that has run in folder, against the table."""
    node, start, stop = ramp_levels(ramp, corner)
    raw = sample.read_raw(Path(folder) / "ramp.raw")
    sweep = None if ramp == "gate" else sample.read_raw(Path(folder) / "leak.raw")
    time = raw["time"]
    swept = geometry.sign * raw[node]
    if raw.points < 3 or np.any(np.diff(time) <= 0):
        raise EgretError(f"{geometry.key}: {ramp} ramp time points do not rise")
    for level, wanted in ((swept[0], start), (swept[-1], stop)):
        if abs(level - wanted) > RAMP_SLACK:
            raise EgretError(f"{geometry.key}: {ramp} ramp reached {level:.9g} V, not {wanted:g} V")

    zero = np.zeros_like(swept)
    bias = {"g": (swept, zero, zero), "d": (zero, swept, zero), "b": (zero, zero, swept)}[node]
    areas = (None, None) if device is None else ((device.ad, device.pd), (device.as_, device.ps))
    charges = table_charges(table, *bias, *areas)
    currents = {quantity: raw[source] for quantity, source in TERMINALS.items()}
    charge = ramp_charges(geometry.model, geometry.key, time, currents, charges, geometry.sign, ramp)
    charge.device = device
    if sweep is not None:
        charge.leakage = leakage(time, swept, geometry.sign * sweep[node],
                                 {quantity: sweep[source] for quantity, source in TERMINALS.items()}, geometry.sign)
    return charge, raw.command


def check_ramp(geometry, table, corner, folder, ramp="gate", device=None):
    run = sample.run_deck(folder, ramp_deck(geometry, corner, ramp, device))
    charge, version = compare_ramp(geometry, table, corner, folder, ramp, device)
    charge.core_seconds = run.core_seconds
    return charge, version


def instance(found, geometry):
    """The first extracted instance of a geometry, whose areas the drain and bulk ramps take."""
    devices = found.get(geometry) or []
    if not devices or devices[0] is None:
        raise StepError(STEP, geometry.key, "no extracted instance to take the drain and source areas of")
    return devices[0]


def check_charge(found, corner_name="tt", jobs=2, build=paths.BUILD, models=MODELS, log=_print, ramps=RAMPS):
    """[Charge] of every ramp of the commonest geometry of every model, and the ngspice versions.

    The gate ramp's device has no drain or source area. The drain and bulk
    ramps' device takes those of the geometry's first extracted instance.
    """
    corner = corners.corner(corner_name)
    for ramp in ramps:
        ramp_levels(ramp, corner)
    chosen = [commonest(found, model) for model in models]
    tables = [sample.load(corner_name, geometry.key, build) for geometry in chosen]
    folder = paths.runs("table_check", build)
    tasks = []
    for geometry, table in zip(chosen, tables):
        for ramp in ramps:
            device = None if ramp == "gate" else instance(found, geometry)
            tasks.append((f"{geometry.key} {ramp} ramp", lambda g=geometry, t=table, r=ramp, d=device:
                          check_ramp(g, t, corner, folder / g.key / f"{r}_ramp", r, d)))
    done = _pool(tasks, jobs, log)
    results = [done[f"{geometry.key} {ramp} ramp"][0] for geometry in chosen for ramp in ramps]
    return results, {done[label][1] for label, _ in tasks}


# ---------------------------------------------------------------------------
# Offset check
# ---------------------------------------------------------------------------

def offset_points(corner, count=OFFSET_POINTS, seed=None):
    """Points (count, 3) in n-type sign, uniform in OFFSET_BOX; the last has drain and source exchanged.

    The last point is drawn in the box as seen from the lower of its drain and
    source, and is then given from the device's own source, so its vds is negative.
    """
    if count < 2:
        raise EgretError(f"{count} offset points cannot hold one with drain and source exchanged")
    rng = np.random.default_rng(seed)
    box = np.array(OFFSET_BOX) * corner.vdd
    points = np.round(rng.uniform(box[:, 0], box[:, 1], (count, 3)), DIGITS)
    vgs, vds, vbs = points[-1]
    points[-1] = np.round([vgs - vds, -vds, vbs - vds], DIGITS)
    if not points[-1, 1] < 0:
        raise EgretError("the point with drain and source exchanged has no negative vds")
    return points


def shifted_current(table_lookup, points, offsets):
    """The table's Id in n-type sign at each point and Vgs offset, drain and source exchanged where vds < 0."""
    vgs, vds, vbs = np.asarray(points, dtype=float).T
    swap = vds < 0
    value = table_lookup.evaluate(np.where(swap, vgs - vds, vgs), np.abs(vds), np.where(swap, vbs - vds, vbs),
                                  vgs_offset=offsets)[:, 0, hermite.VALUE]
    return np.where(swap, -value, value)


def check_offsets(geometry, table, points, corner, folder, level=OFFSET_LEVEL):
    """Id of one geometry behind a gate source of +level and -level, the table's against ngspice's."""
    points = np.asarray(points, dtype=float)
    biases = np.repeat(points, 2, axis=0)
    levels = np.tile([level, -level], len(points))
    run = sample.run_deck(folder, offset_deck(geometry, biases, levels, corner))
    raw = sample.read_raw(Path(folder) / "offsets.raw", 1)
    on = float(raw[sample.vector("on", geometry, "id")][0])
    if not on > 0:
        raise EgretError(f"{geometry.key}: Id at the on bias is {on:g} A, not above 0")

    # ngspice's id of a reversed device is the current into its source pin, so
    # the exchanged points take the current of the drain's source instead
    spice = []
    for number, bias in enumerate(biases):
        if bias[1] < 0:
            spice.append(-geometry.sign * raw[f"vd{number}"][0])
        else:
            spice.append(raw[sample.vector(f"p{number}", geometry, "id")][0])
    values = shifted_current(lookup(table, "id"), biases, geometry.sign * levels)
    found = [Shifted(geometry.model, geometry.key, *map(float, bias), float(value), float(current), on,
                     level=float(shift))
             for bias, value, current, shift in zip(biases, values, spice, levels)]
    return Offsets(geometry.model, geometry.key, found, core_seconds=run.core_seconds), raw.command


def check_offset(found, corner_name="tt", jobs=2, build=paths.BUILD, models=MODELS, count=OFFSET_POINTS,
                 seed=OFFSET_SEED, log=_print):
    """[Offsets] of the commonest geometry of every model, and the ngspice versions."""
    corner = corners.corner(corner_name)
    tasks = []
    plans = []
    folder = paths.runs("table_check", build)
    for model in models:
        if model not in MODELS:
            raise StepError(STEP, model, "not a model of the table check")
        geometry = commonest(found, model)
        table = sample.load(corner_name, geometry.key, build)
        points = offset_points(corner, count, [seed, MODELS.index(model)])
        plans.append((model, geometry))
        tasks.append((f"{geometry.key} offsets", lambda g=geometry, t=table, p=points:
                      check_offsets(g, t, p, corner, folder / g.key / "offsets")))
    done = _pool(tasks, jobs, log)
    results = []
    for model, geometry in plans:
        result = done[f"{geometry.key} offsets"][0]
        result.seed = [seed, MODELS.index(model)]
        results.append(result)
    return results, {done[label][1] for label, _ in tasks}


# ---------------------------------------------------------------------------
# Misses and summary
# ---------------------------------------------------------------------------

@dataclass
class CheckRun:
    command: str
    corner: str
    ngspice: list = field(default_factory=list)
    seconds: float = 0.0
    core_seconds: float = 0.0


def first_miss(currents, charges, offsets=()):
    """Text of the first point or terminal past its bound, or None."""
    for result in list(currents) + list(offsets):
        for point in result.points:
            if not point.passed:
                return (f"{result.model} {point.key} at {point.bias()}: table Id {point.table:.6g} A, ngspice "
                        f"{point.spice:.6g} A, error {point.error:.4g} A above its bound {point.bound:.4g} A")
    for charge in charges:
        for quantity in charge.misses():
            return (f"{charge.model} {charge.key} {charge.ramp} ramp: {quantity} differs by "
                    f"{charge.difference[quantity]:.4g} C from the integral, above {charge.bound:.4g} C")
    return None


def summary_lines(currents, charges, offsets=()):
    lines = []
    for result in currents:
        point = result.worst()
        joint = result.joint_worst()
        name = _short(result.model)
        lines.append(f"{name}: {len(result.points)} points on {_count(len(result.keys), 'geometry')}, "
                     f"{_count(len(result.misses()), 'miss')}, worst error {point.ratio:.3g} of its bound "
                     f"at {point.bias()} ({point.key})")
        lines.append(f"{name}: {len(result.joint_points())} points at the vgs joint, worst error "
                     f"{joint.ratio:.3g} of its bound at {joint.bias()} ({joint.key})")
        bins = [f"{bin_name(number)}: {count}" for number, count in enumerate(result.histogram())]
        lines.append(f"{name}: error over bound " + ", ".join(bins))
    for charge in charges:
        shares = [f"{quantity} {100 * charge.share(quantity):.3g}%" for quantity in TERMINALS]
        worst_terminal = charge.worst()
        line = (f"{_short(charge.model)} {charge.ramp} ramp of {charge.key}: swing {charge.swing * 1e15:.4g} fC, "
                "largest difference " + ", ".join(shares) + f" of the swing, worst {worst_terminal}")
        if charge.leakage:
            line += f", leakage {100 * charge.leakage_share():.3g}% of the swing"
        lines.append(line)
    for result in offsets:
        point = result.worst()
        name = _short(result.model)
        lines.append(f"{name} offsets of {result.key}: {len(result.points)} points, "
                     f"{_count(len(result.misses()), 'miss')}, worst error {point.ratio:.3g} of its bound "
                     f"at {point.bias()}")
        bins = [f"{bin_name(number)}: {count}" for number, count in enumerate(result.histogram())]
        lines.append(f"{name} offsets: error over bound " + ", ".join(bins))
    return lines


# ---------------------------------------------------------------------------
# Report section
# ---------------------------------------------------------------------------

_paragraph = rst.paragraph


_table = rst.list_table


def _heading(text, underline):
    return [text, underline * len(text), ""]


def _where(point):
    places = [f"last {name} interval" for name in point.last]
    if point.joint:
        places.append("vgs joint interval")
    return ", ".join(places) if places else "no last or joint interval"


def _short_key(key):
    return key.split("__")[-1]


def _point_row(name, point):
    return [name, _short_key(point.key), f"{point.vgs:.6f}, {point.vds:.6f}, {point.vbs:.6f}", f"{point.table:.6g}",
            f"{point.spice:.6g}", f"{point.error:.3g}", f"{point.bound:.3g}",
            "floor" if point.floor else "1% of Id"]


POINT_HEADER = ["Model", "Geometry", "Vgs, Vds, Vbs", "Table Id", "ngspice Id", "Error", "Bound", "Bound set by"]


def _histogram_table(caption, results):
    counts = [result.histogram() for result in results]
    rows = [[bin_name(number)] + [str(count[number]) for count in counts] for number in range(len(BINS) - 1)]
    return _table(caption, ["Error / bound"] + [_short(result.model) for result in results], rows)


def _instance(device):
    return (f"{device.cell} {device.name} (ad {device.ad:g}, pd {device.pd:g}, as {device.as_:g}, "
            f"ps {device.ps:g})")


def section_text(currents, charges, offsets, run):
    """reStructuredText of the section on the device table checks."""
    if not currents or not charges or not offsets:
        raise EgretError("the device table section needs the results of all three checks")
    corner = corners.corner(run.corner)
    versions = ", ".join(sorted(run.ngspice)) or "ngspice"
    lines = _paragraph(
        "The device tables were checked against ngspice in three ways, the drain current at bias "
        "points off their grid, the drain current with the gate raised or lowered by a series "
        "source, and the terminal charges along slow ramps of the gate, the drain and the bulk. "
        "Every ngspice device is the kit's BSIM4 device with nrd = 0 and nrs = 0, read from the "
        f"{corner.process} section at {corner.temp:g} C with gmin {sample.GMIN:g} S. It has no drain "
        "or source area, as in the sampling deck, except in the drain and bulk ramps, which give it "
        "the areas of an extracted instance. A pfet's voltages, currents and charges are given in "
        "n-type sign, as its table holds them.")
    lines += _paragraph(
        f"The figures come from one run of the command below with {versions}, which took "
        f"{run.seconds:.0f} s and {run.core_seconds:.0f} core seconds of ngspice.")
    lines += [".. code-block:: text", "", f"   {run.command}", ""]

    # current
    first = currents[0]
    lines += _heading("2.1 Drain current", "-")
    lines += _paragraph(
        f"For each model, {len(first.points)} bias points were drawn by numpy's default_rng with "
        f"the seed [{first.seed[0]}, n], where n is the model's place in the list {', '.join(MODELS)} "
        f"counted from 0. The points are dealt in turn to the model's geometries. The first "
        f"{first.last} lie in the last interval of Vgs, the next {first.last} in that of Vds and the "
        f"next {first.last} in that of Vbs. The last {first.joint} lie at the {JOINT:g} V joint of the "
        "Vgs axis, where its step changes from 0.1 V to 25 mV, in turn in the interval just above "
        "the joint and in the one just below it. These points have their other coordinates uniform "
        "over the table, and the rest are uniform over the whole table. Coordinates are rounded to "
        f"{10 ** -DIGITS * 1e6:g} uV and none equals a level of its axis.")
    lines += _paragraph(
        "At each point the Id of the tricubic Hermite lookup is compared with ngspice's Id of "
        "the same device at the same bias. The ngspice figures come from one operating point "
        "per geometry, with one copy of the device on its own sources for each point. The "
        f"error must be at most {RELATIVE * 100:g}% of the magnitude of Id or {FLOOR * 100:g}% of the device's "
        f"own Id at Vgs = Vds = {corner.vdd:g} V and Vbs = 0 V, whichever is larger.")
    lines += _paragraph("Table 2.1 gives the figures of each model, with the error as a fraction of "
                        "the point's bound, so a point above 1 misses. The joint columns count every "
                        "point in the two Vgs intervals at the joint, drawn there or not.")
    rows = []
    for result in currents:
        misses = result.misses()
        rows.append([_short(result.model), str(len(result.keys)), str(len(result.points)), str(len(misses)),
                     f"{result.worst().ratio:.3g}", str(len(result.joint_points())),
                     f"{result.joint_worst().ratio:.3g}", "failed" if misses else "passed"])
    lines += _table("Table 2.1 Drain current off the grid",
                    ["Model", "Geometries", "Points", "Misses", "Worst error / bound", "Points at the joint",
                     "Worst at the joint", "Result"], rows)

    lines += _paragraph("Table 2.2 names the worst point of each model, with voltages in V and "
                        "currents in A, and Table 2.3 the worst of those at the Vgs joint.")
    rows = [_point_row(_short(result.model), result.worst()) + [_where(result.worst())] for result in currents]
    lines += _table("Table 2.2 Worst point of each model", POINT_HEADER + ["Place"], rows)
    rows = [_point_row(_short(result.model), result.joint_worst()) for result in currents]
    lines += _table("Table 2.3 Worst point at the Vgs joint", POINT_HEADER, rows)

    lines += _paragraph("Table 2.4 counts the points of each model by their error over bound. A bin "
                        "holds its upper edge.")
    lines += _histogram_table("Table 2.4 Error over bound", currents)

    miss = first_miss(currents, [])
    if miss:
        total = sum(len(result.misses()) for result in currents)
        count = sum(len(result.points) for result in currents)
        lines += _paragraph(f"The current check failed on {total} of {_count(count, 'point')}. The first miss "
                            f"is {miss}.")
    else:
        lines += _paragraph("The current check passed, with every point within its bound.")

    # charge
    gates = [charge for charge in charges if charge.ramp == "gate"]
    others = [charge for charge in charges if charge.ramp != "gate"]
    lines += _heading("2.2 Terminal charge", "-")
    lines += _paragraph(
        "For each model, the geometry with the most devices in the cells was run in three ngspice "
        f"transients of {RAMP_TIME * 1e6:g} us with time steps of at most {RAMP_STEP * 1e9:g} ns. "
        "In each, one terminal's source rose or fell linearly while DC sources held the other "
        "terminals at 0 V. The current of each terminal's source was integrated over the ngspice "
        "time points with the trapezoidal rule. At every time point the table's change of qg, qd, "
        "qs and qb since the start of the ramp is compared with that integral, and the largest "
        f"difference along the ramp must be at most {CHARGE_LIMIT * 100:g}% of the ramp's swing.")
    lines += _paragraph(
        f"In the gate ramp, Vgs rose from {RAMP_START:g} V to {corner.vdd:g} V, so Vds = Vbs = 0 V and "
        "no DC current flows in the channel. The device has no drain or source area and its "
        "junctions stay at 0 V, so the table's change is that of the Hermite lookup at the ramp's "
        "Vgs. The swing is ngspice's change of qg over the ramp. Note that with drain and source at "
        "one level ngspice's qd and qs are equal along this ramp, so this ramp alone cannot tell "
        "them apart.")
    lines += _paragraph(
        f"In the drain ramp, Vds rose from 0 V to {corner.vdd:g} V, and in the bulk ramp Vbs fell from "
        f"0 V to {-corner.vdd:g} V. The gate stays at the source's level in both, so the channel is off and "
        "only leakage flows. Their device takes the drain and source areas "
        "and perimeters of the geometry's first extracted instance. The table's change is that of "
        "the Hermite lookup at the ramp's bias plus the charge of both junctions, the drain's at "
        "Vbd = Vbs - Vds and the source's at Vbs, from the junction tables of the instance's areas "
        "in cubic Hermite interpolation along the junction axis. A junction's charge sits on the "
        "bulk, and its negative on the diffusion. The swing is the largest change of a terminal's "
        "integral over the ramp. The same deck swept the ramped terminal in DC in "
        f"{LEAK_STEP * 1000:g} mV steps, and the largest integral along the ramp of a terminal's DC "
        "current at the ramp's level is given as the leakage. The leakage is part of the integral "
        "and not of the table's change.")
    lines += _paragraph("Table 2.5 gives the changes over the gate ramp in fC and the largest "
                        "difference of each terminal, and Table 2.6 those of the drain and bulk ramps.")
    header = ["Model", "Geometry", "Charge", "Table change", "ngspice change", "Largest difference",
              "Of the swing (%)", "Result"]

    def rows_of(found, with_ramp):
        rows = []
        for charge in found:
            for quantity in TERMINALS:
                rows.append([_short(charge.model)] + ([charge.ramp] if with_ramp else [])
                            + [_short_key(charge.key), quantity,
                               f"{charge.table[quantity] * 1e15:.5g}", f"{charge.measured[quantity] * 1e15:.5g}",
                               f"{charge.difference[quantity] * 1e15:.3g}", f"{100 * charge.share(quantity):.3g}",
                               "passed" if charge.passed(quantity) else "failed"])
        return rows

    lines += _table("Table 2.5 Terminal charge along the gate ramp", header, rows_of(gates, False))
    if others:
        lines += _table("Table 2.6 Terminal charge along the drain and bulk ramps",
                        header[:1] + ["Ramp"] + header[1:], rows_of(others, True))
        lines += _paragraph("Table 2.7 names the instance of each drain and bulk ramp with its areas in "
                            "um^2 and perimeters in um, and gives the swing, the worst terminal and the "
                            "leakage.")
        rows = [[_short(charge.model), charge.ramp, _instance(charge.device), f"{charge.swing * 1e15:.4g}",
                 charge.worst(), f"{100 * charge.share(charge.worst()):.3g}",
                 f"{100 * charge.leakage_share():.3g}"] for charge in others]
        lines += _table("Table 2.7 Drain and bulk ramps",
                        ["Model", "Ramp", "Instance", "Swing (fC)", "Worst terminal", "Of the swing (%)",
                         "Leakage of the swing (%)"], rows)
    miss = first_miss([], charges)
    lines += _paragraph(f"The charge check failed. The first miss is {miss}." if miss
                        else "The charge check passed on every terminal of every ramp.")

    # offset
    shifted = offsets[0]
    box = np.array(OFFSET_BOX) * corner.vdd
    lines += _heading("2.3 Vgs offset", "-")
    lines += _paragraph(
        "An aged netlist raises a device's gate by a DC source in series, which the tables take as "
        "an offset added to Vgs before the lookup, of the source's level for an nfet and of its "
        "negative for a pfet. For each model, the geometry with the most devices in the cells was "
        f"run at {len(shifted.points) // 2} bias points, each with a series gate source of "
        f"{OFFSET_LEVEL * 1000:+g} mV and of {-OFFSET_LEVEL * 1000:+g} mV. The points were drawn by numpy's "
        f"default_rng with the seed [{shifted.seed[0]}, n], n as above, uniform over Vgs from "
        f"{box[0, 0]:g} to {box[0, 1]:g} V, Vds from {box[1, 0]:g} to {box[1, 1]:g} V and Vbs from "
        f"{box[2, 0]:g} to {box[2, 1]:g} V, and rounded to {10 ** -DIGITS * 1e6:g} uV. The last point of each "
        "model has its drain and source exchanged. It was drawn in the same ranges as seen from the "
        "drain, so its Vds is negative, and the table gives it the negative of the Id at the "
        "exchanged bias.")
    lines += _paragraph(
        "The ngspice figures come from one operating point per model, with one copy of the device "
        "on its own sources for each point and level. At the points of positive Vds, ngspice's Id "
        "is its id of the device, as in the drain current check. ngspice's id of a device with "
        "negative Vds is the current into its source pin, so at the exchanged point ngspice's Id is "
        "the current of the drain's source, which also holds the drain junction's current and gmin. "
        "The table's Id is the Hermite lookup with the offset, and the bound is that of the drain "
        "current check, with the device's own Id at the same on bias.")
    lines += _paragraph("Table 2.8 gives the figures of each model, counting each point once at each "
                        "level.")
    rows = []
    for result in offsets:
        misses = result.misses()
        rows.append([_short(result.model), _short_key(result.key), str(len(result.points)), str(len(misses)),
                     f"{result.worst().ratio:.3g}", "failed" if misses else "passed"])
    lines += _table("Table 2.8 Drain current with a Vgs offset",
                    ["Model", "Geometry", "Points and levels", "Misses", "Worst error / bound", "Result"], rows)
    lines += _paragraph("Table 2.9 names the worst point of each model with its gate source level, and "
                        "Table 2.10 counts the points by their error over bound.")
    rows = [_point_row(_short(result.model), result.worst()) + [f"{result.worst().level * 1000:+g}"]
            for result in offsets]
    lines += _table("Table 2.9 Worst offset point of each model", POINT_HEADER + ["Gate source (mV)"], rows)
    lines += _histogram_table("Table 2.10 Error over bound with a Vgs offset", offsets)
    miss = first_miss([], [], offsets)
    lines += _paragraph(f"The offset check failed. The first miss is {miss}." if miss
                        else "The offset check passed, with every point within its bound.")
    return "\n".join(lines).rstrip() + "\n"


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def run_checks(corner_name="tt", jobs=2, build=paths.BUILD, found=None, command="", report=None, log=_print,
               **draw_options):
    """All three checks, their summary and the report section; a miss fails after the section is written."""
    started = time.monotonic()
    corners.corner(corner_name)
    found = geometries.find(build) if found is None else found
    models = draw_options.pop("models", MODELS)
    currents, versions = check_current(found, corner_name, jobs, build, models, log=log, **draw_options)
    charges, ramp_versions = check_charge(found, corner_name, jobs, build, models, log=log)
    offsets, offset_versions = check_offset(found, corner_name, jobs, build, models, log=log)
    core = sum(result.core_seconds for result in currents + charges + offsets)
    run = CheckRun(command, corner_name, sorted(versions | ramp_versions | offset_versions),
                   time.monotonic() - started, core)
    for line in summary_lines(currents, charges, offsets):
        log(line)
    log(f"table check: {run.seconds:.1f} s, {run.core_seconds:.1f} core seconds")
    if report is not None:
        solver_report.write_section(report, SECTION, section_text(currents, charges, offsets, run))
    miss = first_miss(currents, charges, offsets)
    if miss:
        raise StepError(STEP, "table check", f"first miss: {miss}")
    return currents, charges, offsets, run


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(
        prog="python3 -m egret.devices.table_check",
        description="Drain current, Vgs offset and terminal charge of the device tables against ngspice.")
    parser.add_argument("--corner", default="tt", help="corner (default: %(default)s)")
    parser.add_argument("--jobs", type=int, default=None,
                        help="ngspice processes at a time (default: EGRET_JOBS, else one per core)")
    parser.add_argument("--build", type=Path, default=paths.BUILD, help="build folder (default: %(default)s)")
    parser.add_argument("--report", type=Path, default=None, help="write the report section to this file")
    parser.add_argument("--served", action="store_true",
                        help="only the geometries and models of the cells that the solver serves")
    args = parser.parse_args(argv)
    if args.jobs is not None and args.jobs < 1:
        parser.error("--jobs must be 1 or more")

    command = " ".join(["python3 -m egret.devices.table_check", *argv])

    def step():
        found, options = None, {}
        if args.served:
            keys = geometries.cell_keys(sorted({cell for cell, _ in SERVED}), args.build)
            found = {geometry: devices for geometry, devices in geometries.find(args.build).items()
                     if geometry.key in keys}
            options["models"] = tuple(model for model in MODELS if any(g.model == model for g in found))
        run_checks(args.corner, args.jobs or workers(), args.build, found, command=command, report=args.report,
                   **options)

    return run_step(step)


if __name__ == "__main__":
    raise SystemExit(main())
