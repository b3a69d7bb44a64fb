# ---------------------------------------------------------------------------------------------
# run.py: omtix compare, each central cell against its kit counterpart
# ---------------------------------------------------------------------------------------------
import json
import os
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

import jinja2

from .. import cellspec, tech
from ..char import arcs as arcmod
from ..char import corners as cornermod
from ..char import latch as latchmod
from ..char import measure, ngspice
from ..char import run as charrun
from . import report
from .bench import (COMMAND, CORNER, DRIVER, RAMP_NS, SETUPS, STEP_NS, SUPPLIES, CompareError,
                    gains, load_ff, operation_figures, operation_labels, share_pct, summarise,
                    waveforms)

ROOT = tech.ROOT
DECKS = Path(__file__).parent / "decks"
KIT_LEF = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"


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
                   folder, watch=()):
    """One ngspice run of a setup; `watch` names internal nodes whose least and greatest
    voltage from the first operation's window to the end the run also prints."""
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
                  end=f"{end * 1e-9:.6g}", operations=operations, sources=sources,
                  watch=[n.lower() for n in watch],
                  watch_from=f"{operations[0]['start']:.6g}")
    part = f"operation_{setup.label}" if setup.label else "operation"
    return ngspice.Task(f"{cell}/{corner.name}/{part}", folder / part, deck,
                        extra={"cell": cell, "kind": "operation", "sources": sources})


def leakage_tasks(cell, ports, netlist, setup, spec, corner, models, folder, grid):
    """The first-pass leakage task of a cell: every legal input state, or the writes that seed
    a latch's states."""
    base = dict(cell=cell, corner=corner, netlist=netlist, ports=ports, models=models,
                folder=folder, grid=grid)
    if setup.kind == "write":
        latch = latchmod.latch_spec(cell, spec) if spec else dict(setup.kit_latch)
        extra = {"cell": cell, "corner": corner.name, "base": base, "latch": latch}
        return [latchmod._write_task(ngspice.render, base, latch,
                                     latchmod._common(base, latch), extra)]
    inputs = _inputs(ports, setup.output)
    base["allowed"] = arcmod.legal(spec, inputs) if spec else None
    return measure.leakage_tasks(ngspice.render, base, inputs, None)


def leakage_figures(task):
    states = measure.leakage_values(task)
    _, worst = measure.extremes(states)
    return {"leakage_mean_nw": statistics.fmean(s["value"] for s in states),
            "leakage_worst_nw": worst["value"], "leakage_worst_state": worst["when"],
            "leakage_states": len(states)}


# =============================================================================================
# The command
# =============================================================================================
def source_commit():
    """The commit that the run's sources come from, marked where the cells, views, code or
    template differ from it. Outside a git work tree (a copy of the files) it says so."""
    def git(*words):
        r = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        return r.stdout.strip() if r.returncode == 0 else None
    head = git("rev-parse", "--short=7", "HEAD")
    if head is None:
        return "unknown (not a git work tree)"
    dirty = git("status", "--porcelain", "--", "cells", "lef", "omtix", "tech")
    return f"{head}, with uncommitted changes" if dirty else head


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
    # ngspice runs in each task's folder, so every path that a deck includes is absolute
    work = Path(out).resolve() / "runs" if out else ROOT / "build" / "compare"
    out = Path(out).resolve() if out else ROOT / "reports"
    if work.exists():
        shutil.rmtree(work)
    jobs = jobs or len(os.sched_getaffinity(0)) or 1
    models = ngspice.models()
    grid = tech.load()["char"]
    driver_netlist, _ = charrun.extracted(DRIVER)
    given = subcircuits(netlist) if netlist else {}
    if netlist:
        absent = [c for c in cells if c not in given]
        if absent:
            raise CompareError(f"{netlist} holds no .subckt {', '.join(absent)}")

    pairs, first = [], []
    for cell in cells:
        setups = SETUPS[cell]
        spec = cellspec.read(ROOT / "cells" / f"{cell}.toml")
        kit = spec.get("kit_counterpart")
        if not kit:
            raise CompareError(f"{cell}: the cell spec names no kit_counterpart")
        if not spec.get("operation"):
            raise CompareError(f"{cell}: the cell spec names no operation")
        load = load_ff(cell, setups[0])
        pair = {"cell": cell, "kit": kit, "load_ff": load, "operation": spec["operation"],
                "sides": {}}
        for side, name, own_spec in (("own", cell, spec), ("kit", kit, None)):
            folder = work / cell / name
            if side == "own" and netlist:
                ports, text = given[name]
                folder.mkdir(parents=True, exist_ok=True)
                source = folder / f"{name}.spice"
                source.write_text(f"* {name} from {netlist}\n{text}")
            else:
                source, ports = charrun.extracted(name)
            tasks = [operation_task(name, ports, source, driver_netlist, setup,
                                    setup.held if side == "own" else setup.kit_held, load,
                                    corner, models, folder)
                     for setup in setups]
            tasks += leakage_tasks(name, ports, source, setups[0], own_spec, corner, models,
                                   folder, grid)
            area = measure.area(name) if side == "own" else kit_area(name)
            pair["sides"][side] = {"name": name, "area_um2": area, "folder": folder,
                                   "netlist": "sign-off's" if side == "own" and netlist
                                   else "signoff extract"}
            first += tasks
        pairs.append(pair)
    ngspice.pool(first, min(jobs, len(first)), log)
    second = latchmod.second_tasks(ngspice.render, [t for t in first
                                                    if t.extra.get("kind") == "writes"])
    if second:
        ngspice.pool(second, min(jobs, len(second)), log)

    figures = {"command": COMMAND, "source": source_commit(), "corner": corner.name, "vdd": corner.vdd,
               "temp": corner.temp, "driver": DRIVER, "ramp_ns": RAMP_NS, "pairs": []}
    for pair in pairs:
        entry = {"cell": pair["cell"], "counterpart": pair["kit"], "load_ff": pair["load_ff"],
                 "operation": pair["operation"]}
        labels = operation_labels(SETUPS[pair["cell"]])
        for side, values in pair["sides"].items():
            name = values["name"]
            mine = [t for t in first + second if t.folder.parent == values["folder"]]
            operations = {}
            for run in (t for t in mine if t.extra["kind"] == "operation"):
                found = operation_figures(run.result, run.extra["sources"], corner.vdd,
                                          run.name)
                twice = set(found) & set(operations)
                if twice:
                    raise CompareError(f"{name}: operation {', '.join(sorted(twice))} twice")
                operations.update(found)
            leak = [t for t in mine if t.extra["kind"] == "leakage"]
            if len(leak) != 1:
                raise CompareError(f"{name}: no leakage run")
            delay, energy = summarise(operations, labels)
            entry[side] = {"name": name, "netlist": values["netlist"],
                           "area_um2": values["area_um2"], "delay_ns": delay,
                           "energy_fj": energy, "operations": operations,
                           **leakage_figures(leak[0])}
        entry["gain"] = gains(entry["own"], entry["kit"], pair["cell"])
        figures["pairs"].append(entry)
    figures["energy_gain_share_pct"] = share_pct([p["gain"] for p in figures["pairs"]])

    out.mkdir(parents=True, exist_ok=True)
    (out / "kit-compare.json").write_text(json.dumps(figures, indent=1, sort_keys=True) + "\n")
    (out / "kit-compare.md").write_text(report.markdown(figures))
    runs = first + second
    log(f"compare: {len(runs)} ngspice runs, {sum(t.seconds for t in runs):.0f} s of runs; "
        f"wrote {out / 'kit-compare.md'} and {out / 'kit-compare.json'}")
    return figures
