# ---------------------------------------------------------------------------
# __main__.py  Command line for the Liberty writer
# ---------------------------------------------------------------------------

import argparse

from egret.errors import run_step
from egret.liberty.writer import write_from_file


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m egret.liberty",
                                     description="Write one cell's Liberty file from its tables JSON.")
    parser.add_argument("tables", help="tables JSON from egret.characterise")
    parser.add_argument("output", help="Liberty file to write")
    parser.add_argument("--leave-out", metavar="RECORD", default=None,
                        help="ageing-shift record of a bin (lib/CORNER/LAW/delta/BIN.json) whose arcs are left out")
    arguments = parser.parse_args(argv)
    return run_step(lambda: write_from_file(arguments.tables, arguments.output, arguments.leave_out))


if __name__ == "__main__":
    raise SystemExit(main())
