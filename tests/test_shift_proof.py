# ---------------------------------------------------------------------------
# test_shift_proof.py  Tests of the Id-Vg shift proof
# ---------------------------------------------------------------------------

import csv
import math
import subprocess
import sys

import numpy as np
import pytest

from egret import kit, paths
from egret.aged import proof
from egret.aged.__main__ import main
from egret.aged.netlist import write_aged
from egret.aged.proof import ProofError, crossing, measured_shift, read_sweep, threshold, within
from egret.errors import StepError

CASES = paths.ROOT / "tests" / "cases" / "proof"
TABLE = paths.ROOT / "tests" / "cases" / "bti_shift_table.csv"

BINS = {
    "a21boi_1_b006": ("sky130_fd_sc_hd__a21boi_1", "006"),
    "a21boi_1_b336": ("sky130_fd_sc_hd__a21boi_1", "336"),
    "nor3_4_b300":   ("sky130_fd_sc_hd__nor3_4", "300"),
}


# ---------------------------------------------------------------------------
# Synthetic sweeps
# ---------------------------------------------------------------------------

def subthreshold(gate, vth, slope_mV=90.0, level=1e-6):
    """|Id| that reaches level exactly at vth, with an exponential rise."""
    return level * 10 ** ((gate - vth) / (slope_mV * 1e-3))


GATE = np.round(np.arange(0, 1801) * 1e-3, 9)


def test_crossing_of_known_curve():
    assert crossing(GATE, subthreshold(GATE, 0.4567891), 1e-6) == pytest.approx(0.4567891, abs=1e-9)


def test_crossing_of_falling_curve():
    current = subthreshold(-GATE, -1.0123456)
    assert crossing(GATE, current, 1e-6) == pytest.approx(1.0123456, abs=1e-9)


def test_crossing_on_a_grid_point():
    assert crossing(GATE, subthreshold(GATE, 0.5), 1e-6) == pytest.approx(0.5, abs=1e-12)


def test_sweep_that_never_reaches_the_level_fails():
    with pytest.raises(ProofError, match="never reaches"):
        crossing(GATE, subthreshold(GATE, 2.5), 1e-6)


def test_sweep_that_starts_above_the_level_fails():
    with pytest.raises(ProofError, match="stays above"):
        crossing(GATE, subthreshold(GATE, -0.2), 1e-6)


def test_sweep_that_crosses_twice_fails():
    current = subthreshold(GATE, 1.4) + subthreshold(-GATE, -0.4)
    with pytest.raises(ProofError, match="crosses 1e-06 A 2 times"):
        crossing(GATE, current, 1e-6)


@pytest.mark.parametrize("spoil", ["nan", "inf", "short", "length", "text", "coarse", "falling", "zero"])
def test_garbled_sweep_fails(spoil):
    gate = GATE.copy()
    current = subthreshold(GATE, 0.45)
    if spoil == "nan":
        current[450] = np.nan
    elif spoil == "inf":
        current[10] = np.inf
    elif spoil == "short":
        gate, current = gate[449:451], current[449:451]
    elif spoil == "length":
        current = current[:-5]
    elif spoil == "text":
        current = ["1e-9"] * 900 + ["garbled"] * 901
    elif spoil == "coarse":
        gate, current = gate[::10], current[::10]
    elif spoil == "falling":
        gate = gate[::-1]
    elif spoil == "zero":
        current[449] = 0.0
    with pytest.raises(ProofError):
        crossing(gate, current, 1e-6)


def test_level_must_be_positive():
    with pytest.raises(ProofError):
        crossing(GATE, subthreshold(GATE, 0.45), 0.0)


def test_nfet_shift_is_positive():
    fresh = threshold(GATE, subthreshold(GATE, 0.45), 1e-6, 0.0)
    aged = threshold(GATE, subthreshold(GATE, 0.462), 1e-6, 0.0)
    assert fresh == pytest.approx(0.45, abs=1e-9)
    assert measured_shift("nfet", fresh, aged) == pytest.approx(12.0, abs=1e-6)


def test_pfet_shift_is_positive():
    # |Id| rises as the gate falls below the 1.8 V source
    fresh = threshold(GATE, subthreshold(-GATE, -0.8), 1e-6, 1.8)
    aged = threshold(GATE, subthreshold(-GATE, -0.76), 1e-6, 1.8)
    assert fresh == pytest.approx(-1.0, abs=1e-9)
    assert aged == pytest.approx(-1.04, abs=1e-9)
    assert measured_shift("pfet", fresh, aged) == pytest.approx(40.0, abs=1e-6)


def test_shift_of_unknown_kind_fails():
    with pytest.raises(ProofError):
        measured_shift("jfet", 0.4, 0.41)


def test_bound_just_inside_passes():
    assert within(40.999, 40.0)
    assert within(39.001, 40.0)
    assert within(1.0, 0.0)


def test_bound_just_past_fails():
    assert not within(41.001, 40.0)
    assert not within(38.999, 40.0)
    assert not within(math.nan, 40.0)


def test_current_level_scales_with_w_over_l():
    assert proof.current_level({"w": "0.65", "l": "0.15"}) == pytest.approx(100e-9 * 0.65 / 0.15)
    with pytest.raises(ProofError):
        proof.current_level({"w": "0.65"})


# ---------------------------------------------------------------------------
# ngspice output
# ---------------------------------------------------------------------------

def sweep_text(rows, names=("v-sweep", "i(vdrain_0_0_0)")):
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def test_sweep_output_is_read():
    gate, currents = read_sweep(sweep_text([(0.0, 1e-12), (0.001, 2e-12), (0.002, 4e-12)]), 1, 3)
    assert list(gate) == [0.0, 0.001, 0.002]
    assert currents[:, 0].tolist() == [1e-12, 2e-12, 4e-12]


@pytest.mark.parametrize("text", [
    "",
    sweep_text([(0.0, 1e-12), (0.001, 2e-12)]),
    sweep_text([(0.0, 1e-12), (0.001, 2e-12), (0.002, 4e-12)], names=("v-sweep",)),
    sweep_text([(0.0, 1e-12), (0.001, 2e-12), (0.002, 4e-12)]).replace("4.0", "x.0"),
    sweep_text([(0.0, 1e-12), (0.001, 2e-12), (0.002, 4e-12)]).replace("4.000000000000e-12", "nan"),
    sweep_text([(0.0, 1e-12), (0.001, 2e-12), (0.002, 4e-12)]).rsplit(" ", 1)[0],
], ids=["empty", "short", "names", "garbled", "nan", "cut"])
def test_bad_sweep_output_fails(text):
    with pytest.raises(ProofError):
        read_sweep(text, 1, 3)


# ---------------------------------------------------------------------------
# Bad records
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, words", [
    ("missing", "aged record missing"),
    ("garbled", "garbled aged record"),
    ("no_netlist", "aged netlist missing"),
    ("unshifted", "no shift source is in series"),
])
def test_bad_record_fails(tmp_path, name, words):
    with pytest.raises(StepError, match=words):
        proof.prove([CASES / f"{name}.json"], tmp_path / "runs")


def test_command_fails_on_missing_record(tmp_path, capsys):
    assert main(["proof", str(CASES / "missing.json"), "--build", str(tmp_path),
                 "--report", str(tmp_path / "proof.rst")]) == 1
    assert "aged record missing" in capsys.readouterr().err


def test_proof_without_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    result = proof.prove([CASES / "faulty.json"], tmp_path / "runs")
    assert not result.passed
    assert all("kit file missing" in pair.error for pair in result.pairs)


def test_faulty_record_fails_the_proof(tmp_path, capsys):
    report = tmp_path / "proof.rst"
    assert main(["proof", str(CASES / "faulty.json"), "--build", str(tmp_path), "--report", str(report)]) == 1
    errors = capsys.readouterr().err
    failures = {line.split()[5]: line for line in errors.splitlines() if line.startswith("egret: proof: cell")}

    assert sorted(failures) == ["X1", "X2", "X3"]
    assert "applied 12.0000 mV, measured -12.0000 mV" in failures["X1"]
    assert "never reaches" in failures["X2"]
    assert "ngspice exit" in failures["X3"]
    assert "The proof failed" in report.read_text()


# ---------------------------------------------------------------------------
# Aged bins of real cells
# ---------------------------------------------------------------------------

def table_shift(kind, p):
    """Shift in mV read from the table file, linear between its rows."""
    rows = []
    with open(TABLE) as handle:
        lines = [line for line in handle if line.strip() and not line.lstrip().startswith("#")]
    for row in csv.DictReader(lines):
        rows.append((float(row["p"]), float(row["pfet_mV"]), float(row["nfet_mV"])))
    rows.sort()
    column = 1 if kind == "pfet" else 2
    for low, high in zip(rows, rows[1:]):
        if low[0] <= p <= high[0]:
            fraction = (p - low[0]) / (high[0] - low[0])
            return low[column] + fraction * (high[column] - low[column])
    raise AssertionError(f"p = {p} lies outside the table {TABLE}")


class Bins:
    """Extracted cells, aged records and their proofs, each made once when first asked for."""

    def __init__(self, build):
        self.build = build
        self.cells = set()
        self.records = {}
        self.proofs = {}

    def extract(self, cell):
        if cell not in self.cells:
            subprocess.run([sys.executable, "-m", "egret.extract", "--build", str(self.build), cell],
                           cwd=paths.ROOT, check=True, stdout=subprocess.DEVNULL)
            self.cells.add(cell)
        return paths.extracted("c", cell, self.build)

    def record(self, name, scale=None):
        key = (name, bool(scale))
        if key not in self.records:
            cell, digits = BINS[name]
            self.extract(cell)
            law = "zero" if scale else "law1"
            target, _ = write_aged(cell, digits, law, table_path=TABLE, build=self.build, jobs=None,
                                   scale=scale)
            self.records[key] = target.with_suffix(".json")
        return self.records[key]

    def proof(self, name):
        if name not in self.proofs:
            self.proofs[name] = proof.prove([self.record(name)], self.build / "runs" / f"proof_{name}")
        return self.proofs[name]


@pytest.fixture(scope="module")
def bins(tmp_path_factory):
    return Bins(tmp_path_factory.mktemp("build"))


# stress levels by digit, and the inner gate nets worked out from each cell's
# schematic: a21boi_1's a_27_413# is the inverter output of B1_N
LEVELS = {0: 0.0, 1: 0.03, 2: 0.15, 3: 0.5, 4: 0.85, 5: 0.97, 6: 1.0}
PINS = {"sky130_fd_sc_hd__a21boi_1": ("A1", "A2", "B1_N"), "sky130_fd_sc_hd__nor3_4": ("A", "B", "C")}
INNER = {"sky130_fd_sc_hd__a21boi_1": {"a_27_413#": lambda pins: 1 - pins["B1_N"]}}


def gate_probability(cell, digits, gate):
    pins = {pin: LEVELS[int(digit)] for pin, digit in zip(PINS[cell], digits)}
    if gate in pins:
        return pins[gate]
    return INNER[cell][gate](pins)


@pytest.mark.parametrize("name", BINS)
def test_shift_matches_table(bins, name):
    result = bins.proof(name)
    record = result.records[0]
    cell, digits = BINS[name]
    misses = []
    for device in record["devices"]:
        pair = result.pair_of(record["aged_cell"], device["name"])
        assert not pair.error, pair.error
        p = gate_probability(cell, digits, device["gate"])
        assert device["p"] == pytest.approx(p, abs=1e-9), f"{device['name']}: gate probability"
        expected = table_shift(device["kind"], p)
        for vds, measured in sorted(pair.measured.items()):
            if abs(measured - expected) > proof.LIMIT_MV:
                misses.append(f"{device['name']} ({device['kind']}, p = {device['p']:g}) at |Vds| = {vds:g} V: "
                              f"measured {measured + 0.0:.4f} mV differs from the table, "
                              f"expected {expected:.4f} mV")
    assert not misses, f"{record['aged_cell']}: shift differs from the table {TABLE.name}:\n" + "\n".join(misses)
    assert result.passed, "\n".join(result.failures)


def test_both_drain_voltages_are_measured(bins):
    result = bins.proof("a21boi_1_b006")
    for pair in result.pairs:
        assert sorted(pair.measured) == [proof.DRAIN_LOW, 1.8]
        for vds, fresh in pair.fresh.items():
            assert (fresh < 0) == (pair.kind == "pfet")


def test_zero_shift_record_proves_zero(bins):
    cell, _ = BINS["a21boi_1_b336"]
    _, devices = kit.read_subckt(bins.extract(cell).read_text(), cell)
    zero = bins.record("a21boi_1_b336", scale={device["name"]: 0.0 for device in devices})
    result = proof.prove([zero], bins.build / "runs" / "proof_zero")

    assert result.passed, "\n".join(result.failures)
    assert {pair.applied_mV for pair in result.pairs} == {0.0}
    for pair in result.pairs:
        for measured in pair.measured.values():
            assert abs(measured) < 0.01


def test_command_on_three_bins(bins, capsys):
    records = [bins.record(name) for name in BINS]
    report = bins.build / "shift_proof.rst"
    assert main(["proof", *map(str, records), "--build", str(bins.build), "--report", str(report)]) == 0
    assert "shift proof passed" in capsys.readouterr().out

    text = report.read_text()
    assert "python3 -m egret.aged proof " + " ".join(map(str, records)) in text.replace(" \\\n     ", " ")
    assert "stated assumption" in text and "calibrated model" in text
    assert "tests/cases/bti_shift_table.csv" in text
    assert "The proof passed" in text
    for name in BINS:
        assert f"sky130_fd_sc_hd__{name}" in text
    assert "Table 3" in text and "The worst value is" in text
