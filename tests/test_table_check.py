# ---------------------------------------------------------------------------
# test_table_check.py  Device table checks against ngspice
# ---------------------------------------------------------------------------

import dataclasses
import re
import shutil
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest
from helpers import kit_models, rst_problem, run_second_deck

from egret import corners, paths
from egret.devices import geometry, hermite, sample, table_check
from egret.errors import EgretError, StepError

CASES = paths.ROOT / "tests" / "cases" / "table_check"
NFET  = geometry.Geometry("sky130_fd_pr__nfet_01v8", 0.65, 0.15, 1)
PFET  = geometry.Geometry("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15, 1)
FOUND = {NFET: [geometry.Device("case", "X0", 0.143, 1.09, 0.10187, 0.99)],
         PFET: [geometry.Device("case", "X1", 0.26, 2.52, 0.26, 2.52)]}

# reduced grid of the ngspice cases; it holds the three ramps, the vgs joint
# of the full axes and the offset points with their 30 mV
SMALL = sample.Axes(
    vgs=np.concatenate([sample.lattice(-0.5, -0.2, 0.1), sample.lattice(-0.175, 1.9, 0.025)]),
    vds=sample.lattice(0.0, 1.8, 0.025),
    vbs=sample.lattice(-1.8, 0.0, 0.1),
    junction=sample.lattice(-1.9, 0.1, 0.025),
)

# hand check bias in n-type sign, off every level of SMALL; with vgs and vds
# swapped it still lies inside the table
HAND = (0.9373, 0.6121, -0.0437)


def _quiet(text):
    pass


def _point(table, spice, on, vgs=0.5, key="k", kind=table_check.Point, **extra):
    return kind(NFET.model, key, vgs, 0.5, 0.0, table, spice, on, **extra)


KINDS = pytest.mark.parametrize("kind", [table_check.Point, table_check.Shifted], ids=["point", "shifted"])


# ---------------------------------------------------------------------------
# Bound, worst point and histogram
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("spice, on, bound, floor", [
    ( 1e-4, 1e-4, 1e-6, False),
    (-1e-4, 1e-4, 1e-6, False),
    ( 1e-7, 1e-4, 1e-7, True),
])
@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("factor, passed", [(0.99, True), (1.01, False)])
@KINDS
def test_bound_just_past_either_way(spice, on, bound, floor, direction, factor, passed, kind):
    point = _point(spice + direction * factor * bound, spice, on, kind=kind)
    assert point.bound == pytest.approx(bound, rel=1e-12)
    assert point.floor is floor
    assert point.passed is passed
    assert point.ratio == pytest.approx(factor, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
@KINDS
def test_worst_is_the_largest_error_over_bound_in_either_order(order, kind):
    # the larger error in amperes has the smaller ratio
    loose = _point(1e-4 + 2e-7, 1e-4, 1e-4, vgs=1.5, kind=kind)
    tight = _point(1e-7 + 8e-8, 1e-7, 1e-4, vgs=0.3, kind=kind)
    points = [loose, tight][::order]
    assert table_check.worst(points) is tight
    assert table_check.Currents(NFET.model, ["k"], points).worst() is tight
    assert table_check.Offsets(NFET.model, "k", points).worst() is tight


@pytest.mark.parametrize("order", [1, -1])
def test_worst_at_the_joint_in_either_order(order):
    # the worst point overall lies off the joint
    off = _point(1e-4 + 9e-7, 1e-4, 1e-4, vgs=1.5)
    loose = _point(1e-4 + 2e-7, 1e-4, 1e-4, vgs=-0.25, joint=True)
    tight = _point(1e-4 + 5e-7, 1e-4, 1e-4, vgs=-0.19, joint=True)
    result = table_check.Currents(NFET.model, ["k"], [off] + [loose, tight][::order])
    assert result.worst() is off
    assert result.joint_worst() is tight
    assert result.joint_points() == [loose, tight][::order]


def test_worst_at_the_joint_without_joint_points_fails():
    result = table_check.Currents(NFET.model, ["k"], [_point(1e-4, 1e-4, 1e-4)])
    with pytest.raises(EgretError, match="no point in the vgs intervals at the -0.2 V joint"):
        result.joint_worst()


def test_worst_of_no_points_fails():
    with pytest.raises(EgretError, match="no points"):
        table_check.worst([])


def test_histogram_bins_hold_their_upper_edge():
    counts = table_check.histogram([0.0, 0.01, 0.0100001, 1.0, 1.0000001, 10.0, 1e6])
    assert counts == [2, 1, 0, 0, 1, 1, 1, 1]
    assert table_check.bin_name(0) == "0 to 0.01"
    assert table_check.bin_name(4) == "above 0.3 to 1"
    assert table_check.bin_name(7) == "above 10"


@pytest.mark.parametrize("ratio", [np.nan, np.inf, -0.1])
def test_histogram_of_a_garbled_ratio_fails(ratio):
    with pytest.raises(EgretError, match="negative or not finite"):
        table_check.histogram([0.5, ratio])


def test_first_miss_is_named_in_draw_order():
    miss_a = _point(1.1e-4, 1e-4, 1e-4, vgs=1.25)
    miss_b = _point(1.5e-4, 1e-4, 1e-4, vgs=1.75)
    currents = [table_check.Currents(NFET.model, ["k"], [_point(1e-4, 1e-4, 1e-4), miss_a, miss_b])]
    assert "vgs 1.250000 V" in table_check.first_miss(currents, [])
    currents[0].points[1:] = [miss_b, miss_a]
    assert "vgs 1.750000 V" in table_check.first_miss(currents, [])


def test_first_miss_names_an_offset_point_with_its_level():
    miss = _point(1.1e-4, 1e-4, 1e-4, kind=table_check.Shifted, level=-0.03)
    offsets = [table_check.Offsets(NFET.model, "k", [_point(1e-4, 1e-4, 1e-4, kind=table_check.Shifted), miss])]
    assert table_check.first_miss([], [], []) is None
    assert "gate source -30 mV" in table_check.first_miss([], [], offsets)


# ---------------------------------------------------------------------------
# Point draw
# ---------------------------------------------------------------------------

def _on_level(axes, points):
    levels = [axes.vgs, axes.vds, axes.vbs]
    return [(number, axis) for number, point in enumerate(points) for axis in range(3)
            if np.abs(levels[axis] - point[axis]).min() < 0.5e-6]


def test_same_seed_gives_the_same_points():
    first = table_check.draw(sample.AXES, 210, [table_check.SEED, 0])
    assert np.array_equal(first, table_check.draw(sample.AXES, 210, [table_check.SEED, 0]))
    assert not np.array_equal(first, table_check.draw(sample.AXES, 210, [table_check.SEED, 1]))


def test_joint_points_leave_the_points_before_them_as_drawn_without_them():
    with_joint = table_check.draw(sample.AXES, 210, [table_check.SEED, 2])
    without = table_check.draw(sample.AXES, 200, [table_check.SEED, 2], joint=0)
    assert np.array_equal(with_joint[:200], without)


@pytest.mark.parametrize("model", range(len(table_check.MODELS)))
def test_points_lie_off_the_grid_and_reach_every_last_interval(model):
    axes = sample.AXES
    points = table_check.draw(axes, table_check.POINTS, [table_check.SEED, model])
    assert points.shape == (210, 3)
    assert not _on_level(axes, points)
    for which, axis in enumerate((axes.vgs, axes.vds, axes.vbs)):
        assert np.all((points[:, which] > axis[0]) & (points[:, which] < axis[-1]))
        block = points[10 * which:10 * (which + 1), which]
        assert np.all(block > axis[-2])
    names = [table_check.last_intervals(axes, point) for point in points]
    for name in ("vgs", "vds", "vbs"):
        assert sum(name in found for found in names) >= table_check.LAST_POINTS


@pytest.mark.parametrize("model", range(len(table_check.MODELS)))
def test_joint_points_lie_above_and_below_the_joint_in_turn(model):
    points = table_check.draw(sample.AXES, table_check.POINTS, [table_check.SEED, model])
    assert table_check.joint_interval(sample.AXES) == (-0.3, -0.175)
    joint = points[-10:, 0]
    assert np.all((joint[0::2] > -0.2) & (joint[0::2] < -0.175))
    assert np.all((joint[1::2] > -0.3) & (joint[1::2] < -0.2))
    assert all(table_check.at_joint(sample.AXES, point) for point in points[-10:])
    others = points[:-10, 0]
    assert sum(table_check.at_joint(sample.AXES, point) for point in points) == 10 + np.sum(
        (others > -0.3) & (others < -0.175))


@pytest.mark.parametrize("vgs, inside", [(-0.2999, True), (-0.3001, False), (-0.1751, True), (-0.1749, False)])
def test_joint_interval_just_past_either_end(vgs, inside):
    assert table_check.at_joint(sample.AXES, (vgs, 0.5, 0.0)) is inside


@pytest.mark.parametrize("vgs", [np.array([-0.5, -0.3, 0.0, 1.8]), np.array([-0.2, 0.0, 1.8]),
                                 np.array([-0.5, -0.3, -0.2])])
def test_axis_without_an_inner_joint_level_fails(vgs):
    axes = sample.Axes(vgs=vgs, vds=np.array([0.0, 1.0]), vbs=np.array([-1.0, 0.0]), junction=np.array([0.0, 1.0]))
    with pytest.raises(EgretError, match="no inner level at the -0.2 V joint"):
        table_check.draw(axes, 12, 1, last=1, joint=2)
    assert table_check.at_joint(axes, (-0.25, 0.5, -0.5)) is False


def test_points_skip_levels_of_a_dense_axis():
    # levels 2 uV apart, so about half of all drawn vgs values fall on one
    dense = sample.Axes(vgs=np.round(np.arange(41) * 2e-6, 6), vds=np.array([0.0, 1.0]),
                        vbs=np.array([-1.0, 0.0]), junction=np.array([0.0, 1.0]))
    points = table_check.draw(dense, 60, 3, last=5, joint=0)
    assert not _on_level(dense, points)


def test_points_on_an_axis_of_every_microvolt_fail():
    full = sample.Axes(vgs=np.round(np.arange(11) * 1e-6, 6), vds=np.array([0.0, 1.0]),
                       vbs=np.array([-1.0, 0.0]), junction=np.array([0.0, 1.0]))
    with pytest.raises(EgretError, match="fell on a level in each of 100 draws"):
        table_check.draw(full, 6, 3, last=1, joint=0)


@pytest.mark.parametrize("count, last, joint, telltale", [
    (39, 10, 10, "39 points cannot hold 10 in the last interval of each axis and 10 at the vgs joint"),
    (30, 10, 1,  "cannot hold 10 .* and 1 at"),
    (3,  -1, 0,  "cannot hold -1"),
    (30, 10, -1, "and -1 at the vgs joint"),
])
def test_too_few_points_fail(count, last, joint, telltale):
    with pytest.raises(EgretError, match=telltale):
        table_check.draw(sample.AXES, count, 1, last, joint)


def test_axis_of_one_level_fails():
    flat = sample.Axes(vgs=sample.AXES.vgs, vds=sample.AXES.vds, vbs=np.array([0.0]), junction=sample.AXES.junction)
    with pytest.raises(EgretError, match="axis vbs has no interval"):
        table_check.draw(flat, 30, 1)


# ---------------------------------------------------------------------------
# Charge along the ramp
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_commonest_geometry_in_either_order(order):
    small = geometry.Geometry(NFET.model, 0.42, 0.15, 1)
    counts = [3, 5][::order]
    found = {NFET: [None] * counts[0], small: [None] * counts[1], PFET: [None] * 9}
    assert table_check.commonest(found, NFET.model) == (small if order == 1 else NFET)


def test_commonest_of_equal_counts_is_the_first():
    small = geometry.Geometry(NFET.model, 0.42, 0.15, 1)
    assert table_check.commonest({NFET: [None] * 4, small: [None] * 4}, NFET.model) == small


def test_commonest_of_a_model_without_geometries_fails():
    with pytest.raises(StepError, match="no geometry of this model"):
        table_check.commonest({PFET: [None]}, NFET.model)


def _ramp():
    time = np.linspace(0.0, 1e-6, 101)
    vgs = np.linspace(-0.5, 1.8, 101)
    charges = {"qg": 2e-15 * vgs, "qd": -0.4e-15 * vgs, "qs": -0.6e-15 * vgs, "qb": -1e-15 * vgs}
    return time, vgs, charges


def _currents(time, charges, sign):
    # a source's current leaves the terminal, and a pfet's physical charge is the negated table charge
    return {quantity: -sign * np.gradient(charge, time) for quantity, charge in charges.items()}


@pytest.mark.parametrize("sign", [1, -1])
def test_ramp_of_a_linear_capacitor_matches(sign):
    time, vgs, charges = _ramp()
    charge = table_check.ramp_charges(NFET.model, "k", time, _currents(time, charges, sign), charges, sign)
    assert charge.swing == pytest.approx(4.6e-15, rel=1e-9)
    assert max(charge.difference.values()) < 1e-27
    assert charge.misses() == []
    flipped = table_check.ramp_charges(NFET.model, "k", time, _currents(time, charges, -sign), charges, sign)
    assert flipped.misses() == list(table_check.TERMINALS)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_difference_along_the_ramp_in_either_order(order):
    time, vgs, charges = _ramp()
    currents = _currents(time, charges, 1)
    early, late = [3e-17, 7e-17][::order]
    bumped = dict(charges, qd=charges["qd"].copy())
    bumped["qd"][5] += early
    bumped["qd"][90] += late
    charge = table_check.ramp_charges(NFET.model, "k", time, currents, bumped, 1)
    assert charge.difference["qd"] == pytest.approx(7e-17, rel=1e-6)
    assert charge.misses() == []


@pytest.mark.parametrize("share, passed", [(0.0199, True), (0.0201, False)])
def test_charge_bound_just_past(share, passed):
    time, vgs, charges = _ramp()
    bumped = dict(charges, qb=charges["qb"] + share * 4.6e-15 * (time > 5e-7))
    charge = table_check.ramp_charges(NFET.model, "k", time, _currents(time, charges, 1), bumped, 1)
    assert charge.passed("qb") is passed
    assert all(charge.passed(quantity) for quantity in ("qg", "qd", "qs"))


def test_ramp_without_gate_charge_fails():
    time, vgs, charges = _ramp()
    charges["qg"] = np.zeros_like(vgs)
    with pytest.raises(EgretError, match="gate charge does not change"):
        table_check.ramp_charges(NFET.model, "k", time, _currents(time, charges, 1), charges, 1)


def _drain_ramp(drain=1.0e-15, bulk=-0.6e-15):
    time = np.linspace(0.0, 1e-6, 101)
    share = np.linspace(0.0, 1.0, 101)
    charges = {"qg": -0.2e-15 * share, "qd": drain * share, "qs": 0.0 * share, "qb": bulk * share}
    return time, charges


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("order", [1, -1])
def test_swing_of_a_drain_ramp_is_the_largest_terminal_change_in_either_order(sign, order):
    drain, bulk = [1.0e-15, 0.6e-15][::order]
    time, charges = _drain_ramp(drain, -bulk)
    charge = table_check.ramp_charges(NFET.model, "k", time, _currents(time, charges, sign), charges, sign, "drain")
    assert charge.swing == pytest.approx(1.0e-15, rel=1e-9)
    assert charge.ramp == "drain" and charge.misses() == []


@pytest.mark.parametrize("ramp", ["drain", "bulk"])
@pytest.mark.parametrize("share, passed", [(0.0199, True), (0.0201, False)])
def test_drain_and_bulk_ramp_bound_just_past(ramp, share, passed):
    time, charges = _drain_ramp()
    bumped = dict(charges, qs=charges["qs"] + share * 1.0e-15 * (time > 5e-7))
    charge = table_check.ramp_charges(NFET.model, "k", time, _currents(time, charges, 1), bumped, 1, ramp)
    assert charge.passed("qs") is passed
    assert charge.share("qs") == pytest.approx(share, rel=1e-6)
    assert all(charge.passed(quantity) for quantity in ("qg", "qd", "qb"))


@pytest.mark.parametrize("ramp", ["drain", "bulk"])
def test_ramp_without_any_charge_fails(ramp):
    time, charges = _drain_ramp(0.0, 0.0)
    charges["qg"] = 0.0 * charges["qg"]
    with pytest.raises(EgretError, match=f"no terminal charge changes over the {ramp} ramp"):
        table_check.ramp_charges(NFET.model, "k", time, _currents(time, charges, 1), charges, 1, ramp)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_terminal_in_either_order(order):
    first, second = [3e-18, 5e-18][::order]
    charge = table_check.Charge(NFET.model, "k", 1e-15, {}, {}, {"qg": 0.0, "qd": first, "qs": 0.0, "qb": second})
    assert charge.worst() == ("qb" if order == 1 else "qd")
    equal = table_check.Charge(NFET.model, "k", 1e-15, {}, {}, dict.fromkeys(table_check.TERMINALS, 1e-18))
    assert equal.worst() == "qg"


@pytest.mark.parametrize("order", [1, -1])
def test_leakage_share_is_the_largest_terminal_in_either_order(order):
    first, second = [2e-18, -5e-18][::order]
    charge = table_check.Charge(NFET.model, "k", -1e-15, {}, {}, {}, ramp="drain",
                                leakage={"qg": 0.0, "qd": first, "qs": 0.0, "qb": second})
    assert charge.leakage_share() == pytest.approx(5e-3, rel=1e-12)


def test_leakage_share_without_a_figure_fails():
    with pytest.raises(EgretError, match="no leakage figure of the drain ramp"):
        table_check.Charge(NFET.model, "k", 1e-15, {}, {}, {}, ramp="drain").leakage_share()


def test_unknown_ramp_fails():
    with pytest.raises(EgretError, match="no source ramp"):
        table_check.ramp_levels("source", corners.corner("tt"))


# ---------------------------------------------------------------------------
# Junction charge and leakage
# ---------------------------------------------------------------------------

JUNCTION_AXES = sample.Axes(vgs=np.array([-0.5, -0.2, 0.0, 1.8]), vds=np.array([0.0, 0.5, 1.0, 1.8]),
                            vbs=np.array([-1.8, -0.2, 0.0]), junction=sample.lattice(-1.9, 0.1, 0.025))


def _junction_table(slope=1e-15):
    # no grid charge, and a junction charge of slope C/um^2 per volt over the area alone
    arrays = {name: np.zeros(JUNCTION_AXES.shape) for name in sample.GRID}
    for side in sample.SIDES:
        arrays[f"{side}_junction_charge"] = np.array([slope * JUNCTION_AXES.junction,
                                                      np.zeros(len(JUNCTION_AXES.junction)),
                                                      np.zeros(len(JUNCTION_AXES.junction))])
    return sample.Table("k", JUNCTION_AXES, arrays, {"junction": {"gate_edge_um": 0.65}})


def test_junction_charge_sits_on_the_bulk_and_its_negative_on_the_diffusion():
    table = _junction_table()
    zero = np.zeros(2)
    vds, vbs = np.array([1.0, 0.5]), np.array([-0.2, -0.2])
    charges = table_check.table_charges(table, zero, vds, vbs, (2.0, 0.65), (3.0, 0.65))
    # drain at vbd = vbs - vds, source at vbs
    assert charges["qd"] == pytest.approx([2.4e-15, 1.4e-15], rel=1e-9)
    assert charges["qs"] == pytest.approx([0.6e-15, 0.6e-15], rel=1e-9)
    assert charges["qb"] == pytest.approx([-3.0e-15, -2.0e-15], rel=1e-9)
    assert np.all(charges["qg"] == 0)
    bare = table_check.table_charges(table, zero, vds, vbs)
    assert all(np.all(bare[quantity] == 0) for quantity in table_check.TERMINALS)


@pytest.mark.parametrize("vds, vbs, telltale", [
    (0.5, -1.8,  "junction level -2.3 V lies outside"),
    (1.81, 0.0,  "vds = 1.81 V at point 0 lies outside"),
])
def test_junction_or_grid_level_outside_the_table_fails(vds, vbs, telltale):
    with pytest.raises(EgretError, match=telltale):
        table_check.table_charges(_junction_table(), np.zeros(1), np.array([vds]), np.array([vbs]),
                                  (2.0, 0.65), (3.0, 0.65))


@pytest.mark.parametrize("sign", [1, -1])
def test_leakage_is_the_integral_of_the_dc_current(sign):
    time = np.linspace(0.0, 1e-6, 11)
    swept = np.linspace(0.0, 1.8, 11)
    levels = np.linspace(1.8, 0.0, 19)
    # 1 pA into the drain in n-type sign, and none elsewhere; a source's current leaves its terminal
    currents = {"qg": 0 * levels, "qd": -sign * 1e-12 * np.ones(19), "qs": 0 * levels, "qb": sign * 1e-12 * levels}
    found = table_check.leakage(time, swept, levels, currents, sign)
    assert found["qd"] == pytest.approx(1e-18, rel=1e-9)
    assert found["qb"] == pytest.approx(0.9e-18, rel=1e-9)
    assert found["qg"] == 0


def test_leakage_sweep_short_of_the_ramp_fails():
    currents = dict.fromkeys(table_check.TERMINALS, np.zeros(10))
    with pytest.raises(EgretError, match="does not hold the ramp's"):
        table_check.leakage(np.linspace(0, 1e-6, 5), np.linspace(0, 1.8, 5), np.linspace(0, 1.7, 10), currents, 1)


@pytest.mark.parametrize("devices", [[], [None]])
def test_ramp_without_an_extracted_instance_fails(devices):
    with pytest.raises(StepError, match="no extracted instance"):
        table_check.instance({NFET: devices}, NFET)
    assert table_check.instance(FOUND, NFET) is FOUND[NFET][0]


# ---------------------------------------------------------------------------
# Offset points
# ---------------------------------------------------------------------------

def test_offset_points_of_one_seed_and_the_exchanged_point():
    corner = corners.corner("tt")
    points = table_check.offset_points(corner, 12, [table_check.OFFSET_SEED, 0])
    assert np.array_equal(points, table_check.offset_points(corner, 12, [table_check.OFFSET_SEED, 0]))
    assert not np.array_equal(points, table_check.offset_points(corner, 12, [table_check.OFFSET_SEED, 1]))
    box = np.array(table_check.OFFSET_BOX) * corner.vdd
    vgs, vds, vbs = points[-1]
    exchanged = np.array([[vgs - vds, -vds, vbs - vds]])
    for found in (points[:-1], exchanged):
        assert np.all((found >= box[:, 0] - 1e-6) & (found <= box[:, 1] + 1e-6))
    assert vds < 0 and np.all(points[:-1, 1] >= 0)


def test_offset_points_without_room_for_the_exchanged_point_fail():
    with pytest.raises(EgretError, match="cannot hold one with drain and source exchanged"):
        table_check.offset_points(corners.corner("tt"), 1, 1)


def test_exchanged_point_without_a_negative_vds_fails(monkeypatch):
    monkeypatch.setattr(table_check, "OFFSET_BOX", ((0.25, 1.0), (0.0, 0.0), (-0.5, 0.0)))
    with pytest.raises(EgretError, match="exchanged has no negative vds"):
        table_check.offset_points(corners.corner("tt"), 12, 1)


def _linear_lookup():
    axes = (np.linspace(-0.5, 1.8, 24), np.linspace(0.0, 1.8, 19), np.linspace(-1.0, 0.0, 11))
    vgs, vds, vbs = np.meshgrid(*axes, indexing="ij")
    return hermite.Tricubic(*axes, {"id": vgs + 2 * vds + 3 * vbs})


@pytest.mark.parametrize("offset", [0.03, -0.03])
def test_shifted_current_adds_the_offset_and_exchanges_drain_and_source(offset):
    points = np.array([[0.5, 0.4, -0.1], [0.2, -0.4, -0.6]])
    found = table_check.shifted_current(_linear_lookup(), points, np.array([offset, offset]))
    # the exchanged point is looked up at vgs - vds, -vds, vbs - vds and negated
    assert found == pytest.approx([0.5 + offset + 0.8 - 0.3, -(0.6 + offset + 0.8 - 0.6)], rel=1e-6)


def test_offset_past_the_table_fails():
    with pytest.raises(EgretError, match="vgs plus its offset = 1.82 V at point 0 lies outside"):
        table_check.shifted_current(_linear_lookup(), np.array([[1.79, 0.4, -0.1]]), np.array([0.03]))


# ---------------------------------------------------------------------------
# Tables and ngspice runs that fail
# ---------------------------------------------------------------------------

TINY = sample.Axes(vgs=np.array([-0.5, -0.2, 0.0, 1.8]), vds=np.array([0.0, 0.5, 1.0]),
                   vbs=np.array([-0.2, 0.0]), junction=np.array([-0.025, 0.0, 0.025]))


def _write_tiny(build, item=NFET, axes=TINY):
    arrays = {"vgs": axes.vgs, "vds": axes.vds, "vbs": axes.vbs, "junction": axes.junction}
    for number, name in enumerate(sample.GRID):
        arrays[name] = np.full(axes.shape, 1e-15 * (number + 1))
    for name in (name for name in sample.array_names() if "_junction_" in name):
        arrays[name] = np.zeros((3, len(axes.junction)))
    metadata = {"key": item.key, "axes": {name: len(getattr(axes, name)) for name in ("vgs", "vds", "vbs", "junction")},
                "junction": {"gate_edge_um": item.w}}
    sample.write_table(sample.table_folder("tt", build), item.key, arrays, metadata)


def _current(build, **options):
    return table_check.check_current({NFET: FOUND[NFET]}, "tt", 1, build, (NFET.model,), count=5, last=1, joint=2,
                                     log=_quiet, **options)


def _charge(build):
    return table_check.check_charge({NFET: FOUND[NFET]}, "tt", 1, build, (NFET.model,), log=_quiet)


def _offset(build):
    return table_check.check_offset({NFET: FOUND[NFET]}, "tt", 1, build, (NFET.model,), log=_quiet)


@pytest.mark.parametrize("check", [_current, _charge, _offset])
def test_missing_device_table_fails(tmp_path, check):
    with pytest.raises(StepError, match="device table missing"):
        check(tmp_path)


@pytest.mark.parametrize("suffix", ["npz", "json"])
@pytest.mark.parametrize("check", [_current, _charge, _offset])
def test_garbled_device_table_fails(tmp_path, check, suffix):
    _write_tiny(tmp_path)
    shutil.copy(CASES / f"garbled.{suffix}", sample.table_folder("tt", tmp_path) / f"{NFET.key}.{suffix}")
    with pytest.raises(StepError, match="garbled"):
        check(tmp_path)


def test_tables_of_one_model_on_other_axes_fail(tmp_path):
    small = geometry.Geometry(NFET.model, 0.42, 0.15, 1)
    _write_tiny(tmp_path)
    _write_tiny(tmp_path, small, sample.Axes(TINY.vgs, np.array([0.0, 1.0]), TINY.vbs, TINY.junction))
    with pytest.raises(StepError, match=f"{NFET.key}: table on other axes than {small.key}"):
        table_check.check_current({NFET: [None], small: [None]}, "tt", 1, tmp_path, (NFET.model,), count=3,
                                  last=1, log=_quiet)


@pytest.mark.parametrize("check", [table_check.check_current, table_check.check_offset])
def test_model_outside_the_check_fails(tmp_path, check):
    with pytest.raises(StepError, match="not a model of the table check"):
        check(FOUND, "tt", 1, tmp_path, ("sky130_fd_pr__nfet_nokit",), log=_quiet)


NO_VECTORS = ("* no vectors\nV1 a 0 1\nR1 a 0 1k\n.control\nset filetype=binary\nop\nwrite points.raw v(a)\n"
              ".endc\n.end\n")
SHORT_RAMP = ("* short ramp\nVg g 0 pwl(0 0 1u 1)\nVd d 0 0\nVs s 0 0\nVb b 0 0\nR1 g d 1k\nR2 s b 1k\n.control\n"
              "set filetype=binary\ntran 10n 1u\nwrite ramp.raw v(g) i(vg) i(vd) i(vs) i(vb)\n.endc\n.end\n")
SWEPT_GATE = SHORT_RAMP.replace(".endc", "dc Vg 0 1 0.1\nwrite leak.raw v(g) i(vg) i(vd) i(vs) i(vb)\n.endc")
OFFSET_EXIT = "* exit case\nV1 a 0 1\nQ1 a 0\n.op\n.end\n"


@pytest.mark.parametrize("deck, telltale", [
    ("* exit case\nV1 a 0 1\nQ1 a 0\n.op\n.end\n",      "ngspice exit 1"),
    ("* no output\nV1 a 0 1\nR1 a 0 1k\n.op\n.end\n",  "raw file missing: points.raw"),
    (NO_VECTORS,                                        "vector @m.xp0.* missing from the raw file"),
])
def test_failed_point_run_fails_the_current_check(tmp_path, monkeypatch, deck, telltale):
    _write_tiny(tmp_path)
    monkeypatch.setattr(table_check, "point_deck", lambda *args: deck)
    with pytest.raises(StepError, match=f"1 of 1 runs failed: {NFET.key}: .*{telltale}"):
        _current(tmp_path)


@pytest.mark.parametrize("deck, telltale", [
    ("* exit case\nV1 a 0 1\nQ1 a 0\n.op\n.end\n", "3 of 3 runs failed: .*ngspice exit 1"),
    (SHORT_RAMP,                                   "gate ramp: .*gate ramp reached 0 V, not -0.5 V"),
    (SHORT_RAMP,                                   "drain ramp: raw file missing: leak.raw"),
    (SWEPT_GATE,                                   "bulk ramp: vector b missing from the raw file"),
])
def test_failed_ramp_run_fails_the_charge_check(tmp_path, monkeypatch, deck, telltale):
    _write_tiny(tmp_path)
    monkeypatch.setattr(table_check, "ramp_deck", lambda *args: deck)
    with pytest.raises(StepError, match=telltale):
        _charge(tmp_path)


@pytest.mark.parametrize("deck, telltale", [
    (OFFSET_EXIT,                 "ngspice exit 1"),
    (NO_VECTORS.replace("points.raw", "offsets.raw"), "vector @m.xon.* missing from the raw file"),
])
def test_failed_offset_run_fails_the_offset_check(tmp_path, monkeypatch, deck, telltale):
    _write_tiny(tmp_path)
    monkeypatch.setattr(table_check, "offset_deck", lambda *args: deck)
    with pytest.raises(StepError, match=f"1 of 1 runs failed: {NFET.key} offsets: .*{telltale}"):
        _offset(tmp_path)


# ---------------------------------------------------------------------------
# Report section and command line
# ---------------------------------------------------------------------------

def _results(miss=False):
    points = [_point(1e-4 + 2e-7, 1e-4, 1e-4, vgs=1.5), _point(1e-7 + 8e-8, 1e-7, 1e-4, vgs=0.3),
              _point(1e-5 + 4e-8, 1e-5, 1e-4, vgs=-0.25, joint=True)]
    if miss:
        points.append(_point(1e-4 + 3e-6, 1e-4, 1e-4, vgs=1.125))
    currents = [table_check.Currents(NFET.model, ["k"], points, [table_check.SEED, 0], 1, joint=1)]
    time, vgs, charges = _ramp()
    gate = table_check.ramp_charges(NFET.model, NFET.key, time, _currents(time, charges, 1), charges, 1)
    charges = [gate]
    for ramp in ("drain", "bulk"):
        time, found = _drain_ramp()
        charge = table_check.ramp_charges(NFET.model, NFET.key, time, _currents(time, found, 1), found, 1, ramp)
        charge.device = FOUND[NFET][0]
        charge.leakage = dict.fromkeys(table_check.TERMINALS, 1e-19)
        charges.append(charge)
    shifted = [_point(1e-4 + 1e-7, 1e-4, 1e-4, kind=table_check.Shifted, level=0.03),
               _point(8e-5 + 2e-7, 8e-5, 1e-4, kind=table_check.Shifted, level=-0.03)]
    offsets = [table_check.Offsets(NFET.model, NFET.key, shifted, [table_check.OFFSET_SEED, 0])]
    return currents, charges, offsets


@pytest.mark.parametrize("miss", [False, True])
def test_section_is_clean_restructuredtext(miss):
    currents, charges, offsets = _results(miss)
    run = table_check.CheckRun("python3 -m egret.devices.table_check --jobs 2", "tt", ["ngspice-45"], 61.0, 90.0)
    text = table_check.section_text(currents, charges, offsets, run)
    assert rst_problem(text) == ""
    assert text.startswith("The device tables were checked against ngspice")
    assert "python3 -m egret.devices.table_check --jobs 2" in text
    assert ("1.125000, 0.500000, 0.000000" if miss else "0.300000, 0.500000, 0.000000") in text
    assert "-0.250000, 0.500000, 0.000000" in text
    assert ("The current check failed on 1 of 4 points" in text) is miss
    assert "{" not in text
    assert "The charge check passed on every terminal of every ramp." in text
    assert "case X0 (ad 0.143, pd 1.09, as 0.10187, ps 0.99)" in text
    assert "The offset check passed" in text and "\n     - -30\n" in text


@pytest.mark.parametrize("missing", ["currents", "charges", "offsets"])
def test_section_without_results_fails(missing):
    results = dict(zip(("currents", "charges", "offsets"), _results()), **{missing: []})
    with pytest.raises(EgretError, match="needs the results of all three checks"):
        table_check.section_text(results["currents"], results["charges"], results["offsets"],
                                 table_check.CheckRun("case", "tt"))


def test_unknown_corner_fails():
    assert table_check.main(["--corner", "nokit", "--jobs", "1"]) == 1


@pytest.mark.parametrize("check", ["current", "offset"])
def test_miss_fails_the_command_after_its_report(tmp_path, monkeypatch, capsys, check):
    currents, charges, offsets = _results(miss=check == "current")
    if check == "offset":
        offsets[0].points.append(_point(1e-4 + 3e-6, 1e-4, 1e-4, vgs=1.375, kind=table_check.Shifted, level=0.03))
    monkeypatch.setattr(table_check.geometries, "find", lambda build: {})
    monkeypatch.setattr(table_check, "check_current", lambda *args, **options: (currents, {"ngspice-45"}))
    monkeypatch.setattr(table_check, "check_charge", lambda *args, **options: (charges, {"ngspice-45"}))
    monkeypatch.setattr(table_check, "check_offset", lambda *args, **options: (offsets, {"ngspice-45"}))
    report = tmp_path / "section.rst"
    assert table_check.main(["--jobs", "1", "--report", str(report)]) == 1
    captured = capsys.readouterr()
    if check == "current":
        assert "first miss: sky130_fd_pr__nfet_01v8 k at vgs 1.125000 V" in captured.err
        assert "nfet_01v8: 4 points on 1 geometry, 1 miss," in captured.out
    else:
        assert "first miss: sky130_fd_pr__nfet_01v8 k at vgs 1.375000 V, vds 0.500000 V, vbs 0.000000 V, " \
               "gate source +30 mV" in captured.err
        assert "offsets of sky130_fd_pr__nfet_01v8_w0p65_l0p15_nf1: 3 points, 1 miss," in captured.out
    assert rst_problem(report.read_text()) == ""


# ---------------------------------------------------------------------------
# Sampled tables (ngspice)
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def small_build(tmp_path_factory):
    build = tmp_path_factory.mktemp("table_check")
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(sample.sample_geometry, item, devices[0], "tt", SMALL, build)
                for item, devices in FOUND.items()]
        for run in runs:
            run.result()
    return build


def _hand_deck(corner):
    lines = ["* hand check: one op of each device at the hand bias", f'.lib "{kit_models()}" {corner.process}',
             f".temp {corner.temp:g}", f".option gmin={sample.GMIN:g}"]
    for tag, item in (("n", NFET), ("p", PFET)):
        gate, drain, bulk = (item.sign * level for level in HAND)
        lines += [f"Vg{tag} g{tag} 0 {gate:.6f}", f"Vd{tag} d{tag} 0 {drain:.6f}", f"Vb{tag} b{tag} 0 {bulk:.6f}",
                  f"X{tag} d{tag} g{tag} 0 b{tag} {item.model} w={item.w:g} l={item.l:g} nf=1 "
                  f"ad=0 pd={item.w:g} as=0 ps={item.w:g} nrd=0 nrs=0"]
    lines += [".control", "set numdgt=12", "op", "print i(vdn) i(vdp)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def hand(small_build, tmp_path_factory):
    log = run_second_deck(tmp_path_factory.mktemp("hand") / "run", _hand_deck(corners.corner("tt")))
    found = {tag: float(value) for tag, value in re.findall(r"^i\(vd([np])\)\s*=\s*(\S+)", log, re.M)}
    assert set(found) == {"n", "p"}, log[-2000:]
    return found


@pytest.mark.parametrize("item", [NFET, PFET], ids=["nfet", "pfet"])
def test_table_current_against_a_hand_op(small_build, hand, item):
    table = sample.load("tt", item.key, small_build)
    lookup = table_check.lookup(table, "id")

    def value(vgs, vds, vbs):
        return float(lookup.evaluate(vgs, vds, vbs)[0, hermite.VALUE])

    # the drain source's current leaves the drain, in physical sign
    measured = -item.sign * hand["n" if item is NFET else "p"]
    found = value(*HAND)
    assert measured > 1e-6
    assert abs(found / measured - 1) <= 0.01, (found, measured)

    # a factor of 2, swapped vgs and vds or a wrong pfet sign all lie far outside
    swapped = value(HAND[1], HAND[0], HAND[2])
    for wrong in (2 * found, swapped, -found):
        assert abs(wrong / measured - 1) > 0.1


@pytest.fixture(scope="module")
def checked(small_build, tmp_path_factory):
    report = tmp_path_factory.mktemp("report") / "section.rst"
    lines = []
    currents, charges, offsets, run = table_check.run_checks("tt", 2, small_build, FOUND, "case", report,
                                                             lines.append, models=(NFET.model, PFET.model),
                                                             count=12, last=2, joint=2)
    return currents, charges, offsets, run, report, lines


def test_checks_of_sampled_tables_pass(checked):
    currents, charges, offsets, run, report, lines = checked
    assert [result.model for result in currents] == [NFET.model, PFET.model]
    for result in currents:
        assert len(result.points) == 12 and not result.misses()
        assert sum(result.histogram()) == 12
        assert all(point.on > 1e-5 for point in result.points)
        assert len(result.joint_points()) >= 2
    assert [(charge.key, charge.ramp) for charge in charges] == [(item.key, ramp) for item in (NFET, PFET)
                                                                 for ramp in table_check.RAMPS]
    for charge in charges:
        assert charge.misses() == [] and charge.swing > 0 and charge.times > 100
        assert (charge.device is None) is (charge.ramp == "gate")
    for result in offsets:
        assert len(result.points) == 24 and not result.misses()
        assert result.points[-1].vds < 0 and result.points[-1].spice < 0
    assert run.ngspice and run.ngspice[0].startswith("ngspice-")
    assert rst_problem(report.read_text()) == ""
    assert any(line.startswith("nfet_01v8: 12 points on 1 geometry, 0 misses") for line in lines)
    assert any(line.startswith("nfet_01v8: ") and "points at the vgs joint" in line for line in lines)
    assert any(line.startswith("pfet_01v8_hvt bulk ramp of") for line in lines)
    assert any(line.startswith("pfet_01v8_hvt offsets of") for line in lines)


def test_ramp_charge_of_the_sampled_tables_is_in_table_sign(checked):
    # in n-type sign the gate charge rises with vgs and the channel takes the
    # opposite charge; a rising vds or a falling vbs takes charge from the
    # drain or the bulk junction's diffusion side, and the bulk takes its negative
    for charge in checked[1]:
        if charge.ramp == "gate":
            assert charge.table["qg"] > 0 and charge.measured["qg"] > 0
            assert charge.table["qd"] < 0 and charge.table["qs"] < 0
        elif charge.ramp == "drain":
            assert charge.measured["qd"] > 0 and charge.measured["qb"] < 0
            assert abs(charge.measured["qs"]) < 0.05 * charge.swing
        else:
            assert charge.measured["qd"] > 0 and charge.measured["qs"] > 0 and charge.measured["qb"] < 0
        assert charge.leakage_share() < 0.01 if charge.leakage else charge.ramp == "gate"


def _varied(table, **arrays):
    return sample.Table(table.key, table.axes, dict(table.arrays, **arrays), table.metadata)


@pytest.mark.parametrize("item", [NFET, PFET], ids=["nfet", "pfet"])
def test_drain_ramp_tells_qd_from_qs_and_holds_the_junction_tables(checked, small_build, item):
    corner = corners.corner("tt")
    table = sample.load("tt", item.key, small_build)
    folder = paths.runs("table_check", small_build) / item.key
    swapped = _varied(table, qd=table.arrays["qs"], qs=table.arrays["qd"])
    no_junction = _varied(table, **{f"{side}_junction_charge": 0 * table.arrays[f"{side}_junction_charge"]
                                    for side in sample.SIDES})
    device = FOUND[item][0]

    # the gate ramp cannot see the swap, because ngspice's qd and qs are equal along it
    gate, _ = table_check.compare_ramp(item, swapped, corner, folder / "gate_ramp")
    assert gate.misses() == []
    drain, _ = table_check.compare_ramp(item, swapped, corner, folder / "drain_ramp", "drain", device)
    assert {"qd", "qs"} <= set(drain.misses())
    for ramp in ("drain", "bulk"):
        bare, _ = table_check.compare_ramp(item, no_junction, corner, folder / f"{ramp}_ramp", ramp, device)
        assert {"qd", "qb"} <= set(bare.misses())


# vgs 0.9 V is a few hundred mV above either threshold, so 30 mV moves Id by far more than 1%
CHOSEN = [0.9, 0.9, 0.0]


@pytest.fixture(scope="module")
def chosen(small_build, tmp_path_factory):
    folder = tmp_path_factory.mktemp("chosen")
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {item: pool.submit(table_check.check_offsets, item, sample.load("tt", item.key, small_build),
                                  [CHOSEN], corners.corner("tt"), folder / item.key)
                for item in (NFET, PFET)}
        return {item: run.result()[0] for item, run in runs.items()}


@pytest.mark.parametrize("item", [NFET, PFET], ids=["nfet", "pfet"])
def test_wrong_offset_sign_misses_where_30_mV_matters(small_build, chosen, item):
    table = sample.load("tt", item.key, small_build)
    raised, lowered = chosen[item].points
    assert raised.level == 0.03 and lowered.level == -0.03
    assert abs(raised.spice - lowered.spice) > 0.1 * abs(raised.spice)
    assert raised.passed and lowered.passed

    wrong = table_check.shifted_current(table_check.lookup(table, "id"), np.array([CHOSEN] * 2),
                                        -item.sign * np.array([0.03, -0.03]))
    for point, value in zip(chosen[item].points, wrong):
        missed = dataclasses.replace(point, table=float(value))
        assert not missed.passed and missed.ratio > 5


def test_served_checks_take_the_geometries_of_the_served_cells(monkeypatch):
    seen = {}

    def fake(corner_name, jobs, build, found=None, command="", report=None, **options):
        seen["keys"] = sorted(geometry.key for geometry in found)
        seen["models"] = options["models"]

    monkeypatch.setattr(table_check, "run_checks", fake)
    assert table_check.main(["--served", "--jobs", "1"]) == 0
    assert seen["models"] == ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
    assert seen["keys"] == ["sky130_fd_pr__nfet_01v8_w0p42_l0p15_nf1", "sky130_fd_pr__nfet_01v8_w0p65_l0p15_nf1",
                            "sky130_fd_pr__pfet_01v8_hvt_w0p42_l0p15_nf1", "sky130_fd_pr__pfet_01v8_hvt_w1_l0p15_nf1"]
