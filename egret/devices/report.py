# ---------------------------------------------------------------------------
# report.py  Sections of reports/solver.rst
# ---------------------------------------------------------------------------

import os
import re
from pathlib import Path

from egret.errors import EgretError

TITLE = "egret-aging: device tables and solver"
SECTIONS = {
    1: "DC operating point",
    2: "Device tables",
    3: "Speed and memory",
}

_HEADING = re.compile(r"^(\d+) (.+)\n=+\n", re.M)


def header():
    rule = ".. " + "-" * 75
    return (f"{rule}\n.. solver.rst  Device tables, DC operating point and speed\n{rule}\n\n"
            f".. Each section is rewritten by the command that its run line names.\n\n"
            f"{'=' * 50}\n{TITLE}\n{'=' * 50}\n\n")


def heading(number):
    title = f"{number} {SECTIONS[number]}"
    return f"{title}\n{'=' * len(title)}\n"


def split(text):
    """{number: body} of a report written by this module; anything else fails."""
    if not text.startswith(header()):
        raise EgretError("the report does not begin with the solver report's header")
    rest = text[len(header()):]
    found = list(_HEADING.finditer(rest))
    numbers = [int(match.group(1)) for match in found]
    if numbers != sorted(SECTIONS) or any(match.group(2) != SECTIONS[int(match.group(1))] for match in found):
        raise EgretError(f"the report holds sections {numbers}, not {sorted(SECTIONS)} with their titles")
    if found[0].start() != 0:
        raise EgretError("the report holds text before its first section")
    bodies = {}
    for index, match in enumerate(found):
        end = found[index + 1].start() if index + 1 < len(found) else len(rest)
        bodies[int(match.group(1))] = rest[match.end():end]
    return bodies


def write_section(path, number, body):
    """Rewrite one section of the report, keeping the others; a missing report gets the others as not run."""
    if number not in SECTIONS:
        raise EgretError(f"no section {number} in the solver report")
    path = Path(path)
    if path.exists():
        bodies = split(path.read_text())
    else:
        bodies = {other: "\nNot run.\n\n" for other in SECTIONS}
    bodies[number] = "\n" + body.strip("\n") + "\n\n"
    text = header() + "".join(heading(other) + bodies[other] for other in sorted(SECTIONS))
    temporary = path.with_name(path.name + ".part")
    temporary.write_text(text.rstrip("\n") + "\n")
    os.replace(temporary, path)
