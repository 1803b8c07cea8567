# ---------------------------------------------------------------------------
# __init__.py  Techmap mapping, equivalence and STA of a design
# ---------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import tempfile
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString

from egret import paths, tools
from egret.aged import delta
from egret.errors import EgretError, StepError, ToolMissing
from egret.stress import levels

STEP = "mapping"
SCRIPT = paths.TCL / "map.tcl"
TIMING_SCRIPT = paths.TCL / "sta_mapped.tcl"
TECHMAP = paths.TCL / "techmap_gates.v"

DESIGN = paths.ROOT / "tests" / "cases" / "design" / "acc4.v"
TOP = "acc4"
CORNER = "tt"
LAW = "law1"
OUT = paths.BUILD / "design" / paths.FRESH


# ---------------------------------------------------------------------------
# Gate uses
# ---------------------------------------------------------------------------

# The ties themselves are placed by the techmap file and by dfflibmap.

@dataclass(frozen=True)
class Use:
    internal: str
    inputs: tuple
    outputs: tuple
    abc: str = ""
    flop: bool = False
    also: tuple = ()
    tied: tuple = ()
    open: tuple = ()

    def times(self, related, pin):
        """Whether an arc carries paths in this use: a tied input or an open output carries none."""
        return related not in self.tied and pin not in self.open


USES = {
    "NAND2": Use("$_NAND_",    ("A1", "A2", "B1_N"),     ("Y",),           abc="NAND", tied=("B1_N",)),
    "NOR2":  Use("$_NOR_",     ("A", "B", "C"),          ("Y",),           abc="NOR", tied=("C",)),
    "NOT":   Use("$_NOT_",     ("A", "B", "C"),          ("Y",),           tied=("B", "C")),
    "XOR2":  Use("$_XOR_",     ("A", "B"),               ("COUT", "SUM"),  abc="XOR", open=("COUT",)),
    "MUX2":  Use("$_MUX_",     ("A0", "A1", "S"),        ("Y",),           abc="MUX", also=("NOT",)),
    "DFF":   Use("$_DFF_P_",   ("CLK", "D", "RESET_B"),  ("Q",),           flop=True, tied=("RESET_B",)),
    "DFFR":  Use("$_DFF_PN0_", ("CLK", "D", "RESET_B"),  ("Q",),           flop=True),
}
REQUIRED = ("NAND2", "NOR2", "NOT")
CLOCK_PIN = "CLK"

FRESH_GATES = {
    "NAND2": "sky130_fd_sc_hd__a21boi_1",
    "NOR2":  "sky130_fd_sc_hd__nor3_4",
    "NOT":   "sky130_fd_sc_hd__nor3_4",
    "XOR2":  "sky130_fd_sc_hd__ha_2",
    "MUX2":  "sky130_fd_sc_hd__mux2i_2",
    "DFF":   "sky130_fd_sc_hd__dfrtp_1",
    "DFFR":  "sky130_fd_sc_hd__dfrtp_1",
}

AGED_GATES = {
    "NAND2": "sky130_fd_sc_hd__a21boi_1_b336",
    "NOR2":  "sky130_fd_sc_hd__nor3_4_b330",
    "NOT":   "sky130_fd_sc_hd__nor3_4_b300",
    "XOR2":  "sky130_fd_sc_hd__ha_2_b33",
    "MUX2":  "sky130_fd_sc_hd__mux2i_2_b333",
    "DFF":   "sky130_fd_sc_hd__dfrtp_1_b36",
    "DFFR":  "sky130_fd_sc_hd__dfrtp_1_b35",
}


def fresh_liberty():
    return [paths.committed_liberty(CORNER, cell) for cell in sorted(set(FRESH_GATES.values()))]


def left_out_arcs(name, law=LAW):
    """Pin pairs that a bin's ageing-shift record leaves out of its Liberty; a missing or garbled record fails."""
    return sorted(delta.read_record(name, CORNER, law))


def aged_gates(law=LAW):
    """The bin of each use and notes; a use whose bin leaves out an arc that it times takes its fresh cell.

    A bin without one of its arcs would drop every path through that arc from
    the timing without a warning. An arc from a tied input or to an open
    output carries no path in the use.
    """
    gates, notes = {}, []
    for gate, name in AGED_GATES.items():
        pairs = left_out_arcs(name, law)
        timed = [pair for pair in pairs if USES[gate].times(*pair)]
        gates[gate] = FRESH_GATES[gate] if timed else name
        if timed:
            notes.append(f"{gate} on fresh {FRESH_GATES[gate]}, because the ageing-shift record of {name} "
                         f"leaves out " + ", ".join(f"{related} to {pin}" for related, pin in timed))
        elif pairs:
            notes.append(f"{gate} on {name}, whose ageing-shift record leaves out "
                         + ", ".join(f"{related} to {pin}" for related, pin in pairs) + ", untimed in this use")
    return gates, notes


def aged_liberty(law=LAW):
    gates, _ = aged_gates(law)
    fresh = set(FRESH_GATES.values())
    return [paths.committed_liberty(CORNER, cell) if cell in fresh else paths.LIB / CORNER / law / f"{cell}.lib"
            for cell in sorted(set(gates.values()))]


# ---------------------------------------------------------------------------
# Liberty cells
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Cell:
    name: str
    file: Path
    pins: dict
    clock: str = None
    rising: bool = True
    arcs: frozenset = frozenset()


def _text(value):
    return value.value if isinstance(value, EscapedString) else str(value)


CLOCKED_ON = re.compile(r"\s*(!?)\s*([A-Za-z_]\w*)\s*")


def _clock(cell, name, path, design):
    """Clock pin of a cell's ff group and whether it is the rising edge; no pin for a
    combinational cell."""
    groups = cell.get_groups("ff")
    if not groups:
        return None, True
    if len(groups) > 1:
        raise StepError(STEP, design, f"cell {name} in {path} has {len(groups)} ff groups")
    attributes = [attribute.name for attribute in groups[0].attributes]
    if "clocked_on" not in attributes:
        raise StepError(STEP, design, f"the ff group of cell {name} in {path} has no clocked_on")
    text = _text(groups[0]["clocked_on"])
    match = CLOCKED_ON.fullmatch(text)
    if match is None:
        raise StepError(STEP, design, f"cannot read clocked_on '{text}' of cell {name} in {path}")
    return match.group(2), not match.group(1)


def read_cells(libraries, design=TOP):
    """Every cell of the given Liberty files with its pin directions and clock pin."""
    if not libraries:
        raise StepError(STEP, design, "no Liberty file was given")
    cells = {}
    for library in libraries:
        path = Path(library)
        if not path.is_file():
            raise StepError(STEP, design, f"Liberty file {path} is missing")
        try:
            group = parse_liberty(path.read_text())
        except (LibertyParserError, UnicodeDecodeError) as error:
            raise StepError(STEP, design, f"cannot read Liberty file {path} ({error})") from None
        found = group.get_groups("cell")
        if not found:
            raise StepError(STEP, design, f"Liberty file {path} defines no cell")
        for cell in found:
            name = _text(cell.args[0])
            if name in cells:
                raise StepError(STEP, design, f"cell {name} is defined in both"
                                              f" {cells[name].file} and {path}")
            pins = {_text(pin.args[0]): _text(pin["direction"]) for pin in cell.get_groups("pin")}
            arcs = frozenset((related, _text(pin.args[0])) for pin in cell.get_groups("pin")
                             if _text(pin["direction"]) == "output" for timing in pin.get_groups("timing")
                             for related in _text(timing.get("related_pin", "")).split())
            cells[name] = Cell(name, path, pins, *_clock(cell, name, path, design), arcs=arcs)
    return cells


def check_gates(gates, cells, design=TOP):
    """Each chosen cell must exist, carry exactly the pins of its use and be a flip-flop where
    the use is one."""
    for gate in REQUIRED:
        if gate not in gates:
            raise StepError(STEP, design, f"no cell was chosen for {gate}")
    for gate, name in gates.items():
        if gate not in USES:
            raise StepError(STEP, design, f"unknown gate {gate} (known: {', '.join(USES)})")
        if name not in cells:
            raise StepError(STEP, design, f"cell {name} chosen for {gate} is not defined"
                                          " by any of the Liberty files")
        use = USES[gate]
        expected = {**{pin: "input" for pin in use.inputs}, **{pin: "output" for pin in use.outputs}}
        if cells[name].pins != expected:
            found = " ".join(f"{pin}:{kind}" for pin, kind in cells[name].pins.items())
            raise StepError(STEP, design, f"cell {name} chosen for {gate} has pins {found},"
                                          f" the use connects {' '.join(expected)}")
        clock = cells[name].clock
        if use.flop and (clock != CLOCK_PIN or not cells[name].rising):
            raise StepError(STEP, design, f"cell {name} chosen for {gate} is not a flip-flop"
                                          f" on the rising edge of {CLOCK_PIN}")
        if not use.flop and clock is not None:
            raise StepError(STEP, design, f"cell {name} chosen for {gate} is a flip-flop")
        missing = sorted(pair for pair in twin_arcs(name, design) - cells[name].arcs if use.times(*pair))
        if missing:
            raise StepError(STEP, design, f"cell {name} chosen for {gate} has no timing arc "
                                          + ", ".join(f"{related} to {pin}" for related, pin in missing)
                                          + " of its fresh cell")


def twin_arcs(name, design=TOP):
    """(related pin, output) of every timing arc that the fresh cell of a cell or bin carries."""
    from egret import cells as catalogue
    try:
        base = name if name in catalogue.CATALOGUE else levels.parse_aged_name(name)[0]
        info = catalogue.get(base)
    except EgretError as error:
        raise StepError(STEP, design, f"cell {name} is neither a cell of the catalogue nor a bin of one "
                                      f"({error})") from None
    if info.notes == "sequential":
        from egret.characterise import sequential
        return {(sequential.CLOCK, sequential.OUTPUT), (sequential.CLEAR, sequential.OUTPUT)}
    return {(arc.related_pin, arc.pin) for arc in catalogue.arcs(info)}


def placed_cells(gates, counts):
    """Library cells that the techmap and dfflibmap place for the given gate counts."""
    placed = Counter()
    for gate, count in counts.items():
        for use in (gate, *USES[gate].also):
            placed[gates[use]] += count
    return +placed


# ---------------------------------------------------------------------------
# Netlist reading
# ---------------------------------------------------------------------------

# The reader takes the structural subset that Yosys writes: declarations,
# assigns and instances with named connections. Anything else stops it.

@dataclass
class Instance:
    type: str
    name: str
    pins: dict


@dataclass
class Module:
    name: str
    instances: list = field(default_factory=list)
    assigns: list = field(default_factory=list)
    ports: dict = field(default_factory=dict)


COMMENTS = re.compile(r"/\*.*?\*/|//[^\n]*|\(\*.*?\*\)", re.S)
IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
MODULE = re.compile(rf"module\s+({IDENTIFIER})\s*(?:\(.*\))?", re.S)
DECLARATION = re.compile(r"(?:input|output|inout|wire)\b")
PORT = re.compile(r"(input|output|inout)\s+(?:(?:wire|reg)\s+)?(?:\[[^\]]*\]\s*)?(.+)", re.S)
ASSIGN = re.compile(r"assign\s+(.+?)\s*=\s*(.+)", re.S)
INSTANCE = re.compile(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", re.S)
CONNECTION = re.compile(rf"\.\s*({IDENTIFIER})\s*\(\s*([^()]*?)\s*\)")
CONSTANT = re.compile(r"1'[bh]([01])")


def bare(name):
    return name[1:] if name.startswith("\\") else name


def constant(expression):
    """0 or 1 for a one-bit constant, None for a net."""
    match = CONSTANT.fullmatch(expression.strip())
    return int(match.group(1)) if match else None


def read_netlist(text, source="netlist"):
    """Modules of a structural Verilog netlist, by name."""
    text = COMMENTS.sub(" ", text)
    text = re.sub(r"\bendmodule\b", "endmodule;", text)
    modules = {}
    current = None
    for statement in text.split(";"):
        statement = statement.strip()
        if not statement:
            continue
        if current is None:
            match = MODULE.fullmatch(statement)
            if match is None:
                raise ValueError(f"{source}: expected a module, found '{statement[:60]}'")
            current = Module(bare(match.group(1)))
            modules[current.name] = current
            continue
        if statement == "endmodule":
            current = None
        elif DECLARATION.match(statement):
            if match := PORT.fullmatch(statement):
                for name in match.group(2).split(","):
                    current.ports[bare(name.strip())] = match.group(1)
        elif match := ASSIGN.fullmatch(statement):
            current.assigns.append((match.group(1), match.group(2)))
        elif match := INSTANCE.fullmatch(statement):
            body = match.group(3)
            pins = {bare(pin): net for pin, net in CONNECTION.findall(body)}
            if CONNECTION.sub("", body).strip(" \t\n,"):
                raise ValueError(f"{source}: cannot read the connections of"
                                 f" {bare(match.group(2))}: '{body.strip()[:60]}'")
            current.instances.append(Instance(bare(match.group(1)), bare(match.group(2)), pins))
        else:
            raise ValueError(f"{source}: cannot read '{statement[:60]}'")
    if current is not None:
        raise ValueError(f"{source}: module {current.name} has no endmodule")
    return modules


# ---------------------------------------------------------------------------
# Tool runs
# ---------------------------------------------------------------------------

def _require(name, design):
    try:
        return tools.require(name)
    except ToolMissing as error:
        raise StepError(STEP, design, str(error)) from None


def _run(command, environment, folder):
    run = subprocess.run(command, cwd=folder, env={**os.environ, **environment},
                         stdin=subprocess.DEVNULL, capture_output=True, text=True, errors="replace")
    return run.returncode, run.stdout + run.stderr


def _tail(output, count=4):
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    return " | ".join(lines[-count:]) or "no output"


def _errors(output):
    found = [line.strip() for line in output.splitlines()
             if line.startswith(("ERROR:", "map.tcl:"))]
    return " | ".join(found[:4]) or _tail(output)


def _library_list(libraries):
    return "\n".join(str(Path(library).resolve()) for library in libraries)


# ABC warns on every purely combinational network that there is nothing
# sequential to sweep. That line is expected, and any other warning stops
# the mapping.
YOSYS_WARNING = re.compile(r"^(?:ABC: )?Warning:.*$", re.M)
HARMLESS = ("ABC: Warning: The network is combinational",)


def _yosys(action, design, top, libraries, folder, log, extra):
    yosys = _require("yosys", top)
    environment = {
        "EGRET_ACTION":  action,
        "EGRET_DESIGN":  str(Path(design).resolve()),
        "EGRET_TOP":     top,
        "EGRET_LIBERTY": _library_list(libraries),
        "EGRET_TECHMAP": str(TECHMAP),
        **extra,
    }
    # TMPDIR is kept short because Yosys's abc hangs where TERM is unset
    # and TMPDIR is long.
    environment["TMPDIR"] = "/tmp"
    status, output = _run([yosys, "-c", str(SCRIPT)], environment, folder)
    Path(log).write_text(output)
    return status, output


# ---------------------------------------------------------------------------
# Steps
# ---------------------------------------------------------------------------

def synthesise(design, top, libraries, gates, folder):
    """Map DESIGN into FOLDER/mapped.v; return the count of each gate."""
    folder = Path(folder).resolve()
    if not Path(design).is_file():
        raise StepError(STEP, top, f"design {design} is missing")
    cells = read_cells(libraries, top)
    check_gates(gates, cells, top)

    chosen = [gate for gate in USES if gate in gates]
    settings = {
        "EGRET_OUT":       str(folder),
        "EGRET_ABC_GATES": ",".join(USES[gate].abc for gate in chosen if USES[gate].abc),
        "EGRET_KEEP":      " ".join(USES[gate].internal for gate in chosen),
        "EGRET_CELLS":     "\n".join(f"{gate} {gates[gate]}" for gate in chosen
                                     if not USES[gate].flop),
        "EGRET_FLOPS":     "\n".join(f"{USES[gate].internal}\t{cells[gates[gate]].file.resolve()}"
                                     for gate in chosen if USES[gate].flop),
    }
    status, output = _yosys("map", design, top, libraries, folder, folder / "map.log", settings)

    internal = {USES[gate].internal: gate for gate in chosen}
    stat = folder / "gates.json"
    counts = Counter()
    if stat.is_file():
        for module in json.loads(stat.read_text())["modules"].values():
            counts.update(module["num_cells_by_type"])
        others = {kind: count for kind, count in counts.items() if kind not in internal}
        if others:
            listed = ", ".join(f"{kind} {count}" for kind, count in sorted(others.items()))
            raise StepError(STEP, top, f"Yosys left cell types that no given use places: {listed}")
    if status != 0:
        raise StepError(STEP, top, f"Yosys failed to map {design}: {_errors(output)}")
    if not stat.is_file():
        raise StepError(STEP, top, "Yosys wrote no gate count")

    warnings = [line for line in YOSYS_WARNING.findall(output) if not line.startswith(HARMLESS)]
    if warnings:
        raise StepError(STEP, top, "Yosys warned while mapping: " + " | ".join(warnings[:4]))

    netlist = folder / "mapped.v"
    if not netlist.is_file() or not netlist.read_text().strip():
        raise StepError(STEP, top, "Yosys wrote no mapped netlist")
    return Counter({internal[kind]: count for kind, count in counts.items()})


def tie_mismatch(instance):
    """Why a stress bin's pins disagree with its digits, or None.

    A pin tied to 1'b0 must carry digit 0 and one tied to 1'b1 digit 6, and a
    pin on a net must carry a toggling level (1 to 5). A fresh cell has no digits.
    """
    try:
        cell, digits = levels.parse_aged_name(instance.type)
    except EgretError:
        return None
    for pin, digit in zip(levels.coded_pins(cell), digits):
        value = constant(instance.pins.get(pin, ""))
        if value is None and digit in (0, 6):
            return f"has {pin} on a net, but its bin digit {digit} is for a tied pin"
        if value is not None and digit != (6 if value else 0):
            return f"ties {pin} to {value}, but its bin digit is {digit}"
    return None


def load(netlist, top):
    """The one module TOP of a flat netlist."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise StepError(STEP, top, f"netlist {netlist} is missing")
    try:
        modules = read_netlist(netlist.read_text(), str(netlist))
    except ValueError as error:
        raise StepError(STEP, top, str(error)) from None

    if top not in modules:
        raise StepError(STEP, top, f"netlist {netlist} holds no module {top}")
    if len(modules) > 1:
        others = ", ".join(name for name in modules if name != top)
        raise StepError(STEP, top, f"netlist {netlist} is not flat, it also defines {others}")
    return modules[top]


def check_cells(netlist, top, cells):
    """Count the instances of each cell; fail on any cell outside the libraries.

    An open output (COUT of the half adder) is accepted and an open input is not.
    """
    counts = Counter()
    for instance in load(netlist, top).instances:
        label = f"{instance.name} ({instance.type})"
        if instance.type.startswith("$"):
            raise StepError(STEP, top, f"internal Yosys cell {label} is left in {netlist}")
        if instance.type not in cells:
            raise StepError(STEP, top, f"cell {label} is not defined by any of the Liberty files")
        pins = cells[instance.type].pins
        unknown = sorted(set(instance.pins) - set(pins))
        if unknown:
            raise StepError(STEP, top, f"{label} connects pins {' '.join(unknown)}"
                                       " that the cell does not have")
        open_inputs = sorted(pin for pin, kind in pins.items()
                             if kind == "input" and not instance.pins.get(pin))
        if open_inputs:
            raise StepError(STEP, top, f"{label} leaves input {' '.join(open_inputs)} open")
        mismatch = tie_mismatch(instance)
        if mismatch:
            raise StepError(STEP, top, f"{label} {mismatch}")
        counts[instance.type] += 1
    if not counts:
        raise StepError(STEP, top, f"netlist {netlist} holds no cell instance")
    return counts


def check_counts(found, placed, top):
    """The netlist must hold exactly the cells that the gate counts place."""
    if found != placed:
        raise StepError(STEP, top, f"the netlist holds {_listed(found)},"
                                   f" the mapped gates place {_listed(placed)}")


def find_clock(netlist, top, cells):
    """The one input port that clocks every flip-flop, or None without flip-flops."""
    module = load(netlist, top)
    nets = set()
    for instance in module.instances:
        cell = cells.get(instance.type)
        if cell is not None and cell.clock is not None:
            nets.add(instance.pins.get(cell.clock, ""))
    if not nets:
        return None
    if len(nets) > 1:
        raise StepError(STEP, top, f"the flip-flops are clocked by {len(nets)} nets"
                                   f" ({', '.join(sorted(nets))}), the flow times one clock")
    net = bare(nets.pop())
    if module.ports.get(net) != "input":
        raise StepError(STEP, top, f"clock net {net or '(open)'} is not an input port of {top}")
    return net


# equiv_status prints one line for each signal it could not prove.
UNPROVEN = re.compile(r"^\s*Unproven \$equiv \S+: (\S+(?: \[\d+\])?) \S+(?: \[\d+\])?\s*$", re.M)
GOLD_SIGNAL = re.compile(r"\\?(.+?)_gold(?: (\[\d+\]))?")
EQUIV_COUNT = re.compile(r"^Found (\d+) \$equiv cells in egret_equiv:$", re.M)
PROVEN = "Equivalence successfully proven!"


def _signal(text):
    match = GOLD_SIGNAL.fullmatch(text)
    return match.group(1) + (match.group(2) or "") if match else text


def prove(design, top, netlist, libraries, log=None):
    """Prove NETLIST equal to the RTL of DESIGN with Yosys's equiv passes."""
    if not Path(design).is_file():
        raise StepError(STEP, top, f"design {design} is missing")
    with tempfile.TemporaryDirectory(prefix="egret-proof-") as scratch:
        log = Path(log) if log else Path(scratch) / "proof.log"
        status, output = _yosys("prove", design, top, libraries, scratch, log,
                                {"EGRET_NETLIST": str(Path(netlist).resolve())})
    unproven = [_signal(text) for text in UNPROVEN.findall(output)]
    if unproven:
        raise StepError(STEP, top, f"mapped netlist {netlist} is not proven equal to the RTL"
                                   f" ({len(unproven)} unproven: {', '.join(unproven[:8])})")
    if status != 0:
        raise StepError(STEP, top, f"Yosys could not run the proof: {_errors(output)}")
    found = EQUIV_COUNT.findall(output)
    if PROVEN not in output or not found or int(found[-1]) == 0:
        raise StepError(STEP, top, f"Yosys printed no proof result: {_tail(output)}")


@dataclass(frozen=True)
class Timing:
    arrival: float
    endpoint: str
    slack: float


WORST = re.compile(r"^egret worst arrival (\S+) ns at (\S+) slack (\S+) ns$", re.M)
TROUBLE = re.compile(r"Warning|Error|^sta_mapped\.tcl:")


def time_netlist(netlist, top, libraries, clock=None, log=None):
    """Worst path of NETLIST on CLOCK, or on a virtual clock without one; any OpenSTA warning
    fails."""
    sta = _require("sta", top)
    environment = {
        "EGRET_LIBERTY": _library_list(libraries),
        "EGRET_NETLIST": str(Path(netlist).resolve()),
        "EGRET_TOP":     top,
        "EGRET_CLOCK":   clock or "",
    }
    with tempfile.TemporaryDirectory(prefix="egret-sta-") as scratch:
        command = [sta, "-no_init", "-no_splash", "-exit", str(TIMING_SCRIPT)]
        status, output = _run(command, environment, scratch)
    if log:
        Path(log).write_text(output)

    trouble = [line.strip() for line in output.splitlines() if TROUBLE.search(line)]
    if trouble:
        raise StepError(STEP, top, "OpenSTA reported: " + " | ".join(trouble[:4]))
    if status != 0:
        raise StepError(STEP, top, f"OpenSTA exited with status {status}: {_tail(output)}")
    found = WORST.findall(output)
    if len(found) != 1:
        raise StepError(STEP, top, f"OpenSTA printed no worst arrival: {_tail(output)}")
    arrival, endpoint, slack = found[0]
    try:
        return Timing(float(arrival), endpoint, float(slack))
    except ValueError:
        raise StepError(STEP, top, f"cannot read the worst arrival '{arrival}'") from None


# ---------------------------------------------------------------------------
# Whole flow
# ---------------------------------------------------------------------------

@dataclass
class Result:
    top: str
    gates: Counter
    cells: Counter
    clock: str
    timing: Timing
    lines: list
    out: Path


def _listed(counts):
    return ", ".join(f"{name} {count}" for name, count in sorted(counts.items()))


def _place(scratch, out):
    """Swap the finished SCRATCH folder in for OUT."""
    old = out.with_name(f".{out.name}.old.{os.getpid()}")
    if out.exists():
        os.replace(out, old)
    os.replace(scratch, out)
    shutil.rmtree(old, ignore_errors=True)


def map_design(design=DESIGN, top=TOP, libraries=None, gates=None, out=OUT, report=None):
    """Map, check, prove and time DESIGN; place the outputs in OUT only if every step passed."""
    libraries = [Path(library) for library in (libraries or fresh_liberty())]
    gates = dict(gates or FRESH_GATES)
    out = Path(out)
    lines = []

    def step(name, action, describe):
        started = time.monotonic()
        result, detail = "FAIL", ""
        try:
            value = action()
            result, detail = "ok", describe(value)
            return value
        finally:
            line = f"{top:<10} {name:<7} {result:<4}  {detail:<64} {time.monotonic() - started:6.2f} s"
            lines.append(line)
            if report:
                report(line)

    _require("yosys", top)
    _require("sta", top)
    if not Path(design).is_file():
        raise StepError(STEP, top, f"design {design} is missing")
    cells = read_cells(libraries, top)
    check_gates(gates, cells, top)

    out.parent.mkdir(parents=True, exist_ok=True)
    scratch = Path(tempfile.mkdtemp(prefix=f".{out.name}.partial.", dir=out.parent))
    scratch.chmod(0o755)
    netlist = scratch / "mapped.v"

    def netlist_cells():
        found = check_cells(netlist, top, cells)
        check_counts(found, placed_cells(gates, gate_counts), top)
        return found, find_clock(netlist, top, cells)

    try:
        gate_counts = step(
            "map", lambda: synthesise(design, top, libraries, gates, scratch),
            lambda counts: f"{sum(counts.values())} gates: {_listed(counts)}")
        cell_counts, clock = step(
            "cells", netlist_cells,
            lambda found: f"{_listed(found[0])}; clock {found[1] or 'none'}")
        step("proof", lambda: prove(design, top, netlist, libraries, scratch / "proof.log"),
             lambda _: "mapped netlist equals the RTL (equiv_simple, equiv_induct)")
        timing = step(
            "timing", lambda: time_netlist(netlist, top, libraries, clock, scratch / "timing.log"),
            lambda found: f"worst arrival {found.arrival:.4f} ns at {found.endpoint},"
                          f" slack {found.slack:.4f} ns")

        (scratch / "steps.txt").write_text("\n".join(lines) + "\n")
        _place(scratch, out)
    except BaseException:
        shutil.rmtree(scratch, ignore_errors=True)
        raise
    return Result(top, gate_counts, cell_counts, clock, timing, lines, out)
