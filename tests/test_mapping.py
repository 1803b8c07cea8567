# ---------------------------------------------------------------------------
# test_mapping.py  Tests of the design mapping, proof and timing
# ---------------------------------------------------------------------------

import itertools
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from egret import mapping, paths
from egret.cells import evaluate
from egret.errors import StepError
from egret.mapping import (FRESH_GATES, check_cells, constant, fresh_liberty, map_design,
                           prove, read_cells, read_netlist, synthesise, time_netlist)
from egret.mapping.__main__ import main

CASES = Path(__file__).parent / "cases" / "mapping"
DESIGN = mapping.DESIGN
TOP = "cmp4"
NAND_CELL = "sky130_fd_sc_hd__a21boi_1"
NOR_CELL = "sky130_fd_sc_hd__nor3_4"
INPUTS = [f"{bus}[{bit}]" for bus in "ab" for bit in range(4)]
OUTPUTS = ("gt", "eq", "lt", "parity")

AGED = {
    "NAND2": (NAND_CELL, "sky130_fd_sc_hd__a21boi_1_b336"),
    "NOR2":  (NOR_CELL,  "sky130_fd_sc_hd__nor3_4_b330"),
    "NOT":   (NOR_CELL,  "sky130_fd_sc_hd__nor3_4_b300"),
}


# ---------------------------------------------------------------------------
# Netlist model
# ---------------------------------------------------------------------------

def functions(libraries):
    """Output function of every cell, straight from the Liberty files."""
    found = {}
    for library in libraries:
        for cell in parse_liberty(Path(library).read_text()).get_groups("cell"):
            for pin in cell.get_groups("pin"):
                if "function" in [attribute.name for attribute in pin.attributes]:
                    found[cell.args[0].value] = pin["function"].value
    return found


def ordered(module):
    """Instances in evaluation order, or None for a combinational loop."""
    driven = {instance.pins["Y"] for instance in module.instances}
    ready = set(INPUTS)
    pending = list(module.instances)
    order = []
    while pending:
        progress = [instance for instance in pending
                    if all(constant(net) is not None or net in ready or net not in driven
                           for pin, net in instance.pins.items() if pin != "Y")]
        if not progress:
            return None
        for instance in progress:
            order.append(instance)
            ready.add(instance.pins["Y"])
            pending.remove(instance)
    return order


def simulate(module, order, cell_functions):
    """Output values for every input vector, by evaluating the cell functions."""
    rows = []
    for bits in itertools.product((0, 1), repeat=len(INPUTS)):
        values = dict(zip(INPUTS, bits))
        for instance in order:
            pins = {pin: constant(net) if constant(net) is not None else values[net]
                    for pin, net in instance.pins.items() if pin != "Y"}
            values[instance.pins["Y"]] = int(evaluate(cell_functions[instance.type], pins))
        for target, source in module.assigns:
            values[target] = values[source]
        rows.append(tuple(values[name] for name in OUTPUTS))
    return rows


def reference():
    rows = []
    for bits in itertools.product((0, 1), repeat=len(INPUTS)):
        values = dict(zip(INPUTS, bits))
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


def top_module(path):
    return read_netlist(Path(path).read_text())[TOP]


# ---------------------------------------------------------------------------
# Fresh mapping of cmp4
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    out = tmp_path_factory.mktemp("design") / "fresh"
    return map_design(DESIGN, TOP, fresh_liberty(), FRESH_GATES, out)


def test_fresh_mapping_passes_every_step(fresh):
    assert [line.split()[1] for line in fresh.lines] == ["map", "cells", "proof", "timing"]
    assert all(line.split()[2] == "ok" for line in fresh.lines)
    assert set(fresh.cells) == {NAND_CELL, NOR_CELL}
    assert sum(fresh.cells.values()) == sum(fresh.gates.values())
    assert 0 < fresh.timing.arrival < 2.0
    assert fresh.timing.endpoint in OUTPUTS
    for name in ("mapped.v", "map.log", "proof.log", "timing.log", "steps.txt"):
        assert (fresh.out / name).is_file()


def test_fresh_mapping_ties(fresh):
    module = top_module(fresh.out / "mapped.v")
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
    assert uses == dict(fresh.gates)


def test_fresh_mapping_matches_the_comparator(fresh):
    module = top_module(fresh.out / "mapped.v")
    order = ordered(module)
    assert order is not None
    assert simulate(module, order, functions(fresh_liberty())) == reference()


def test_proof_passes_on_the_mapped_netlist(fresh):
    prove(DESIGN, TOP, fresh.out / "mapped.v", fresh_liberty())


def test_timing_of_the_mapped_netlist_is_clean(fresh):
    timing = time_netlist(fresh.out / "mapped.v", TOP, fresh_liberty())
    assert timing == fresh.timing
    report = (fresh.out / "timing.log").read_text()
    assert "Warning" not in report and "Error" not in report
    assert "slack (MET)" in report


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


def test_fresh_takes_no_library_options(capsys):
    with pytest.raises(SystemExit) as caught:
        main(["--fresh", "--lib", str(fresh_liberty()[0])])
    assert caught.value.code == 2
    assert "--fresh" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Broken netlists fail the proof
# ---------------------------------------------------------------------------

def test_flipped_tie_fails_the_proof(fresh, tmp_path):
    text = (fresh.out / "mapped.v").read_text()
    first = next(instance for instance in top_module(fresh.out / "mapped.v").instances
                 if instance.type == NAND_CELL)
    broken = tmp_path / "flipped.v"
    broken.write_text(rewire(text, first.name, "B1_N", "1'b0"))

    module = top_module(broken)
    assert simulate(module, ordered(module), functions(fresh_liberty())) != reference()
    with pytest.raises(StepError, match="differs from the RTL"):
        prove(DESIGN, TOP, broken, fresh_liberty())


def test_swapped_inputs_fail_the_proof(fresh, tmp_path):
    text = (fresh.out / "mapped.v").read_text()
    gates = [instance for instance in top_module(fresh.out / "mapped.v").instances
             if instance.type == NAND_CELL]
    cell_functions = functions(fresh_liberty())
    broken = tmp_path / "swapped.v"

    # the first pair whose swap changes an output and makes no loop
    for first, second in itertools.combinations(gates, 2):
        if first.pins["A1"] == second.pins["A1"]:
            continue
        swapped = rewire(text, first.name, "A1", second.pins["A1"])
        swapped = rewire(swapped, second.name, "A1", first.pins["A1"])
        broken.write_text(swapped)
        module = top_module(broken)
        order = ordered(module)
        if order is not None and simulate(module, order, cell_functions) != reference():
            break
    else:
        pytest.fail("no swap of two NAND2 inputs changes the comparator")

    with pytest.raises(StepError, match="differs from the RTL"):
        prove(DESIGN, TOP, broken, fresh_liberty())


# ---------------------------------------------------------------------------
# Mapping, cell and timing checks
# ---------------------------------------------------------------------------

def test_gate_left_by_abc_fails_the_mapping(tmp_path):
    with pytest.raises(StepError, match=r"gate types other than NAND, NOR and NOT: \$_DFF_P_ 1"):
        synthesise(CASES / "register.v", "register", fresh_liberty(), FRESH_GATES, tmp_path)


def test_cell_outside_the_libraries_fails():
    with pytest.raises(StepError, match="sky130_fd_sc_hd__nand2_1.*not defined"):
        check_cells(CASES / "foreign_cell.v", TOP, read_cells(fresh_liberty()))


def test_internal_cell_fails():
    with pytest.raises(StepError, match=r"internal Yosys cell .*\$_NAND_"):
        check_cells(CASES / "internal_cell.v", TOP, read_cells(fresh_liberty()))


def test_unconstrained_endpoint_fails_the_timing():
    with pytest.raises(StepError, match="OpenSTA reported: .*1 unconstrained endpoint"):
        time_netlist(CASES / "open_output.v", TOP, fresh_liberty())


def test_cell_outside_the_libraries_fails_the_timing():
    with pytest.raises(StepError, match="OpenSTA reported: .*sky130_fd_sc_hd__nand2_1 not found"):
        time_netlist(CASES / "foreign_cell.v", TOP, fresh_liberty())


def test_cell_outside_the_libraries_fails_the_proof():
    with pytest.raises(StepError, match="mapping: cmp4: Yosys could not run the proof"):
        prove(DESIGN, TOP, CASES / "foreign_cell.v", fresh_liberty())


# ---------------------------------------------------------------------------
# Missing inputs and tools
# ---------------------------------------------------------------------------

def test_missing_liberty_file_is_named(tmp_path):
    missing = tmp_path / "sky130_fd_sc_hd__nor3_4_gone.lib"
    out = tmp_path / "out"
    with pytest.raises(StepError, match=f"Liberty file {re.escape(str(missing))} is missing"):
        map_design(DESIGN, TOP, [fresh_liberty()[0], missing], FRESH_GATES, out)
    assert not out.exists()


def test_gate_on_a_cell_with_other_pins_fails(tmp_path):
    gates = {**FRESH_GATES, "NAND2": NOR_CELL}
    with pytest.raises(StepError, match=f"cell {NOR_CELL} chosen for NAND2 has pins"):
        map_design(DESIGN, TOP, fresh_liberty(), gates, tmp_path / "out")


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
    with pytest.raises(StepError, match=f"mapping: cmp4: .*'{name}'"):
        map_design(DESIGN, TOP, fresh_liberty(), FRESH_GATES, out)
    assert not out.exists()

    result = subprocess.run([sys.executable, "-m", "egret.mapping", "--fresh", "--out", str(out)],
                            env={**os.environ, "PATH": str(tools), "PYTHONPATH": str(paths.ROOT)},
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert f"'{name}'" in result.stderr


# ---------------------------------------------------------------------------
# Renamed cells, as the aged library will hold them
# ---------------------------------------------------------------------------

@pytest.fixture
def renamed(tmp_path):
    folder = tmp_path / "aged"
    folder.mkdir()
    files = []
    for fresh_cell, aged_cell in AGED.values():
        text = paths.committed_liberty("tt", fresh_cell).read_text()
        assert text.count(f'cell ("{fresh_cell}")') == 1
        path = folder / f"{aged_cell}.lib"
        path.write_text(text.replace(fresh_cell, aged_cell))
        files.append(path)
    return files


def map_renamed(renamed, out):
    """Map cmp4 onto the renamed libraries through the command line."""
    arguments = ["--out", str(out)]
    for library in renamed:
        arguments += ["--lib", str(library)]
    for gate, (_, aged_cell) in AGED.items():
        arguments += ["--gate", f"{gate}={aged_cell}"]
    result = subprocess.run([sys.executable, "-m", "egret.mapping", *arguments],
                            env={**os.environ, "PYTHONPATH": str(paths.ROOT)},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result


def test_renamed_cells_map_prove_and_time(renamed, tmp_path):
    out = tmp_path / "design" / "aged"
    result = map_renamed(renamed, out)
    assert [line.split()[1] for line in result.stdout.splitlines()] == \
        ["map", "cells", "proof", "timing"]

    module = top_module(out / "mapped.v")
    used = {instance.type for instance in module.instances}
    assert used == {aged_cell for _, aged_cell in AGED.values()}
    for instance in module.instances:
        if instance.type.endswith("_b300"):
            assert instance.pins["B"] == instance.pins["C"] == "1'b0"
        elif instance.type.endswith("_b330"):
            assert instance.pins["C"] == "1'b0" and constant(instance.pins["B"]) is None
        else:
            assert instance.pins["B1_N"] == "1'b1"
    report = (out / "timing.log").read_text()
    assert "Warning" not in report and "Error" not in report


@pytest.mark.parametrize("swap", [("_b300", "_b330"), ("_b330", "_b300"), ("_b336", "_b006")])
def test_bin_whose_digits_disagree_with_its_ties_fails(renamed, tmp_path, swap):
    out = tmp_path / "design" / "aged"
    map_renamed(renamed, out)
    text = (out / "mapped.v").read_text()
    old, new = swap
    wrong = re.sub(rf"(sky130_fd_sc_hd__\w+){old}\b", rf"\g<1>{new}", text, count=1)
    assert wrong != text
    netlist = tmp_path / "wrong.v"
    netlist.write_text(wrong)
    extra = [] if any(path.stem.endswith(new) for path in renamed) else [_renamed_extra(tmp_path, new)]
    cells = mapping.read_cells(renamed + extra)
    with pytest.raises(StepError, match="bin digit"):
        mapping.check_cells(netlist, "cmp4", cells)


def _renamed_extra(tmp_path, suffix):
    """One more renamed copy, so the wrong bin is a known cell."""
    fresh_cell = "sky130_fd_sc_hd__a21boi_1" if suffix in ("_b336", "_b006") else "sky130_fd_sc_hd__nor3_4"
    path = tmp_path / f"extra{suffix}.lib"
    text = paths.committed_liberty("tt", fresh_cell).read_text()
    path.write_text(text.replace(fresh_cell, fresh_cell + suffix))
    return path


def test_failed_step_places_nothing(renamed, tmp_path):
    # fresh cell names against the renamed libraries
    out = tmp_path / "design" / "aged"
    with pytest.raises(StepError, match=f"cell {NAND_CELL} chosen for NAND2 is not defined"):
        map_design(DESIGN, TOP, renamed, FRESH_GATES, out)
    assert not out.exists()


def test_failed_proof_places_nothing(renamed, tmp_path, monkeypatch):
    out = tmp_path / "design" / "aged"
    out.mkdir(parents=True)
    (out / "mapped.v").write_text("earlier run\n")
    gates = {gate: aged_cell for gate, (_, aged_cell) in AGED.items()}

    def failing(*arguments, **options):
        raise StepError("mapping", TOP, "proof refused")

    monkeypatch.setattr(mapping, "prove", failing)
    lines = []
    with pytest.raises(StepError, match="proof refused"):
        map_design(DESIGN, TOP, renamed, gates, out, report=lines.append)
    assert [line.split()[1:3] for line in lines] == [["map", "ok"], ["cells", "ok"], ["proof", "FAIL"]]
    assert (out / "mapped.v").read_text() == "earlier run\n"
    assert sorted(path.name for path in out.parent.iterdir()) == ["aged"]
