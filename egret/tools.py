# ---------------------------------------------------------------------------
# tools.py  Lookup of the external programs the flow runs
# ---------------------------------------------------------------------------

import shutil

from egret.errors import ToolMissing, run_step

TOOLS = ("magic", "ngspice", "yosys", "sta", "signoff")


def require(name):
    """Return the path of a program on PATH, or fail naming it."""
    path = shutil.which(name)
    if path is None:
        raise ToolMissing(f"required tool '{name}' was not found on PATH")
    return path


def check_all(names=TOOLS):
    missing = []
    for name in names:
        try:
            require(name)
        except ToolMissing:
            missing.append(name)
    if missing:
        raise ToolMissing("required tool(s) not found on PATH: " + ", ".join(missing))


def main():
    import sys
    return run_step(lambda: check_all(sys.argv[1:] or TOOLS))


if __name__ == "__main__":
    raise SystemExit(main())
