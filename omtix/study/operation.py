# ---------------------------------------------------------------------------------------------
# operation.py: the kit comparison's operation in every mix
# ---------------------------------------------------------------------------------------------
from ..char.ngspice import Task
from ..compare import bench
from .circuit import StudyError
from .runs import lines, one_each, render


def task(side, mixes, setups, load_ff, corner, models, driver_netlist, folder):
    """One run of every setup and mix side by side: each copy of the cell has its own supplies,
    held pins and kit buf_1 drivers, and the copies of one setup share the drivers' input."""
    benches, shaped, end = [], [], 0.0
    for j, setup in enumerate(setups):
        driven, operations, stop = bench.waveforms(setup, corner.vdd)
        end = max(end, stop)
        for k, op in enumerate(operations):
            op["index"] = k
        held = setup.kit_held if side.kit else setup.held
        missing = [p for p in side.inputs if p not in held and p not in setup.driven]
        if missing:
            raise StudyError(f"{side.name}: setup {setup.label or setup.kind} neither drives nor "
                             f"holds {', '.join(missing)}")
        shaped.append({"index": j, "driven": driven})
        sources = ["VPWR", "VPB", "VDRV"] + [f"VH{p}" for p, v in sorted(held.items()) if v]
        for mix in mixes:
            benches.append({"tag": f"{mix}_{j}", "mix": mix, "setup": j,
                            "setup_label": setup.label or setup.kind,
                            "held": sorted(held.items()), "driven": list(setup.driven),
                            "output": setup.output, "operations": operations,
                            "sources": sources})
    deck = render("operation.sp.j2", cell=side.name, corner=corner, models=models,
                  netlist=side.mixes_file, driver_netlist=driver_netlist, driver=bench.DRIVER,
                  benches=benches, setups=shaped, ports=side.ports, load_ff=load_ff,
                  step=f"{bench.STEP_NS * 1e-9:.6g}", end=f"{end * 1e-9:.6g}")
    labels = [(f"{b['mix']}:{op['label']}",) for b in benches for op in b["operations"]]
    return Task(f"{side.key}/operation", folder / "operation", deck,
                extra={"kind": "operation", "side": side.key, "mixes": list(mixes),
                       "benches": benches, "labels": labels})


def figures(run, vdd):
    """{mix: {operation label: {delay_ns, energy_fj, cell_fj, driver_fj, held_fj}}}."""
    found = lines(run.result, "OP", 1, None, run.name)
    rows = one_each(found, run.extra["labels"], run.name)
    out = {m: {} for m in run.extra["mixes"]}
    for b in run.extra["benches"]:
        for op in b["operations"]:
            label = f"{b['mix']}:{op['label']}"
            values = rows[(label,)]
            if len(values) != 2 + len(b["sources"]):
                raise StudyError(f"{run.name}: {len(values)} values for operation {label}, "
                                 f"{2 + len(b['sources'])} expected")
            tin, tout, charges = values[0], values[1], values[2:]
            delay = (tout - tin) * 1e9
            if delay <= 0:
                raise StudyError(f"{run.name}: operation {label} has a delay of {delay:.4g} ns")
            part = {"cell": [], "driver": [], "held": []}
            for source, q in zip(b["sources"], charges):
                group = ("cell" if source in ("VPWR", "VPB") else
                         "driver" if source == "VDRV" else "held")
                part[group].append(q)
            parts = {f"{g}_fj": bench.energy_fj(q, vdd) for g, q in part.items()}
            out[b["mix"]][op["label"]] = {"delay_ns": delay, "energy_fj": sum(parts.values()),
                                          **parts}
    return out


def summary(operations, labels, outputs_rise):
    """(energy per operation, slowest rising and slowest falling output) over the labels of the
    cell's operation; `outputs_rise` says which labels move the output up."""
    delay, energy = bench.summarise({k: v for k, v in operations.items() if k in labels}, labels)
    rise = max(operations[k]["delay_ns"] for k in labels if outputs_rise[k])
    fall = max(operations[k]["delay_ns"] for k in labels if not outputs_rise[k])
    return {"energy_fj": energy, "delay_ns": delay, "rise_ns": rise, "fall_ns": fall}


def rising(setups):
    """{label: True where the operation's output rises} of the setups' operations."""
    out = {}
    for setup in setups:
        _, operations, _ = bench.waveforms(setup, 1.0)
        for op in operations:
            out[op["label"]] = op["output_edge"] == "rise"
    return out
