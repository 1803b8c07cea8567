# ---------------------------------------------------------------------------
# geometry.py  Transistor geometries of the extracted cells
# ---------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass

from egret import cells, kit, paths
from egret.errors import StepError

STEP = "devices"

_MODEL = re.compile(r"^sky130_fd_pr__(special_)?([np])fet_\w+$")
_NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")

# parameters a device line may carry; anything else (m, nrd, sa) would change the device
PARAMETERS = ("ad", "pd", "as", "ps", "w", "l", "nf")


@dataclass(frozen=True, order=True)
class Geometry:
    model: str
    w: float
    l: float
    nf: int

    @property
    def polarity(self):
        return _MODEL.match(self.model).group(2)

    @property
    def sign(self):
        """+1 for an nfet, -1 for a pfet: physical source levels are sign times the n-type values."""
        return 1 if self.polarity == "n" else -1

    @property
    def key(self):
        return f"{self.model}_w{_text(self.w)}_l{_text(self.l)}_nf{self.nf}"

    @property
    def instance(self):
        """Name of the BSIM4 card inside the kit's wrapper subcircuit."""
        return f"m{self.model}"


@dataclass(frozen=True)
class Device:
    cell: str
    name: str
    ad: float
    pd: float
    as_: float
    ps: float


def _text(value):
    return f"{value:.6g}".replace(".", "p").replace("-", "m")


# ---------------------------------------------------------------------------
# Device lines
# ---------------------------------------------------------------------------

def parse_line(line, where=""):
    """(Geometry, parameters) of one X or M device line; any other form fails naming the line."""
    def fail(reason):
        raise StepError(STEP, where or "netlist", f"{reason}: '{line.strip()}'")

    words = line.split()
    if len(words) < 7:
        fail("device line has too few fields")
    model = words[5]
    if not _MODEL.match(model):
        fail(f"'{model}' is not a transistor model of the kit")

    params = {}
    for word in words[6:]:
        name, equals, value = word.partition("=")
        name = name.lower()
        if not equals or not name or not _NUMBER.match(value):
            fail(f"parameter '{word}' is not name=number")
        if name not in PARAMETERS:
            fail(f"parameter '{name}' is not handled")
        if name in params:
            fail(f"parameter '{name}' is given twice")
        params[name] = float(value)
        if not math.isfinite(params[name]) or params[name] < 0:
            fail(f"parameter '{word}' is out of range")

    for name in ("w", "l"):
        if name not in params:
            fail(f"no {name}")
        if params[name] <= 0:
            fail(f"{name} must be above 0")
    nf = params.get("nf", 1.0)
    if nf != int(nf) or nf < 1:
        fail("nf must be a whole number of 1 or more")
    missing = [name for name in ("ad", "pd", "as", "ps") if name not in params]
    if missing:
        fail("no " + ", ".join(missing))
    return Geometry(model, params["w"], params["l"], int(nf)), params


def read_netlist(text, cell):
    """[(Geometry, Device)] of every device line of one extracted cell."""
    lines = kit.joined_lines(text)

    found = []
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "XxMm":
            continue
        geometry, params = parse_line(line, cell)
        found.append((geometry, Device(cell, words[0], params["ad"], params["pd"], params["as"], params["ps"])))
    if not found:
        raise StepError(STEP, cell, "the netlist holds no transistor")
    return found


# ---------------------------------------------------------------------------
# Geometries of the library
# ---------------------------------------------------------------------------

def view_geometries(view, names, build):
    devices = {}
    for cell in names:
        path = paths.extracted(view, cell, build)
        if not path.is_file():
            raise StepError(STEP, cell, f"extracted netlist missing: {paths.shown(path)} "
                                        f"(python3 -m egret.extract writes it)")
        for geometry, device in read_netlist(path.read_text(), cell):
            devices.setdefault(geometry, []).append(device)
    return devices


def find(build=paths.BUILD, names=cells.NAMES):
    """{Geometry: [Device]} of the C view; the RC view must hold exactly the same geometries."""
    views = {view: view_geometries(view, names, build) for view in paths.VIEWS}
    first, *others = paths.VIEWS
    for view in others:
        extra = sorted(set(views[view]) - set(views[first]))
        lacking = sorted(set(views[first]) - set(views[view]))
        if extra or lacking:
            lines = [f"only in {view}: {g.key}" for g in extra] + [f"only in {first}: {g.key}" for g in lacking]
            raise StepError(STEP, "library", f"the {first} and {view} views differ in geometry ("
                                             + "; ".join(lines) + ")")

    found = dict(sorted(views[first].items()))
    keys = [geometry.key for geometry in found]
    if len(set(keys)) != len(keys):
        raise StepError(STEP, "library", "two geometries share one key: " + ", ".join(keys))
    return found


def cell_keys(names, build=paths.BUILD):
    """Geometry keys of the transistors of the named cells, from their C views."""
    keys = set()
    for geometry in view_geometries("c", names, build):
        keys.add(geometry.key)
    return sorted(keys)
