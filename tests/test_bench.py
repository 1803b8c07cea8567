# ---------------------------------------------------------------------------
# test_bench.py  Device evaluation benchmark
# ---------------------------------------------------------------------------

import numpy as np
from helpers import rst_problem

from egret.devices import bench, dc
from test_dc import DIVIDER, RESISTANCES


def test_device_points_lie_within_the_tables():
    circuit = dc.read_circuit(DIVIDER, "divider", ("A",), RESISTANCES)
    vgs, vds, vbs = bench.device_points(circuit, 500, 1.8, np.random.default_rng(bench.SEED))
    assert vgs.shape == (500, 2)
    assert vds.min() >= 0 and vds.max() <= 1.8
    assert vbs.min() >= -1.8 and vbs.max() <= 0
    assert vgs.min() >= -1.8 and vgs.max() <= 1.8


def test_report_body_is_valid_rst():
    rows = [{"cell": "sky130_fd_sc_hd__a21boi_1", "view": "c", "devices": 8, "batch": 49, "median_us": 20.0,
             "least_us": 18.0, "loop_median_us": 600.0, "loop_least_us": 550.0, "ratio": 30.0,
             "difference": 2e-7}]
    memory = {"geometries": 8, "bytes": 3.4e9, "cells": 333312, "seconds": 41.0, "peak_bytes": 3.6e9}
    text = bench.body("RUN", rows, memory, "7.0, 7.0, 7.0")
    assert rst_problem("Title\n=====\n\n" + text) == ""
    assert "3.40 GB" in text
