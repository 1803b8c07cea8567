# ---------------------------------------------------------------------------
# helpers.py  Shared set-up of the tests
# ---------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys

import docutils.core
import docutils.utils
import numpy
import pytest

from egret import paths

# ngspice settings of a second, independent deck
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def extract(folder, *names):
    """Extract kit cells into a build folder with the product's own command."""
    done = subprocess.run([sys.executable, "-m", "egret.extract", "--build", str(folder), *names],
                          cwd=paths.ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    for name in names:
        assert paths.extracted("c", name, folder).is_file()
    return folder


def kit_models():
    """The kit's combined model file, for a second deck."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set, so the second deck has no models")
    return os.path.join(pdk_root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")


def run_second_deck(folder, text):
    """Run a second deck in a new folder of its own; fails on an ngspice error or a too small step."""
    binary = shutil.which("ngspice")
    if binary is None:
        pytest.fail("ngspice is not on PATH, so the second deck cannot run")
    folder.mkdir()
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    process = subprocess.run([binary, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                             stdin=subprocess.DEVNULL)
    log = process.stdout + process.stderr
    assert process.returncode == 0, log[-3000:]
    for line in log.splitlines():
        lowered = line.lower()
        assert "error" not in lowered and "too small" not in lowered, log[-3000:]
    return log


def crossing(time, wave, level, edge, after=0.0):
    """Time of the first crossing of level on the given edge after a start time."""
    above = wave - level if edge == "rise" else level - wave
    found = numpy.nonzero((time[:-1] >= after) & (above[:-1] < 0) & (above[1:] >= 0))[0]
    assert found.size, f"no {edge} crossing of {level:g} V after {after:g} s"
    index = found[0]
    share = -above[index] / (above[index + 1] - above[index])
    return time[index] + share * (time[index + 1] - time[index])


def rst_problem(text):
    """The first docutils warning or error in a document, or an empty string."""
    try:
        docutils.core.publish_doctree(text, settings_overrides={"halt_level": 2, "report_level": 5})
    except docutils.utils.SystemMessage as message:
        return str(message)
    return ""
