# ---------------------------------------------------------------------------
# sample.py  Device tables of one geometry from ngspice sweeps
# ---------------------------------------------------------------------------
# A pfet is stored in n-type sign. Its axes are Vsg, Vsd and Vsb, and its
# currents and charges are the values ngspice reports, which carry the
# n-type sign (the negatives of the physical ones).

import json
import math
import os
import re
import shutil
import subprocess
import time
import zipfile
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from egret import corners, kit, paths, tools
from egret.characterise.engine import render
from egret.devices import geometry as geometries
from egret.devices.geometry import STEP
from egret.errors import EgretError, StepError

GMIN           = 1e-12     # S, ngspice's default, which the cell decks keep
SWEEP_STEP     = 0.025     # V, grid sweeps of Vgs and Vds
JUNCTION_STEP  = 0.005     # V, junction sweep before integration
LATTICE_SLACK  = 1e-6      # V, a swept level against its lattice point
OVERLAP_SPREAD = 1e-6      # relative, overlap capacitance among points of one voltage
TOPOLOGY_LIMIT = 1e-4      # V, wrapper against intrinsic device plus resistors

GRID = ("id", "isub", "qg", "qd", "qs", "qb")
UNITS = {"id": "A", "isub": "A", "qg": "C", "qd": "C", "qs": "C", "qb": "C"}
SAVED = ("id", "isub", "qg", "qd", "qs", "cgso", "cgdo", "cgbo")
SIDES = {"drain": ("capbd", "ibd"), "source": ("capbs", "ibs")}
TERMS = ("area", "sidewall", "gate_edge")
JUNCTION = ("charge", "capacitance", "current")
JUNCTION_UNITS = {
    "charge":      ("C/um^2", "C/um", "C"),
    "capacitance": ("F/um^2", "F/um", "F"),
    "current":     ("A/um^2", "A/um", "A"),
}

# junction fit devices: area = depth * w * nf, perimeter = (nf + 1) * w + extra (um)
FIT = ((0.2, 0.4), (0.5, 1.0), (0.3, 2.0))

CONVENTION = ("nfet: axes vgs, vds, vbs and values as ngspice reports them; pfet: axes vsg, vsd, vsb "
              "(the n-type voltages) and values as ngspice reports them, in n-type sign, so a physical "
              "pfet current or charge is the negative of the stored one")


# ---------------------------------------------------------------------------
# Axes
# ---------------------------------------------------------------------------

def lattice(start, stop, step):
    """Evenly spaced levels from start to stop, both included."""
    count = (stop - start) / step
    if count < 1 or abs(count - round(count)) > 1e-9:
        raise EgretError(f"{start:g} to {stop:g} V is not a whole number of {step:g} V steps")
    return np.round(start + step * np.arange(round(count) + 1), 9)


@dataclass(frozen=True, eq=False)
class Axes:
    vgs: np.ndarray
    vds: np.ndarray
    vbs: np.ndarray
    junction: np.ndarray

    @property
    def shape(self):
        return (len(self.vgs), len(self.vds), len(self.vbs))


# Vgs is 0.1 V apart up to the -0.2 V joint and 25 mV apart above it
AXES = Axes(
    vgs=np.concatenate([lattice(-2.2, -0.2, 0.1), lattice(-0.175, 2.4, 0.025)]),
    vds=lattice(0.0, 2.4, 0.025),
    vbs=lattice(-2.2, 0.6, 0.1),
    junction=lattice(-4.6, 0.6, 0.025),
)

AXIS_NAMES = {"n": ("vgs", "vds", "vbs"), "p": ("vsg", "vsd", "vsb")}


def check_axis(name, values):
    values = np.asarray(values)
    if values.ndim != 1 or not len(values):
        raise EgretError(f"axis {name} must be a list of levels")
    if not np.all(np.isfinite(values)):
        raise EgretError(f"axis {name} holds a non-finite level")
    if not np.all(np.diff(values) > 0):
        raise EgretError(f"axis {name} does not rise")


def lattice_index(values, start, step, count, what):
    """Index of each level on the lattice start + k step, k < count; a level off it fails."""
    position = np.rint((np.asarray(values) - start) / step).astype(int)
    off = np.abs(np.asarray(values) - (start + position * step))
    if off.size and off.max() > LATTICE_SLACK:
        raise EgretError(f"{what}: level {np.asarray(values).flat[off.argmax()]:.9g} V is off the "
                         f"{step * 1000:g} mV lattice")
    if position.size and (position.min() < 0 or position.max() >= count):
        raise EgretError(f"{what}: a level lies outside {start:g} to {start + (count - 1) * step:g} V")
    return position


def sweep_rows(axis, step):
    """Levels of a sweep from the first to the last point of an axis, and the rows of the axis in it."""
    levels = lattice(axis[0], axis[-1], step)
    return levels, lattice_index(axis, levels[0], step, len(levels), "axis")


# ---------------------------------------------------------------------------
# Raw files
# ---------------------------------------------------------------------------

def _vector_name(name):
    """A raw file's variable name without the v() or i() that ngspice wraps around it."""
    name = name.lower()
    if name[:2] in ("v(", "i(") and name.endswith(")"):
        return name[2:-1]
    return name


@dataclass
class Raw:
    vectors: dict
    points: int
    command: str = ""

    def __getitem__(self, name):
        try:
            return self.vectors[name]
        except KeyError:
            raise EgretError(f"vector {name} missing from the raw file") from None


def read_raw(path, points=None):
    """Vectors of an ngspice binary raw file; short, garbled or non-finite output fails."""
    path = Path(path)
    if not path.is_file():
        raise EgretError(f"raw file missing: {path.name}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise EgretError(f"{path.name}: no binary section")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    listing = False
    for line in header:
        if listing:
            words = line.split()
            if len(words) < 3 or not words[0].isdigit():
                raise EgretError(f"{path.name}: unparsed variable line '{line.strip()}'")
            names.append(_vector_name(words[1]))
            continue
        label, _, value = line.partition(":")
        if label == "Variables":
            listing = True
        else:
            fields[label] = value.strip()

    try:
        count = int(fields["No. Variables"])
        found = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise EgretError(f"{path.name}: no variable or point count in the header") from None
    if fields.get("Flags", "").lower() != "real":
        raise EgretError(f"{path.name}: flags '{fields.get('Flags', '')}' are not 'real'")
    if count != len(names):
        raise EgretError(f"{path.name}: header counts {count} variables but lists {len(names)}")
    if points is not None and found != points:
        raise EgretError(f"{path.name}: {found} points, {points} expected")

    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * found:
        raise EgretError(f"{path.name}: cut short ({len(body)} of {8 * count * found} bytes)")
    values = np.frombuffer(body[:8 * count * found], dtype="<f8").reshape(found, count)
    if not np.all(np.isfinite(values)):
        column = int(np.nonzero(~np.all(np.isfinite(values), axis=0))[0][0])
        raise EgretError(f"{path.name}: non-finite value in {names[column]}")
    command = fields.get("Command", "").split(",")[0].strip()
    return Raw({name: values[:, k].copy() for k, name in enumerate(names)}, found, command)


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def vector(name, geometry, quantity):
    return f"@m.x{name}.{geometry.instance}[{quantity}]"


def fit_devices(geometry):
    """(ad, pd) of the three junction fit devices, um^2 and um, every perimeter at least w nf."""
    width = geometry.w * geometry.nf
    return [(round(depth * width, 9), round(width + geometry.w + extra, 9)) for depth, extra in FIT]


def _line(geometry, ad, pd, as_=None, ps=None, extra="nrd=0 nrs=0"):
    as_ = ad if as_ is None else as_
    ps = pd if ps is None else ps
    text = (f"{geometry.model} w={geometry.w:.9g} l={geometry.l:.9g} nf={geometry.nf} "
            f"ad={ad:.9g} pd={pd:.9g} as={as_:.9g} ps={ps:.9g}")
    return f"{text} {extra}".rstrip()


def _level(value):
    return f"{value:.9g}"


def deck_text(geometry, device, corner, axes, gmin=GMIN):
    """The device.sp deck of one geometry; device is an extracted instance, placed as the wrapper."""
    sign = geometry.sign
    width = geometry.w * geometry.nf
    copies = []
    grid_saves = []
    for k, level in enumerate(axes.vbs):
        copies.append(f"Vb{k} b{k} 0 {_level(sign * level)}")
        # no drain or source area, so the copies carry the least junction current
        copies.append(f"Xc{k} d g 0 b{k} {_line(geometry, 0, width)}")
        grid_saves.append("save " + " ".join(vector(f"c{k}", geometry, q) for q in SAVED))

    junctions = []
    junction_saves = []
    for k, (ad, pd) in enumerate(fit_devices(geometry)):
        junctions.append(f"Xj{k} 0 0 0 j {_line(geometry, ad, pd)}")
        junction_saves.append("save " + " ".join(vector(f"j{k}", geometry, q)
                                                 for side in SIDES.values() for q in side))

    topology = []
    names = []
    for label, name in (("wrapper", "w"), ("explicit", "e")):
        for quantity in ("vgs", "vds", "vbs", "id"):
            topology.append(f"let {label}_{quantity} = {vector(name, geometry, quantity)}")
            names.append(f"{label}_{quantity}")
    topology += ["let drain_resistor = @red[resistance]", "let source_resistor = @res[resistance]"]
    names += ["drain_resistor", "source_resistor"]

    drain, _ = sweep_rows(axes.vds, SWEEP_STEP)
    gate, _ = sweep_rows(axes.vgs, SWEEP_STEP)
    junction, _ = sweep_rows(axes.junction, JUNCTION_STEP)

    def sweep(levels, step):
        return f"{_level(sign * levels[0])} {_level(sign * levels[-1])} {_level(sign * step)}"

    fields = {
        "key": geometry.key,
        "models": kit.models(),
        "process": corner.process,
        "temp": _level(corner.temp),
        "gmin": f"{gmin:.6g}",
        "copies": "\n".join(copies),
        "junctions": "\n".join(junctions),
        "wrapper": _line(geometry, device.ad, device.pd, device.as_, device.ps, extra=""),
        "intrinsic": _line(geometry, device.ad, device.pd, device.as_, device.ps),
        "drain_on": _level(sign * corner.vdd),
        "gate_on": _level(sign * corner.vdd),
        "drain_check": _level(sign * corner.vdd / 2),
        "sign": str(sign),
        "wrapper_vgs": vector("w", geometry, "vgs"),
        "wrapper_vds": vector("w", geometry, "vds"),
        "topology_lets": "\n".join(topology),
        "topology_vectors": " ".join(names),
        "junction_saves": "\n".join(junction_saves),
        "junction_sweep": sweep(junction, JUNCTION_STEP),
        "grid_saves": "\n".join(grid_saves),
        "drain_sweep": sweep(drain, SWEEP_STEP),
        "gate_sweep": sweep(gate, SWEEP_STEP),
    }
    return render("device.sp", fields)


# ---------------------------------------------------------------------------
# ngspice run
# ---------------------------------------------------------------------------

_PROBLEM = re.compile(r"error|warning|fail|abort|too small|singular|not converge|no convergence", re.I)


@dataclass
class Run:
    folder: Path
    seconds: float
    core_seconds: float


def run_deck(folder, text):
    """Run one deck alone in a fresh folder on one thread; an exit status or a problem line in the log fails."""
    binary = tools.require("ngspice")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    kit.write_spiceinit(folder)
    (folder / "deck.sp").write_text(text)
    env = {**os.environ, "OMP_NUM_THREADS": "1"}
    started = time.monotonic()
    with open(folder / "ngspice.log", "w") as stream:
        process = subprocess.Popen([binary, "-b", "deck.sp"], cwd=folder, env=env, stdout=stream,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        # wait4 gives this process's own CPU time, which a shared pool of workers cannot
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    seconds = time.monotonic() - started
    log = (folder / "ngspice.log").read_text(errors="replace")
    if process.returncode != 0:
        raise EgretError(f"ngspice exit {process.returncode} (see {paths.shown(folder / 'ngspice.log')})")
    problems = [line.strip() for line in log.splitlines() if _PROBLEM.search(line)]
    if problems:
        raise EgretError(f"ngspice reported: {problems[0]} (see {paths.shown(folder / 'ngspice.log')})")
    return Run(folder, seconds, usage.ru_utime + usage.ru_stime)


# ---------------------------------------------------------------------------
# Series resistance and topology check
# ---------------------------------------------------------------------------

def series_resistance(raw, sign):
    """(drain, source) resistance in ohm from the wrapper's inner voltages at the on bias.

    The gate carries no current, so the inner source level is the gate level
    less the inner vgs, and each terminal current flows through its resistor.
    """
    inner_source = raw["gate"][0] - sign * raw["inner_vgs"][0]
    inner_drain = inner_source + sign * raw["inner_vds"][0]
    source = inner_source / raw["source_current"][0]
    drain = (raw["drain"][0] - inner_drain) / -raw["drain_current"][0]
    for name, value in (("drain", drain), ("source", source)):
        if not math.isfinite(value) or value < 0:
            raise EgretError(f"{name} series resistance {value:g} ohm is not 0 or more")
    return float(drain), float(source)


def topology_difference(raw):
    """Largest difference in V between the wrapper's inner voltages and the explicit circuit's."""
    largest = 0.0
    for quantity in ("vgs", "vds", "vbs"):
        largest = max(largest, abs(float(raw[f"wrapper_{quantity}"][0] - raw[f"explicit_{quantity}"][0])))
    return largest


def check_topology(raw):
    difference = topology_difference(raw)
    if not difference <= TOPOLOGY_LIMIT:
        raise EgretError(f"the wrapper and the intrinsic device with explicit resistors differ by "
                         f"{difference * 1000:.4g} mV, above {TOPOLOGY_LIMIT * 1000:g} mV")
    return difference


# ---------------------------------------------------------------------------
# Grid tables
# ---------------------------------------------------------------------------

def overlap_charge(voltage, capacitance, step=SWEEP_STEP):
    """Charge at each point: the integral from 0 V of a capacitance that depends on voltage alone.

    Points that share a voltage must agree within OVERLAP_SPREAD, and the
    voltages must fill one lattice run that holds 0 V.
    """
    voltage = np.asarray(voltage, dtype=float).ravel()
    capacitance = np.asarray(capacitance, dtype=float).ravel()
    index = np.rint(voltage / step).astype(int)
    if np.abs(voltage - index * step).max() > LATTICE_SLACK:
        raise EgretError(f"overlap voltages are off the {step * 1000:g} mV lattice")
    low, high = index.min(), index.max()
    if low > 0 or high < 0:
        raise EgretError(f"overlap voltages from {low * step:g} to {high * step:g} V do not reach 0 V")
    offset = index - low
    size = high - low + 1
    counts = np.bincount(offset, minlength=size)
    if np.any(counts == 0):
        raise EgretError(f"no overlap capacitance at {(low + np.argmin(counts)) * step:g} V")
    largest = np.full(size, -np.inf)
    smallest = np.full(size, np.inf)
    np.maximum.at(largest, offset, capacitance)
    np.minimum.at(smallest, offset, capacitance)
    scale = np.maximum(np.abs(largest), np.abs(smallest))
    spread = largest - smallest
    if np.any(spread > OVERLAP_SPREAD * scale):
        worst = int(np.argmax(spread - OVERLAP_SPREAD * scale))
        raise EgretError(f"overlap capacitance at {(low + worst) * step:g} V spreads over "
                         f"{smallest[worst]:.9g} to {largest[worst]:.9g} F")
    mean = np.bincount(offset, weights=capacitance, minlength=size) / counts
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (mean[1:] + mean[:-1]) * step)])
    charge -= charge[-low]
    return charge[offset]


def grid_tables(raw, geometry, axes):
    """{quantity: array (vgs, vds, vbs)} of the grid sweep, charges with their overlap parts."""
    sign = geometry.sign
    gates, rows = sweep_rows(axes.vgs, SWEEP_STEP)
    drains, _ = sweep_rows(axes.vds, SWEEP_STEP)
    columns = lattice_index(axes.vds, drains[0], SWEEP_STEP, len(drains), "vds axis")
    shape = (len(gates), len(drains), len(axes.vbs))

    gate_at = lattice_index(sign * raw["g"], gates[0], SWEEP_STEP, len(gates), "swept gate")
    drain_at = lattice_index(sign * raw["d"], drains[0], SWEEP_STEP, len(drains), "swept drain")
    hits = np.zeros(shape[:2], dtype=int)
    np.add.at(hits, (gate_at, drain_at), 1)
    if np.any(hits != 1):
        raise EgretError("the grid sweep misses or repeats a (vgs, vds) point")

    values = {quantity: np.empty(shape) for quantity in SAVED}
    for k in range(len(axes.vbs)):
        for quantity in SAVED:
            values[quantity][gate_at, drain_at, k] = raw[vector(f"c{k}", geometry, quantity)]

    vgs = np.broadcast_to(gates[:, None, None], shape)
    vds = np.broadcast_to(drains[None, :, None], shape)
    vbs = np.broadcast_to(np.asarray(axes.vbs)[None, None, :], shape)
    source_overlap = overlap_charge(vgs, values["cgso"]).reshape(shape)
    drain_overlap = overlap_charge(vgs - vds, values["cgdo"]).reshape(shape)
    bulk_overlap = overlap_charge(vgs - vbs, values["cgbo"]).reshape(shape)

    tables = {
        "id": values["id"],
        "isub": values["isub"],
        "qg": values["qg"] + source_overlap + drain_overlap + bulk_overlap,
        "qd": values["qd"] - drain_overlap,
        "qs": values["qs"] - source_overlap,
    }
    tables["qb"] = -(tables["qg"] + tables["qd"] + tables["qs"])
    return {name: np.ascontiguousarray(tables[name][rows][:, columns]) for name in GRID}


# ---------------------------------------------------------------------------
# Junction tables
# ---------------------------------------------------------------------------

def cumulative_charge(levels, capacitance):
    """Integral of capacitance over levels along the last axis, 0 at 0 V."""
    steps = np.diff(levels)
    charge = np.concatenate([np.zeros(capacitance.shape[:-1] + (1,)),
                             np.cumsum(0.5 * (capacitance[..., 1:] + capacitance[..., :-1]) * steps, axis=-1)],
                            axis=-1)
    zero = np.nonzero(np.abs(levels) <= LATTICE_SLACK)[0]
    if not zero.size:
        raise EgretError("the junction sweep does not pass 0 V")
    return charge - charge[..., zero[:1]]


def junction_tables(raw, geometry, axes, gmin=GMIN):
    """{side_junction_quantity: array (term, level)} from the three fit devices."""
    levels, rows = sweep_rows(axes.junction, JUNCTION_STEP)
    swept = geometry.sign * raw["j"]
    at = lattice_index(swept, levels[0], JUNCTION_STEP, len(levels), "junction sweep")
    if len(at) != len(levels) or np.any(np.sort(at) != np.arange(len(levels))):
        raise EgretError("the junction sweep misses or repeats a level")
    order = np.argsort(at)

    fit = fit_devices(geometry)
    matrix = np.array([[1.0, ad, pd] for ad, pd in fit])
    edge = geometry.w * geometry.nf
    tables = {}
    for side, (capacitance_name, current_name) in SIDES.items():
        capacitance = np.array([raw[vector(f"j{k}", geometry, capacitance_name)][order] for k in range(len(fit))])
        # ngspice puts gmin across the junction inside its current; the solver stamps it itself
        current = np.array([raw[vector(f"j{k}", geometry, current_name)][order] - gmin * levels
                            for k in range(len(fit))])
        for name, value in (("charge", cumulative_charge(levels, capacitance)),
                            ("capacitance", capacitance), ("current", current)):
            constant, area, perimeter = np.linalg.solve(matrix, value)
            terms = np.array([area, perimeter, constant + perimeter * edge])
            tables[f"{side}_junction_{name}"] = np.ascontiguousarray(terms[:, rows])
    return tables


# ---------------------------------------------------------------------------
# Table files
# ---------------------------------------------------------------------------

def table_folder(corner_name, build=paths.BUILD):
    return Path(build) / corner_name / "devices"


def write_table(folder, key, arrays, metadata):
    """KEY.npz and KEY.json, each written whole under a temporary name first."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{key}.npz"
    temporary = folder / f"{key}.npz.part"
    with open(temporary, "wb") as stream:
        np.savez(stream, **arrays)
    os.replace(temporary, target)
    target = folder / f"{key}.json"
    temporary = folder / f"{key}.json.part"
    temporary.write_text(json.dumps(metadata, indent=1) + "\n")
    os.replace(temporary, target)


@dataclass(eq=False)
class Table:
    key: str
    axes: Axes
    arrays: dict
    metadata: dict = field(default_factory=dict)

    def junction(self, side, quantity, ad, pd):
        """Junction charge, capacitance or current of one device (ad in um^2, pd in um) at every level."""
        area, sidewall, gate_edge = self.arrays[f"{side}_junction_{quantity}"]
        return ad * area + (pd - self.metadata["junction"]["gate_edge_um"]) * sidewall + gate_edge


def array_names():
    return ["vgs", "vds", "vbs", "junction", *GRID,
            *(f"{side}_junction_{name}" for side in SIDES for name in JUNCTION)]


def load(corner_name, key, build=paths.BUILD):
    """The table of one geometry; a missing, garbled or malformed file fails."""
    folder = table_folder(corner_name, build)
    writer = f"python3 -m egret.devices sample --corner {corner_name}"
    for suffix in ("npz", "json"):
        path = folder / f"{key}.{suffix}"
        if not path.is_file():
            raise StepError(STEP, key, f"device table missing: {paths.shown(path)} ({writer} writes it)")

    try:
        metadata = json.loads((folder / f"{key}.json").read_text())
        sizes = [int(metadata["axes"][name]) for name in ("vgs", "vds", "vbs", "junction")]
        float(metadata["junction"]["gate_edge_um"])
    except (ValueError, KeyError, TypeError) as error:
        raise StepError(STEP, key, f"garbled metadata {key}.json: {error}") from None
    if metadata.get("key") != key:
        raise StepError(STEP, key, f"{key}.json holds the metadata of {metadata.get('key')}")

    try:
        with np.load(folder / f"{key}.npz", allow_pickle=False) as data:
            arrays = {name: np.array(data[name]) for name in data.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise StepError(STEP, key, f"garbled table {key}.npz: {error}") from None

    missing = [name for name in array_names() if name not in arrays]
    if missing:
        raise StepError(STEP, key, f"{key}.npz lacks " + ", ".join(missing))
    try:
        for name, size in zip(("vgs", "vds", "vbs", "junction"), sizes):
            check_axis(name, arrays[name])
            if len(arrays[name]) != size:
                raise EgretError(f"axis {name} has {len(arrays[name])} levels, the metadata {size}")
    except EgretError as error:
        raise StepError(STEP, key, str(error)) from None
    axes = Axes(*(arrays.pop(name) for name in ("vgs", "vds", "vbs", "junction")))

    for name, value in arrays.items():
        expected = axes.shape if name in GRID else (len(TERMS), len(axes.junction))
        if value.dtype != np.float64 or value.shape != expected:
            raise StepError(STEP, key, f"{name} is {value.dtype} {value.shape}, float64 {expected} expected")
        if not np.all(np.isfinite(value)):
            raise StepError(STEP, key, f"{name} holds a non-finite value")
    return Table(key, axes, arrays, metadata)


# ---------------------------------------------------------------------------
# Sampling
# ---------------------------------------------------------------------------

def sample_geometry(geometry, device, corner_name="tt", axes=AXES, build=paths.BUILD, command=""):
    """Run, check and write the table of one geometry; returns the ngspice run."""
    corner = corners.corner(corner_name)
    for name in ("vgs", "vds", "vbs", "junction"):
        check_axis(name, getattr(axes, name))
    folder = paths.runs("devices", build) / geometry.key
    run = run_deck(folder, deck_text(geometry, device, corner, axes))

    resistance = read_raw(folder / "resistance.raw", 1)
    drain, source = series_resistance(resistance, geometry.sign)
    difference = check_topology(read_raw(folder / "topology.raw", 1))
    junction_levels, _ = sweep_rows(axes.junction, JUNCTION_STEP)
    junction_raw = read_raw(folder / "junction.raw", len(junction_levels))
    gates, _ = sweep_rows(axes.vgs, SWEEP_STEP)
    drains, _ = sweep_rows(axes.vds, SWEEP_STEP)
    grid_raw = read_raw(folder / "grid.raw", len(gates) * len(drains))

    arrays = {"vgs": np.asarray(axes.vgs, float), "vds": np.asarray(axes.vds, float),
              "vbs": np.asarray(axes.vbs, float), "junction": np.asarray(axes.junction, float)}
    arrays.update(grid_tables(grid_raw, geometry, axes))
    arrays.update(junction_tables(junction_raw, geometry, axes))

    metadata = {
        "key": geometry.key,
        "generator": command or "egret.devices.sample.sample_geometry",
        "model": geometry.model,
        "w_um": geometry.w,
        "l_um": geometry.l,
        "nf": geometry.nf,
        "polarity": geometry.polarity,
        "corner": corner.name,
        "process_section": corner.process,
        "temperature_C": corner.temp,
        "sign_convention": CONVENTION,
        "axis_names": list(AXIS_NAMES[geometry.polarity]),
        "axes": {"vgs": len(axes.vgs), "vds": len(axes.vds), "vbs": len(axes.vbs),
                 "junction": len(axes.junction)},
        "units": {**UNITS, "axes": "V"},
        "charges": "intrinsic charge as ngspice reports it plus the overlap charge, the overlap "
                   "capacitances cgso, cgdo and cgbo integrated from 0 V over vgs, vgs - vds and "
                   "vgs - vbs; qb = -(qg + qd + qs) and holds no junction charge",
        "series_resistance_ohm": {
            "drain": drain,
            "source": source,
            "method": f"op of the kit wrapper as extracted ({device.cell} {device.name}) at vgs = vds = "
                      f"{corner.vdd:g} V: each drop between a terminal and the inner node that the "
                      f"instance's vgs and vds give, over that terminal's current",
            "check": f"op at vgs = {corner.vdd:g} V, vds = {corner.vdd / 2:g} V of the wrapper against the "
                     f"intrinsic device between resistors of these values, largest difference of the "
                     f"inner vgs, vds and vbs",
            "check_difference_V": difference,
            "check_limit_V": TOPOLOGY_LIMIT,
        },
        "gmin_S": GMIN,
        "junction": {
            "quantities": list(JUNCTION),
            "terms": list(TERMS),
            "units": {name: list(units) for name, units in JUNCTION_UNITS.items()},
            "gate_edge_um": geometry.w * geometry.nf,
            "use": "value = ad area + (pd - gate_edge_um) sidewall + gate_edge, with the level in n-type "
                   "sign (vbd or vbs); charge is capbd or capbs integrated from 0 V, current is ibd or ibs "
                   "less gmin times the level",
            "fit_devices_um": [list(pair) for pair in fit_devices(geometry)],
        },
        "ngspice": grid_raw.command,
        "sampling_seconds": round(run.seconds, 3),
        "core_seconds": round(run.core_seconds, 3),
        "points": {"grid": int(np.prod(axes.shape)), "swept": int(len(gates) * len(drains) * len(axes.vbs)),
                   "junction": len(junction_levels)},
    }
    write_table(table_folder(corner_name, build), geometry.key, arrays, metadata)
    return run


def _print(text):
    print(text, flush=True)


def sample(corner_name="tt", jobs=2, build=paths.BUILD, keys=(), axes=AXES, command="", log=_print):
    """Sample every geometry (or those of keys), one ngspice process a geometry per worker."""
    corners.corner(corner_name)
    found = geometries.find(build)
    log(f"{len(found)} distinct geometries")
    if keys:
        known = {geometry.key: geometry for geometry in found}
        unknown = [key for key in keys if key not in known]
        if unknown:
            raise StepError(STEP, "library", "no geometry " + ", ".join(unknown))
        found = {known[key]: found[known[key]] for key in keys}

    started = time.monotonic()
    failures = []
    core = 0.0
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(sample_geometry, geometry, devices[0], corner_name, axes, build, command): geometry
                   for geometry, devices in found.items()}
        for done, future in enumerate(as_completed(futures), 1):
            geometry = futures[future]
            try:
                run = future.result()
            except EgretError as error:
                failures.append(f"{geometry.key}: {error}")
                log(f"geometry {done} of {len(futures)}: {geometry.key} failed: {error}")
                continue
            core += run.core_seconds
            log(f"geometry {done} of {len(futures)}: {geometry.key}, {run.seconds:.1f} s")
    log(f"sampling: {time.monotonic() - started:.1f} s, {core:.1f} core seconds")
    if failures:
        raise StepError(STEP, "library", f"{len(failures)} of {len(futures)} geometries failed: "
                        + "; ".join(failures))
