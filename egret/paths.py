# ---------------------------------------------------------------------------
# paths.py  Locations of sources and built files
# ---------------------------------------------------------------------------

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
DECKS = ROOT / "decks"
TCL = ROOT / "tcl"
LIB = ROOT / "lib"

VIEWS = ("c", "rc")
FRESH = "fresh"


def shown(path):
    """A path as reports and headers print it: from the repository root where it lies inside."""
    resolved = Path(path).resolve()
    return str(resolved.relative_to(ROOT)) if resolved.is_relative_to(ROOT) else str(path)


def extracted(view, cell, build=BUILD):
    return Path(build) / "extract" / view / f"{cell}.spice"


def tables(corner, view, law, cell, build=BUILD):
    """Measured tables; law is FRESH for the unaged cell."""
    return Path(build) / corner / view / law / "tables" / f"{cell}.json"


def aged_netlist(corner, view, law, aged_cell, build=BUILD):
    """Aged netlist of one bin; its gate probabilities and shifts sit beside it as .json."""
    if law == FRESH:
        raise ValueError("the fresh cell has no aged netlist")
    return Path(build) / corner / view / law / "aged" / f"{aged_cell}.spice"


def liberty(corner, view, law, cell, build=BUILD):
    if law == FRESH:
        return Path(build) / "lib" / corner / view / FRESH / f"{cell}.lib"
    return Path(build) / "lib" / corner / view / law / "aged" / f"{cell}.lib"


def runs(job, build=BUILD):
    return Path(build) / "runs" / job


def committed_liberty(corner, cell):
    return LIB / corner / FRESH / f"{cell}.lib"


def committed_tables(corner, cell):
    return LIB / corner / FRESH / f"{cell}.json"


def grids(corner):
    return LIB / corner / "grids.json"
