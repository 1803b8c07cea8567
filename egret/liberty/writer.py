# ---------------------------------------------------------------------------
# writer.py  Liberty files from measured tables
# ---------------------------------------------------------------------------

import contextlib
import json
import math
import os
import re
import tempfile
from pathlib import Path

from liberty.types import Attribute, EscapedString, Group

from egret import kit
from egret.aged import delta
from egret.cells import truth_table
from egret.corners import corner as get_corner
from egret.errors import EgretError, StepError
from egret.paths import FRESH, ROOT, VIEWS

STEP          = "liberty"
GENERATOR     = "egret.characterise"
NUMBER        = "%.6f"

TABLES        = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SENSES        = ("positive_unate", "negative_unate", "non_unate")

# delay tables each timing type carries
TIMING_TYPES  = {
    "combinational": TABLES,
    "rising_edge":   TABLES,
    "clear":         ("cell_fall", "fall_transition"),
}

# constraint tables each check carries, and whether it has a constrained-pin axis
CONSTRAINTS   = {
    "setup_rising":    (("rise_constraint", "fall_constraint"), 2),
    "hold_rising":     (("rise_constraint", "fall_constraint"), 2),
    "recovery_rising": (("rise_constraint",), 2),
    "removal_rising":  (("rise_constraint",), 2),
    "min_pulse_width": (("rise_constraint", "fall_constraint"), 1),
}
FF_KEYS       = ("clocked_on", "next_state", "clear")
UNITS         = {"time": "ns", "capacitance": "pF"}
KIT_UNITS     = {"time_unit": "1ns", "capacitive_load_unit": (1.0, "pf")}

POWER_PIN     = "VPWR"
GROUND_PIN    = "VGND"
PG_ATTRIBUTES = ("pg_type", "voltage_name", "related_bias_pin", "physical_connection")

# Library attributes copied from the kit, in output order
HEADER = (
    "delay_model",
    "time_unit",
    "voltage_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
    "capacitive_load_unit",
    "nom_process",
    "nom_voltage",
    "nom_temperature",
    "default_operating_conditions",
    "default_max_transition",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)


class _Fault(Exception):
    pass


# ---------------------------------------------------------------------------
# Numbers
# ---------------------------------------------------------------------------

def number(value):
    text = NUMBER % value
    if float(text) == 0.0:
        text = NUMBER % 0.0
    return text


def _finite(value, where):
    """Printed form of a delay entry; a delay may be negative at slow input edges."""
    if value is None:
        raise _Fault(f"{where} is missing")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise _Fault(f"{where} is not a number: {value!r}")
    if not math.isfinite(value):
        raise _Fault(f"{where} is {value}")
    return number(value)


def _positive(value, where):
    """Printed form of a slew, index or capacitance, which must stay above zero once printed."""
    text = _finite(value, where)
    if float(text) <= 0.0:
        raise _Fault(f"{where} is {value!r}, not above zero at {NUMBER} precision")
    return text


def _index(group, key, label):
    values = group.get(key)
    if not isinstance(values, list) or not values:
        raise _Fault(f"{key} of {label} is missing or empty")
    texts = [_positive(value, f"{key}[{position}] of {label}") for position, value in enumerate(values)]
    for position in range(1, len(texts)):
        if float(texts[position]) <= float(texts[position - 1]):
            raise _Fault(f"{key} of {label} does not increase at entry {position} "
                         f"({texts[position - 1]} then {texts[position]})")
    return texts


def _table(group, name, label, rows, columns, check):
    """Printed rows of one table; a one-axis table (columns None) is one row."""
    label = f"{name} of {label}"
    values = group.get(name)
    if values is None:
        raise _Fault(f"{label} is missing")
    if columns is None:
        if not isinstance(values, list) or len(values) != rows:
            size = len(values) if isinstance(values, list) else "no"
            raise _Fault(f"{label} has {size} entries, index_1 has {rows}")
        return [", ".join(check(value, f"{label} [{column}]") for column, value in enumerate(values))]
    if not isinstance(values, list) or len(values) != rows:
        size = len(values) if isinstance(values, list) else "no"
        raise _Fault(f"{label} has {size} rows, index_1 has {rows}")
    printed = []
    for row_number, row in enumerate(values):
        if not isinstance(row, list) or len(row) != columns:
            size = len(row) if isinstance(row, list) else "no"
            raise _Fault(f"{label} row {row_number} has {size} entries, index_2 has {columns}")
        printed.append(", ".join(check(value, f"{label} [{row_number}][{column}]")
                                 for column, value in enumerate(row)))
    return printed


# ---------------------------------------------------------------------------
# Kit facts
# ---------------------------------------------------------------------------

def _kit_value(value):
    if isinstance(value, list):
        return [_kit_value(item) for item in value]
    if isinstance(value, EscapedString):
        return EscapedString(value.value)
    if isinstance(value, (int, float)):
        return number(value)
    return value


def _kit_group(group):
    return Group(group.group_name,
                 [_kit_value(argument) for argument in group.args],
                 [Attribute(item.name, _kit_value(item.value)) for item in group.attributes],
                 [_kit_group(child) for child in group.groups])


def _text(value):
    return value.value if isinstance(value, EscapedString) else value


def _kit_attribute(header, name):
    values = header.get_attributes(name)
    if len(values) != 1:
        raise _Fault(f"kit Liberty has {len(values)} '{name}' attributes, expected one")
    return values[0]


def _check_units(header):
    time_unit = _text(_kit_attribute(header, "time_unit"))
    if time_unit != KIT_UNITS["time_unit"]:
        raise _Fault(f"kit time_unit is {time_unit}, tables are in {UNITS['time']}")
    load = _kit_attribute(header, "capacitive_load_unit")
    scale, unit = KIT_UNITS["capacitive_load_unit"]
    if (not isinstance(load, list) or len(load) != 2 or load[0] != scale
            or str(_text(load[1])).lower() != unit):
        raise _Fault(f"kit capacitive_load_unit is {load}, tables are in {UNITS['capacitance']}")


def _header_groups(header):
    condition = _text(_kit_attribute(header, "default_operating_conditions"))
    conditions = header.get_groups("operating_conditions", condition)
    if len(conditions) != 1:
        raise _Fault(f"kit Liberty has no operating_conditions group {condition}")
    groups = [_kit_group(conditions[0])]

    waveforms = header.get_groups("normalized_driver_waveform")
    if not waveforms:
        raise _Fault("kit Liberty has no normalized_driver_waveform group")
    for waveform in waveforms:
        name = _text(waveform.args[0])
        templates = header.get_groups("lu_table_template", name)
        if len(templates) != 1:
            raise _Fault(f"kit Liberty has no lu_table_template {name} for its driver waveform")
        groups.append(_kit_group(templates[0]))
    groups.extend(_kit_group(waveform) for waveform in waveforms)
    return groups


def _pg_pins(kit_cell, voltage_names):
    pg_pins = []
    for kit_pin in kit_cell.get_groups("pg_pin"):
        attributes = [Attribute(item.name, _kit_value(item.value))
                      for item in kit_pin.attributes if item.name in PG_ATTRIBUTES]
        voltage = _text(kit_pin.get_attribute("voltage_name"))
        if voltage not in voltage_names:
            raise _Fault(f"kit pg_pin {_text(kit_pin.args[0])} uses voltage {voltage}, "
                         f"which has no voltage_map")
        pg_pins.append(Group("pg_pin", [EscapedString(_text(kit_pin.args[0]))], attributes))
    names = {_text(pin.args[0]) for pin in pg_pins}
    for needed in (POWER_PIN, GROUND_PIN):
        if needed not in names:
            raise _Fault(f"kit cell has no pg_pin {needed}")
    return pg_pins


def _power_down(kit_cell, name, required):
    """The kit pin's power_down_function, or None where the kit pin states none."""
    kit_pins = [pin for pin in kit_cell.get_groups("pin") if _text(pin.args[0]) == name]
    if len(kit_pins) != 1:
        raise _Fault(f"kit cell has {len(kit_pins)} pins {name}, expected one")
    values = kit_pins[0].get_attributes("power_down_function")
    if not values:
        if required:
            raise _Fault(f"kit output {name} states no power_down_function")
        return None
    if len(values) != 1:
        raise _Fault(f"kit pin {name} has {len(values)} power_down_function attributes, expected one")
    function = _text(values[0])
    if not isinstance(function, str) or not function.strip():
        raise _Fault(f"kit pin {name} has power_down_function {function!r}")
    pg_names = {_text(pin.args[0]) for pin in kit_cell.get_groups("pg_pin")}
    unknown = sorted(set(re.findall(r"[A-Za-z_]\w*", function)) - pg_names)
    if unknown:
        raise _Fault(f"kit power_down_function of pin {name} names {', '.join(unknown)}, "
                     f"which is no pg_pin")
    return function


# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

def _check_pins(pins, kit_cell):
    kit_pins = {_text(pin.args[0]): _text(pin.get_attribute("direction"))
                for pin in kit_cell.get_groups("pin")}
    for name, pin in pins.items():
        if name not in kit_pins:
            raise _Fault(f"pin {name} is not a pin of the kit cell")
        if pin["direction"] != kit_pins[name]:
            raise _Fault(f"pin {name} is an {pin['direction']}, the kit has it as {kit_pins[name]}")
    missing = [name for name in kit_pins if name not in pins]
    if missing:
        raise _Fault(f"kit pin(s) {', '.join(missing)} missing from the tables")


def _read_pins(tables):
    """Pins of the tables; an output function may name the ff group's variables."""
    pins = tables.get("pins")
    if not isinstance(pins, dict) or not pins:
        raise _Fault("pins are missing")
    for name, pin in pins.items():
        if not isinstance(pin, dict) or pin.get("direction") not in ("input", "output"):
            raise _Fault(f"pin {name} has no input or output direction")
    inputs = [name for name, pin in pins.items() if pin["direction"] == "input"]
    ff = tables.get("ff")
    if isinstance(ff, dict) and isinstance(ff.get("variables"), list):
        inputs += [name for name in ff["variables"] if isinstance(name, str)]
    for name, pin in pins.items():
        if pin["direction"] == "output":
            function = pin.get("function")
            if not isinstance(function, str) or not function.strip():
                raise _Fault(f"output {name} has no function")
            try:
                truth_table(function, inputs)
            except EgretError as error:
                raise _Fault(f"output {name}: {error}") from None
    return pins


def _read_arcs(tables, pins):
    arcs = tables.get("arcs")
    if not isinstance(arcs, list) or not arcs:
        raise _Fault("arcs are missing")
    found = {}
    for arc in arcs:
        if not isinstance(arc, dict):
            raise _Fault(f"arc {arc!r} is not an object")
        related, pin = arc.get("related_pin"), arc.get("pin")
        if not isinstance(related, str) or not isinstance(pin, str):
            raise _Fault(f"arc {related!r}->{pin!r} does not name its pins")
        if related not in pins or pins[related]["direction"] != "input":
            raise _Fault(f"arc {related}->{pin} names unknown input pin {related}")
        if pin not in pins or pins[pin]["direction"] != "output":
            raise _Fault(f"arc {related}->{pin} names unknown output pin {pin}")
        sense, kind = arc.get("timing_sense"), arc.get("timing_type")
        if sense not in SENSES:
            raise _Fault(f"arc {related}->{pin} has timing_sense {sense!r}")
        if kind not in TIMING_TYPES:
            raise _Fault(f"arc {related}->{pin} has timing_type {kind!r}")
        key = (related, pin, sense, kind)
        if key in found:
            raise _Fault(f"arc {related}->{pin} ({sense}, {kind}) is given twice")
        label = f"arc {related}->{pin} ({sense})"
        index_1 = _index(arc, "index_1", label)
        index_2 = _index(arc, "index_2", label)
        extra = sorted(set(arc) & set(TABLES) - set(TIMING_TYPES[kind]))
        if extra:
            raise _Fault(f"{label} is {kind} and cannot carry {', '.join(extra)}")
        measured = {}
        for name in TIMING_TYPES[kind]:
            check = _finite if name.startswith("cell_") else _positive
            measured[name] = _table(arc, name, label, len(index_1), len(index_2), check)
        found[key] = (arc, index_1, index_2, measured)
    for name, pin in pins.items():
        if pin["direction"] == "output" and not any(key[1] == name for key in found):
            raise _Fault(f"output {name} has no timing arc")
    return found


def _read_constraints(tables, pins):
    constraints = tables.get("constraints", [])
    if not isinstance(constraints, list):
        raise _Fault("constraints are not a list")
    found = {}
    for entry in constraints:
        if not isinstance(entry, dict):
            raise _Fault(f"constraint {entry!r} is not an object")
        pin, related, kind = entry.get("pin"), entry.get("related_pin"), entry.get("timing_type")
        for name in (pin, related):
            if not isinstance(name, str) or name not in pins or pins[name]["direction"] != "input":
                raise _Fault(f"constraint {kind} of {pin!r} names {name!r}, which is no input pin")
        if kind not in CONSTRAINTS:
            raise _Fault(f"constraint of {pin} has timing_type {kind!r}")
        if (pin, related, kind) in found:
            raise _Fault(f"constraint {kind} of {pin} is given twice")
        label = f"{kind} of {pin} to {related}"
        names, axes = CONSTRAINTS[kind]
        index_1 = _index(entry, "index_1", label)
        index_2 = _index(entry, "index_2", label) if axes == 2 else None
        if axes == 1:
            if "index_2" in entry:
                raise _Fault(f"{label} has an index_2, a pulse width has none")
            output = entry.get("related_output_pin")
            if output not in pins or pins[output]["direction"] != "output":
                raise _Fault(f"{label} has related_output_pin {output!r}, which is no output pin")
        extra = sorted({"rise_constraint", "fall_constraint"} & set(entry) - set(names))
        if extra:
            raise _Fault(f"{label} cannot carry {', '.join(extra)}")
        present = [name for name in names if name in entry]
        if not present:
            raise _Fault(f"{label} holds neither {' nor '.join(names)}")
        check = _positive if kind == "min_pulse_width" else _finite
        measured = {name: _table(entry, name, label, len(index_1), len(index_2) if index_2 else None, check)
                    for name in present}
        found[(pin, related, kind)] = (entry, index_1, index_2, measured)
    return found


def _read_ff(tables, pins):
    ff = tables.get("ff")
    if ff is None:
        return None
    if not isinstance(ff, dict):
        raise _Fault("ff is not an object")
    variables = ff.get("variables")
    if (not isinstance(variables, list) or len(variables) != 2
            or not all(isinstance(name, str) and name.isidentifier() for name in variables)):
        raise _Fault(f"ff variables {variables!r} are not two names")
    for key in FF_KEYS:
        if not isinstance(ff.get(key), str) or not ff[key].strip():
            raise _Fault(f"ff has no {key}")
    for key in ("clocked_on", "next_state"):
        if ff[key] not in pins or pins[ff[key]]["direction"] != "input":
            raise _Fault(f"ff {key} {ff[key]!r} is no input pin")
    try:
        truth_table(ff["clear"], [name for name, pin in pins.items() if pin["direction"] == "input"])
    except EgretError as error:
        raise _Fault(f"ff clear: {error}") from None
    return ff


def _template(kind, index_1, index_2):
    """Template name and group for one table shape."""
    if kind == "delay":
        name = f"delay_{len(index_1)}x{len(index_2)}"
        variables = ("input_net_transition", "total_output_net_capacitance")
    elif index_2 is not None:
        name = f"constraint_{len(index_1)}x{len(index_2)}"
        variables = ("related_pin_transition", "constrained_pin_transition")
    else:
        name = f"pulse_{len(index_1)}"
        variables = ("related_pin_transition",)
    attributes = [Attribute(f"variable_{number}", EscapedString(variable))
                  for number, variable in enumerate(variables, 1)]
    attributes.append(Attribute("index_1", [EscapedString(", ".join(index_1))]))
    if index_2 is not None:
        attributes.append(Attribute("index_2", [EscapedString(", ".join(index_2))]))
    return name, Group("lu_table_template", [EscapedString(name)], attributes)


def _tables(measured, template, index_1, index_2):
    groups = []
    for name, rows in measured.items():
        attributes = [Attribute("index_1", [EscapedString(", ".join(index_1))])]
        if index_2 is not None:
            attributes.append(Attribute("index_2", [EscapedString(", ".join(index_2))]))
        attributes.append(Attribute("values", [EscapedString(row) for row in rows]))
        groups.append(Group(name, [EscapedString(template)], attributes))
    return groups


def _timing(arc, template, index_1, index_2, measured):
    return Group("timing", [], [
        Attribute("related_pin", EscapedString(arc["related_pin"])),
        Attribute("timing_sense", EscapedString(arc["timing_sense"])),
        Attribute("timing_type", EscapedString(arc["timing_type"])),
    ], _tables(measured, template, index_1, index_2))


def _check(entry, template, index_1, index_2, measured):
    attributes = [Attribute("related_pin", EscapedString(entry["related_pin"]))]
    if entry["timing_type"] == "min_pulse_width":
        attributes.append(Attribute("related_output_pin", EscapedString(entry["related_output_pin"])))
    attributes.append(Attribute("timing_type", EscapedString(entry["timing_type"])))
    return Group("timing", [], attributes, _tables(measured, template, index_1, index_2))


def _input_pin(name, pin, max_transition, power_down, checks, sequential):
    rise = _positive(pin.get("rise_capacitance"), f"rise_capacitance of pin {name}")
    fall = _positive(pin.get("fall_capacitance"), f"fall_capacitance of pin {name}")
    mean = _positive((float(rise) + float(fall)) / 2.0, f"capacitance of pin {name}")
    clock = pin.get("clock", False)
    if not isinstance(clock, bool):
        raise _Fault(f"clock of pin {name} is {clock!r}, not true or false")
    attributes = [
        Attribute("direction", EscapedString("input")),
        Attribute("capacitance", mean),
        Attribute("rise_capacitance", rise),
        Attribute("fall_capacitance", fall),
    ]
    if sequential:
        attributes.append(Attribute("clock", EscapedString("true" if clock else "false")))
    elif clock:
        raise _Fault(f"pin {name} is a clock of a cell with no ff group")
    attributes.append(Attribute("max_transition", max_transition))
    if power_down is not None:
        attributes.append(Attribute("power_down_function", EscapedString(power_down)))
    attributes += [
        Attribute("related_power_pin", EscapedString(POWER_PIN)),
        Attribute("related_ground_pin", EscapedString(GROUND_PIN)),
    ]
    return Group("pin", [EscapedString(name)], attributes, checks)


def _output_pin(name, pin, max_capacitance, max_transition, power_down, timings):
    return Group("pin", [EscapedString(name)], [
        Attribute("direction", EscapedString("output")),
        Attribute("function", EscapedString(pin["function"])),
        Attribute("max_capacitance", max_capacitance),
        Attribute("max_transition", max_transition),
        Attribute("power_down_function", EscapedString(power_down)),
        Attribute("related_power_pin", EscapedString(POWER_PIN)),
        Attribute("related_ground_pin", EscapedString(GROUND_PIN)),
    ], timings)


# ---------------------------------------------------------------------------
# Header comment
# ---------------------------------------------------------------------------

def _relative(path):
    path = Path(os.path.abspath(path))
    with contextlib.suppress(OSError):
        path = path.resolve()
    return Path(os.path.relpath(path, ROOT)).as_posix()


def _kit_path(path):
    return "$PDK_ROOT/" + Path(os.path.relpath(path, kit.pdk_root())).as_posix()


def _base_cell(tables):
    """The kit cell an aged bin was built from; a fresh cell is its own."""
    if tables["law"] == FRESH:
        return tables["cell"]
    base = tables.get("base_cell")
    if not isinstance(base, str) or not tables["cell"].startswith(base + "_b"):
        raise _Fault(f"aged cell {tables['cell']} names no base_cell it was built from")
    return base


def _comment(tables, library_name, source, dropped=(), record=None):
    cell, corner, view, law = (tables[key] for key in ("cell", "corner", "view", "law"))
    lines = [
        f"Library {library_name}",
        "",
        "Generated by egret.liberty from the tables file",
        f"  {_relative(source)}",
        f"Every table value comes from the project's own ngspice runs on the {view}",
        f"extracted view of {_base_cell(tables)} (corner {corner}, law {law}).",
        "",
        "Units, thresholds, slew derate, driver waveform, operating conditions and",
        f"voltage maps are read from the kit's {corner} Liberty",
        f"  {_kit_path(kit.liberty_file(corner))}",
        "and no table value is taken from it. The cell area is read from the kit",
        "LEF, and the pg_pin groups and pin power_down_function from the kit",
        "Liberty.",
        "",
    ]
    if law == FRESH:
        lines.append("No threshold shift is applied.")
    else:
        shift = tables.get("shift_table")
        if not isinstance(shift, str) or not shift.strip():
            raise _Fault(f"law {law} names no shift_table")
        if os.path.isabs(shift):
            shift = _relative(shift)
        lines += [f"{cell} is a stress bin of {_base_cell(tables)}. Each transistor's",
                  f"threshold shift under law {law} is a stated assumption, not a calibrated",
                  "model, because the kits carry no BTI data. It is taken from",
                  f"  {shift}"]
    if dropped:
        lines += ["", "Left out, because the ageing change of the arc misses ngspice's by more",
                  f"than {delta.LIMIT_FRACTION:.0%} or {delta.LIMIT_FLOOR_NS * 1e3:g} ps (ageing-shift check record",
                  f"  {record}):"]
        lines += [f"  {pair[0]} to {pair[1]}: {entry['table']} error {entry['error_ps']:+.3f} ps of "
                  f"{entry['limit_ps']:.3f} ps" for pair, entry in dropped]
    if any("*/" in line for line in lines):
        raise _Fault("a name in the header comment contains '*/'")
    return "/*\n" + "".join(f" * {line}".rstrip() + "\n" for line in lines) + " */\n"


# ---------------------------------------------------------------------------
# Library
# ---------------------------------------------------------------------------

def _driver_waveform_name(header):
    """Name of the kit's driver waveform, which a cell must point at to use it."""
    for group in header.get_groups("normalized_driver_waveform"):
        name = group.get("driver_waveform_name")
        if name is not None:
            return _text(name)
    return None


def library_name(cell, corner, law=FRESH):
    name = f"egret_{cell}_{corner}"
    if law != FRESH:
        name += "_" + re.sub(r"\W", "_", law)
    return name


def _check_identity(tables):
    if tables.get("generator") != GENERATOR:
        raise _Fault(f"generator is {tables.get('generator')!r}, expected {GENERATOR}")
    if not isinstance(tables.get("corner"), str):
        raise _Fault("corner is missing")
    get_corner(tables["corner"])
    if tables.get("view") not in VIEWS:
        raise _Fault(f"view {tables.get('view')!r} is not one of {', '.join(VIEWS)}")
    law = tables.get("law")
    if not isinstance(law, str) or not law.strip():
        raise _Fault("law is missing")
    if tables.get("units") != UNITS:
        raise _Fault(f"units are {tables.get('units')!r}, expected {UNITS}")


def _leave_out(arcs, record, identity):
    """Arcs without the pin pairs that a bin's ageing-shift record leaves out, both halves of a pair.

    identity is the (cell, corner, law) that the record must state.
    """
    if record is None:
        return arcs, []
    data, where = record
    if (not isinstance(data, dict) or (data.get("bin"), data.get("corner"), data.get("law")) != identity
            or not isinstance(data.get("left_out"), list)):
        raise _Fault(f"record {where} is not the ageing-shift record of {identity[0]} "
                     f"(corner {identity[1]}, law {identity[2]})")
    pairs = []
    for entry in data["left_out"]:
        fields = ("related_pin", "pin", "table", "error_ps", "limit_ps")
        if not isinstance(entry, dict) or not all(key in entry for key in fields):
            raise _Fault(f"record {where} holds an arc without {', '.join(fields)}")
        pair = (entry["related_pin"], entry["pin"])
        # the header comment prints these, so a garbled one must fail here
        for key in ("error_ps", "limit_ps"):
            _finite(entry[key], f"record {where}: {key} of {pair[0]}->{pair[1]}")
        if not any(key[:2] == pair for key in arcs):
            raise _Fault(f"record {where} leaves out {pair[0]}->{pair[1]}, which the tables do not hold")
        pairs.append((pair, entry))
    kept = {key: value for key, value in arcs.items() if key[:2] not in {pair for pair, _ in pairs}}
    return kept, pairs


def render(tables, source, record=None):
    """Liberty text of one cell; faults are raised as _Fault or EgretError.

    record is (data, path) of the bin's ageing-shift record, whose arcs are left out.
    """
    _check_identity(tables)
    cell, corner, law = tables["cell"], tables["corner"], tables["law"]
    pins = _read_pins(tables)
    measured_arcs = _read_arcs(tables, pins)
    arcs, dropped = _leave_out(measured_arcs, record, (cell, corner, law))
    # an output whose every arc is left out keeps its pin and limits without a timing group
    constraints = _read_constraints(tables, pins)
    ff = _read_ff(tables, pins)
    if constraints and ff is None:
        raise _Fault("constraints are given for a cell with no ff group")

    header = kit.liberty_header(corner)
    kit_cell = kit.liberty_cell(corner, _base_cell(tables))
    _check_units(header)
    _check_pins(pins, kit_cell)

    # library attributes
    attributes = [Attribute(name, _kit_value(_kit_attribute(header, name))) for name in HEADER]
    voltage_maps = header.get_attributes("voltage_map")
    if not voltage_maps:
        raise _Fault("kit Liberty has no voltage_map")
    attributes += [Attribute("voltage_map", _kit_value(item)) for item in voltage_maps]
    voltage_names = {_text(item[0]) for item in voltage_maps}

    # templates, one per table shape
    groups = _header_groups(header)
    templates = {}

    def template(kind, index_1, index_2):
        name, group = _template(kind, index_1, index_2)
        if name not in templates:
            templates[name] = group
            groups.append(group)
        return name

    # timing groups on outputs, checks on the constrained inputs
    timings = {name: [] for name in pins}
    slews = {name: [] for name in pins}
    loads = {name: [] for name in pins}
    transitions = {name: [] for name in pins}
    # pin limits span the characterised range, left-out arcs included
    for key, (arc, index_1, index_2, measured) in measured_arcs.items():
        related, pin = key[:2]
        if key in arcs:
            timings[pin].append(_timing(arc, template("delay", index_1, index_2), index_1, index_2, measured))
        slews[related].append(float(index_1[-1]))
        loads[pin].append(float(index_2[-1]))
        transitions[pin] += [float(value) for table in ("rise_transition", "fall_transition")
                             if table in measured for row in measured[table] for value in row.split(", ")]
    for (pin, related, kind), (entry, index_1, index_2, measured) in constraints.items():
        name = template("constraint", index_1, index_2)
        timings[pin].append(_check(entry, name, index_1, index_2, measured))
        slews[related].append(float(index_1[-1]))
        if index_2 is not None:
            slews[pin].append(float(index_2[-1]))

    # cell
    cell_groups = []
    if ff is not None:
        cell_groups.append(Group("ff", [EscapedString(name) for name in ff["variables"]],
                                 [Attribute(key, EscapedString(ff[key])) for key in FF_KEYS]))
    cell_groups += _pg_pins(kit_cell, voltage_names)
    for name, pin in pins.items():
        if pin["direction"] == "input":
            if not slews[name]:
                raise _Fault(f"input {name} has no timing table to take its max_transition from")
            cell_groups.append(_input_pin(name, pin, number(max(slews[name])), _power_down(kit_cell, name, False),
                                          timings[name], ff is not None))
        else:
            cell_groups.append(_output_pin(name, pin, number(max(loads[name])), number(max(transitions[name])),
                                           _power_down(kit_cell, name, True), timings[name]))
    area = _positive(kit.lef_area(_base_cell(tables)), f"LEF area of {_base_cell(tables)}")
    cell_attributes = [Attribute("area", area)]
    waveform = _driver_waveform_name(header)
    if waveform:
        cell_attributes += [Attribute("driver_waveform_fall", EscapedString(waveform)),
                            Attribute("driver_waveform_rise", EscapedString(waveform))]
    groups.append(Group("cell", [EscapedString(cell)], cell_attributes, cell_groups))

    name = library_name(cell, corner, law)
    library = Group("library", [EscapedString(name)], attributes, groups)
    text = _comment(tables, name, source, dropped, record[1] if record else None) + str(library) + "\n"
    if not text.isascii():
        raise _Fault("the Liberty text holds non-ASCII characters")
    return text


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

def _replace(path, text, cell):
    """Write through a temporary file beside the target, so a failed write keeps the old file."""
    path = Path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
        try:
            with os.fdopen(handle, "w", encoding="ascii", newline="\n") as stream:
                stream.write(text)
                stream.flush()
                os.fsync(stream.fileno())
            os.chmod(temporary, 0o644)
            os.replace(temporary, path)
        except BaseException:
            with contextlib.suppress(OSError):
                os.unlink(temporary)
            raise
    except OSError as error:
        reason = error.strerror or error
        raise StepError(STEP, cell, f"cannot write {_relative(path)}: {reason}") from None


def _cell_name(tables):
    cell = tables.get("cell") if isinstance(tables, dict) else None
    return cell if isinstance(cell, str) and cell else "(no cell)"


def write_liberty(tables, out_path, source, record=None):
    cell = _cell_name(tables)
    try:
        if cell == "(no cell)":
            raise _Fault("the tables name no cell")
        text = render(tables, source, record)
    except StepError:
        raise
    except (_Fault, EgretError) as error:
        raise StepError(STEP, cell, str(error)) from None
    _replace(out_path, text, cell)
    return Path(out_path)


def read_tables(path):
    """Tables JSON of one cell; a file that cannot be read fails under its file name."""
    path = Path(path)
    try:
        tables = json.loads(path.read_text())
    except OSError as error:
        raise StepError(STEP, path.stem, f"cannot read {_relative(path)}: {error.strerror}") from None
    except ValueError as error:
        raise StepError(STEP, path.stem, f"cannot read {_relative(path)}: {error}") from None
    if not isinstance(tables, dict):
        raise StepError(STEP, path.stem, f"{_relative(path)} does not hold a JSON object")
    return tables


def read_record(path, cell):
    """An ageing-shift record as (data, shown path); a missing or garbled one fails."""
    return delta.load_record(path, cell), _relative(Path(path))


def write_from_file(tables_path, out_path, record_path=None):
    tables = read_tables(tables_path)
    record = read_record(record_path, _cell_name(tables)) if record_path else None
    return write_liberty(tables, out_path, str(tables_path), record)
