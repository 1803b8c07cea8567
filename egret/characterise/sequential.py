# ---------------------------------------------------------------------------
# sequential.py  Flip-flop delays, constraints and pin capacitance
# ---------------------------------------------------------------------------

import math
import time
from dataclasses import dataclass
from pathlib import Path

from egret import cells, kit, paths
from egret.characterise import arcs as arcdefs
from egret.characterise.engine import Measure, Ngspice, Point
from egret.characterise.tables import kit_setup, open_netlist
from egret.corners import corner as get_corner
from egret.errors import EgretError, StepError

STEP     = "characterise"
TEMPLATE = "seq.sp"

CLOCK  = "CLK"
DATA   = "D"
CLEAR  = "RESET_B"
OUTPUT = "Q"

# preparation from the reset operating point
RELEASE   = 0.1e-9
PREP_GAP  = 0.4e-9
PREP_RAMP = 20e-12
CORNERS   = 12
SPACING   = 2e-14

# constraints
PUSHOUT   = 0.10
GLITCH    = 0.10
STEPS     = 12
FAR_GAP   = 1.0
HIGH_GAP  = 0.5
KICK_LEAD = 10e-12

# capacitance point: the grid slew nearest this, at the smallest load
CAPACITANCE_SLEW_NS = 0.1

MEASURED = ("delay", "slew", "before", "level", "charge")


def _key(value):
    return float(f"{value:.9g}")


# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------

class Wave:
    """Corners of one input's PWL source, from its level at time zero."""

    def __init__(self, level):
        self.corners = [(0.0, level)]

    @property
    def level(self):
        return self.corners[-1][1]

    def _add(self, when, level):
        last = self.corners[-1][0]
        if when < last + SPACING:
            raise EgretError(f"waveform corner at {when:.4e} s does not follow the one at {last:.4e} s")
        self.corners.append((when, level))

    def edge(self, middle, ramp, level):
        """Straight ramp from the present level, crossing half way at middle."""
        start = middle - ramp / 2
        self._add(start, self.level)
        self._add(start + ramp, level)

    def pulse(self, middle, width, ramp, level):
        """Pulse toward level and back, width apart between its half-swing crossings.

        A pulse narrower than its ramp is a triangle whose sides keep the
        ramp's slope, so it peaks short of level and still crosses half way
        exactly width apart.
        """
        if width < 0:
            raise EgretError(f"pulse width {width:.4e} s is negative")
        base = self.level
        start = middle - ramp / 2
        self._add(start, base)
        if width >= ramp:
            self._add(start + ramp, level)
            if width >= ramp + SPACING:
                self._add(start + width, level)
            self._add(start + width + ramp, base)
        else:
            self._add(start + (ramp + width) / 2, base + (level - base) * (ramp + width) / (2 * ramp))
            self._add(start + ramp + width, base)

    def params(self, pin, tstop):
        """Corner parameters of the deck; spare corners sit past the run's end."""
        if len(self.corners) > CORNERS:
            raise EgretError(f"{pin} needs {len(self.corners)} waveform corners, the deck has {CORNERS}")
        corners = list(self.corners)
        while len(corners) < CORNERS:
            corners.append((max(tstop, corners[-1][0]) + 1e-9, corners[-1][1]))
        name = pin.lower()
        params = {}
        for number, (when, level) in enumerate(corners):
            if number:
                params[f"t_{name}_{number}"] = when
            params[f"v_{name}_{number}"] = level
        return params


def source_lines(pins):
    lines = []
    for pin in pins:
        name = pin.lower()
        defaults = " ".join([f"v_{name}_0=0"] + [f"t_{name}_{n}={n}e-9 v_{name}_{n}=0" for n in range(1, CORNERS)])
        corners = " ".join(["0 {v_%s_0}" % name] + ["{t_%s_%d} {v_%s_%d}" % (name, n, name, n)
                                                     for n in range(1, CORNERS)])
        lines.append(f".param {defaults}")
        lines.append(f"{arcdefs.source(pin)} {pin} 0 PWL({corners})")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def odd_step(step):
    """The largest step at or below step whose five printed digits end in 1, 3, 7 or 9.

    With a round cap (1 ps) ngspice stopped with a timestep too small on CLK
    pulses at 1.5 ns slew. After a breakpoint it steps a quiet stretch by
    0.1, 0.2, 0.4 and 0.8 of the cap and then by the cap, and it landed a
    rounding error short of a corner a whole number of picoseconds and a half
    later. Corners are printed to whole femtoseconds, and no point of that
    sequence falls on one when the cap's last printed digit is odd and not 5.
    """
    mantissa, exponent = f"{step:.4e}".split("e")
    digits = int(mantissa.replace(".", ""))
    exponent = int(exponent)
    while digits % 2 == 0 or digits % 5 == 0:
        digits -= 1
        if digits < 10000:
            digits, exponent = 99999, exponent - 1
    return float(f"{digits / 10000:.4f}e{exponent}")


@dataclass
class Run:
    """One ngspice run and what its measures are judged against."""
    waves: dict
    tstop: float
    tstep: float
    measures: list
    load: float
    start_rail: float
    rail: float = 0.0
    trig: float = 0.0
    kick: float = 0.0
    glitch: bool = False

    @property
    def kick_time(self):
        return self.tstop - KICK_LEAD

    def point(self, key):
        params = {}
        for pin, wave in self.waves.items():
            params.update(wave.params(pin, self.tstop))
        params["load_q"] = self.load
        params["t_kick"] = self.kick_time if self.kick else self.tstop + 1e-9
        params["kick"] = self.kick
        return Point(key=key, params=params, tstop=self.tstop, tstep=self.tstep, measures=self.measures)


class Bench:
    """Waveforms, run lengths and measures of the flip-flop's runs."""

    def __init__(self, vdd, span, max_step=arcdefs.MAX_STEP):
        self.vdd = vdd
        self.span = span
        self.max_step = max_step
        self.half = arcdefs.DELAY_LEVEL * vdd

    def level(self, bit):
        return self.vdd if bit else 0.0

    def ramp(self, slew_ns):
        return slew_ns * 1e-9 / self.span

    def tstep(self, *ramps):
        return odd_step(max(1e-13, min(min(ramps) / 50, self.max_step)))

    @staticmethod
    def settle(load):
        return arcdefs.SETTLE_FIXED + arcdefs.SETTLE_PER_FARAD * load

    def prepare(self, clock, data, q=0, released=True, load=0.0):
        """Waves from the reset operating point to the asked state, and the time they end.

        At time zero RESET_B is low with CLK high, so both latches are
        reset. RESET_B is released (unless held), a CLK low-high pair
        captures a high Q, and CLK and D are brought to their levels, each by
        a fast edge PREP_GAP after the one before. Q's rise on the capture
        is given the load's share of the settle time as well.

        A held reset starts at CLK's own level instead, from the operating
        point of a reset held long. With CLK low the master follows D while
        its reset only cuts the feedback, and the stack node under the reset
        device is left where leakage sets it. Coming from CLK high 0.45 ns
        earlier left that node charged, and removal read 347 ps where a
        reset held long needs about 420 ps (CLK 10 ps, RESET_B 500 ps).
        """
        if q and not released:
            raise EgretError("Q cannot be high while RESET_B is held low")
        start = self.vdd if released else self.level(clock)
        waves = {CLOCK: Wave(start), DATA: Wave(self.level(1 if q else data)), CLEAR: Wave(0.0)}
        moment = RELEASE

        def step(pin, level):
            nonlocal moment
            waves[pin].edge(moment + PREP_RAMP / 2, PREP_RAMP, level)
            moment += PREP_GAP

        if released:
            step(CLEAR, self.vdd)
        if q:
            step(CLOCK, 0.0)
            step(CLOCK, self.vdd)
            moment += arcdefs.SETTLE_PER_FARAD * load
        if waves[CLOCK].level != self.level(clock):
            step(CLOCK, self.level(clock))
        if waves[DATA].level != self.level(data):
            step(DATA, self.level(data))
        return waves, max(moment, RELEASE + PREP_GAP)

    # measures

    def _before(self, t0):
        return Measure("before", f"meas tran before find v({OUTPUT}) at={t0:.9e}")

    def _level(self, tstop):
        return Measure("level", f"meas tran level find v({OUTPUT}) at={tstop - arcdefs.LEVEL_MARGIN:.9e}")

    def _edge(self, waves, t0, pin, in_edge, out_edge, slew_ns, load_pf, kinds=MEASURED):
        ramp = self.ramp(slew_ns)
        load = load_pf * 1e-12
        waves[pin].edge(t0 + ramp / 2, ramp, self.level(in_edge == "rise"))
        tstop = t0 + ramp + self.settle(load)
        low, high = arcdefs.SLEW_LOW * self.vdd, arcdefs.SLEW_HIGH * self.vdd
        first, last = (low, high) if out_edge == "rise" else (high, low)
        text = {
            "delay":  f"meas tran delay trig v({pin}) val={self.half:.6g} td={t0:.9e} {in_edge}=1 "
                      f"targ v({OUTPUT}) val={self.half:.6g} td={t0:.9e} {out_edge}=1",
            "slew":   f"meas tran slew trig v({OUTPUT}) val={first:.6g} td={t0:.9e} {out_edge}=1 "
                      f"targ v({OUTPUT}) val={last:.6g} td={t0:.9e} {out_edge}=1",
            "charge": f"meas tran charge integ i({arcdefs.source(pin)}) from={t0:.9e} to={tstop:.9e}",
        }
        measures = []
        for kind in kinds:
            if kind == "before":
                measures.append(self._before(t0))
            elif kind == "level":
                measures.append(self._level(tstop))
            else:
                measures.append(Measure(kind, text[kind]))
        start = self.level(out_edge == "fall") if out_edge else None
        return Run(waves, tstop, self.tstep(ramp), measures, load, start_rail=start,
                   rail=self.level(out_edge == "rise") if out_edge else 0.0)

    # delay arcs

    def clock_edge(self, edge, slew_ns, load_pf):
        """CLK rising with D high (Q rises) or with D low (Q falls), RESET_B high."""
        data = 1 if edge == "rise" else 0
        waves, t0 = self.prepare(clock=0, data=data, q=1 - data, load=load_pf * 1e-12)
        return self._edge(waves, t0, CLOCK, "rise", edge, slew_ns, load_pf)

    def clear_edge(self, clock, data, slew_ns, load_pf):
        """RESET_B falling with Q high, CLK and D held."""
        waves, t0 = self.prepare(clock=clock, data=data, q=1, load=load_pf * 1e-12)
        return self._edge(waves, t0, CLEAR, "fall", "fall", slew_ns, load_pf)

    # pin charge

    def charge_edge(self, pin, edge, state, slew_ns, load_pf):
        """One edge of a pin in a state that leaves Q where it is (RESET_B falling clears it)."""
        rising = edge == "rise"
        if pin == CLOCK:
            waves, t0 = self.prepare(clock=0 if rising else 1, data=state, q=state, load=load_pf * 1e-12)
            start = state
        elif pin == DATA:
            waves, t0 = self.prepare(clock=state, data=0 if rising else 1)
            start = 0
        elif pin == CLEAR:
            waves, t0 = self.prepare(clock=state, data=1, q=0 if rising else 1, released=not rising,
                                     load=load_pf * 1e-12)
            start = 0 if rising else 1
        else:
            raise EgretError(f"no charge run for pin {pin}")
        run = self._edge(waves, t0, pin, edge, None, slew_ns, load_pf, kinds=("before", "charge"))
        run.start_rail = self.level(start)
        return run

    # constraints

    def far(self, check, x, y):
        """Constraint value of the reference run, whose edges lie far apart (ns)."""
        if check.timing_type == "min_pulse_width":
            return max(check.window[1], self.ramp(x) * 1e9) + FAR_GAP
        return (self.ramp(x) + self.ramp(y)) * 1e9 / 2 + FAR_GAP

    def removal_high(self, check, x, y):
        """CLK high time of a removal run, past the latest release of the window (s)."""
        ramp_clock, ramp_clear = self.ramp(x), self.ramp(y)
        return max(check.window[1] * 1e-9 + (ramp_clock + ramp_clear) / 2 + HIGH_GAP * 1e-9,
                   ramp_clock + HIGH_GAP * 1e-9)

    def pair_run(self, check, edge, x, y, value, load_pf, observe=None):
        """CLK rising with the constrained pin's edge value ns from it (Liberty's sign).

        observe is the reference CLK to Q delay (s) that closes a removal
        run's window after the next clock edge.
        """
        kind = check.timing_type
        rising = edge == "rise"
        ramp_clock, ramp_other = self.ramp(x), self.ramp(y)
        load = load_pf * 1e-12
        if kind == "setup_rising":
            waves, t0 = self.prepare(clock=0, data=0 if rising else 1, q=0 if rising else 1, load=load)
            out, offset = edge, -value
        elif kind == "hold_rising":
            waves, t0 = self.prepare(clock=0, data=0 if rising else 1, q=1 if rising else 0, load=load)
            out, offset = "fall" if rising else "rise", value
        elif kind in ("recovery_rising", "removal_rising"):
            if not rising:
                raise EgretError(f"{kind} has no fall_constraint")
            waves, t0 = self.prepare(clock=0, data=1, released=False)
            out, offset = "rise", -value if kind == "recovery_rising" else value
        else:
            raise EgretError(f"no pair run for {kind}")
        offset *= 1e-9
        clock = t0 + max(ramp_clock / 2, ramp_other / 2 - offset)
        waves[CLOCK].edge(clock, ramp_clock, self.vdd)
        waves[check.pin].edge(clock + offset, ramp_other, self.level(rising))
        last = max(clock + ramp_clock / 2, clock + offset + ramp_other / 2)
        tstep = self.tstep(ramp_clock, ramp_other)
        start_rail = self.level(out == "fall")

        if kind == "removal_rising":
            if observe is None:
                raise EgretError("a removal run needs the reference CLK to Q delay")
            fall = clock + self.removal_high(check, x, y)
            waves[CLOCK].edge(fall, ramp_clock, 0.0)
            end = fall + observe
            measures = [self._before(t0),
                        Measure("peak", f"meas tran peak max v({OUTPUT}) from={t0:.9e} to={end:.9e}")]
            return Run(waves, end + KICK_LEAD, tstep, measures, load, start_rail=start_rail, glitch=True)

        tstop = last + self.settle(load)
        return self._pushout(waves, t0, clock, out, tstop, tstep, load, start_rail)

    def pulse_run(self, check, edge, state, x, width, load_pf):
        """A pulse of width ns on CLK (high for rise, low for fall) or a low pulse on RESET_B."""
        ramp = self.ramp(x)
        states = dict(state)
        width *= 1e-9
        load = load_pf * 1e-12
        if check.pin == CLOCK:
            data = states[DATA]
            high = edge == "rise"
            waves, t0 = self.prepare(clock=0 if high else 1, data=data, q=1 - data, load=load)
            middle = t0 + ramp / 2
            waves[CLOCK].pulse(middle, width, ramp, self.level(high))
            trig = middle if high else middle + width
            out = "rise" if data else "fall"
        elif check.pin == CLEAR:
            if edge != "fall":
                raise EgretError("RESET_B has only a low pulse width")
            waves, t0 = self.prepare(clock=states[CLOCK], data=states[DATA], q=1, load=load)
            middle = t0 + ramp / 2
            waves[CLEAR].pulse(middle, width, ramp, 0.0)
            trig = middle
            out = "fall"
        else:
            raise EgretError(f"no pulse run for pin {check.pin}")
        tstop = middle + width + ramp / 2 + self.settle(load)
        return self._pushout(waves, t0, trig, out, tstop, self.tstep(ramp), load, self.level(out == "fall"))

    def _pushout(self, waves, t0, trig, out, tstop, tstep, load, start_rail):
        measures = [
            self._before(t0),
            Measure("delay", f"meas tran delay trig at={trig:.9e} "
                             f"targ v(probe) val={self.half:.6g} td={t0:.9e} {out}=1"),
            self._level(tstop),
        ]
        return Run(waves, tstop, tstep, measures, load, start_rail=start_rail,
                   rail=self.level(out == "rise"), trig=trig, kick=self.vdd if out == "rise" else -self.vdd)

    def search_run(self, search, value, load_pf, observe=None):
        check, edge, x, y, state = search.check, search.edge, search.x, search.y, search.state
        if check.timing_type == "min_pulse_width":
            return self.pulse_run(check, edge, state, x, value, load_pf)
        return self.pair_run(check, edge, x, y, value, load_pf, observe)

    def reference_run(self, search, load_pf):
        """The same slews with the constrained edge far from the clock edge."""
        check = search.check
        if check.timing_type == "removal_rising":
            check = RECOVERY
        far = self.far(check, search.x, search.y)
        if check.timing_type == "min_pulse_width":
            return self.pulse_run(check, search.edge, search.state, search.x, far, load_pf)
        return self.pair_run(check, search.edge, search.x, search.y, far, load_pf)


# ---------------------------------------------------------------------------
# Pass and fail
# ---------------------------------------------------------------------------

def pushout_pass(delay, reference, level, rail, vdd, limit=PUSHOUT):
    """Q made its edge within the pushout limit of the reference delay and ended on its rail."""
    if not reference > 0:
        raise EgretError(f"reference delay {reference!r} is not positive")
    return delay <= (1 + limit) * reference and abs(level - rail) <= arcdefs.SETTLE_LIMIT * vdd


def glitch_pass(peak, vdd, limit=GLITCH):
    """Q stayed at or below the glitch limit."""
    return peak <= limit * vdd


def outcome(run, result, reference, vdd):
    """True for a pass, False for a fail, or the reason the run itself failed."""
    if not result.ok:
        return result.error
    values = result.values
    if abs(values["before"] - run.start_rail) > arcdefs.SETTLE_LIMIT * vdd:
        return (f"Q at {values['before']:.4g} V before the measured edges, not at the "
                f"{'high' if run.start_rail else 'low'} rail")
    if run.glitch:
        return glitch_pass(values["peak"], vdd)
    delay = values["delay"]
    # a crossing at the probe's step means Q never made the edge
    if run.trig + delay >= run.kick_time:
        delay = math.inf
    return pushout_pass(delay, reference, values["level"], run.rail, vdd)


# ---------------------------------------------------------------------------
# Bisection
# ---------------------------------------------------------------------------

@dataclass
class Found:
    value: float = None
    reason: str = ""

    @property
    def ok(self):
        return not self.reason


def _failed(result):
    return isinstance(result, str)


def bisect(evaluate, windows, steps=STEPS, stop_on_failure=True):
    """Pass-fail boundary of every search, all searches moving a round at a time.

    windows maps a search to (low, high), where it must fail at low and pass
    at high. evaluate({(search, tag): value}) returns the same keys mapped to
    True (pass), False (fail) or a string giving why the run failed. After
    both ends, each of the given steps halves every bracket, and the value
    found is the passing end of the last bracket. A window that does not
    bracket, a failed run and a limit on a window end fail the search.
    """
    found = {}
    ends = {}
    for search, (low, high) in windows.items():
        if not low < high:
            found[search] = Found(reason=f"window {low:g} to {high:g} is empty")
            continue
        ends[(search, "low")] = low
        ends[(search, "high")] = high
    results = evaluate(ends) if ends else {}
    brackets = {}
    for search, (low, high) in windows.items():
        if search in found:
            continue
        at_low, at_high = results[(search, "low")], results[(search, "high")]
        if _failed(at_low):
            found[search] = Found(reason=f"run at the window end {low:g} failed: {at_low}")
        elif _failed(at_high):
            found[search] = Found(reason=f"run at the window end {high:g} failed: {at_high}")
        elif at_low or not at_high:
            found[search] = Found(reason=f"window {low:g} to {high:g} does not bracket the limit "
                                         f"({'pass' if at_low else 'fail'} at {low:g}, "
                                         f"{'pass' if at_high else 'fail'} at {high:g})")
        else:
            brackets[search] = [low, high]

    for _ in range(steps):
        if not brackets or (stop_on_failure and found):
            break
        middles = {(search, "middle"): (low + high) / 2 for search, (low, high) in brackets.items()}
        results = evaluate(middles)
        for (search, _tag), middle in middles.items():
            result = results[(search, "middle")]
            if _failed(result):
                found[search] = Found(reason=f"run at {middle:g} failed: {result}")
                del brackets[search]
            elif result:
                brackets[search][1] = middle
            else:
                brackets[search][0] = middle

    for search, (low, high) in brackets.items():
        if stop_on_failure and any(not item.ok for item in found.values()):
            found[search] = Found(reason="stopped, another entry failed")
        elif low == windows[search][0] or high == windows[search][1]:
            found[search] = Found(reason=f"limit on the window end ({low:g} to {high:g} of "
                                         f"{windows[search][0]:g} to {windows[search][1]:g})")
        else:
            found[search] = Found(value=high)
    return found


def resolution(window, steps=STEPS):
    return (window[1] - window[0]) / 2 ** steps


def worst_state(by_state):
    """The state with the largest constraint; equal values keep the first in sorted order."""
    state, entry = arcdefs.slowest({state: {"delay": value} for state, value in by_state.items()})
    return state, entry["delay"]


def recovery_removal_misses(recovery, removal):
    """Entries (row, column) where recovery plus removal is not above zero."""
    if len(recovery) != len(removal) or any(len(a) != len(b) for a, b in zip(recovery, removal)):
        raise EgretError("recovery and removal tables differ in shape")
    return [(row, column) for row, (a, b) in enumerate(zip(recovery, removal))
            for column, (first, second) in enumerate(zip(a, b)) if not first + second > 0]


# ---------------------------------------------------------------------------
# Constraint tables
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Check:
    timing_type: str
    pin: str
    related_pin: str
    edges: tuple
    window: tuple
    related_output_pin: str = None


# window (ns): every entry must fail at the low end and pass at the high end
SETUP    = Check("setup_rising",    DATA,  CLOCK, ("rise", "fall"), (-0.5, 1.5))
HOLD     = Check("hold_rising",     DATA,  CLOCK, ("rise", "fall"), (-1.0, 1.0))
RECOVERY = Check("recovery_rising", CLEAR, CLOCK, ("rise",),        (-1.0, 1.0))
REMOVAL  = Check("removal_rising",  CLEAR, CLOCK, ("rise",),        (-0.5, 1.5))
CLOCK_PULSE = Check("min_pulse_width", CLOCK, CLOCK, ("rise", "fall"), (0.0, 2.0), OUTPUT)
CLEAR_PULSE = Check("min_pulse_width", CLEAR, CLEAR, ("fall",),        (0.0, 2.0), OUTPUT)
CHECKS = (SETUP, HOLD, RECOVERY, REMOVAL, CLOCK_PULSE, CLEAR_PULSE)


def states(check):
    """Side states run at every entry of a check; the largest limit is kept."""
    if check.timing_type != "min_pulse_width":
        return ((),)
    if check.pin == CLOCK:
        return (((DATA, 0),), ((DATA, 1),))
    return (((CLOCK, 0), (DATA, 1)), ((CLOCK, 1), (DATA, 1)))


@dataclass(frozen=True)
class Search:
    check: Check
    edge: str
    x: float
    y: float
    state: tuple

    @property
    def entry(self):
        return (self.check, self.edge, self.x, self.y)


def describe(check, edge, x, y, state=()):
    name = f"{check.timing_type} {edge}_constraint of {check.pin}"
    if y is None:
        where = f"{check.pin} slew {x:g} ns"
    else:
        where = f"{check.related_pin} slew {x:g} ns, {check.pin} slew {y:g} ns"
    label = arcdefs.state_label(state)
    return f"{name} at {where}" + (f" ({label})" if label else "")


def kit_constraint_grids(corner_name, cell):
    """Index of each constraint table of the kit cell: {(timing_type, pin): (index_1, index_2)}."""
    group = kit.liberty_cell(corner_name, cell)
    found = {}
    for pin in group.get_groups("pin"):
        name = str(pin.args[0]).strip('"')
        for timing in pin.get_groups("timing"):
            kind = str(timing.get("timing_type") or "").strip('"')
            for table in ("rise_constraint", "fall_constraint"):
                for values in timing.get_groups(table):
                    index_1 = [_key(float(v)) for v in values.get_array("index_1").ravel()]
                    index_2 = None
                    if values.get("index_2") is not None:
                        index_2 = [_key(float(v)) for v in values.get_array("index_2").ravel()]
                    found.setdefault((kind, name), {})[table.split("_")[0]] = (index_1, index_2)
    grids = {}
    for check in CHECKS:
        tables = found.get((check.timing_type, check.pin))
        if tables is None or sorted(tables) != sorted(check.edges):
            raise StepError(STEP, cell, f"the kit Liberty has no {check.timing_type} "
                                        f"{' and '.join(f'{edge}_constraint' for edge in check.edges)} "
                                        f"of pin {check.pin} (it has {sorted(tables or {})})")
        indexes = [tables[edge] for edge in check.edges]
        if any(index != indexes[0] for index in indexes):
            raise StepError(STEP, cell, f"the kit's {check.timing_type} tables of {check.pin} differ in index")
        index_1, index_2 = indexes[0]
        if (index_2 is None) != (check.timing_type == "min_pulse_width"):
            raise StepError(STEP, cell, f"the kit's {check.timing_type} of {check.pin} has "
                                        f"{'no' if index_2 is None else 'an'} index_2")
        grids[(check.timing_type, check.pin)] = (index_1, index_2)
    return grids


# ---------------------------------------------------------------------------
# Runner
# ---------------------------------------------------------------------------

CLOCK_ARC = "CLK-Q"
CLEAR_ARC = "RESET_B-Q"
CLOCK_STATES = {"rise": ((DATA, 1), (CLEAR, 1)), "fall": ((DATA, 0), (CLEAR, 1))}
CLEAR_STATES = tuple(((CLOCK, clock), (DATA, data)) for clock in (0, 1) for data in (0, 1))

# pin charge: the states of each pin, averaged
CHARGE_STATES = {
    CLOCK: ((DATA, (0, 1)), "RESET_B high, D low and high, Q equal to D so it does not switch"),
    DATA:  ((CLOCK, (0, 1)), "RESET_B high, Q low, CLK low and high"),
    CLEAR: ((CLOCK, (0, 1)), "D high, CLK low and high, falling from Q high (Q clears) "
                             "and rising from reset (Q stays low)"),
}


class SequentialRunner:
    """ngspice runs of the flip-flop's delays, pin charge and constraints."""

    def __init__(self, cell, corner_name="tt", view="c", build=paths.BUILD, jobs=None, job="characterise",
                 netlist=None, subckt=None, max_step=arcdefs.MAX_STEP, log=print):
        self.cell = cell
        self.info = cells.get(cell)
        if self.info.inputs != (CLOCK, DATA, CLEAR) or self.info.outputs != {OUTPUT: "IQ"}:
            raise StepError(STEP, cell, "not a flip-flop with CLK, D, RESET_B and Q")
        self.corner = get_corner(corner_name)
        self.view = view
        self.build = Path(build)
        self.netlist, self.subckt, self.ports = open_netlist(cell, view, self.build, netlist, subckt)
        missing = [pin for pin in (CLOCK, DATA, CLEAR, OUTPUT) if pin not in self.ports]
        if missing:
            raise StepError(STEP, self.subckt, f"netlist {self.netlist} lacks port(s) {', '.join(missing)}")
        self.span, self.models = kit_setup(cell, corner_name)
        self.bench = Bench(self.corner.vdd, self.span, max_step)
        self.jobs = jobs
        self.job = job
        self.log = log
        self.runs = 0

    def fail(self, message):
        return StepError(STEP, self.subckt, message)

    def _fields(self):
        return {
            "cell": self.subckt,
            "models": str(self.models),
            "process": self.corner.process,
            "netlist": str(self.netlist.resolve()),
            "temp": f"{self.corner.temp:g}",
            "vdd": f"{self.corner.vdd:g}",
            "slew_span": f"{self.span:.9g}",
            "corners": str(CORNERS),
            "input_sources": source_lines(self.info.inputs),
            "ports": arcdefs.port_map(self.ports),
        }

    def run(self, label, points):
        folder = self.build / "runs" / self.job / cells.short(self.subckt) / label.split()[0]
        title = f"{cells.short(self.subckt)} {label}"
        started = time.time()
        results = Ngspice(folder, self.jobs).run(TEMPLATE, self._fields(), points, label=title, log=self.log)
        self.runs += len(points)
        self.log(f"{title}: {len(points)} runs in {time.time() - started:.0f} s ({self.runs} so far)")
        return results

    # delay arcs

    def measure(self, grids):
        """Per point the CLK to Q and RESET_B to Q delay and slew (ns), and the related pin's charge.

        RESET_B to Q takes the slowest side state's delay and the largest
        slew of any side state, as the combinational arcs do.

        grids maps the output Q to (slew ns, load pF) points. The table is
        keyed (arc, edge, slew, load); the charges (C) are keyed (arc, state,
        slew, load) as (rising edge, falling edge), None for an edge the arc
        does not make.
        """
        unknown = sorted(set(grids) - {OUTPUT})
        if unknown:
            raise self.fail(f"no delay grid for output(s) {', '.join(unknown)}")
        points = [(_key(x), _key(y)) for x, y in grids.get(OUTPUT, [])]
        batch = []
        for x, y in points:
            for edge, state in CLOCK_STATES.items():
                batch.append(self.bench.clock_edge(edge, x, y).point((CLOCK_ARC, state, x, y)))
            for state in CLEAR_STATES:
                levels = dict(state)
                batch.append(self.bench.clear_edge(levels[CLOCK], levels[DATA], x, y)
                             .point((CLEAR_ARC, state, x, y)))
        runs = {point.key: point for point in batch}
        results = self.run("delays", batch)

        table, charges = {}, {}
        for x, y in points:
            by_state = {}
            for key in [k for k in runs if k[2:] == (x, y)]:
                arc, state = key[0], key[1]
                where = f"{arc} ({arcdefs.state_label(state)}) at slew {x:g} ns, load {y:g} pF"
                edge = "fall" if arc == CLEAR_ARC or state == CLOCK_STATES["fall"] else "rise"
                entry = self._edge_values(results[key], edge, where)
                charges[key] = (entry.pop("charge"), None) if arc == CLOCK_ARC else (None, entry.pop("charge"))
                if arc == CLOCK_ARC:
                    table[(arc, edge, x, y)] = {"delay": entry["delay"] * 1e9, "slew": entry["slew"] * 1e9,
                                                "state": arcdefs.state_label(state),
                                                "slew_state": arcdefs.state_label(state)}
                else:
                    by_state[state] = entry
            state, slew_state, entry = arcdefs.worst(by_state)
            table[(CLEAR_ARC, "fall", x, y)] = {"delay": entry["delay"] * 1e9, "slew": entry["slew"] * 1e9,
                                                "state": arcdefs.state_label(state),
                                                "slew_state": arcdefs.state_label(slew_state)}
        return table, charges

    def _edge_values(self, result, edge, where):
        vdd = self.corner.vdd
        if not result.ok:
            raise self.fail(f"{where}: {result.error}")
        values = result.values
        start, rail = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        limit = arcdefs.SETTLE_LIMIT * vdd
        if abs(values["before"] - start) > limit:
            raise self.fail(f"{where}: Q at {values['before']:.4g} V before the edge, not within "
                            f"{arcdefs.SETTLE_LIMIT:.0%} of the {'high' if start else 'low'} rail")
        if abs(values["level"] - rail) > limit:
            raise self.fail(f"{where}: Q at {values['level']:.4g} V, not within {arcdefs.SETTLE_LIMIT:.0%} "
                            f"of the {'high' if rail else 'low'} rail when the run ends")
        if values["slew"] <= 0:
            raise self.fail(f"{where}: slew {values['slew']:.4g} s is not positive")
        return {"delay": values["delay"], "slew": values["slew"], "charge": abs(values["charge"])}

    # pin capacitance

    def capacitance(self, slew_ns, load_pf):
        """Rise and fall capacitance (pF) of every input, averaged over its charge states."""
        batch = []
        for pin, ((_side, levels), _text) in CHARGE_STATES.items():
            for edge in ("rise", "fall"):
                for level in levels:
                    batch.append(self.bench.charge_edge(pin, edge, level, slew_ns, load_pf)
                                 .point((pin, edge, level)))
        results = self.run("capacitance", batch)
        vdd = self.corner.vdd
        pins = {}
        for pin, ((side, levels), _text) in CHARGE_STATES.items():
            pins[pin] = {"direction": "input", "clock": pin == CLOCK}
            for edge in ("rise", "fall"):
                charges = []
                for level in levels:
                    result = results[(pin, edge, level)]
                    where = f"{pin} {edge} charge ({side}={level}) at slew {slew_ns:g} ns"
                    if not result.ok:
                        raise self.fail(f"{where}: {result.error}")
                    charges.append(abs(result.values["charge"]))
                pins[pin][f"{edge}_capacitance"] = sum(charges) / len(charges) / vdd * 1e12
        return pins

    # constraints

    def searches(self, entries):
        return [Search(check, edge, x, y, state) for check, edge, x, y in entries for state in states(check)]

    def references(self, searches, load_pf):
        """Reference CLK to Q (or RESET_B to Q) delay (s) of every search."""
        runs = {search: self.bench.reference_run(search, load_pf) for search in searches}
        results = self.run("constraints references", [run.point(search) for search, run in runs.items()])
        found = {}
        vdd = self.corner.vdd
        for search, run in runs.items():
            where = describe(search.check, search.edge, search.x, search.y, search.state) + ", reference run"
            result = results[search]
            if not result.ok:
                raise self.fail(f"{where}: {result.error}")
            values = result.values
            delay = values["delay"]
            if abs(values["before"] - run.start_rail) > arcdefs.SETTLE_LIMIT * vdd:
                raise self.fail(f"{where}: Q at {values['before']:.4g} V before the measured edges")
            if run.trig + delay >= run.kick_time or not delay > 0:
                raise self.fail(f"{where}: Q did not switch")
            if abs(values["level"] - run.rail) > arcdefs.SETTLE_LIMIT * vdd:
                raise self.fail(f"{where}: Q at {values['level']:.4g} V when the run ends, not on its rail")
            found[search] = delay
        return found

    def limits(self, entries, load_pf, steps=STEPS):
        """Constraint (ns) and its side state at every entry (check, edge, x, y), the largest over states.

        Raises StepError naming the first entry that failed and counting the others.
        """
        searches = self.searches(entries)
        references = self.references(searches, load_pf)
        rounds = [0]
        total = steps + 1

        def evaluate(queries):
            rounds[0] += 1
            runs = {query: self.bench.search_run(query[0], value, load_pf, references[query[0]])
                    for query, value in queries.items()}
            label = f"constraints round {rounds[0]} of {total}"
            results = self.run(label, [run.point(query) for query, run in runs.items()])
            return {query: outcome(run, results[query], references[query[0]], self.corner.vdd)
                    for query, run in runs.items()}

        windows = {search: search.check.window for search in searches}
        found = bisect(evaluate, windows, steps)
        failed = [(search, item) for search, item in found.items() if not item.ok]
        if failed:
            first = [f for f in failed if not f[1].reason.startswith("stopped")] or failed
            search, item = first[0]
            others = len([f for f in failed if not f[1].reason.startswith("stopped")]) - 1
            raise self.fail(f"{describe(search.check, search.edge, search.x, search.y, search.state)}: "
                            f"{item.reason}" + (f" ({others} more entries failed)" if others > 0 else ""))
        out = {}
        for entry in entries:
            by_state = {search.state: found[search].value for search in searches if search.entry == entry}
            state, value = worst_state(by_state)
            out[entry] = (value, arcdefs.state_label(state))
        return out


# ---------------------------------------------------------------------------
# Tables of the cell
# ---------------------------------------------------------------------------

def constraint_tables(runner, grids, load_pf, steps=STEPS):
    """Every constraint table of the cell on the given grids, {(timing_type, pin): (index_1, index_2)}."""
    entries = []
    for check in CHECKS:
        index_1, index_2 = grids[(check.timing_type, check.pin)]
        for edge in check.edges:
            for x in index_1:
                for y in (index_2 or [None]):
                    entries.append((check, edge, x, y))
    values = runner.limits(entries, load_pf, steps)

    tables = []
    for check in CHECKS:
        index_1, index_2 = grids[(check.timing_type, check.pin)]
        entry = {"pin": check.pin, "related_pin": check.related_pin}
        if check.related_output_pin:
            entry["related_output_pin"] = check.related_output_pin
        entry["timing_type"] = check.timing_type
        entry["index_1"] = index_1
        if index_2 is not None:
            entry["index_2"] = index_2
        for edge in check.edges:
            if index_2 is None:
                entry[f"{edge}_constraint"] = [values[(check, edge, x, None)][0] for x in index_1]
            else:
                entry[f"{edge}_constraint"] = [[values[(check, edge, x, y)][0] for y in index_2]
                                               for x in index_1]
        entry["load_pf"] = load_pf
        tables.append(entry)
    return tables, values


def sequential_tables(cell, index_1, index_2, corner_name="tt", view="c", build=paths.BUILD, jobs=None,
                      job="characterise", netlist=None, subckt=None, log=print):
    """The flip-flop's part of the tables file; index_1 and index_2 are Q's delay grid (ns, pF)."""
    runner = SequentialRunner(cell, corner_name, view, build, jobs, job, netlist, subckt, log=log)
    index_1 = [_key(v) for v in index_1]
    index_2 = [_key(v) for v in index_2]
    table, _ = runner.measure({OUTPUT: [(x, y) for x in index_1 for y in index_2]})

    cap_slew = min(index_1, key=lambda v: abs(v - CAPACITANCE_SLEW_NS))
    cap_load = index_2[0]
    pins = runner.capacitance(cap_slew, cap_load)
    for pin, (_, text) in CHARGE_STATES.items():
        pins[pin]["capacitance_point"] = {"slew_ns": cap_slew, "load_pf": cap_load, "states": text}
    pins[OUTPUT] = {"direction": "output", "function": runner.info.outputs[OUTPUT]}

    arcs = []
    for arc, sense, kind, edges in ((CLOCK_ARC, "non_unate", "rising_edge", ("rise", "fall")),
                                    (CLEAR_ARC, "positive_unate", "clear", ("fall",))):
        entry = {"related_pin": arc.split("-")[0], "pin": OUTPUT, "timing_sense": sense, "timing_type": kind,
                 "index_1": index_1, "index_2": index_2}
        for edge in edges:
            entry[f"cell_{edge}"] = [[table[(arc, edge, x, y)]["delay"] for y in index_2] for x in index_1]
            entry[f"{edge}_transition"] = [[table[(arc, edge, x, y)]["slew"] for y in index_2] for x in index_1]
            for field, key in (("states", "state"), ("slew_states", "slew_state")):
                entry[f"{edge}_{field}"] = sorted({table[(arc, edge, x, y)][key]
                                                   for x in index_1 for y in index_2})
        arcs.append(entry)

    # constraints at the smallest load of Q, on the kit's constraint grids
    load = index_2[0]
    constraints, values = constraint_tables(runner, kit_constraint_grids(corner_name, cell), load)
    recovery = next(table for table in constraints if table["timing_type"] == "recovery_rising")
    removal = next(table for table in constraints if table["timing_type"] == "removal_rising")
    try:
        misses = recovery_removal_misses(recovery["rise_constraint"], removal["rise_constraint"])
    except EgretError as error:
        raise runner.fail(str(error)) from None
    if misses:
        row, column = misses[0]
        total = recovery["rise_constraint"][row][column] + removal["rise_constraint"][row][column]
        raise runner.fail(f"recovery plus removal is {total:.6f} ns, not above zero, at CLK slew "
                          f"{recovery['index_1'][row]:g} ns, RESET_B slew {recovery['index_2'][column]:g} ns "
                          f"({len(misses)} entries)")
    pulse_states = sorted({f"{check.pin} {edge}: {state}" for (check, edge, x, y), (_, state) in values.items()
                           if check.timing_type == "min_pulse_width"})
    log(f"{cells.short(runner.subckt)}: pulse width states kept: {'; '.join(pulse_states)}")

    return {
        "pins": pins,
        "ff": {"variables": ["IQ", "IQ_N"], "clocked_on": CLOCK, "next_state": DATA, "clear": f"!{CLEAR}"},
        "arcs": arcs,
        "constraints": constraints,
        "runs": runner.runs,
    }
