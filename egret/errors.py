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
        super().__init__(f"{step}: {cell}: {message}")
