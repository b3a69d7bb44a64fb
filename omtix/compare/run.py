# ---------------------------------------------------------------------------------------------
# run.py: omtix compare, each central cell against its kit counterpart
# ---------------------------------------------------------------------------------------------
import json
import math
import os
import shutil
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from .. import cellspec, tech
from ..char import arcs as arcmod
from ..char import corners as cornermod
from ..char import latch as latchmod
from ..char import measure
from ..char import run as charrun

ROOT = tech.ROOT
DECKS = Path(__file__).parent / "decks"
DRIVER = "sky130_fd_sc_hd__buf_1"
KIT_LEF = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"
CORNER = "tt"
RAMP_NS = 0.1           # the driver's input ramp, 0 to 100 %
STEP_NS = 0.005         # largest transient step
SUPPLIES = ("VPWR", "VPB", "VDRV")
COMMAND = "omtix compare"


class CompareError(Exception):
    """A run that failed, a figure that is missing or garbled, or a cell without a bench."""


# =============================================================================================
# The operation of each central cell
# =============================================================================================
@dataclass(frozen=True)
class Setup:
    """How one operation of a cell and of its counterpart is run: `edge` moves the output once
    each way from the first driven pin; `write` stores each value in turn (data, then an enable
    pulse)."""
    kind: str
    output: str
    driven: tuple
    held: dict
    kit_held: dict
    track_driver: bool = False
    open_pins: tuple = ()
    kit_latch: dict = field(default_factory=dict)


SETUPS = {
    "cfg_latch_1": Setup("write", "Q", ("GATE", "D"), {}, {}, open_pins=("Q_N",),
                         kit_latch={"q": "Q", "data": "D", "enable": "GATE", "qn": None}),
    "lutmux4_1": Setup("edge", "X", ("S0",), {"A0": 0, "A1": 1, "A2": 0, "A3": 1, "S1": 0},
                       {"A0": 0, "A1": 1, "A2": 0, "A3": 1, "S1": 0}),
    "sbmux4_1": Setup("edge", "X", ("A0",),
                      {"A1": 0, "A2": 0, "A3": 0, "S0": 1, "S1": 0, "S2": 0, "S3": 0},
                      {"A1": 0, "A2": 0, "A3": 0, "S0": 0, "S1": 0}),
    "sbtbuf_2": Setup("edge", "Z", ("A",), {"TE_B": 0}, {"TE_B": 0}, track_driver=True),
}

# Edge timing in ns
EDGE_AT = (3.0, 8.0)
EDGE_WINDOWS = ((2.0, 7.0), (7.0, 12.0))

# Write timing in ns. The first GATE pulse stores 0 before the two writes that are measured.
GATE_AT = (1.0, 7.5, 13.5)
GATE_HIGH_NS = 2.0
DATA_AT = (6.0, 12.0)
WRITE_WINDOWS = ((5.0, 11.0), (11.0, 17.0))


def load_ff(cell, setup):
    if setup.track_driver:
        return 20.0
    if cell.endswith("_1"):
        return 5.0
    if cell.endswith("_2"):
        return 10.0
    raise CompareError(f"{cell}: no operating point for its drive strength")


def _ramp(points, at, rising, vdd):
    start, end = (0.0, vdd) if rising else (vdd, 0.0)
    points += [(at * 1e-9, start), ((at + RAMP_NS) * 1e-9, end)]


def waveforms(setup, vdd):
    """(driven [(pin, PWL points)], operations) of a setup."""
    if setup.kind == "edge":
        points = [(0.0, 0.0)]
        _ramp(points, EDGE_AT[0], True, vdd)
        _ramp(points, EDGE_AT[1], False, vdd)
        trigger = setup.driven[0]
        operations = [{"label": label, "trigger": trigger, "trigger_edge": edge,
                       "output_edge": edge, "start": start * 1e-9, "end": end * 1e-9}
                      for label, edge, (start, end) in
                      (("rise", "rise", EDGE_WINDOWS[0]), ("fall", "fall", EDGE_WINDOWS[1]))]
        return [(trigger, points)], operations, EDGE_WINDOWS[-1][1]
    if setup.kind == "write":
        enable, data = setup.driven
        gate = [(0.0, 0.0)]
        for at in GATE_AT:
            _ramp(gate, at, True, vdd)
            _ramp(gate, at + GATE_HIGH_NS, False, vdd)
        datum = [(0.0, 0.0)]
        _ramp(datum, DATA_AT[0], True, vdd)
        _ramp(datum, DATA_AT[1], False, vdd)
        operations = [{"label": label, "trigger": enable, "trigger_edge": "rise",
                       "output_edge": edge, "start": start * 1e-9, "end": end * 1e-9}
                      for label, edge, (start, end) in
                      (("write1", "rise", WRITE_WINDOWS[0]), ("write0", "fall", WRITE_WINDOWS[1]))]
        return [(enable, gate), (data, datum)], operations, WRITE_WINDOWS[-1][1]
    raise CompareError(f"unknown setup kind {setup.kind!r}")


# =============================================================================================
# Figures from ngspice's output
# =============================================================================================
def energy_fj(charges, vdd):
    """Energy (fJ) that sources at vdd gave, from the integrals of their currents (C); ngspice
    counts a source's current into its positive node, so a supply that gives charge reads
    negative."""
    return -sum(charges) * vdd * 1e15


def operation_figures(text, sources, vdd, where):
    """{label: {delay_ns, energy_fj, cell_fj, driver_fj, held_fj}} of one operation run."""
    fields = ("tin", "tout") + tuple(f"q_{s.lower()}" for s in sources)
    found = measure.rows(text, "OP", fields, where)
    out = {}
    for label, values in found.items():
        if len(values) != 1:
            raise CompareError(f"{where}: {len(values)} lines for operation {label}")
        row = values[0]
        delay = (row["tout"] - row["tin"]) * 1e9
        if delay <= 0:
            raise CompareError(f"{where}: operation {label} has a delay of {delay:.4g} ns")
        part = {"cell": [], "driver": [], "held": []}
        for s in sources:
            group = "cell" if s in ("VPWR", "VPB") else "driver" if s == "VDRV" else "held"
            part[group].append(row[f"q_{s.lower()}"])
        parts = {f"{g}_fj": energy_fj(q, vdd) for g, q in part.items()}
        out[label] = {"delay_ns": delay, "energy_fj": sum(parts.values()), **parts}
    return out


def summarise(operations):
    """Delay (the slower operation) and energy per operation (the mean of the operations)."""
    if not operations:
        raise CompareError("no operation to summarise")
    return (max(op["delay_ns"] for op in operations.values()),
            statistics.fmean(op["energy_fj"] for op in operations.values()))


# =============================================================================================
# The gain rule and the share
# =============================================================================================
def _figure(figures, key, name):
    value = figures.get(key) if isinstance(figures, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CompareError(f"{name}: {key} is missing or not a number ({value!r})")
    return float(value)


def gains(own, kit, name="cell"):
    """True when the cell's energy per operation is below its counterpart's and its delay is no
    greater."""
    energy, kit_energy = _figure(own, "energy_fj", name), _figure(kit, "energy_fj", name)
    delay, kit_delay = _figure(own, "delay_ns", name), _figure(kit, "delay_ns", name)
    return energy < kit_energy and delay <= kit_delay


def share_pct(verdicts):
    if not verdicts:
        raise CompareError("no cell to compare")
    return 100.0 * sum(1 for v in verdicts if v) / len(verdicts)


# =============================================================================================
# Area and the cells' pins
# =============================================================================================
def kit_area(cell, lef=None):
    """Area (um2) of a kit cell from the kit's LEF."""
    if lef is None:
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise CompareError("PDK_ROOT is not set")
        lef = Path(pdk) / KIT_LEF
    inside = False
    for line in Path(lef).read_text().splitlines():
        words = line.replace(";", " ").split()
        if words[:2] == ["MACRO", cell]:
            inside = True
        elif inside and words[:1] == ["END"] and words[1:2] == [cell]:
            break
        elif inside and words[:1] == ["SIZE"] and len(words) >= 4 and words[2] == "BY":
            return round(float(words[1]) * float(words[3]), 6)
    raise CompareError(f"{lef} gives no SIZE for {cell}")


def subcircuits(path):
    """{name: (ports, text)} of every .subckt in a SPICE file, each block from its .subckt line
    to its .ends."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"no netlist at {path}")
    out, name, block = {}, None, []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            name, block = words[1], [line]
        elif name and words[:1] and words[0].lower() == ".ends":
            out[name] = (block[0].split()[2:], "\n".join(block + [line]) + "\n")
            name = None
        elif name:
            block.append(line)
    if name:
        raise CompareError(f"{path}: .subckt {name} has no .ends")
    if not out:
        raise CompareError(f"{path} holds no .subckt")
    return out


def _inputs(ports, output):
    rails = {"VPWR", "VGND", "VPB", "VNB"}
    return [p for p in ports if p not in rails and p != output]


# =============================================================================================
# Tasks
# =============================================================================================
def render(name, **values):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(DECKS),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return env.get_template(name).render(**values)


def operation_task(cell, ports, netlist, driver_netlist, setup, held, load, corner, models,
                   folder):
    driven, operations, end = waveforms(setup, corner.vdd)
    for k, op in enumerate(operations):
        op["index"] = k
    missing = [p for p in ports if p not in {"VPWR", "VGND", "VPB", "VNB", setup.output}
               and p not in held and p not in setup.driven and p not in setup.open_pins]
    if missing:
        raise CompareError(f"{cell}: the setup neither drives nor holds {', '.join(missing)}")
    sources = list(SUPPLIES) + [f"VH{p}" for p, v in sorted(held.items()) if v]
    deck = render("operation.sp.j2", cell=cell, title="one operation each way", corner=corner,
                  models=models, netlist=netlist, driver_netlist=driver_netlist, driver=DRIVER,
                  held=sorted(held.items()), driven=driven, ports=[p.lower() for p in ports],
                  output=setup.output, load_ff=load, step=f"{STEP_NS * 1e-9:.6g}",
                  end=f"{end * 1e-9:.6g}", operations=operations, sources=sources)
    return charrun.Task(f"{cell}/{corner.name}/operation", folder / "operation", deck,
                        extra={"cell": cell, "kind": "operation", "sources": sources})


def leakage_tasks(cell, ports, netlist, setup, spec, corner, models, folder, grid):
    """The first-pass leakage task of a cell: every legal input state, or the writes that seed
    a latch's states."""
    base = dict(cell=cell, corner=corner, netlist=netlist, ports=ports, models=models,
                folder=folder, grid=grid)
    if setup.kind == "write":
        latch = latchmod.latch_spec(cell, spec) if spec else dict(setup.kit_latch)
        extra = {"cell": cell, "corner": corner.name, "base": base, "latch": latch}
        return [latchmod._write_task(charrun.render, base, latch,
                                     latchmod._common(base, latch), extra)]
    inputs = _inputs(ports, setup.output)
    base["allowed"] = arcmod.legal(spec, inputs) if spec else None
    return measure.leakage_tasks(charrun.render, base, inputs, None)


def leakage_figures(task):
    states = measure.leakage_values(task)
    _, worst = measure.extremes(states)
    return {"leakage_mean_nw": statistics.fmean(s["value"] for s in states),
            "leakage_worst_nw": worst["value"], "leakage_worst_state": worst["when"],
            "leakage_states": len(states)}


# =============================================================================================
# The command
# =============================================================================================
def compare(cells=None, out=None, jobs=None, log=None, netlist=None):
    """Every pair's figures, the report and the figures file; returns the figures. A netlist
    file, when given, must hold every Omtix cell compared and is simulated in place of its
    `signoff extract` netlist; kit cells always come from `signoff extract`."""
    log = log or (lambda text: print(text, file=sys.stderr))
    cells = list(cells or SETUPS)
    unknown = [c for c in cells if c not in SETUPS]
    if unknown:
        raise CompareError(f"no comparison bench for {', '.join(unknown)}")
    corner = cornermod.pick([CORNER])[0]
    work = Path(out) / "runs" if out else ROOT / "build" / "compare"
    out = Path(out) if out else ROOT / "reports"
    if work.exists():
        shutil.rmtree(work)
    jobs = jobs or len(os.sched_getaffinity(0)) or 1
    models = charrun.models()
    grid = tech.load()["char"]
    driver_netlist, _ = charrun.extracted(DRIVER)
    given = subcircuits(netlist) if netlist else {}
    if netlist:
        absent = [c for c in cells if c not in given]
        if absent:
            raise CompareError(f"{netlist} holds no .subckt {', '.join(absent)}")

    pairs, first = [], []
    for cell in cells:
        setup = SETUPS[cell]
        spec = cellspec.read(ROOT / "cells" / f"{cell}.toml")
        kit = spec.get("kit_counterpart")
        if not kit:
            raise CompareError(f"{cell}: the cell spec names no kit_counterpart")
        if not spec.get("operation"):
            raise CompareError(f"{cell}: the cell spec names no operation")
        load = load_ff(cell, setup)
        pair = {"cell": cell, "kit": kit, "load_ff": load, "operation": spec["operation"],
                "sides": {}}
        for side, name, held, own_spec in (("own", cell, setup.held, spec),
                                           ("kit", kit, setup.kit_held, None)):
            folder = work / cell / name
            if side == "own" and netlist:
                ports, text = given[name]
                folder.mkdir(parents=True, exist_ok=True)
                source = folder / f"{name}.spice"
                source.write_text(f"* {name} from {netlist}\n{text}")
            else:
                source, ports = charrun.extracted(name)
            tasks = [operation_task(name, ports, source, driver_netlist, setup, held, load,
                                    corner, models, folder)]
            tasks += leakage_tasks(name, ports, source, setup, own_spec, corner, models,
                                   folder, grid)
            area = measure.area(name) if side == "own" else kit_area(name)
            pair["sides"][side] = {"name": name, "area_um2": area, "folder": folder,
                                   "netlist": "sign-off's" if side == "own" and netlist
                                   else "signoff extract"}
            first += tasks
        pairs.append(pair)
    charrun.pool(first, min(jobs, len(first)), log)
    second = latchmod.second_tasks(charrun.render, [t for t in first
                                                    if t.extra.get("kind") == "writes"])
    if second:
        charrun.pool(second, min(jobs, len(second)), log)

    figures = {"command": COMMAND, "corner": corner.name, "vdd": corner.vdd,
               "temp": corner.temp, "driver": DRIVER, "ramp_ns": RAMP_NS, "pairs": []}
    for pair in pairs:
        entry = {"cell": pair["cell"], "counterpart": pair["kit"], "load_ff": pair["load_ff"],
                 "operation": pair["operation"]}
        for side, values in pair["sides"].items():
            name = values["name"]
            mine = [t for t in first + second if t.folder.parent == values["folder"]]
            run = next(t for t in mine if t.extra["kind"] == "operation")
            operations = operation_figures(run.result, run.extra["sources"], corner.vdd,
                                           run.name)
            leak = [t for t in mine if t.extra["kind"] == "leakage"]
            if len(leak) != 1:
                raise CompareError(f"{name}: no leakage run")
            delay, energy = summarise(operations)
            entry[side] = {"name": name, "netlist": values["netlist"],
                           "area_um2": values["area_um2"], "delay_ns": delay,
                           "energy_fj": energy, "operations": operations,
                           **leakage_figures(leak[0])}
        entry["gain"] = gains(entry["own"], entry["kit"], pair["cell"])
        figures["pairs"].append(entry)
    figures["energy_gain_share_pct"] = share_pct([p["gain"] for p in figures["pairs"]])

    out.mkdir(parents=True, exist_ok=True)
    (out / "kit-compare.json").write_text(json.dumps(figures, indent=1, sort_keys=True) + "\n")
    from . import report
    (out / "kit-compare.md").write_text(report.markdown(figures))
    runs = first + second
    log(f"compare: {len(runs)} ngspice runs, {sum(t.seconds for t in runs):.0f} s of runs; "
        f"wrote {out / 'kit-compare.md'} and {out / 'kit-compare.json'}")
    return figures


def misses(figures):
    """One line for each cell that does not gain, with its figures beside its counterpart's."""
    lines = []
    for p in figures["pairs"]:
        if p["gain"]:
            continue
        own, kit = p["own"], p["kit"]
        lines.append(f"miss: {p['cell']} against {kit['name'].removeprefix('sky130_fd_sc_hd__')}"
                     f" at {p['load_ff']:g} fF, energy {own['energy_fj']:.2f} fJ against "
                     f"{kit['energy_fj']:.2f} fJ, delay {own['delay_ns'] * 1e3:.1f} ps against "
                     f"{kit['delay_ns'] * 1e3:.1f} ps")
    return lines
