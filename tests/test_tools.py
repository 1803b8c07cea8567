# ---------------------------------------------------------------------------
# test_tools.py  Missing external programs are named
# ---------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys

import pytest

from egret import paths, tools
from egret.errors import ToolMissing


@pytest.mark.parametrize("name", tools.TOOLS)
def test_each_tool_is_on_this_machine(name):
    assert tools.require(name)


@pytest.mark.parametrize("name", tools.TOOLS)
def test_missing_tool_is_named(name, tmp_path, monkeypatch):
    # a PATH that holds every tool but one
    for other in tools.TOOLS:
        if other != name:
            (tmp_path / other).symlink_to(shutil.which(other))
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ToolMissing, match=f"'{name}'"):
        tools.require(name)
    with pytest.raises(ToolMissing, match=name):
        tools.check_all()


def test_command_line_names_missing_tools(tmp_path):
    env = {**os.environ, "PATH": str(tmp_path), "PYTHONPATH": str(paths.ROOT)}
    result = subprocess.run([sys.executable, "-m", "egret.tools"], env=env, capture_output=True, text=True)
    assert result.returncode == 1
    for name in tools.TOOLS:
        assert name in result.stderr
