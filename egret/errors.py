# ---------------------------------------------------------------------------
# errors.py  Exceptions shared by every step
# ---------------------------------------------------------------------------


class EgretError(Exception):
    """A step could not finish; the message names the step and the cell."""


class ToolMissing(EgretError):
    pass


class KitError(EgretError):
    pass


class StepError(EgretError):
    def __init__(self, step, cell, message):
        self.step = step
        self.cell = cell
        self.message = message
        super().__init__(f"{step}: {cell}: {message}")


def run_step(action):
    """Exit status of a command line step: 1 with the message on a failure."""
    import sys
    try:
        action()
    except EgretError as error:
        print(f"egret: {error}", file=sys.stderr)
        return 1
    return 0
