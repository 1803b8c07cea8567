# ---------------------------------------------------------------------------
# test_timed.py  Part times printed by egret.timed
# ---------------------------------------------------------------------------

import re
import sys
import time
from types import SimpleNamespace

import pytest

from egret import timed

LINE = re.compile(r"part (?P<part>\S+): (?P<seconds>[0-9]+\.[0-9]) s, exit (?P<code>-?[0-9]+)")


def _printed(capsys):
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1, lines
    match = LINE.fullmatch(lines[0])
    assert match, lines[0]
    return match["part"], float(match["seconds"]), int(match["code"])


def test_part_time_is_end_minus_start(monkeypatch, capsys):
    clock = iter([100.0, 102.5])
    monkeypatch.setattr(timed, "time", SimpleNamespace(monotonic=lambda: next(clock)))
    monkeypatch.setattr(timed, "subprocess", SimpleNamespace(call=lambda command: 0))
    assert timed.main(["extract", "--", "true"]) == 0
    assert _printed(capsys) == ("extract", 2.5, 0)


def test_part_time_of_a_real_command(capsys):
    before = time.monotonic()
    code = timed.main(["sleep", "--", sys.executable, "-c", "import time; time.sleep(0.3)"])
    spent = time.monotonic() - before
    part, seconds, printed_code = _printed(capsys)
    assert (code, part, printed_code) == (0, "sleep", 0)
    assert 0.3 - 0.05 <= seconds <= spent + 0.05


def test_exit_status_is_passed_on(capsys):
    code = timed.main(["failing", "--", sys.executable, "-c", "raise SystemExit(3)"])
    assert code == 3
    assert _printed(capsys)[::2] == ("failing", 3)


@pytest.mark.parametrize("argv", [[], ["part"], ["part", "--"], ["part", "true", "false"]])
def test_bad_command_line_fails(capsys, argv):
    assert timed.main(argv) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("usage: python3 -m egret.timed PART -- COMMAND")
