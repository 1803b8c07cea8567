# ---------------------------------------------------------------------------
# check.py  Combinational timing groups against each cell's function
# ---------------------------------------------------------------------------

import argparse
from collections import Counter
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString

from egret import cells
from egret.errors import EgretError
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


def found_groups(cell_group):
    """Senses of the combinational timing groups of a Liberty cell, as {(related, pin): [sense, ...]}."""
    found = {}
    for pin_group in cell_group.get_groups("pin"):
        for pin in (str(_text(argument)) for argument in pin_group.args):
            for timing in pin_group.get_groups("timing"):
                # combinational is the Liberty default timing_type
                kind = _text(timing.get("timing_type", COMBINATIONAL))
                if kind != COMBINATIONAL:
                    continue
                sense = _text(timing.get("timing_sense", NO_SENSE))
                for related in str(_text(timing.get("related_pin", ""))).split() or ["(none)"]:
                    found.setdefault((related, pin), []).append(str(sense))
    return found


def _counted(senses):
    if not senses:
        return "no combinational group"
    return ", ".join(f"{count} {sense}" for sense, count in sorted(Counter(senses).items()))


def _plural(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else "s")


def judge_cell(cell_group):
    """Fault lines of one Liberty cell and the number of combinational groups read.

    The count is None for a cell that is not judged because it is not known.
    """
    name = _cell_name(cell_group)
    try:
        cell = base_cell(name)
        expected, senses = expected_groups(cell)
    except EgretError as error:
        return [f"{name}: neither a cell of the catalogue nor a stress bin of one ({error})"], None

    found = found_groups(cell_group)
    faults = []
    for pair, wanted in expected.items():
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
        faults, groups = judge_cell(cell_group)
        if groups is not None:
            verdict = _plural(len(faults), "fault") if faults else "pass"
            lines.append(f"{label}: {_cell_name(cell_group)}: {_plural(groups, 'combinational group')}, "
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
