# ---------------------------------------------------------------------------
# probability.py  Gate signal probability of every transistor
# ---------------------------------------------------------------------------

import itertools
import math
import re
import textwrap
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from egret import cells, kit, paths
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
              "input_sources": "\n".join(sources), "ports": arcdefs.port_map(ports), "options": ""}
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


# ---------------------------------------------------------------------------
# Seeded random transient of a cell with a free-running clock
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class FlipFlop:
    """Pins of a rising-edge flip-flop with an active-low asynchronous reset."""
    clock: str
    data: str
    reset: str
    output: str


SAMPLED = {"sky130_fd_sc_hd__dfrtp_1": FlipFlop("CLK", "D", "RESET_B", "Q")}

SEED         = 4130
CYCLES       = 2000
RESET_CYCLES = 1
WARMUP       = 2
PERIOD       = 2e-9
RAMP         = 40e-12
CLOCK_RISE   = 0.8e-9
INSTANTS     = 200
BATCHES      = 20
MAX_STEP     = 100e-12
RAIL_MARGIN  = 0.1

# D and RESET_B change at the start of a cycle and the clock rises 0.8 ns
# later, so no input edge shares a breakpoint with a clock edge (coincident
# breakpoints stopped ngspice with a time step too small). A 40 ps ramp puts
# each input's half-swing point midway between two instants, where a 50 ps
# ramp put it on an instant and made the clock's count depend on noise.
# The reset cycle is followed by one drawn cycle that is not counted, so the
# release of the reset does not make a net that is constant afterwards read
# as toggling in the first sampled cycle.


@dataclass(frozen=True)
class Estimate:
    """Fraction of the sampled instants at which a net is above half the supply."""
    p: float
    error: float
    crossings: int
    instants: int

    @property
    def constant(self):
        return self.crossings == 0

    @property
    def grid_bound(self):
        # each crossing lies within half an instant spacing of where it is counted
        return self.crossings / (2 * self.instants)


@dataclass
class Sample:
    cell: str
    seed: int
    cycles: int
    pins: dict
    nets: dict
    drawn: dict
    output: object
    seconds: float
    steps: int
    settings: dict = field(default_factory=dict)

    def summary(self):
        """Fields of the sample written into an aged record."""
        return {"method": "seeded random transient", "seed": self.seed, "cycles": self.cycles,
                "seconds": round(self.seconds, 1), "time_points": self.steps, **self.settings,
                "drawn": {pin: float(bits[WARMUP:].mean()) for pin, bits in self.drawn.items()},
                "pins": {pin: _estimate_fields(estimate) for pin, estimate in self.pins.items()},
                "nets": {net: _estimate_fields(estimate) for net, estimate in self.nets.items()}}


def _estimate_fields(estimate):
    return {"p": estimate.p, "error": round(estimate.error, 9), "crossings": estimate.crossings,
            "grid_bound": round(estimate.grid_bound, 9), "constant": estimate.constant}


def settings():
    return {"warmup_cycles": WARMUP, "reset_cycles": RESET_CYCLES, "period_ns": PERIOD * 1e9,
            "ramp_ps": RAMP * 1e12, "clock_rise_ns": CLOCK_RISE * 1e9, "instants_per_cycle": INSTANTS,
            "batches": BATCHES, "max_step_ps": MAX_STEP * 1e12, "threshold": "VDD/2"}


def flip_flop(cell):
    try:
        return SAMPLED[cell]
    except KeyError:
        raise EgretError(f"{cell} has no random transient; only {', '.join(SAMPLED)} is sampled") from None


# stimulus and reference

def stimulus(flop, pin_probability, cycles, seed=SEED):
    """Drawn data and reset bits, one per cycle, from the first warm-up cycle.

    The first RESET_CYCLES hold data and reset low, and the rest of the
    WARMUP cycles are drawn like the sampled ones.

    Both pins draw from one generator in a fixed order whatever their
    probabilities, so bins of the same seed share their random numbers.
    """
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
        raise EgretError(f"cycle count {cycles!r} is not a whole number of 1 or more")
    if isinstance(seed, bool) or not isinstance(seed, int):
        raise EgretError(f"seed {seed!r} is not a whole number")
    generator = np.random.default_rng(seed)
    drawn = {}
    for pin in (flop.data, flop.reset):
        p = pin_probability.get(pin)
        if p is None:
            raise EgretError(f"no probability for pin {pin}")
        if isinstance(p, bool) or not isinstance(p, (int, float)) or not 0.0 <= p <= 1.0:
            raise EgretError(f"pin {pin} has probability {p!r}, outside 0 to 1")
        count = WARMUP - RESET_CYCLES + cycles
        numbers = generator.random(count)
        if p in (0, 1):
            bits = np.full(count, int(p), dtype=np.int8)
        else:
            bits = (numbers < p).astype(np.int8)
        drawn[pin] = np.concatenate([np.zeros(RESET_CYCLES, dtype=np.int8), bits])
    return drawn


def reference_output(flop, drawn):
    """Output of the reference flip-flop just before and just after each rising clock edge."""
    data, reset = drawn[flop.data], drawn[flop.reset]
    if len(data) != len(reset):
        raise EgretError("data and reset draws differ in length")
    before = np.zeros(len(data), dtype=np.int8)
    after = np.zeros(len(data), dtype=np.int8)
    state = None
    for cycle in range(len(data)):
        if reset[cycle]:
            if state is None:
                raise EgretError("the reference state is unknown: the first cycle does not reset")
            before[cycle] = state
            state = int(data[cycle])
        else:
            before[cycle] = 0
            state = 0
        after[cycle] = state
    return before, after


def check_indices():
    """Instants of a cycle at which the output is compared: before the edge and at the end."""
    spacing = PERIOD / INSTANTS
    before = math.floor(CLOCK_RISE / spacing - 0.5)
    return before, INSTANTS - 1


def check_output(flop, drawn, volts, vdd):
    """Fail unless the output sits at the reference level at both checks of every cycle.

    volts holds the output at every instant, one row per cycle from the first
    warm-up cycle.
    """
    before, after = reference_output(flop, drawn)
    if volts.shape != (len(before), INSTANTS):
        raise EgretError(f"output samples of shape {volts.shape}, expected {(len(before), INSTANTS)}")
    index_before, index_after = check_indices()
    misses = []
    for cycle in range(len(before)):
        for when, index, expected in (("before", index_before, before[cycle]),
                                      ("after", index_after, after[cycle])):
            value = volts[cycle, index]
            held = value > (1 - RAIL_MARGIN) * vdd if expected else value < RAIL_MARGIN * vdd
            if not held:
                misses.append((cycle, when, int(expected), value))
    if misses:
        cycle, when, expected, value = misses[0]
        raise EgretError(f"{flop.output} differs from the reference flip-flop at {len(misses)} checks, first in "
                         f"cycle {cycle} {when} the clock edge: expected {expected}, read {value:.3f} V")


# sources

def _pwl(bits, vdd, tstop):
    points = [(0.0, bits[0])]
    for cycle in range(1, len(bits)):
        if bits[cycle] != bits[cycle - 1]:
            start = cycle * PERIOD
            points += [(start, bits[cycle - 1]), (start + RAMP, bits[cycle])]
    points.append((tstop, bits[-1]))
    text = " ".join(f"{moment:.9e} {vdd * level:g}" for moment, level in points)
    return "\n+ ".join(textwrap.wrap(text, 100))


def input_sources(flop, drawn, vdd, tstop):
    high = PERIOD / 2 - RAMP
    lines = [f"Vin_{flop.clock.lower()} {flop.clock} 0 PULSE(0 {vdd:g} {CLOCK_RISE:.9e} {RAMP:.9e} "
             f"{RAMP:.9e} {high:.9e} {PERIOD:.9e})"]
    for pin in (flop.data, flop.reset):
        lines.append(f"Vin_{pin.lower()} {pin} 0 PWL({_pwl(drawn[pin], vdd, tstop)})")
    return "\n".join(lines)


# traces and estimates

def instants(cycles):
    """Regular sampling instants of each cycle, half a spacing off the cycle start."""
    spacing = PERIOD / INSTANTS
    return (np.arange(cycles)[:, None] * PERIOD + (np.arange(INSTANTS)[None, :] + 0.5) * spacing).ravel()


def read_traces(path, names, tstop):
    """Times and values of a wrdata file with one time column and the given vectors."""
    path = Path(path)
    if not path.is_file():
        raise EgretError(f"traces {path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    header = lines[0].split() if lines else []
    expected = ["time"] + [name.lower() for name in names]
    if [word.lower() for word in header] != expected:
        raise EgretError(f"traces {path}: columns {' '.join(header) or 'none'}, expected {' '.join(expected)}")
    if len(lines) < 3:
        raise EgretError(f"traces {path}: {len(lines) - 1} rows, expected at least 2")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise EgretError(f"traces {path}: garbled row: {error}") from None
    if data.shape[1] != len(expected):
        raise EgretError(f"traces {path}: {data.shape[1]} columns, expected {len(expected)}")
    if not np.all(np.isfinite(data)):
        raise EgretError(f"traces {path}: a value is not a finite number")
    times = data[:, 0]
    if np.any(np.diff(times) < 0):
        raise EgretError(f"traces {path}: time runs backwards")
    if times[0] > 0 or times[-1] < tstop * (1 - 1e-9):
        raise EgretError(f"traces {path}: covers {times[0]:.4g} s to {times[-1]:.4g} s, not 0 to {tstop:.4g} s")
    return times, {name: data[:, index + 1] for index, name in enumerate(names)}


def estimate(high, batches=BATCHES):
    """Probability that a net is high and its standard error from batch means.

    high holds one row of instants per cycle. Neighbouring instants and cycles
    are correlated, so the error is taken from the spread of the means of
    equal batches of whole cycles, not from the count of instants.
    """
    high = np.asarray(high, dtype=bool)
    if high.ndim != 2 or high.size == 0:
        raise EgretError(f"samples of shape {high.shape}, expected cycles by instants")
    cycles = high.shape[0]
    if batches < 2 or cycles % batches:
        raise EgretError(f"{cycles} cycles do not split into {batches} equal batches of at least one cycle")
    count = int(high.sum())
    means = high.reshape(batches, -1).mean(axis=1)
    error = float(means.std(ddof=1) / math.sqrt(batches))
    flat = high.ravel()
    crossings = int(np.count_nonzero(flat[1:] != flat[:-1]))
    return Estimate(p=count / high.size, error=error, crossings=crossings, instants=high.size)


# transient

def sample_transient(cell, netlist, ports, nets, pin_probability, run_dir, corner_name="tt",
                     cycles=CYCLES, seed=SEED):
    """Gate-high probability of each inner net from one seeded random transient.

    The output is compared with the reference flip-flop at every cycle, and
    any difference fails the run.
    """
    flop = flip_flop(cell)
    corner = get_corner(corner_name)
    drawn = stimulus(flop, pin_probability, cycles, seed)
    if cycles % BATCHES:
        raise EgretError(f"{cycles} cycles do not split into {BATCHES} equal batches")
    rows = WARMUP + cycles
    tstop = rows * PERIOD

    run_dir = Path(run_dir).resolve()
    traces = run_dir / "traces.txt"
    if any(character.isspace() for character in str(traces)):
        raise EgretError(f"run folder {run_dir} holds a blank, which ngspice's wrdata cannot take")
    pins = [flop.clock, flop.data, flop.reset, flop.output]
    names = [f"v({pin})" for pin in pins] + [f"v(xdut.{net})" for net in nets]
    fields = {"cell": cell, "models": str(kit.models()), "process": corner.process,
              "netlist": str(Path(netlist).resolve()), "temp": f"{corner.temp:g}", "vdd": f"{corner.vdd:g}",
              "input_sources": input_sources(flop, drawn, corner.vdd, tstop), "ports": arcdefs.port_map(ports)}
    commands = "\n".join(["let steps = length(time)", "print steps", f"wrdata {traces} {' '.join(names)}"])
    # the print step of tran is also ngspice's largest time step
    point = Point(key="sample", params={}, tstop=tstop, tstep=MAX_STEP, measures=[Measure("steps", commands)])

    started = time.monotonic()
    result = Ngspice(run_dir, 1).run("sample.sp", fields, [point])["sample"]
    seconds = time.monotonic() - started
    if not result.ok:
        raise EgretError(f"random transient: {result.error}")

    times, columns = read_traces(traces, names, tstop)
    moments = instants(rows)
    volts = {name: np.interp(moments, times, column).reshape(rows, INSTANTS) for name, column in columns.items()}
    check_output(flop, drawn, volts[f"v({flop.output})"], corner.vdd)

    def high(name):
        return volts[name][WARMUP:] > corner.vdd / 2

    return Sample(cell=cell, seed=seed, cycles=cycles,
                  pins={pin: estimate(high(f"v({pin})")) for pin in pins},
                  nets={net: estimate(high(f"v(xdut.{net})")) for net in nets},
                  drawn=drawn, output=volts[f"v({flop.output})"], seconds=seconds,
                  steps=int(result.values["steps"]), settings=settings())
