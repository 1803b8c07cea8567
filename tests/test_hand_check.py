# ---------------------------------------------------------------------------
# test_hand_check.py  Second ngspice deck against the engine
# ---------------------------------------------------------------------------

import numpy
import pytest
from helpers import crossing, extract, kit_models, run_second_deck

from egret.characterise.tables import CellRunner
from egret.paths import ROOT

CASES    = ROOT / "tests" / "cases" / "hand_check"
DECK     = CASES / "a21boi_1_a1.sp"
CELL     = "sky130_fd_sc_hd__a21boi_1"
ARC      = "A1-Y"
STATE    = "A2=1 B1_N=1"
SLEW     = 0.1224745      # ns, 20% to 80% of the A1 ramp
LOAD     = 0.006164363    # pF on Y
VDD      = 1.8
SETTLED  = 0.01           # of VDD, before the A1 edge and at the end

TIMING_LIMIT      = 0.01
CAPACITANCE_LIMIT = 0.02


def relative(value, reference):
    return abs(value - reference) / abs(reference)


# ---------------------------------------------------------------------------
# Extracted netlist and the two simulations
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return extract(tmp_path_factory.mktemp("hand_check"), CELL)


@pytest.fixture(scope="module")
def product(build):
    return CellRunner(CELL, build=build, jobs=1).measure({"Y": [(SLEW, LOAD)]})


@pytest.fixture(scope="module")
def second(build):
    # one run per input edge, each from its DC operating point
    models = kit_models()
    netlist = build / "extract" / "c" / f"{CELL}.spice"
    template = DECK.read_text()
    for marker in ("@MODELS@", "@NETLIST@", "@FROM@", "@TO@"):
        assert marker in template
    waves = {}
    for edge, start, end in (("rise", "0", "1.8"), ("fall", "1.8", "0")):
        folder = build / f"second_{edge}"
        run_second_deck(folder, template.replace("@MODELS@", models).replace("@NETLIST@", str(netlist))
                        .replace("@FROM@", start).replace("@TO@", end))
        waves[edge] = numpy.loadtxt(folder / "waves.txt", skiprows=1, unpack=True)

    # output settled before the edge and at the end
    rising, falling = waves["rise"], waves["fall"]
    assert abs(rising[2][0] - VDD) < SETTLED * VDD
    assert abs(rising[2][-1]) < SETTLED * VDD
    assert abs(falling[2][0]) < SETTLED * VDD
    assert abs(falling[2][-1] - VDD) < SETTLED * VDD

    # delays and slews; the input rising gives the output fall
    half, low, high = 0.5 * VDD, 0.2 * VDD, 0.8 * VDD
    time, input_wave, output, current = rising
    figures = {"fall": {
        "delay": crossing(time, output, half, "fall") - crossing(time, input_wave, half, "rise"),
        "slew": crossing(time, output, low, "fall") - crossing(time, output, high, "fall"),
    }}
    figures["charge_rise"] = abs(numpy.trapezoid(current, time))
    time, input_wave, output, _ = falling
    figures["rise"] = {
        "delay": crossing(time, output, half, "rise") - crossing(time, input_wave, half, "fall"),
        "slew": crossing(time, output, high, "rise") - crossing(time, output, low, "rise"),
    }
    for edge in ("rise", "fall"):
        figures[edge] = {name: value * 1e9 for name, value in figures[edge].items()}
    return figures


# ---------------------------------------------------------------------------
# Delay and slew
# ---------------------------------------------------------------------------

def test_side_state(product):
    table, _ = product
    for edge in ("rise", "fall"):
        assert table[(ARC, edge, SLEW, LOAD)]["state"] == STATE


@pytest.mark.parametrize("figure", ["delay", "slew"])
@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_timing(product, second, edge, figure):
    table, _ = product
    engine = table[(ARC, edge, SLEW, LOAD)][figure]
    reference = second[edge][figure]
    assert relative(engine, reference) <= TIMING_LIMIT, \
        f"{edge} {figure}: engine {engine:.6f} ns, second deck {reference:.6f} ns"


def test_edges_not_swapped(product, second):
    table, _ = product
    engine = table[(ARC, "fall", SLEW, LOAD)]["delay"]
    other = second["rise"]["delay"]
    assert relative(engine, other) > TIMING_LIMIT, \
        f"engine fall delay {engine:.6f} ns matches the second deck's rise delay {other:.6f} ns"


# ---------------------------------------------------------------------------
# Pin capacitance
# ---------------------------------------------------------------------------

def test_rise_capacitance(product, second):
    _, charges = product
    states = [key for key in charges if key[0] == ARC and key[2:] == (SLEW, LOAD)]
    assert len(states) == 1
    engine = charges[states[0]][0] / VDD
    reference = second["charge_rise"] / VDD
    assert relative(engine, reference) <= CAPACITANCE_LIMIT, \
        f"A1 rise capacitance: engine {engine * 1e15:.4f} fF, second deck {reference * 1e15:.4f} fF"
