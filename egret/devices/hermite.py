# ---------------------------------------------------------------------------
# hermite.py  Tricubic Hermite lookup of MOS device tables
# ---------------------------------------------------------------------------

import bisect
import datetime
import os
import sys
import time
from collections.abc import Mapping

import numpy as np

from egret.errors import EgretError

AXES = ("vgs", "vds", "vbs")

# last axis of a result
VALUE = 0
D_VGS = 1
D_VDS = 2
D_VBS = 3

# 1-D Hermite data f(0), f(1), h f'(0), h f'(1) to the monomials 1, t, t^2, t^3
HERMITE = np.array([[ 1.0,  0.0,  0.0,  0.0],
                    [ 0.0,  0.0,  1.0,  0.0],
                    [-3.0,  3.0, -2.0, -1.0],
                    [ 2.0, -2.0,  1.0,  1.0]])
CUBE    = np.kron(HERMITE, np.kron(HERMITE, HERMITE))

# powers of t in the lookup
EXPONENTS = np.arange(4, dtype=np.float32)[:, None]

# (derivative order, node offset) of each Hermite datum
DATA = ((0, 0), (0, 1), (1, 0), (1, 1))

# most lookup buckets on one axis
MAX_BUCKETS = 1 << 16

# cells assembled at once, which bounds the float64 scratch to about 8 MB
BLOCK = 16384

# axes of the sampled device tables
VGS_COARSE = (-2.2, -0.2, 21)
VGS_FINE   = (-0.2,  2.4, 105)
VDS_AXIS   = ( 0.0,  2.4, 97)
VBS_AXIS   = (-2.2,  0.6, 29)


def device_axes():
    """Vgs, Vds and Vbs axes of the sampled device tables."""
    vgs = np.concatenate([np.linspace(*VGS_COARSE)[:-1], np.linspace(*VGS_FINE)])
    return vgs, np.linspace(*VDS_AXIS), np.linspace(*VBS_AXIS)


def coefficient_bytes(shape, quantities, tables=1):
    """Bytes of the float32 coefficients of tables on axes of these lengths."""
    if len(shape) != 3 or any(int(points) != points or points < 2 for points in shape):
        raise EgretError(f"a table needs three axes of two or more points, not {tuple(shape)}")
    if quantities < 1 or tables < 1:
        raise EgretError("a table needs at least one quantity")
    cells = int(np.prod([points - 1 for points in shape]))
    return cells * quantities * 64 * np.dtype(np.float32).itemsize * tables


# ---------------------------------------------------------------------------
# Axes and cells
# ---------------------------------------------------------------------------

def _axis(name, values):
    try:
        axis = np.array(values, dtype=np.float64)
    except (TypeError, ValueError):
        raise EgretError(f"{name} axis is not a list of numbers") from None
    if axis.ndim != 1:
        raise EgretError(f"{name} axis has {axis.ndim} dimensions, not one")
    if len(axis) < 2:
        raise EgretError(f"{name} axis has {len(axis)} points, a table needs two or more")
    if not np.isfinite(axis).all():
        raise EgretError(f"{name} axis holds a non-finite point")
    steps = np.diff(axis)
    if not (steps > 0).all():
        at = int(np.flatnonzero(steps <= 0)[0])
        raise EgretError(f"{name} axis is not strictly increasing: {axis[at + 1]!r} follows {axis[at]!r}")
    axis.flags.writeable = False
    return axis


class Grid:
    """Three strictly increasing axes and the cells between their points."""

    def __init__(self, vgs, vds, vbs):
        self.axes    = tuple(_axis(name, values) for name, values in zip(AXES, (vgs, vds, vbs)))
        self.shape   = tuple(len(axis) for axis in self.axes)
        self.cells   = tuple(points - 1 for points in self.shape)
        self.widths  = tuple(np.diff(axis) for axis in self.axes)
        self.count   = int(np.prod(self.cells))
        self.lower   = np.array([[axis[0]] for axis in self.axes])
        self.upper   = np.array([[axis[-1]] for axis in self.axes])

        # cells of all three axes in one list, each axis from its base
        self.base       = np.concatenate([[0], np.cumsum(self.cells[:2])])
        self.origin     = np.concatenate([axis[:-1] for axis in self.axes])
        self.top        = np.concatenate([np.append(axis[1:-1], np.inf) for axis in self.axes])
        self.reciprocal = np.concatenate([1.0 / width for width in self.widths])
        self.strides    = np.array([self.cells[1] * self.cells[2], self.cells[2], 1])
        self.shift      = int(self.strides @ self.base)

        # Uniform buckets a quarter of the smallest step wide find a cell
        # within one of the right one, which a comparison with each end of
        # that cell then settles. This replaces a binary search per point.
        # An axis that would need more than MAX_BUCKETS is searched instead.
        self.searched = []
        scales, cell_of = [], []
        for which, (axis, width) in enumerate(zip(self.axes, self.widths)):
            span = axis[-1] - axis[0]
            step = width.min() / 4
            buckets = int(span / step) + 2                  # the top end and rounding
            if buckets > MAX_BUCKETS:
                self.searched.append(which)
                buckets = MAX_BUCKETS
                step = span / (buckets - 2)
            starts = axis[0] + np.arange(buckets) * step
            found = np.searchsorted(axis, starts, side="right") - 1
            cell_of.append(np.clip(found, 0, self.cells[which] - 1) + self.base[which])
            scales.append([1.0 / step])
        self.bucket_scale = np.array(scales)
        self.bucket_base  = np.concatenate([[0], np.cumsum([len(cells) for cells in cell_of[:2]])])[:, None]
        self.bucket_cell  = np.concatenate(cell_of)

    def same(self, other):
        return all(np.array_equal(mine, theirs) for mine, theirs in zip(self.axes, other.axes))

    def stack(self, vgs, vds, vbs, vgs_offset=None, *operands):
        """Shape of the broadcast inputs and the voltages stacked (3, points)."""
        arrays = [np.asarray(value) for value in (vgs, vds, vbs)]
        for name, array in zip(AXES, arrays):
            if array.dtype.kind not in "iuf":
                raise EgretError(f"{name} is not numeric ({array.dtype})")
        extra = [] if vgs_offset is None else [_offsets(vgs_offset)]
        try:
            shape = np.broadcast(*arrays, *extra, *operands).shape
        except ValueError:
            raise EgretError("vgs, vds, vbs and the per-device inputs do not have matching shapes") from None
        points = np.empty((3,) + shape)
        for which, array in enumerate(arrays):
            points[which] = array
        if extra:
            points[0] += extra[0]
        return shape, points.reshape(3, -1)

    def refuse(self, which, values, shifted=False):
        axis = self.axes[which]
        outside = ~((values >= axis[0]) & (values <= axis[-1]))
        if not outside.any():
            return
        at = int(np.flatnonzero(outside)[0])
        name = AXES[which] + (" plus its offset" if shifted else "")
        value = float(values[at])
        if np.isnan(value):
            raise EgretError(f"{name} at point {at} is not a number")
        raise EgretError(f"{name} = {value!r} V at point {at} lies outside the table's "
                         f"{axis[0]:g} to {axis[-1]:g} V")

    def locate(self, points):
        """Cell of each point on each axis, counted from the axis base, shaped (3, points).

        A point on a node belongs to the cell above it, and the last point of
        an axis to the last cell.
        """
        flat = ((points - self.lower) * self.bucket_scale).astype(np.intp)
        flat += self.bucket_base
        flat = self.bucket_cell[flat]
        flat -= points < self.origin[flat]
        flat += points >= self.top[flat]
        for which in self.searched:
            found = np.searchsorted(self.axes[which], points[which], side="right") - 1
            flat[which] = np.minimum(found, self.cells[which] - 1) + self.base[which]
        return flat

    def lookup(self, coefficients, first, points, shifted=False):
        """Value and the three partials of every quantity, shaped (points, quantities, 4).

        points holds Vgs, Vds and Vbs stacked (3, points), and first each
        point's first global cell, zero for a single table.
        """
        count = points.shape[1]
        if not ((points >= self.lower) & (points <= self.upper)).all():
            for which in range(3):
                self.refuse(which, points[which], shifted and which == 0)

        flat = self.locate(points)
        inverse = self.reciprocal[flat]
        t = ((points - self.origin[flat]) * inverse).astype(np.float32)
        cell = self.strides @ flat + (first - self.shift)

        # powers of t and their slopes per volt, shaped (3, 4, points)
        power = t[:, None, :] ** EXPONENTS
        slope = np.zeros_like(power)
        slope[:, 1:] = power[:, :3] * EXPONENTS[1:] * inverse[:, None, :].astype(np.float32)

        # Vds and Vbs first, into columns for the value, d/dVds and d/dVbs.
        # The products are summed in single precision, which costs about
        # 1e-7 of the cell's coefficients and saves a float64 copy of every
        # gathered cell.
        across = np.stack([power[1], slope[1], power[1]])
        along = np.stack([power[2], power[2], slope[2]])
        inner = (across[:, :, None, :] * along[:, None, :, :]).reshape(3, 16, count)
        inner = np.ascontiguousarray(inner.transpose(2, 1, 0))
        stage = np.matmul(coefficients[cell].reshape(count, -1, 16), inner)

        # then Vgs, into the value and the three partials
        outer = np.zeros((count, 4, 3, 4), dtype=np.float32)
        outer[:, :, 0, VALUE] = power[0].T
        outer[:, :, 0, D_VGS] = slope[0].T
        outer[:, :, 1, D_VDS] = power[0].T
        outer[:, :, 2, D_VBS] = power[0].T
        found = np.matmul(stage.reshape(count, -1, 12), outer.reshape(count, 12, 4))
        return found.astype(np.float64)


# ---------------------------------------------------------------------------
# Coefficients
# ---------------------------------------------------------------------------

def slope_weights(axis):
    """Weights giving the slope at every node from the samples of an axis.

    Each node takes the derivative of the parabola through itself and its two
    neighbours, or through the first or last three nodes at an end, so the
    slopes are exact for quadratics. An axis of two points gets the secant.
    """
    axis = np.asarray(axis, dtype=np.float64)
    points = len(axis)
    weights = np.zeros((points, points))
    if points == 2:
        secant = 1.0 / (axis[1] - axis[0])
        weights[:, 0] = -secant
        weights[:, 1] = secant
        return weights
    for node in range(points):
        first = min(max(node - 1, 0), points - 3)
        stencil = axis[first:first + 3]
        for m in range(3):
            a, b = np.delete(stencil, m)
            weights[node, first + m] = (2 * axis[node] - a - b) / ((stencil[m] - a) * (stencil[m] - b))
    return weights


def _along(weights, values, dimension):
    return np.moveaxis(np.tensordot(weights, values, axes=(1, dimension)), 0, dimension)


def _nodes(grid, samples):
    """Value, slopes and mixed slopes at every node, keyed by derivative order."""
    weights = [slope_weights(axis) for axis in grid.axes]
    nodes = {(0, 0, 0): samples}
    nodes[1, 0, 0] = _along(weights[0], samples, 0)
    nodes[0, 1, 0] = _along(weights[1], samples, 1)
    nodes[0, 0, 1] = _along(weights[2], samples, 2)
    nodes[1, 1, 0] = _along(weights[1], nodes[1, 0, 0], 1)
    nodes[1, 0, 1] = _along(weights[2], nodes[1, 0, 0], 2)
    nodes[0, 1, 1] = _along(weights[2], nodes[0, 1, 0], 2)
    nodes[1, 1, 1] = _along(weights[2], nodes[1, 1, 0], 2)
    return nodes


def _fill(grid, samples, out):
    """Monomial coefficients of every cell of one quantity into out (cells, 64)."""
    nodes = _nodes(grid, samples)
    across, along = grid.cells[1], grid.cells[2]
    per_row = across * along
    rows = max(1, BLOCK // per_row)
    for first in range(0, grid.cells[0], rows):
        last = min(first + rows, grid.cells[0])
        widths = (grid.widths[0][first:last, None, None], grid.widths[1][None, :, None],
                  grid.widths[2][None, None, :])
        data = np.empty((last - first, across, along, 4, 4, 4))
        for p, (order_x, shift_x) in enumerate(DATA):
            for q, (order_y, shift_y) in enumerate(DATA):
                for r, (order_z, shift_z) in enumerate(DATA):
                    node = nodes[order_x, order_y, order_z][first + shift_x:last + shift_x,
                                                            shift_y:shift_y + across,
                                                            shift_z:shift_z + along]
                    scale = 1.0
                    for order, width in zip((order_x, order_y, order_z), widths):
                        if order:
                            scale = scale * width
                    data[..., p, q, r] = node * scale
        out[first * per_row:last * per_row] = data.reshape(-1, 64) @ CUBE.T


def _names(samples):
    if not isinstance(samples, Mapping):
        raise EgretError("device samples must map quantity names to arrays")
    if not samples:
        raise EgretError("device samples hold no quantity")
    for name in samples:
        if not isinstance(name, str) or not name:
            raise EgretError(f"quantity name {name!r} is not a name")
    return tuple(samples)


def _samples(grid, name, values):
    try:
        array = np.asarray(values, dtype=np.float64)
    except (TypeError, ValueError):
        raise EgretError(f"{name} samples are not numbers") from None
    if array.shape != grid.shape:
        raise EgretError(f"{name} samples have shape {array.shape}, the axes give {grid.shape}")
    bad = int(np.count_nonzero(~np.isfinite(array)))
    if bad:
        raise EgretError(f"{name} holds {bad} non-finite samples")
    return array


def _build(grid, names, samples, out):
    for number, name in enumerate(names):
        if name not in samples:
            raise EgretError(f"device samples lack {name}")
        _fill(grid, _samples(grid, name, samples[name]), out[:, number])
    extra = sorted(set(samples) - set(names))
    if extra:
        raise EgretError(f"device samples hold {', '.join(map(str, extra))} beyond {', '.join(names)}")


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

class Tricubic:
    """One device geometry: every quantity on one Vgs, Vds, Vbs grid.

    samples maps each quantity name to an array shaped (vgs, vds, vbs).
    evaluate() gives an array shaped (points..., quantities, 4), holding the
    value and the partials by Vgs, Vds and Vbs, quantities in self.names order.
    A Vgs offset, where given, is added to Vgs before the lookup.
    """

    def __init__(self, vgs, vds, vbs, samples):
        self.grid = Grid(vgs, vds, vbs)
        self.names = _names(samples)
        self.coefficients = np.empty((self.grid.count, len(self.names), 64), dtype=np.float32)
        _build(self.grid, self.names, samples, self.coefficients)

    @property
    def nbytes(self):
        return self.coefficients.nbytes

    def index(self, name):
        return self.names.index(name)

    def evaluate(self, vgs, vds, vbs, vgs_offset=None):
        shape, points = self.grid.stack(vgs, vds, vbs, vgs_offset)
        result = self.grid.lookup(self.coefficients, 0, points, shifted=vgs_offset is not None)
        return result.reshape(shape + result.shape[1:])


class TableSet:
    """Several geometries on the same grid, looked up in one gather.

    The coefficients of every table sit in one array, so a device of table k
    finds its cell at k times the cells of a table plus its own cell.
    """

    def __init__(self, tables):
        tables = list(tables)
        if not tables:
            raise EgretError("a table set needs at least one table")
        grid, names = tables[0].grid, tables[0].names
        for number, table in enumerate(tables[1:], 1):
            if not grid.same(table.grid):
                raise EgretError(f"table {number} is sampled on other axes than table 0")
            if table.names != names:
                raise EgretError(f"table {number} holds {', '.join(table.names)}, "
                                 f"table 0 holds {', '.join(names)}")
        self.grid = grid
        self.names = names
        self.count = len(tables)
        self.coefficients = np.concatenate([table.coefficients for table in tables])

    @classmethod
    def from_samples(cls, vgs, vds, vbs, geometries):
        """Build every geometry straight into the shared array, to avoid a second copy."""
        geometries = list(geometries)
        if not geometries:
            raise EgretError("a table set needs at least one table")
        tables = cls.__new__(cls)
        tables.grid = Grid(vgs, vds, vbs)
        tables.names = _names(geometries[0])
        tables.count = len(geometries)
        cells = tables.grid.count
        tables.coefficients = np.empty((cells * tables.count, len(tables.names), 64), dtype=np.float32)
        for number, samples in enumerate(geometries):
            _names(samples)
            try:
                _build(tables.grid, tables.names, samples, tables.coefficients[number * cells:(number + 1) * cells])
            except EgretError as error:
                raise EgretError(f"table {number}: {error}") from None
        return tables

    @property
    def nbytes(self):
        return self.coefficients.nbytes

    def index(self, name):
        return self.names.index(name)

    def evaluate(self, table, vgs, vds, vbs, vgs_offset=None):
        """Every device at its own table number, voltages and Vgs offset, broadcast together."""
        numbers = np.asarray(table)
        if numbers.dtype.kind not in "iu":
            raise EgretError(f"table numbers must be integers, not {numbers.dtype}")
        if numbers.size and (numbers.min() < 0 or numbers.max() >= self.count):
            wrong = numbers[(numbers < 0) | (numbers >= self.count)].flat[0]
            raise EgretError(f"table {wrong} does not exist, the set holds {self.count}")
        shape, points = self.grid.stack(vgs, vds, vbs, vgs_offset, numbers)
        first = np.empty(shape, dtype=np.intp)
        first[...] = numbers
        first *= self.grid.count
        result = self.grid.lookup(self.coefficients, first.reshape(-1), points, shifted=vgs_offset is not None)
        return result.reshape(shape + result.shape[1:])


def _offsets(values):
    values = np.asarray(values)
    if values.dtype.kind not in "iuf":
        raise EgretError(f"vgs offset is not numeric ({values.dtype})")
    if not np.isfinite(values).all():
        raise EgretError("vgs offset holds a non-finite value")
    return values


# ---------------------------------------------------------------------------
# Benchmark
# ---------------------------------------------------------------------------

def synthetic(axes, geometry):
    """Smooth MOS-like id, qg, qd and qs of one made-up geometry."""
    vgs, vds, vbs = np.meshgrid(*axes, indexing="ij")
    width = 1.0 + 0.5 * geometry
    threshold = 0.40 + 0.05 * geometry + 0.15 * (np.sqrt(0.9 - vbs) - np.sqrt(0.9))
    overdrive = 0.05 * np.logaddexp(0.0, (vgs - threshold) / 0.05)
    current = 2e-4 * width * overdrive ** 2 * np.tanh(vds / 0.3) * (1.0 + 0.05 * vds)
    gate = 1e-15 * width * (vgs + 0.3 * np.tanh(overdrive - 0.5 * vds))
    drain = -0.4 * gate - 2e-16 * width * vds
    return {"id": current, "qg": gate, "qd": drain, "qs": -gate - drain}


def plain(tables, axes, table, vgs, vds, vbs):
    """One device at one point, located with bisect on the axes as lists and summed with einsum."""
    cell = 0
    local = []
    for axis, value, cells in zip(axes, (vgs, vds, vbs), tables.grid.cells):
        index = min(bisect.bisect_right(axis, value) - 1, cells - 1)
        width = axis[index + 1] - axis[index]
        cell = cell * cells + index
        local.append(((value - axis[index]) / width, width))
    coefficients = tables.coefficients[table * tables.grid.count + cell].astype(np.float64)
    coefficients = coefficients.reshape(len(tables.names), 4, 4, 4)
    powers, slopes = [], []
    for t, width in local:
        powers.append(np.array([1.0, t, t * t, t ** 3]))
        slopes.append(np.array([0.0, 1.0, 2 * t, 3 * t * t]) / width)
    x, y, z = powers
    dx, dy, dz = slopes
    return np.stack([np.einsum("qijk,i,j,k->q", coefficients, x, y, z),
                     np.einsum("qijk,i,j,k->q", coefficients, dx, y, z),
                     np.einsum("qijk,i,j,k->q", coefficients, x, dy, z),
                     np.einsum("qijk,i,j,k->q", coefficients, x, y, dz)], axis=-1)


def timings(action, runs):
    """Median and least seconds of runs calls, after one call to warm up."""
    action()
    spent = []
    for _ in range(runs):
        started = time.perf_counter()
        action()
        spent.append(time.perf_counter() - started)
    return np.median(spent), min(spent)


def benchmark(batches=(1, 49, 490), devices=8, geometries=3, runs=200, loop_runs=3, seed=1, out=sys.stdout):
    """Time per circuit point of the table set against a per-device loop.

    Each call is timed alone, and the median and least of the runs are shown,
    because the least is the figure that other jobs on the machine disturb least.
    """
    axes = device_axes()
    load = ", ".join(f"{value:.1f}" for value in os.getloadavg())
    print(f"hermite benchmark {datetime.date.today().isoformat()}, numpy {np.__version__}, "
          f"OMP_NUM_THREADS={os.environ.get('OMP_NUM_THREADS', 'unset')}, load average {load}", file=out)
    started = time.perf_counter()
    tables = TableSet.from_samples(*axes, [synthetic(axes, geometry) for geometry in range(geometries)])
    print(f"built {geometries} geometries of {'x'.join(map(str, tables.grid.shape))} points, "
          f"{len(tables.names)} quantities, {tables.nbytes / 1e9:.3f} GB in "
          f"{time.perf_counter() - started:.1f} s", file=out)
    for quantities in (4, 5):
        size = coefficient_bytes(tables.grid.shape, quantities, tables=8)
        print(f"8 geometries of {quantities} quantities: {size} bytes ({size / 1e9:.3f} GB)", file=out)

    # a fixed numpy step, to compare machines and loads
    probe = np.linspace(0.0, 1.0, 100_000, dtype=np.float32)
    median, least = timings(lambda: probe * probe, runs)
    print(f"numpy multiply of 100000 float32: median {median * 1e6:.1f} us, least {least * 1e6:.1f} us", file=out)

    rng = np.random.default_rng(seed)
    table = np.arange(devices) % geometries
    lists = [axis.tolist() for axis in tables.grid.axes]
    offset = rng.uniform(0.0, 0.05, devices)
    print(f"{devices} devices a circuit point, microseconds a circuit point", file=out)
    print(f"{'batch':>6} {'set median':>11} {'set least':>10} {'loop median':>12} {'loop least':>11} "
          f"{'ratio':>6} {'rel diff':>9}", file=out)
    for batch in batches:
        vgs = rng.uniform(-2.1, 2.3, (batch, devices))
        vds = rng.uniform(0.0, 2.4, (batch, devices))
        vbs = rng.uniform(-2.2, 0.6, (batch, devices))

        def together():
            return tables.evaluate(table, vgs, vds, vbs, vgs_offset=offset)

        def one_by_one():
            return np.array([[plain(tables, lists, table[device], vgs[point, device] + offset[device],
                                    vds[point, device], vbs[point, device])
                              for device in range(devices)] for point in range(batch)])

        fast, fast_least = timings(together, runs)
        slow, slow_least = timings(one_by_one, loop_runs)
        reference = one_by_one()
        scale = np.abs(reference).max(axis=(0, 1, 3))[:, None]
        difference = (np.abs(together() - reference) / scale).max()
        per = 1e6 / batch
        print(f"{batch:6d} {fast * per:11.2f} {fast_least * per:10.2f} {slow * per:12.2f} "
              f"{slow_least * per:11.2f} {slow / fast:6.1f} {difference:9.2g}", file=out)


if __name__ == "__main__":
    benchmark()
