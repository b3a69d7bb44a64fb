# ---------------------------------------------------------------------------------------------
# liberty.py: Liberty writer of omtix char
# ---------------------------------------------------------------------------------------------
import math
import os
import re
import tempfile
from pathlib import Path

import jinja2
from liberty.parser import parse_liberty

TEMPLATES = Path(__file__).parent / "templates"

# ---------------------------------------------------------------------------------------------
# Names and kinds
# ---------------------------------------------------------------------------------------------
ARC_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
ARC_TYPES = ("combinational", "rising_edge", "falling_edge", "three_state_enable",
             "three_state_disable")
THREE_STATE_TYPES = ("three_state_enable", "three_state_disable")
CONSTRAINT_TYPES = ("setup_rising", "setup_falling", "hold_rising", "hold_falling")
INPUT_KEYS = ("capacitance", "rise_capacitance", "fall_capacitance", "max_transition")
OUTPUT_KEYS = ("max_capacitance", "max_transition")
THREE_STATE_KEYS = ("capacitance", "rise_capacitance", "fall_capacitance")
LATCH_KEYS = ("state", "state_n", "enable", "data_in")
CORNER_KEYS = ("name", "process", "vdd", "temp", "operating_conditions")

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
EXPRESSION = re.compile(r"[A-Za-z0-9_ !&|^+*'()]+$")


class LibertyError(Exception):
    """The library dict cannot be written as Liberty, or a Liberty file cannot be read back."""


# ---------------------------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------------------------
def _need(item, key, where):
    if not isinstance(item, dict):
        raise LibertyError(f"{where}: expected a dict, found {type(item).__name__}")
    if key not in item:
        raise LibertyError(f"{where}: missing key {key!r}")
    return item[key]


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LibertyError(f"{where}: {value!r} is not a number")
    if not math.isfinite(value):
        raise LibertyError(f"{where}: {value} is not a finite number")
    return float(value) + 0.0


def _name(value, where):
    if not isinstance(value, str) or not NAME.match(value):
        raise LibertyError(f"{where}: {value!r} is not a name")
    return value


def _expression(value, where):
    if not isinstance(value, str) or not value.strip() or not EXPRESSION.match(value):
        raise LibertyError(f"{where}: {value!r} is not a Liberty expression")
    return value


def _list(value, where):
    if not isinstance(value, list):
        raise LibertyError(f"{where}: expected a list, found {type(value).__name__}")
    return value


def _index(item, key, where):
    values = _list(_need(item, key, where), f"{where}: {key}")
    if not values:
        raise LibertyError(f"{where}: {key} is empty")
    numbers = [_number(v, f"{where}: {key}[{i}]") for i, v in enumerate(values)]
    for i in range(1, len(numbers)):
        if numbers[i] <= numbers[i - 1]:
            raise LibertyError(f"{where}: {key} is not ascending at entry {i} "
                               f"({numbers[i - 1]} then {numbers[i]})")
    return numbers


def _table(item, key, shape, where):
    """The table `key` of `item` as floats, of exactly `shape` (rows,) or (rows, columns)."""
    values = _list(_need(item, key, where), f"{where}: {key}")
    rows = [row for row in values if isinstance(row, list)]
    if not values or (len(shape) == 2 and len(rows) == len(values) and not any(rows)):
        raise LibertyError(f"{where}: {key} is empty")

    if len(shape) == 1:
        if rows or len(values) != shape[0]:
            found = f"{len(values)} x {len(rows[0])}" if rows else f"{len(values)}"
            raise LibertyError(f"{where}: {key} has shape {found}, expected {shape[0]}")
        return [_number(v, f"{where}: {key}[{i}]") for i, v in enumerate(values)]

    if len(rows) != len(values):
        raise LibertyError(f"{where}: {key} has shape {len(values)}, expected "
                           f"{shape[0]} x {shape[1]}")
    widths = sorted({len(row) for row in rows})
    if len(rows) != shape[0] or widths != [shape[1]]:
        found = "/".join(str(w) for w in widths)
        raise LibertyError(f"{where}: {key} has shape {len(rows)} x {found}, expected "
                           f"{shape[0]} x {shape[1]}")
    return [[_number(v, f"{where}: {key}[{i}][{j}]") for j, v in enumerate(row)]
            for i, row in enumerate(rows)]


def _choice(item, key, choices, where):
    value = _need(item, key, where)
    if value not in choices:
        raise LibertyError(f"{where}: {key} {value!r} is not one of {', '.join(choices)}")
    return value


# ---------------------------------------------------------------------------------------------
# Shaping
# ---------------------------------------------------------------------------------------------
def _pins(cell, where):
    pins = _list(_need(cell, "pins", where), f"{where}: pins")
    if not pins:
        raise LibertyError(f"{where}: pins is empty")

    shaped = []
    for position, pin in enumerate(pins):
        name = _name(_need(pin, "name", f"{where}: pin {position}"), f"{where}: pin {position}")
        at = f"{where}: pin {name}"
        if any(p["name"] == name for p in shaped):
            raise LibertyError(f"{at}: pin given twice")
        direction = _choice(pin, "direction", ("input", "output"), at)
        entry = {"name": name, "direction": direction, "timings": [], "powers": []}
        if direction == "input":
            for key in INPUT_KEYS:
                entry[key] = _number(_need(pin, key, at), f"{at}: {key}")
            clock = _need(pin, "clock", at)
            if not isinstance(clock, bool):
                raise LibertyError(f"{at}: clock {clock!r} is not true or false")
            entry["clock"] = clock
        else:
            entry["function"] = _expression(_need(pin, "function", at), f"{at}: function")
            for key in OUTPUT_KEYS:
                entry[key] = _number(_need(pin, key, at), f"{at}: {key}")
            if "three_state" in pin:
                entry["three_state"] = _expression(pin["three_state"], f"{at}: three_state")
                for key in THREE_STATE_KEYS:
                    entry[key] = _number(_need(pin, key, at), f"{at}: {key}")
        shaped.append(entry)
    return shaped


def _latch(cell, pins, where):
    latch = cell.get("latch")
    if latch is None:
        return None
    at = f"{where}: latch"
    shaped = {key: _expression(_need(latch, key, at), f"{at}: {key}") for key in LATCH_KEYS}
    for key in ("state", "state_n"):
        _name(shaped[key], f"{at}: {key}")
    enable = pins.get(shaped["enable"])
    if enable is not None and enable["direction"] == "input":
        enable["clock"] = True
    return shaped


def _pin_of(item, key, pins, direction, where):
    name = _need(item, key, where)
    pin = pins.get(name)
    if pin is None or pin["direction"] != direction:
        raise LibertyError(f"{where}: {key} {name!r} is not an {direction} pin of the cell")
    return pin


def _arcs(cell, pins, grid, where):
    arcs = _list(_need(cell, "arcs", where), f"{where}: arcs")
    if not arcs:
        raise LibertyError(f"{where}: cell has no arcs")

    seen = set()
    shape = (len(grid["slew"]), len(grid["load"]))
    for position, arc in enumerate(arcs):
        at = f"{where}: arc {position}"
        output = _pin_of(arc, "pin", pins, "output", at)
        related = _pin_of(arc, "related_pin", pins, "input", at)
        at = f"{where}: arc {related['name']} -> {output['name']}"
        sense = _choice(arc, "timing_sense", TIMING_SENSES, at)
        kind = _choice(arc, "timing_type", ARC_TYPES, at)
        key = (output["name"], related["name"], sense, kind)
        if key in seen:
            raise LibertyError(f"{at}: arc given twice ({sense}, {kind})")
        seen.add(key)

        timing = {"related_pin": related["name"], "timing_sense": sense, "timing_type": kind,
                  "states": {edge: str(arc.get("states", {}).get(edge, ""))
                             for edge in ("rise", "fall")}}
        if "when" in arc:
            timing["when"] = _expression(arc["when"], f"{at}: when")
        for table in ARC_TABLES:
            timing[table] = _table(arc, table, shape, at)
        if kind in THREE_STATE_TYPES:
            # their energy is in the cell's powers, one group a side state
            if "three_state" not in output:
                raise LibertyError(f"{at}: {kind} to an output without three_state")
            output["timings"].append(timing)
            continue
        power = {"related_pin": related["name"]}
        for table in POWER_TABLES:
            power[table] = _table(arc, table, shape, at)
        output["timings"].append(timing)
        same = [p for p in output["powers"] if p["related_pin"] == power["related_pin"]]
        if same:
            same[0]["arcs"].append(power)
        else:
            output["powers"].append({**power, "arcs": [power]})

    # one internal_power group a related pin, as the kit writes it: the mean of its arcs
    for pin in pins.values():
        for power in pin.get("powers", []):
            for table in POWER_TABLES:
                power[table] = mean_table([arc[table] for arc in power["arcs"]])

    # groups of their own, each with a when, as the kit writes a three-state enable's
    for position, group in enumerate(_list(cell.get("powers", []), f"{where}: powers")):
        at = f"{where}: power {position}"
        output = _pin_of(group, "pin", pins, "output", at)
        related = _pin_of(group, "related_pin", pins, "input", at)
        power = {"related_pin": related["name"],
                 "when": _expression(_need(group, "when", at), f"{at}: when")}
        for table in POWER_TABLES:
            power[table] = _table(group, table, shape, at)
        output["powers"].append(power)


def mean_table(tables):
    """The entry-by-entry mean of tables of one shape."""
    return [[sum(t[i][j] for t in tables) / len(tables) for j in range(len(tables[0][i]))]
            for i in range(len(tables[0]))]


def _constraints(cell, pins, grid, where):
    size = len(grid["constraint_slew"])
    checks = _list(cell.get("constraints", []), f"{where}: constraints")
    for position, check in enumerate(checks):
        at = f"{where}: constraint {position}"
        pin = _pin_of(check, "pin", pins, "input", at)
        related = _pin_of(check, "related_pin", pins, "input", at)
        kind = _choice(check, "timing_type", CONSTRAINT_TYPES, at)
        at = f"{where}: {kind} {pin['name']} to {related['name']}"
        timing = {"related_pin": related["name"], "timing_type": kind}
        for table in CONSTRAINT_TABLES:
            timing[table] = _table(check, table, (size, size), at)
        pin["timings"].append(timing)

    pulses = _list(cell.get("pulse_widths", []), f"{where}: pulse_widths")
    for position, pulse in enumerate(pulses):
        at = f"{where}: pulse width {position}"
        pin = _pin_of(pulse, "pin", pins, "input", at)
        output = _pin_of(pulse, "related_output_pin", pins, "output", at)
        at = f"{where}: min_pulse_width of {pin['name']}"
        if not any(table in pulse for table in CONSTRAINT_TABLES):
            raise LibertyError(f"{at}: missing key 'rise_constraint'")
        timing = {"related_pin": pin["name"], "related_output_pin": output["name"],
                  "timing_type": "min_pulse_width"}
        for table in CONSTRAINT_TABLES:
            if table in pulse:
                timing[table] = _table(pulse, table, (size,), at)
        pin["timings"].append(timing)


def _cell(cell, grid, position):
    where = f"cell {position}"
    name = _name(_need(cell, "name", where), where)
    where = f"cell {name}"

    pins = _pins(cell, where)
    by_name = {pin["name"]: pin for pin in pins}
    latch = _latch(cell, by_name, where)
    _arcs(cell, by_name, grid, where)
    _constraints(cell, by_name, grid, where)

    leakage = []
    for state, entry in enumerate(_list(_need(cell, "leakage", where), f"{where}: leakage")):
        at = f"{where}: leakage {state}"
        leakage.append({"when": _expression(_need(entry, "when", at), f"{at}: when"),
                        "value": _number(_need(entry, "value", at), f"{at}: value")})

    return {"name": name,
            "area": _number(_need(cell, "area_um2", where), f"{where}: area_um2"),
            "cell_leakage_power": _number(_need(cell, "cell_leakage_power", where),
                                          f"{where}: cell_leakage_power"),
            "leakage": leakage, "latch": latch, "pins": pins}


def context(lib):
    """The template context for `lib`, or LibertyError naming the first fault."""
    where = "library"
    name = _name(_need(lib, "name", where), where)
    where = f"library {name}"
    corner = _need(lib, "corner", where)
    for key in CORNER_KEYS:
        _need(corner, key, f"{where}: corner")
    conditions = _name(corner["operating_conditions"], f"{where}: corner operating_conditions")

    grid = {"slew": _index(lib, "slew_ns", where),
            "load": _index(lib, "load_pf", where),
            "constraint_slew": _index(lib, "constraint_slew_ns", where)}
    slews, loads, checks = (len(grid[key]) for key in ("slew", "load", "constraint_slew"))
    library = {"name": name, "operating_conditions": conditions,
               "vdd": _number(corner["vdd"], f"{where}: corner vdd"),
               "temp": _number(corner["temp"], f"{where}: corner temp"),
               "delay_template": f"del_1_{slews}_{loads}",
               "power_template": "power_outputs_1",
               "constraint_template": f"vio_{checks}_{checks}_1",
               "pulse_template": f"constraint_{checks}_0_1", **grid}

    cells = _list(_need(lib, "cells", where), f"{where}: cells")
    if not cells:
        raise LibertyError(f"{where}: cells is empty")
    shaped = [_cell(cell, grid, position) for position, cell in enumerate(cells)]
    names = [cell["name"] for cell in shaped]
    for cell_name in names:
        if names.count(cell_name) > 1:
            raise LibertyError(f"{where}: cell {cell_name} given twice")
    return {"library": library, "cells": shaped}


# ---------------------------------------------------------------------------------------------
# Writing
# ---------------------------------------------------------------------------------------------
def number(value):
    """Ten significant figures with trailing zeros, as the kit's Liberty."""
    return format(float(value) + 0.0, "#.10g")


def numbers(values):
    return ", ".join(number(v) for v in values)


def _environment():
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                                     undefined=jinja2.StrictUndefined, trim_blocks=True,
                                     lstrip_blocks=True, keep_trailing_newline=True,
                                     autoescape=False)
    environment.filters["number"] = number
    environment.filters["numbers"] = numbers
    return environment


def render(lib):
    return _environment().get_template("liberty.lib.j2").render(**context(lib))


def write_text(text, path):
    """Write `text` to `path` through a temporary file in the same folder, so that a failed
    write never leaves a partial file under the final name."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.",
                                         suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return path


def write(lib, path):
    return write_text(render(lib), path)


# ---------------------------------------------------------------------------------------------
# Reading back
# ---------------------------------------------------------------------------------------------
def _text(value):
    if value is None:
        return None
    return value.value if hasattr(value, "value") else str(value)


def _float(group, key, where):
    value = group.get(key)
    if value is None:
        raise LibertyError(f"{where}: no {key}")
    return float(value)


def _read_table(group, one_dimensional=False):
    rows = group.get_array("values").tolist()
    return rows[0] if one_dimensional else rows


def _read_grid(library, variable, where):
    """Both indices of the two-dimensional lu_table_template on `variable`."""
    for template in library.get_groups("lu_table_template"):
        if _text(template.get("variable_1", "")) == variable and "variable_2" in template:
            return [template.get_array(key).tolist()[0] for key in ("index_1", "index_2")]
    raise LibertyError(f"{where}: no lu_table_template on {variable}")


def _read_pin(pin, name):
    direction = _text(pin["direction"])
    entry = {"name": name, "direction": direction}
    where = f"pin {name}"
    if direction == "input":
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            entry[key] = _float(pin, key, where)
        entry["clock"] = _text(pin.get("clock", "false")) == "true"
        entry["max_transition"] = _float(pin, "max_transition", where)
    else:
        entry["function"] = _text(pin["function"])
        for key in OUTPUT_KEYS:
            entry[key] = _float(pin, key, where)
        if pin.get("three_state") is not None:
            entry["three_state"] = _text(pin["three_state"])
            for key in THREE_STATE_KEYS:
                entry[key] = _float(pin, key, where)
    return entry


def _read_output(pin, name, arcs, groups):
    powers = {}
    for group in pin.get_groups("internal_power"):
        if group.get("when") is not None:
            entry = {"pin": name, "related_pin": _text(group["related_pin"]),
                     "when": _text(group["when"])}
            for table in POWER_TABLES:
                entry[table] = _read_table(group.get_group(table))
            groups.append(entry)
        else:
            powers.setdefault(_text(group["related_pin"]), []).append(group)

    for timing in pin.get_groups("timing"):
        related = _text(timing["related_pin"])
        arc = {"pin": name, "related_pin": related,
               "timing_sense": _text(timing["timing_sense"]),
               "timing_type": _text(timing["timing_type"])}
        if timing.get("when") is not None:
            arc["when"] = _text(timing["when"])
        for table in ARC_TABLES:
            arc[table] = _read_table(timing.get_group(table))
        # the group of a related pin serves each of its arcs
        waiting = powers.get(related, [])
        if waiting and arc["timing_type"] not in THREE_STATE_TYPES:
            power = waiting[0]
            for table in POWER_TABLES:
                arc[table] = _read_table(power.get_group(table))
        arcs.append(arc)


def _read_input(pin, name, constraints, pulses):
    for timing in pin.get_groups("timing"):
        kind = _text(timing["timing_type"])
        if kind == "min_pulse_width":
            pulse = {"pin": name, "related_output_pin": _text(timing["related_output_pin"])}
            for table in CONSTRAINT_TABLES:
                if timing.get_groups(table):
                    pulse[table] = _read_table(timing.get_group(table), one_dimensional=True)
            pulses.append(pulse)
        else:
            check = {"pin": name, "related_pin": _text(timing["related_pin"]),
                     "timing_type": kind}
            for table in CONSTRAINT_TABLES:
                check[table] = _read_table(timing.get_group(table))
            constraints.append(check)


def _read_cell(cell):
    name = _text(cell.args[0])
    pins, arcs, constraints, pulses, powers = [], [], [], [], []
    for pin in cell.get_groups("pin"):
        pin_name = _text(pin.args[0])
        pins.append(_read_pin(pin, pin_name))
        if pins[-1]["direction"] == "output":
            _read_output(pin, pin_name, arcs, powers)
        else:
            _read_input(pin, pin_name, constraints, pulses)

    latch = None
    for group in cell.get_groups("latch"):
        latch = {"state": _text(group.args[0]), "state_n": _text(group.args[1]),
                 "enable": _text(group["enable"]), "data_in": _text(group["data_in"])}

    out = {"name": name, "area_um2": _float(cell, "area", f"cell {name}"),
           "pins": pins, "latch": latch, "arcs": arcs, "constraints": constraints,
           "pulse_widths": pulses,
           "leakage": [{"when": _text(group["when"]), "value": float(group["value"])}
                       for group in cell.get_groups("leakage_power")],
           "cell_leakage_power": _float(cell, "cell_leakage_power", f"cell {name}")}
    if powers:
        out["powers"] = powers
    return out


def read_back(path):
    """The Liberty file at `path` in the dict form that `write` takes. The corner name and
    process are the operating conditions' name up to its first underscore (tt_025C_1v80)."""
    path = Path(path)
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise LibertyError(f"{path}: cannot be read as Liberty ({error})") from error

    where = str(path)
    slews, loads = _read_grid(library, "input_net_transition", where)
    checks, _ = _read_grid(library, "related_pin_transition", where)
    conditions = library.get_groups("operating_conditions")
    if len(conditions) != 1:
        raise LibertyError(f"{where}: expected one operating_conditions group")
    conditions = conditions[0]
    conditions_name = _text(conditions.args[0])
    process = conditions_name.split("_")[0]

    return {"name": _text(library.args[0]),
            "corner": {"name": process, "process": process,
                       "vdd": _float(conditions, "voltage", where),
                       "temp": _float(conditions, "temperature", where),
                       "operating_conditions": conditions_name},
            "slew_ns": slews, "load_pf": loads, "constraint_slew_ns": checks,
            "cells": [_read_cell(cell) for cell in library.get_groups("cell")]}
