# ---------------------------------------------------------------------------
# levels.py  Stress levels, binning and bin codes
# ---------------------------------------------------------------------------

import re

from egret import cells
from egret.errors import EgretError
from egret.stress.law import KINDS, check_probability

LEVELS = {
    0: 0.0,
    1: 0.03,
    2: 0.15,
    3: 0.5,
    4: 0.85,
    5: 0.97,
    6: 1.0,
}
CONSTANT_DIGITS = (0, 6)
INNER_DIGITS    = (1, 2, 3, 4, 5)

# free-running clocks, left out of the bin code
FREE_CLOCKS = {"sky130_fd_sc_hd__dfrtp_1": "CLK"}
CLOCK_P     = 0.5

_AGED_NAME = re.compile(r"(?P<cell>.+)_b(?P<code>[0-9]+)")


def level_of(digit):
    if isinstance(digit, bool) or not isinstance(digit, int) or digit not in LEVELS:
        raise EgretError(f"stress level {digit!r} is not a digit from 0 to 6")
    return LEVELS[digit]


# ---------------------------------------------------------------------------
# Binning
# ---------------------------------------------------------------------------

def distance(p, digit, table):
    """Larger of the pfet and nfet shift differences between p and a level, in mV."""
    level = level_of(digit)
    return max(abs(table.shift(kind, p) - table.shift(kind, level)) for kind in KINDS)


def nearest_level(p, table, digits=INNER_DIGITS):
    # Ties go to the lower digit, so the choice does not depend on the order
    # in which the levels are examined.
    return min(((digit, distance(p, digit, table)) for digit in digits),
               key=lambda pair: (pair[1], pair[0]))


def _check_toggling(p):
    check_probability(p, "stress level")
    if p in (0, 1):
        raise EgretError(f"stress level: a toggling net cannot have p = {p:g}")


def digit_for(p, toggles, table):
    if not toggles:
        check_probability(p, "stress level")
        if p == 0:
            return 0
        if p == 1:
            return 6
        raise EgretError(f"stress level: a constant net must have p = 0 or 1, not {p:g}")
    _check_toggling(p)
    return nearest_level(p, table)[0]


def binning_error(p, table):
    """Chosen digit of a toggling net and its distance to that level in mV."""
    _check_toggling(p)
    return nearest_level(p, table)


# ---------------------------------------------------------------------------
# Bin codes and aged cell names
# ---------------------------------------------------------------------------

def coded_pins(cell_name):
    cell = cells.get(cell_name)
    clock = FREE_CLOCKS.get(cell_name)
    return tuple(pin for pin in cell.inputs if pin != clock)


def bin_code(digits):
    digits = tuple(digits)
    for digit in digits:
        level_of(digit)
    return "b" + "".join(str(digit) for digit in digits)


def aged_name(cell, digits):
    digits = tuple(digits)
    pins = coded_pins(cell)
    if len(digits) != len(pins):
        raise EgretError(f"bin code of {cell}: {len(digits)} digits where pins "
                         f"{' '.join(pins)} need {len(pins)}")
    return f"{cell}_{bin_code(digits)}"


def parse_aged_name(name):
    match = _AGED_NAME.fullmatch(name)
    if not match:
        raise EgretError(f"aged cell name '{name}' does not end in a bin code such as _b336")
    cell = match["cell"]
    pins = coded_pins(cell)
    digits = tuple(int(character) for character in match["code"])
    if len(digits) != len(pins):
        raise EgretError(f"aged cell name '{name}': {len(digits)} digits where pins "
                         f"{' '.join(pins)} need {len(pins)}")
    for digit in digits:
        if digit not in LEVELS:
            raise EgretError(f"aged cell name '{name}': digit {digit} is not a stress level 0 to 6")
    return cell, digits
