# ---------------------------------------------------------------------------------------------
# route_placements.py: route c4's written placements with contacts free
# ---------------------------------------------------------------------------------------------
import json
import re
import sys
import tempfile
from pathlib import Path

from omtix import cellspec, netlist, tech
from omtix.place import model, run, solution_io, staged

HERE = Path(__file__).resolve().parent
CELL = "lutmux4_1"


def sources(cells, folder, entry):
    """The cell's sources, or those of a part: its devices alone, with the part's pins."""
    cdl = (cells / f"{CELL}.cdl").read_text()
    spec = (cells / f"{CELL}.toml").read_text()
    if "pins" not in entry:
        return cells
    devices = [line for line in cdl.splitlines()
               if line.startswith("X") and line.split()[0] in entry["devices"]]
    nets = {n for line in devices for n in line.split()[1:4]}
    ports = list(entry["pins"]) + ["VGND", "VNB", "VPB", "VPWR"]
    text = "\n".join([f".SUBCKT {CELL} {' '.join(ports)}", *devices, f".ENDS {CELL}", ""])
    (folder / f"{CELL}.cdl").write_text(text)
    pins = "".join(f'{name} = "{kind}"\n' for name, kind in entry["pins"].items())
    spec = re.sub(r"\[pins\].*?\n\n", "[pins]\n" + pins + "\n", spec, flags=re.S)
    activity = re.search(r"\[activity\](.*?)\n\n", spec, flags=re.S).group(1)
    kept = "".join(line + "\n" for line in activity.strip().splitlines()
                   if line.split("=")[0].strip() in nets or line.startswith("#"))
    spec = spec.replace(activity, "\n" + kept.rstrip("\n"))
    (folder / f"{CELL}.toml").write_text(spec)
    return folder


def route(cells, name, entry, margin, units, template, out=None, keep=("OPTIMAL",)):
    with tempfile.TemporaryDirectory() as work:
        folder = sources(cells, Path(work), entry)
        _cdl, spec_path = run.cell_sources(CELL, folder)
        spec = cellspec.read(spec_path)
        spec["place"]["span_margin"] = margin
        prob = model.build(netlist.read(folder / f"{CELL}.cdl", template, CELL), spec, template)
    devices = entry["devices"]
    placement = staged.Placement(tuple(devices[d.name][0] for d in prob.devices),
                                 tuple(devices[d.name][1] for d in prob.devices), -1)
    status, cost, s, enc, work = staged.route(prob, entry["width_sites"], placement,
                                              staged.Budget(units), 1)
    if status == "FEASIBLE":
        cost = f"{round(s.ObjectiveValue())} (lower bound {round(s.BestObjectiveBound())})"
    print(f"{name:18} {entry['width_sites']:3} sites  margin {margin}  {status} {cost} "
          f"(work {work})", flush=True)
    if out is not None and status in keep:
        solution = enc.extract(s)
        solution.update(cell=CELL, solver="cpsat")
        solution_io.dump_solution(solution, out, template)


def main(cells, arguments, units, keep=("OPTIMAL",)):
    template = tech.load()
    placements = json.loads((cells / "placements.json").read_text())
    if arguments[:1] == ["--out"]:
        # one placement at span margin 2, its routing written as a solution file
        route(cells, arguments[2], placements[arguments[2]], 2, units, template,
              Path(arguments[1]), keep)
        return
    for name in arguments or sorted(placements):
        for margin in (2, 4):
            route(cells, name, placements[name], margin, units, template)


if __name__ == "__main__":
    main(HERE, sys.argv[1:], 150.0)
