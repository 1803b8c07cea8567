# ---------------------------------------------------------------------------
# corners.py  Process, voltage and temperature corners
# ---------------------------------------------------------------------------

from dataclasses import dataclass

from egret import paths
from egret.errors import EgretError


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    kit_lib: str


CORNERS = {
    "tt": Corner("tt", "tt", 1.8, 25.0, "tt_025C_1v80"),
}


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise EgretError(f"corner {name} is not built: the flow has no settings and no frozen grids "
                         f"for it (built: {', '.join(CORNERS)})") from None


def frozen_grids(name):
    """Frozen grids of a built corner."""
    corner(name)
    path = paths.grids(name)
    if not path.is_file():
        raise EgretError(f"corner {name} is not built: no frozen grids for it ({paths.shown(path)} is "
                         f"missing, python3 -m egret.characterise grids --corner {name} writes it)")
    return path
