# ---------------------------------------------------------------------------
# __main__.py  Command line of the extraction step
# ---------------------------------------------------------------------------

import argparse
from pathlib import Path

from egret import cells, kit, paths
from egret.errors import run_step
from egret.extract import extract_cell


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m egret.extract",
        description="Extract C and RC netlists of kit cells with Magic.")
    parser.add_argument("--build", type=Path, default=paths.BUILD,
                        help="build folder (default: %(default)s)")
    parser.add_argument("cells", nargs="*", metavar="CELL",
                        help="cell names (default: all extracted cells)")
    args = parser.parse_args(argv)

    def extract():
        names = args.cells or list(cells.NAMES)
        for name in names:
            cells.get(name)
        for name in names:
            print(extract_cell(name, kit.mag(name), args.build).line(), flush=True)

    return run_step(extract)


if __name__ == "__main__":
    raise SystemExit(main())
