# ---------------------------------------------------------------------------
# proof.py  Id-Vg proof of every applied threshold shift
# ---------------------------------------------------------------------------

import json
import math
import os
import re
import shutil
import subprocess
import textwrap
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from egret import cells, kit, paths, rst, tools
from egret.characterise.engine import workers
from egret.corners import corner as get_corner
from egret.errors import EgretError, StepError

STEP = "proof"

LIMIT_MV   = 1.0        # measured minus applied, either sign
LEVEL_A    = 100e-9     # constant-current level, times W/L
DRAIN_LOW  = 0.05       # |Vds| of the linear sweep
GATE_STEP  = 0.001      # V
MIN_POINTS = 3
BIN_MV     = 0.1

_ERROR_LINE = re.compile(r"^\s*error\b", re.IGNORECASE)


class ProofError(EgretError):
    pass


# ---------------------------------------------------------------------------
# Threshold extraction
# ---------------------------------------------------------------------------

def crossing(gate, current, level):
    """Gate voltage at which |Id| reaches level, interpolated in log |Id|."""
    try:
        gate = np.asarray(gate, dtype=float)
        current = np.abs(np.asarray(current, dtype=float))
    except (TypeError, ValueError):
        raise ProofError("sweep holds values that are not numbers") from None
    if gate.ndim != 1 or gate.shape != current.shape:
        raise ProofError(f"sweep has {gate.size} gate values and {current.size} currents")
    if gate.size < MIN_POINTS:
        raise ProofError(f"sweep has only {gate.size} points")
    if not (np.all(np.isfinite(gate)) and np.all(np.isfinite(current))):
        raise ProofError("sweep holds a value that is not finite")
    steps = np.diff(gate)
    if np.any(steps <= 0):
        raise ProofError("gate sweep does not rise at every point")
    if np.max(steps) > GATE_STEP * (1 + 1e-6):
        raise ProofError(f"gate step {np.max(steps) * 1e3:.3g} mV is coarser than {GATE_STEP * 1e3:g} mV")
    if not (math.isfinite(level) and level > 0):
        raise ProofError(f"current level {level} is not a positive number")

    above = current >= level
    changes = np.flatnonzero(above[1:] != above[:-1])
    if changes.size == 0:
        where = "stays above" if above[0] else "never reaches"
        raise ProofError(f"|Id| {where} {level:.4g} A over {gate[0]:g} V to {gate[-1]:g} V")
    if changes.size > 1:
        raise ProofError(f"|Id| crosses {level:.4g} A {changes.size} times")
    index = changes[0]
    first, second = current[index], current[index + 1]
    if first <= 0 or second <= 0:
        raise ProofError(f"|Id| is zero beside the crossing at {gate[index]:g} V")
    fraction = (math.log(level) - math.log(first)) / (math.log(second) - math.log(first))
    return float(gate[index] + fraction * (gate[index + 1] - gate[index]))


def threshold(gate, current, level, source):
    """Threshold as a gate-source voltage (negative for a pfet)."""
    return crossing(gate, current, level) - source


def measured_shift(kind, fresh, shifted):
    """Growth of |Vth| in mV, positive for a positive shift of either kind."""
    if kind == "nfet":
        return (shifted - fresh) * 1e3
    if kind == "pfet":
        return (abs(shifted) - abs(fresh)) * 1e3
    raise ProofError(f"unknown device kind '{kind}'")


def within(measured_mV, applied_mV, limit=LIMIT_MV):
    difference = measured_mV - applied_mV
    return math.isfinite(difference) and abs(difference) <= limit


def _drain(vds):
    return f"{vds * 1e3:g} mV" if vds < 1 else f"{vds:g} V"


def current_level(params):
    try:
        width, length = float(params["w"]), float(params["l"])
    except (KeyError, ValueError):
        raise ProofError(f"device sizes {params} lack a numeric w or l") from None
    if width <= 0 or length <= 0:
        raise ProofError(f"device sizes w={width} l={length} are not positive")
    return LEVEL_A * width / length


# ---------------------------------------------------------------------------
# Records and aged netlists
# ---------------------------------------------------------------------------

def _kind(model):
    return "pfet" if "pfet" in model else "nfet" if "nfet" in model else None


def _subckt_lines(text, name):
    """Ports and element lines (split into words) of one subcircuit."""
    ports, lines = [], []
    inside = False
    for raw in text.splitlines():
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            ports = words[2:]
            continue
        if inside and head == ".ends":
            return ports, lines
        if inside and head.startswith("+"):
            raise ProofError(f"continuation lines are not expected in .subckt {name}")
        if inside:
            lines.append(words)
    raise ProofError(f"no complete .subckt {name}")


def _volts(words):
    values = [word for word in words if word.lower() != "dc"]
    if len(values) != 1:
        raise ProofError(f"shift source '{' '.join(words)}' is not a plain DC value")
    try:
        value = float(values[0])
    except ValueError:
        raise ProofError(f"shift source value '{values[0]}' is not a number") from None
    if not math.isfinite(value):
        raise ProofError(f"shift source value '{values[0]}' is not finite")
    return value


def netlist_devices(text, aged_cell):
    """Instance and gate offset of every transistor in an aged subcircuit.

    The offset is V(device gate) - V(cell gate net), read from the DC source
    whose one side is the device's gate pin.
    """
    ports, lines = _subckt_lines(text, aged_cell)
    uses = Counter()
    for words in lines:
        uses.update(words[1:5] if words[0][0].lower() in "xm" else words[1:3])
    sources = [words for words in lines if words[0][0].lower() == "v"]
    found = {}
    for words in lines:
        if words[0][0].lower() not in "xm" or len(words) < 6:
            continue
        kind = _kind(words[5])
        if kind is None:
            continue
        pin = words[2]
        feeding = [source for source in sources if len(source) >= 4 and pin in source[1:3]]
        if len(feeding) != 1 or uses[pin] != 2 or pin in ports:
            raise ProofError(f"{words[0]}: gate pin {pin} is not a node of its own between one "
                             f"DC source and the gate, so no shift source is in series")
        source = feeding[0]
        plus, minus = source[1:3]
        offset = _volts(source[3:]) * (1 if plus == pin else -1)
        params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        found[words[0]] = {"name": words[0], "kind": kind, "model": words[5], "pin": pin,
                           "gate": minus if plus == pin else plus, "params": params,
                           "offset": offset, "source": " ".join(source)}
    return found


def read_record(path):
    """An aged record checked against the netlist beside it."""
    path = Path(path)
    if not path.is_file():
        raise StepError(STEP, str(path), "aged record missing")
    try:
        record = json.loads(path.read_text())
        cell, aged_cell = record["cell"], record["aged_cell"]
        entries = record["devices"]
        table = record["shift_table"]
        corner_name = record.get("corner", "tt")
        if not (isinstance(entries, list) and entries):
            raise ValueError("no devices")
    except (ValueError, KeyError, TypeError) as error:
        raise StepError(STEP, str(path), f"garbled aged record: {error}") from None

    netlist = path.with_suffix(".spice")
    if not netlist.is_file():
        raise StepError(STEP, cell, f"aged netlist missing beside {path}: {netlist}")
    try:
        instances = netlist_devices(netlist.read_text(), aged_cell)
    except ProofError as error:
        raise StepError(STEP, cell, f"{netlist}: {error}") from None

    devices = []
    for entry in entries:
        try:
            name, kind, model, gate = entry["name"], entry["kind"], entry["model"], entry["gate"]
            p, applied, params = float(entry["p"]), float(entry["shift_mV"]), dict(entry["params"])
        except (KeyError, TypeError, ValueError) as error:
            raise StepError(STEP, cell, f"garbled device entry in {path}: {error}") from None
        if not (math.isfinite(applied) and 0.0 <= p <= 1.0):
            raise StepError(STEP, cell, f"{name}: p {p} or shift {applied} mV out of range in {path}")
        instance = instances.pop(name, None)
        if instance is None:
            raise StepError(STEP, cell, f"{name} of {path} is not a transistor of {netlist}")
        if (instance["kind"], instance["model"], instance["gate"]) != (kind, model, gate):
            raise StepError(STEP, cell, f"{name}: record has {kind} {model} at {gate}, the netlist "
                                        f"{instance['kind']} {instance['model']} at {instance['gate']}")
        if {key: str(value) for key, value in params.items()} != instance["params"]:
            raise StepError(STEP, cell, f"{name}: record sizes {params} differ from the netlist's "
                                        f"{instance['params']}")
        devices.append({**instance, "p": p, "shift_mV": applied})
    if instances:
        raise StepError(STEP, cell, f"transistors {sorted(instances)} of {netlist} are not in {path}")
    return {"path": path, "cell": cell, "aged_cell": aged_cell, "table": table, "corner": corner_name,
            "devices": devices}


# ---------------------------------------------------------------------------
# Device and shift pairs
# ---------------------------------------------------------------------------

@dataclass
class Pair:
    """One distinct device with one distinct shift, and the results of its sweeps."""
    model: str
    kind: str
    params: dict
    applied_mV: float
    offset: float
    users: list = field(default_factory=list)
    fresh: dict = field(default_factory=dict)
    measured: dict = field(default_factory=dict)
    error: str = ""

    @property
    def size_key(self):
        return tuple(sorted(self.params.items()))

    def differences(self):
        return {drain: value - self.applied_mV for drain, value in self.measured.items()}

    def worst(self):
        differences = self.differences()
        if not differences:
            return None
        return max(differences.values(), key=abs)

    def label(self):
        sizes = " ".join(f"{key}={value}" for key, value in self.params.items())
        return f"{self.model} {sizes}"

    def used_by(self):
        return ", ".join(f"{cells.short(cell)} {name} ({p:.4f})" for cell, name, p in self.users)


@dataclass
class Proof:
    records: list
    pairs: list
    corner: object
    failures: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.failures

    def pair_of(self, aged_cell, name):
        for pair in self.pairs:
            if any(user[0] == aged_cell and user[1] == name for user in pair.users):
                return pair
        raise KeyError((aged_cell, name))

    def drains(self):
        return (DRAIN_LOW, self.corner.vdd)


def collect(records):
    pairs = {}
    for record in records:
        for device in record["devices"]:
            key = (device["model"], tuple(sorted(device["params"].items())), device["shift_mV"],
                   device["offset"])
            if key not in pairs:
                pairs[key] = Pair(device["model"], device["kind"], dict(device["params"]),
                                  device["shift_mV"], device["offset"])
            pairs[key].users.append((record["aged_cell"], device["name"], device["p"]))
    return sorted(pairs.values(), key=lambda pair: (pair.model, pair.size_key, pair.applied_mV, pair.offset))


# ---------------------------------------------------------------------------
# ngspice decks
# ---------------------------------------------------------------------------

def _bias(kind, vdd):
    """Source and bulk voltage, and drain voltage at each |Vds|."""
    if kind == "nfet":
        return 0.0, {DRAIN_LOW: DRAIN_LOW, vdd: vdd}
    return vdd, {DRAIN_LOW: vdd - DRAIN_LOW, vdd: 0.0}


def deck_text(model, kind, sizes, corner):
    """One DC sweep deck for every size of one model.

    sizes is a list of (params, offsets), with params in netlist order.

    Each copy has its own drain source, so its current is read from that
    source. A copy with an offset sees the gate through a series source
    written as in the aged netlist.
    """
    source_volts, drains = _bias(kind, corner.vdd)
    lines = [f"* egret shift proof of {model}",
             f'.lib "{kit.models()}" {corner.process}',
             f".temp {corner.temp:g}",
             "",
             "* gate, source and bulk",
             "Vgate gate 0 0",
             f"Vsource source 0 {source_volts:g}",
             ""]
    columns = []
    for size_index, (params, offsets) in enumerate(sizes):
        sizes_text = " ".join(f"{key}={value}" for key, value in params.items())
        size_key = tuple(sorted(params.items()))
        lines.append(f"* size {size_index}: {sizes_text}")
        for copy, offset in enumerate([None] + list(offsets)):
            for drain_index, (vds, volts) in enumerate(drains.items()):
                name = f"{size_index}_{copy}_{drain_index}"
                pin = "gate"
                if offset is not None:
                    pin = f"shift_{name}"
                    lines.append(f"Vshift_{name} {pin} gate {offset:.9f}")
                lines.append(f"Vdrain_{name} drain_{name} 0 {volts:g}")
                lines.append(f"X{name} drain_{name} {pin} source source {model} {sizes_text}")
                columns.append((size_key, offset, vds, f"i(Vdrain_{name})"))
        lines.append("")
    stop = corner.vdd
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=12",
              f"dc Vgate 0 {stop:g} {GATE_STEP:g}",
              "wrdata sweep.txt " + " ".join(column[3] for column in columns),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", columns


def read_sweep(text, count, points):
    """Gate voltages and count current columns from an ngspice wrdata file."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise ProofError("sweep output is empty")
    if len(lines[0].split()) != count + 1:
        raise ProofError(f"sweep output names {len(lines[0].split())} vectors, expected {count + 1}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != count + 1:
            raise ProofError(f"sweep output line {number} has {len(words)} values, expected {count + 1}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ProofError(f"sweep output line {number} is garbled: {line.strip()}") from None
    if len(rows) != points:
        raise ProofError(f"sweep output has {len(rows)} points, expected {points}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ProofError("sweep output holds a value that is not finite")
    return data[:, 0], data[:, 1:]


def run_model(model, kind, pairs, corner, folder):
    """Sweep every pair of one model in one ngspice run and fill in its results."""
    sizes = {}
    for pair in pairs:
        params, offsets = sizes.setdefault(pair.size_key, (pair.params, []))
        if pair.offset not in offsets:
            offsets.append(pair.offset)
    sizes = [sizes[key] for key in sorted(sizes)]
    deck, columns = deck_text(model, kind, sizes, corner)

    folder.mkdir(parents=True)
    kit.write_spiceinit(folder)
    (folder / "deck.sp").write_text(deck)
    env = {**os.environ, "OMP_NUM_THREADS": "1"}
    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.run([tools.require("ngspice"), "-b", "deck.sp"], cwd=folder, env=env,
                                 stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    log_text = (folder / "ngspice.log").read_text(errors="replace")
    errors = [line.strip() for line in log_text.splitlines() if _ERROR_LINE.match(line)]
    if process.returncode != 0 or errors:
        raise ProofError(f"ngspice exit {process.returncode}: {'; '.join(errors[:3]) or 'no message'} "
                         f"(see {folder / 'ngspice.log'})")
    output = folder / "sweep.txt"
    if not output.is_file():
        raise ProofError(f"ngspice wrote no sweep output (see {folder / 'ngspice.log'})")
    points = int(round(corner.vdd / GATE_STEP)) + 1
    gate, currents = read_sweep(output.read_text(errors="replace"), len(columns), points)

    source_volts, _ = _bias(kind, corner.vdd)
    thresholds = {}
    for index, (size_key, offset, vds, _) in enumerate(columns):
        try:
            level = current_level(dict(size_key))
            thresholds[(size_key, offset, vds)] = threshold(gate, currents[:, index], level, source_volts)
        except ProofError as error:
            copy = "without shift" if offset is None else f"with {offset * 1e3:g} mV at the gate"
            thresholds[(size_key, offset, vds)] = f"{copy} at |Vds| = {_drain(vds)}: {error}"

    for pair in pairs:
        problems = []
        for vds in (DRAIN_LOW, corner.vdd):
            fresh = thresholds[(pair.size_key, None, vds)]
            shifted = thresholds[(pair.size_key, pair.offset, vds)]
            problems += [found for found in (fresh, shifted) if isinstance(found, str)]
            if not problems:
                pair.fresh[vds] = fresh
                pair.measured[vds] = measured_shift(kind, fresh, shifted)
        if problems:
            pair.fresh, pair.measured = {}, {}
            pair.error = "; ".join(dict.fromkeys(problems))


# ---------------------------------------------------------------------------
# Proof
# ---------------------------------------------------------------------------

def prove(record_paths, run_dir, jobs=None):
    """Sweep every distinct device and shift of the records and judge each one."""
    if not record_paths:
        raise StepError(STEP, "-", "no aged record given")
    records = [read_record(path) for path in record_paths]
    corners = {record["corner"] for record in records}
    if len(corners) != 1:
        raise StepError(STEP, "-", f"records mix corners {sorted(corners)}")
    try:
        corner = get_corner(corners.pop())
    except EgretError as error:
        raise StepError(STEP, "-", str(error)) from None

    pairs = collect(records)
    models = sorted({pair.model for pair in pairs})
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)

    swept = []

    def one(model):
        group = [pair for pair in pairs if pair.model == model]
        try:
            run_model(model, group[0].kind, group, corner, run_dir / model)
        except EgretError as error:
            for pair in group:
                pair.error = str(error)
        swept.append(model)
        print(f"{STEP}: {model}, {len(group)} pairs, {len(swept)} of {len(models)} models swept", flush=True)

    with ThreadPoolExecutor(max_workers=max(1, min(jobs or workers(), len(models)))) as pool:
        list(pool.map(one, models))

    proof = Proof(records, pairs, corner)
    for pair in pairs:
        users = "; ".join(f"cell {cell} device {name}" for cell, name, _ in pair.users)
        if pair.error:
            proof.failures.append(f"{users} ({pair.label()}): {pair.error}")
            continue
        if sorted(pair.measured) != sorted(proof.drains()):
            proof.failures.append(f"{users} ({pair.label()}): not measured at both drain voltages")
            continue
        for vds, measured in pair.measured.items():
            if not within(measured, pair.applied_mV):
                proof.failures.append(
                    f"{users} ({pair.label()}): applied {pair.applied_mV:.4f} mV, measured "
                    f"{measured:.4f} mV at |Vds| = {_drain(vds)}, difference "
                    f"{measured - pair.applied_mV:+.4f} mV exceeds {LIMIT_MV:g} mV")
    return proof


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def histogram(values, width=BIN_MV):
    """Counts per bin of width mV, keyed by the bin's index (lower edge / width)."""
    return Counter(math.floor(value / width) for value in values)


def _mV(value, signed=False):
    text = f"{round(value, 4) + 0.0:{'+' if signed else ''}.4f}"
    return text.replace("+0.0000", "0.0000")


def _edge(index):
    return "0.0" if index == 0 else f"{index * BIN_MV:+.1f}"


def _paragraph(text):
    return textwrap.wrap(text, width=79) + [""]


_table = rst.list_table


def _section(number, title):
    heading = f"{number} {title}"
    return [heading, "=" * len(heading), ""]


def report_text(proof, command):
    low, high = proof.drains()
    corner = proof.corner
    tables = ", ".join(sorted({record["table"] for record in proof.records}))
    differences = [(value, pair, vds) for pair in proof.pairs for vds, value in pair.differences().items()]
    title = "egret-aging: threshold shift proof"
    lines = [".. " + "-" * 75,
             ".. shift_proof.rst  Id-Vg proof of the applied threshold shifts",
             ".. " + "-" * 75,
             "",
             "=" * len(title), title, "=" * len(title), ""]

    # method
    lines += _section(1, "Method")
    lines += _paragraph(
        "An aged cell is the extracted netlist with a DC source in series with each "
        "transistor gate. The source adds the threshold shift to a pfet's gate and "
        "subtracts it from an nfet's, so the whole current and charge characteristic "
        "moves along the gate voltage. The shift is a stated assumption and not a "
        f"calibrated model, because the kits carry no BTI data. The shifts proved here "
        f"were taken from {tables}.")
    lines += _paragraph(
        "Each distinct device (model and every size parameter) is swept in ngspice with "
        "each distinct shift of the records, once with the shift source in series with "
        "the gate as the aged netlist has it and once without. The kit's combined models "
        f"are read at section {corner.process} and {corner.temp:g} C, and the gate is stepped "
        f"by {GATE_STEP * 1e3:g} mV. A pfet has its source and bulk at {high:g} V, an nfet at 0 V.")
    lines += _paragraph(
        "The threshold is the gate-source voltage at which the drain current reaches "
        f"{LEVEL_A * 1e9:g} nA times W/L in magnitude, interpolated in the logarithm of the "
        "current. The measured shift is the growth of the threshold's magnitude, which is "
        "positive for a positive shift of either kind. It must equal the applied shift "
        f"within {LIMIT_MV:g} mV with {low * 1e3:g} mV and with {high:g} V across the channel. "
        "A sweep that does not cross the current level, a short or garbled output and an "
        "ngspice failure each fail the proof.")
    command_lines = textwrap.wrap(command, width=72, break_long_words=False, break_on_hyphens=False)
    lines += ["The report was written by this command:", "", ".. code-block:: text", "",
              "   " + " \\\n     ".join(command_lines), ""]
    lines += _paragraph("Table 1 lists the aged records it ran on.")
    lines += _table("Aged records", ["Record", "Aged cell", "Devices"],
                    [[paths.shown(record["path"]), record["aged_cell"], str(len(record["devices"]))]
                     for record in proof.records])

    # result
    lines += _section(2, "Result")
    verdict = "passed" if proof.passed else "failed"
    summary = f"The proof {verdict} on {len(proof.pairs)} distinct device and shift pairs."
    if differences:
        value, pair, vds = max(differences, key=lambda item: abs(item[0]))
        cell, name, _ = pair.users[0]
        summary += (f" The worst measured minus applied shift is {_mV(value, True)} mV, on "
                    f"{name} of {cells.short(cell)} ({pair.model.split('__')[-1]}, applied "
                    f"{_mV(pair.applied_mV)} mV) with {_drain(vds)} across the channel.")
    lines += _paragraph(summary)
    if proof.failures:
        lines += _paragraph("The proof failed on these pairs:")
        lines += [f"* {failure}".replace("|", "\\|") for failure in proof.failures] + [""]
    lines += _paragraph(
        "Table 2 gives every device and shift, with sizes in um and um2 and shifts in "
        "mV. The difference is the larger of the two in magnitude.")
    rows = []
    for pair in proof.pairs:
        sizes = ", ".join(f"{key} {value}" for key, value in sorted(pair.params.items()))
        measured = [_mV(pair.measured[vds]) if vds in pair.measured else "none" for vds in (low, high)]
        worst = pair.worst()
        rows.append([pair.model.split("__")[-1], sizes, _mV(pair.applied_mV), *measured,
                     _mV(worst, True) if worst is not None else "failed", pair.used_by()])
    lines += _table("Devices and shifts",
                    ["Model", "Sizes", "Applied", f"Measured at {low * 1e3:g} mV",
                     f"Measured at {high:g} V", "Difference", "Used by (p)"], rows)

    # histogram
    lines += _section(3, "Histogram")
    values = [value for value, _, _ in differences]
    text = (f"Table 3 counts the measured minus applied shifts in bins of {BIN_MV:g} mV, with "
            "one value for each pair at each drain voltage.")
    if values:
        text += f" The worst value is {_mV(max(values, key=abs), True)} mV."
    lines += _paragraph(text)
    counts = histogram(values)
    rows = [[f"{_edge(index)} to {_edge(index + 1)}", str(counts[index])]
            for index in range(min(counts), max(counts) + 1)] if counts else []
    lines += _table("Measured minus applied (mV)", ["Bin (mV)", "Count"], rows)
    return "\n".join(lines).rstrip() + "\n"


def write_report(proof, command, target):
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    temporary = target.with_name(target.name + ".part")
    temporary.write_text(report_text(proof, command))
    os.replace(temporary, target)
    return target
