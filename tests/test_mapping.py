# ---------------------------------------------------------------------------
# test_mapping.py  Tests of the design mapping, proof and timing
# ---------------------------------------------------------------------------

import dataclasses
import itertools
import json
import os
import random
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from egret import cells as catalogue
from egret import mapping, paths
from egret.cells import evaluate
from egret.errors import StepError
from egret.mapping import (AGED_GATES, FRESH_GATES, REQUIRED, Cell, Instance, aged_liberty,
                           check_cells, check_counts, check_gates, constant, find_clock,
                           fresh_liberty, map_design, placed_cells, prove, read_cells,
                           read_netlist, synthesise, tie_mismatch, time_netlist)
from egret.mapping.__main__ import main

CASES = Path(__file__).parent / "cases" / "mapping"
DESIGNS = Path(__file__).parent / "cases" / "design"

NAND_CELL = "sky130_fd_sc_hd__a21boi_1"
NOR_CELL = "sky130_fd_sc_hd__nor3_4"
XOR_CELL = "sky130_fd_sc_hd__ha_2"
MUX_CELL = "sky130_fd_sc_hd__mux2i_2"
FLOP_CELL = "sky130_fd_sc_hd__dfrtp_1"

# cmp4 on the combinational uses alone
CMP4 = DESIGNS / "cmp4.v"
CMP4_INPUTS = [f"{bus}[{bit}]" for bus in "ab" for bit in range(4)]
CMP4_OUTPUTS = ("gt", "eq", "lt", "parity")
BASE_GATES = {gate: FRESH_GATES[gate] for gate in REQUIRED}
# a use whose bin leaves an arc out is on its fresh cell (egret.mapping.aged_gates)
BASE_AGED = {gate: mapping.aged_gates()[0][gate] for gate in REQUIRED}


def base_liberty():
    return [paths.committed_liberty("tt", NAND_CELL), paths.committed_liberty("tt", NOR_CELL)]


def base_aged_liberty():
    return [path for path in aged_liberty() if path.stem in BASE_AGED.values()]


# acc4 on every use
ACC4 = mapping.DESIGN
ACC4_TOP = mapping.TOP
ACC4_OUTPUTS = [f"total[{bit}]" for bit in range(4)] + ["above"]


# ---------------------------------------------------------------------------
# Netlist model
# ---------------------------------------------------------------------------

def _value(attribute):
    return attribute.value if hasattr(attribute, "value") else str(attribute)


def liberty_models(libraries):
    """Output functions and ff groups of every cell, straight from the Liberty files."""
    outputs, flops = {}, {}
    for library in libraries:
        for cell in parse_liberty(Path(library).read_text()).get_groups("cell"):
            name = _value(cell.args[0])
            outputs[name] = {_value(pin.args[0]): _value(pin["function"])
                             for pin in cell.get_groups("pin")
                             if "function" in [attribute.name for attribute in pin.attributes]}
            for group in cell.get_groups("ff"):
                names = [attribute.name for attribute in group.attributes]
                clear = _value(group["clear"]) if "clear" in names else "0"
                flops[name] = (_value(group["next_state"]), clear)
    return outputs, flops


class Model:
    """Cycle model of a mapped netlist built from the cells' Liberty functions."""

    def __init__(self, module, libraries, inputs):
        self.module = module
        self.outputs, self.flops = liberty_models(libraries)
        self.registers = [instance for instance in module.instances if instance.type in self.flops]
        self.state = {instance.name: 0 for instance in self.registers}
        self.order = self._ordered(inputs)

    def _driven(self, instance):
        return [net for pin, net in instance.pins.items()
                if pin in self.outputs[instance.type] and net]

    def _ordered(self, inputs):
        """Gates in evaluation order, or None for a combinational loop."""
        gates = [instance for instance in self.module.instances if instance not in self.registers]
        driven = {net for instance in gates for net in self._driven(instance)}
        ready = set(inputs) | {net for instance in self.registers for net in self._driven(instance)}
        pending = list(gates)
        order = []
        while pending:
            progress = [instance for instance in pending
                        if all(constant(net) is not None or net in ready or net not in driven
                               for pin, net in instance.pins.items()
                               if pin not in self.outputs[instance.type])]
            if not progress:
                return None
            for instance in progress:
                order.append(instance)
                ready.update(self._driven(instance))
                pending.remove(instance)
        return order

    def _pins(self, instance, values):
        return {pin: constant(net) if constant(net) is not None else values[net]
                for pin, net in instance.pins.items() if pin not in self.outputs[instance.type]}

    def _evaluate(self, instance, values, pins):
        for pin, function in self.outputs[instance.type].items():
            net = instance.pins.get(pin)
            if net:
                values[net] = int(evaluate(function, pins))

    def _values(self, inputs):
        values = dict(inputs)
        for instance in self.registers:
            state = self.state[instance.name]
            self._evaluate(instance, values, {"IQ": state, "IQ_N": 1 - state})
        for instance in self.order:
            self._evaluate(instance, values, self._pins(instance, values))
        for target, source in self.module.assigns:
            values[target] = constant(source) if constant(source) is not None else values[source]
        return values

    def settle(self, inputs):
        """Net values for the given inputs, asynchronous clears applied."""
        values = self._values(inputs)
        cleared = [instance for instance in self.registers
                   if self.state[instance.name]
                   and evaluate(self.flops[instance.type][1], self._pins(instance, values))]
        for instance in cleared:
            self.state[instance.name] = 0
        return self._values(inputs) if cleared else values

    def clock(self, values):
        for instance in self.registers:
            next_state, clear = self.flops[instance.type]
            pins = self._pins(instance, values)
            self.state[instance.name] = 0 if evaluate(clear, pins) else int(evaluate(next_state, pins))


def comparator_rows(module, libraries):
    model = Model(module, libraries, CMP4_INPUTS)
    assert model.order is not None
    rows = []
    for bits in itertools.product((0, 1), repeat=len(CMP4_INPUTS)):
        values = model.settle(dict(zip(CMP4_INPUTS, bits)))
        rows.append(tuple(values[name] for name in CMP4_OUTPUTS))
    return rows


def comparator_reference():
    rows = []
    for bits in itertools.product((0, 1), repeat=len(CMP4_INPUTS)):
        values = dict(zip(CMP4_INPUTS, bits))
        a = sum(values[f"a[{bit}]"] << bit for bit in range(4))
        b = sum(values[f"b[{bit}]"] << bit for bit in range(4))
        rows.append((int(a > b), int(a == b), int(a < b), sum(bits) % 2))
    return rows


def rewire(text, instance, pin, net):
    """TEXT with one pin of one instance connected to NET."""
    block = re.search(rf"\S+ {re.escape(instance)} \(.*?\);", text, re.S)
    assert block
    changed, count = re.subn(rf"\.{pin}\([^()]*\)", f".{pin}({net})", block.group(0))
    assert count == 1
    return text[:block.start()] + changed + text[block.end():]


def remove(text, instance):
    """TEXT without one instance."""
    block = re.search(rf"  \S+ {re.escape(instance)} \(.*?\);\n", text, re.S)
    assert block
    return text[:block.start()] + text[block.end():]


def top_module(path, top="cmp4"):
    return read_netlist(Path(path).read_text())[top]


def catalogue_cells(*names):
    """Cells with the pins of the catalogue, for checks that read no Liberty file."""
    found = {}
    for name in names:
        cell = catalogue.get(name)
        pins = {**{pin: "input" for pin in cell.inputs}, **{pin: "output" for pin in cell.outputs}}
        clock = "CLK" if cell.notes == "sequential" else None
        found[name] = Cell(name, None, pins, clock, arcs=frozenset(mapping.twin_arcs(name)))
    return found


# ---------------------------------------------------------------------------
# cmp4 on the combinational uses
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def combinational(tmp_path_factory):
    out = tmp_path_factory.mktemp("design") / "fresh"
    return map_design(CMP4, "cmp4", base_liberty(), BASE_GATES, out)


def test_combinational_mapping_passes_every_step(combinational):
    assert [line.split()[1] for line in combinational.lines] == ["map", "cells", "proof", "timing"]
    assert all(line.split()[2] == "ok" for line in combinational.lines)
    assert set(combinational.gates) <= set(REQUIRED)
    assert set(combinational.cells) == {NAND_CELL, NOR_CELL}
    assert sum(combinational.cells.values()) == sum(combinational.gates.values())
    assert combinational.clock is None
    assert 0 < combinational.timing.arrival < 2.0
    assert combinational.timing.endpoint in CMP4_OUTPUTS
    for name in ("mapped.v", "map.log", "proof.log", "timing.log", "steps.txt"):
        assert (combinational.out / name).is_file()


def test_combinational_mapping_ties(combinational):
    module = top_module(combinational.out / "mapped.v")
    uses = {"NAND2": 0, "NOR2": 0, "NOT": 0}
    for instance in module.instances:
        pins = instance.pins
        assert instance.type in (NAND_CELL, NOR_CELL)
        if instance.type == NAND_CELL:
            assert pins["B1_N"] == "1'b1"
            assert constant(pins["A1"]) is None and constant(pins["A2"]) is None
            uses["NAND2"] += 1
        else:
            assert pins["C"] == "1'b0"
            assert constant(pins["A"]) is None
            uses["NOT" if pins["B"] == "1'b0" else "NOR2"] += 1
    assert uses["NOT"] >= 1
    assert uses == dict(combinational.gates)


def test_combinational_mapping_matches_the_comparator(combinational):
    module = top_module(combinational.out / "mapped.v")
    assert comparator_rows(module, base_liberty()) == comparator_reference()


def test_proof_passes_on_the_mapped_netlist(combinational):
    prove(CMP4, "cmp4", combinational.out / "mapped.v", base_liberty())


def test_timing_of_the_mapped_netlist_is_clean(combinational):
    timing = time_netlist(combinational.out / "mapped.v", "cmp4", base_liberty())
    assert timing == combinational.timing
    report = (combinational.out / "timing.log").read_text()
    assert "Warning" not in report and "Error" not in report
    assert "slack (MET)" in report


def test_flipped_tie_fails_the_proof(combinational, tmp_path):
    text = (combinational.out / "mapped.v").read_text()
    first = next(instance for instance in top_module(combinational.out / "mapped.v").instances
                 if instance.type == NAND_CELL)
    broken = tmp_path / "flipped.v"
    broken.write_text(rewire(text, first.name, "B1_N", "1'b0"))

    assert comparator_rows(top_module(broken), base_liberty()) != comparator_reference()
    with pytest.raises(StepError, match=r"not proven equal to the RTL \(\d+ unproven: "):
        prove(CMP4, "cmp4", broken, base_liberty())


def test_swapped_inputs_fail_the_proof(combinational, tmp_path):
    text = (combinational.out / "mapped.v").read_text()
    gates = [instance for instance in top_module(combinational.out / "mapped.v").instances
             if instance.type == NAND_CELL]
    broken = tmp_path / "swapped.v"

    # the first pair whose swap changes an output and makes no loop
    for first, second in itertools.combinations(gates, 2):
        if first.pins["A1"] == second.pins["A1"]:
            continue
        swapped = rewire(text, first.name, "A1", second.pins["A1"])
        swapped = rewire(swapped, second.name, "A1", first.pins["A1"])
        broken.write_text(swapped)
        model = Model(top_module(broken), base_liberty(), CMP4_INPUTS)
        if model.order is not None and \
                comparator_rows(top_module(broken), base_liberty()) != comparator_reference():
            break
    else:
        pytest.fail("no swap of two NAND2 inputs changes the comparator")

    with pytest.raises(StepError, match="not proven equal to the RTL"):
        prove(CMP4, "cmp4", broken, base_liberty())


# ---------------------------------------------------------------------------
# cmp4 on the committed aged bins
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def aged_combinational(tmp_path_factory):
    out = tmp_path_factory.mktemp("design") / "aged"
    return map_design(CMP4, "cmp4", base_aged_liberty(), BASE_AGED, out)


def test_aged_bins_map_prove_and_time(aged_combinational):
    assert all(line.split()[2] == "ok" for line in aged_combinational.lines)
    module = top_module(aged_combinational.out / "mapped.v")
    used = {instance.type for instance in module.instances}
    assert used == set(BASE_AGED.values())
    for instance in module.instances:
        if instance.type.startswith(NOR_CELL):
            assert instance.pins["C"] == "1'b0"
        if instance.type.endswith("_b300"):
            assert instance.pins["B"] == "1'b0"
        elif instance.type.endswith("_b330"):
            assert constant(instance.pins["B"]) is None
        elif instance.type.startswith(NAND_CELL):
            assert instance.pins["B1_N"] == "1'b1"
    report = (aged_combinational.out / "timing.log").read_text()
    assert "Warning" not in report and "Error" not in report


@pytest.mark.parametrize("swap", [("nor3_4", "1'b0", "_b330"), ("nor3_4", None, "_b300"),
                                  ("a21boi_1", None, "_b006")])
def test_bin_whose_digits_disagree_with_its_ties_fails(aged_combinational, tmp_path, swap):
    # the first instance of the cell whose pin B (nor3_4) is tied as given, or a net, takes the other bin
    cell, tie, new = swap
    text = (aged_combinational.out / "mapped.v").read_text()
    module = top_module(aged_combinational.out / "mapped.v")
    chosen = next(instance for instance in module.instances
                  if re.fullmatch(rf"sky130_fd_sc_hd__{cell}(_b\d+)?", instance.type)
                  and (cell != "nor3_4" or (instance.pins["B"] == tie if tie else constant(instance.pins["B"]) is None)))
    wrong = re.sub(rf"\b{chosen.type} {re.escape(chosen.name)} \(", f"sky130_fd_sc_hd__{cell}{new} {chosen.name} (",
                   text, count=1)
    assert wrong != text
    netlist = tmp_path / "wrong.v"
    netlist.write_text(wrong)
    extra = paths.LIB / "tt" / mapping.LAW / f"sky130_fd_sc_hd__{cell}{new}.lib"
    libraries = base_aged_liberty() + ([extra] if extra not in base_aged_liberty() else [])
    with pytest.raises(StepError, match="bin digit"):
        check_cells(netlist, "cmp4", read_cells(libraries))


def test_failed_step_places_nothing(tmp_path):
    # a21boi_1 chosen for NAND2 against a library that lacks it
    out = tmp_path / "design" / "aged"
    with pytest.raises(StepError, match=f"cell {NAND_CELL} chosen for NAND2 is not defined"):
        map_design(CMP4, "cmp4", [paths.committed_liberty("tt", NOR_CELL)], BASE_GATES, out)
    assert not out.exists()


def test_failed_proof_places_nothing(tmp_path, monkeypatch):
    out = tmp_path / "design" / "aged"
    out.mkdir(parents=True)
    (out / "mapped.v").write_text("earlier run\n")

    def failing(*arguments, **options):
        raise StepError("mapping", "cmp4", "proof refused")

    monkeypatch.setattr(mapping, "prove", failing)
    lines = []
    with pytest.raises(StepError, match="proof refused"):
        map_design(CMP4, "cmp4", base_aged_liberty(), BASE_AGED, out, report=lines.append)
    assert [line.split()[1:3] for line in lines] == [["map", "ok"], ["cells", "ok"], ["proof", "FAIL"]]
    assert (out / "mapped.v").read_text() == "earlier run\n"
    assert sorted(path.name for path in out.parent.iterdir()) == ["aged"]


# ---------------------------------------------------------------------------
# acc4 on every use, fresh cells
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def registered(tmp_path_factory):
    out = tmp_path_factory.mktemp("design") / "fresh"
    return map_design(ACC4, ACC4_TOP, fresh_liberty(), FRESH_GATES, out)


def test_registered_mapping_uses_every_use(registered):
    assert [line.split()[1:3] for line in registered.lines] == \
        [["map", "ok"], ["cells", "ok"], ["proof", "ok"], ["timing", "ok"]]
    assert set(registered.gates) == set(mapping.USES)
    assert registered.gates["DFF"] == 4 and registered.gates["DFFR"] == 5
    assert set(registered.cells) == {NAND_CELL, NOR_CELL, XOR_CELL, MUX_CELL, FLOP_CELL}
    assert registered.cells == placed_cells(FRESH_GATES, registered.gates)
    assert registered.clock == "clock"

    # the worst path may be the recovery check of a reset pin, reached at 0 ns
    assert 0 <= registered.timing.arrival < 2.0 and registered.timing.slack > 0
    endpoint = registered.timing.endpoint
    assert endpoint in ACC4_OUTPUTS or re.search(r"/(D|RESET_B)$", endpoint)
    report = (registered.out / "timing.log").read_text()
    assert "Warning" not in report and "Error" not in report
    assert "slack (MET)" in report


def test_registered_mapping_ties(registered):
    module = top_module(registered.out / "mapped.v", ACC4_TOP)
    by_input = {}
    for instance in module.instances:
        for pin, net in instance.pins.items():
            if pin not in ("Y", "SUM", "COUT", "Q"):
                by_input.setdefault(net, []).append(instance)
    resets = Counter()
    for instance in module.instances:
        pins = instance.pins
        if instance.type == XOR_CELL:
            assert constant(pins["A"]) is None and constant(pins["B"]) is None
            assert pins["SUM"] and not pins.get("COUT")
        elif instance.type == MUX_CELL:
            assert all(constant(pins[pin]) is None for pin in ("A0", "A1", "S"))
            readers = by_input[pins["Y"]]
            assert len(readers) == 1 and readers[0].type == NOR_CELL
            assert readers[0].pins["B"] == readers[0].pins["C"] == "1'b0"
        elif instance.type == FLOP_CELL:
            assert pins["CLK"] == "clock"
            register = re.sub(r"\[\d+\]$", "", pins["Q"])
            resets[register, pins["RESET_B"]] += 1
    assert resets == {("total", "reset_n"): 4, ("above", "reset_n"): 1, ("operand", "1'b1"): 4}


def test_registered_netlist_matches_the_accumulator(registered):
    module = top_module(registered.out / "mapped.v", ACC4_TOP)
    inputs = ["clock", "reset_n", "select"] + [f"{bus}[{bit}]" for bus in "ab" for bit in range(4)]
    model = Model(module, fresh_liberty(), inputs)
    assert model.order is not None

    total = above = operand = 0
    generator = random.Random(41)
    for cycle in range(300):
        reset_n = 0 if cycle in (0, 1, 150) else 1
        select = generator.randint(0, 1)
        a, b = generator.randrange(16), generator.randrange(16)
        values = {"clock": 0, "reset_n": reset_n, "select": select}
        values.update({f"a[{bit}]": a >> bit & 1 for bit in range(4)})
        values.update({f"b[{bit}]": b >> bit & 1 for bit in range(4)})

        if not reset_n:
            total = above = 0
        values = model.settle(values)
        found = sum(values[f"total[{bit}]"] << bit for bit in range(4)), values["above"]
        assert found == (total, above), f"cycle {cycle}"

        model.clock(values)
        if reset_n:
            total, above = (total + operand) % 16, int(total > operand)
        operand = a if select else b


@pytest.mark.parametrize("fault", ["dropped", "reset polarity", "reset on a plain register"])
def test_broken_register_fails_the_proof(registered, tmp_path, fault):
    text = (registered.out / "mapped.v").read_text()
    module = top_module(registered.out / "mapped.v", ACC4_TOP)
    flops = [instance for instance in module.instances if instance.type == FLOP_CELL]
    cleared = next(instance for instance in flops if instance.pins["Q"] == "total[0]")
    plain = next(instance for instance in flops if instance.pins["Q"] == "operand[0]")

    if fault == "dropped":
        # Q taken straight from D
        broken = remove(text, cleared.name).replace(
            "endmodule", f"  assign {cleared.pins['Q']} = {cleared.pins['D']};\nendmodule")
        expected = "total"
    elif fault == "reset polarity":
        inverter = (f"  wire planted_reset;\n  {NOR_CELL} planted (\n    .A(reset_n),\n"
                    "    .B(1'b0),\n    .C(1'b0),\n    .Y(planted_reset)\n  );\nendmodule")
        broken = rewire(text, cleared.name, "RESET_B", "planted_reset").replace("endmodule", inverter)
        expected = "total"
    else:
        broken = rewire(text, plain.name, "RESET_B", "reset_n")
        expected = "operand"
    netlist = tmp_path / "broken.v"
    netlist.write_text(broken)
    with pytest.raises(StepError, match=rf"not proven equal to the RTL \(\d+ unproven: .*{expected}"):
        prove(ACC4, ACC4_TOP, netlist, fresh_liberty())


def _without_check(tmp_path, timing_type):
    """Fresh flip-flop Liberty without the timing group of one check."""
    text = paths.committed_liberty("tt", FLOP_CELL).read_text()
    marker = text.index(f'timing_type : "{timing_type}"')
    start = text.rindex("timing (", 0, marker)
    depth, position = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        position += 1
        if depth == 0:
            break
    assert f'timing_type : "{timing_type}"' not in text[position:]
    path = tmp_path / f"{FLOP_CELL}.lib"
    path.write_text(text[:start] + text[position:])
    return [path if path.name == library.name else library for library in fresh_liberty()]


@pytest.mark.parametrize("check", ["recovery", "removal"])
def test_missing_reset_check_fails_the_timing(registered, tmp_path, check):
    libraries = _without_check(tmp_path, f"{check}_rising")
    with pytest.raises(StepError, match=rf"OpenSTA reported: .*RESET_B has no {check} check"):
        time_netlist(registered.out / "mapped.v", ACC4_TOP, libraries, "clock")


@pytest.mark.parametrize("clock, message", [(None, "unclocked register"),
                                            ("strobe", "clock port strobe is not a port")])
def test_registers_without_their_clock_fail_the_timing(registered, clock, message):
    with pytest.raises(StepError, match=f"OpenSTA reported: .*{message}"):
        time_netlist(registered.out / "mapped.v", ACC4_TOP, fresh_liberty(), clock)


def test_command_line_prints_the_steps(tmp_path):
    out = tmp_path / "fresh"
    result = subprocess.run([sys.executable, "-m", "egret.mapping", "--fresh", "--out", str(out)],
                            env={**os.environ, "PYTHONPATH": str(paths.ROOT)},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    steps = [line.split()[1] for line in result.stdout.splitlines()]
    assert steps == ["map", "cells", "proof", "timing"]
    assert "worst arrival" in result.stdout
    assert (out / "mapped.v").is_file()


@pytest.mark.parametrize("arguments", [["--fresh"], ["--aged", "law1"]])
def test_library_choice_takes_no_library_options(capsys, arguments):
    with pytest.raises(SystemExit) as caught:
        main([*arguments, "--gate", f"NAND2={NAND_CELL}"])
    assert caught.value.code == 2
    assert "take no --lib or --gate" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# acc4 on the committed aged bins
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def aged_registered(tmp_path_factory):
    out = tmp_path_factory.mktemp("design") / "law1"
    result = subprocess.run([sys.executable, "-m", "egret.mapping", "--aged", "law1",
                             "--out", str(out)],
                            env={**os.environ, "PYTHONPATH": str(paths.ROOT)},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result, out


def test_aged_registered_mapping_places_every_bin(aged_registered):
    result, out = aged_registered
    assert [line.split()[1:3] for line in result.stdout.splitlines() if " note: " not in line] == \
        [["map", "ok"], ["cells", "ok"], ["proof", "ok"], ["timing", "ok"]]
    module = top_module(out / "mapped.v", ACC4_TOP)
    gates, notes = mapping.aged_gates()
    assert {instance.type for instance in module.instances} == set(gates.values())
    assert [line for line in result.stdout.splitlines() if " note: " in line] == \
        [f"{ACC4_TOP:<10} note: {note}" for note in notes]
    for instance in module.instances:
        if instance.type == gates["DFF"]:
            assert instance.pins["RESET_B"] == "1'b1"
        elif instance.type == gates["DFFR"]:
            assert instance.pins["RESET_B"] == "reset_n"
    report = (out / "timing.log").read_text()
    assert "Warning" not in report and "Error" not in report


@pytest.mark.parametrize("old, new", [("_b35", "_b36"), ("_b36", "_b35")])
def test_reset_digit_that_disagrees_with_its_tie_fails(aged_registered, tmp_path, old, new):
    _, out = aged_registered
    text = (out / "mapped.v").read_text()
    wrong = re.sub(rf"({FLOP_CELL})(?:{old})?\b", rf"\g<1>{new}", text, count=1)
    assert wrong != text
    netlist = tmp_path / "wrong.v"
    netlist.write_text(wrong)
    with pytest.raises(StepError, match="RESET_B.*bin digit"):
        check_cells(netlist, ACC4_TOP, read_cells(aged_liberty()))


# ---------------------------------------------------------------------------
# Cell, tie and clock checks
# ---------------------------------------------------------------------------

def test_open_cout_is_accepted():
    cells = catalogue_cells(XOR_CELL)
    assert check_cells(CASES / "half_adder.v", "parity3", cells) == Counter({XOR_CELL: 2})


@pytest.mark.parametrize("pin", ["A", "B"])
def test_open_half_adder_input_fails(tmp_path, pin):
    netlist = tmp_path / "open.v"
    netlist.write_text(rewire((CASES / "half_adder.v").read_text(), "_2_", pin, ""))
    with pytest.raises(StepError, match=rf"_2_ \({XOR_CELL}\) leaves input {pin} open"):
        check_cells(netlist, "parity3", catalogue_cells(XOR_CELL))


@pytest.mark.parametrize("name, reset, message", [
    (f"{FLOP_CELL}_b35", "1'b1", "ties RESET_B to 1, but its bin digit is 5"),
    (f"{FLOP_CELL}_b36", "reset_n", "has RESET_B on a net, but its bin digit 6 is for a tied pin"),
    (f"{FLOP_CELL}_b30", "1'b1", "ties RESET_B to 1, but its bin digit is 0"),
])
def test_reset_tie_against_its_bin_digit(name, reset, message):
    instance = Instance(name, "_0_", {"CLK": "clock", "D": "d", "Q": "q", "RESET_B": reset})
    assert tie_mismatch(instance) == message


@pytest.mark.parametrize("name, reset", [(f"{FLOP_CELL}_b35", "reset_n"),
                                         (f"{FLOP_CELL}_b36", "1'b1"),
                                         (f"{FLOP_CELL}_b30", "1'b0")])
def test_reset_tie_that_matches_its_bin_digit_passes(name, reset):
    instance = Instance(name, "_0_", {"CLK": "clock", "D": "d", "Q": "q", "RESET_B": reset})
    assert tie_mismatch(instance) is None


def test_mux_places_a_not_beside_it():
    assert placed_cells(FRESH_GATES, Counter({"MUX2": 3, "NOT": 2, "DFF": 1, "DFFR": 2})) == \
        Counter({MUX_CELL: 3, NOR_CELL: 5, FLOP_CELL: 3})
    assert placed_cells(AGED_GATES, Counter({"MUX2": 1, "NOT": 1})) == \
        Counter({AGED_GATES["MUX2"]: 1, AGED_GATES["NOT"]: 2})
    with pytest.raises(StepError, match="the mapped gates place"):
        check_counts(Counter({NOR_CELL: 1}), Counter({NOR_CELL: 2}), "cmp4")
    with pytest.raises(StepError, match="the mapped gates place"):
        check_counts(Counter({NOR_CELL: 2}), Counter({NOR_CELL: 1}), "cmp4")


@pytest.mark.parametrize("gate, cell, message", [
    ("DFF", NOR_CELL, f"cell {NOR_CELL} chosen for DFF has pins"),
    ("NOT", FLOP_CELL, f"cell {FLOP_CELL} chosen for NOT has pins"),
    ("XOR2", MUX_CELL, f"cell {MUX_CELL} chosen for XOR2 has pins"),
])
def test_use_on_a_cell_with_other_pins_fails(gate, cell, message):
    cells = catalogue_cells(NAND_CELL, NOR_CELL, XOR_CELL, MUX_CELL, FLOP_CELL)
    with pytest.raises(StepError, match=message):
        check_gates({**FRESH_GATES, gate: cell}, cells)


def test_flip_flop_use_needs_the_rising_edge_of_clk():
    cells = catalogue_cells(NAND_CELL, NOR_CELL, XOR_CELL, MUX_CELL, FLOP_CELL)
    check_gates(FRESH_GATES, cells)
    falling = Cell(FLOP_CELL, None, cells[FLOP_CELL].pins, "CLK", rising=False)
    with pytest.raises(StepError, match="is not a flip-flop on the rising edge of CLK"):
        check_gates(FRESH_GATES, {**cells, FLOP_CELL: falling})
    plain = Cell(FLOP_CELL, None, cells[FLOP_CELL].pins)
    with pytest.raises(StepError, match="is not a flip-flop on the rising edge of CLK"):
        check_gates(FRESH_GATES, {**cells, FLOP_CELL: plain})


def test_gate_use_on_a_flip_flop_fails():
    cells = catalogue_cells(NAND_CELL, NOR_CELL)
    clocked = Cell(NOR_CELL, None, cells[NOR_CELL].pins, "A")
    with pytest.raises(StepError, match=f"cell {NOR_CELL} chosen for NOR2 is a flip-flop"):
        check_gates(BASE_GATES, {**cells, NOR_CELL: clocked})


def test_clock_is_the_one_clock_port():
    cells = catalogue_cells(FLOP_CELL, NOR_CELL)
    assert find_clock(CASES / "half_adder.v", "parity3", catalogue_cells(XOR_CELL)) is None
    with pytest.raises(StepError, match=r"clocked by 2 nets \(clock, strobe\)"):
        find_clock(CASES / "two_clocks.v", "pair", cells)
    with pytest.raises(StepError, match="clock net gated is not an input port of pair"):
        find_clock(CASES / "gated_clock.v", "pair", cells)


# ---------------------------------------------------------------------------
# Mapping, cell and timing checks
# ---------------------------------------------------------------------------

def test_register_without_a_flip_flop_use_fails_the_mapping(tmp_path):
    with pytest.raises(StepError, match=r"no given use places: \$_DFF_P_ 1"):
        synthesise(CASES / "register.v", "register", base_liberty(), BASE_GATES, tmp_path)


def test_latch_fails_the_mapping(tmp_path):
    with pytest.raises(StepError, match="Yosys failed to map .*D latches are not supported"):
        synthesise(CASES / "latch.v", "latch", fresh_liberty(), FRESH_GATES, tmp_path)


def test_garbled_design_fails_the_mapping(tmp_path):
    with pytest.raises(StepError, match="Yosys failed to map .*garbled.v"):
        synthesise(CASES / "garbled.v", "garbled", base_liberty(), BASE_GATES, tmp_path)


def test_cell_outside_the_libraries_fails():
    with pytest.raises(StepError, match="sky130_fd_sc_hd__nand2_1.*not defined"):
        check_cells(CASES / "foreign_cell.v", "cmp4", read_cells(base_liberty()))


def test_internal_cell_fails():
    with pytest.raises(StepError, match=r"internal Yosys cell .*\$_NAND_"):
        check_cells(CASES / "internal_cell.v", "cmp4", read_cells(base_liberty()))


def test_unconstrained_endpoint_fails_the_timing():
    with pytest.raises(StepError, match="OpenSTA reported: .*1 unconstrained endpoint"):
        time_netlist(CASES / "open_output.v", "cmp4", base_liberty())


def test_cell_outside_the_libraries_fails_the_timing():
    with pytest.raises(StepError, match="OpenSTA reported: .*sky130_fd_sc_hd__nand2_1 not found"):
        time_netlist(CASES / "foreign_cell.v", "cmp4", base_liberty())


def test_cell_outside_the_libraries_fails_the_proof():
    with pytest.raises(StepError, match="mapping: cmp4: Yosys could not run the proof"):
        prove(CMP4, "cmp4", CASES / "foreign_cell.v", base_liberty())


# ---------------------------------------------------------------------------
# Missing and garbled inputs, missing tools
# ---------------------------------------------------------------------------

def test_missing_liberty_file_is_named(tmp_path):
    missing = tmp_path / "sky130_fd_sc_hd__nor3_4_gone.lib"
    out = tmp_path / "out"
    with pytest.raises(StepError, match=f"Liberty file {re.escape(str(missing))} is missing"):
        map_design(CMP4, "cmp4", [base_liberty()[0], missing], BASE_GATES, out)
    assert not out.exists()


def test_garbled_liberty_file_is_named(tmp_path):
    text = base_liberty()[1].read_text()
    garbled = tmp_path / f"{NOR_CELL}.lib"
    garbled.write_text(text[:len(text) // 2])
    out = tmp_path / "out"
    with pytest.raises(StepError, match=f"cannot read Liberty file {re.escape(str(garbled))}"):
        map_design(CMP4, "cmp4", [base_liberty()[0], garbled], BASE_GATES, out)
    assert not out.exists()


def test_missing_design_is_named(tmp_path):
    missing = tmp_path / "gone.v"
    out = tmp_path / "out"
    with pytest.raises(StepError, match=f"design {re.escape(str(missing))} is missing"):
        map_design(missing, "gone", base_liberty(), BASE_GATES, out)
    assert not out.exists()


def test_gate_on_a_cell_with_other_pins_fails(tmp_path):
    gates = {**BASE_GATES, "NAND2": NOR_CELL}
    with pytest.raises(StepError, match=f"cell {NOR_CELL} chosen for NAND2 has pins"):
        map_design(CMP4, "cmp4", base_liberty(), gates, tmp_path / "out")


@pytest.mark.parametrize("name", ["yosys", "sta"])
def test_missing_tool_is_named(name, tmp_path, monkeypatch):
    # a PATH that holds the other tool only
    tools = tmp_path / "bin"
    tools.mkdir()
    for other in ("yosys", "sta"):
        if other != name:
            (tools / other).symlink_to(shutil.which(other))
    monkeypatch.setenv("PATH", str(tools))
    out = tmp_path / "out"
    with pytest.raises(StepError, match=f"mapping: acc4: .*'{name}'"):
        map_design(ACC4, ACC4_TOP, fresh_liberty(), FRESH_GATES, out)
    assert not out.exists()

    result = subprocess.run([sys.executable, "-m", "egret.mapping", "--fresh", "--out", str(out)],
                            env={**os.environ, "PATH": str(tools), "PYTHONPATH": str(paths.ROOT)},
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert f"'{name}'" in result.stderr


# ---------------------------------------------------------------------------
# Arcs of the fresh cell
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("gate, cell, pair", [
    ("NAND2", NAND_CELL, ("A1", "Y")),
    ("NAND2", NAND_CELL, ("A2", "Y")),
    ("NOR2", NOR_CELL, ("B", "Y")),
    ("DFFR", FLOP_CELL, ("RESET_B", "Q")),
    ("DFF", FLOP_CELL, ("CLK", "Q")),
])
def test_cell_without_an_arc_of_its_fresh_cell_fails(gate, cell, pair):
    cells = catalogue_cells(NAND_CELL, NOR_CELL, FLOP_CELL)
    cells[cell] = dataclasses.replace(cells[cell], arcs=cells[cell].arcs - {pair})
    gates = {**BASE_GATES, gate: cell}
    with pytest.raises(StepError, match=f"chosen for {gate} has no timing arc {pair[0]} to {pair[1]} of its fresh"):
        check_gates(gates, cells)


@pytest.mark.parametrize("gate, cell, pair", [
    ("NAND2", NAND_CELL, ("B1_N", "Y")),
    ("NOT", NOR_CELL, ("C", "Y")),
    ("DFF", FLOP_CELL, ("RESET_B", "Q")),
])
def test_arc_from_a_tied_input_may_be_missing(gate, cell, pair):
    cells = catalogue_cells(NAND_CELL, NOR_CELL, FLOP_CELL)
    cells[cell] = dataclasses.replace(cells[cell], arcs=cells[cell].arcs - {pair})
    only = {gate: cell, **{other: BASE_GATES[other] for other in REQUIRED if other != gate}}
    if gate == "NOT":
        # NOR2 times C on nor3_4, so it takes another copy of the cell
        copy = f"{NOR_CELL}_b330"
        cells[copy] = dataclasses.replace(catalogue_cells(NOR_CELL)[NOR_CELL], name=copy)
        only["NOR2"] = copy
    check_gates(only, cells)


def test_uses_tie_what_the_techmap_ties():
    text = (paths.TCL / "techmap_gates.v").read_text()
    for gate in ("NAND2", "NOR2", "NOT"):
        module = text[text.index(f"`EGRET_{gate} _TECHMAP_REPLACE_"):].split(";")[0]
        tied = tuple(pin for pin, value in re.findall(r"\.(\w+)\((1'b[01])\)", module))
        assert tied == mapping.USES[gate].tied, gate
    module = text[text.index("`EGRET_XOR2 _TECHMAP_REPLACE_"):].split(";")[0]
    assert "COUT" not in module and mapping.USES["XOR2"].open == ("COUT",)


def test_liberty_arcs_are_read_per_output():
    cells = read_cells([paths.committed_liberty("tt", NAND_CELL), paths.committed_liberty("tt", FLOP_CELL)])
    assert cells[NAND_CELL].arcs == {("A1", "Y"), ("A2", "Y"), ("B1_N", "Y")}
    assert cells[FLOP_CELL].arcs == {("CLK", "Q"), ("RESET_B", "Q")}


def _record(folder, name, pairs):
    record = folder / "tt" / mapping.LAW / "delta" / f"{name}.json"
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text(json.dumps({"bin": name, "corner": "tt", "law": mapping.LAW,
                                  "left_out": [{"related_pin": related, "pin": pin, "table": "cell_rise",
                                                "error_ps": 0.6, "limit_ps": 0.5} for related, pin in pairs]}))
    return record


def _records(folder, **pairs):
    """A record of every bin of the aged mapping, with the pairs given per gate."""
    for gate, name in AGED_GATES.items():
        _record(folder, name, pairs.get(gate, []))


def test_use_whose_bin_leaves_an_arc_out_takes_the_fresh_cell(tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "LIB", tmp_path)
    _records(tmp_path, NAND2=[("A1", "Y")], NOT=[("C", "Y")])
    gates, notes = mapping.aged_gates()
    assert gates == {**AGED_GATES, "NAND2": FRESH_GATES["NAND2"]}
    assert notes == [f"NAND2 on fresh {FRESH_GATES['NAND2']}, because the ageing-shift record of "
                     f"{AGED_GATES['NAND2']} leaves out A1 to Y",
                     f"NOT on {AGED_GATES['NOT']}, whose ageing-shift record leaves out C to Y, untimed in "
                     f"this use"]
    assert paths.committed_liberty("tt", FRESH_GATES["NAND2"]) in mapping.aged_liberty()


@pytest.mark.parametrize("text", ["{", "{\"bin\": \"x\"}", "{\"left_out\": [{\"pin\": \"Y\"}]}"])
def test_garbled_record_fails(tmp_path, monkeypatch, text):
    monkeypatch.setattr(paths, "LIB", tmp_path)
    _records(tmp_path)
    _record(tmp_path, AGED_GATES["NOR2"], []).write_text(text)
    with pytest.raises(StepError, match="garbled"):
        mapping.aged_gates()


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "LIB", tmp_path)
    _records(tmp_path)
    (tmp_path / "tt" / mapping.LAW / "delta" / f"{AGED_GATES['NOR2']}.json").unlink()
    with pytest.raises(StepError, match=f"record .*{AGED_GATES['NOR2']}.json is missing"):
        mapping.aged_gates()
