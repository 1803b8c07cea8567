# ---------------------------------------------------------------------------
# cells.py  Cell catalogue, logic functions and timing arcs
# ---------------------------------------------------------------------------

import itertools
import re
from dataclasses import dataclass, field

from egret.errors import EgretError


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: dict
    notes: str = ""
    power: tuple = ("VGND", "VNB", "VPB", "VPWR")


@dataclass(frozen=True)
class Arc:
    related_pin: str
    pin: str
    sense: str
    side_states: tuple = field(default=())
    split: bool = False

    @property
    def name(self):
        """Pin pair, with the sense for one half of a non-unate pair (S-Y/pos, S-Y/neg)."""
        pair = f"{self.related_pin}-{self.pin}"
        if self.split:
            return f"{pair}/{'pos' if self.sense == 'positive_unate' else 'neg'}"
        return pair


# Catalogue
# Functions are written in Liberty syntax; inputs are in Liberty pin order.

CATALOGUE = {
    "sky130_fd_sc_hd__a21boi_1": Cell(
        "sky130_fd_sc_hd__a21boi_1", ("A1", "A2", "B1_N"),
        {"Y": "(!A1&B1_N) | (!A2&B1_N)"}),
    "sky130_fd_sc_hd__nor3_4": Cell(
        "sky130_fd_sc_hd__nor3_4", ("A", "B", "C"),
        {"Y": "(!A&!B&!C)"}),
    "sky130_fd_sc_hd__mux2i_2": Cell(
        "sky130_fd_sc_hd__mux2i_2", ("A0", "A1", "S"),
        {"Y": "(!A0&!S) | (!A1&S)"}),
    "sky130_fd_sc_hd__ha_2": Cell(
        "sky130_fd_sc_hd__ha_2", ("A", "B"),
        {"COUT": "(A&B)", "SUM": "(A&!B) | (!A&B)"}),
    "sky130_fd_sc_hd__dfrtp_1": Cell(
        "sky130_fd_sc_hd__dfrtp_1", ("CLK", "D", "RESET_B"),
        {"Q": "IQ"}, notes="sequential"),
}

NAMES = tuple(CATALOGUE)


def get(name):
    try:
        return CATALOGUE[name]
    except KeyError:
        raise EgretError(f"unknown cell '{name}'") from None


def short(name):
    return name.split("__", 1)[-1]


# Liberty boolean functions
# Precedence, highest first: ! (or a trailing '), ^, & (or *), | (or +).

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*|[01])|(.))")


def _tokens(function):
    found = []
    for match in _TOKEN.finditer(function):
        name, symbol = match.groups()
        if name:
            found.append(name)
        elif symbol and symbol.strip():
            if symbol not in "!'^&*|+()":
                raise EgretError(f"cannot read '{symbol}' in function '{function}'")
            found.append(symbol)
    return found


def evaluate(function, values):
    """Value of a Liberty function for the given pin values."""
    tokens = _tokens(function)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        if position >= len(tokens):
            raise EgretError(f"cannot read function '{function}': it ends early")
        position += 1
        return tokens[position - 1]

    def either():
        value = both()
        while peek() in ("|", "+"):
            take()
            value = both() or value
        return value

    def both():
        value = parity()
        while peek() in ("&", "*"):
            take()
            value = parity() and value
        return value

    def parity():
        value = unary()
        while peek() == "^":
            take()
            value = unary() != value
        return value

    def unary():
        if peek() == "!":
            take()
            return not unary()
        token = take()
        if token == "(":
            value = either()
            if take() != ")":
                raise EgretError(f"cannot read function '{function}': unbalanced parentheses")
        elif token in ("0", "1"):
            value = token == "1"
        elif token[0].isalpha() or token[0] == "_":
            if token not in values:
                raise EgretError(f"function '{function}' names unknown pin {token}")
            value = bool(values[token])
        else:
            raise EgretError(f"cannot read function '{function}' at '{token}'")
        while peek() == "'":
            take()
            value = not value
        return value

    result = either()
    if position != len(tokens):
        raise EgretError(f"cannot read function '{function}' at '{tokens[position]}'")
    return result


def truth_table(function, inputs):
    rows = []
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        rows.append(int(evaluate(function, dict(zip(inputs, bits)))))
    return tuple(rows)


def senses(cell):
    """Sense of every input-to-output pair of a combinational cell, from its function.

    Each entry maps (related pin, output) to (sense, side states), where a side
    state is an assignment of the other inputs under which the output follows
    the related pin, paired with the sense it gives there.
    """
    found = {}
    for pin, function in cell.outputs.items():
        for related in cell.inputs:
            others = [name for name in cell.inputs if name != related]
            states = []
            for bits in itertools.product((0, 1), repeat=len(others)):
                state = dict(zip(others, bits))
                low = evaluate(function, {**state, related: 0})
                high = evaluate(function, {**state, related: 1})
                if low != high:
                    states.append((tuple(sorted(state.items())), "positive_unate" if high else "negative_unate"))
            if not states:
                continue
            kinds = {sense for _, sense in states}
            found[(related, pin)] = (kinds.pop() if len(kinds) == 1 else "non_unate", tuple(states))
    return found


def arcs(cell):
    """Timing arcs of a combinational cell, each with one sense and its side states.

    A non-unate pair is split into a positive_unate and a negative_unate arc,
    each holding only the side states that give its sense, as Liberty writes
    it in two timing groups.
    """
    found = []
    for (related, pin), (sense, states) in senses(cell).items():
        if sense != "non_unate":
            found.append(Arc(related, pin, sense, tuple(state for state, _ in states)))
            continue
        for half in ("positive_unate", "negative_unate"):
            found.append(Arc(related, pin, half, tuple(state for state, kind in states if kind == half),
                             split=True))
    return found
