# ---------------------------------------------------------------------------
# arcs.py  Arc points, measures and the slowest side state
# ---------------------------------------------------------------------------

import math
from pathlib import Path

from egret import kit
from egret.characterise.engine import Measure, Point
from egret.errors import EgretError

# Liberty thresholds, as fractions of the swing
DELAY_LEVEL = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# run length
START = 50e-12
SETTLE_FIXED = 1.5e-9
SETTLE_PER_FARAD = 60e-9 / 1e-12
SETTLE_LIMIT = 0.01
LEVEL_MARGIN = 1e-12

# time step: a 2 ps cap moved delays by 0.3% against a 0.5 ps run, 1 ps by 0.1%
MAX_STEP = 1e-12


def thresholds(corner_name):
    """Delay and slew thresholds from the kit's Liberty header, as fractions."""
    header = kit.liberty_header(corner_name)
    found = {}
    for key in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                "output_threshold_pct_rise", "output_threshold_pct_fall",
                "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                "slew_derate_from_library"):
        value = header.get(key)
        if value is None:
            raise EgretError(f"kit Liberty header lacks {key}")
        found[key] = float(value)
    delays = {found[k] for k in found if "threshold_pct_rise" in k and "slew" not in k}
    delays |= {found[k] for k in found if "threshold_pct_fall" in k and "slew" not in k}
    if delays != {DELAY_LEVEL * 100}:
        raise EgretError(f"kit delay thresholds {sorted(delays)} differ from the decks' 50%")
    if {found["slew_lower_threshold_pct_rise"], found["slew_lower_threshold_pct_fall"]} != {SLEW_LOW * 100}:
        raise EgretError("kit lower slew threshold differs from the decks' 20%")
    if {found["slew_upper_threshold_pct_rise"], found["slew_upper_threshold_pct_fall"]} != {SLEW_HIGH * 100}:
        raise EgretError("kit upper slew threshold differs from the decks' 80%")
    if found["slew_derate_from_library"] != 1.0:
        raise EgretError("kit slew derate is not 1; the ramp scaling would be wrong")
    return found


def ramp_span(corner_name):
    """Slew as a fraction of the full ramp, from the kit's normalized_driver_waveform."""
    header = kit.liberty_header(corner_name)
    waveform = header.get_groups("normalized_driver_waveform")
    if not waveform:
        raise EgretError("kit Liberty has no normalized_driver_waveform")
    group = waveform[0]
    slews = [float(v) for v in group.get_array("index_1").ravel()]
    levels = [float(v) for v in group.get_array("index_2").ravel()]
    times = group.get_array("values")
    if levels[0] != 0.0 or levels[-1] != 1.0:
        raise EgretError("kit driver waveform does not run from 0 to 1")
    spans = []
    for slew, row in zip(slews, times):
        row = [float(v) for v in row]
        # the waveform must be a straight ramp for the deck's PWL to match it
        for level, time in zip(levels, row):
            if not math.isclose(time, level * row[-1], rel_tol=1e-4, abs_tol=1e-9):
                raise EgretError("kit driver waveform is not a straight ramp")
        spans.append(slew / row[-1])
    span = sum(spans) / len(spans)
    if any(not math.isclose(s, span, rel_tol=1e-4) for s in spans):
        raise EgretError("kit driver waveform is not one ramp scaled by slew")
    return span


def output_edges(sense):
    """Output edge after the input rises and after it falls."""
    if sense == "positive_unate":
        return "rise", "fall"
    if sense == "negative_unate":
        return "fall", "rise"
    raise EgretError(f"arc sense {sense} has no single output edge per input edge")


def run_times(slew, load, span):
    """Edge start and run end of one single-edge run."""
    ramp = slew / span
    settle = SETTLE_FIXED + SETTLE_PER_FARAD * load
    return START, START + ramp + settle


def source(pin):
    return f"Vin_{pin.lower()}"


# Each input edge is its own run from the DC operating point, because the
# inner nodes of a stack keep the charge of an earlier edge long after the
# output has settled (nor3_4 A to Y rise read 3% fast after a rising edge).
EDGES = (("a", "rise"), ("b", "fall"))


def measures(tag, related_pin, pin, sense, vdd, tstop):
    """ngspice measures of one input edge ('a' rising, 'b' falling)."""
    in_edge = dict(EDGES)[tag]
    out_edge = output_edges(sense)[0 if in_edge == "rise" else 1]
    half = DELAY_LEVEL * vdd
    first, last = (SLEW_LOW * vdd, SLEW_HIGH * vdd) if out_edge == "rise" else (SLEW_HIGH * vdd, SLEW_LOW * vdd)
    inp, out = f"v({related_pin})", f"v({pin})"
    return [
        Measure(f"delay_{tag}", f"meas tran delay_{tag} trig {inp} val={half:.6g} {in_edge}=1 "
                                f"targ {out} val={half:.6g} {out_edge}=1"),
        Measure(f"slew_{tag}", f"meas tran slew_{tag} trig {out} val={first:.6g} {out_edge}=1 "
                               f"targ {out} val={last:.6g} {out_edge}=1"),
        Measure(f"level_{tag}", f"meas tran level_{tag} find {out} at={tstop - LEVEL_MARGIN:.6e}"),
        Measure(f"charge_{tag}", f"meas tran charge_{tag} integ i({source(related_pin)}) "
                                 f"from=0 to={tstop:.6e}"),
    ]


def points(cell, arc, state, grid, vdd, span):
    """Runs of one arc and side state at (slew ns, load pF) pairs, two per pair.

    A run's key is (arc, state, slew, load, tag) with tag 'a' for the rising
    input edge and 'b' for the falling one.
    """
    levels = dict(state)
    found = []
    for slew_ns, load_pf in grid:
        slew, load = slew_ns * 1e-9, load_pf * 1e-12
        t1, tstop = run_times(slew, load, span)
        for tag, in_edge in EDGES:
            params = {"slew": slew, "t1": t1}
            for pin in cell.inputs:
                if pin == arc.related_pin:
                    start, end = (0.0, vdd) if in_edge == "rise" else (vdd, 0.0)
                else:
                    start = end = vdd if levels[pin] else 0.0
                params[f"from_{pin.lower()}"] = start
                params[f"to_{pin.lower()}"] = end
            for pin in cell.outputs:
                params[f"load_{pin.lower()}"] = load if pin == arc.pin else 0.0
            found.append(Point(key=(arc.name, state, slew_ns, load_pf, tag), params=params, tstop=tstop,
                               tstep=max(1e-13, min(slew / span / 50, MAX_STEP)),
                               measures=measures(tag, arc.related_pin, arc.pin, arc.sense, vdd, tstop)))
    return found


def edge_values(values, sense, vdd):
    """Delay, slew and input charge of each output edge from the measures of both runs.

    The output must sit within SETTLE_LIMIT of its rail when each run ends, or
    the run was too short and the point has failed.
    """
    after_rise, after_fall = output_edges(sense)
    out = {}
    for tag, edge in (("a", after_rise), ("b", after_fall)):
        rail = vdd if edge == "rise" else 0.0
        level = values[f"level_{tag}"]
        if abs(level - rail) > SETTLE_LIMIT * vdd:
            raise EgretError(f"output at {level:.4g} V, not within {SETTLE_LIMIT:.0%} of the "
                             f"{'high' if rail else 'low'} rail when the run ends")
        slew = values[f"slew_{tag}"]
        if slew <= 0:
            raise EgretError(f"slew {slew:.4g} s is not positive")
        out[edge] = {"delay": values[f"delay_{tag}"], "slew": slew}
    out["charge_rise"] = abs(values["charge_a"])
    out["charge_fall"] = abs(values["charge_b"])
    return out


def slowest(by_state):
    """Pick the side state with the largest delay.

    by_state maps a state to {"delay": d, "slew": s}; the slew returned is that
    of the state that gave the delay. Equal delays keep the first state in
    sorted order, so the choice does not depend on run order.
    """
    if not by_state:
        raise EgretError("no side state to choose from")
    best = None
    for state in sorted(by_state):
        entry = by_state[state]
        if best is None or entry["delay"] > by_state[best]["delay"]:
            best = state
    return best, by_state[best]


def worst(by_state):
    """The slowest side state's delay and the largest slew of any side state.

    Taking each figure at its own worst keeps a transition table continuous
    where two states cross in delay but differ in slew (dfrtp_1 RESET_B to Q,
    a21boi_1 B1_N to Y). Returns the delay's state, the slew's state and
    {"delay": d, "slew": s}; equal values keep the first state in sorted order.
    """
    delay_state, entry = slowest(by_state)
    slew_state = None
    for state in sorted(by_state):
        if slew_state is None or by_state[state]["slew"] > by_state[slew_state]["slew"]:
            slew_state = state
    return delay_state, slew_state, {"delay": entry["delay"], "slew": by_state[slew_state]["slew"]}


def state_label(state):
    return " ".join(f"{pin}={level}" for pin, level in state)


SUPPLY_NETS = {"VGND": "VGND", "VNB": "VGND", "VPWR": "VPWR", "VPB": "VPWR"}


def port_map(ports):
    """Instance nets for the cell's ports: wells to their rails, signals by name."""
    return " ".join(SUPPLY_NETS.get(port, port) for port in ports)


def deck_fields(cell, corner, netlist, ports, span, subckt=None):
    sources, loads = [], []
    for pin in cell.inputs:
        start, end = f"from_{pin.lower()}", f"to_{pin.lower()}"
        sources.append(f".param {start}=0 {end}=0")
        sources.append(f"{source(pin)} {pin} 0 PWL(0 {{{start}}} {{t1}} {{{start}}} {{t1+ramp}} {{{end}}})")
    for pin in cell.outputs:
        loads.append(f".param load_{pin.lower()}=0")
        loads.append(f"Cload_{pin.lower()} {pin} 0 {{load_{pin.lower()}}}")
    return {
        "cell": subckt or cell.name,
        "models": str(kit.models()),
        "process": corner.process,
        "netlist": str(Path(netlist).resolve()),
        "temp": f"{corner.temp:g}",
        "vdd": f"{corner.vdd:g}",
        "slew_span": f"{span:.9g}",
        "input_sources": "\n".join(sources),
        "loads": "\n".join(loads),
        "ports": port_map(ports),
    }
