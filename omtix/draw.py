# ---------------------------------------------------------------------------------------------
# draw.py: a solution file drawn as .mag, GDS and LEF
# ---------------------------------------------------------------------------------------------
from pathlib import Path

from . import cellspec, netlist, tech
from .layout import geometry
from .place import run, solution_io


class DrawError(Exception):
    """A solution file that can't be drawn, or whose layout the geometry checker refuses."""


def device_keys(sol):
    """The solution's devices as (name, model, gate, terminals, w, l), sorted."""
    return sorted((d["name"], d["model"], d["gate"], frozenset((d["left"], d["right"])),
                   d["w_nm"], d["l_nm"]) for d in sol["devices"])


def schematic_keys(cell):
    """The schematic's devices in the same form."""
    return sorted((d.name, d.model, d.gate, frozenset((d.drain, d.source)), d.w_nm, d.l_nm)
                  for d in cell.devices)


def draw(solution_path, out, template=None, cells_dir=None, magic=True, log=print):
    """Check a solution file (written without the solver, or saved) and write OUT/mag, OUT/gds and OUT/lef.
    Nothing is written when the geometry checker refuses the layout."""
    template = template or tech.load()
    sol = solution_io.load_solution(solution_path, template)
    cell = sol["cell"]
    cdl, spec_path = run.cell_sources(cell, cells_dir)
    spec = cellspec.read(spec_path)
    net = netlist.read(cdl, template, cell)

    # the solution's devices against the schematic
    if device_keys(sol) != schematic_keys(net):
        raise DrawError(f"{solution_path}: its devices differ from {cdl}")

    pins = [p for p in net.ports if p not in geometry.RAIL_NETS + geometry.BODY_NETS]
    rects = run.checked_rects(sol, template, pins, DrawError)

    out = Path(out)
    run.write_views(sol, rects, template, net.ports, spec["pins"], out / "mag", out / "gds",
                    out / "lef", magic)
    log(f"{cell}: {sol['width_sites']} sites, geometry checker passed; wrote "
        f"{out / 'mag' / (cell + '.mag')}")
    return sol
