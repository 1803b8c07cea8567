# ---------------------------------------------------------------------------
# __main__.py  Command line of the ageing steps
# ---------------------------------------------------------------------------

import argparse
import shlex
import sys
from pathlib import Path

from egret import paths
from egret.aged import proof
from egret.errors import run_step

REPORT = paths.ROOT / "reports" / "shift_proof.rst"


def run_proof(arguments):
    words = ["python3 -m egret.aged proof"] + [shlex.quote(paths.shown(record)) for record in arguments.records]
    if arguments.report != REPORT:
        words += ["--report", shlex.quote(paths.shown(arguments.report))]
    result = proof.prove(arguments.records, paths.runs("proof", arguments.build), arguments.jobs)
    target = proof.write_report(result, " ".join(words), arguments.report)
    for failure in result.failures:
        print(f"egret: proof: {failure}", file=sys.stderr)
    worst = max((abs(value) for pair in result.pairs for value in pair.differences().values()), default=None)
    verdict = "passed" if result.passed else "FAILED"
    worst_text = f", worst |measured - applied| {worst:.4f} mV" if worst is not None else ""
    print(f"shift proof {verdict}: {len(result.pairs)} device/shift pairs{worst_text}, report {paths.shown(target)}")
    return result.passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m egret.aged",
                                     description="Steps of the aged cells.")
    commands = parser.add_subparsers(dest="command", required=True)

    prove = commands.add_parser("proof", help="prove in ngspice that every applied threshold shift is met")
    prove.add_argument("records", nargs="+", type=Path, metavar="AGED_RECORD.json",
                       help="records written beside the aged netlists")
    prove.add_argument("--report", type=Path, default=REPORT, help="report to write (default: %(default)s)")
    prove.add_argument("--build", type=Path, default=paths.BUILD,
                       help="build folder for the ngspice runs (default: %(default)s)")
    prove.add_argument("--jobs", type=int, default=None, help="ngspice processes at once (default: one a core)")
    arguments = parser.parse_args(argv)

    status = {"passed": True}

    def action():
        status["passed"] = run_proof(arguments)

    if run_step(action):
        return 1
    return 0 if status["passed"] else 1


if __name__ == "__main__":
    raise SystemExit(main())
