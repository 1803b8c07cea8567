# ---------------------------------------------------------------------------
# corners.py  Process, voltage and temperature corners
# ---------------------------------------------------------------------------

from dataclasses import dataclass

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
        raise EgretError(f"unknown corner '{name}' (built: {', '.join(CORNERS)})") from None
