# ---------------------------------------------------------------------------
# __main__.py  Command line for the Liberty writer
# ---------------------------------------------------------------------------

import argparse
import sys

from egret.errors import EgretError
from egret.liberty.writer import write_from_file


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m egret.liberty",
                                     description="Write one cell's Liberty file from its tables JSON.")
    parser.add_argument("tables", help="tables JSON from egret.characterise")
    parser.add_argument("output", help="Liberty file to write")
    arguments = parser.parse_args(argv)
    try:
        write_from_file(arguments.tables, arguments.output)
    except EgretError as error:
        print(f"egret: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
