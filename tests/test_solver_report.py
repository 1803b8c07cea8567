# ---------------------------------------------------------------------------
# test_solver_report.py  Sections of the solver report
# ---------------------------------------------------------------------------

import pytest
from helpers import rst_problem

from egret.devices import report
from egret.errors import EgretError


def test_missing_report_gets_the_other_sections_as_not_run(tmp_path):
    path = tmp_path / "solver.rst"
    report.write_section(path, 1, "Run: ``one``.\n\nFirst body.")
    bodies = report.split(path.read_text())
    assert "First body." in bodies[1]
    assert bodies[2].strip() == bodies[3].strip() == "Not run."
    assert rst_problem(path.read_text()) == ""


def test_one_section_is_rewritten_and_the_others_kept(tmp_path):
    path = tmp_path / "solver.rst"
    report.write_section(path, 1, "First body.")
    report.write_section(path, 3, "Third body.")
    report.write_section(path, 1, "New first body.")
    bodies = report.split(path.read_text())
    assert bodies[1].strip() == "New first body."
    assert bodies[3].strip() == "Third body."
    assert not list(tmp_path.glob("*.part"))


@pytest.mark.parametrize("text, telltale", [
    ("", "does not begin with"),
    ("1 DC operating point\n====================\n", "does not begin with"),
])
def test_garbled_report_fails(tmp_path, text, telltale):
    path = tmp_path / "solver.rst"
    path.write_text(text)
    with pytest.raises(EgretError, match=telltale):
        report.write_section(path, 1, "Body.")


def test_report_without_a_section_fails(tmp_path):
    path = tmp_path / "solver.rst"
    report.write_section(path, 1, "Body.")
    path.write_text(path.read_text().replace("2 Device tables\n===============\n", ""))
    with pytest.raises(EgretError, match="holds sections"):
        report.write_section(path, 1, "Body.")


def test_unknown_section_fails(tmp_path):
    with pytest.raises(EgretError, match="no section 4"):
        report.write_section(tmp_path / "solver.rst", 4, "Body.")
