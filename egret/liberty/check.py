# ---------------------------------------------------------------------------
# check.py  Combinational timing groups against each cell's function
# ---------------------------------------------------------------------------

import argparse
from collections import Counter
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString

from egret import cells
from egret.aged import delta
from egret.errors import EgretError, StepError
from egret.paths import shown
from egret.stress import levels

HALVES         = ("positive_unate", "negative_unate")
COMBINATIONAL  = "combinational"
NO_SENSE       = "no timing_sense"


def _text(value):
    return value.value if isinstance(value, EscapedString) else value


def _cell_name(cell_group):
    return str(_text(cell_group.args[0])) if cell_group.args else "(unnamed cell)"


def base_cell(name):
    """Catalogue cell of a Liberty cell name; an aged bin is CELL_bCODE."""
    if name in cells.CATALOGUE:
        return cells.CATALOGUE[name]
    base, _ = levels.parse_aged_name(name)
    return cells.get(base)


def expected_groups(cell):
    """Senses of the combinational groups each pin pair must have, as {(related, pin): Counter}.

    A sequential cell has none, because its own groups are clocked, clear
    or checks.
    """
    if cell.notes == "sequential":
        return {}, {}
    found, senses = {}, {}
    for pair, (sense, _) in cells.senses(cell).items():
        senses[pair] = sense
        found[pair] = Counter(HALVES if sense == "non_unate" else (sense,))
    return found, senses


def found_groups(cell_group, every=False):
    """Senses of the combinational timing groups of a Liberty cell, as {(related, pin): [sense, ...]}.

    With every the groups of other timing types are counted as well, under their timing_type.
    """
    found = {}
    for pin_group in cell_group.get_groups("pin"):
        for pin in (str(_text(argument)) for argument in pin_group.args):
            for timing in pin_group.get_groups("timing"):
                # combinational is the Liberty default timing_type
                kind = _text(timing.get("timing_type", COMBINATIONAL))
                if kind != COMBINATIONAL and not every:
                    continue
                sense = _text(timing.get("timing_sense", NO_SENSE)) if kind == COMBINATIONAL else kind
                for related in str(_text(timing.get("related_pin", ""))).split() or ["(none)"]:
                    found.setdefault((related, pin), []).append(str(sense))
    return found


def _counted(senses):
    if not senses:
        return "no combinational group"
    return ", ".join(f"{count} {sense}" for sense, count in sorted(Counter(senses).items()))


def _plural(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else "s")


def left_out(path, name):
    """Pin pairs that a bin's ageing-shift record beside the Liberty file leaves out, and a fault line.

    The record is lib/CORNER/LAW/delta/BIN.json for lib/CORNER/LAW/BIN.lib, and
    a bin without one or with a garbled one is a fault. A name that is not a
    bin has its own fault.
    """
    try:
        levels.parse_aged_name(name)
    except EgretError:
        return set(), None
    try:
        data = delta.load_record(Path(path).parent / delta.RECORDS / f"{name}.json", name)
    except StepError as error:
        return set(), f"{name}: {error.message}"
    return delta.record_pairs(data), None


def judge_cell(cell_group, omitted=frozenset()):
    """Fault lines of one Liberty cell and the number of combinational groups read.

    omitted holds the pin pairs that the bin's ageing-shift record leaves out,
    which must be absent. The count is None for a cell that is not judged
    because it is not known.
    """
    name = _cell_name(cell_group)
    try:
        cell = base_cell(name)
        expected, senses = expected_groups(cell)
    except EgretError as error:
        return [f"{name}: neither a cell of the catalogue nor a stress bin of one ({error})"], None

    found = found_groups(cell_group)
    timed = found_groups(cell_group, every=True)
    faults = []
    for pair in sorted(omitted):
        if pair in timed:
            faults.append(f"{name}: {pair[0]} to {pair[1]} is left out by the ageing-shift record and still "
                          f"has {_counted(timed[pair])}")
        elif pair not in expected and cell.notes != "sequential":
            faults.append(f"{name}: the ageing-shift record leaves out {pair[0]} to {pair[1]}, "
                          f"which is no arc of {cell.name}")
    for pair, wanted in expected.items():
        if pair in omitted:
            continue
        present = found.get(pair, [])
        if Counter(present) == wanted:
            continue
        related, pin = pair
        if senses[pair] == "non_unate":
            needs = "exactly one positive_unate and one negative_unate group"
        else:
            needs = f"exactly one {senses[pair]} group"
        faults.append(f"{name}: {related} to {pin} is {senses[pair]} and needs {needs}, "
                      f"found {_counted(present)}")
    for pair in sorted(set(found) - set(expected)):
        related, pin = pair
        faults.append(f"{name}: {related} to {pin} is no arc of {cell.name}, "
                      f"found {_counted(found[pair])}")
    return faults, sum(len(present) for present in found.values())


def judge_file(path):
    """Report lines of one Liberty file, each cell line followed by its faults, and the fault count."""
    label = shown(path)
    try:
        library = parse_liberty(Path(path).read_text(encoding="utf-8"))
    except OSError as error:
        return [f"FAULT {label}: cannot read: {error.strerror or error}"], 1
    except (UnicodeDecodeError, LibertyParserError) as error:
        reason = (str(error).splitlines() or [type(error).__name__])[0]
        return [f"FAULT {label}: not readable as Liberty: {reason}"], 1
    if library.group_name != "library":
        return [f"FAULT {label}: holds a {library.group_name} group, not a library"], 1
    cell_groups = library.get_groups("cell")
    if not cell_groups:
        return [f"FAULT {label}: holds no cell"], 1

    lines, count = [], 0
    for cell_group in cell_groups:
        omitted, garbled = left_out(path, _cell_name(cell_group))
        faults, groups = judge_cell(cell_group, omitted)
        if garbled:
            faults.insert(0, garbled)
        if groups is not None:
            verdict = _plural(len(faults), "fault") if faults else "pass"
            out = "".join(f", {related} to {pin} left out" for related, pin in sorted(omitted))
            lines.append(f"{label}: {_cell_name(cell_group)}: {_plural(groups, 'combinational group')}{out}, "
                         f"{verdict}")
        lines += [f"FAULT {label}: {fault}" for fault in faults]
        count += len(faults)
    return lines, count


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m egret.liberty.check",
        description="Check that every pin pair of each cell has exactly the combinational timing "
                    "groups its function calls for: one of its sense, or for a non-unate pair one "
                    "positive_unate and one negative_unate group.")
    parser.add_argument("files", nargs="+", help="Liberty files")
    arguments = parser.parse_args(argv)

    faults = 0
    for path in arguments.files:
        lines, count = judge_file(path)
        print("\n".join(lines), flush=True)
        faults += count
    return 1 if faults else 0


if __name__ == "__main__":
    raise SystemExit(main())
