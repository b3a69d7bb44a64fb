# ---------------------------------------------------------------------------------------------
# verilog.py: Verilog models with specify delays from Liberty
# ---------------------------------------------------------------------------------------------
import functools
import re
from pathlib import Path

from . import liberty

TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<constant>[01])"
                   r"|(?P<operator>[!&|^+*()]))")
OPERATORS = {"&": " & ", "*": " & ", "|": " | ", "+": " | ", "^": " ^ "}
EDGES = {"rising": "posedge", "falling": "negedge"}
POLARITY = {"positive_unate": "=>", "negative_unate": "-=>", "non_unate": "*>"}


class VerilogError(Exception):
    """The cell cannot be modelled, or its timing is missing from the Liberty file."""


# ---------------------------------------------------------------------------------------------
# Functions
# ---------------------------------------------------------------------------------------------
def expression(function, signals, where):
    """The Liberty function `function` in Verilog, using only `signals`."""
    text, position, depth, previous = [], 0, 0, "operator"
    while position < len(function.rstrip()):
        match = TOKEN.match(function, position)
        if not match:
            raise VerilogError(f"{where}: cannot read {function!r} at {function[position:]!r}")
        position = match.end()
        name, constant, operator = match.group("name", "constant", "operator")
        kind = "operand" if name or constant else operator

        # implicit AND
        if previous in ("operand", ")") and kind in ("operand", "!", "("):
            raise VerilogError(f"{where}: {function!r} needs an explicit & at "
                               f"{match.group(0).strip()!r}")

        if name:
            if name not in signals:
                raise VerilogError(f"{where}: {function!r} uses {name!r}, which is not a pin "
                                   f"or state of the cell")
            text.append(name)
        elif constant:
            text.append(f"1'b{constant}")
        elif operator == "!":
            text.append("~")
        elif operator in "()":
            depth += 1 if operator == "(" else -1
            if depth < 0:
                raise VerilogError(f"{where}: {function!r} closes a parenthesis never opened")
            text.append(operator)
        else:
            text.append(OPERATORS[operator])
        previous = kind

    if depth or previous not in ("operand", ")"):
        raise VerilogError(f"{where}: {function!r} is incomplete")
    return "".join(text)


# ---------------------------------------------------------------------------------------------
# Specify values
# ---------------------------------------------------------------------------------------------
def middle(table):
    """The entry at the middle index of each dimension (the lower middle for even sizes)."""
    while isinstance(table, list):
        table = table[(len(table) - 1) // 2]
    return table


def value(number):
    return format(number, ".10g")


@functools.lru_cache(maxsize=4)
def _library(path, stamp):
    return liberty.read_back(path)


def _liberty_cell(lib_path, name):
    # Parse once per file version, because every cell of a corner reads the same file.
    try:
        stat = lib_path.stat()
        library = _library(lib_path.resolve(), (stat.st_mtime_ns, stat.st_size))
    except (OSError, liberty.LibertyError) as error:
        raise VerilogError(f"cell {name}: cannot read {lib_path} ({error})") from error
    for cell in library["cells"]:
        if cell["name"] == name:
            return cell
    raise VerilogError(f"cell {name} is not in {lib_path}")


def _find(items, wanted, what, lib_path):
    for item in items:
        if all(item.get(key) == wanted[key] for key in wanted):
            return item
    raise VerilogError(f"{what} is not in {lib_path}")


def _edge_target(cell, arc):
    """The output of an edge path, with the latch data as its source where there is one."""
    latch = cell.get("latch")
    if not latch or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", latch["data_in"]):
        return arc["pin"]
    inverted = any(other["pin"] == arc["pin"] and other["related_pin"] == latch["data_in"]
                   and other["timing_sense"] == "negative_unate" for other in cell["arcs"])
    return f"({arc['pin']} {'-' if inverted else '+'}: {latch['data_in']})"


def _three_state_path(cell, related, pin, found, lib_path):
    """One path of six delays (0-1, 1-0, 0-Z, Z-1, 1-Z, Z-0) from the enable and disable
    tables; through the enable input, 0-1 and 1-0 take the enable's Z-1 and Z-0."""
    where = f"cell {cell['name']}"
    delays = {}
    for kind in ("three_state_enable", "three_state_disable"):
        mine = [a for a in cell["arcs"] if (a["related_pin"], a["pin"], a["timing_type"])
                == (related, pin, kind)]
        if len(mine) != 1:
            raise VerilogError(f"{where}: {related} -> {pin} needs one {kind} arc, "
                               f"found {len(mine)}")
        wanted = {key: mine[0][key] for key in ("pin", "related_pin", "timing_type",
                                                 "timing_sense")}
        table = _find(found["arcs"], wanted, f"{where}: {kind} {related} -> {pin}", lib_path)
        delays[kind] = (middle(table["cell_rise"]), middle(table["cell_fall"]))
    (z1, z0), (to_z_from_0, to_z_from_1) = (delays["three_state_enable"],
                                             delays["three_state_disable"])
    values = (z1, z0, to_z_from_0, z1, to_z_from_1, z0)
    return f"({related} => {pin}) = ({', '.join(value(v) for v in values)});"


def _paths(cell, found, lib_path):
    where = f"cell {cell['name']}"
    combinational, edges, three_state = {}, [], []

    for arc in cell["arcs"]:
        wanted = {key: arc[key] for key in ("pin", "related_pin", "timing_type",
                                             "timing_sense")}
        what = (f"{where}: arc {arc['related_pin']} -> {arc['pin']} "
                f"({arc['timing_sense']}, {arc['timing_type']})")
        table = _find(found["arcs"], wanted, what, lib_path)
        rise, fall = middle(table["cell_rise"]), middle(table["cell_fall"])
        kind = arc["timing_type"]
        if kind in liberty.THREE_STATE_TYPES:
            key = (arc["related_pin"], arc["pin"])
            if key not in three_state:
                three_state.append(key)
            continue
        if kind == "combinational":
            senses, worst = combinational.setdefault((arc["related_pin"], arc["pin"]),
                                                     (set(), [rise, fall]))
            senses.add(arc["timing_sense"])
            worst[:] = [max(worst[0], rise), max(worst[1], fall)]
            continue

        edge = EDGES.get(kind.split("_")[0])
        if edge is None:
            raise VerilogError(f"{where}: timing_type {kind} has no Verilog path")
        edges.append(f"({edge} {arc['related_pin']} => {_edge_target(cell, arc)}) = "
                     f"({value(rise)}, {value(fall)});")

    # Both senses from one pin become one full path at the larger of each delay.
    lines = []
    for (related, pin), (senses, (rise, fall)) in combinational.items():
        operator = POLARITY[senses.pop()] if len(senses) == 1 else "*>"
        lines.append(f"({related} {operator} {pin}) = ({value(rise)}, {value(fall)});")
    lines += [_three_state_path(cell, related, pin, found, lib_path)
              for related, pin in three_state]
    return lines + edges


def _checks(cell, found, lib_path):
    where = f"cell {cell['name']}"
    lines = []
    for check in cell.get("constraints", []):
        wanted = {key: check[key] for key in ("pin", "related_pin", "timing_type")}
        what = f"{where}: {check['timing_type']} of {check['pin']} to {check['related_pin']}"
        table = _find(found["constraints"], wanted, what, lib_path)
        limit = max(middle(table["rise_constraint"]), middle(table["fall_constraint"]))
        test, edge = check["timing_type"].split("_")
        reference = f"{EDGES[edge]} {check['related_pin']}"
        if test == "setup":
            lines.append(f"$setup({check['pin']}, {reference}, {value(limit)});")
        else:
            lines.append(f"$hold({reference}, {check['pin']}, {value(limit)});")

    for pulse in cell.get("pulse_widths", []):
        wanted = {key: pulse[key] for key in ("pin", "related_output_pin")}
        what = f"{where}: min_pulse_width of {pulse['pin']}"
        table = _find(found["pulse_widths"], wanted, what, lib_path)
        for key, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
            if key in pulse:
                if key not in table:
                    raise VerilogError(f"{where}: no min_pulse_width {key} of {pulse['pin']} "
                                       f"in {lib_path}")
                lines.append(f"$width({edge} {pulse['pin']}, {value(middle(table[key]))});")
    return lines


# ---------------------------------------------------------------------------------------------
# Module
# ---------------------------------------------------------------------------------------------
def model(cell, lib_path):
    """The Verilog text of `cell`, with its specify values read from `lib_path`."""
    lib_path = Path(lib_path)
    name = cell["name"]
    where = f"cell {name}"
    inputs = [pin["name"] for pin in cell["pins"] if pin["direction"] == "input"]
    outputs = [pin for pin in cell["pins"] if pin["direction"] == "output"]
    if not outputs:
        raise VerilogError(f"{where}: no output pin")
    found = _liberty_cell(lib_path, name)
    specify = _paths(cell, found, lib_path) + _checks(cell, found, lib_path)

    ports = [f"input  wire {pin}" for pin in inputs]
    ports += [f"output wire {pin['name']}" for pin in outputs]
    lines = [f"// Generated by omtix char from the Liberty file {lib_path.name}",
             "`timescale 1ns/1ps", "`default_nettype none", "", "`celldefine",
             f"module {name} (", ",\n".join(f"    {port}" for port in ports), ");"]

    # storage
    signals = set(inputs)
    latch = cell.get("latch")
    if latch:
        state, state_n = latch["state"], latch["state_n"]
        enable = expression(latch["enable"], signals, f"{where}: latch enable")
        data = expression(latch["data_in"], signals, f"{where}: latch data_in")
        signals |= {state, state_n}
        lines += ["", f"    reg  {state};", f"    wire {state_n};", "",
                  "    always @*", f"        if ({enable})", f"            {state} <= {data};",
                  "", f"    assign {state_n} = ~{state};"]

    # outputs
    width = max(len(pin["name"]) for pin in outputs)
    lines.append("")
    for pin in outputs:
        if "function" not in pin:
            raise VerilogError(f"{where}: pin {pin['name']} has no function")
        function = expression(pin["function"], signals, f"{where}: pin {pin['name']}")
        if "three_state" in pin:
            floats = expression(pin["three_state"], signals, f"{where}: pin {pin['name']} "
                                                             f"three_state")
            lines.append(f"    bufif0 ({pin['name']}, {function}, {floats});")
        else:
            lines.append(f"    assign {pin['name']:<{width}} = {function};")

    lines += ["", "    specify"] + [f"        {line}" for line in specify]
    lines += ["    endspecify", "endmodule", "`endcelldefine", "`default_nettype wire", ""]
    return "\n".join(lines)


def write(cell, lib_path, path):
    return liberty.write_text(model(cell, lib_path), path)
