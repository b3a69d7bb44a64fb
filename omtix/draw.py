# ---------------------------------------------------------------------------------------------
# draw.py: a solution file drawn as .mag, GDS and LEF
# ---------------------------------------------------------------------------------------------
from pathlib import Path

from . import cellspec, netlist, tech
from .layout import geometry, mag
from .place import checker, run, solution_io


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
    """Check a hand-written or saved solution and write OUT/mag, OUT/gds and OUT/lef.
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

    rects = geometry.build(sol, template)
    pins = [p for p in net.ports if p not in geometry.RAIL_NETS + geometry.BODY_NETS]
    findings = checker.check(sol["width_sites"], rects, pins, template)
    if findings:
        text = "\n".join(f"  {f}" for f in findings)
        raise DrawError(f"{cell}: the geometry checker refused the layout; nothing written:\n"
                        f"{text}")

    out = Path(out)
    mag_dir, gds_dir, lef_dir = out / "mag", out / "gds", out / "lef"
    for folder in (mag_dir, gds_dir, lef_dir):
        folder.mkdir(parents=True, exist_ok=True)
    mag.write_mag(cell, rects, geometry.pins(sol, template), template, mag_dir / f"{cell}.mag",
                  net.ports, directions=spec["pins"])
    if magic:
        run.run_magic("gds.tcl", cell, mag_dir, {"GDS_DIR": gds_dir}, gds_dir / f"{cell}.gds")
        run.run_magic("lef.tcl", cell, mag_dir, {"LEF_DIR": lef_dir}, lef_dir / f"{cell}.lef")
    log(f"{cell}: {sol['width_sites']} sites, geometry checker passed; wrote "
        f"{mag_dir / (cell + '.mag')}")
    return sol
