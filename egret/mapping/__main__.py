# ---------------------------------------------------------------------------
# __main__.py  Command line of the design mapping
# ---------------------------------------------------------------------------

import argparse
from pathlib import Path

from egret import paths
from egret.errors import run_step
from egret.mapping import (AGED_GATES, DESIGN, FRESH_GATES, OUT, TOP, USES, aged_gates, aged_liberty,
                           fresh_liberty, map_design)


def gate_choice(text):
    gate, _, cell = text.partition("=")
    if gate not in USES or not cell:
        raise argparse.ArgumentTypeError(
            f"expected GATE=CELL with GATE one of {', '.join(USES)}, got '{text}'")
    return gate, cell


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m egret.mapping",
        description="Map a design onto tied library cells, prove it equal to the RTL"
                    " and time it in OpenSTA.")
    parser.add_argument("--design", type=Path, default=DESIGN,
                        help="RTL file (default: %(default)s)")
    parser.add_argument("--top", default=TOP, help="top module (default: %(default)s)")
    parser.add_argument("--lib", type=Path, action="append", metavar="FILE",
                        help="Liberty file, one cell or more; repeat for each file"
                             " (default: the committed fresh files)")
    parser.add_argument("--gate", type=gate_choice, action="append", default=[],
                        metavar="GATE=CELL",
                        help="cell for one use (default: "
                             + ", ".join(f"{gate}={cell}" for gate, cell in FRESH_GATES.items())
                             + ")")
    parser.add_argument("--out", type=Path,
                        help=f"output folder (default: {paths.shown(OUT)}, or build/design/LAW"
                             " with --aged)")
    library = parser.add_mutually_exclusive_group()
    library.add_argument("--fresh", action="store_true",
                         help="map onto the committed fresh library with the default cells")
    library.add_argument("--aged", metavar="LAW",
                         help="map onto the committed bins of LAW: "
                              + ", ".join(f"{gate}={cell}" for gate, cell in AGED_GATES.items()))
    args = parser.parse_args(argv)

    if (args.fresh or args.aged) and (args.lib or args.gate):
        parser.error("--fresh and --aged take no --lib or --gate")
    if args.aged:
        libraries = aged_liberty(args.aged)
        gates, notes = aged_gates(args.aged)
        for note in notes:
            print(f"{args.top:<10} note: {note}", flush=True)
        out = args.out or paths.BUILD / "design" / args.aged
    else:
        libraries = args.lib or fresh_liberty()
        gates = {**FRESH_GATES, **dict(args.gate)}
        out = args.out or OUT

    return run_step(lambda: map_design(args.design, args.top, libraries, gates, out,
                                       report=lambda line: print(line, flush=True)))


if __name__ == "__main__":
    raise SystemExit(main())
