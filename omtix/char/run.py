# ---------------------------------------------------------------------------------------------
# run.py: omtix char, ngspice runs to Liberty and Verilog
# ---------------------------------------------------------------------------------------------
import os
import shutil
import subprocess
from pathlib import Path

from .. import cellspec, tech
from . import arcs as arcmod
from . import corners as cornermod
from . import latch as latchmod
from . import measure, tables, tristate
from .ngspice import CharError, models, pool, render

ROOT = tech.ROOT
SIGNOFF_CONFIG = "signoff/omtix.toml"


# =============================================================================================
# Cell sources
# =============================================================================================
def extracted(cell):
    """build/extracted/CELL.spice from signoff extract, and its port order."""
    r = subprocess.run(["signoff", "extract", SIGNOFF_CONFIG, cell], cwd=ROOT,
                       capture_output=True, text=True)
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    if r.returncode != 0 or not path.is_file():
        raise CharError(f"signoff extract {cell} failed (exit {r.returncode}):\n"
                        f"{r.stdout[-1500:]}{r.stderr[-1500:]}")
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"] and words[1] == cell:
            return path, words[2:]
    raise CharError(f"{path} has no .subckt {cell}")


def describe(cell, cells_dir=None):
    """(spec, inputs, outputs, latch or None) of a cell from its spec."""
    cells_dir = Path(cells_dir) if cells_dir else ROOT / "cells"
    spec = cellspec.read(cells_dir / f"{cell}.toml")
    inputs = [p for p, d in spec["pins"].items() if d == "input"]
    outputs = [p for p, d in spec["pins"].items() if d == "output"]
    if not inputs or not outputs:
        raise CharError(f"{cell}: the cell spec's [pins] needs an input and an output")
    functions = spec.get("function", {})
    latch = None
    if any(str(f).startswith("latch") for f in functions.values()):
        latch = latchmod.latch_spec(cell, spec)
        unread = [key for key in ("legal", "three_state") if key in spec]
        if unread:
            raise CharError(f"{cell}: a latch with {' or '.join(unread)} is not characterised")
    else:
        missing = [o for o in outputs if o not in functions]
        if missing:
            raise CharError(f"{cell}: the cell spec gives no function for {', '.join(missing)}")
    return spec, inputs, outputs, latch


def rules(cell, spec, inputs, outputs):
    """The legal states and three-state outputs of a combinational cell, from its spec."""
    try:
        allowed = arcmod.legal(spec, inputs)
        floats = arcmod.three_state(spec, inputs, outputs)
        for pin in floats:
            arcmod.parse(spec["function"][pin], inputs)
    except arcmod.ArcError as exc:
        raise CharError(str(exc)) from None
    return {"allowed": allowed, "floats": floats,
            "enables": {pin: spec["three_state"][pin] for pin in floats}}


def drawn_cells():
    """Cells with a committed LEF and a cell spec, in name order."""
    return sorted(p.stem for p in (ROOT / "lef").glob("*.lef")
                  if (ROOT / "cells" / f"{p.stem}.toml").is_file())


# =============================================================================================
# The command
# =============================================================================================
def characterise(cells, corner_names, out=None, jobs=None, log=print, template=None,
                 cells_dir=None):
    """Liberty for each corner and Verilog for each cell; returns {corner: lib dict}."""
    template = template or tech.load()
    grid = template["char"]
    corners = cornermod.pick(corner_names)
    jobs = jobs or len(os.sched_getaffinity(0)) or 1
    out = Path(out) if out else None
    work = (out or ROOT / "build") / "char"
    if work.exists():
        shutil.rmtree(work)
    lib_dir = out / "lib" if out else ROOT / "lib"
    verilog_dir = out / "verilog" if out else ROOT / "verilog"
    model_path = models()

    described = {}
    for cell in cells:
        netlist, ports = extracted(cell)
        described[cell] = (netlist, ports) + describe(cell, cells_dir)

    # first pass: side-state screen, leakage, latch runs
    first = []
    for corner in corners:
        for cell, (netlist, ports, spec, inputs, outputs, latch) in described.items():
            base = dict(cell=cell, corner=corner, netlist=netlist, ports=ports,
                        models=model_path, grid=grid, folder=work / corner.name / cell)
            if not latch:
                base.update(rules(cell, spec, inputs, outputs))
            first += measure.leakage_tasks(render, base, inputs, latch)
            if latch:
                first += latchmod.tasks(render, base, latch)
            else:
                first += measure.screen_tasks(render, base, inputs, spec["function"])
                first += tristate.tasks(render, base, inputs, spec["function"], base["floats"],
                                        base["allowed"])
    pool(first, jobs, log)

    # second pass: whole grids at the slowest side states
    second = (measure.grid_tasks(render, first) + latchmod.second_tasks(render, first)
              + tristate.second_tasks(render, first))
    pool(second, jobs, log)

    libs = {}
    for corner in corners:
        lib = {"name": corner.library,
               "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd,
                          "temp": corner.temp, "operating_conditions": corner.tag},
               "slew_ns": list(grid["slew_ns"]), "load_pf": list(grid["load_pf"]),
               "constraint_slew_ns": list(grid["constraint_slew_ns"]), "cells": []}
        for cell, (netlist, ports, spec, inputs, outputs, latch) in described.items():
            mine = [t for t in first + second
                    if t.extra["cell"] == cell and t.extra["corner"] == corner.name]
            if latch:
                lib["cells"].append(latchmod.tables(cell, spec, latch, mine, corner, grid))
            else:
                lib["cells"].append(tables.cell_tables(cell, spec, inputs, outputs, mine,
                                                        corner, grid))
        libs[corner.name] = lib

    from . import liberty, verilog
    lib_dir.mkdir(parents=True, exist_ok=True)
    paths = {}
    for name, lib in libs.items():
        paths[name] = lib_dir / f"{lib['name']}.lib"
        liberty.write(lib, paths[name])
        log(f"char: wrote {paths[name]}")
    typical = paths[corners[0].name]
    verilog_dir.mkdir(parents=True, exist_ok=True)
    for cell_dict in libs[corners[0].name]["cells"]:
        path = verilog_dir / f"{cell_dict['name']}.v"
        verilog.write(cell_dict, typical, path)
        log(f"char: wrote {path}")
    seconds = sum(t.seconds for t in first + second)
    log(f"char: {len(first) + len(second)} ngspice runs, {seconds:.0f} s of runs")
    return libs

