# ---------------------------------------------------------------------------------------------
# datasheet.py: omtix datasheet, one page for each cell
# ---------------------------------------------------------------------------------------------
import bisect
import itertools
import json
import math
import os
import tempfile
import textwrap
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path
from xml.sax.saxutils import escape

import gdstk
import jinja2
import klayout.db as kdb

from . import cellspec, tech
from .char import arcs as arcmod
from .char import corners as cornermod
from .char import latch as latchmod
from .char import liberty
from .compare import bench as comparebench
from .compare import report as comparereport

ROOT = tech.ROOT
TEMPLATE = "datasheet.md.j2"
CORNERS = ("tt", "ss")
FIGURES = Path("reports") / "kit-compare.json"
KIT_COLOURS = Path("sky130A") / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
KIT_PREFIX = "sky130_fd_sc_hd__"

# The stated point of the delay tables: an input transition that is a grid index, so that only
# the load is interpolated.
SLEW_NS = 0.05

# Summaries of the figures file must follow from its operations within this share.
SUMMARY_SHARE = 1e-9

# Areas of the LEF, the Liberty and the figures file must agree within this (um2).
AREA_TOLERANCE_UM2 = 1e-6


class DatasheetError(Exception):
    """A cell without a view or figure that its page needs, or a view that can't be read."""


# =============================================================================================
# Sources
# =============================================================================================
@dataclass
class Sources:
    """The project's files under `root`; every page names them relative to it."""
    root: Path = ROOT
    libraries: dict = field(default_factory=dict)

    def path(self, relative):
        return Path(self.root) / relative

    def spec(self, cell):
        path = self.path(Path("cells") / f"{cell}.toml")
        if not path.is_file():
            raise DatasheetError(f"unknown cell {cell}: no cell spec cells/{cell}.toml")
        try:
            return cellspec.read(path)
        except cellspec.CellSpecError as exc:
            raise DatasheetError(str(exc)) from None

    def liberty(self, corner):
        if corner.name not in self.libraries:
            relative = Path("lib") / f"{corner.library}.lib"
            path = self.path(relative)
            if not path.is_file():
                raise DatasheetError(f"no Liberty file {relative}: run omtix char")
            try:
                self.libraries[corner.name] = (relative, liberty.read_back(path))
            except (liberty.LibertyError, AttributeError, IndexError, KeyError, TypeError,
                    ValueError) as exc:
                raise DatasheetError(f"{relative} can't be read: {exc}") from None
        return self.libraries[corner.name]


def corners():
    try:
        return cornermod.pick(list(CORNERS))
    except cornermod.CornerError as exc:
        raise DatasheetError(str(exc)) from None


def liberty_cell(sources, corner, cell):
    relative, library = sources.liberty(corner)
    for entry in library["cells"]:
        if entry["name"] == cell:
            return relative, library, entry
    raise DatasheetError(f"{relative} has no cell {cell}: run omtix char")


# =============================================================================================
# LEF
# =============================================================================================
def lef_view(sources, cell):
    """SIZE, SITE and the pins (direction, use) of the cell's committed LEF."""
    relative = Path("lef") / f"{cell}.lef"
    path = sources.path(relative)
    if not path.is_file():
        raise DatasheetError(f"no LEF {relative}: the cell is not drawn")
    view = {"file": relative.as_posix(), "pins": {}}
    macro, pin = None, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "MACRO" and len(words) >= 2:
            macro = words[1]
        elif macro != cell:
            continue
        elif words[0] == "SIZE":
            if len(words) != 4 or words[2] != "BY":
                raise DatasheetError(f"{relative}:{number}: can't read {line.strip()!r}")
            try:
                view["width_um"], view["height_um"] = float(words[1]), float(words[3])
            except ValueError:
                raise DatasheetError(f"{relative}:{number}: can't read {line.strip()!r}") \
                    from None
        elif words[0] == "SITE" and pin is None and len(words) >= 2:
            view["site"] = words[1]
        elif words[0] == "PIN" and len(words) >= 2:
            pin = words[1]
            view["pins"][pin] = {}
        elif pin and words[0] in ("DIRECTION", "USE") and len(words) >= 2:
            view["pins"][pin][words[0].lower()] = words[1].lower()
        elif pin and words[:2] == ["END", pin]:
            pin = None
    for key, statement in (("width_um", "SIZE"), ("site", "SITE")):
        if key not in view:
            raise DatasheetError(f"{relative} gives no {statement} for {cell}")
    if not view["pins"]:
        raise DatasheetError(f"{relative} gives no PIN for {cell}")
    return view


def sites(width_um, template=None):
    site_um = (template or tech.load()).site_nm / 1000.0
    count = width_um / site_um
    if abs(count - round(count)) > 1e-6:
        raise DatasheetError(f"a width of {width_um:g} um is not a whole number of "
                             f"{site_um:g} um sites")
    return round(count)


# =============================================================================================
# Figures of the kit comparison
# =============================================================================================
def _number(values, key, where):
    value = values.get(key) if isinstance(values, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{where}: {key} is missing or not a number ({value!r})")
    return float(value)


def _text(values, key, where):
    value = values.get(key) if isinstance(values, dict) else None
    if not isinstance(value, str) or not value:
        raise DatasheetError(f"{where}: {key} is missing or not a name ({value!r})")
    return value


def _close_to(a, b):
    return abs(a - b) <= SUMMARY_SHARE * max(abs(a), abs(b))


def _side(values, where):
    """One side of a pair, checked: its summaries must follow from its operations."""
    for key in ("area_um2", "delay_ns", "energy_fj", "leakage_mean_nw", "leakage_worst_nw"):
        _number(values, key, where)
    _text(values, "name", where)
    _text(values, "leakage_worst_state", where)
    operations = values.get("operations")
    if not isinstance(operations, dict) or not operations:
        raise DatasheetError(f"{where}: operations is missing or empty")
    for label, operation in operations.items():
        for key in ("delay_ns", "energy_fj"):
            _number(operation, key, f"{where}, operation {label}")
    slowest = max(op["delay_ns"] for op in operations.values())
    mean = sum(op["energy_fj"] for op in operations.values()) / len(operations)
    if not _close_to(values["delay_ns"], slowest):
        raise DatasheetError(f"{where}: delay_ns {values['delay_ns']!r} is not the slower "
                             f"operation's {slowest!r}")
    if not _close_to(values["energy_fj"], mean):
        raise DatasheetError(f"{where}: energy_fj {values['energy_fj']!r} is not the mean of "
                             f"the operations, {mean!r}")
    if values["leakage_worst_nw"] < values["leakage_mean_nw"]:
        raise DatasheetError(f"{where}: leakage_worst_nw lies below leakage_mean_nw")
    return values


def kit_figures(sources, cell):
    """The cell's pair of the kit comparison and the figures file's run, checked."""
    relative = FIGURES
    path = sources.path(relative)
    if not path.is_file():
        raise DatasheetError(f"no figures file {relative}: run omtix compare")
    try:
        figures = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        raise DatasheetError(f"{relative} is not JSON: {exc}") from None
    where = relative.as_posix()
    if not isinstance(figures, dict):
        raise DatasheetError(f"{where} does not hold a table of figures")
    run = {"file": where, "command": _text(figures, "command", where),
           "corner": _text(figures, "corner", where), "driver": _text(figures, "driver", where),
           "vdd": _number(figures, "vdd", where), "temp": _number(figures, "temp", where),
           "ramp_ns": _number(figures, "ramp_ns", where)}
    pairs = figures.get("pairs")
    if not isinstance(pairs, list):
        raise DatasheetError(f"{where}: pairs is missing or not a list")
    found = [p for p in pairs if isinstance(p, dict) and p.get("cell") == cell]
    if not found:
        raise DatasheetError(f"{where} has no kit-compare figures for {cell}: run omtix compare")
    if len(found) > 1:
        raise DatasheetError(f"{where} gives {cell} {len(found)} times")
    pair = found[0]
    where = f"{where}, {cell}"
    _number(pair, "load_ff", where)
    _text(pair, "counterpart", where)
    _text(pair, "operation", where)
    own = _side(pair.get("own"), f"{where}, own")
    kit = _side(pair.get("kit"), f"{where}, kit")
    if own["name"] != cell or kit["name"] != pair["counterpart"]:
        raise DatasheetError(f"{where}: the sides are {own['name']} and {kit['name']}, not "
                             f"{cell} and {pair['counterpart']}")
    if sorted(own["operations"]) != sorted(kit["operations"]):
        raise DatasheetError(f"{where}: the operations {', '.join(sorted(own['operations']))} "
                             f"differ from the counterpart's "
                             f"{', '.join(sorted(kit['operations']))}")
    if not isinstance(pair.get("gain"), bool):
        raise DatasheetError(f"{where}: gain is missing or not true or false")
    try:
        gain = comparebench.gains(own, kit, cell)
    except comparebench.CompareError as exc:
        raise DatasheetError(f"{where}: {exc}") from None
    if gain != pair["gain"]:
        raise DatasheetError(f"{where}: gain is {pair['gain']}, but the figures give {gain}")
    return run, pair


# =============================================================================================
# Function
# =============================================================================================
def _inputs(spec):
    return [p for p, d in spec["pins"].items() if d == "input"]


def _outputs(spec):
    return [p for p, d in spec["pins"].items() if d == "output"]


def _literal(function, floats, states, candidates):
    """What the output is over `states`: high impedance, a constant, or one input or its
    complement; None when it is none of these."""
    if floats is not None:
        floating = [floats(s) for s in states]
        if all(floating):
            return "high impedance"
        if any(floating):
            return None
    values = [function(s) for s in states]
    if all(values):
        return "1"
    if not any(values):
        return "0"
    for name in candidates:
        if all(v == bool(s[name]) for v, s in zip(values, states)):
            return name
        if all(v != bool(s[name]) for v, s in zip(values, states)):
            return f"!{name}"
    return None


def reduced_table(inputs, functions, floats=None, allowed=None):
    """The fewest inputs whose every legal state makes each output a literal, and the rows
    (their values, each output's literal); of equal sets, the one with the fewest legal rows.
    Columns run from the last input to the first, so that S1 S0 counts in binary."""
    floats = floats or {}
    states = [dict(s) for s in arcmod.states(inputs, allowed)]
    if not states:
        raise DatasheetError("no legal input state")
    for size in range(len(inputs) + 1):
        found = []
        for chosen in itertools.combinations(inputs, size):
            table = _reduce(chosen, inputs, functions, floats, states)
            if table is not None:
                found.append(table)
        if found:
            return min(found, key=lambda t: len(t["rows"]))
    raise DatasheetError("no table of the function")


def _reduce(chosen, inputs, functions, floats, states):
    columns = list(reversed(chosen))
    others = [p for p in inputs if p not in chosen]
    rows, illegal = [], 0
    for values in itertools.product((0, 1), repeat=len(columns)):
        fixed = dict(zip(columns, values))
        rest = [s for s in states if all(s[k] == v for k, v in fixed.items())]
        if not rest:
            illegal += 1
            continue
        literals = [_literal(functions[pin], floats.get(pin), rest, others) for pin in functions]
        if None in literals:
            return None
        rows.append((values, literals))
    return {"columns": columns, "outputs": list(functions), "rows": rows, "illegal": illegal}


def function_view(spec):
    cell = spec["cell"]
    inputs, outputs = _inputs(spec), _outputs(spec)
    functions = spec.get("function")
    if not isinstance(functions, dict) or sorted(functions) != sorted(outputs):
        raise DatasheetError(f"{cell}: the cell spec's function does not give every output")
    equations = [f"{pin} = {text}" for pin, text in functions.items()]
    view = {"equations": equations, "three_state": [], "legal": None, "latch": None}
    try:
        if any(str(text).startswith("latch:") for text in functions.values()):
            latch = latchmod.latch_spec(cell, spec)
            view["latch"] = latch
            view["equations"] = []
            rows = [((1, 0), ("0", "1")), ((1, 1), ("1", "0")), ((0, "any"), ("held", "held"))]
            outputs = [latch["q"]] + ([latch["qn"]] if latch["qn"] else [])
            view["table"] = {"columns": [latch["enable"], latch["data"]], "outputs": outputs,
                             "rows": [(v, o[:len(outputs)]) for v, o in rows], "illegal": 0}
            return view
        allowed = arcmod.legal(spec, inputs) if "legal" in spec else None
        floats = arcmod.three_state(spec, inputs, outputs)
        parsed = {pin: arcmod.parse(text, inputs) for pin, text in functions.items()}
    except (arcmod.ArcError, latchmod.LatchError) as exc:
        raise DatasheetError(f"{cell}: {exc}") from None
    view["three_state"] = [(pin, spec["three_state"][pin]) for pin in floats]
    view["table"] = reduced_table(inputs, parsed, floats, allowed)
    if allowed is not None:
        columns = view["table"]["columns"]
        view["legal"] = {"expression": spec["legal"], "columns": columns,
                         "illegal": view["table"]["illegal"], "states": 2 ** len(columns),
                         "all": len(arcmod.states(inputs)) - len(arcmod.states(inputs, allowed)),
                         "count": 2 ** len(inputs)}
    return view


# =============================================================================================
# Pins and area
# =============================================================================================
def pin_rows(sources, cell, spec, lef):
    """(name, direction, capacitance at each corner in fF or None), the signal pins in the cell
    spec's order and then the supplies."""
    missing = [p for p in spec["pins"] if p not in lef["pins"]]
    if missing:
        raise DatasheetError(f"{lef['file']} has no PIN {', '.join(missing)}")
    capacitance = {}
    for corner in corners():
        relative, _library, entry = liberty_cell(sources, corner, cell)
        pins = {p["name"]: p for p in entry["pins"]}
        for name, direction in spec["pins"].items():
            if name not in pins:
                raise DatasheetError(f"{relative}: {cell} has no pin {name}")
            if pins[name]["direction"] != direction:
                raise DatasheetError(f"{relative}: {cell} pin {name} is "
                                     f"{pins[name]['direction']}, the cell spec's {direction}")
            value = pins[name].get("capacitance")
            capacitance.setdefault(name, []).append(None if value is None else value * 1e3)
    rows = [(name, direction, capacitance[name]) for name, direction in spec["pins"].items()]
    for name, pin in sorted(lef["pins"].items()):
        if name not in spec["pins"]:
            use = pin.get("use", "")
            if use not in ("power", "ground"):
                raise DatasheetError(f"{lef['file']}: PIN {name} is not in the cell spec")
            rows.append((name, f"{pin.get('direction', 'inout')} ({use})",
                         [None] * len(CORNERS)))
    return rows


def check_areas(cell, lef, entries, pair):
    area = lef["width_um"] * lef["height_um"]
    found = {lef["file"]: area, FIGURES.as_posix(): pair["own"]["area_um2"]}
    for relative, entry in entries:
        found[relative.as_posix()] = entry["area_um2"]
    for where, value in found.items():
        if abs(value - area) > AREA_TOLERANCE_UM2:
            raise DatasheetError(f"{cell}: {where} gives an area of {value:.6f} um2 and "
                                 f"{lef['file']} {area:.6f} um2: rerun the older of them")
    return area


# =============================================================================================
# Delay tables
# =============================================================================================
def at_load(row, loads, load):
    """A table row at `load`, linear between the grid's loads around it."""
    if not loads[0] <= load <= loads[-1]:
        raise DatasheetError(f"a load of {load * 1e3:g} fF lies outside the grid, "
                             f"{loads[0] * 1e3:g} to {loads[-1] * 1e3:g} fF")
    k = min(max(bisect.bisect_left(loads, load), 1), len(loads) - 1)
    share = (load - loads[k - 1]) / (loads[k] - loads[k - 1])
    return row[k - 1] + (row[k] - row[k - 1]) * share


def slew_row(library, relative):
    slews = library["slew_ns"]
    for k, value in enumerate(slews):
        if abs(value - SLEW_NS) <= 1e-12:
            return k
    raise DatasheetError(f"{relative}: {SLEW_NS:g} ns is not an input transition of the grid")


def _arc_key(arc):
    return (arc["pin"], arc["related_pin"], arc["timing_type"], arc["timing_sense"],
            arc.get("when", ""))


def delay_rows(sources, cell, load_pf):
    """Each arc of the tt Liberty with its cell_rise and cell_fall (ps) at every corner."""
    found, order = {}, []
    for corner in corners():
        relative, library, entry = liberty_cell(sources, corner, cell)
        k = slew_row(library, relative)
        for arc in entry["arcs"]:
            key = _arc_key(arc)
            if corner.name == CORNERS[0]:
                order.append(key)
            elif key not in found:
                raise DatasheetError(f"{relative}: {cell} has an arc {key[1]} to {key[0]} "
                                     f"({key[2]}, {key[3]}) that {CORNERS[0]} lacks")
            delays = [at_load(arc[table][k], library["load_pf"], load_pf) * 1e3
                      for table in ("cell_rise", "cell_fall")]
            found.setdefault(key, {})[corner.name] = delays
    if not order:
        raise DatasheetError(f"{cell} has no timing arc in its Liberty")
    rows = []
    for key in order:
        missing = [c for c in CORNERS if c not in found[key]]
        if missing:
            raise DatasheetError(f"{cell}: the arc {key[1]} to {key[0]} ({key[2]}, {key[3]}) is "
                                 f"missing at {', '.join(missing)}")
        rows.append({"pin": key[0], "related": key[1], "type": key[2], "sense": key[3],
                     "when": key[4], "delays": [found[key][c] for c in CORNERS]})
    return rows


def check_rows(sources, cell):
    """Each timing check of the tt Liberty with its rise and fall constraint (ps, None where the
    Liberty gives none) at every corner, both transitions at the middle of the constraint grid;
    and that transition (ns)."""
    found, order, middle = {}, [], None
    for corner in corners():
        relative, library, entry = liberty_cell(sources, corner, cell)
        grid = library["constraint_slew_ns"]
        m = len(grid) // 2
        if middle is None:
            middle = grid[m]
        elif abs(grid[m] - middle) > 1e-12:
            raise DatasheetError(f"{relative}: the middle of the constraint grid is {grid[m]:g} "
                                 f"ns, not {middle:g} ns as at {CORNERS[0]}")
        items = [((c["pin"], c["related_pin"], c["timing_type"]), c, True)
                 for c in entry["constraints"]]
        items += [((c["pin"], "", "min_pulse_width"), c, False) for c in entry["pulse_widths"]]
        for key, check, two_dimensional in items:
            if corner.name == CORNERS[0]:
                order.append(key)
            elif key not in found:
                raise DatasheetError(f"{relative}: {cell} has a check {key[2]} of {key[0]} that "
                                     f"{CORNERS[0]} lacks")
            values = []
            for table in liberty.CONSTRAINT_TABLES:
                rows = check.get(table)
                if rows is None:
                    values.append(None)
                else:
                    values.append((rows[m][m] if two_dimensional else rows[m]) * 1e3)
            found.setdefault(key, {})[corner.name] = values
    rows = []
    for key in order:
        missing = [c for c in CORNERS if c not in found[key]]
        if missing:
            raise DatasheetError(f"{cell}: the check {key[2]} of {key[0]} is missing at "
                                 f"{', '.join(missing)}")
        rows.append({"pin": key[0], "related": key[1], "type": key[2],
                     "values": [found[key][c] for c in CORNERS]})
    return rows, middle


def curves(sources, cell):
    """The delay against load of each arc that the kit comparison's operation drives: a list of
    (label, corner, edge, [(load fF, delay ps)])."""
    setups = comparebench.SETUPS.get(cell)
    if not setups:
        raise DatasheetError(f"{cell} has no kit-comparison operation")
    out = []
    for corner in corners():
        relative, library, entry = liberty_cell(sources, corner, cell)
        k = slew_row(library, relative)
        loads = [c * 1e3 for c in library["load_pf"]]
        for setup, related in ((s, r) for s in setups for r in s.driven):
            arcs = [a for a in entry["arcs"] if a["pin"] == setup.output and
                    a["related_pin"] == related and
                    a["timing_type"] not in liberty.THREE_STATE_TYPES]
            if not arcs:
                raise DatasheetError(f"{relative}: {cell} has no arc {related} to {setup.output}")
            for arc in arcs:
                label = f"{related} to {setup.output}"
                if len(arcs) > 1:
                    label += f", {arc['timing_sense'].replace('_', ' ')}"
                for table, edge in (("cell_rise", "rise"), ("cell_fall", "fall")):
                    points = [(c, d * 1e3) for c, d in zip(loads, arc[table][k])]
                    out.append((label, corner.name, edge, points))
    return out


# =============================================================================================
# SVG: delay against load
# =============================================================================================
PALETTE = ("#1f77b4", "#d62728", "#2ca02c", "#ff7f0e", "#9467bd", "#8c564b", "#e377c2",
           "#17becf", "#bcbd22", "#7f7f7f")
DASHES = {"tt": None, "ss": "6 4"}


def series(low, high):
    """The 1-2-5 values from the greatest one at or below `low` to the least one at or above
    `high`."""
    if low <= 0 or high < low:
        raise DatasheetError(f"no logarithmic axis from {low:g} to {high:g}")
    values = []
    decade = 10.0 ** math.floor(math.log10(low))
    while not values or values[-1] < high:
        for factor in (1, 2, 5):
            value = float(f"{factor * decade:.6g}")
            if value <= low:
                values = [value]
            elif not values or values[-1] < high:
                values.append(value)
        decade *= 10
    return values


def _f(value):
    text = f"{value:.1f}"
    return text[:-2] if text.endswith(".0") else text


def plot_svg(cell, lines, marker_ff, slew_ns, header):
    width, height = 720, 400
    left, right, top, bottom = 64, 250, 40, 56
    plot_w, plot_h = width - left - right, height - top - bottom
    loads = sorted({x for *_rest, points in lines for x, _y in points})
    delays = [y for *_rest, points in lines for _x, y in points]
    if min(delays) <= 0:
        raise DatasheetError(f"{cell}: a delay of {min(delays):g} ps can't be plotted on a "
                             f"logarithmic axis")
    ticks = series(min(delays), max(delays))
    x0, x1 = math.log10(loads[0]), math.log10(loads[-1])
    y0, y1 = math.log10(ticks[0]), math.log10(ticks[-1])

    def px(x):
        return left + (math.log10(x) - x0) / (x1 - x0) * plot_w

    def py(y):
        return top + (y1 - math.log10(y)) / (y1 - y0) * plot_h

    out = ['<?xml version="1.0" encoding="UTF-8"?>', f"<!-- {escape(header)} -->",
           f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
           f'viewBox="0 0 {width} {height}" font-family="sans-serif" font-size="12">',
           f'<rect width="{width}" height="{height}" fill="#ffffff"/>',
           f'<text x="{left}" y="{top - 16}" font-size="14">{escape(cell)}: delay against '
           f'load at an input transition of {slew_ns:g} ns</text>']

    # grid and axes
    for y in ticks:
        out.append(f'<line x1="{left}" y1="{_f(py(y))}" x2="{left + plot_w}" y2="{_f(py(y))}" '
                   f'stroke="#dddddd"/>')
        out.append(f'<text x="{left - 6}" y="{_f(py(y) + 4)}" text-anchor="end">'
                   f'{y:g}</text>')
    for x in loads:
        out.append(f'<line x1="{_f(px(x))}" y1="{top}" x2="{_f(px(x))}" y2="{top + plot_h}" '
                   f'stroke="#dddddd"/>')
        out.append(f'<text x="{_f(px(x))}" y="{top + plot_h + 16}" text-anchor="middle">'
                   f'{x:g}</text>')
    out.append(f'<rect x="{left}" y="{top}" width="{plot_w}" height="{plot_h}" fill="none" '
               f'stroke="#000000"/>')
    out.append(f'<text x="{left + plot_w / 2:g}" y="{height - 14}" text-anchor="middle">'
               f'load (fF, logarithmic)</text>')
    out.append(f'<text transform="translate(16 {top + plot_h / 2:g}) rotate(-90)" '
               f'text-anchor="middle">delay (ps, logarithmic)</text>')
    if loads[0] <= marker_ff <= loads[-1]:
        out.append(f'<line x1="{_f(px(marker_ff))}" y1="{top}" x2="{_f(px(marker_ff))}" '
                   f'y2="{top + plot_h}" stroke="#555555" stroke-dasharray="2 3"/>')
        out.append(f'<text x="{_f(px(marker_ff) + 4)}" y="{top + 14}" fill="#555555">'
                   f'{marker_ff:g} fF</text>')

    # curves and legend
    keys = []
    for label, _corner, edge, _points in lines:
        if (label, edge) not in keys:
            keys.append((label, edge))
    if len(keys) > len(PALETTE):
        raise DatasheetError(f"{cell}: {len(keys)} curves, more than the plot's "
                             f"{len(PALETTE)} colours")
    colour = {key: PALETTE[i] for i, key in enumerate(keys)}
    for label, corner, edge, points in lines:
        dash = DASHES[corner]
        path = " ".join(f"{_f(px(x))},{_f(py(y))}" for x, y in points)
        out.append(f'<polyline points="{path}" fill="none" stroke="{colour[label, edge]}" '
                   f'stroke-width="1.5"' + (f' stroke-dasharray="{dash}"' if dash else "")
                   + "/>")
    lx, ly = left + plot_w + 16, top + 6
    for i, (label, edge) in enumerate(keys):
        y = ly + 18 * i
        out.append(f'<line x1="{lx}" y1="{y}" x2="{lx + 24}" y2="{y}" '
                   f'stroke="{colour[label, edge]}" stroke-width="1.5"/>')
        out.append(f'<text x="{lx + 30}" y="{y + 4}">{escape(label)}, {edge}</text>')
    y = ly + 18 * len(keys) + 10
    for corner, dash in DASHES.items():
        out.append(f'<line x1="{lx}" y1="{y}" x2="{lx + 24}" y2="{y}" stroke="#000000" '
                   f'stroke-width="1.5"' + (f' stroke-dasharray="{dash}"' if dash else "")
                   + "/>")
        out.append(f'<text x="{lx + 30}" y="{y + 4}">{corner}</text>')
        y += 18
    out.append("</svg>")
    return "\n".join(out) + "\n"


# =============================================================================================
# SVG: the layout
# =============================================================================================
LAYERS = (            # name, GDS layer and datatype, fill opacity
    ("nwell", 64, 20, 0.25),
    ("diff", 65, 20, 0.55),
    ("poly", 66, 20, 0.6),
    ("licon1", 66, 44, 0.9),
    ("li1", 67, 20, 0.45),
    ("mcon", 67, 44, 0.9),
    ("met1", 68, 20, 0.4),
)
BOUNDARY = (235, 4)
LABEL_LAYERS = {(64, 5), (64, 59), (67, 5), (68, 5), (122, 5)}


def kit_colours(pdk_root=None):
    """{(layer, datatype): fill colour} of the kit's KLayout layer properties."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise DatasheetError("PDK_ROOT is not set")
    path = Path(pdk_root) / KIT_COLOURS
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as exc:
        raise DatasheetError(f"can't read the kit's layer colours {KIT_COLOURS}: {exc}") \
            from None
    out = {}
    for item in tree.iter("properties"):
        source = (item.findtext("source") or "").split("@")[0].strip()
        colour = item.findtext("fill-color")
        if "/" in source and colour:
            try:
                key = tuple(int(v) for v in source.split("/"))
            except ValueError:
                continue
            out.setdefault(key, colour)
    wanted = [(layer, datatype) for _n, layer, datatype, _o in LAYERS] + [BOUNDARY]
    missing = [f"{k[0]}/{k[1]}" for k in wanted if k not in out]
    if missing:
        raise DatasheetError(f"{KIT_COLOURS} has no colour for {', '.join(missing)}")
    return out


def gds_from_mag(cell, mag_dir, folder):
    """The committed layout as GDS, through the Magic script of omtix draw."""
    from .place import run as placerun
    try:
        placerun.run_magic("gds.tcl", cell, mag_dir, {"GDS_DIR": folder},
                           Path(folder) / f"{cell}.gds")
    except placerun.PlaceError as exc:
        raise DatasheetError(str(exc)) from None
    return Path(folder) / f"{cell}.gds"


def _nm(value):
    return int(round(value * 1000))


def merged(polygons):
    """The union of gdstk polygons as outlines of integer nm points, holes included, in a fixed
    order. KLayout merges them, because gdstk's union leaves seams between some pieces that
    share an edge."""
    region = kdb.Region()
    for polygon in polygons:
        region.insert(kdb.Polygon([kdb.Point(_nm(x), _nm(y)) for x, y in polygon.points]))
    outlines = []
    for piece in region.merged().each():
        outlines.append(_canonical([(p.x, p.y) for p in piece.each_point_hull()]))
        for k in range(piece.holes()):
            outlines.append(_canonical([(p.x, p.y) for p in piece.each_point_hole(k)]))
    return sorted(outlines)


def _canonical(points):
    """The points from the least one on."""
    start = points.index(min(points))
    return points[start:] + points[:start]


def _path(outlines, top):
    parts = []
    for points in outlines:
        x, y = points[0]
        words = [f"M{x} {top - y}"]
        for nx, ny in points[1:]:
            if ny == y:
                words.append(f"H{nx}")
            elif nx == x:
                words.append(f"V{top - ny}")
            else:
                words.append(f"L{nx} {top - ny}")
            x, y = nx, ny
        parts.append("".join(words) + "Z")
    return "".join(parts)


def layout_svg(gds, cell, colours, header):
    try:
        library = gdstk.read_gds(str(gds))
    except Exception as exc:           # gdstk raises plain errors for a file it can't read
        raise DatasheetError(f"can't read the GDS of {cell}: {exc}") from None
    found = [c for c in library.cells if c.name == cell]
    if not found:
        raise DatasheetError(f"the GDS of {cell} holds no cell {cell}")
    top_cell = found[0]
    shapes = {}
    for polygon in top_cell.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    if BOUNDARY not in shapes:
        raise DatasheetError(f"the GDS of {cell} has no prBoundary ({BOUNDARY[0]}/{BOUNDARY[1]})")
    (bx0, by0), (bx1, by1) = [(_nm(x), _nm(y)) for x, y in
                              gdstk.Polygon(shapes[BOUNDARY][0].points).bounding_box()]
    (cx0, cy0), (cx1, cy1) = [(_nm(x), _nm(y)) for x, y in top_cell.bounding_box()]
    margin = 200
    legend_w = 1900
    x0, y0 = min(cx0, bx0) - margin, min(cy0, by0) - margin
    x1, top = max(cx1, bx1) + margin, max(cy1, by1) + margin
    view_w, view_h = x1 - x0 + legend_w, top - y0
    scale = 0.1                        # px per nm

    out = ['<?xml version="1.0" encoding="UTF-8"?>', f"<!-- {escape(header)} -->",
           f'<svg xmlns="http://www.w3.org/2000/svg" width="{round(view_w * scale)}" '
           f'height="{round(view_h * scale)}" viewBox="{x0} 0 {view_w} {view_h}" '
           f'font-family="sans-serif">',
           f'<rect x="{x0}" y="0" width="{view_w}" height="{view_h}" fill="#000000"/>']
    shift = top
    shown = []
    for name, layer, datatype, opacity in LAYERS:
        polygons = shapes.get((layer, datatype), [])
        if not polygons:
            continue
        colour = colours[layer, datatype]
        out.append(f'<path fill="{colour}" fill-opacity="{opacity}" fill-rule="evenodd" '
                   f'stroke="{colour}" stroke-width="10" d="{_path(merged(polygons), shift)}"/>')
        shown.append((name, colour, opacity))
    boundary = colours[BOUNDARY]
    out.append(f'<rect x="{bx0}" y="{shift - by1}" width="{bx1 - bx0}" height="{by1 - by0}" '
               f'fill="none" stroke="{boundary}" stroke-width="20" stroke-dasharray="80 60"/>')

    # pin labels
    seen = set()
    labels = sorted((label.text, _nm(label.origin[0]), _nm(label.origin[1]))
                    for label in top_cell.labels
                    if (label.layer, label.texttype) in LABEL_LAYERS)
    for text, x, y in labels:
        if text in seen:
            continue
        seen.add(text)
        out.append(f'<text x="{x}" y="{shift - y}" font-size="150" fill="#ffffff" '
                   f'text-anchor="middle" dominant-baseline="middle">{escape(text)}</text>')

    # legend
    lx, ly = x1 + 150, 300
    for i, (name, colour, opacity) in enumerate(shown + [("prBoundary", boundary, 0.0)]):
        y = ly + i * 280
        if opacity:
            out.append(f'<rect x="{lx}" y="{y}" width="300" height="200" fill="{colour}" '
                       f'fill-opacity="{opacity}" stroke="{colour}" stroke-width="10"/>')
        else:
            out.append(f'<rect x="{lx}" y="{y}" width="300" height="200" fill="none" '
                       f'stroke="{colour}" stroke-width="20" stroke-dasharray="80 60"/>')
        out.append(f'<text x="{lx + 400}" y="{y + 150}" font-size="170" '
                   f'fill="#ffffff">{name}</text>')
    out.append("</svg>")
    return "\n".join(out) + "\n"


# =============================================================================================
# The page
# =============================================================================================
def _kit(name):
    return name.removeprefix(KIT_PREFIX)


def _ratio(own, kit):
    return f"{own / kit:.2f}" if kit else ""


def comparison_rows(pair):
    own, kit = pair["own"], pair["kit"]
    rows = [("area (um2)", f"{own['area_um2']:.2f}", f"{kit['area_um2']:.2f}",
             _ratio(own["area_um2"], kit["area_um2"]))]
    labels = sorted(own["operations"])
    for label in labels:
        a, b = own["operations"][label]["delay_ns"], kit["operations"][label]["delay_ns"]
        rows.append((f"delay, `{label}` (ps)", f"{a * 1e3:.1f}", f"{b * 1e3:.1f}", _ratio(a, b)))
    rows.append(("delay, slower edge (ps)", f"{own['delay_ns'] * 1e3:.1f}",
                 f"{kit['delay_ns'] * 1e3:.1f}", _ratio(own["delay_ns"], kit["delay_ns"])))
    for label in labels:
        a, b = own["operations"][label]["energy_fj"], kit["operations"][label]["energy_fj"]
        rows.append((f"energy, `{label}` (fJ)", f"{a:.2f}", f"{b:.2f}", _ratio(a, b)))
    rows.append(("energy per operation, mean (fJ)", f"{own['energy_fj']:.2f}",
                 f"{kit['energy_fj']:.2f}", _ratio(own["energy_fj"], kit["energy_fj"])))
    for key, name in (("leakage_mean_nw", "leakage, mean of the legal states (pW)"),
                      ("leakage_worst_nw", "leakage, worst state (pW)")):
        rows.append((name, f"{own[key] * 1e3:.2f}", f"{kit[key] * 1e3:.2f}",
                     _ratio(own[key], kit[key])))
    return rows


def verdict(pair):
    cell, kit = pair["cell"], _kit(pair["counterpart"])
    own_e, kit_e = pair["own"]["energy_fj"], pair["kit"]["energy_fj"]
    own_d, kit_d = pair["own"]["delay_ns"] * 1e3, pair["kit"]["delay_ns"] * 1e3
    share = abs(own_e - kit_e) / kit_e * 100
    if own_e == kit_e:
        energy = "its energy per operation is equal to the counterpart's"
    else:
        energy = (f"its energy per operation is {share:.1f}% "
                  f"{'lower' if own_e < kit_e else 'higher'}")
    if own_d == kit_d:
        delay = "its slower edge is as fast as the counterpart's"
    else:
        delay = (f"its slower edge is {abs(own_d - kit_d):.1f} ps "
                 f"{'later' if own_d > kit_d else 'earlier'}")
    if pair["gain"]:
        text = f"{cell} gains against {kit}, since {energy} and {delay}."
    elif own_e >= kit_e and own_d > kit_d:
        text = f"{cell} does not gain against {kit}, because {energy} and {delay}."
    elif own_e >= kit_e:
        text = f"{cell} does not gain against {kit}, because {energy}, although {delay}."
    else:
        text = f"{cell} does not gain against {kit}, because {delay}, although {energy}."
    if comparereport._close({"pairs": [pair]}):
        text += (" Both figures lie within 1% of the counterpart's, so the verdict turns on "
                 "differences of that size.")
    return text


def _cap(value):
    return "" if value is None else f"{value:.2f}"


def _conditions(corner, library):
    return f"{corner.name} ({library['corner']['vdd']:.2f} V, {library['corner']['temp']:g} C)"


def context(sources, cell):
    spec = sources.spec(cell)
    lef = lef_view(sources, cell)
    run, pair = kit_figures(sources, cell)
    kit = spec.get("kit_counterpart")
    if kit != pair["counterpart"]:
        raise DatasheetError(f"{cell}: the cell spec's kit_counterpart {kit!r} is not the "
                             f"counterpart of {run['file']}, {pair['counterpart']!r}")
    entries, libraries = [], []
    for corner in corners():
        relative, library, entry = liberty_cell(sources, corner, cell)
        entries.append((relative, entry))
        libraries.append({"file": relative.as_posix(),
                          "conditions": _conditions(corner, library)})
    area = check_areas(cell, lef, entries, pair)
    template = tech.load()
    width_sites = sites(lef["width_um"], template)
    kit_sites = pair["kit"]["area_um2"] / lef["height_um"] / (template.site_nm / 1000.0)
    load_pf = pair["load_ff"] * 1e-3
    loads = sources.liberty(corners()[0])[1]["load_pf"]
    k = bisect.bisect_left(loads, load_pf)
    between = None
    if not any(abs(c - load_pf) <= 1e-12 for c in loads) and 0 < k < len(loads):
        between = (loads[k - 1] * 1e3, loads[k] * 1e3)
    rows = delay_rows(sources, cell, load_pf)
    checks, check_slew = check_rows(sources, cell)
    about = spec.get("about")
    if not isinstance(about, str) or not about.strip():
        raise DatasheetError(f"{cell}: the cell spec has no `about` to open the page with")
    function = function_view(spec)
    return {
        "cell": cell, "about": about, "article": "an" if about[0] in "aeiou" else "a",
        "kit": pair["counterpart"], "kit_short": _kit(pair["counterpart"]),
        "kit_q_n": spec.get("kit_counterpart_q_n"),
        "function": function,
        "pins": [(n, d, [_cap(v) for v in caps]) for n, d, caps in
                 pin_rows(sources, cell, spec, lef)],
        "three_state_pins": [p for p, _e in function["three_state"]],
        "corners": list(CORNERS), "libraries": libraries,
        "lef": lef, "sites": width_sites, "area": area, "kit_sites": kit_sites, "run": run, "pair": pair,
        "comparison": comparison_rows(pair), "verdict": verdict(pair),
        "slew_ns": SLEW_NS, "load_ff": pair["load_ff"], "between": between,
        "delays": [dict(r, figures=[f"{v:.1f}" for corner in r["delays"] for v in corner])
                   for r in rows],
        "checks": [dict(r, figures=["" if v is None else f"{v:.0f}" for corner in r["values"]
                                    for v in corner]) for r in checks],
        "check_slew_ns": check_slew,
        "header": header(cell),
    }


def header(cell):
    return f"Generated by `omtix datasheet {cell}` (omtix/datasheet.py); do not edit."


def words(items):
    """A, B and C."""
    items = [str(i) for i in items]
    if len(items) < 2:
        return "".join(items)
    return f"{', '.join(items[:-1])} and {items[-1]}"


def reflow(text, width=100):
    """Every plain paragraph as lines of at most `width`; tables, headings, code, pictures and
    comments stay as written."""
    out, block, fenced = [], [], False

    def flush():
        if block:
            out.extend(textwrap.wrap(" ".join(block), width, break_long_words=False,
                                     break_on_hyphens=False))
            block.clear()

    for line in text.splitlines():
        if line.startswith("```"):
            flush()
            fenced = not fenced
            out.append(line)
        elif fenced or not line.strip() or line.startswith(("|", "#", "!", "<!--", "- ")):
            flush()
            out.append(line)
        else:
            block.append(line.strip())
    flush()
    return "\n".join(out) + "\n"


def render(values):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                             trim_blocks=True, lstrip_blocks=True)
    env.filters["words"] = words
    return reflow(env.get_template(TEMPLATE).render(**values))


def page(cell, sources=None):
    """The page's Markdown and its delay plot as SVG."""
    sources = sources or Sources()
    values = context(sources, cell)
    lines = curves(sources, cell)
    values["plot"] = f"{cell}-delay.svg"
    values["picture"] = f"{cell}-layout.svg"
    values["layers"] = [name for name, *_rest in LAYERS]
    plot = plot_svg(cell, lines, values["load_ff"], SLEW_NS,
                    f"{header(cell)} Delay of {' and '.join(f['file'] for f in values['libraries'])}"
                    f" at {SLEW_NS:g} ns.")
    return render(values), plot


def build(cell, out=None, sources=None, log=print):
    """Write OUT/CELL.md, OUT/CELL-layout.svg and OUT/CELL-delay.svg (doc/datasheets by
    default); the layout comes from the committed .mag through Magic."""
    sources = sources or Sources()
    out = Path(out) if out else ROOT / "doc" / "datasheets"
    text, plot = page(cell, sources)
    colours = kit_colours()
    with tempfile.TemporaryDirectory() as folder:
        gds = gds_from_mag(cell, sources.path("cells"), folder)
        picture = layout_svg(gds, cell, colours,
                             f"{header(cell)} Layout of cells/{cell}.mag, written as GDS by "
                             f"Magic (omtix/layout/magic/gds.tcl), in the kit's KLayout colours.")
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name, content in ((f"{cell}.md", text), (f"{cell}-layout.svg", picture),
                          (f"{cell}-delay.svg", plot)):
        (out / name).write_text(content)
        written.append(out / name)
    log(f"{cell}: wrote {', '.join(str(p) for p in written)}")
    return written
