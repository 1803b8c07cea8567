# ---------------------------------------------------------------------------
# __init__.py  Magic extraction of the kit cells
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from egret import kit, paths, tools
from egret.errors import KitError, StepError

STEP = "extract"
SCRIPT = paths.TCL / "extract.tcl"
PRIMITIVES = "sky130_fd_pr__"
MULTIPLIERS = ("m", "nf")

# Magic reports a bad layout only in its output and still exits 0
TROUBLE = re.compile(
    r"error|unrecognized|cannot|couldn't|bad file path|creating new cell"
    r"|nothing here|does not have|\b\d+ warnings?\b",
    re.IGNORECASE)
READ_FROM = re.compile(r"^Cell (\S+) read from path (.+?)\s*$", re.MULTILINE)


@dataclass(frozen=True)
class Netlist:
    ports: list
    devices: list
    capacitors: int
    resistors: int


@dataclass(frozen=True)
class Counts:
    devices: int
    capacitors: int
    resistors: int


@dataclass(frozen=True)
class Result:
    cell: str
    views: dict
    seconds: float

    def line(self):
        c_view, rc_view = self.views["c"], self.views["rc"]
        return (f"{self.cell:<27}  devices {c_view.devices:>3}"
                f"  capacitors C {c_view.capacitors:>4} RC {rc_view.capacitors:>4}"
                f"  resistors {rc_view.resistors:>4}  {self.seconds:5.1f} s")


# Netlist reading

def multiplicity(params):
    count = 1
    for key, value in params.items():
        if key.lower() in MULTIPLIERS:
            count *= int(float(value))
    return count


def model_name(model):
    return model.removeprefix(PRIMITIVES)


def device_count(devices):
    return sum(multiplicity(device["params"]) for device in devices)


def device_models(devices):
    return {model_name(device["model"]) for device in devices}


def read_netlist(text, cell):
    """Ports, devices and parasitic counts of the subcircuit CELL in TEXT."""
    try:
        ports, devices = kit.read_subckt(text, cell)
    except KitError as error:
        raise StepError(STEP, cell, f"cannot read netlist ({error})") from None

    capacitors = resistors = 0
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if not inside:
            inside = head == ".subckt" and words[1:2] == [cell]
        elif head == ".ends":
            break
        elif head[0] == "c":
            capacitors += 1
        elif head[0] == "r":
            resistors += 1
    return Netlist(ports, devices, capacitors, resistors)


# Checks against the kit

def check_netlist(cell, view, text):
    """Compare one extracted view with the kit CDL and return its counts."""
    netlist = read_netlist(text, cell)
    cdl_ports, cdl_devices = kit.cdl(cell)

    if netlist.ports != cdl_ports:
        raise StepError(STEP, cell, f"{view} view port order {' '.join(netlist.ports)}"
                                    f" differs from the kit CDL order {' '.join(cdl_ports)}")

    found, expected = device_count(netlist.devices), device_count(cdl_devices)
    if found != expected:
        raise StepError(STEP, cell, f"{view} view has {found} devices, the kit CDL {expected}")

    found, expected = device_models(netlist.devices), device_models(cdl_devices)
    if found != expected:
        raise StepError(STEP, cell, f"{view} view device models {sorted(found)}"
                                    f" differ from the kit CDL models {sorted(expected)}")

    if view == "c" and netlist.capacitors == 0:
        raise StepError(STEP, cell, "c view holds no capacitor")
    if view == "rc" and netlist.resistors == 0:
        raise StepError(STEP, cell, "rc view holds no resistor")

    return Counts(device_count(netlist.devices), netlist.capacitors, netlist.resistors)


def check_output(cell, mag, status, output):
    """Fail on anything in Magic's exit status or output that marks a bad run."""
    if status != 0:
        tail = " | ".join(output.strip().splitlines()[-3:])
        raise StepError(STEP, cell, f"Magic exited with status {status} on {mag}: {tail}")

    trouble = [line.strip() for line in output.splitlines() if TROUBLE.search(line)]
    if trouble:
        raise StepError(STEP, cell, f"Magic reported trouble with {mag}: "
                                    + " | ".join(trouble[:4]))

    loaded = READ_FROM.findall(output)
    expected = [(cell, Path(mag).resolve().parent)]
    if [(name, Path(folder).resolve()) for name, folder in loaded] != expected:
        raise StepError(STEP, cell, f"Magic did not read {cell} from {mag}"
                                    f" (it read {loaded or 'nothing'})")


# Magic run

def run_magic(cell, mag):
    """Extract CELL from the layout MAG in a scratch folder; return the text of each view."""
    magic = tools.require("magic")
    mag = Path(mag).resolve()
    if not mag.is_file():
        raise StepError(STEP, cell, f"layout {mag} is missing")

    with tempfile.TemporaryDirectory(prefix="egret-extract-") as scratch:
        command = [magic, "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), str(SCRIPT)]
        environment = dict(os.environ, EGRET_CELL=cell, EGRET_MAG=str(mag), EGRET_OUT=scratch)
        run = subprocess.run(command, cwd=scratch, env=environment, stdin=subprocess.DEVNULL,
                             capture_output=True, text=True, errors="replace")
        check_output(cell, mag, run.returncode, run.stdout + run.stderr)

        texts = {}
        for view in paths.VIEWS:
            netlist = Path(scratch) / f"{view}.spice"
            text = netlist.read_text() if netlist.is_file() else ""
            if not text.strip():
                raise StepError(STEP, cell, f"Magic wrote no {view} netlist for {mag}")
            texts[view] = text
    return texts


def place(path, text):
    """Write TEXT to PATH through a temporary file in the same folder."""
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.name}.{os.getpid()}")
    partial.write_text(text)
    os.replace(partial, path)


def extract_cell(cell, mag, build=paths.BUILD):
    """Extract, check and place both views of CELL from the layout MAG."""
    started = time.monotonic()
    texts = run_magic(cell, mag)
    views = {view: check_netlist(cell, view, text) for view, text in texts.items()}
    for view, text in texts.items():
        place(paths.extracted(view, cell, build), text)
    return Result(cell, views, time.monotonic() - started)
