# ---------------------------------------------------------------------------
# test_tables.py  Side states, output grids and pin charge of the tables
# ---------------------------------------------------------------------------

import pytest

from egret import cells
from egret.characterise import arcs as arcdefs
from egret.characterise.engine import Ngspice, Result
from egret.characterise.tables import CellRunner, capacitance
from egret.errors import StepError
from tests.helpers import extract

MUX2I = "sky130_fd_sc_hd__mux2i_2"
HA    = "sky130_fd_sc_hd__ha_2"
VDD   = 1.8


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return extract(tmp_path_factory.mktemp("build"), MUX2I, HA)


def fake_run(cell, delay_of, charge_of=lambda key: 1e-15, slew_of=None):
    """An ngspice stand-in: each run settles at its rail with the given delay."""
    senses = {arc.name: arc.sense for arc in cells.arcs(cells.get(cell))}

    def run(self, template_name, fields, points):
        found = {}
        for point in points:
            arc, state, x, y, tag = point.key
            out_edge = arcdefs.output_edges(senses[arc])[0 if tag == "a" else 1]
            slew = slew_of(point.key) if slew_of else 2e-11 + 1e-12 * len(arcdefs.state_label(state))
            found[point.key] = Result(point.key, {f"delay_{tag}": delay_of(point.key),
                                                  f"slew_{tag}": slew,
                                                  f"level_{tag}": VDD if out_edge == "rise" else 0.0,
                                                  f"charge_{tag}": charge_of(point.key)})
        return found
    return run


# ---------------------------------------------------------------------------
# Slowest side state
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("slow_level", [0, 1])
def test_mux2i_data_arc_keeps_the_slower_state_in_either_order(monkeypatch, build, slow_level):
    def delay(key):
        arc, state, x, y, tag = key
        levels = dict(state)
        if arc == "A0-Y" and levels["A1"] == slow_level:
            return 5e-11
        return 3e-11

    def slew(key):
        # the faster state has the wider edge
        return 4e-11 if dict(key[1]).get("A1") != slow_level else 2e-11

    monkeypatch.setattr(Ngspice, "run", fake_run(MUX2I, delay, slew_of=slew))
    runner = CellRunner(MUX2I, build=build, jobs=1)
    table, _ = runner.measure({"Y": [(0.1, 0.005)]})
    for edge in ("rise", "fall"):
        entry = table[("A0-Y", edge, 0.1, 0.005)]
        assert entry["delay"] == pytest.approx(0.05)
        assert entry["state"] == f"A1={slow_level} S=0"
        assert entry["slew"] == pytest.approx(0.04)
        assert entry["slew_state"] == f"A1={1 - slow_level} S=0"


def test_non_unate_halves_are_measured_in_their_own_data_state(monkeypatch, build):
    seen = []

    def delay(key):
        seen.append((key[0], key[1]))
        return 4e-11 if key[0] == "S-Y/pos" else 2e-11

    monkeypatch.setattr(Ngspice, "run", fake_run(MUX2I, delay))
    runner = CellRunner(MUX2I, build=build, jobs=1)
    table, _ = runner.measure({"Y": [(0.1, 0.005)]})
    assert {state for arc, state in seen if arc == "S-Y/pos"} == {(("A0", 1), ("A1", 0))}
    assert {state for arc, state in seen if arc == "S-Y/neg"} == {(("A0", 0), ("A1", 1))}
    assert table[("S-Y/pos", "rise", 0.1, 0.005)]["delay"] == pytest.approx(0.04)
    assert table[("S-Y/neg", "rise", 0.1, 0.005)]["delay"] == pytest.approx(0.02)


# ---------------------------------------------------------------------------
# One grid per output
# ---------------------------------------------------------------------------

def test_each_arc_runs_on_its_own_output_grid_with_only_its_output_loaded(monkeypatch, build):
    captured = []

    def run(self, template_name, fields, points):
        captured.extend(points)
        return fake_run(HA, lambda key: 3e-11)(self, template_name, fields, points)

    monkeypatch.setattr(Ngspice, "run", run)
    runner = CellRunner(HA, build=build, jobs=1)
    grids = {"COUT": [(0.01, 0.0005), (0.1, 0.002)], "SUM": [(0.02, 0.003)]}
    table, _ = runner.measure(grids)

    for point in captured:
        arc, _, x, y, _ = point.key
        pin = arc.split("-")[1].split("/")[0]
        assert (x, y) in grids[pin]
        other = "sum" if pin == "COUT" else "cout"
        assert point.params[f"load_{pin.lower()}"] == pytest.approx(y * 1e-12)
        assert point.params[f"load_{other}"] == 0.0
    assert {key[2:] for key in table if key[0].startswith("A-SUM")} == {(0.02, 0.003)}
    assert {key[2:] for key in table if key[0] == "B-COUT"} == {(0.01, 0.0005), (0.1, 0.002)}


def test_grid_for_an_unknown_output_fails(monkeypatch, build):
    monkeypatch.setattr(Ngspice, "run", fake_run(HA, lambda key: 3e-11))
    runner = CellRunner(HA, build=build, jobs=1)
    with pytest.raises(StepError, match=f"characterise: {HA}: no output pin Y"):
        runner.measure({"Y": [(0.1, 0.005)]})


# ---------------------------------------------------------------------------
# Pin charge over every arc of a pin
# ---------------------------------------------------------------------------

def test_capacitance_averages_the_states_of_every_arc_of_the_pin(monkeypatch, build):
    # B=1 is run by A-COUT and A-SUM/neg; it counts once, from the first arc
    charge = {(("B", 0),): (2e-15, 3e-15), (("B", 1),): (4e-15, 5e-15)}

    def charge_of(key):
        arc, state, x, y, tag = key
        rise, fall = charge.get(state, (7e-15, 7e-15))
        extra = 1e-16 if arc == "A-SUM/neg" else 0.0
        return (rise if tag == "a" else -fall) + extra

    monkeypatch.setattr(Ngspice, "run", fake_run(HA, lambda key: 3e-11, charge_of))
    runner = CellRunner(HA, build=build, jobs=1)
    grids = {"COUT": ([0.01, 0.12], [0.0005, 0.002]), "SUM": ([0.02, 0.09], [0.0007, 0.003])}
    _, charges = runner.measure({pin: [(x, y) for x in index_1 for y in index_2]
                                 for pin, (index_1, index_2) in grids.items()})
    pins = capacitance(runner, grids, charges)

    assert pins["A"]["rise_capacitance"] == pytest.approx((4e-15 + 2e-15) / 2 / VDD * 1e12)
    assert pins["A"]["fall_capacitance"] == pytest.approx((5e-15 + 3e-15) / 2 / VDD * 1e12)
    assert pins["A"]["capacitance_point"] == {
        "B=0": {"arc": "A-SUM/pos", "slew_ns": 0.09, "load_pf": 0.0007},
        "B=1": {"arc": "A-COUT", "slew_ns": 0.12, "load_pf": 0.0005},
    }
