# ---------------------------------------------------------------------------
# test_extract.py  Tests of the Magic extraction step
# ---------------------------------------------------------------------------

import os
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from egret import cells, kit, paths, tools
from egret.errors import StepError, ToolMissing
from egret.extract import SCRIPT, check_netlist, check_output, extract_cell
from egret.extract.__main__ import main

CASES = Path(__file__).parent / "cases" / "extract"
CELL = "sky130_fd_sc_hd__a21boi_1"


def edit(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


def devices_by_model(devices):
    """Transistor count per bare model name, with m and nf expanded."""
    count = Counter()
    for device in devices:
        model = device["model"].split("__")[-1]
        params = device["params"]
        count[model] += int(params.get("m", "1")) * int(params.get("nf", "1"))
    return count


# Real extraction of every cell

@pytest.fixture(scope="module")
def build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    for cell in cells.NAMES:
        extract_cell(cell, kit.mag(cell), folder)
    return folder


@pytest.mark.parametrize("view", paths.VIEWS)
@pytest.mark.parametrize("cell", cells.NAMES)
def test_view_matches_cdl(build, cell, view):
    text = paths.extracted(view, cell, build).read_text()
    ports, devices = kit.read_subckt(text, cell)
    cdl_ports, cdl_devices = kit.cdl(cell)

    assert ports == cdl_ports
    assert devices_by_model(devices) == devices_by_model(cdl_devices)

    element = {"c": "C", "rc": "R"}[view]
    assert any(line.startswith(element) for line in text.splitlines())


def test_command_line(tmp_path, capsys):
    assert main(["--build", str(tmp_path), CELL]) == 0
    words = capsys.readouterr().out.split()
    assert words[:3] == [CELL, "devices", "8"]
    assert paths.extracted("rc", CELL, tmp_path).is_file()


def test_command_line_unknown_cell(tmp_path, capsys):
    assert main(["--build", str(tmp_path), "sky130_fd_sc_hd__nand9_1"]) == 1
    assert "nand9_1" in capsys.readouterr().err


# Bad layouts and tools

def truncated(tmp_path):
    lines = kit.mag(CELL).read_text().splitlines(keepends=True)
    mag = tmp_path / "truncated" / f"{CELL}.mag"
    mag.parent.mkdir()
    mag.write_text("".join(lines[:len(lines) // 2]))
    return mag


def unknown_layer(tmp_path):
    text = edit(kit.mag(CELL).read_text(), "<< nwell >>", "<< nowell >>")
    mag = tmp_path / "unknown_layer" / f"{CELL}.mag"
    mag.parent.mkdir()
    mag.write_text(text)
    return mag


def broken_layer(tmp_path):
    return CASES / "broken_layer" / f"{CELL}.mag"


def missing(tmp_path):
    return tmp_path / "absent" / f"{CELL}.mag"


def renamed(tmp_path):
    mag = tmp_path / "sky130_fd_sc_hd__other_1.mag"
    shutil.copy(kit.mag(CELL), mag)
    return mag


@pytest.mark.parametrize("layout", [truncated, unknown_layer, broken_layer, missing, renamed])
def test_bad_layout_fails_and_keeps_old_views(tmp_path, layout):
    build = tmp_path / "build"
    for view in paths.VIEWS:
        earlier = paths.extracted(view, CELL, build)
        earlier.parent.mkdir(parents=True)
        earlier.write_text(f"earlier {view} view\n")

    with pytest.raises(StepError) as failure:
        extract_cell(CELL, layout(tmp_path), build)
    assert failure.value.step == "extract"
    assert CELL in str(failure.value)

    for view in paths.VIEWS:
        assert paths.extracted(view, CELL, build).read_text() == f"earlier {view} view\n"
    assert sorted(path for path in build.rglob("*") if path.is_file()) == sorted(
        paths.extracted(view, CELL, build) for view in paths.VIEWS)


def test_failed_rc_check_keeps_old_c_view(tmp_path, monkeypatch):
    def check_c_only(cell, view, text):
        if view == "rc":
            raise StepError("extract", cell, "rc view refused")
        return check_netlist(cell, view, text)

    earlier = paths.extracted("c", CELL, tmp_path)
    earlier.parent.mkdir(parents=True)
    earlier.write_text("earlier c view\n")
    monkeypatch.setattr("egret.extract.check_netlist", check_c_only)
    with pytest.raises(StepError, match="rc view refused"):
        extract_cell(CELL, kit.mag(CELL), tmp_path)
    assert earlier.read_text() == "earlier c view\n"
    assert not paths.extracted("rc", CELL, tmp_path).exists()


def test_script_refuses_missing_layout(tmp_path):
    environment = dict(os.environ, EGRET_CELL=CELL, EGRET_MAG=str(missing(tmp_path)),
                       EGRET_OUT=str(tmp_path))
    run = subprocess.run([tools.require("magic"), "-dnull", "-noconsole", "-rcfile",
                          str(kit.magicrc()), str(SCRIPT)], cwd=tmp_path, env=environment,
                         stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert run.returncode == 1
    assert f"cannot read {missing(tmp_path)} for {CELL}" in run.stderr
    assert not list(tmp_path.glob("*.spice"))


CLEAN_LOG = f"""\
Loading "extract.tcl" from command line.
Cell {CELL} read from path {kit.mag(CELL).parent}
Extracting {CELL} into {CELL}.ext:
Processing cell {CELL} for resistance extraction.
exttospice finished.
"""


def test_clean_magic_output_passes():
    check_output(CELL, kit.mag(CELL), 0, CLEAN_LOG)


@pytest.mark.parametrize("line", [
    f"File {CELL} contained format error",
    "Creating new cell",
    'Unrecognized layer (type) name "nowell"',
    "Device scpmoshvt does not have a compatible substrate node!",
    "Error in extracting node VPB",
    f"{CELL}: 1 warning",
    "Warning:  There is nothing here to extract.",
    f"Warning:  Parent cell lists instance of \"{CELL}\" at bad file path absent/{CELL}.",
])
def test_magic_trouble_fails(line):
    with pytest.raises(StepError, match="trouble"):
        check_output(CELL, kit.mag(CELL), 0, CLEAN_LOG + line + "\n")


def test_magic_exit_status_fails():
    with pytest.raises(StepError, match="status 1"):
        check_output(CELL, kit.mag(CELL), 1, CLEAN_LOG)


def test_magic_reading_another_copy_fails(tmp_path):
    with pytest.raises(StepError, match="did not read"):
        check_output(CELL, tmp_path / f"{CELL}.mag", 0, CLEAN_LOG)


def test_missing_magic(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ToolMissing, match="'magic'"):
        extract_cell(CELL, kit.mag(CELL), tmp_path)


# Checks on a hand-written netlist

@pytest.fixture
def netlist():
    return (CASES / "a21boi_1.spice").read_text()


@pytest.mark.parametrize("view", paths.VIEWS)
def test_hand_netlist_passes(netlist, view):
    counts = check_netlist(CELL, view, netlist)
    assert (counts.devices, counts.capacitors, counts.resistors) == (8, 2, 2)


def test_swapped_port_fails(netlist):
    text = edit(netlist, "A1 A2 B1_N VGND", "A2 A1 B1_N VGND")
    with pytest.raises(StepError, match="port order"):
        check_netlist(CELL, "c", text)


def test_missing_device_fails(netlist):
    text = edit(netlist, "X6 VGND B1_N nb VNB", "* X6 VGND B1_N nb VNB")
    with pytest.raises(StepError, match="7 devices, the kit CDL 8"):
        check_netlist(CELL, "c", text)


def test_extra_device_fails(netlist):
    text = edit(netlist, "C0 ", "X8 Y A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nC0 ")
    with pytest.raises(StepError, match="9 devices, the kit CDL 8"):
        check_netlist(CELL, "c", text)


def test_wrong_model_fails(netlist):
    text = edit(netlist, "VNB sky130_fd_pr__nfet_01v8 ad=0.143",
                "VNB sky130_fd_pr__nfet_01v8_lvt ad=0.143")
    with pytest.raises(StepError, match="device models"):
        check_netlist(CELL, "c", text)


@pytest.mark.parametrize("multiplier", ["m=2", "nf=2"])
def test_multiplier_counts(netlist, multiplier):
    merged = edit(netlist, "X1 VGND A2 n2 VNB", "* X1 VGND A2 n2 VNB")
    merged = edit(merged, "w=0.42 l=0.15\nX7", f"w=0.42 l=0.15 {multiplier}\nX7")
    assert check_netlist(CELL, "c", merged).devices == 8

    doubled = edit(netlist, "w=0.42 l=0.15\nX7", f"w=0.42 l=0.15 {multiplier}\nX7")
    with pytest.raises(StepError, match="9 devices"):
        check_netlist(CELL, "c", doubled)


def test_c_view_without_capacitor_fails(netlist):
    text = edit(edit(netlist, "C0 ", "* C0 "), "C1 ", "* C1 ")
    assert check_netlist(CELL, "rc", text).capacitors == 0
    with pytest.raises(StepError, match="no capacitor") as failure:
        check_netlist(CELL, "c", text)
    assert (failure.value.step, failure.value.cell) == ("extract", CELL)
    assert str(failure.value) == f"extract: {CELL}: c view holds no capacitor"


def test_rc_view_without_resistor_fails(netlist):
    text = edit(edit(netlist, "R0 ", "* R0 "), "R1 ", "* R1 ")
    assert check_netlist(CELL, "c", text).resistors == 0
    with pytest.raises(StepError, match="no resistor") as failure:
        check_netlist(CELL, "rc", text)
    assert (failure.value.step, failure.value.cell) == ("extract", CELL)
    assert str(failure.value) == f"extract: {CELL}: rc view holds no resistor"


@pytest.mark.parametrize("damage", [
    lambda text: text.replace(".ends", ""),
    lambda text: text.replace(CELL, "sky130_fd_sc_hd__a21boi_2"),
    lambda text: "",
])
def test_unreadable_netlist_fails(netlist, damage):
    with pytest.raises(StepError, match=CELL):
        check_netlist(CELL, "c", damage(netlist))
