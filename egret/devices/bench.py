# ---------------------------------------------------------------------------
# bench.py  Device evaluation time and table memory
# ---------------------------------------------------------------------------

import argparse
import datetime
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from egret import cells, corners, paths
from egret.devices import dc, geometry, hermite, report, sample
from egret.errors import run_step

SECTION  = 3
SEED     = 7
RUNS     = 200        # timed calls of the table set a batch
LOOP_RUNS = 3         # timed calls of the per-device loop
QUANTITIES = ("id", "isub", "qg", "qd", "qs")

# cell, view and the batches of one benchmark line
LINES = (("sky130_fd_sc_hd__a21boi_1", "c", (1, 49, 490)),
         ("sky130_fd_sc_hd__nor3_4", "rc", (49,)))


def device_points(circuit, batch, vdd, rng):
    """Table coordinates of every device at random node voltages within the rails."""
    volts = rng.uniform(0.0, vdd, (batch, len(circuit.nodes)))
    # rails and the nodes of their extracted resistors sit at the rail
    for number, name in enumerate(circuit.nodes):
        rail = name.split(".")[0]
        if rail in dc.RAILS:
            volts[:, number] = vdd if dc.RAILS[rail] == "VPWR" else 0.0
    sign = np.array([device.geometry.sign for device in circuit.devices], dtype=float)
    terminals = np.array([[d.inner_drain, d.gate, d.inner_source, d.bulk] for d in circuit.devices])
    drain, gate, source, bulk = (volts[:, terminals[:, k]] for k in range(4))
    swap = sign * (drain - source) < 0
    low = np.where(swap, drain, source)
    high = np.where(swap, source, drain)
    return sign * (gate - low), sign * (high - low), sign * (bulk - low)


def line(cell, view, batches, tables, keys, corner_name, build, rng, runs=RUNS, loop_runs=LOOP_RUNS):
    netlist = paths.extracted(view, cell, build)
    resistances = {key: (0.0, 0.0) for key in keys}
    circuit = dc.read_circuit(netlist.read_text(), cell, cells.get(cell).inputs, resistances)
    numbers = np.array([keys.index(device.geometry.key) for device in circuit.devices])
    offsets = np.array([device.offset for device in circuit.devices])
    lists = [axis.tolist() for axis in tables.grid.axes]
    vdd = corners.corner(corner_name).vdd
    rows = []
    for batch in batches:
        vgs, vds, vbs = device_points(circuit, batch, vdd, rng)

        def together():
            return tables.evaluate(numbers, vgs, vds, vbs, vgs_offset=offsets)

        def one_by_one():
            return np.array([[hermite.plain(tables, lists, numbers[device], vgs[point, device] + offsets[device],
                                            vds[point, device], vbs[point, device])
                              for device in range(len(numbers))] for point in range(batch)])

        fast, fast_least = hermite.timings(together, runs)
        slow, slow_least = hermite.timings(one_by_one, loop_runs)
        reference = one_by_one()
        scale = np.abs(reference).max(axis=(0, 1, 3))[:, None]
        difference = float((np.abs(together() - reference) / scale).max())
        rows.append({"cell": cell, "view": view, "devices": len(numbers), "batch": batch,
                     "median_us": fast * 1e6 / batch, "least_us": fast_least * 1e6 / batch,
                     "loop_median_us": slow * 1e6 / batch, "loop_least_us": slow_least * 1e6 / batch,
                     "ratio": slow / fast, "difference": difference})
    return rows


def body(run, rows, memory, load):
    lines = [f"Run: ``{run}``.", "",
             f"One evaluation gives the value and the three partials of {', '.join(QUANTITIES)} for every "
             f"device of one circuit point, from the tables of the cell's geometries joined in one set. The "
             f"node voltages of each point are drawn uniformly within the rails with seed {SEED}. Each "
             f"batch was timed {RUNS} times on one core, and the per-device loop (one device at one point, "
             f"located by bisection and summed in double precision) {LOOP_RUNS} times in the same run. "
             f"The load average of the machine was {load} when the run began, so the least of the timed "
             f"calls is given beside the median. Table 3 gives microseconds a circuit point.", "",
             ".. list-table:: Time of one evaluation of every device (us a circuit point)", "   :header-rows: 1", "",
             "   * - Cell, view", "     - Devices", "     - Batch", "     - Set, median", "     - Set, least",
             "     - Loop, median", "     - Ratio", "     - Largest difference"]
    for row in rows:
        lines += [f"   * - {cells.short(row['cell'])} {row['view']}", f"     - {row['devices']}",
                  f"     - {row['batch']}", f"     - {row['median_us']:.1f}", f"     - {row['least_us']:.1f}",
                  f"     - {row['loop_median_us']:.0f}", f"     - {row['ratio']:.0f}",
                  f"     - {row['difference']:.1e}"]
    lines += ["", "The largest difference is that of the set from the loop, over each quantity's largest value.",
              "", f"The coefficients of all {memory['geometries']} geometries of the five cells, "
              f"{len(QUANTITIES)} quantities each, take {memory['bytes'] / 1e9:.2f} GB in single precision "
              f"({memory['cells']} table cells a geometry). Building them in one set took "
              f"{memory['seconds']:.0f} s, and the process's peak resident memory was "
              f"{memory['peak_bytes'] / 1e9:.2f} GB, against the bound of 4 GB."]
    from egret.aged.invariants import _wrapped
    return "\n".join(_wrapped(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m egret.devices.bench",
                                     description="Device evaluation time and table memory")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--build", type=Path, default=paths.BUILD)
    parser.add_argument("--report", type=Path, default=None)
    args = parser.parse_args(argv)

    def step():
        started = time.time()
        load = ", ".join(f"{value:.1f}" for value in os.getloadavg())
        keys = [found.key for found in geometry.find(args.build)]
        tables = [sample.load(args.corner, key, args.build) for key in keys]
        begun = time.time()
        first = tables[0]
        joined = hermite.TableSet.from_samples(first.axes.vgs, first.axes.vds, first.axes.vbs,
                                               [{name: table.arrays[name] for name in QUANTITIES}
                                                for table in tables])
        del tables
        memory = {"geometries": len(keys), "bytes": joined.nbytes, "cells": joined.grid.count,
                  "seconds": time.time() - begun,
                  "peak_bytes": resource.getrusage(resource.RUSAGE_SELF).ru_maxrss * 1024}
        print(f"bench: {len(keys)} geometries, {joined.nbytes / 1e9:.2f} GB of coefficients, "
              f"{memory['seconds']:.0f} s", flush=True)
        rng = np.random.default_rng(SEED)
        rows = []
        for cell, view, batches in LINES:
            rows += line(cell, view, batches, joined, keys, args.corner, args.build, rng)
            for row in rows[-len(batches):]:
                print(f"bench: {cells.short(cell)} {view} batch {row['batch']}: {row['median_us']:.1f} us a point "
                      f"(least {row['least_us']:.1f}), loop {row['loop_median_us']:.0f} us, ratio "
                      f"{row['ratio']:.0f}", flush=True)
        if args.report:
            command = "python3 -m egret.devices.bench " + " ".join(argv if argv is not None else sys.argv[1:])
            run = f"{command} (on {datetime.date.today().isoformat()}, {time.time() - started:.0f} s)"
            report.write_section(args.report, SECTION, body(run, rows, memory, load))

    return run_step(step)


if __name__ == "__main__":
    raise SystemExit(main())
