# ---------------------------------------------------------------------------------------------
# run.py: omtix tune, candidates on the kit-comparison bench
# ---------------------------------------------------------------------------------------------
import csv
import importlib.util
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

from .. import cellspec, netlist, tech
from ..char import corners as cornermod
from ..char import latch as latchmod
from ..char import measure, ngspice
from ..char import run as charrun
from ..compare import bench
from ..compare import run as comparerun
from . import estimate, report, rule

ROOT = tech.ROOT
BENCHES = ROOT / "benches" / "tune"
CORNERS = ("tt", "ss")
COMMAND = "omtix tune"


def candidates_of(cell):
    """The study module benches/tune/CELL/candidates.py: CANDIDATES, REFERENCE (the row that
    is today's schematic) and REPORTED (setups reported beside the rule's operation)."""
    path = BENCHES / cell / "candidates.py"
    if not path.is_file():
        raise rule.TuneError(f"no design study for {cell} ({path})")
    spec = importlib.util.spec_from_file_location(f"tune_{cell}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    for key in ("CANDIDATES", "REFERENCE", "REPORTED"):
        if not hasattr(module, key):
            raise rule.TuneError(f"{path} defines no {key}")
    ids = [c.id for c in module.CANDIDATES]
    if module.REFERENCE not in ids:
        raise rule.TuneError(f"{path}: REFERENCE {module.REFERENCE!r} is not a candidate")
    return module


def source_commit():
    def git(*words):
        r = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        return r.stdout.strip() if r.returncode == 0 else None
    head = git("rev-parse", "--short=7", "HEAD")
    if head is None:
        return "unknown (not a git work tree)"
    dirty = git("status", "--porcelain", "--", "cells", "omtix", "tech", "benches/tune",
                ":(exclude)benches/tune/*/chosen*.cdl")
    return f"{head}, with uncommitted changes" if dirty else head


# =============================================================================================
# Tasks of one netlist
# =============================================================================================
class Side:
    """One netlist on the bench: a candidate, the counterpart or today's extracted cell."""

    def __init__(self, key, name, netlist_path, ports, folder, watch=(), spec=None,
                 leakage=True):
        self.key, self.name, self.netlist, self.ports = key, name, netlist_path, ports
        self.folder, self.watch, self.spec, self.leakage = folder, watch, spec, leakage
        self.tasks = {c: [] for c in CORNERS}

    def first(self, setups, kit, load, corners, models, driver, grid):
        for corner in corners:
            folder = self.folder / corner.name
            for setup in setups:
                held = setup.kit_held if kit else setup.held
                task = comparerun.operation_task(self.name, self.ports, self.netlist, driver,
                                                 setup, held, load, corner, models, folder,
                                                 watch=self.watch)
                task.name = f"{self.key}/{corner.name}/{setup.label or 'operation'}"
                task.extra["watch"] = list(self.watch)
                self.tasks[corner.name].append(task)
            if self.leakage:
                for task in comparerun.leakage_tasks(self.name, self.ports, self.netlist,
                                                     setups[0], self.spec, corner, models,
                                                     folder, grid):
                    task.name = f"{self.key}/{corner.name}/{task.extra['kind']}"
                    self.tasks[corner.name].append(task)
        return [t for c in CORNERS for t in self.tasks[c]]

    def second(self):
        out = []
        for corner, tasks in self.tasks.items():
            more = latchmod.second_tasks(ngspice.render,
                                         [t for t in tasks if t.extra.get("kind") == "writes"])
            for task in more:
                task.name = f"{self.key}/{corner}/leakage"
            tasks += more
            out += more
        return out

    def figures(self, corner, labels, reported):
        """Operations, the rule's delay and energy, reported groups, node extremes by run and
        leakage of one corner."""
        operations, nodes = {}, []
        for task in (t for t in self.tasks[corner.name] if t.extra["kind"] == "operation"):
            found = bench.operation_figures(task.result, task.extra["sources"], corner.vdd,
                                            task.name)
            twice = set(found) & set(operations)
            if twice:
                raise rule.TuneError(f"{task.name}: operation {', '.join(sorted(twice))} twice")
            operations.update(found)
            if task.extra["watch"]:
                rows = measure.rows(task.result, "NODE", ("max", "min"), task.name)
                missing = [n for n in task.extra["watch"] if n.lower() not in rows]
                if missing:
                    raise rule.TuneError(f"{task.name}: no extremes of {', '.join(missing)}")
                nodes.append({n: (rows[n.lower()][0]["max"], rows[n.lower()][0]["min"])
                              for n in task.extra["watch"]})
        rule_ops = {k: v for k, v in operations.items() if k in labels}
        delay, energy = bench.summarise(rule_ops, labels)
        out = {"operations": operations, "delay_ns": delay, "energy_fj": energy,
               "nodes": nodes, "reported": {}}
        for name, group in reported.items():
            d, e = bench.summarise({k: v for k, v in operations.items() if k in group}, group)
            out["reported"][name] = {"delay_ns": d, "energy_fj": e}
        if self.leakage:
            leak = [t for t in self.tasks[corner.name] if t.extra["kind"] == "leakage"]
            if len(leak) != 1:
                raise rule.TuneError(f"{self.key}/{corner.name}: no single leakage run")
            out.update(comparerun.leakage_figures(leak[0]))
        return out


# =============================================================================================
# The study
# =============================================================================================
def study(cell, out=None, jobs=None, log=None):
    log = log or (lambda text: print(text, file=sys.stderr))
    module = candidates_of(cell)
    if cell not in bench.SETUPS:
        raise rule.TuneError(f"no kit-comparison bench for {cell}")
    template = tech.load()
    est = estimate.load_rule()
    spec = cellspec.read(ROOT / "cells" / f"{cell}.toml")
    kit = spec.get("kit_counterpart")
    if not kit:
        raise rule.TuneError(f"{cell}: the cell spec names no kit_counterpart")
    setups = bench.SETUPS[cell]
    reported = {name: tuple(group) for name, group in module.REPORTED.items()}
    every_setup = list(setups) + [s for group in reported.values() for s in group]
    labels = bench.operation_labels(setups)
    reported_labels = {name: bench.operation_labels(group) for name, group in reported.items()}
    corners = cornermod.pick(list(CORNERS))
    load = bench.load_ff(cell, setups[0])
    work = Path(out) if out else ROOT / "build" / "tune" / cell
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    jobs = jobs or len(os.sched_getaffinity(0)) or 1
    models = ngspice.models()
    grid = tech.load()["char"]
    driver, _ = charrun.extracted(bench.DRIVER)

    kit_path, kit_ports = charrun.extracted(kit)
    sides = {"kit": (Side("counterpart", kit, kit_path, kit_ports, work / "counterpart"), True)}
    drawn_path, drawn_ports = charrun.extracted(cell)
    sides["drawn"] = (Side("drawn", cell, drawn_path, drawn_ports, work / "drawn",
                           leakage=False), False)

    rows = []
    for cand in module.CANDIDATES:
        folder = work / cand.id
        folder.mkdir(parents=True)
        (folder / f"{cell}.cdl").write_text(cand.cdl)
        schematic = netlist.read(folder / f"{cell}.cdl", template, cell)
        (folder / f"{cell}.spice").write_text(estimate.spice(schematic, template, est))
        watch = [n for n in schematic.nets() if n not in schematic.ports]
        gates = {d.gate for d in schematic.devices}
        sides[cand.id] = (Side(cand.id, cell, folder / f"{cell}.spice", schematic.ports,
                               folder, watch=watch, spec=spec), False)
        rows.append({"id": cand.id, "about": cand.about, "in_tree": cand.in_tree,
                     "devices": len(schematic.devices),
                     "split": estimate.split_allowed(schematic, template),
                     "levels_nm": estimate.levels_nm(schematic, template),
                     "widest_nm": {row: max((d.w_nm for d in schematic.devices if d.row == row),
                                            default=0) for row in ("n", "p")},
                     "gate_nodes": sorted(n for n in watch if n in gates),
                     "sites": estimate.sites(schematic, template),
                     "area_um2": estimate.area_um2(schematic, template),
                     "style_gap": estimate.style_gap(schematic, template)})

    first = []
    for side, is_kit in sides.values():
        first += side.first(every_setup, is_kit, load, corners, models, driver, grid)
    log(f"tune {cell}: {len(first)} ngspice runs on {jobs} processes")
    ngspice.pool(first, min(jobs, len(first)), log)
    second = [t for side, _ in sides.values() for t in side.second()]
    if second:
        ngspice.pool(second, min(jobs, len(second)), log)

    figures = {"command": f"{COMMAND} {cell}", "source": source_commit(), "cell": cell,
               "counterpart": kit, "load_ff": load, "driver": bench.DRIVER,
               "ramp_ns": bench.RAMP_NS, "operation": spec.get("operation", ""),
               "reported": {k: list(v) for k, v in reported_labels.items()},
               "corners": {c.name: {"vdd": c.vdd, "temp": c.temp} for c in corners},
               "estimate": {"wire_af": est.wire_af, "series_af": est.series_af,
                            "coupling_af": est.coupling_af,
                            "energy_share": est.energy_share, "delay_share": est.delay_share},
               "reference": module.REFERENCE, "sides": {}}
    for key, (side, _) in sides.items():
        try:
            figures["sides"][key] = {c.name: side.figures(c, labels, reported_labels)
                                     for c in corners}
        except (measure.MeasureError, bench.CompareError) as exc:
            # a candidate that does not complete its operation is a row that fails, with the
            # reason; the counterpart and today's cell must complete theirs
            if key in ("kit", "drawn", module.REFERENCE):
                raise
            figures["sides"][key] = {"failed": str(exc)}
    figures["rows"] = rows
    figures["kit_area_um2"] = comparerun.kit_area(kit)
    decide(figures, labels)
    write(figures, work, None if out is None else work)
    runs = first + second
    log(f"tune {cell}: {len(runs)} ngspice runs, {sum(t.seconds for t in runs):.0f} s of runs; "
        f"chosen {figures['chosen'] or 'none'}")
    return figures


def decide(figures, labels):
    """The counterpart's row, each candidate's figures for the rule, the choice and the
    estimate's check, added to the figures."""
    kit = figures["sides"]["kit"]
    counterpart = {"energy_fj": kit["tt"]["energy_fj"], "delay_tt_ns": kit["tt"]["delay_ns"],
                   "delay_ss_ns": kit["ss"]["delay_ns"],
                   "leakage_worst_ss_nw": kit["ss"]["leakage_worst_nw"],
                   "area_um2": figures["kit_area_um2"]}
    vdd_ss = figures["corners"]["ss"]["vdd"]
    rows = figures["rows"]
    for row in rows:
        mine = figures["sides"][row["id"]]
        if "failed" in mine:
            row["failed"] = mine["failed"]
            continue
        weak = set()
        for run in mine["ss"]["nodes"]:
            weak.update(rule.weak_nodes(run, vdd_ss))
        judged = sorted(weak & set(row["gate_nodes"]))
        row.update({"energy_fj": mine["tt"]["energy_fj"], "energy_ss_fj": mine["ss"]["energy_fj"],
                    "delay_tt_ns": mine["tt"]["delay_ns"], "delay_ss_ns": mine["ss"]["delay_ns"],
                    "leakage_worst_ss_nw": mine["ss"]["leakage_worst_nw"],
                    "weak_nodes": judged,
                    "floating_nodes": sorted(weak - set(row["gate_nodes"]))})
    chosen, why = rule.choose(rows, counterpart)
    for row in rows:
        row["reasons"] = why[row["id"]]
        row["gains"] = "failed" not in row and rule.gains(row, counterpart)
    figures.update({"counterpart_row": counterpart, "chosen": chosen,
                    "estimate_check": estimate_check(figures, labels)})
    return figures


def write(figures, work, reports=None):
    """build/tune/CELL/figures.json, and the report and table (reports/tune by default)."""
    cell = figures["cell"]
    (work / "figures.json").write_text(json.dumps(figures, indent=1, sort_keys=True,
                                                  default=str) + "\n")
    designs = Path(reports) if reports else BENCHES / cell
    reports = Path(reports) if reports else ROOT / "reports" / "tune"
    reports.mkdir(parents=True, exist_ok=True)
    (reports / f"{cell}.md").write_text(report.markdown(figures))
    write_csv(reports / f"{cell}.csv", figures)
    for name, row in chosen_designs(figures).items():
        lines = (work / row["id"] / f"{cell}.cdl").read_text().splitlines()
        at = [k for k, line in enumerate(lines) if line.startswith("* Design study row")]
        if not at:
            lines.insert(1, f"* Design study row {row['id']} (reports/tune/{cell}.md): "
                            f"{row['about']}.")
            at = [1]
        lines.insert(at[0] + 1, f"* Written by `{figures['command']}` on the sources of commit "
                                f"{figures['source']}; made again by the study, not edited.")
        (designs / name).write_text("\n".join(lines) + "\n")


def chosen_designs(figures):
    """{file name: row}: chosen.cdl, and chosen_tree.cdl, the best transmission-gate tree that
    meets the rule (or else the tree of least energy), where the chosen row leaves the tree."""
    rows = {r["id"]: r for r in figures["rows"]}
    if figures["chosen"] is None:
        return {}
    out = {"chosen.cdl": rows[figures["chosen"]]}
    if not rows[figures["chosen"]]["in_tree"]:
        best = rule.best_tree(figures["rows"], figures["counterpart_row"])
        if best:
            out["chosen_tree.cdl"] = best
    return out


def again(cell, log=None):
    """The rule and the report once more from the figures of the last run of a study."""
    log = log or (lambda text: print(text, file=sys.stderr))
    work = ROOT / "build" / "tune" / cell
    path = work / "figures.json"
    if not path.is_file():
        raise rule.TuneError(f"no figures of a study of {cell} at {path}")
    figures = json.loads(path.read_text())
    for side in figures["sides"].values():
        if "failed" in side:
            continue
        for corner in side.values():
            corner["nodes"] = [{n: tuple(v) for n, v in run.items()} for run in corner["nodes"]]
    figures.setdefault("kit_area_um2", comparerun.kit_area(figures["counterpart"]))
    figures["written"] = source_commit()
    decide(figures, bench.operation_labels(bench.SETUPS[cell]))
    write(figures, work)
    log(f"tune {cell}: chosen {figures['chosen'] or 'none'} (figures of {figures['source']})")
    return figures


def estimate_check(figures, labels):
    """Each rule operation of the reference row, estimated, against today's extracted cell."""
    out = []
    ref = figures["sides"][figures["reference"]]
    drawn = figures["sides"]["drawn"]
    for corner in CORNERS:
        for label in labels:
            e, x = ref[corner]["operations"][label], drawn[corner]["operations"][label]
            out.append({"corner": corner, "operation": label,
                        "energy_fj": e["energy_fj"], "extracted_energy_fj": x["energy_fj"],
                        "delay_ns": e["delay_ns"], "extracted_delay_ns": x["delay_ns"]})
        out.append({"corner": corner, "operation": "summary",
                    "energy_fj": ref[corner]["energy_fj"],
                    "extracted_energy_fj": drawn[corner]["energy_fj"],
                    "delay_ns": ref[corner]["delay_ns"],
                    "extracted_delay_ns": drawn[corner]["delay_ns"]})
    return out


def write_csv(path, figures):
    operations = sorted(next(iter(figures["sides"].values()))["tt"]["operations"])
    head = ["generated by", f"{figures['command']} at {figures['source']}"]
    fields = (["id", "chosen", "eligible", "gains", "energy_tt_fj", "energy_ss_fj",
               "delay_tt_ps", "delay_ss_ps"]
              + [f"{op}_{c}_ps" for c in CORNERS for op in operations]
              + [f"{op}_{c}_fj" for c in CORNERS for op in operations]
              + ["leakage_mean_tt_nw", "leakage_worst_tt_nw", "leakage_mean_ss_nw",
                 "leakage_worst_ss_nw", "sites", "area_um2", "weak_nodes_ss", "style_gap",
                 "reasons", "about"])
    with open(path, "w", newline="") as f:
        writer = csv.writer(f)
        writer.writerow(head)
        writer.writerow(fields)
        sides = [("counterpart", figures["sides"]["kit"], None)]
        sides += [(r["id"], figures["sides"][r["id"]], r) for r in figures["rows"]]
        for name, side, row in sides:
            if "failed" in side:
                writer.writerow([name, "", "no", "no"] + [""] * (len(fields) - 6)
                                + ["; ".join(row["reasons"]), row["about"]])
                continue
            line = [name, "yes" if row and row["id"] == figures["chosen"] else "",
                    "" if row is None else ("yes" if not row["reasons"] else "no"),
                    "" if row is None else ("yes" if row["gains"] else "no"),
                    f"{side['tt']['energy_fj']:.3f}", f"{side['ss']['energy_fj']:.3f}",
                    f"{side['tt']['delay_ns'] * 1e3:.1f}", f"{side['ss']['delay_ns'] * 1e3:.1f}"]
            line += [f"{side[c]['operations'][op]['delay_ns'] * 1e3:.1f}"
                     for c in CORNERS for op in operations]
            line += [f"{side[c]['operations'][op]['energy_fj']:.3f}"
                     for c in CORNERS for op in operations]
            line += [f"{side[c][k]:.5g}" for c in CORNERS
                     for k in ("leakage_mean_nw", "leakage_worst_nw")]
            if row is None:
                line += ["", f"{figures['counterpart_row']['area_um2']:.4g}", "", "", "",
                         "kit counterpart, signoff extract"]
            else:
                line += [row["sites"], f"{row['area_um2']:.4g}", " ".join(row["weak_nodes"]),
                         row["style_gap"], "; ".join(row["reasons"]), row["about"]]
            writer.writerow(line)


# =============================================================================================
# Calibration of the estimate
# =============================================================================================
DRAWN = ("cfg_latch_1", "lutmux4_1", "sbmux4_1", "sbtbuf_2")


def calibrate(out=None, log=None):
    """The estimate's wiring values fitted to the drawn central cells' extracted netlists,
    written as reports/tune/calibration.md beside the values in force."""
    log = log or (lambda text: print(text, file=sys.stderr))
    template = tech.load()
    pairs = []
    for cell in DRAWN:
        path, _ = charrun.extracted(cell)
        pairs.append((netlist.read(ROOT / "cells" / f"{cell}.cdl", template, cell), path))
    rows, wire_af, series_af, coupling_af = estimate.calibration(pairs)
    device_pairs = sum(sum(estimate.gate_pairs(cell).values()) for cell, _ in pairs)
    figures = {"command": f"{COMMAND} --calibrate", "source": source_commit(), "rows": rows,
               "wire_af": wire_af, "series_af": series_af, "coupling_af": coupling_af,
               "device_pairs": device_pairs, "rule": estimate.load_rule()}
    folder = Path(out) if out else ROOT / "reports" / "tune"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "calibration.md").write_text(report.calibration(figures))
    log(f"tune: wire {wire_af:.1f} aF a terminal, series {series_af:.1f} aF, coupling "
        f"{coupling_af:.1f} aF a device pair; wrote "
        f"{folder / 'calibration.md'}")
    return figures
