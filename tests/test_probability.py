# ---------------------------------------------------------------------------
# test_probability.py  Gate probabilities of inner nets and devices
# ---------------------------------------------------------------------------

import itertools
import math

import pytest
from helpers import extract

from egret import paths
from egret.aged.probability import SUPPLIES, devices, inner_gates, net_probabilities, operating_points
from egret.errors import EgretError

CASES = paths.ROOT / "tests" / "cases" / "aged"

CELL   = "sky130_fd_sc_hd__a21boi_1"
INPUTS = ("A1", "A2", "B1_N")
INNER  = "a_27_413#"
STACKS = ("a_300_297#", "a_384_47#")

B1_N_P = (0.0, 0.03, 0.15, 0.5, 0.85, 0.97, 1.0)


def hand_logic(**nets):
    """Logic table {vector: {net: level}} with one function per inner net."""
    logic = {}
    for vector in itertools.product((0, 1), repeat=len(INPUTS)):
        values = dict(zip(INPUTS, vector))
        logic[vector] = {net: int(function(values)) for net, function in nets.items()}
    return logic


def inverter(values):
    return not values["B1_N"]


# ---------------------------------------------------------------------------
# Hand-made logic table
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("p", B1_N_P)
def test_inner_net_is_inverse_of_b1_n(p):
    pins = {"A1": 0.3, "A2": 0.85, "B1_N": p}
    found = net_probabilities(pins, INPUTS, hand_logic(**{INNER: inverter}))
    assert found[INNER] == pytest.approx(1 - p, abs=1e-12)


def test_pins_and_rails_are_given_back():
    pins = {"A1": 0.3, "A2": 0.85, "B1_N": 0.5}
    found = net_probabilities(pins, INPUTS, hand_logic(**{INNER: inverter}))
    for pin, p in pins.items():
        assert found[pin] == p
    for rail, level in SUPPLIES.items():
        assert found[rail] == level
    assert set(found) == set(pins) | set(SUPPLIES) | {INNER}


def test_vectors_are_weighted_as_independent_pins():
    # p(A1 and A2) = 0.3 * 0.85, p(A1 or B1_N) = 1 - 0.7 * 0.4
    pins = {"A1": 0.3, "A2": 0.85, "B1_N": 0.6}
    logic = hand_logic(both=lambda v: v["A1"] and v["A2"], either=lambda v: v["A1"] or v["B1_N"],
                       never=lambda v: False)
    found = net_probabilities(pins, INPUTS, logic)
    assert found["both"] == pytest.approx(0.255, abs=1e-12)
    assert found["either"] == pytest.approx(0.72, abs=1e-12)
    assert found["never"] == 0.0


@pytest.mark.parametrize("p", [-0.01, 1.01, math.nan])
def test_pin_probability_outside_range_fails(p):
    pins = {"A1": 0.5, "A2": p, "B1_N": 0.5}
    with pytest.raises(EgretError, match="A2"):
        net_probabilities(pins, INPUTS, hand_logic(**{INNER: inverter}))


# ---------------------------------------------------------------------------
# Devices and inner gates of a hand-written netlist
# ---------------------------------------------------------------------------

def test_devices_of_hand_netlist():
    ports, found = devices((CASES / "a21boi_1.spice").read_text(), CELL)
    assert ports == ["A1", "A2", "B1_N", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert [d["name"] for d in found] == [f"X{index}" for index in range(8)]
    assert {d["name"] for d in found if d["kind"] == "pfet"} == {"X0", "X2", "X4", "X7"}
    x0 = found[0]
    assert (x0["drain"], x0["gate"], x0["source"], x0["bulk"]) == ("a_300_297#", INNER, "Y", "VPB")
    assert x0["model"] == "sky130_fd_pr__pfet_01v8_hvt"
    assert x0["params"]["w"] == "1"


def test_inner_gates_leave_out_stack_nodes_and_ports():
    ports, found = devices((CASES / "a21boi_1.spice").read_text(), CELL)
    gates = inner_gates(ports, found)
    assert gates == [INNER]
    for net in STACKS:
        assert net not in gates


def test_netlist_without_transistor_fails():
    with pytest.raises(EgretError, match="no transistor"):
        devices((CASES / "no_transistor.spice").read_text(), CELL)


def test_netlist_without_the_cell_fails():
    with pytest.raises(EgretError, match=CELL):
        devices((CASES / "a21boi_1.spice").read_text().replace(CELL, "sky130_fd_sc_hd__o21ai_1"), CELL)


# ---------------------------------------------------------------------------
# Real operating points
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = extract(tmp_path_factory.mktemp("build"), CELL)
    netlist = paths.extracted("c", CELL, folder)
    ports, found = devices(netlist.read_text(), CELL)
    gates = inner_gates(ports, found)
    inputs, logic = operating_points(CELL, netlist, ports, gates, "tt", folder, 1)
    return {"ports": ports, "devices": found, "gates": gates, "inputs": inputs, "logic": logic}


def test_extracted_inner_gates(extracted):
    assert extracted["gates"] == [INNER]
    nets = {d[end] for d in extracted["devices"] for end in ("drain", "source")}
    for net in STACKS:
        assert net in nets


def test_operating_points_give_the_inverter(extracted):
    assert extracted["inputs"] == INPUTS
    assert extracted["logic"] == hand_logic(**{INNER: inverter})


@pytest.mark.parametrize("p", B1_N_P)
def test_operating_points_give_inverse_probability(extracted, p):
    pins = {"A1": 0.5, "A2": 0.15, "B1_N": p}
    found = net_probabilities(pins, extracted["inputs"], extracted["logic"])
    assert found[INNER] == pytest.approx(1 - p, abs=1e-12)
