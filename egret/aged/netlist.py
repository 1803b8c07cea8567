# ---------------------------------------------------------------------------
# netlist.py  Aged netlists with a shift source behind each gate
# ---------------------------------------------------------------------------

import json
import os
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from egret import cells, paths
from egret.aged.probability import (CYCLES, SEED, SUPPLIES, devices, inner_gates, net_probabilities,
                                    operating_points, sample_transient)
from egret.characterise.engine import workers
from egret.errors import EgretError, StepError
from egret.stress import law as laws
from egret.stress import levels

STEP = "aged"
CLOCK_PROBABILITY = 0.5


def _digits(digits):
    """Bin digits as a tuple of whole numbers, from '336' or (3, 3, 6)."""
    if isinstance(digits, str):
        if not digits.isdigit():
            raise EgretError(f"bin code '{digits}' is not made of digits")
        return tuple(int(character) for character in digits)
    return tuple(digits)


def bin_probabilities(cell, digits, corner_name="tt", view="c", build=paths.BUILD, jobs=1, cycles=None, seed=None):
    """Gate-high probability of every gate net of one bin.

    Returns the ports, the transistors, the pin probabilities, the probability
    of every gate net and, for a cell with a free-running clock, the sample of
    its random transient (None otherwise).
    """
    info = cells.get(cell)
    coded = levels.coded_pins(cell)
    digits = _digits(digits)
    if len(digits) != len(coded):
        raise StepError(STEP, cell, f"bin code {digits} has {len(digits)} digits, the cell codes {len(coded)} pins")
    try:
        pin_probability = {pin: levels.level_of(digit) for pin, digit in zip(coded, digits)}
    except EgretError as error:
        raise StepError(STEP, cell, str(error)) from None
    for pin in info.inputs:
        pin_probability.setdefault(pin, CLOCK_PROBABILITY)

    netlist = paths.extracted(view, cell, build)
    if not netlist.is_file():
        raise StepError(STEP, cell, f"extracted netlist missing: {netlist}")
    try:
        ports, transistors = devices(netlist.read_text(), cell)
    except EgretError as error:
        raise StepError(STEP, cell, f"garbled netlist {netlist}: {error}") from None
    gates = inner_gates(ports, transistors)

    # A latch has no unique operating point, so a clocked cell is sampled.
    if cell not in levels.FREE_CLOCKS:
        inputs, logic = operating_points(cell, netlist, ports, gates, corner_name, build, jobs)
        return ports, transistors, pin_probability, net_probabilities(pin_probability, inputs, logic), None
    run_dir = paths.runs("sample", build) / corner_name / view / levels.aged_name(cell, digits)
    try:
        sample = sample_transient(cell, netlist, ports, gates, pin_probability, run_dir, corner_name,
                                  CYCLES if cycles is None else cycles, SEED if seed is None else seed)
    except EgretError as error:
        raise StepError(STEP, cell, str(error)) from None
    probability = {**pin_probability, **SUPPLIES}
    probability.update({net: found.p for net, found in sample.nets.items()})
    return ports, transistors, pin_probability, probability, sample


def device_shifts(cell, transistors, probability, table, scale=None):
    """Threshold shift of every transistor, looked up in the table at its gate probability.

    scale maps a device name to a factor on its shift (1 where absent).
    """
    scale = scale or {}
    unknown = set(scale) - {device["name"] for device in transistors}
    if unknown:
        raise StepError(STEP, cell, f"scale names unknown devices {sorted(unknown)}")
    found = []
    for device in transistors:
        p = probability.get(device["gate"])
        if p is None:
            raise StepError(STEP, cell, f"no probability for gate net {device['gate']} of {device['name']}")
        try:
            shift = table.shift(device["kind"], p) * scale.get(device["name"], 1.0)
        except EgretError as error:
            raise StepError(STEP, cell, f"{device['name']}: {error}") from None
        found.append({**device, "p": round(p, 9), "shift_mV": round(shift, 6)})
    return found


def gate_shifts(cell, digits, table, corner_name="tt", view="c", build=paths.BUILD, jobs=1, scale=None,
                cycles=None, seed=None):
    """Gate probability and threshold shift of every transistor of one bin.

    scale maps a device name to a factor on its shift (1 where absent).
    """
    ports, transistors, pin_probability, probability, _ = bin_probabilities(
        cell, digits, corner_name, view, build, jobs, cycles, seed)
    return ports, device_shifts(cell, transistors, probability, table, scale), pin_probability


# ---------------------------------------------------------------------------
# Sampled nets and the outer table intervals
# ---------------------------------------------------------------------------

# laws tabulated from a closed formula
FORMULAS = {"law1": laws.law1}


def outer_interval(table, p):
    """True for a p strictly inside the first or last interval of the table."""
    return table.p[0] < p < table.p[1] or table.p[-2] < p < table.p[-1]


def shift_error(table, kinds, p, error):
    """Largest change of a looked-up shift over p plus or minus its error, in mV.

    Inside one table interval this is the error times the interval's slope.
    """
    worst = 0.0
    for kind in kinds:
        centre = table.shift(kind, p)
        for moved in (min(1.0, p + error), max(0.0, p - error)):
            worst = max(worst, abs(table.shift(kind, moved) - centre))
    return worst


def worst_net(nets):
    """Net with the largest shift error; equal errors keep the first name in sorted order."""
    if not nets:
        raise EgretError("no sampled net to choose from")
    best = None
    for net in sorted(nets):
        if best is None or nets[net]["shift_error_mV"] > nets[best]["shift_error_mV"]:
            best = net
    return best, nets[best]["shift_error_mV"]


def outer_gates(shifted, table, law_name):
    """Gates whose p falls inside an outer table interval, with the table's and the formula's shift."""
    formula = FORMULAS.get(law_name)
    found = {}
    for device in shifted:
        p = device["p"]
        if not outer_interval(table, p):
            continue
        key = (device["gate"], device["kind"])
        if key in found:
            continue
        listed = table.shift(device["kind"], p)
        exact = formula(device["kind"], p) if formula else None
        found[key] = {"net": device["gate"], "kind": device["kind"], "p": p, "table_mV": round(listed, 6),
                      "formula_mV": None if exact is None else round(exact, 6),
                      "difference_mV": None if exact is None else round(listed - exact, 6)}
    return [found[key] for key in sorted(found)]


def sampled_nets(sample, shifted, table):
    """Record fields of every sampled inner net, with the shifts of its gates."""
    kinds = {}
    for device in shifted:
        kinds.setdefault(device["gate"], set()).add(device["kind"])
    fields = sample.summary()
    for net, entry in fields["nets"].items():
        gated = sorted(kinds.get(net, ()))
        entry["shift_mV"] = {kind: round(table.shift(kind, entry["p"]), 6) for kind in gated}
        entry["shift_error_mV"] = round(shift_error(table, gated, entry["p"], entry["error"]), 6)
        entry["grid_shift_mV"] = round(shift_error(table, gated, entry["p"], entry["grid_bound"]), 6)
        entry["outer_interval"] = outer_interval(table, entry["p"])
    net, worst = worst_net(fields["nets"])
    fields["worst"] = {"net": net, "shift_error_mV": worst}
    return fields


def scale_parameter(device_name):
    return f"scale_{device_name.lower()}"


def aged_text(cell, aged_cell, netlist_text, shifted, header, scalable=False):
    """The extracted subcircuit renamed, with each gate moved behind a DC source.

    The source adds +|dVth| to a pfet's gate and -dVth to an nfet's, which
    moves the whole current and charge characteristic along the gate voltage.
    A scalable netlist multiplies each source by a global parameter named by
    scale_parameter, which the deck must define.
    """
    by_name = {device["name"]: device for device in shifted}
    lines = [f"* {line}" if line else "*" for line in header]
    inside = False
    seen = set()
    for raw in netlist_text.splitlines():
        words = raw.split()
        if not words:
            lines.append(raw)
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
            lines.append(" ".join([words[0], aged_cell] + words[2:]))
            continue
        if head == ".ends" and inside:
            inside = False
            lines.append(raw)
            continue
        if raw.startswith("+") and inside:
            raise EgretError("continuation lines are not expected in an extracted netlist")
        if inside and words[0] in by_name:
            device = by_name[words[0]]
            if words[2] != device["gate"]:
                raise EgretError(f"{words[0]}: gate {words[2]} differs from {device['gate']}")
            node = f"shift_{words[0]}"
            volts = device["shift_mV"] / 1000.0 * (1 if device["kind"] == "pfet" else -1) + 0.0
            lines.append(" ".join(words[:2] + [node] + words[3:]))
            value = f"{{{volts:.9f}*{scale_parameter(words[0])}}}" if scalable else f"{volts:.9f}"
            lines.append(f"Vshift_{words[0]} {node} {device['gate']} {value}")
            seen.add(words[0])
            continue
        lines.append(raw)
    missing = set(by_name) - seen
    if missing:
        raise EgretError(f"devices {sorted(missing)} were not found in the netlist")
    return "\n".join(lines) + "\n"


def write_aged(cell, digits, law_name, table_path=None, corner_name="tt", view="c", build=paths.BUILD,
               jobs=1, scale=None, cycles=None, seed=None):
    """Write the aged netlist of one bin and its record of probabilities and shifts.

    cycles and seed apply to a cell with a free-running clock only.
    """
    try:
        table = laws.load(law_name, table_path)
    except EgretError as error:
        raise StepError(STEP, cell, str(error)) from None
    table_path = table.path
    try:
        digits = _digits(digits)
        aged_cell = levels.aged_name(cell, digits)
    except EgretError as error:
        raise StepError(STEP, cell, str(error)) from None
    ports, transistors, pin_probability, probability, sample = bin_probabilities(
        cell, digits, corner_name, view, build, jobs, cycles, seed)
    shifted = device_shifts(cell, transistors, probability, table, scale)
    outer = outer_gates(shifted, table, law_name)
    sampling = sampled_nets(sample, shifted, table) if sample else None

    source = paths.extracted(view, cell, build)
    header = [
        f"{aged_cell}: aged netlist of {cell}, generated by egret.aged",
        f"from the {view} view {paths.shown(source)}, corner {corner_name}, law {law_name}.",
        f"Threshold shifts from {paths.shown(table_path)}, a stated assumption and not a",
        "calibrated model, because the kits carry no BTI data.",
        "device  kind  gate net  p(gate high)  shift (mV)",
    ] + [f"{d['name']}  {d['kind']}  {d['gate']}  {d['p']:.6f}  {d['shift_mV']:.4f}" for d in shifted]
    if scale:
        header.append("shift scale: " + ", ".join(f"{name} x{factor:g}" for name, factor in sorted(scale.items())))
    if sampling:
        header += [
            "Inner gate nets from a seeded random transient: seed "
            f"{sampling['seed']}, {sampling['cycles']} cycles of {sampling['period_ns']:g} ns",
            f"after {sampling['warmup_cycles']} warm-up cycles, {sampling['instants_per_cycle']} instants a cycle, "
            f"error from {sampling['batches']} batch means.",
            "net  p(high)  error  grid bound",
        ] + [f"{net}  {entry['p']:.6f}  {entry['error']:.6f}  {entry['grid_bound']:.6f}"
             for net, entry in sorted(sampling["nets"].items())]
    if outer:
        header.append("Gates inside an outer table interval, looked up in the table as any other p:")
        header.append("net  kind  p  table (mV)  formula (mV)  difference (mV)")
        for gate in outer:
            exact = ["none", "none"] if gate["formula_mV"] is None else \
                [f"{gate['formula_mV']:.4f}", f"{gate['difference_mV']:+.4f}"]
            header.append(f"{gate['net']}  {gate['kind']}  {gate['p']:.9f}  {gate['table_mV']:.4f}  {'  '.join(exact)}")
    try:
        text = aged_text(cell, aged_cell, source.read_text(), shifted, header)
    except EgretError as error:
        raise StepError(STEP, cell, str(error)) from None

    target = paths.aged_netlist(corner_name, view, law_name, aged_cell, build)
    record = {
        "generator": "egret.aged", "cell": cell, "aged_cell": aged_cell, "digits": "".join(map(str, digits)),
        "law": law_name, "shift_table": paths.shown(table_path), "corner": corner_name, "view": view,
        "pins": pin_probability, "scale": scale or {},
        "devices": [{key: d[key] for key in ("name", "kind", "model", "gate", "p", "shift_mV")}
                    | {"params": d["params"]} for d in shifted],
        "outer_interval": outer,
    }
    if sampling:
        record["sampling"] = sampling
    target.parent.mkdir(parents=True, exist_ok=True)
    for path, content in ((target.with_suffix(".json"), json.dumps(record, indent=1, sort_keys=True) + "\n"),
                          (target, text)):
        temporary = path.with_name(path.name + ".part")
        temporary.write_text(content)
        os.replace(temporary, path)
    return target, record


def bin_groups(names):
    """Bins grouped by their cell, in the order given.

    The operating points of a cell share one run folder, so the bins of one
    cell are written one after another by the same worker.
    """
    groups = {}
    for name in names:
        cell, digits = levels.parse_aged_name(name)
        groups.setdefault(cell, []).append((name, cell, digits))
    return list(groups.values())


def write_bins(names, law_name, table_path=None, corner_name="tt", view="c", build=paths.BUILD, jobs=None,
               report=print):
    """Aged netlists of many bins, the bins of different cells in parallel."""
    if jobs is not None and jobs < 1:
        raise EgretError(f"--jobs must be 1 or more, not {jobs}")
    groups = bin_groups(names)
    total = jobs or workers()
    parallel = max(1, min(total, len(groups)))
    each = max(1, total // parallel)
    done = []

    def write_group(group):
        for name, cell, digits in group:
            started = time.time()
            _, record = write_aged(cell, digits, law_name, table_path, corner_name, view, build, each)
            done.append(name)
            shifts = ", ".join(f"{d['name']} {d['shift_mV']:.2f}" for d in record["devices"])
            sampled = record.get("sampling")
            transient = (f", transient of {sampled['cycles']} cycles {sampled['seconds']:.1f} s, "
                         f"worst shift error {sampled['worst']['shift_error_mV']:.3f} mV" if sampled else "")
            report(f"{cells.short(name)}: {len(record['devices'])} devices, {time.time() - started:.1f} s"
                   f"{transient}, shifts (mV) {shifts}, {len(done)} of {len(names)} bins done")

    with ThreadPoolExecutor(max_workers=parallel) as pool:
        futures = [pool.submit(write_group, group) for group in groups]
    for future in futures:
        future.result()
    return done


def main(argv=None):
    import argparse
    from egret.errors import run_step

    parser = argparse.ArgumentParser(prog="python3 -m egret.aged.netlist",
                                     description="Write aged netlists of stress bins named like CELL_bCODE.")
    parser.add_argument("bins", nargs="+")
    laws.add_options(parser)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--view", default="c")
    parser.add_argument("--build", type=Path, default=paths.BUILD)
    parser.add_argument("--jobs", type=int, default=None, help="ngspice processes at once (default: EGRET_JOBS "
                        "or one a core)")
    args = parser.parse_args(argv)

    def step():
        laws.load(args.law, args.shift_table)
        write_bins(args.bins, args.law, args.shift_table, args.corner, args.view, args.build, args.jobs,
                   lambda line: print(line, flush=True))

    return run_step(step)


if __name__ == "__main__":
    raise SystemExit(main())
