# ---------------------------------------------------------------------------
# test_sequential.py  Flip-flop runs, bisection and the second deck
# ---------------------------------------------------------------------------

import json
import re

import numpy
import pytest
from helpers import crossing, extract, kit_models, run_second_deck

from egret import paths
from egret.characterise import arcs, sequential
from egret.characterise.engine import Result
from egret.characterise.sequential import (CLEAR, CLOCK, DATA, GLITCH, PUSHOUT, RECOVERY, REMOVAL, SETUP,
                                           STEPS, Bench, Run, Wave, bisect, glitch_pass, odd_step, outcome,
                                           pushout_pass, recovery_removal_misses, resolution, worst_state)
from egret.errors import EgretError, StepError

CASES  = paths.ROOT / "tests" / "cases" / "hand_check"
CELL   = "sky130_fd_sc_hd__dfrtp_1"
VDD    = 1.8
SPAN   = 0.6
WINDOW = (-0.5, 1.5)

# hand check points
DELAY_SLEW = 0.1224745    # ns, CLK
DELAY_LOAD = 0.00935082   # pF on Q
CHECK_SLEW = 0.5          # ns, CLK and the constrained pin
CHECK_LOAD = 0.0005       # pF on Q

DELAY_LIMIT = 0.01
SETUP_LIMIT = 0.002       # ns


def threshold_simulator(thresholds, calls=None, broken=None):
    """A fake simulator: each search passes at and above its threshold."""
    def evaluate(queries):
        if calls is not None:
            calls.append(dict(queries))
        out = {}
        for (search, tag), value in queries.items():
            if broken and broken(search, value):
                out[(search, tag)] = "no output (ngspice stopped before this point ended)"
            else:
                out[(search, tag)] = value >= thresholds[search]
        return out
    return evaluate


# ---------------------------------------------------------------------------
# Bisection
# ---------------------------------------------------------------------------

def test_resolution_of_twelve_steps():
    assert STEPS == 12
    assert resolution(WINDOW) == pytest.approx(2 / 4096)
    assert resolution(WINDOW) < 0.0005


@pytest.mark.parametrize("threshold", [-0.4321, 0.0, 0.3217, 1.2345])
def test_bisection_converges_to_threshold(threshold):
    calls = []
    found = bisect(threshold_simulator({"a": threshold}, calls), {"a": WINDOW})
    assert found["a"].ok, found["a"].reason
    assert 0 <= found["a"].value - threshold < resolution(WINDOW)
    assert len(calls) == 1 + STEPS


def test_searches_move_together():
    thresholds = {"a": 0.11, "b": 0.77, "c": -0.2}
    calls = []
    found = bisect(threshold_simulator(thresholds, calls), {name: WINDOW for name in thresholds})
    assert len(calls) == 1 + STEPS
    assert all(len(call) == 3 for call in calls[1:])
    for name, threshold in thresholds.items():
        assert 0 <= found[name].value - threshold < resolution(WINDOW)


def test_final_bracket_is_one_resolution_wide():
    calls = []
    found = bisect(threshold_simulator({"a": 0.3}, calls), {"a": WINDOW})
    last = calls[-1][("a", "middle")]
    assert found["a"].value in (pytest.approx(last), pytest.approx(last + resolution(WINDOW)))


@pytest.mark.parametrize("threshold, telltale", [
    (-0.6, "pass at -0.5, pass at 1.5"),
    (1.6,  "fail at -0.5, fail at 1.5"),
])
def test_window_that_does_not_bracket_fails(threshold, telltale):
    calls = []
    found = bisect(threshold_simulator({"a": threshold}, calls), {"a": WINDOW})
    assert not found["a"].ok
    assert found["a"].value is None
    assert "does not bracket" in found["a"].reason and telltale in found["a"].reason
    assert len(calls) == 1


def test_inverted_window_fails():
    def evaluate(queries):
        return {key: value < 0.3 for key, value in queries.items()}
    found = bisect(evaluate, {"a": WINDOW})
    assert not found["a"].ok and "does not bracket" in found["a"].reason


@pytest.mark.parametrize("end", [WINDOW[0], WINDOW[1]])
def test_failed_run_at_window_end_fails(end):
    found = bisect(threshold_simulator({"a": 0.3}, broken=lambda search, value: value == end), {"a": WINDOW})
    assert not found["a"].ok
    assert found["a"].value is None
    assert f"window end {end:g} failed" in found["a"].reason


def test_failed_run_at_middle_fails_and_stops_others():
    thresholds = {"a": 0.3, "b": 0.9}
    calls = []
    found = bisect(threshold_simulator(thresholds, calls, broken=lambda search, value: search == "a"
                                       and value == 0.5), {name: WINDOW for name in thresholds})
    assert not found["a"].ok and "run at 0.5 failed" in found["a"].reason
    assert not found["b"].ok and found["b"].reason.startswith("stopped")
    assert len(calls) == 2


def test_failed_run_fails_only_its_own_search_when_asked():
    thresholds = {"a": 0.3, "b": 0.9}
    found = bisect(threshold_simulator(thresholds, broken=lambda search, value: search == "a" and value == 0.5),
                   {name: WINDOW for name in thresholds}, stop_on_failure=False)
    assert not found["a"].ok
    assert found["b"].ok and 0 <= found["b"].value - 0.9 < resolution(WINDOW)


@pytest.mark.parametrize("threshold", [WINDOW[0] + resolution(WINDOW) / 3, WINDOW[1] - resolution(WINDOW) / 3])
def test_limit_on_window_end_fails(threshold):
    found = bisect(threshold_simulator({"a": threshold}), {"a": WINDOW})
    assert not found["a"].ok
    assert "window end" in found["a"].reason
    assert found["a"].value is None


def test_limit_one_step_inside_window_passes():
    threshold = WINDOW[0] + 1.5 * resolution(WINDOW)
    found = bisect(threshold_simulator({"a": threshold}), {"a": WINDOW})
    assert found["a"].ok
    assert found["a"].value == pytest.approx(WINDOW[0] + 2 * resolution(WINDOW))


# ---------------------------------------------------------------------------
# Pass and fail
# ---------------------------------------------------------------------------

REFERENCE = 0.3e-9
LIMIT     = (1 + PUSHOUT) * REFERENCE
EDGE      = arcs.SETTLE_LIMIT * VDD


@pytest.mark.parametrize("delay, level, passed", [
    (LIMIT * (1 - 1e-6), VDD,               True),
    (LIMIT * (1 + 1e-6), VDD,               False),
    (REFERENCE,          VDD - 0.99 * EDGE, True),
    (REFERENCE,          VDD - 1.01 * EDGE, False),
    (REFERENCE,          VDD + 1.01 * EDGE, False),
    (float("inf"),       VDD,               False),
])
def test_pushout_pass(delay, level, passed):
    assert pushout_pass(delay, REFERENCE, level, VDD, VDD) is passed


def test_pushout_without_reference_fails():
    with pytest.raises(EgretError, match="reference"):
        pushout_pass(0.2e-9, 0.0, VDD, VDD, VDD)


@pytest.mark.parametrize("peak, passed", [
    (GLITCH * VDD * (1 - 1e-6), True),
    (GLITCH * VDD * (1 + 1e-6), False),
    (0.0,                       True),
    (VDD,                       False),
])
def test_glitch_limit(peak, passed):
    assert GLITCH <= 0.10
    assert glitch_pass(peak, VDD) is passed


def _pushout_run():
    return Run(waves={}, tstop=3e-9, tstep=1e-12, measures=[], load=0.0, start_rail=0.0, rail=VDD,
               trig=1e-9, kick=VDD)


def test_outcome_of_a_switching_run():
    run = _pushout_run()
    good = Result(key=0, values={"before": 0.0, "delay": REFERENCE, "level": VDD})
    assert outcome(run, good, REFERENCE, VDD) is True
    late = Result(key=0, values={"before": 0.0, "delay": LIMIT * 1.001, "level": VDD})
    assert outcome(run, late, REFERENCE, VDD) is False


def test_crossing_at_the_probe_step_is_no_switch():
    run = _pushout_run()
    # a reference long enough that only the no-switch rule can fail the run
    reference = 10e-9
    at_step = Result(key=0, values={"before": 0.0, "delay": run.kick_time - run.trig + 0.5e-12, "level": 0.0})
    assert outcome(run, at_step, reference, VDD) is False


def test_failed_run_and_wrong_start_are_reasons():
    run = _pushout_run()
    crashed = Result(key=0, error="ngspice exit 1")
    assert outcome(run, crashed, REFERENCE, VDD) == "ngspice exit 1"
    unset = Result(key=0, values={"before": 1.01 * EDGE, "delay": REFERENCE, "level": VDD})
    assert "before the measured edges" in outcome(run, unset, REFERENCE, VDD)


def test_glitch_outcome():
    run = Run(waves={}, tstop=3e-9, tstep=1e-12, measures=[], load=0.0, start_rail=0.0, glitch=True)
    assert outcome(run, Result(key=0, values={"before": 0.0, "peak": 0.05}), None, VDD) is True
    assert outcome(run, Result(key=0, values={"before": 0.0, "peak": 0.19}), None, VDD) is False


# ---------------------------------------------------------------------------
# Worst state and the removal rule
# ---------------------------------------------------------------------------

LOW  = (("D", 0),)
HIGH = (("D", 1),)


@pytest.mark.parametrize("order", [(LOW, HIGH), (HIGH, LOW)])
def test_worst_state_takes_larger_value(order):
    values = {LOW: 0.21, HIGH: 0.19}
    assert worst_state({state: values[state] for state in order}) == (LOW, 0.21)


@pytest.mark.parametrize("order", [(LOW, HIGH), (HIGH, LOW)])
def test_worst_state_tie_keeps_sorted_first(order):
    assert worst_state({state: 0.2 for state in order})[0] == LOW


@pytest.mark.parametrize("recovery, removal, misses", [
    ([[0.10, 0.05]],  [[-0.09, 0.0001]], []),
    ([[0.10, 0.05]],  [[-0.10, 0.0001]], [(0, 0)]),
    ([[0.10, -0.05]], [[-0.05, 0.0499]], [(0, 1)]),
    ([[-0.02, 0.3]],  [[0.0201, -0.31]], [(0, 1)]),
])
def test_recovery_plus_removal_must_be_positive(recovery, removal, misses):
    assert recovery_removal_misses(recovery, removal) == misses


def test_recovery_plus_removal_of_case_tables():
    data = json.loads((paths.ROOT / "tests" / "cases" / "sequential" / "tables.json").read_text())
    tables = {table["timing_type"]: table for table in data["constraints"]}
    recovery, removal = tables["recovery_rising"], tables["removal_rising"]
    assert (recovery["index_1"], recovery["index_2"]) == (removal["index_1"], removal["index_2"])
    assert len(recovery["rise_constraint"]) * len(recovery["rise_constraint"][0]) == 9
    assert recovery_removal_misses(recovery["rise_constraint"], removal["rise_constraint"]) == []


def test_recovery_removal_shape_mismatch_fails():
    with pytest.raises(EgretError, match="shape"):
        recovery_removal_misses([[0.1, 0.1]], [[0.1]])


# ---------------------------------------------------------------------------
# Waveforms and runs
# ---------------------------------------------------------------------------

def _crossings(corners, level):
    times = []
    for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
        if (v0 - level) * (v1 - level) < 0:
            times.append(t0 + (level - v0) / (v1 - v0) * (t1 - t0))
    return times


@pytest.mark.parametrize("width", [0.1e-9, 0.5e-9, 0.8e-9, 0.8333333e-9, 1.3e-9])
def test_pulse_crosses_half_swing_width_apart(width):
    ramp = 0.5e-9 / SPAN
    wave = Wave(0.0)
    wave.pulse(2e-9, width, ramp, VDD)
    first, second = _crossings(wave.corners, VDD / 2)
    assert first == pytest.approx(2e-9, abs=1e-18)
    assert second - first == pytest.approx(width, abs=1e-18)
    # every side keeps the ramp's slope
    for (t0, v0), (t1, v1) in zip(wave.corners, wave.corners[1:]):
        if v0 != v1:
            assert abs(v1 - v0) / (t1 - t0) == pytest.approx(VDD / ramp)
    peak = max(level for _, level in wave.corners)
    assert peak == pytest.approx(min(VDD, VDD * (ramp + width) / (2 * ramp)))


def test_low_pulse_from_high():
    wave = Wave(VDD)
    wave.pulse(1e-9, 0.2e-9, 0.5e-9, 0.0)
    assert min(level for _, level in wave.corners) == pytest.approx(VDD * (1 - 0.7 / 1.0))
    assert wave.level == VDD


def test_corner_out_of_order_fails():
    wave = Wave(0.0)
    wave.edge(1e-9, 0.2e-9, VDD)
    with pytest.raises(EgretError, match="does not follow"):
        wave.edge(1.05e-9, 0.2e-9, 0.0)


def test_too_many_corners_fail():
    wave = Wave(0.0)
    for number in range(7):
        wave.edge((number + 1) * 1e-9, 0.1e-9, VDD * ((number + 1) % 2))
    with pytest.raises(EgretError, match="corners"):
        wave.params(CLOCK, 10e-9)


def test_spare_corners_lie_past_the_run():
    wave = Wave(0.0)
    wave.edge(1e-9, 0.2e-9, VDD)
    params = wave.params(DATA, 4e-9)
    assert params["v_d_0"] == 0.0
    assert [params[f"t_d_{n}"] for n in (1, 2)] == [pytest.approx(0.9e-9), pytest.approx(1.1e-9)]
    spare = [params[f"t_d_{n}"] for n in range(3, sequential.CORNERS)]
    assert spare[0] > 4e-9 and all(b > a for a, b in zip(spare, spare[1:]))
    assert all(params[f"v_d_{n}"] == VDD for n in range(3, sequential.CORNERS))


def test_preparation_starts_from_reset_with_clock_high():
    bench = Bench(VDD, SPAN)
    waves, end = bench.prepare(clock=0, data=0, q=1, load=10e-15)
    assert waves[CLEAR].corners[0] == (0.0, 0.0)
    assert waves[CLOCK].corners[0] == (0.0, VDD)
    # D high for the capture, then low; CLK low, high (Q rises), low
    assert waves[DATA].corners[0] == (0.0, VDD) and waves[DATA].level == 0.0
    assert [level for _, level in waves[CLOCK].corners] == [VDD, VDD, 0.0, 0.0, VDD, VDD, 0.0]
    assert waves[CLEAR].level == VDD
    assert end == pytest.approx(sequential.RELEASE + 5 * sequential.PREP_GAP
                                + arcs.SETTLE_PER_FARAD * 10e-15)


@pytest.mark.parametrize("clock", [0, 1])
def test_held_reset_starts_at_the_clock_level(clock):
    # a reset held long: the run opens at the operating point with CLK at its level
    waves, end = Bench(VDD, SPAN).prepare(clock=clock, data=1, released=False)
    assert waves[CLOCK].corners == [(0.0, VDD * clock)]
    assert waves[CLEAR].corners == [(0.0, 0.0)]
    assert waves[DATA].corners == [(0.0, VDD)]
    assert end == pytest.approx(sequential.RELEASE + sequential.PREP_GAP)


def test_held_reset_cannot_give_high_q():
    with pytest.raises(EgretError, match="held low"):
        Bench(VDD, SPAN).prepare(clock=0, data=1, q=1, released=False)


@pytest.mark.parametrize("step", [1e-12, 0.25e-12, 3.3333333e-13, 2e-13, 7.68e-13])
def test_odd_step(step):
    chosen = odd_step(step)
    digits = int(f"{chosen:.4e}".split("e")[0].replace(".", ""))
    assert chosen <= step
    assert chosen > step * 0.999
    assert digits % 2 == 1 and digits % 5 != 0


def test_setup_run_places_edges_by_liberty_sign():
    bench = Bench(VDD, SPAN)
    run = bench.pair_run(SETUP, "rise", 0.5, 0.5, 0.2, CHECK_LOAD)
    clock = _crossings(run.waves[CLOCK].corners, VDD / 2)[-1]
    data = _crossings(run.waves[DATA].corners, VDD / 2)[-1]
    assert clock - data == pytest.approx(0.2e-9)
    assert run.trig == pytest.approx(clock)
    assert run.rail == VDD and run.start_rail == 0.0 and run.kick == VDD


def test_recovery_and_removal_runs_hold_reset_from_time_zero():
    bench = Bench(VDD, SPAN)
    recovery = bench.pair_run(RECOVERY, "rise", 0.5, 0.5, 0.1, CHECK_LOAD)
    removal = bench.pair_run(REMOVAL, "rise", 0.5, 0.5, 0.1, CHECK_LOAD, observe=0.4e-9)
    for run, sign in ((recovery, -1), (removal, 1)):
        assert [level for _, level in run.waves[CLEAR].corners][:2] == [0.0, 0.0]
        # CLK low from the operating point, so its first crossing is the measured edge
        assert run.waves[CLOCK].corners[0] == (0.0, 0.0)
        clock = _crossings(run.waves[CLOCK].corners, VDD / 2)
        release = _crossings(run.waves[CLEAR].corners, VDD / 2)
        assert len(release) == 1
        assert release[0] - clock[0] == pytest.approx(sign * 0.1e-9)
    # removal closes its window at the next clock edge plus the CLK to Q delay
    assert removal.glitch
    fall = _crossings(removal.waves[CLOCK].corners, VDD / 2)[-1]
    window = [m.text for m in removal.measures if m.name == "peak"][0]
    assert float(re.search(r"to=(\S+)", window).group(1)) == pytest.approx(fall + 0.4e-9, abs=1e-15)


# ---------------------------------------------------------------------------
# Kit grids
# ---------------------------------------------------------------------------

def test_kit_constraint_grids():
    grids = sequential.kit_constraint_grids("tt", CELL)
    assert grids[("setup_rising", "D")] == ([0.01, 0.5, 1.5], [0.01, 0.5, 1.5])
    assert grids[("removal_rising", "RESET_B")][1] == [0.01, 0.5, 1.5]
    assert grids[("min_pulse_width", "CLK")] == ([0.01, 0.5, 1.5], None)
    assert grids[("min_pulse_width", "RESET_B")] == ([0.01, 0.5, 1.5], None)


def test_runner_refuses_a_combinational_cell(tmp_path):
    with pytest.raises(StepError, match="flip-flop"):
        sequential.SequentialRunner("sky130_fd_sc_hd__a21boi_1", build=tmp_path)


def test_runner_needs_its_netlist(tmp_path):
    with pytest.raises(StepError, match="netlist missing"):
        sequential.SequentialRunner(CELL, build=tmp_path)


# ---------------------------------------------------------------------------
# Engine against the second decks
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return extract(tmp_path_factory.mktemp("sequential"), CELL)


def _second(build, name, folder_name):
    template = (CASES / name).read_text()
    for marker in ("@MODELS@", "@NETLIST@"):
        assert marker in template
    folder = build / folder_name
    log = run_second_deck(folder, template.replace("@MODELS@", kit_models())
                          .replace("@NETLIST@", str(paths.extracted("c", CELL, build))))
    return folder, log


@pytest.fixture(scope="module")
def delays(build):
    runner = sequential.SequentialRunner(CELL, build=build, job="test_delay")
    table, _ = runner.measure({"Q": [(DELAY_SLEW, DELAY_LOAD)]})
    return table


@pytest.fixture(scope="module")
def second_delay(build):
    folder, _ = _second(build, "dfrtp_1_clk_q.sp", "second_clk_q")
    time, clock, q = numpy.loadtxt(folder / "waves.txt", skiprows=1, unpack=True)
    start = 2e-9
    assert abs(q[time < start][-1]) < arcs.SETTLE_LIMIT * VDD
    assert abs(q[-1] - VDD) < arcs.SETTLE_LIMIT * VDD
    delay = crossing(time, q, VDD / 2, "rise", start) - crossing(time, clock, VDD / 2, "rise", start)
    slew = crossing(time, q, 0.8 * VDD, "rise", start) - crossing(time, q, 0.2 * VDD, "rise", start)
    return {"delay": delay * 1e9, "slew": slew * 1e9}


@pytest.mark.parametrize("figure", ["delay", "slew"])
def test_clock_to_q_against_second_deck(delays, second_delay, figure):
    entry = delays[("CLK-Q", "rise", DELAY_SLEW, DELAY_LOAD)]
    assert entry["state"] == "D=1 RESET_B=1"
    engine, reference = entry[figure], second_delay[figure]
    assert abs(engine - reference) <= DELAY_LIMIT * reference, \
        f"CLK to Q rise {figure}: engine {engine:.6f} ns, second deck {reference:.6f} ns"


def test_clear_arc_keeps_slowest_state(delays):
    entry = delays[("RESET_B-Q", "fall", DELAY_SLEW, DELAY_LOAD)]
    assert entry["state"] in {arcs.state_label(state) for state in sequential.CLEAR_STATES}
    assert entry["delay"] > 0 and entry["slew"] > 0


@pytest.fixture(scope="module")
def limits(build):
    runner = sequential.SequentialRunner(CELL, build=build, job="test_limits")
    entries = [(check, "rise", CHECK_SLEW, CHECK_SLEW) for check in (SETUP, RECOVERY, REMOVAL)]
    return {check.timing_type: value for (check, *_), (value, _) in runner.limits(entries, CHECK_LOAD).items()}


@pytest.fixture(scope="module")
def second_setup(build):
    _, log = _second(build, "dfrtp_1_setup.sp", "second_setup")
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].startswith("@"):
            found[words[0][1:]] = float(words[1])
    for name in ("reference", "low", "high", "setup", "width"):
        assert name in found, f"second deck printed no @{name}"
    return found


def test_setup_against_second_deck(limits, second_setup):
    assert second_setup["low"] == 0 and second_setup["high"] == 1
    assert second_setup["width"] < 0.2e-12
    engine, reference = limits["setup_rising"], second_setup["setup"] * 1e9
    assert abs(engine - reference) <= SETUP_LIMIT, \
        f"setup of D rising: engine {engine:.6f} ns, second deck {reference:.6f} ns"


def test_recovery_plus_removal_is_positive(limits):
    total = limits["recovery_rising"] + limits["removal_rising"]
    assert total > 0, f"recovery {limits['recovery_rising']:.6f} ns plus removal " \
                      f"{limits['removal_rising']:.6f} ns is not above zero"
