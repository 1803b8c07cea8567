# ---------------------------------------------------------------------------
# __init__.py  Transistor tables sampled from ngspice
# ---------------------------------------------------------------------------

# Cells and views that the solver serves. CI holds each, with its committed
# bin, to the table and DC checks, so a miss there fails CI.
SERVED = (
    ("sky130_fd_sc_hd__a21boi_1", "c"),
    ("sky130_fd_sc_hd__nor3_4",   "c"),
)
