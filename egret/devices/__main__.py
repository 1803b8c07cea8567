# ---------------------------------------------------------------------------
# __main__.py  Command line of the device tables
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from egret import paths
from egret.characterise.engine import workers
from egret.devices import SERVED, geometry, sample
from egret.errors import run_step


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(
        prog="python3 -m egret.devices",
        description="Transistor tables of the extracted cells, sampled from ngspice.")
    commands = parser.add_subparsers(dest="command", required=True)
    sampling = commands.add_parser("sample", help="sample every geometry of the extracted cells")
    sampling.add_argument("--corner", default="tt", help="corner (default: %(default)s)")
    sampling.add_argument("--jobs", type=int, default=None,
                          help="ngspice processes at a time (default: EGRET_JOBS, else one per core)")
    sampling.add_argument("--build", type=Path, default=paths.BUILD,
                          help="build folder (default: %(default)s)")
    sampling.add_argument("keys", nargs="*", metavar="KEY", help="geometry keys (default: all)")
    sampling.add_argument("--served", action="store_true",
                          help="the geometries of the cells that the solver serves, in place of KEY")
    args = parser.parse_args(argv)
    if args.jobs is not None and args.jobs < 1:
        parser.error("--jobs must be 1 or more")

    if args.served and args.keys:
        parser.error("--served takes no KEY")
    command = "python3 -m egret.devices " + " ".join(argv)

    def step():
        keys = geometry.cell_keys(sorted({cell for cell, _ in SERVED}), args.build) if args.served else args.keys
        sample.sample(args.corner, args.jobs or workers(), args.build, keys, sample.AXES, command)

    return run_step(step)


if __name__ == "__main__":
    raise SystemExit(main())
