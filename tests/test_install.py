# ---------------------------------------------------------------------------
# test_install.py  One list of pinned packages for make and CI
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from egret.paths import ROOT

MAIN  = "requirements.txt"
TESTS = "requirements-test.txt"
PIN   = re.compile(r"(?P<name>[A-Za-z0-9][A-Za-z0-9._-]*)==(?P<version>[0-9][A-Za-z0-9.]*)")

# python that answers pip and names a prefix of its own
OTHER_PYTHON = """#!/bin/sh
if [ "$1" = "-c" ]; then echo nokit-prefix; fi
exit 0
"""


def _pins(name):
    found = {}
    for number, line in enumerate((ROOT / name).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        match = PIN.fullmatch(text)
        assert match, f"{name} line {number} is not NAME==VERSION: {line}"
        found[match["name"].lower()] = match["version"]
    return found


def _make(*words, **settings):
    tool = shutil.which("make")
    if tool is None:
        pytest.fail("make is not on PATH")
    command = [tool, "--no-print-directory", *words] + [f"{key}={value}" for key, value in settings.items()]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def test_lists_hold_every_pin():
    main, tests = _pins(MAIN), _pins(TESTS)
    assert set(main) == {"numpy", "liberty-parser"}
    assert set(tests) == {"pytest"}


@pytest.mark.parametrize("name", [".ci/run", "Makefile", "pyproject.toml"])
def test_no_pin_is_repeated(name):
    text = (ROOT / name).read_text()
    assert "==" not in text
    for package in {**_pins(MAIN), **_pins(TESTS)}:
        assert not re.search(rf"\b{re.escape(package)}\s*[<>=!~]", text, re.IGNORECASE), \
            f"{name} holds a version of {package}"


def test_pyproject_reads_the_lists():
    data = tomllib.loads((ROOT / "pyproject.toml").read_text())
    assert {"dependencies", "optional-dependencies"} <= set(data["project"]["dynamic"])
    dynamic = data["tool"]["setuptools"]["dynamic"]
    assert dynamic["dependencies"] == {"file": [MAIN]}
    assert dynamic["optional-dependencies"] == {"test": {"file": [TESTS]}}


def test_ci_installs_through_make_then_tests():
    lines = [line.strip() for line in (ROOT / ".ci" / "run").read_text().splitlines()]
    install = lines.index("make --no-print-directory install-test")
    assert install < lines.index("make test || status=$?")


def test_main_job_installs_first_with_its_own_python():
    done = _make("-n", PYTHON=sys.executable)
    assert done.returncode == 0, done.stderr
    commands = [line for line in done.stdout.splitlines() if line.strip()]
    assert commands[0].startswith(f"{sys.executable} -m pip install ")
    assert commands[0].endswith(f"-r {MAIN}")
    python = [line.strip() for line in commands if " -m egret." in line]
    assert python and all(line.startswith(sys.executable) for line in python), python


def test_tests_install_both_lists_first():
    done = _make("-n", "test", PYTHON=sys.executable)
    assert done.returncode == 0, done.stderr
    pip = [line for line in done.stdout.splitlines() if " -m pip install " in line]
    assert pip and pip[0].endswith(f"-r {MAIN} -r {TESTS}")
    assert done.stdout.index(pip[0]) < done.stdout.index("-m pytest")


def test_named_python_goes_first_on_path(tmp_path):
    folder = tmp_path / "venv" / "bin"
    folder.mkdir(parents=True)
    (folder / "python").symlink_to(sys.executable)
    done = _make("--eval", "shown-path: ; @echo $$PATH", "shown-path", PYTHON=folder / "python")
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip().split(":")[0] == str(folder)


def test_other_python3_on_path_fails(tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    other = folder / "other"
    other.write_text(OTHER_PYTHON)
    other.chmod(0o755)
    done = _make("install-test", PYTHON=other)
    assert done.returncode != 0
    assert f"python3 on PATH is not {other}" in done.stderr
