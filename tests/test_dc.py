# ---------------------------------------------------------------------------
# test_dc.py  DC operating point from device tables
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from egret.devices import dc, hermite, operating
from egret.devices.geometry import Geometry
from egret.errors import EgretError, StepError

NFET = Geometry("sky130_fd_pr__nfet_01v8", 0.65, 0.15, 1)
PFET = Geometry("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15, 1)
RESISTANCES = {NFET.key: (100.0, 100.0), PFET.key: (0.0, 0.0)}

# axes of the made-up tables, wide enough for a 1.8 V cell
VGS = np.linspace(-2.2, 2.4, 24)
VDS = np.linspace(0.0, 2.4, 13)
VBS = np.linspace(-2.2, 0.6, 8)
LEVELS = np.linspace(-4.6, 0.6, 27)


class Linear:
    """Made-up models: each channel a conductance in n-type sign, no junction current."""

    def __init__(self, conductances, gmin=0.0, junction=None):
        grid = np.meshgrid(VGS, VDS, VBS, indexing="ij")
        self.keys = sorted(conductances)
        self.set = hermite.TableSet.from_samples(VGS, VDS, VBS, [
            {"id": conductances[key] * grid[1], "isub": 0 * grid[1]} for key in self.keys])
        self.gmin = gmin
        self.resistances = RESISTANCES
        self.junction = junction if junction is not None else np.zeros_like(LEVELS)

    def junctions(self, device):
        return dc.Junction(LEVELS, self.junction), dc.Junction(LEVELS, self.junction)


DIVIDER = f"""* made-up cell: a pfet above an nfet, both always on in the made-up tables
.subckt divider A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB {PFET.model} ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X1 Y A VGND VNB {NFET.model} ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.15
R0 Y Z 50
C0 Y VGND 1e-15
.ends
"""


def _solve(text, models, vectors=((0,), (1,)), **options):
    circuit = dc.read_circuit(text, "divider", ("A",), models.resistances)
    solver = dc.Solver(circuit, models)
    levels = dc.vector_levels(circuit, ("A",), vectors, 1.8)
    return circuit, solver.solve(levels, **options)


# ---------------------------------------------------------------------------
# Hand calculation
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("upper, lower", [(2e-4, 1e-4), (1e-4, 2e-4)])
def test_divider_against_a_hand_calculation(upper, lower):
    models = Linear({PFET.key: upper, NFET.key: lower})
    circuit, solution = _solve(DIVIDER, models)
    assert solution.converged.all()
    # the nfet's 100 ohm series resistors add to its channel
    lower_resistance = 1 / lower + 200.0
    expected = 1.8 * lower_resistance / (lower_resistance + 1 / upper)
    for volts in solution.volts:
        assert volts[circuit.index("Y")] == pytest.approx(expected, abs=1e-6)
        # no current flows into the open end of the resistor
        assert volts[circuit.index("Z")] == pytest.approx(expected, abs=1e-6)


def test_gmin_across_each_junction_against_a_nodal_solve():
    gmin = 1e-5
    models = Linear({PFET.key: 1e-4, NFET.key: 1e-4}, gmin=gmin)
    circuit, solution = _solve(DIVIDER, models, vectors=((0,),))
    # Y, the nfet's inner drain and inner source; gmin ties each diffusion to its bulk
    matrix = np.array([[1e-4 + gmin + 1e-2, -1e-2, 0.0],
                       [-1e-2, 1e-2 + 1e-4 + gmin, -1e-4],
                       [0.0, -1e-4, 1e-2 + 1e-4 + gmin]])
    expected = np.linalg.solve(matrix, [1.8 * (1e-4 + gmin), 0.0, 0.0])
    found = solution.volts[0, [circuit.index(name) for name in ("Y", "X1:d", "X1:s")]]
    assert found == pytest.approx(expected, abs=1e-7)


def test_ports_tied_to_rails_share_their_node():
    models = Linear({PFET.key: 1e-4, NFET.key: 1e-4})
    circuit = dc.read_circuit(DIVIDER, "divider", ("A",), models.resistances)
    assert "VPB" not in circuit.nodes and "VNB" not in circuit.nodes
    assert sorted(circuit.fixed.values()) == ["A", "VGND", "VPWR"]


def test_gate_source_becomes_an_offset():
    text = DIVIDER.replace("X0 Y A VPWR", "X0 Y shift_X0 VPWR").replace(
        "R0 Y Z 50", "R0 Y Z 50\nVshift_X0 shift_X0 A 0.04")
    models = Linear({PFET.key: 1e-4, NFET.key: 1e-4})
    circuit = dc.read_circuit(text, "divider", ("A",), models.resistances)
    pfet = circuit.devices[0]
    assert pfet.gate == circuit.index("A")
    # a raised pfet gate is a lower Vsg
    assert pfet.offset == pytest.approx(-0.04)
    assert "shift_X0" not in circuit.nodes


# ---------------------------------------------------------------------------
# Limits and bad input
# ---------------------------------------------------------------------------

def test_iteration_limit_fails_the_vector():
    models = Linear({PFET.key: 2e-4, NFET.key: 1e-4})
    _, solution = _solve(DIVIDER, models, iterations=1)
    assert not solution.converged.any()
    assert solution.reason == ["no convergence in 1 Newton iterations"] * 2


@pytest.mark.parametrize("line, telltale", [
    ("R1 Y", "unreadable resistor line"),
    ("R1 Y Z ten", "unreadable resistor line"),
    ("R1 Y Z -5", "unreadable resistor line"),
    ("L1 Y Z 1n", "unhandled line"),
    ("Vshift_X9 shift_X9 A", "unreadable source line"),
    ("Vshift_X9 shift_X9 A 0.01", "drives no transistor"),
    ("X9 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15", "no ad"),
])
def test_garbled_netlist_fails(line, telltale):
    models = Linear({PFET.key: 1e-4, NFET.key: 1e-4})
    text = DIVIDER.replace("C0 Y VGND 1e-15", line)
    with pytest.raises(StepError, match=telltale):
        dc.read_circuit(text, "divider", ("A",), models.resistances)


def test_geometry_without_table_fails():
    with pytest.raises(StepError, match="no device table of sky130_fd_pr__nfet_01v8_w0p65"):
        dc.read_circuit(DIVIDER, "divider", ("A",), {PFET.key: (0.0, 0.0)})


def test_netlist_without_the_subcircuit_fails():
    with pytest.raises(Exception, match="divider"):
        dc.read_circuit(DIVIDER.replace(".ends", ""), "divider", ("A",), RESISTANCES)


def test_missing_device_table_fails(tmp_path):
    with pytest.raises(StepError, match="device table missing"):
        dc.Models("tt", [NFET.key], tmp_path)


# ---------------------------------------------------------------------------
# Junction interpolation
# ---------------------------------------------------------------------------

def test_junction_is_exact_for_quadratics_off_the_grid():
    levels = np.array([-4.6, -3.0, -1.0, -0.2, 0.3, 0.6])
    function = dc.Junction(levels, 1e-12 * (1 + 2 * levels + 3 * levels ** 2))
    for voltage in (-4.1, -0.6, 0.45, 0.59):
        value, slope = function(np.array([voltage]))
        assert value[0] == pytest.approx(1e-12 * (1 + 2 * voltage + 3 * voltage ** 2), rel=1e-12)
        assert slope[0] == pytest.approx(1e-12 * (2 + 6 * voltage), rel=1e-9)


@pytest.mark.parametrize("voltage", [-4.6 - 1e-9, 0.6 + 1e-9, np.nan])
def test_junction_outside_its_levels_fails(voltage):
    function = dc.Junction(LEVELS, np.zeros_like(LEVELS))
    with pytest.raises(EgretError, match="outside the table"):
        function(np.array([voltage]))


@pytest.mark.parametrize("levels, values", [([0.0, 1.0], [0.0, 1.0]), ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0]),
                                            ([0.0, 1.0, 2.0], [0.0, np.nan, 2.0]), ([0.0, 1.0, 2.0], [0.0, 1.0])])
def test_garbled_junction_table_fails(levels, values):
    with pytest.raises(EgretError, match="junction"):
        dc.Junction(levels, values)


# ---------------------------------------------------------------------------
# Judgement of the operating-point check
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("miss, verdict", [(0.999e-3, "pass"), (-0.999e-3, "pass"), (1.001e-3, "miss"),
                                           (-1.001e-3, "miss")])
def test_node_limit_just_past_in_both_directions(miss, verdict):
    assert operating.judge(0.5 + miss, 0.5, 0.5, True)["verdict"] == verdict


@pytest.mark.parametrize("moved, path, verdict", [(2.1e-3, False, "gmin"), (-2.1e-3, False, "gmin"),
                                                  (1.9e-3, False, "miss"), (2.1e-3, True, "miss")])
def test_node_set_by_gmin(moved, path, verdict):
    assert operating.judge(0.027, 0.025, 0.025 + moved, path)["verdict"] == verdict


def test_node_judgement_of_a_garbled_value_fails():
    with pytest.raises(EgretError, match="not a finite number"):
        operating.judge(float("nan"), 0.5, 0.5, True)


@pytest.mark.parametrize("first, second", [(1e-4, -3e-4), (-3e-4, 1e-4)])
def test_worst_node_in_both_orders(first, second):
    rows = [{"miss": first, "node": "a"}, {"miss": second, "node": "b"}]
    assert operating.worst(rows)["miss"] == -3e-4


def test_vectors_hold_the_reset_low():
    found = operating.vectors("sky130_fd_sc_hd__dfrtp_1")
    assert len(found) == 4
    assert all(dict(zip(("CLK", "D", "RESET_B"), vector))["RESET_B"] == 0 for vector in found)
    assert len(operating.vectors("sky130_fd_sc_hd__a21boi_1")) == 8


def test_node_held_at_the_iteration_limit_fails():
    # a made-up nfet of negative conductance pushes the output below ground
    models = Linear({PFET.key: 1e-4, NFET.key: -3e-4})
    _, solution = _solve(DIVIDER, models, vectors=((0,),))
    assert not solution.converged.any()
    # the clamp holds the output at -0.15 V, where Newton keeps pushing
    assert solution.reason[0] == "no convergence in 100 Newton iterations"


def test_residual_left_after_the_last_iteration_fails(monkeypatch):
    monkeypatch.setattr(dc, "RESIDUAL_A", 0.0)
    models = Linear({PFET.key: 2e-4, NFET.key: 1e-4})
    _, solution = _solve(DIVIDER, models, vectors=((0,),))
    assert not solution.converged.any()
    assert solution.reason[0].endswith("A left at a node after the last iteration")


def test_newton_count_just_past_in_both_directions():
    models = Linear({PFET.key: 2e-4, NFET.key: 1e-4})
    _, solution = _solve(DIVIDER, models, vectors=((0,),))
    needed = int(solution.iterations[0])
    _, enough = _solve(DIVIDER, models, vectors=((0,),), iterations=needed)
    _, short = _solve(DIVIDER, models, vectors=((0,),), iterations=needed - 1)
    assert enough.converged.all() and not short.converged.any()


# ---------------------------------------------------------------------------
# Served cells
# ---------------------------------------------------------------------------

def test_served_list_holds_a21boi_1_and_nor3_4_on_the_c_view():
    from egret.devices import SERVED
    assert {("sky130_fd_sc_hd__a21boi_1", "c"), ("sky130_fd_sc_hd__nor3_4", "c")} <= set(SERVED)


@pytest.mark.parametrize("verdict, code", [("miss", 1), ("pass", 0)])
def test_a_miss_in_a_served_cell_fails_the_command(monkeypatch, capsys, verdict, code):
    monkeypatch.setattr(operating.dc, "Models", lambda *args: None)
    monkeypatch.setattr(operating, "needed_keys", lambda *args: [])
    seen = []

    def fake(case, models, corner_name, build, jobs):
        seen.append((case.name, case.view))
        row = {"miss": 2e-3, "verdict": verdict, "node": "Y", "vector": (0, 0, 0)}
        return {"case": case, "rows": [row], "failed": [], "vectors": 1, "seconds": 0.0, "iterations": 5}

    monkeypatch.setattr(operating, "check_case", fake)
    assert operating.main(["--served"]) == code
    from egret.devices import SERVED
    assert [(name, view) for name, view in seen if name in dict(SERVED)] == list(SERVED)
    if code:
        assert "node misses or failed vectors" in capsys.readouterr().err
