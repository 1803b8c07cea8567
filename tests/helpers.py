# ---------------------------------------------------------------------------
# helpers.py  Shared set-up of the tests
# ---------------------------------------------------------------------------

import subprocess
import sys

from egret import paths


def extract(folder, *names):
    """Extract kit cells into a build folder with the product's own command."""
    done = subprocess.run([sys.executable, "-m", "egret.extract", "--build", str(folder), *names],
                          cwd=paths.ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    for name in names:
        assert paths.extracted("c", name, folder).is_file()
    return folder
