# ---------------------------------------------------------------------------
# test_devices.py  Geometries, axes and sampled transistor tables
# ---------------------------------------------------------------------------

import contextlib
import io
import json
import math
import re
import shutil

import numpy as np
import pytest
from helpers import kit_models, run_second_deck

from egret import cells, corners, paths
from egret.devices import geometry, sample
from egret.devices.__main__ import main
from egret.errors import EgretError, StepError

CASES = paths.ROOT / "tests" / "cases" / "devices"
CELL  = "sky130_fd_sc_hd__a21boi_1"
NFET  = "sky130_fd_pr__nfet_01v8_w0p65_l0p15_nf1"
PFET  = "sky130_fd_pr__pfet_01v8_hvt_w1_l0p15_nf1"

# reduced grid of the ngspice cases, with the -0.2 V joint and forward body bias
SMALL = sample.Axes(
    vgs=np.concatenate([sample.lattice(-0.4, -0.2, 0.1), sample.lattice(-0.175, 1.9, 0.025)]),
    vds=sample.lattice(0.0, 1.0, 0.025),
    vbs=sample.lattice(-0.2, 0.0, 0.1),
    junction=sample.lattice(-1.0, 0.6, 0.025),
)

# overlap check: (vgs, vds, vbs) in n-type sign, and the bound on the relative
# difference of dQg/dVgs against the ac gate capacitance. The three-point
# difference at 25 mV is off by up to 7e-4 near threshold, while a missing
# overlap term is 16 % or more of the gate capacitance.
BIASES        = ((1.8, 0.0, 0.0), (0.6, 0.9, -0.2), (0.0, 0.0, 0.0))
OVERLAP_BOUND = 1e-3

# junction check: levels in n-type sign, and the bound on the relative error
# of the affine fit for a fourth device
LEVELS         = (-1.0, -0.5, 0.3, 0.5, 0.6)
JUNCTION_BOUND = 1e-6


# ---------------------------------------------------------------------------
# Device lines and geometries
# ---------------------------------------------------------------------------

def test_good_netlist_gives_devices_and_geometries():
    found = geometry.read_netlist((CASES / "cell.spice").read_text(), CELL)
    assert [device.name for _, device in found] == [f"X{k}" for k in range(8)]
    keys = sorted({item.key for item, _ in found})
    assert keys == ["sky130_fd_pr__nfet_01v8_w0p42_l0p15_nf1", NFET,
                    "sky130_fd_pr__pfet_01v8_hvt_w0p42_l0p15_nf1", PFET]
    nfet, device = found[3]
    assert nfet == geometry.Geometry("sky130_fd_pr__nfet_01v8", 0.65, 0.15, 1)
    assert (device.ad, device.pd, device.as_, device.ps) == (0.143, 1.09, 0.10187, 0.99)
    assert nfet.sign == 1 and found[0][0].sign == -1


@pytest.mark.parametrize("line", (CASES / "garbled_lines.spice").read_text().splitlines())
def test_garbled_device_line_fails_naming_it(line):
    with pytest.raises(StepError) as error:
        geometry.parse_line(line, CELL)
    assert line.strip() in str(error.value)


def test_garbled_line_in_netlist_fails_naming_it():
    with pytest.raises(StepError, match=re.escape("w=0.6.5 l=0.15")):
        geometry.read_netlist((CASES / "cell_garbled.spice").read_text(), CELL)


def _build(folder, c_case, rc_case):
    for view, case in (("c", c_case), ("rc", rc_case)):
        target = paths.extracted(view, CELL, folder)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, target)
    return folder


def test_equal_views_give_geometries(tmp_path):
    found = geometry.find(_build(tmp_path, "cell.spice", "cell.spice"), (CELL,))
    assert len(found) == 4
    assert len(found[geometry.Geometry("sky130_fd_pr__nfet_01v8", 0.65, 0.15, 1)]) == 3


@pytest.mark.parametrize("c_case, rc_case, telltale", [
    ("cell.spice",     "rc_extra.spice", "only in rc: sky130_fd_pr__nfet_01v8_w0p74"),
    ("rc_extra.spice", "cell.spice",     "only in c: sky130_fd_pr__nfet_01v8_w0p74"),
])
def test_views_that_differ_fail(tmp_path, c_case, rc_case, telltale):
    with pytest.raises(StepError, match=telltale):
        geometry.find(_build(tmp_path, c_case, rc_case), (CELL,))


def test_missing_view_fails(tmp_path):
    _build(tmp_path, "cell.spice", "cell.spice")
    paths.extracted("rc", CELL, tmp_path).unlink()
    with pytest.raises(StepError, match="extracted netlist missing"):
        geometry.find(tmp_path, (CELL,))


def test_extracted_cells_hold_eight_geometries():
    found = geometry.find()
    assert [item.key for item in found] == [
        "sky130_fd_pr__nfet_01v8_w0p42_l0p15_nf1", "sky130_fd_pr__nfet_01v8_w0p64_l0p15_nf1", NFET,
        "sky130_fd_pr__pfet_01v8_hvt_w0p42_l0p15_nf1", "sky130_fd_pr__pfet_01v8_hvt_w0p64_l0p15_nf1",
        "sky130_fd_pr__pfet_01v8_hvt_w0p84_l0p15_nf1", PFET,
        "sky130_fd_pr__special_nfet_01v8_w0p36_l0p15_nf1"]
    assert sum(len(devices) for devices in found.values()) == 96


# ---------------------------------------------------------------------------
# Axes
# ---------------------------------------------------------------------------

def test_axes_ends_and_sizes():
    axes = sample.AXES
    assert (axes.vgs[0], axes.vgs[-1]) == (-2.2, 2.4)
    assert (axes.vds[0], axes.vds[-1]) == (0.0, 2.4)
    assert (axes.vbs[0], axes.vbs[-1]) == (-2.2, 0.6)
    assert (axes.junction[0], axes.junction[-1]) == (-4.6, 0.6)
    assert axes.shape == (125, 97, 29) and len(axes.junction) == 209


def test_axes_steps_and_joint():
    vgs = sample.AXES.vgs
    joint = int(np.nonzero(vgs == -0.2)[0][0])
    assert np.allclose(np.diff(vgs[:joint + 1]), 0.1, rtol=0, atol=1e-12)
    assert np.allclose(np.diff(vgs[joint:]), 0.025, rtol=0, atol=1e-12)
    assert vgs[joint + 1] == -0.175
    assert np.allclose(np.diff(sample.AXES.vds), 0.025, rtol=0, atol=1e-12)
    assert np.allclose(np.diff(sample.AXES.vbs), 0.1, rtol=0, atol=1e-12)


def test_junction_axis_covers_every_table_level():
    axes = sample.AXES
    assert axes.junction[0] <= axes.vbs[0] - axes.vds[-1]
    assert axes.junction[-1] >= axes.vbs[-1]


def test_every_axis_level_lies_on_the_sweep():
    levels, rows = sample.sweep_rows(sample.AXES.vgs, sample.SWEEP_STEP)
    assert len(levels) == 185
    assert np.array_equal(levels[rows], sample.AXES.vgs)


@pytest.mark.parametrize("start, stop, step", [(0.0, 2.41, 0.025), (0.0, 0.0, 0.025), (1.0, 0.0, 0.1)])
def test_lattice_that_is_not_whole_steps_fails(start, stop, step):
    with pytest.raises(EgretError):
        sample.lattice(start, stop, step)


@pytest.mark.parametrize("off, fails", [(0.9e-6, False), (1.1e-6, True), (-1.1e-6, True)])
def test_level_off_the_lattice_fails_past_its_slack(off, fails):
    levels = np.array([0.0, 0.025, 0.05 + off])
    if fails:
        with pytest.raises(EgretError, match="off the"):
            sample.lattice_index(levels, 0.0, 0.025, 3, "case")
    else:
        assert list(sample.lattice_index(levels, 0.0, 0.025, 3, "case")) == [0, 1, 2]


def test_level_outside_the_lattice_fails():
    with pytest.raises(EgretError, match="outside"):
        sample.lattice_index(np.array([0.0, 0.075]), 0.0, 0.025, 3, "case")


# ---------------------------------------------------------------------------
# Overlap charge and grid assembly
# ---------------------------------------------------------------------------

def test_overlap_charge_integrates_from_zero():
    voltage = np.array([-0.05, -0.025, 0.0, 0.025, 0.05, 0.0])
    constant = sample.overlap_charge(voltage, np.full(6, 2e-16))
    assert np.allclose(constant, 2e-16 * voltage, rtol=1e-12, atol=0)
    rising = sample.overlap_charge(voltage, 1e-16 + 1e-16 * voltage)
    assert np.allclose(rising, 1e-16 * voltage + 0.5e-16 * voltage ** 2, rtol=1e-12, atol=0)


@pytest.mark.parametrize("spread, fails", [(0.99e-6, False), (1.01e-6, True)])
@pytest.mark.parametrize("order", [1, -1])
def test_overlap_capacitance_spread_fails_past_its_limit(spread, fails, order):
    voltage = np.array([0.0, 0.025, 0.025])
    capacitance = np.array([1e-16, *[1e-16, 1e-16 * (1 + spread)][::order]])
    if fails:
        with pytest.raises(EgretError, match="spreads"):
            sample.overlap_charge(voltage, capacitance)
    else:
        sample.overlap_charge(voltage, capacitance)


@pytest.mark.parametrize("voltage, telltale", [
    ([0.0, 0.05],        "no overlap capacitance at 0.025"),
    ([0.025, 0.05],      "do not reach 0 V"),
    ([-0.05, -0.025],    "do not reach 0 V"),
    ([0.0, 0.0251],      "off the 25 mV lattice"),
])
def test_overlap_voltages_that_cannot_be_integrated_fail(voltage, telltale):
    with pytest.raises(EgretError, match=telltale):
        sample.overlap_charge(np.array(voltage), np.full(len(voltage), 1e-16))


TINY = sample.Axes(vgs=np.array([-0.025, 0.0, 0.025]), vds=np.array([0.0, 0.025]),
                   vbs=np.array([0.0]), junction=np.array([-0.025, 0.0, 0.025]))
NMOS = geometry.Geometry("sky130_fd_pr__nfet_01v8", 0.65, 0.15, 1)


def _grid_raw(skip=None):
    gates, drains = np.meshgrid(TINY.vgs, TINY.vds, indexing="ij")
    gates, drains = gates.ravel(), drains.ravel()
    if skip is not None:
        gates, drains = np.delete(gates, skip), np.delete(drains, skip)
    vectors = {"g": gates, "d": drains}
    for quantity, value in zip(sample.SAVED, (1e-5, 1e-9, 0.0, 0.0, 0.0, 1e-16, 2e-16, 3e-16)):
        vectors[sample.vector("c0", NMOS, quantity)] = np.full(len(gates), value)
    return sample.Raw(vectors, len(gates))


def test_grid_charges_carry_every_overlap_term():
    tables = sample.grid_tables(_grid_raw(), NMOS, TINY)
    vgs = TINY.vgs[:, None, None]
    vds = TINY.vds[None, :, None]
    assert np.allclose(tables["qg"], 1e-16 * vgs + 2e-16 * (vgs - vds) + 3e-16 * vgs, rtol=1e-12, atol=1e-30)
    assert np.allclose(tables["qd"], -2e-16 * (vgs - vds), rtol=1e-12, atol=1e-30)
    assert np.allclose(tables["qs"], np.broadcast_to(-1e-16 * vgs, (3, 2, 1)), rtol=1e-12, atol=1e-30)
    assert np.allclose(tables["qb"], -(tables["qg"] + tables["qd"] + tables["qs"]), rtol=0, atol=1e-30)
    assert tables["id"].shape == TINY.shape


def test_grid_sweep_with_a_missing_point_fails():
    with pytest.raises(EgretError, match="misses or repeats"):
        sample.grid_tables(_grid_raw(skip=4), NMOS, TINY)


# ---------------------------------------------------------------------------
# Series resistance and topology check
# ---------------------------------------------------------------------------

def _op(**values):
    return sample.Raw({name: np.array([value]) for name, value in values.items()}, 1)


def _pair(difference, order):
    values = {f"{side}_{q}": 0.5 for side in ("wrapper", "explicit") for q in ("vgs", "vds", "vbs")}
    values["wrapper_vds" if order > 0 else "explicit_vds"] += difference
    return _op(**values)


@pytest.mark.parametrize("order", [1, -1])
def test_topology_check_fails_just_past_its_limit(order):
    assert sample.check_topology(_pair(0.99e-4, order)) == pytest.approx(0.99e-4)
    with pytest.raises(EgretError, match="differ by 0.101 mV"):
        sample.check_topology(_pair(1.01e-4, order))


def test_topology_check_without_its_vectors_fails():
    with pytest.raises(EgretError, match="explicit_vgs missing"):
        sample.check_topology(_op(wrapper_vgs=0.5))


def test_series_resistance_of_a_wrapper_op():
    raw = _op(gate=1.8, drain=1.8, source_current=1e-4, drain_current=-1e-4, inner_vgs=1.79, inner_vds=1.77)
    assert sample.series_resistance(raw, 1) == pytest.approx((200.0, 100.0), rel=1e-9)
    pfet = _op(gate=-1.8, drain=-1.8, source_current=-1e-4, drain_current=1e-4, inner_vgs=1.79, inner_vds=1.77)
    assert sample.series_resistance(pfet, -1) == pytest.approx((200.0, 100.0), rel=1e-9)
    short = _op(gate=1.8, drain=1.8, source_current=1e-4, drain_current=-1e-4, inner_vgs=1.8, inner_vds=1.8)
    assert sample.series_resistance(short, 1) == (0.0, 0.0)


def test_negative_series_resistance_fails():
    raw = _op(gate=1.8, drain=1.8, source_current=1e-4, drain_current=-1e-4, inner_vgs=1.8000001,
              inner_vds=1.8)
    with pytest.raises(EgretError, match="source series resistance"):
        sample.series_resistance(raw, 1)


# ---------------------------------------------------------------------------
# Raw files and ngspice runs
# ---------------------------------------------------------------------------

def _raw_file(path, names, rows, points=None, flags="real", cut=0):
    rows = np.asarray(rows, dtype="<f8")
    header = [f"Title: case", "Plotname: DC transfer characteristic", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}",
              "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    data = rows.tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data[:len(data) - cut])
    return path


def test_raw_file_is_read(tmp_path):
    path = _raw_file(tmp_path / "a.raw", ["v(d)", "i(@m.x1.m[id])"], [[0.0, 1e-6], [0.1, 2e-6]])
    raw = sample.read_raw(path, 2)
    assert list(raw["d"]) == [0.0, 0.1] and list(raw["@m.x1.m[id]"]) == [1e-6, 2e-6]


@pytest.mark.parametrize("kind, telltale", [
    ("short",   "cut short"),
    ("points",  "3 expected"),
    ("nan",     "non-finite value in @m.x1.m\\[id\\]"),
    ("complex", "not 'real'"),
    ("missing", "raw file missing"),
])
def test_bad_raw_file_fails(tmp_path, kind, telltale):
    rows = [[0.0, 1e-6], [0.1, math.nan if kind == "nan" else 2e-6]]
    path = _raw_file(tmp_path / "a.raw", ["v(d)", "i(@m.x1.m[id])"], rows,
                     flags="complex" if kind == "complex" else "real", cut=8 if kind == "short" else 0)
    if kind == "missing":
        path.unlink()
    with pytest.raises(EgretError, match=telltale):
        sample.read_raw(path, 3 if kind == "points" else 2)


def test_raw_file_without_binary_section_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text("Title: case\nNo. Variables: 1\n")
    with pytest.raises(EgretError, match="no binary section"):
        sample.read_raw(path)


def test_missing_vector_fails(tmp_path):
    raw = sample.read_raw(_raw_file(tmp_path / "a.raw", ["v(d)"], [[0.0]]))
    with pytest.raises(EgretError, match="vector g missing"):
        raw["g"]


@pytest.mark.parametrize("text, telltale", [
    ("* warning case\nV1 a 0 1\nR1 a 0 0\n.op\n.end\n",                                  "too small"),
    ("* vector case\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(nosuch)\n.endc\n.end\n", "not available"),
    ("* exit case\nV1 a 0 1\nQ1 a 0\n.op\n.end\n",                                       "ngspice exit 1"),
])
def test_ngspice_problem_fails_the_run(tmp_path, text, telltale):
    with pytest.raises(EgretError, match=telltale):
        sample.run_deck(tmp_path / "run", text)


def test_clean_ngspice_run_gives_its_times(tmp_path):
    run = sample.run_deck(tmp_path / "run", "* clean case\nV1 a 0 1\nR1 a 0 1k\n.op\n.end\n")
    assert run.seconds > 0 and run.core_seconds >= 0


# ---------------------------------------------------------------------------
# Table files
# ---------------------------------------------------------------------------

def _write_small(folder, key=NFET):
    arrays = {"vgs": TINY.vgs, "vds": TINY.vds, "vbs": TINY.vbs, "junction": TINY.junction}
    for number, name in enumerate(sample.GRID):
        arrays[name] = np.arange(6, dtype=float).reshape(TINY.shape) * 1e-15 * (number + 1)
    for name in (name for name in sample.array_names() if "_junction_" in name):
        arrays[name] = np.arange(9, dtype=float).reshape(3, 3) * 1e-16
    metadata = {"key": key, "axes": {"vgs": 3, "vds": 2, "vbs": 1, "junction": 3},
                "junction": {"gate_edge_um": 0.65}}
    sample.write_table(folder, key, arrays, metadata)
    return arrays


def test_table_round_trip(tmp_path):
    arrays = _write_small(sample.table_folder("tt", tmp_path))
    table = sample.load("tt", NFET, tmp_path)
    assert np.array_equal(table.axes.vgs, TINY.vgs) and np.array_equal(table.arrays["qg"], arrays["qg"])
    expected = 0.2 * arrays["drain_junction_current"][0] + (1.0 - 0.65) * arrays["drain_junction_current"][1] \
        + arrays["drain_junction_current"][2]
    assert np.allclose(table.junction("drain", "current", 0.2, 1.0), expected, rtol=1e-12, atol=0)


@pytest.mark.parametrize("suffix", ["npz", "json"])
def test_missing_table_file_fails(tmp_path, suffix):
    folder = sample.table_folder("tt", tmp_path)
    _write_small(folder)
    (folder / f"{NFET}.{suffix}").unlink()
    with pytest.raises(StepError, match="device table missing"):
        sample.load("tt", NFET, tmp_path)


@pytest.mark.parametrize("suffix", ["npz", "json"])
def test_garbled_table_file_fails(tmp_path, suffix):
    folder = sample.table_folder("tt", tmp_path)
    _write_small(folder)
    shutil.copy(CASES / f"garbled.{suffix}", folder / f"{NFET}.{suffix}")
    with pytest.raises(StepError, match="garbled"):
        sample.load("tt", NFET, tmp_path)


def _spoil(folder, name, value):
    with np.load(folder / f"{NFET}.npz") as data:
        arrays = {key: data[key] for key in data.files}
    if value is None:
        del arrays[name]
    else:
        arrays[name] = value
    with open(folder / f"{NFET}.npz", "wb") as stream:
        np.savez(stream, **arrays)


@pytest.mark.parametrize("name, value, telltale", [
    ("qg",       np.zeros((3, 2, 2)),                      "qg is float64 \\(3, 2, 2\\)"),
    ("qd",       np.zeros((3, 2, 1), dtype=np.float32),    "qd is float32"),
    ("vds",      np.array([0.025, 0.0]),                   "axis vds does not rise"),
    ("junction", np.array([-0.025, 0.0, 0.0]),             "axis junction does not rise"),
    ("vgs",      np.array([-0.025, 0.0, 0.025, 0.05]),     "axis vgs has 4 levels, the metadata 3"),
    ("id",       np.full((3, 2, 1), np.nan),               "id holds a non-finite value"),
    ("source_junction_charge", np.full((3, 3), np.inf),   "source_junction_charge holds a non-finite"),
    ("isub",     None,                                     "lacks isub"),
])
def test_malformed_table_fails(tmp_path, name, value, telltale):
    folder = sample.table_folder("tt", tmp_path)
    _write_small(folder)
    _spoil(folder, name, value)
    with pytest.raises(StepError, match=telltale):
        sample.load("tt", NFET, tmp_path)


def test_table_under_another_key_fails(tmp_path):
    folder = sample.table_folder("tt", tmp_path)
    _write_small(folder)
    shutil.copy(folder / f"{NFET}.npz", folder / f"{PFET}.npz")
    shutil.copy(folder / f"{NFET}.json", folder / f"{PFET}.json")
    with pytest.raises(StepError, match="holds the metadata of"):
        sample.load("tt", PFET, tmp_path)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_unknown_corner_fails():
    assert main(["sample", "--corner", "nokit", "--jobs", "1"]) == 1


def _extracted_build(folder):
    for view in paths.VIEWS:
        for cell in cells.NAMES:
            source = paths.extracted(view, cell)
            if not source.is_file():
                pytest.fail(f"{paths.shown(source)} is missing (python3 -m egret.extract writes it)")
            target = paths.extracted(view, cell, folder)
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(source, target)
    return folder


def test_failed_geometry_fails_the_command(tmp_path, monkeypatch, capsys):
    build = _extracted_build(tmp_path)
    monkeypatch.setattr(sample, "deck_text", lambda *args: "* no output\nV1 a 0 1\nR1 a 0 1k\n.op\n.end\n")
    assert main(["sample", "--build", str(build), "--jobs", "1", NFET]) == 1
    captured = capsys.readouterr()
    assert f"geometry 1 of 1: {NFET} failed" in captured.out
    assert "raw file missing: resistance.raw" in captured.err
    assert not (sample.table_folder("tt", build) / f"{NFET}.npz").exists()


def test_unknown_key_fails(tmp_path):
    build = _extracted_build(tmp_path)
    assert main(["sample", "--build", str(build), "--jobs", "1", "nokit_w1_l1_nf1"]) == 1


# ---------------------------------------------------------------------------
# Sampled tables (ngspice)
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def sampled(tmp_path_factory):
    build = _extracted_build(tmp_path_factory.mktemp("devices"))
    output = io.StringIO()
    with pytest.MonkeyPatch.context() as patch, contextlib.redirect_stdout(output):
        patch.setattr(sample, "AXES", SMALL)
        code = main(["sample", "--build", str(build), "--jobs", "2", NFET, PFET])
    return build, code, output.getvalue()


def _second_deck(found, corner):
    """AC gate capacitance at BIASES and a fourth junction device, both geometries, in one deck."""
    lines = ["* second deck: ac gate capacitance and an extracted junction", f'.lib "{kit_models()}" {corner.process}',
             f".temp {corner.temp:g}", f".option gmin={sample.GMIN:g}", "Vj j 0 0", "Ek k 0 j 0 -1"]
    control = [".control", "set numdgt=12"]
    saves = []
    for tag, key in (("n", NFET), ("p", PFET)):
        item = next(g for g in found if g.key == key)
        device = found[item][0]
        common = f"{item.model} w={item.w:g} l={item.l:g} nf={item.nf} nrd=0 nrs=0"
        lines += [f"Vg{tag} g{tag} 0 dc 0 ac 1", f"Vd{tag} d{tag} 0 0", f"Vb{tag} b{tag} 0 0",
                  f"X{tag} d{tag} g{tag} 0 b{tag} {common} ad=0 pd={item.w:g} as=0 ps={item.w:g}",
                  f"Xj{tag} 0 0 0 {'j' if tag == 'n' else 'k'} {common} "
                  f"ad={device.ad:g} pd={device.pd:g} as={device.as_:g} ps={device.ps:g}"]
        saves.append("save " + " ".join(f"@m.xj{tag}.{item.instance}[{q}]" for q in ("capbd", "ibd", "capbs", "ibs")))
    for number, bias in enumerate(BIASES):
        for tag, sign in (("n", 1), ("p", -1)):
            control += [f"alter v{name}{tag} dc = {sign * level:g}" for name, level in zip("gdb", bias)]
        control += ["op", "ac lin 1 1e6 1e6",
                    f"let cgg_n_{number} = -imag(i(vgn)) / (2 * pi * 1e6)",
                    f"let cgg_p_{number} = -imag(i(vgp)) / (2 * pi * 1e6)",
                    f"print cgg_n_{number} cgg_p_{number}", "destroy all"]
    control += ["set filetype=binary", "save j", *saves,
                f"dc Vj {SMALL.junction[0]:g} {SMALL.junction[-1]:g} 0.025", "write junction.raw", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


@pytest.fixture(scope="module")
def second(tmp_path_factory, sampled):
    found = geometry.find(sampled[0])
    folder = tmp_path_factory.mktemp("second") / "run"
    log = run_second_deck(folder, _second_deck(found, corners.corner("tt")))
    capacitance = {name: float(value) for name, value in re.findall(r"^(cgg_[np]_\d)\s*=\s*(\S+)", log, re.M)}
    assert len(capacitance) == 2 * len(BIASES), log[-2000:]
    return found, capacitance, sample.read_raw(folder / "junction.raw")


def test_sampling_command_end_to_end(sampled):
    build, code, output = sampled
    assert code == 0, output
    assert "8 distinct geometries" in output
    assert "geometry 1 of 2" in output and "geometry 2 of 2" in output
    assert re.search(r"sampling: [\d.]+ s, [\d.]+ core seconds", output)
    for key, names in ((NFET, ["vgs", "vds", "vbs"]), (PFET, ["vsg", "vsd", "vsb"])):
        table = sample.load("tt", key, build)
        assert table.arrays["qg"].shape == SMALL.shape
        assert table.metadata["axis_names"] == names
        assert table.metadata["generator"].startswith("python3 -m egret.devices sample")
        assert table.metadata["ngspice"].startswith("ngspice-")
        assert table.metadata["gmin_S"] == sample.GMIN
        # on at vgs = vds = 1.8 V, n-type sign for both
        on = table.arrays["id"][np.argmin(abs(SMALL.vgs - 1.8)), -1, -1]
        assert on > 1e-5
        assert np.all(table.arrays["isub"] >= 0)


@pytest.mark.parametrize("key", [NFET, PFET])
def test_series_resistance_is_the_wrapper_value(sampled, key):
    table = sample.load("tt", key, sampled[0])
    resistance = table.metadata["series_resistance_ohm"]
    # the kit wrapper gives each side rsh nrd, nrd = 0.14/w and rsh from its model card
    w = table.metadata["w_um"]
    sheet = 89.1 / w + 443.5 if key == NFET else 361 / w + 1489
    assert resistance["drain"] == pytest.approx(sheet * 0.14 / w, rel=1e-9)
    assert resistance["source"] == pytest.approx(sheet * 0.14 / w, rel=1e-9)
    assert resistance["check_difference_V"] <= sample.TOPOLOGY_LIMIT


@pytest.mark.parametrize("number", range(len(BIASES)))
@pytest.mark.parametrize("key", [NFET, PFET])
def test_gate_charge_slope_is_the_ac_gate_capacitance(sampled, second, key, number):
    table = sample.load("tt", key, sampled[0])
    vgs, vds, vbs = BIASES[number]
    row = int(np.argmin(abs(SMALL.vgs - vgs)))
    column = int(np.argmin(abs(SMALL.vds - vds)))
    level = int(np.argmin(abs(SMALL.vbs - vbs)))
    charge = table.arrays["qg"][:, column, level]
    slope = (charge[row + 1] - charge[row - 1]) / (SMALL.vgs[row + 1] - SMALL.vgs[row - 1])
    measured = second[1][f"cgg_{'n' if key == NFET else 'p'}_{number}"]
    assert abs(slope / measured - 1) <= OVERLAP_BOUND, (slope, measured)


# Listed misses (signoff/pending egret:devices:junction_forward): in forward bias the
# junction current flows through the kit's 50 ohm body resistors (rbodymod = 1), which
# an affine fit in area and perimeter cannot hold.
FORWARD_MISS = pytest.mark.xfail(strict=True, reason="listed miss: forward junction current through the "
                                                     "body resistors (egret:devices:junction_forward)")
JUNCTION_CASES = [pytest.param(key, quantity, level,
                               marks=[FORWARD_MISS] if quantity == "current" and level >= 0.5 else [])
                  for key in (NFET, PFET) for quantity in ("capacitance", "current") for level in LEVELS]


@pytest.mark.parametrize("key, quantity, level", JUNCTION_CASES)
def test_junction_fit_predicts_an_extracted_device(sampled, second, key, quantity, level):
    found, _, raw = second
    table = sample.load("tt", key, sampled[0])
    item = next(g for g in found if g.key == key)
    device = found[item][0]
    tag = "n" if key == NFET else "p"
    at = int(np.argmin(abs(raw["j"] - level)))
    row = int(np.argmin(abs(SMALL.junction - level)))
    assert abs(raw["j"][at] - level) < 1e-9 and abs(SMALL.junction[row] - level) < 1e-9
    errors = {}
    for side, (capacitance, current), ad, pd in (("drain", sample.SIDES["drain"], device.ad, device.pd),
                                                 ("source", sample.SIDES["source"], device.as_, device.ps)):
        name = capacitance if quantity == "capacitance" else current
        measured = raw[f"@m.xj{tag}.{item.instance}[{name}]"][at]
        if quantity == "current":
            measured -= sample.GMIN * level
        predicted = table.junction(side, quantity, ad, pd)[row]
        errors[side] = abs(predicted / measured - 1)
    assert max(errors.values()) <= JUNCTION_BOUND, errors


def test_served_sampling_takes_the_geometries_of_the_served_cells(monkeypatch):
    seen = {}
    monkeypatch.setattr(sample, "sample", lambda corner, jobs, build, keys, axes, command: seen.update(keys=keys))
    assert main(["sample", "--served", "--jobs", "1"]) == 0
    assert seen["keys"] == ["sky130_fd_pr__nfet_01v8_w0p42_l0p15_nf1", "sky130_fd_pr__nfet_01v8_w0p65_l0p15_nf1",
                            "sky130_fd_pr__pfet_01v8_hvt_w0p42_l0p15_nf1", "sky130_fd_pr__pfet_01v8_hvt_w1_l0p15_nf1"]
