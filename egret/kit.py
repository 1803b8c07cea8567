# ---------------------------------------------------------------------------
# kit.py  Readers for the sky130_fd_sc_hd kit files
# ---------------------------------------------------------------------------

import functools
import os
import re
from pathlib import Path

from liberty.parser import parse_liberty

from egret.corners import corner as get_corner
from egret.errors import KitError

PROCESS = "sky130A"
LIBRARY = "sky130_fd_sc_hd"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    return Path(root)


def _existing(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path


def library_dir():
    return pdk_root() / PROCESS / "libs.ref" / LIBRARY


def mag(cell):
    return _existing(library_dir() / "mag" / f"{cell}.mag")


def magicrc():
    return _existing(pdk_root() / PROCESS / "libs.tech" / "magic" / f"{PROCESS}.magicrc")


def models():
    return _existing(pdk_root() / PROCESS / "libs.tech" / "combined" / "sky130.lib.spice")


def spinit():
    return _existing(pdk_root() / PROCESS / "libs.tech" / "combined" / "spinit")


def write_spiceinit(folder):
    """The kit's ngspice start-up lines in a run folder, with one thread per run."""
    (Path(folder) / ".spiceinit").write_text(spinit().read_text() + "\nset num_threads=1\n")


def cdl_file():
    return _existing(library_dir() / "cdl" / f"{LIBRARY}.cdl")


def lef_file():
    return _existing(library_dir() / "lef" / f"{LIBRARY}.lef")


def liberty_file(corner_name):
    name = get_corner(corner_name).kit_lib
    return _existing(library_dir() / "lib" / f"{LIBRARY}__{name}.lib")


# Liberty text split
# The kit's tt file is 170,000 lines; parsing it whole takes minutes, so
# only the header and the one cell asked for are cut out and parsed.

def _group_end(text, start):
    depth = 0
    for index in range(text.index("{", start), len(text)):
        char = text[index]
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth == 0:
                return index + 1
    raise KitError("unbalanced braces in kit Liberty")


@functools.lru_cache(maxsize=None)
def _liberty_text(corner_name):
    return liberty_file(corner_name).read_text()


@functools.lru_cache(maxsize=None)
def liberty_header(corner_name):
    text = _liberty_text(corner_name)
    first = re.search(r'^\s*cell\s*\(', text, re.M)
    if first is None:
        raise KitError(f"no cell group in {liberty_file(corner_name)}")
    return parse_liberty(text[:first.start()] + "\n}\n")


@functools.lru_cache(maxsize=None)
def liberty_cell(corner_name, cell):
    text = _liberty_text(corner_name)
    match = re.search(r'^\s*cell\s*\(\s*"?%s"?\s*\)' % re.escape(cell), text, re.M)
    if match is None:
        raise KitError(f"cell {cell} not in {liberty_file(corner_name)}")
    body = text[match.start():_group_end(text, match.start())]
    library = parse_liberty('library ("cut") {\n' + body + "\n}\n")
    return library.get_groups("cell")[0]


# LEF and CDL

@functools.lru_cache(maxsize=None)
def lef_size(cell):
    text = lef_file().read_text()
    match = re.search(r"^MACRO %s\s*$(.*?)^END %s\s*$" % (re.escape(cell), re.escape(cell)),
                      text, re.M | re.S)
    if match is None:
        raise KitError(f"cell {cell} not in {lef_file()}")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", match.group(1), re.M)
    if size is None:
        raise KitError(f"no SIZE for {cell} in {lef_file()}")
    return float(size.group(1)), float(size.group(2))


def lef_area(cell):
    width, height = lef_size(cell)
    return round(width * height, 6)


def joined_lines(text):
    """Lines of SPICE or CDL text with each continuation line joined to the line it continues."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def read_subckt(text, cell):
    """Ports and devices of one .subckt in SPICE or CDL text."""
    lines = joined_lines(text)
    ports = None
    devices = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if ports is None:
            if head == ".subckt" and len(words) > 1 and words[1] == cell:
                ports = words[2:]
            continue
        if head == ".ends":
            return ports, devices
        if head[0] in "mx":
            nets = words[1:5]
            model = words[5] if len(words) > 5 else ""
            params = dict(w.split("=", 1) for w in words[6:] if "=" in w)
            devices.append({"name": words[0], "nets": nets, "model": model, "params": params})
    if ports is None:
        raise KitError(f"no .subckt {cell}")
    raise KitError(f".subckt {cell} has no .ends")


def cdl(cell):
    return read_subckt(cdl_file().read_text(), cell)
