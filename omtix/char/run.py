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
from . import measure, tables, timing, tristate
from .ngspice import Batch, CharError, models, schedule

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

    # one process per cell and corner, and those that its results make
    batches, parts = [], {}
    for corner in corners:
        for cell, (netlist, ports, spec, inputs, outputs, latch) in described.items():
            base = dict(cell=cell, corner=corner, netlist=netlist, ports=ports,
                        models=model_path, grid=grid, folder=work / corner.name / cell)
            if latch:
                first = latchmod.parts(base, latch)
                circuit = latchmod.circuit(base, latch)
                after = latchmod.follow
            else:
                base.update(rules(cell, spec, inputs, outputs))
                first = (measure.arc_parts(base, inputs, spec["function"])
                         + tristate.parts(base, inputs, spec["function"], base["floats"],
                                          base["allowed"])
                         + [measure.leakage_part(base, inputs)])
                circuit = measure.circuit(base, inputs, outputs, base["floats"])
                after = _combinational_follow
            mine = parts.setdefault((cell, corner.name), [])
            batches.append(_batch(base, circuit, first, after, mine, 1))
    done = schedule(batches, jobs, log)

    libs = {}
    for corner in corners:
        lib = {"name": corner.library,
               "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd,
                          "temp": corner.temp, "operating_conditions": corner.tag},
               "slew_ns": list(grid["slew_ns"]), "load_pf": list(grid["load_pf"]),
               "constraint_slew_ns": list(grid["constraint_slew_ns"]), "cells": []}
        for cell, (netlist, ports, spec, inputs, outputs, latch) in described.items():
            mine = parts[cell, corner.name]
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
    seconds = sum(b.seconds for b in done)
    log(f"char: {len(done)} ngspice processes, {seconds:.0f} s of runs")
    timing.write(done, work / "times.csv")
    log(f"char: wrote {work / 'times.csv'}")
    return libs


# =============================================================================================
# Processes
# =============================================================================================
def _combinational_follow(finished):
    """The whole grids of the pins whose side states were screened."""
    out = []
    for part in finished:
        if part.kind == "screen":
            out.append(measure.grid_part(part))
        elif part.kind == "tristate_screen":
            out.append(tristate.grid_part(part))
    return out


def _later(parts, grid):
    """Transient runs that the parts will make in later processes, estimated: a screened pin's
    grid at two side states, and the later levels of a sweep at 5 runs a point."""
    points = len(grid["slew_ns"]) * len(grid["load_pf"])
    count = 0
    for part in parts:
        if part.kind in ("screen", "tristate_screen"):
            count += 2 * points
        elif part.kind == "sweep":
            remaining = len(latchmod.STRIDES) - 1 - part.extra["level"]
            count += 5 * remaining * len({r["label"].rsplit(":", 1)[0] for r in part.runs})
    return count


def _batch(base, circuit, parts, after, mine, number):
    mine += parts

    def follow(batch):
        found = after(batch.parts)
        return [_batch(base, circuit, found, after, mine, number + 1)] if found else []

    return Batch(f"{base['cell']}/{base['corner'].name}/{number}",
                 base["folder"] / f"process_{number}", circuit, parts, follow,
                 later=_later(parts, base["grid"]))

