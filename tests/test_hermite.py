# ---------------------------------------------------------------------------
# test_hermite.py  Tricubic Hermite lookup of device tables
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from egret.devices import hermite
from egret.devices.hermite import D_VBS, D_VDS, D_VGS, VALUE, TableSet, Tricubic
from egret.errors import EgretError

# non-uniform axes, steps differ by up to three times
VGS = np.array([-0.6, -0.35, -0.2, 0.0, 0.1, 0.3, 0.6])
VDS = np.array([0.0, 0.2, 0.3, 0.55, 0.8])
VBS = np.array([-0.5, -0.3, 0.0, 0.1])
AXES = (VGS, VDS, VBS)

# cells wide enough that a missing mixed slope shows above float32 rounding
COARSE = (np.array([-1.0, -0.2, 0.5, 1.5]), np.array([0.0, 0.7, 2.0]), np.array([-1.0, 0.0, 0.6, 1.2]))

# smooth test function exp(A x) tanh(B y + C) (2 + sin(K z))
A, B, C, K = 0.8, 1.5, 0.3, 1.2

# float32 unit roundoff. 80 of them, times the cell's sum of |coefficient|,
# bound the rounding of the coefficients, of t and its powers, and of the
# single-precision sums (16 terms, then 4).
UNIT = 2.0 ** -24
ROUNDING = 80 * UNIT


def _smooth(x, y, z):
    return np.exp(A * x) * np.tanh(B * y + C) * (2 + np.sin(K * z))


def _grid_values(function, axes=AXES):
    return function(*np.meshgrid(*axes, indexing="ij"))


def _quadratic_terms():
    rng = np.random.default_rng(7)
    return rng.uniform(-1.0, 1.0, (3, 3, 3))


def _quadratic(x, y, z, terms=None):
    """Sum of terms[i, j, k] x^i y^j z^k, degree two in each variable."""
    terms = _quadratic_terms() if terms is None else terms
    return sum(terms[i, j, k] * x ** i * y ** j * z ** k for i, j, k in np.ndindex(terms.shape))


def _quadratic_partials(x, y, z):
    terms = _quadratic_terms()
    by_x = _quadratic(x, y, z, terms[1:] * np.array([1.0, 2.0])[:, None, None])
    by_y = _quadratic(x, y, z, terms[:, 1:] * np.array([1.0, 2.0])[None, :, None])
    by_z = _quadratic(x, y, z, terms[:, :, 1:] * np.array([1.0, 2.0])[None, None, :])
    return by_x, by_y, by_z


@pytest.fixture(scope="module")
def smooth():
    return Tricubic(*AXES, {"id": _grid_values(_smooth)})


@pytest.fixture(scope="module")
def quadratic():
    return Tricubic(*AXES, {"q": _grid_values(_quadratic), "s": _grid_values(_smooth)})


def _off_grid(axis):
    """Points inside the first, a middle and the last interval of an axis."""
    middle = (len(axis) - 1) // 2
    return np.array([axis[0] + 0.37 * (axis[1] - axis[0]),
                     axis[middle] + 0.61 * (axis[middle + 1] - axis[middle]),
                     axis[-2] + 0.29 * (axis[-1] - axis[-2]),
                     axis[-2] + 0.83 * (axis[-1] - axis[-2])])


def _off_grid_points(axes=AXES):
    return [values.ravel() for values in np.meshgrid(*(_off_grid(axis) for axis in axes), indexing="ij")]


def _coefficient_sum(table, quantity):
    """Largest sum of |coefficient| over the cells, the scale of float32 rounding."""
    return float(np.abs(table.coefficients[:, table.index(quantity)].astype(np.float64)).sum(axis=1).max())


# ---------------------------------------------------------------------------
# Accuracy bound
# ---------------------------------------------------------------------------

def _three_point(axis):
    """Per node: sum of |weights| and error factor of the three-point slope.

    The slope from the parabola through nodes a, b, c at b misses f' by
    h_ab h_bc f'''/6, and at an end node a by h_ab (h_ab + h_bc) f'''/6.
    """
    sums, factors = [], []
    for node in range(len(axis)):
        if node == 0:
            h1, h2 = axis[1] - axis[0], axis[2] - axis[1]
            weights = (-(2 * h1 + h2) / (h1 * (h1 + h2)), (h1 + h2) / (h1 * h2), -h1 / (h2 * (h1 + h2)))
            factor = h1 * (h1 + h2) / 6
        elif node == len(axis) - 1:
            h1, h2 = axis[-2] - axis[-3], axis[-1] - axis[-2]
            weights = (h2 / (h1 * (h1 + h2)), -(h1 + h2) / (h1 * h2), (2 * h2 + h1) / (h2 * (h1 + h2)))
            factor = h2 * (h1 + h2) / 6
        else:
            h1, h2 = axis[node] - axis[node - 1], axis[node + 1] - axis[node]
            weights = (-h2 / (h1 * (h1 + h2)), (h2 - h1) / (h1 * h2), h1 / (h2 * (h1 + h2)))
            factor = h1 * h2 / 6
        sums.append(sum(abs(weight) for weight in weights))
        factors.append(factor)
    return np.array(sums), np.array(factors)


def _axis_error(axis, third, fourth):
    """Bound on |f - P f| of the 1-D interpolation P, and the norm of P.

    Exact slopes leave h^4 max|f''''| / 384. A slope error e moves the
    cubic by at most h t (1 - t) e <= h e / 4, and the slopes are built
    from samples with weights whose |sum| bounds the norm of P.
    """
    sums, factors = _three_point(axis)
    widths = np.diff(axis)
    slope_error = np.maximum(factors[:-1], factors[1:]) * third
    error = (widths ** 4 * fourth / 384 + widths * slope_error / 4).max()
    norm = 1 + (widths / 4 * np.maximum(sums[:-1], sums[1:])).max()
    return error, norm


def _smooth_bound():
    """Bound on |f - P_x P_y P_z f| for _smooth on AXES.

    Derivative bounds use |tanh| <= 1, |tanh'''| <= 2, |tanh''''| <= 8,
    |2 + sin| <= 3 and exp(A x) at the top of the Vgs axis. The error of the
    tensor product is at most E_x + N_x E_y + N_x N_y E_z.
    """
    grow = math.exp(A * VGS[-1])
    error_x, norm_x = _axis_error(VGS, A ** 3 * grow * 3, A ** 4 * grow * 3)
    error_y, norm_y = _axis_error(VDS, B ** 3 * 2 * grow * 3, B ** 4 * 8 * grow * 3)
    error_z, _ = _axis_error(VBS, K ** 3 * grow, K ** 4 * grow)
    return error_x + norm_x * error_y + norm_x * norm_y * error_z


def test_corner_values_all_differ():
    corners = [_smooth(x, y, z) for x in VGS[[0, -1]] for y in VDS[[0, -1]] for z in VBS[[0, -1]]]
    assert len(set(corners)) == 8


def test_slopes_from_three_points_match_closed_form():
    for axis in AXES:
        weights = hermite.slope_weights(axis)
        assert np.allclose(np.abs(weights).sum(axis=1), _three_point(axis)[0], rtol=1e-12)


def test_smooth_function_within_grid_bound(smooth):
    vgs, vds, vbs = _off_grid_points()
    found = smooth.evaluate(vgs, vds, vbs)[:, 0, VALUE]
    bound = _smooth_bound() + ROUNDING * _coefficient_sum(smooth, "id")
    error = np.abs(found - _smooth(vgs, vds, vbs))
    assert error.max() <= bound, (error.max(), bound)


def test_smooth_function_in_last_interval_of_each_axis(smooth):
    for which, axis in enumerate(AXES):
        points = [np.full(5, other[1] + 0.4 * (other[2] - other[1])) for other in AXES]
        points[which] = axis[-2] + np.linspace(0.1, 0.9, 5) * (axis[-1] - axis[-2])
        found = smooth.evaluate(*points)[:, 0, VALUE]
        bound = _smooth_bound() + ROUNDING * _coefficient_sum(smooth, "id")
        assert np.abs(found - _smooth(*points)).max() <= bound


# ---------------------------------------------------------------------------
# Exactness, nodes, derivatives and faces
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("axes", [AXES, COARSE], ids=["fine", "coarse"])
def test_quadratics_are_exact_off_the_grid(axes):
    table = Tricubic(*axes, {"q": _grid_values(_quadratic, axes)})
    vgs, vds, vbs = _off_grid_points(axes)
    found = table.evaluate(vgs, vds, vbs)[:, 0]
    tolerance = ROUNDING * _coefficient_sum(table, "q")
    assert np.abs(found[:, VALUE] - _quadratic(vgs, vds, vbs)).max() <= tolerance
    partials = _quadratic_partials(vgs, vds, vbs)
    for column, partial, axis in zip((D_VGS, D_VDS, D_VBS), partials, axes):
        slope_tolerance = 3 * tolerance / np.diff(axis).min()
        assert np.abs(found[:, column] - partial).max() <= slope_tolerance


def test_values_at_nodes_equal_samples(quadratic):
    vgs, vds, vbs = (values.ravel() for values in np.meshgrid(*AXES, indexing="ij"))
    found = quadratic.evaluate(vgs, vds, vbs)
    for name, function in (("q", _quadratic), ("s", _smooth)):
        tolerance = ROUNDING * _coefficient_sum(quadratic, name)
        assert np.abs(found[:, quadratic.index(name), VALUE] - function(vgs, vds, vbs)).max() <= tolerance


def test_partials_match_central_differences(smooth):
    """Five-point central differences are exact for the cubic of one cell."""
    scale = _coefficient_sum(smooth, "id")
    for which, axis in enumerate(AXES):
        points = [np.repeat(_off_grid(other)[:3], 2) for other in AXES]
        centres = (axis[:-1] + axis[1:]) / 2
        points[which] = np.resize(centres, 6)
        step = 0.05 * np.diff(axis)[np.searchsorted(axis, points[which]) - 1]

        def value(shift):
            moved = list(points)
            moved[which] = points[which] + shift * step
            return smooth.evaluate(*moved)[:, 0, VALUE]

        difference = (value(-2) - 8 * value(-1) + 8 * value(1) - value(2)) / (12 * step)
        found = smooth.evaluate(*points)[:, 0, 1 + which]
        # 1.5 from the stencil weights on each value's rounding, 0.15 from the partial's own
        tolerance = (1.5 + 0.15) * ROUNDING * scale / step
        assert np.all(np.abs(found - difference) <= tolerance)


def test_value_and_partials_continue_across_faces(smooth):
    scale = _coefficient_sum(smooth, "id")
    for which, axis in enumerate(AXES):
        for node in axis[1:-1]:
            points = [np.resize(_off_grid(other), 3) for other in AXES]
            below, above = list(points), list(points)
            below[which] = np.full(3, np.nextafter(node, -np.inf))
            above[which] = np.full(3, node)
            cells_below = smooth.grid.locate(np.stack(below))[which]
            cells_above = smooth.grid.locate(np.stack(above))[which]
            assert np.all(cells_above == cells_below + 1)
            lower, upper = smooth.evaluate(*below)[:, 0], smooth.evaluate(*above)[:, 0]
            assert np.abs(lower[:, VALUE] - upper[:, VALUE]).max() <= 2 * ROUNDING * scale
            slope = 2 * 3 * ROUNDING * scale / np.diff(axis).min()
            assert np.abs(lower[:, 1:] - upper[:, 1:]).max() <= slope


def test_cells_found_match_a_binary_search():
    grid = hermite.Grid(*hermite.device_axes())
    rng = np.random.default_rng(3)
    columns = []
    for axis in grid.axes:
        nodes = np.concatenate([axis, np.nextafter(axis[1:], -np.inf), np.nextafter(axis[:-1], np.inf)])
        inside = rng.uniform(axis[0], axis[-1], 2000)
        columns.append(np.concatenate([nodes, inside]))
    size = max(len(column) for column in columns)
    points = np.stack([np.resize(column, size) for column in columns])
    found = grid.locate(points)
    for which, axis in enumerate(grid.axes):
        expected = np.minimum(np.searchsorted(axis, points[which], side="right") - 1, len(axis) - 2)
        assert np.array_equal(found[which] - grid.base[which], expected)


def test_uneven_axis_is_searched_and_exact():
    uneven = np.array([0.0, 1e-7, 1.0, 2.0])
    table = Tricubic(uneven, VDS, VBS, {"q": _grid_values(_quadratic, (uneven, VDS, VBS))})
    assert table.grid.searched == [0]
    vgs = np.array([0.0, 5e-8, 1e-7, np.nextafter(1e-7, 1.0), 0.5, 1.7, 2.0])
    vds = np.resize(_off_grid(VDS), len(vgs))
    vbs = np.resize(_off_grid(VBS), len(vgs))
    found = table.evaluate(vgs, vds, vbs)[:, 0, VALUE]
    assert np.abs(found - _quadratic(vgs, vds, vbs)).max() <= ROUNDING * _coefficient_sum(table, "q")


def test_two_point_axes_are_linear():
    axis = np.array([0.0, 1.0])
    values = _grid_values(lambda x, y, z: 1 + 2 * x + 3 * y - z + 0.5 * x * y * z, (axis, axis, axis))
    table = Tricubic(axis, axis, axis, {"v": values})
    found = table.evaluate(0.25, 0.5, 0.75)[0]
    assert found[VALUE] == pytest.approx(1 + 0.5 + 1.5 - 0.75 + 0.5 * 0.25 * 0.5 * 0.75, abs=1e-6)
    assert found[D_VGS] == pytest.approx(2 + 0.5 * 0.5 * 0.75, abs=1e-6)


# ---------------------------------------------------------------------------
# Range
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("which", range(3))
@pytest.mark.parametrize("end", [0, -1])
def test_exactly_at_each_end_passes(smooth, which, end):
    points = [np.array([axis[1]]) for axis in AXES]
    points[which] = np.array([AXES[which][end]])
    assert np.isfinite(smooth.evaluate(*points)).all()


@pytest.mark.parametrize("which", range(3))
@pytest.mark.parametrize("end, outward", [(0, -np.inf), (-1, np.inf)])
def test_just_past_each_end_fails(smooth, which, end, outward):
    points = [np.array([axis[1], axis[2]]) for axis in AXES]
    points[which] = np.array([AXES[which][1], np.nextafter(AXES[which][end], outward)])
    with pytest.raises(EgretError, match=rf"^{hermite.AXES[which]} = .* V at point 1 lies outside"):
        smooth.evaluate(*points)


@pytest.mark.parametrize("which", range(3))
def test_nan_fails(smooth, which):
    points = [np.array([axis[1]]) for axis in AXES]
    points[which] = np.array([np.nan])
    with pytest.raises(EgretError, match=rf"^{hermite.AXES[which]} at point 0 is not a number"):
        smooth.evaluate(*points)


def test_offset_past_the_end_fails(smooth):
    with pytest.raises(EgretError, match="vgs plus its offset"):
        smooth.evaluate(VGS[-1] - 0.01, VDS[1], VBS[1], vgs_offset=0.02)


# ---------------------------------------------------------------------------
# Garbled input
# ---------------------------------------------------------------------------

def _samples(shape=(len(VGS), len(VDS), len(VBS))):
    return {"id": np.ones(shape)}


@pytest.mark.parametrize("which", range(3))
@pytest.mark.parametrize("fault, message", [
    (lambda axis: np.concatenate([axis[:2], axis[1:]]),          "not strictly increasing"),
    (lambda axis: axis[::-1],                                    "not strictly increasing"),
    (lambda axis: axis[:1],                                      "has 1 points"),
    (lambda axis: axis[:0],                                      "has 0 points"),
    (lambda axis: np.where(np.arange(len(axis)) == 1, np.nan, axis), "non-finite"),
    (lambda axis: np.stack([axis, axis]),                        "dimensions"),
    (lambda axis: ["x"] * len(axis),                             "not a list of numbers"),
])
def test_garbled_axis_fails(which, fault, message):
    axes = list(AXES)
    axes[which] = fault(AXES[which])
    with pytest.raises(EgretError, match=rf"^{hermite.AXES[which]} axis .*{message}"):
        Tricubic(*axes, _samples())


@pytest.mark.parametrize("samples, message", [
    ({},                                                           "hold no quantity"),
    ([("id", np.ones((7, 5, 4)))],                                 "must map"),
    ({"id": np.ones((7, 5, 3))},                                   r"id samples have shape \(7, 5, 3\)"),
    ({"id": np.ones((4, 5, 7))},                                   r"id samples have shape \(4, 5, 7\)"),
    ({"id": np.ones((7, 5, 4)), "qg": np.ones(3)},                 "qg samples have shape"),
    ({"id": np.where(np.arange(140).reshape(7, 5, 4) == 9, np.nan, 1.0)}, "id holds 1 non-finite"),
    ({"id": np.full((7, 5, 4), np.inf)},                           "id holds 140 non-finite"),
    ({"id": np.full((7, 5, 4), "x")},                              "id samples are not numbers"),
    ({3: np.ones((7, 5, 4))},                                      "is not a name"),
])
def test_garbled_samples_fail(samples, message):
    with pytest.raises(EgretError, match=message):
        Tricubic(*AXES, samples)


def test_garbled_evaluation_fails(smooth):
    with pytest.raises(EgretError, match="do not have matching shapes"):
        smooth.evaluate(np.zeros(3), np.zeros(2) + 0.1, 0.0)
    with pytest.raises(EgretError, match="vds is not numeric"):
        smooth.evaluate(0.0, "0.1", 0.0)
    with pytest.raises(EgretError, match="vgs offset holds a non-finite"):
        smooth.evaluate(0.0, 0.1, 0.0, vgs_offset=np.nan)


# ---------------------------------------------------------------------------
# Table sets
# ---------------------------------------------------------------------------

def _other(x, y, z):
    return 3.0 - x * y + np.cos(2 * z) * y


@pytest.fixture(scope="module")
def pair():
    first = Tricubic(*AXES, {"id": _grid_values(_smooth), "qg": _grid_values(_quadratic)})
    second = Tricubic(*AXES, {"id": _grid_values(_other), "qg": -_grid_values(_quadratic)})
    return first, second


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_each_device_gets_its_own_table(pair, order):
    tables = [pair[number] for number in order]
    both = TableSet(tables)
    vgs, vds, vbs = _off_grid_points()
    numbers = np.arange(len(vgs)) % 2
    found = both.evaluate(numbers, vgs, vds, vbs)
    for number, table in enumerate(tables):
        mine = numbers == number
        alone = table.evaluate(vgs[mine], vds[mine], vbs[mine])
        assert np.array_equal(found[mine], alone)
    assert not np.allclose(pair[0].evaluate(vgs, vds, vbs), pair[1].evaluate(vgs, vds, vbs))


def test_set_from_samples_equals_set_of_tables(pair):
    samples = [{"id": _grid_values(_other), "qg": -_grid_values(_quadratic)},
               {"id": _grid_values(_smooth), "qg": _grid_values(_quadratic)}]
    built = TableSet.from_samples(*AXES, samples)
    joined = TableSet([pair[1], pair[0]])
    assert np.array_equal(built.coefficients, joined.coefficients)
    assert built.nbytes == 2 * pair[0].nbytes


def test_devices_broadcast_over_circuit_points(pair):
    both = TableSet(pair)
    numbers = np.array([0, 1, 1, 0])
    vgs = np.linspace(-0.5, 0.5, 12).reshape(3, 4)
    found = both.evaluate(numbers, vgs, 0.25, -0.1)
    assert found.shape == (3, 4, 2, 4)
    assert np.array_equal(found[2, 1], pair[1].evaluate(vgs[2, 1], 0.25, -0.1))


def test_vgs_offset_equals_shifted_voltage(pair):
    both = TableSet(pair)
    vgs, vds, vbs = _off_grid_points()
    vgs = np.clip(vgs, VGS[0], VGS[-1] - 0.06)
    numbers = np.arange(len(vgs)) % 2
    offset = np.linspace(-0.03, 0.05, len(vgs))
    shifted = both.evaluate(numbers, vgs, vds, vbs, vgs_offset=offset)
    assert np.array_equal(shifted, both.evaluate(numbers, vgs + offset, vds, vbs))
    assert not np.array_equal(shifted, both.evaluate(numbers, vgs, vds, vbs))


def test_garbled_table_sets_fail(pair):
    with pytest.raises(EgretError, match="at least one table"):
        TableSet([])
    with pytest.raises(EgretError, match="table 1 is sampled on other axes"):
        TableSet([pair[0], Tricubic(VGS + 0.01, VDS, VBS, {"id": _grid_values(_smooth), "qg": _grid_values(_other)})])
    with pytest.raises(EgretError, match="table 1 holds id, qd"):
        TableSet([pair[0], Tricubic(*AXES, {"id": _grid_values(_smooth), "qd": _grid_values(_other)})])
    with pytest.raises(EgretError, match="table 1: device samples lack qg"):
        TableSet.from_samples(*AXES, [{"id": _grid_values(_smooth), "qg": _grid_values(_other)},
                                      {"id": _grid_values(_smooth)}])
    with pytest.raises(EgretError, match="table 1: device samples hold qs beyond id"):
        TableSet.from_samples(*AXES, [{"id": _grid_values(_smooth)},
                                      {"id": _grid_values(_smooth), "qs": _grid_values(_other)}])


@pytest.mark.parametrize("numbers, message", [
    (np.array([0, 2]),    "table 2 does not exist"),
    (np.array([-1, 0]),   "table -1 does not exist"),
    (np.array([0.0, 1.0]), "must be integers"),
])
def test_bad_table_numbers_fail(pair, numbers, message):
    with pytest.raises(EgretError, match=message):
        TableSet(pair).evaluate(numbers, 0.0, 0.1, 0.0)


# ---------------------------------------------------------------------------
# Memory
# ---------------------------------------------------------------------------

def test_coefficient_bytes():
    assert hermite.coefficient_bytes((125, 97, 29), 4, tables=8) == 124 * 96 * 28 * 4 * 64 * 4 * 8
    assert hermite.coefficient_bytes((125, 97, 29), 5, tables=8) == 3_413_114_880
    table = Tricubic(*AXES, _samples())
    assert table.nbytes == hermite.coefficient_bytes(table.grid.shape, 1)


@pytest.mark.parametrize("shape, quantities", [((125, 97), 4), ((125, 1, 29), 4), ((125, 97, 29), 0)])
def test_coefficient_bytes_of_garbled_shape_fails(shape, quantities):
    with pytest.raises(EgretError):
        hermite.coefficient_bytes(shape, quantities)
