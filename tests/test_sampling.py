# ---------------------------------------------------------------------------
# test_sampling.py  Random transient of dfrtp_1 and its report
# ---------------------------------------------------------------------------

import json
import math
import shutil
import statistics

import numpy as np
import pytest
from helpers import extract

from egret import paths
from egret.aged import probability as sampler
from egret.aged import sampling
from egret.aged.netlist import main as netlist_main
from egret.aged.netlist import write_aged
from egret.aged.probability import (BATCHES, INSTANTS, PERIOD, RESET_CYCLES, WARMUP, FlipFlop, check_indices,
                                    check_output, devices, estimate, inner_gates, instants, read_traces,
                                    reference_output, sample_transient, stimulus)
from egret.errors import EgretError, StepError
from egret.stress import law as laws

CASES = paths.ROOT / "tests" / "cases" / "sampling"
TABLE = paths.ROOT / "tests" / "cases" / "bti_shift_table.csv"

DFRTP  = "sky130_fd_sc_hd__dfrtp_1"
A21BOI = "sky130_fd_sc_hd__a21boi_1"
FLOP   = FlipFlop("CLK", "D", "RESET_B", "Q")
VDD    = 1.8
SHORT  = 200
B35    = {"CLK": 0.5, "D": 0.5, "RESET_B": 0.97}
INNER  = ("a_1108_47#", "a_1283_21#", "a_193_47#", "a_27_47#", "a_543_47#", "a_761_289#")


# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------

def test_same_seed_draws_the_same_bits():
    first = stimulus(FLOP, B35, 500, seed=7)
    second = stimulus(FLOP, B35, 500, seed=7)
    for pin in ("D", "RESET_B"):
        assert np.array_equal(first[pin], second[pin])


def test_other_seed_draws_other_bits():
    first = stimulus(FLOP, B35, 500, seed=7)
    second = stimulus(FLOP, B35, 500, seed=8)
    assert not np.array_equal(first["D"], second["D"])


def test_warmup_resets_then_draws():
    drawn = stimulus(FLOP, {"D": 1.0, "RESET_B": 1.0}, 20)
    for pin in ("D", "RESET_B"):
        assert len(drawn[pin]) == WARMUP + 20
        assert not drawn[pin][:RESET_CYCLES].any()
        assert drawn[pin][RESET_CYCLES:].all()
    assert RESET_CYCLES < WARMUP


@pytest.mark.parametrize("p", [0.0, 1.0])
def test_constant_level_is_held(p):
    drawn = stimulus(FLOP, {"D": p, "RESET_B": 0.5}, 300)
    assert set(drawn["D"][RESET_CYCLES:].tolist()) == {int(p)}


def test_bins_share_their_random_numbers():
    # a pin at 0.5 is high only in cycles where the same pin at 0.85 is high
    low = stimulus(FLOP, {"D": 0.5, "RESET_B": 0.97}, 1000)
    high = stimulus(FLOP, {"D": 0.85, "RESET_B": 1.0}, 1000)
    assert np.all(high["D"] >= low["D"])
    assert high["D"].sum() > low["D"].sum()


def test_drawn_fraction_follows_the_level():
    drawn = stimulus(FLOP, {"D": 0.15, "RESET_B": 0.85}, 2000)
    assert drawn["D"][WARMUP:].mean() == pytest.approx(0.15, abs=0.03)
    assert drawn["RESET_B"][WARMUP:].mean() == pytest.approx(0.85, abs=0.03)


@pytest.mark.parametrize("cycles", [0, -5, 2.5, True])
def test_bad_cycle_count_fails(cycles):
    with pytest.raises(EgretError, match="cycle count"):
        stimulus(FLOP, B35, cycles)


def test_bad_seed_fails():
    with pytest.raises(EgretError, match="seed"):
        stimulus(FLOP, B35, 20, seed=1.5)


@pytest.mark.parametrize("p", [-0.01, 1.01, "0.5"])
def test_pin_probability_outside_range_fails(p):
    with pytest.raises(EgretError, match="RESET_B"):
        stimulus(FLOP, {"D": 0.5, "RESET_B": p}, 20)


def test_missing_pin_probability_fails():
    with pytest.raises(EgretError, match="RESET_B"):
        stimulus(FLOP, {"D": 0.5}, 20)


# ---------------------------------------------------------------------------
# Reference flip-flop and the output check
# ---------------------------------------------------------------------------

DRAWN = {"D": np.array([0, 1, 1, 0, 1, 1, 0]), "RESET_B": np.array([0, 1, 0, 1, 1, 1, 1])}


def test_reference_output_by_cycle():
    before, after = reference_output(FLOP, DRAWN)
    assert before.tolist() == [0, 0, 0, 0, 0, 1, 1]
    assert after.tolist() == [0, 1, 0, 0, 1, 1, 0]


def test_reference_needs_a_reset_first():
    with pytest.raises(EgretError, match="reference state"):
        reference_output(FLOP, {"D": np.array([1, 0]), "RESET_B": np.array([1, 1])})


def reference_volts(drawn):
    before, after = reference_output(FLOP, drawn)
    index_before, index_after = check_indices()
    volts = np.full((len(before), INSTANTS), 0.9)
    volts[:, index_before] = before * VDD
    volts[:, index_after] = after * VDD
    return volts


def test_check_instants_sit_before_the_edges():
    index_before, index_after = check_indices()
    spacing = PERIOD / INSTANTS
    assert (index_before + 0.5) * spacing < sampler.CLOCK_RISE < (index_before + 1.5) * spacing
    assert index_after == INSTANTS - 1


def test_output_at_reference_passes():
    check_output(FLOP, DRAWN, reference_volts(DRAWN), VDD)


@pytest.mark.parametrize("when", ["before", "after"])
def test_output_off_reference_fails(when):
    volts = reference_volts(DRAWN)
    index = dict(zip(("before", "after"), check_indices()))[when]
    volts[4, index] = VDD - volts[4, index]
    with pytest.raises(EgretError, match=f"1 checks, first in cycle 4 {when}"):
        check_output(FLOP, DRAWN, volts, VDD)


def test_output_just_inside_the_rail_margin_passes():
    volts = reference_volts(DRAWN)
    _, index_after = check_indices()
    volts[1, index_after] = 0.9 * VDD + 1e-6
    volts[2, index_after] = 0.1 * VDD - 1e-6
    check_output(FLOP, DRAWN, volts, VDD)


@pytest.mark.parametrize("cycle, volts_read", [(1, 0.9 * VDD), (2, 0.1 * VDD)])
def test_output_at_the_rail_margin_fails(cycle, volts_read):
    volts = reference_volts(DRAWN)
    _, index_after = check_indices()
    volts[cycle, index_after] = volts_read
    with pytest.raises(EgretError, match=f"cycle {cycle} after"):
        check_output(FLOP, DRAWN, volts, VDD)


def test_output_of_wrong_shape_fails():
    with pytest.raises(EgretError, match="shape"):
        check_output(FLOP, DRAWN, reference_volts(DRAWN)[:-1], VDD)


# ---------------------------------------------------------------------------
# Estimate on constructed waveforms
# ---------------------------------------------------------------------------

def square_wave(cycles, windows):
    """High over (start, end) of each cycle, in ns, with 2 ps edges centred on the window ends."""
    times, volts = [0.0], [0.0]
    for cycle in range(cycles):
        start, end = windows[cycle]
        base = cycle * PERIOD
        for edge, level in ((start, VDD), (end, 0.0)):
            centre = base + edge * 1e-9
            times += [centre - 1e-12, centre + 1e-12]
            volts += [VDD - level, level]
    times.append(cycles * PERIOD)
    volts.append(0.0)
    return np.array(times), np.array(volts)


def high_of(times, volts, cycles):
    return (np.interp(instants(cycles), times, volts) > VDD / 2).reshape(cycles, INSTANTS)


def test_known_fraction():
    cycles = 40
    times, volts = square_wave(cycles, [(0.6, 1.2)] * cycles)
    found = estimate(high_of(times, volts, cycles))
    assert found.p == pytest.approx(0.3, abs=1e-12)
    assert found.error == pytest.approx(0.0, abs=1e-12)
    assert found.crossings == 2 * cycles
    assert not found.constant


def test_known_batch_error():
    # batches alternate between 0.3 and 0.5 of the cycle high
    cycles = 2 * BATCHES
    windows = [(0.6, 1.2) if (cycle // 2) % 2 == 0 else (0.6, 1.6) for cycle in range(cycles)]
    times, volts = square_wave(cycles, windows)
    found = estimate(high_of(times, volts, cycles))
    means = [0.3 if batch % 2 == 0 else 0.5 for batch in range(BATCHES)]
    assert found.p == pytest.approx(0.4, abs=1e-12)
    assert found.error == pytest.approx(statistics.stdev(means) / BATCHES ** 0.5, rel=1e-9)


def test_grid_bound_of_a_clock():
    cycles = BATCHES
    times, volts = square_wave(cycles, [(0.8, 1.8)] * cycles)
    found = estimate(high_of(times, volts, cycles))
    assert found.p == pytest.approx(0.5, abs=1e-12)
    assert found.grid_bound == pytest.approx(1 / INSTANTS, rel=1e-12)


@pytest.mark.parametrize("level, p", [(0.0, 0.0), (VDD, 1.0)])
def test_constant_net_is_exactly_constant(level, p):
    found = estimate(np.full((BATCHES, INSTANTS), level) > VDD / 2)
    assert found.p == p
    assert found.error == 0.0
    assert found.constant
    assert found.grid_bound == 0.0


def test_half_supply_counts_low():
    assert estimate(np.full((BATCHES, INSTANTS), VDD / 2) > VDD / 2).p == 0.0


@pytest.mark.parametrize("cycles, batches", [(BATCHES + 1, BATCHES), (BATCHES, 1)])
def test_unequal_batches_fail(cycles, batches):
    with pytest.raises(EgretError, match="batches"):
        estimate(np.zeros((cycles, INSTANTS), dtype=bool), batches)


def test_instants_fall_between_the_input_edges():
    moments = instants(2)
    spacing = PERIOD / INSTANTS
    assert len(moments) == 2 * INSTANTS
    assert moments[0] == pytest.approx(spacing / 2)
    assert np.allclose(np.diff(moments), spacing)
    ramp, rise = sampler.RAMP, sampler.CLOCK_RISE
    for half_swing in (ramp / 2, rise + ramp / 2, rise + PERIOD / 2 + ramp / 2):
        offset = (half_swing - spacing / 2) / spacing
        assert offset - math.floor(offset) == pytest.approx(0.5), half_swing


# ---------------------------------------------------------------------------
# Traces
# ---------------------------------------------------------------------------

def test_good_traces():
    times, columns = read_traces(CASES / "good.txt", ["v(clk)", "v(q)"], 2e-9)
    assert times.tolist() == [0.0, 1e-9, 2e-9]
    assert columns["v(q)"].tolist() == [1e-9, 1.79, 1.79]


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "no such file"),
    ("no_header.txt", "columns"),
    ("wrong_columns.txt", "columns"),
    ("header_only.txt", "rows"),
    ("word.txt", "garbled row"),
    ("short_row.txt", "garbled row"),
    ("nan.txt", "finite"),
    ("backwards.txt", "backwards"),
    ("ends_early.txt", "covers"),
    ("starts_late.txt", "covers"),
])
def test_bad_traces_fail(name, message):
    with pytest.raises(EgretError, match=message):
        read_traces(CASES / name, ["v(clk)", "v(q)"], 2e-9)


# ---------------------------------------------------------------------------
# Bad cells, bins and netlists
# ---------------------------------------------------------------------------

def test_cell_without_a_transient_fails(tmp_path):
    with pytest.raises(EgretError, match="no random transient"):
        sample_transient(A21BOI, tmp_path / "none.spice", [], [], {"A1": 0.5}, tmp_path / "run")


def test_missing_netlist_names_the_cell(tmp_path):
    with pytest.raises(StepError, match="missing") as caught:
        write_aged(DFRTP, "36", "law1", build=tmp_path)
    assert caught.value.cell == DFRTP


def test_garbled_netlist_names_the_cell(tmp_path):
    target = paths.extracted("c", DFRTP, tmp_path)
    target.parent.mkdir(parents=True)
    shutil.copy(CASES / "garbled_dfrtp_1.spice", target)
    with pytest.raises(StepError, match="garbled netlist") as caught:
        write_aged(DFRTP, "36", "law1", build=tmp_path)
    assert caught.value.cell == DFRTP


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(StepError, match="unknown cell"):
        write_aged("sky130_fd_sc_hd__nocell_1", "36", "law1", build=tmp_path)


@pytest.mark.parametrize("code", ["3", "366", "37"])
def test_bin_of_wrong_length_or_level_fails(tmp_path, code):
    with pytest.raises(StepError, match=DFRTP):
        write_aged(DFRTP, code, "law1", build=tmp_path)


@pytest.mark.parametrize("name", [f"{DFRTP}_b3", f"{DFRTP}_b336", "sky130_fd_sc_hd__nocell_1_b36"])
def test_command_line_bad_bin(tmp_path, capsys, name):
    assert netlist_main([name, "--build", str(tmp_path)]) == 1
    assert name.split("_b")[0] in capsys.readouterr().err


def test_report_refuses_a_combinational_bin(tmp_path, capsys):
    report = tmp_path / "sampling.rst"
    assert sampling.main([f"{A21BOI}_b336", "--build", str(tmp_path), "--report", str(report)]) == 1
    assert "not a bin of a sampled cell" in capsys.readouterr().err
    assert not report.exists()


def test_report_of_missing_netlist_fails(tmp_path, capsys):
    report = tmp_path / "sampling.rst"
    assert sampling.main([f"{DFRTP}_b36", "--build", str(tmp_path), "--report", str(report)]) == 1
    assert "missing" in capsys.readouterr().err
    assert not report.exists()


def test_report_of_unknown_law_fails(tmp_path, capsys):
    assert sampling.main([f"{DFRTP}_b36", "--law", "law9", "--build", str(tmp_path),
                          "--report", str(tmp_path / "sampling.rst")]) == 1
    assert "law9" in capsys.readouterr().err


def test_report_of_law_with_missing_table_fails(tmp_path, capsys):
    missing = tmp_path / "absent.csv"
    report = tmp_path / "sampling.rst"
    assert sampling.main([f"{DFRTP}_b36", "--law", "law2", "--shift-table", str(missing), "--build", str(tmp_path),
                          "--report", str(report)]) == 1
    assert f"law law2: shift table {missing}: no such file" in capsys.readouterr().err
    assert not report.exists()


def test_report_passes_the_shift_table_on(tmp_path, monkeypatch, capsys):
    calls = []

    def records(names, law_name, corner_name, view, build, cycles=None, seed=None, table_path=None):
        calls.append((names, law_name, table_path))
        return [record_of("35", {"a_27_47#": net_entry(0.47, 0.0, 0.0)})]

    monkeypatch.setattr(sampling, "build_records", records)
    report = tmp_path / "sampling.rst"
    assert sampling.main([f"{DFRTP}_b35", "--law", "law2", "--shift-table", str(TABLE), "--build", str(tmp_path),
                          "--report", str(report)]) == 0
    assert calls == [([f"{DFRTP}_b35"], "law2", TABLE)]
    text = " ".join(report.read_text().split())
    assert f"--law law2 --shift-table tests/cases/bti_shift_table.csv --report {report}" in text


# ---------------------------------------------------------------------------
# Report text from constructed records
# ---------------------------------------------------------------------------

def net_entry(p, error, shift_error_mV, pfet=35.0, nfet=None):
    shifts = {"pfet": pfet} if nfet is None else {"pfet": pfet, "nfet": nfet}
    return {"p": p, "error": error, "crossings": 10, "grid_bound": 0.001, "constant": False,
            "shift_mV": shifts, "shift_error_mV": shift_error_mV, "grid_shift_mV": 0.01,
            "outer_interval": False}


def record_of(code, nets, outer=()):
    worst = max(sorted(nets), key=lambda net: nets[net]["shift_error_mV"])
    return {
        "cell": DFRTP, "aged_cell": f"{DFRTP}_b{code}", "corner": "tt", "view": "c", "law": "law1",
        "shift_table": "tests/cases/bti_shift_table.csv",
        "pins": {"D": 0.5, "RESET_B": 1.0, "CLK": 0.5}, "outer_interval": list(outer),
        "sampling": {"seed": 4130, "cycles": 2000, "seconds": 41.5, "time_points": 80000,
                     "warmup_cycles": 2, "reset_cycles": 1, "period_ns": 2.0, "ramp_ps": 40.0, "clock_rise_ns": 0.8,
                     "instants_per_cycle": 200, "batches": 20, "max_step_ps": 100.0,
                     "drawn": {"D": 0.49, "RESET_B": 1.0},
                     "pins": {pin: net_entry(0.5, 0.01, 0.0) for pin in ("CLK", "D", "RESET_B", "Q")},
                     "nets": nets, "worst": {"net": worst, "shift_error_mV": nets[worst]["shift_error_mV"]}},
    }


def test_report_lists_every_net_and_the_cost():
    nets = {"a_1108_47#": net_entry(0.49, 0.011, 0.131, nfet=10.6), "a_27_47#": net_entry(0.47, 0.0001, 0.001)}
    text = sampling.report_text([record_of("36", nets)], "python3 -m egret.aged.sampling x", "2000-01-01", 50)
    assert "Generated by python3 -m egret.aged.sampling x (on 2000-01-01, 50 s)" in text
    assert "``a_1108_47#``\n     - 0.490000\n     - 0.011000\n     - 0.001000\n     - 35.000\n     - 10.600" in text
    assert "``a_27_47#``\n     - 0.470000\n     - 0.000100\n     - 0.001000\n     - 35.000\n     - none" in text
    assert "   * - sky130_fd_sc_hd__dfrtp_1_b36\n     - 2000\n     - 80000\n     - 41.5\n     - 0.131" in text
    assert "No gate of these bins has a p strictly inside an outer table interval." in text


def test_report_names_outer_interval_gates():
    nets = {"a_1108_47#": net_entry(0.9995, 0.0002, 0.4)}
    outer = [{"net": "a_1108_47#", "kind": "pfet", "p": 0.9995, "table_mV": 6.324555, "formula_mV": 11.274108,
              "difference_mV": -4.949553}]
    text = sampling.report_text([record_of("56", nets, outer)], "command", "2000-01-01", 50)
    assert "   * - dfrtp_1_b56\n     - ``a_1108_47#``\n     - pfet\n     - 0.999500000\n     - 6.325\n" \
           "     - 11.274\n     - -4.950" in text


@pytest.mark.parametrize("key, value", [("seed", 4131), ("cycles", 1000), ("instants_per_cycle", 100)])
def test_report_of_bins_with_other_settings_fails(key, value):
    nets = {"a_27_47#": net_entry(0.47, 0.0001, 0.001)}
    other = record_of("35", nets)
    other["sampling"][key] = value
    with pytest.raises(EgretError, match=key):
        sampling.report_text([record_of("36", nets), other], "command", "2000-01-01", 0)


def test_report_of_bins_of_other_laws_fails():
    nets = {"a_27_47#": net_entry(0.47, 0.0001, 0.001)}
    other = record_of("35", nets)
    other["law"] = "zero"
    with pytest.raises(EgretError, match="law"):
        sampling.report_text([record_of("36", nets), other], "command", "2000-01-01", 0)


def test_report_without_records_fails():
    with pytest.raises(EgretError, match="no bin"):
        sampling.report_text([], "command", "2000-01-01", 0)


def test_report_of_unsampled_record_fails():
    record = record_of("36", {"a_27_47#": net_entry(0.47, 0.0001, 0.001)})
    del record["sampling"]
    with pytest.raises(EgretError, match="no sampled transient"):
        sampling.report_text([record_of("35", {"a_27_47#": net_entry(0.47, 0.0, 0.0)}), record], "c", "d", 0)


# ---------------------------------------------------------------------------
# Short transient of the extracted cell
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return extract(tmp_path_factory.mktemp("build"), DFRTP)


@pytest.fixture(scope="module")
def sampled(build):
    netlist = paths.extracted("c", DFRTP, build)
    ports, found = devices(netlist.read_text(), DFRTP)
    nets = inner_gates(ports, found)
    return sample_transient(DFRTP, netlist, ports, nets, B35, paths.runs("sample_test", build), cycles=SHORT)


def test_short_run_covers_reset_and_data(sampled):
    reset = sampled.drawn["RESET_B"][WARMUP:]
    data = sampled.drawn["D"][WARMUP:]
    assert 0 < reset.sum() < SHORT
    assert 0 < data.sum() < SHORT
    assert sampled.cycles == SHORT
    assert sampled.output.shape == (WARMUP + SHORT, INSTANTS)


def test_short_run_matches_the_reference(sampled):
    check_output(FLOP, sampled.drawn, sampled.output, VDD)


def test_short_run_fails_a_wrong_reference(sampled):
    drawn = {pin: bits.copy() for pin, bits in sampled.drawn.items()}
    cycle = WARMUP + int(np.argmax(drawn["RESET_B"][WARMUP:]))
    drawn["D"][cycle] = 1 - drawn["D"][cycle]
    with pytest.raises(EgretError, match=f"first in cycle {cycle} after"):
        check_output(FLOP, drawn, sampled.output, VDD)


def test_short_run_reads_the_drawn_pins_back(sampled):
    # each input's half-swing point lies between two instants, so a change
    # is counted two instants late and a rise and a fall cancel
    for pin in ("D", "RESET_B"):
        drawn = sampled.drawn[pin][WARMUP:].mean()
        assert abs(sampled.pins[pin].p - drawn) <= 2 / (SHORT * INSTANTS) + 1e-12


def test_constant_reset_reads_constant(build):
    netlist = paths.extracted("c", DFRTP, build)
    ports, found = devices(netlist.read_text(), DFRTP)
    sample = sample_transient(DFRTP, netlist, ports, inner_gates(ports, found), {"D": 0.0, "RESET_B": 1.0},
                              paths.runs("sample_constant", build), cycles=BATCHES)
    for pin, p in (("D", 0.0), ("RESET_B", 1.0), ("Q", 0.0)):
        assert sample.pins[pin].p == p
        assert sample.pins[pin].constant
    for net in ("a_1108_47#", "a_1283_21#", "a_543_47#", "a_761_289#"):
        assert sample.nets[net].constant, net
        assert sample.nets[net].p in (0.0, 1.0)


def test_short_run_nets(sampled):
    assert sorted(sampled.nets) == list(INNER)
    for net, found in sampled.nets.items():
        assert 0.0 <= found.p <= 1.0
        assert found.error >= 0.0
        assert not found.constant, net
    # the clock buffers are high about half of every cycle
    for net in ("a_27_47#", "a_193_47#"):
        assert sampled.nets[net].p == pytest.approx(0.5, abs=0.05)
        assert sampled.nets[net].crossings >= 2 * SHORT - 1


@pytest.fixture(scope="module")
def b35(build, sampled):
    return write_aged(DFRTP, "35", "law1", TABLE, build=build, cycles=SHORT)


def test_same_seed_gives_the_same_probabilities(sampled, b35):
    _, record = b35
    for net, found in sampled.nets.items():
        assert record["sampling"]["nets"][net]["p"] == found.p
        assert record["sampling"]["nets"][net]["error"] == round(found.error, 9)


def test_sampled_record(build, b35):
    target, record = b35
    assert target == paths.aged_netlist("tt", "c", "law1", f"{DFRTP}_b35", build)
    assert json.loads(target.with_suffix(".json").read_text()) == record
    assert record["pins"] == B35
    sampled = record["sampling"]
    assert (sampled["seed"], sampled["cycles"]) == (sampler.SEED, SHORT)
    assert sorted(sampled["nets"]) == list(INNER)
    assert sampled["worst"]["shift_error_mV"] == max(entry["shift_error_mV"] for entry in sampled["nets"].values())


def test_sampled_devices_take_their_net_probability(b35):
    _, record = b35
    nets = record["sampling"]["nets"]
    table = laws.read_table(TABLE)
    by_gate = {}
    for device in record["devices"]:
        expected = nets[device["gate"]]["p"] if device["gate"] in nets else B35[device["gate"]]
        assert device["p"] == pytest.approx(expected, abs=1e-9)
        assert device["shift_mV"] == pytest.approx(table.shift(device["kind"], device["p"]), abs=1e-6)
        by_gate.setdefault(device["gate"], set()).add(device["p"])
    assert all(len(found) == 1 for found in by_gate.values())
    for net, entry in nets.items():
        for kind, shift in entry["shift_mV"].items():
            assert shift == pytest.approx(table.shift(kind, entry["p"]), abs=1e-6)


def test_records_of_a_second_law(build, b35, tmp_path):
    table = tmp_path / "law2.csv"
    table.write_text(TABLE.read_text())
    record, = sampling.build_records([f"{DFRTP}_b35"], "law2", "tt", "c", build, cycles=SHORT, table_path=table)
    assert (record["law"], record["shift_table"]) == ("law2", str(table))
    assert paths.aged_netlist("tt", "c", "law2", f"{DFRTP}_b35", build).is_file()
    assert record["devices"] == b35[1]["devices"]


def test_sampled_header(b35):
    target, record = b35
    lines = target.read_text().splitlines()
    assert f"* Inner gate nets from a seeded random transient: seed {sampler.SEED}, {SHORT} cycles of 2 ns" in lines
    for net, entry in record["sampling"]["nets"].items():
        assert f"* {net}  {entry['p']:.6f}  {entry['error']:.6f}  {entry['grid_bound']:.6f}" in lines
    assert f".subckt {DFRTP}_b35 CLK D RESET_B VGND VNB VPB VPWR Q" in lines
    assert sum(1 for line in lines if line.startswith("Vshift_X")) == 28
