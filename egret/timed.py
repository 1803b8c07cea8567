# ---------------------------------------------------------------------------
# timed.py  Run one flow part and print its time
# ---------------------------------------------------------------------------

import subprocess
import sys
import time


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3 or argv[1] != "--":
        print("usage: python3 -m egret.timed PART -- COMMAND ...", file=sys.stderr)
        return 2
    part, command = argv[0], argv[2:]
    started = time.monotonic()
    code = subprocess.call(command)
    print(f"part {part}: {time.monotonic() - started:.1f} s, exit {code}", flush=True)
    return code


if __name__ == "__main__":
    raise SystemExit(main())
