# ---------------------------------------------------------------------------------------------
# run.py: omtix vt-study, the runs of one cell and its counterpart
# ---------------------------------------------------------------------------------------------
import json
import os
import re
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import cellspec, netlist, tech
from ..char import corners as cornermod
from ..char import ngspice
from ..char import run as charrun
from ..compare import bench
from ..compare import run as comparerun
from . import circuit, constraint, crowbar, findings, leakage, mix, operation, report
from .circuit import RAILS, StudyError

ROOT = tech.ROOT
COMMAND = "omtix vt-study"
CORNER = "tt"
NAND2 = "sky130_fd_sc_hd__nand2_1"     # the reference's NAND2 case, from the kit
CROWBAR_MIXES = (mix.KIT, mix.ALL_LOW)
RULE_MIXES = (mix.KIT, mix.RULE, mix.ALL_LOW)


@dataclass
class Side:
    """One netlist of the study: the cell, its kit counterpart or the kit's NAND2."""
    key: str
    name: str
    kit: bool
    netlist: Path
    ports: list
    sub: circuit.Subckt
    inputs: list
    outputs: list
    spec: dict = field(default_factory=dict)
    latch: dict | None = None
    names: dict = field(default_factory=dict)
    stacks: list = field(default_factory=list)
    rule: dict | None = None
    mixes: list = field(default_factory=list)
    mixes_file: Path | None = None
    resized: dict = field(default_factory=dict)
    crowbar_stages: list = field(default_factory=list)
    left_stages: list = field(default_factory=list)


def latch_of(spec):
    """{data, enable, q, qn} of a cell spec whose function is `latch: DATA while ENABLE`."""
    functions = spec.get("function", {})
    latch = None
    for pin, text in functions.items():
        m = re.fullmatch(r"latch:\s*(\w+)\s+while\s+(\w+)", str(text).strip())
        if m:
            latch = {"q": pin, "data": m.group(1), "enable": m.group(2), "qn": None}
    if latch:
        for pin, text in functions.items():
            if str(text).replace(" ", "") == f"!{latch['q']}":
                latch["qn"] = pin
    return latch


def _kit_pins(sub):
    """(inputs, outputs) of a kit cell: a pin that reaches only gates is an input."""
    channel = {n for d in sub.devices for n in d.channel()}
    pins = [p for p in sub.ports if p not in RAILS]
    return [p for p in pins if p not in channel], [p for p in pins if p in channel]


def side_of(key, name, template, spec=None, latch=None, schematic=None):
    path, ports = charrun.extracted(name)
    rows = {m: row for m, (row, _vt) in mix.device_rows(template).items()}
    sub = circuit.read(path, name, rows)
    if spec:
        inputs = [p for p, d in spec["pins"].items() if d == "input"]
        outputs = [p for p, d in spec["pins"].items() if d == "output"]
    else:
        inputs, outputs = _kit_pins(sub)
    absent = [p for p in inputs + outputs if p not in ports]
    if absent:
        raise StudyError(f"{name}: the extracted netlist lacks the pin {', '.join(absent)}")
    side = Side(key, name, spec is None, path, ports, sub, inputs, outputs, spec or {}, latch)
    side.stacks = circuit.stacks(sub)
    if schematic:
        side.names = circuit.schematic_names(sub, schematic)
    if latch:
        side.rule = circuit.latch_rule(sub, latch, outputs)
    side.mixes = [m.name for m in mix.MIXES] + ([mix.RULE] if latch else [])
    return side


def write_mixes(side, template, library, folder, mixes=None):
    """The side's subcircuits, one a mix (CELL__MIX), and its stacks in each mix."""
    mixes = list(mixes or side.mixes)
    low = (side.rule["clock"] + side.rule["forward"]) if side.rule else None
    parts = [f"* {side.name} in each device mix, models swapped on its extracted netlist\n"]
    for name in mixes:
        chosen = name if name == mix.RULE else mix.mix_named(name)
        assigned = mix.targets(side.sub, chosen, template, low)
        text, notes = mix.swap(side.sub, assigned, template, library, f"{side.name}__{name}")
        parts.append(text)
        side.resized[name] = notes
        for j, stack in enumerate(side.stacks):
            small = leakage.stack_subckt(stack, f"{side.name}__stack{j}__{name}")
            text, _ = mix.swap(small, assigned, template, library, small.name)
            parts.append(text)
    side.mixes = mixes
    folder.mkdir(parents=True, exist_ok=True)
    side.mixes_file = folder / "mixes.spice"
    side.mixes_file.write_text("\n".join(parts))


def write_sensed(side, template, library, folder):
    """The side's subcircuits in the crowbar mixes, each stage's rail devices on ports of their
    own."""
    kept, left = circuit.crowbar_stages(circuit.stages(side.sub, side.inputs, side.outputs))
    if not kept:
        raise StudyError(f"{side.name}: no stage between the rails with one output node")
    side.crowbar_stages, side.left_stages = kept, left
    sensed = mix.with_sense(side.sub, kept)
    parts = [f"* {side.name} with a sense port on each stage's rail devices\n"]
    for name in CROWBAR_MIXES:
        assigned = mix.targets(sensed, mix.mix_named(name), template)
        text, _ = mix.swap(sensed, assigned, template, library, f"{side.name}__{name}")
        parts.append(text)
    path = folder / "sensed.spice"
    path.write_text("\n".join(parts))
    return path


def d_edge_setup(latch, setup):
    """The data pin's edge each way through the transparent latch (enable held high)."""
    return bench.Setup("edge", latch["q"], (latch["data"],), {latch["enable"]: 1},
                       {latch["enable"]: 1}, open_pins=setup.open_pins, label="d")


def grid_points(grid):
    return [(s * 1e-9, c * 1e-12) for s in grid["slew_ns"] for c in grid["load_pf"]]


# =============================================================================================
# The study
# =============================================================================================
def prepare(cell, work, template, library, only=None, mixes=None):
    """(sides, cell spec) of a study, each side's mixes written; with only="leakage" the
    cell's own side alone, in the mixes named."""
    spec = cellspec.read(ROOT / "cells" / f"{cell}.toml")
    kit = spec.get("kit_counterpart")
    if not kit:
        raise StudyError(f"{cell}: the cell spec names no kit_counterpart")
    if cell not in bench.SETUPS:
        raise StudyError(f"{cell}: the kit comparison has no bench for it")
    latch = latch_of(spec)
    schematic = netlist.read(ROOT / "cells" / f"{cell}.cdl", template, cell)
    own = side_of("own", cell, template, spec, latch, schematic)
    if only == "leakage":
        write_mixes(own, template, library, work / "own", mixes)
        return {"own": own}, spec
    theirs = {**latch, "qn": None} if latch else None
    counterpart = side_of("kit", kit, template, latch=theirs)
    if latch and latch["qn"] in counterpart.ports:
        counterpart.latch["qn"] = latch["qn"]
    nand2 = side_of("nand2", NAND2, template)
    sides = {"own": own, "kit": counterpart, "nand2": nand2}
    for side in sides.values():
        write_mixes(side, template, library, work / side.key)
    return sides, spec


def tasks(cell, sides, work, template, models, only=None):
    """(every ngspice run of the sides, the corner)."""
    corner = cornermod.pick([CORNER])[0]
    grid = template["char"]
    step = grid["step_ns"] * 1e-9
    driver = None if only else charrun.extracted(bench.DRIVER)[0]
    out = []
    for side in sides.values():
        folder = work / side.key
        out.append(leakage.task(side, side.mixes, corner, models, folder, step))
        chains = leakage.chain_runs(template, corner.vdd) if side.key == "nand2" else ()
        if (side.stacks or chains) and not only:
            out.append(leakage.stack_task(side, side.mixes, corner, models, folder, chains))
        if only or side.key == "nand2":
            continue
        setups = list(bench.SETUPS[cell])
        if side.latch:
            setups.append(d_edge_setup(side.latch, setups[0]))
        load = bench.load_ff(cell, setups[0])
        out.append(operation.task(side, side.mixes, setups, load, corner, models, driver,
                                  folder))
        held = setups[0].kit_held if side.kit else setups[0].held
        sensed = write_sensed(side, template, mix.library_devices(str(models), corner.process),
                              folder)
        out.append(crowbar.task(side, sensed, side.crowbar_stages, list(CROWBAR_MIXES),
                                setups[0], held, grid_points(grid), corner, models, grid,
                                folder))
        if side.latch:
            out.append(constraint.task(side, list(RULE_MIXES), side.latch, corner, models,
                                       bench.RAMP_NS * 1e-9, load, grid["glitch_share"], step,
                                       folder))
    return out, corner


def collect(cell, sides, runs, corner):
    """The figures of every run, by side."""
    out = {}
    setups = list(bench.SETUPS[cell])
    labels = bench.operation_labels(setups)
    for side in sides.values():
        mine = {t.extra["kind"]: t for t in runs if t.extra["side"] == side.key}
        entry = {"name": side.name, "mixes": side.mixes, "resized": side.resized,
                 "legal": bool(side.spec.get("legal")),
                 "stacks": [{"net": s.net, "row": s.row, "top": s.top,
                             "upper": [circuit.describe(d, side.names) for d in s.upper],
                             "lower": [circuit.describe(d, side.names) for d in s.lower]}
                            for s in side.stacks]}
        by_mix = leakage.figures(mine["leakage"])
        currents, chains = leakage.stack_figures(mine["stacks"]) if "stacks" in mine else ({}, {})
        if chains:
            entry["devices"] = leakage.chain_table(chains, mine["stacks"].extra["chains"])
        entry["leakage"] = {m: {"states": states, **leakage.summary(states)}
                            for m, states in by_mix.items()}
        if side.latch:
            entry["opaque"] = {m: leakage.summary([s for s in states if s["opaque"]])
                               for m, states in by_mix.items()}
        entry["stacking"] = (leakage.stacking(currents, side.stacks, side.mixes)
                             if "stacks" in mine else [])
        if side.rule:
            entry["rule"] = {k: [circuit.describe(d, side.names) for d in v]
                             for k, v in side.rule.items()}
        if "operation" in mine:
            ops = operation.figures(mine["operation"], corner.vdd)
            every = setups + ([d_edge_setup(side.latch, setups[0])] if side.latch else [])
            rises = operation.rising(every)
            entry["operations"] = ops
            entry["summary"] = {m: operation.summary(o, labels, rises) for m, o in ops.items()}
        if "crowbar" in mine:
            points = crowbar.figures(mine["crowbar"], corner.vdd)
            entry["crowbar"] = {m: {f"{s:.6g}|{c:.6g}": p for (s, c), p in got.items()}
                                for m, got in points.items()}
            entry["stages"] = [s.node for s in side.crowbar_stages]
            entry["left_stages"] = [{"nets": s.nets, "reason": why}
                                    for s, why in side.left_stages]
        if "constraints" in mine:
            entry["constraints"] = constraint.figures(mine["constraints"])
        if side.key == "nand2":
            entry["output_side_input"] = next(d.gate for s in side.stacks if s.row == "n"
                                              for d in s.upper)
        out[side.key] = entry
    return out


def study(cell, out=None, jobs=None, log=None, only=None, mix_names=None):
    """The study of a cell: reports/vt/CELL.md and .csv (or under `out`), the figures in
    build/vt/CELL/figures.json. With `only="leakage"` just the cell's leakage run, in the
    mixes named, is made and summarised."""
    log = log or (lambda text: print(text, file=sys.stderr))
    template = tech.load()
    models = ngspice.models()
    library = mix.library_devices(str(models), CORNER)
    work = ROOT / "build" / "vt" / cell
    if only:
        work = work / only
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    jobs = jobs or len(os.sched_getaffinity(0)) or 1
    if mix_names and not only:
        raise StudyError("mixes are chosen only for a part of the study (--only)")
    for name in mix_names or ():
        mix.mix_named(name)

    sides, spec = prepare(cell, work, template, library, only, mix_names)
    runs, corner = tasks(cell, sides, work, template, models, only)
    log(f"vt-study {cell}: {len(runs)} ngspice runs on {min(jobs, len(runs))} processes")
    ngspice.pool(runs, min(jobs, len(runs)), log)
    sides_figures = collect(cell, sides, runs, corner)
    timing = [{"run": t.name, "seconds": round(t.seconds, 1)} for t in runs]
    if only:
        return {"cell": cell, "only": only, "sides": sides_figures, "runs": timing}

    grid = template["char"]
    figures = {"command": f"{COMMAND} {cell}", "source": comparerun.source_commit(),
               "cell": cell, "counterpart": spec["kit_counterpart"], "nand2": NAND2,
               "corner": {"name": corner.name, "vdd": corner.vdd, "temp": corner.temp},
               "mixes": [{"name": m.name, "label": m.label} for m in mix.MIXES],
               "operation": spec.get("operation", ""), "driver": bench.DRIVER,
               "ramp_ns": bench.RAMP_NS, "load_ff": bench.load_ff(cell, bench.SETUPS[cell][0]),
               "grid": {"slew_ns": grid["slew_ns"], "load_pf": grid["load_pf"]},
               "glitch_share": grid["glitch_share"], "sides": sides_figures, "runs": timing}
    figures["findings"] = findings.judge(figures)
    (work / "figures.json").write_text(json.dumps(figures, indent=1, sort_keys=True) + "\n")
    reports = Path(out) if out else ROOT / "reports" / "vt"
    reports.mkdir(parents=True, exist_ok=True)
    (reports / f"{cell}.md").write_text(report.markdown(figures))
    report.write_csv(reports / f"{cell}.csv", figures)
    log(f"vt-study {cell}: {len(runs)} ngspice runs, {sum(t.seconds for t in runs):.0f} s of "
        f"runs; wrote {reports / f'{cell}.md'} and .csv")
    return figures
