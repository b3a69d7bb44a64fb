# ---------------------------------------------------------------------------------------------
# measure.py: decks of each run and the tables from their output
# ---------------------------------------------------------------------------------------------
from .. import tech
from . import arcs as arcmod
from .ngspice import Task

ROW_FIELDS = ("tin1", "tout1", "tlo1", "thi1", "tin2", "tout2", "tlo2", "thi2", "q1", "q2",
              "qin1", "qin2", "ileak0", "ileak1", "ileak2")


class MeasureError(Exception):
    """ngspice output that can't make a table: a failed measure, a missing or garbled line."""


# =============================================================================================
# Output of ngspice
# =============================================================================================
def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: {text!r} is not a number (a measure failed)") from None
    if value != value:
        raise MeasureError(f"{where}: NaN")
    return value


def rows(text, kind, fields, where):
    """Lines `KIND label field...` of ngspice's output as {label: [dict, ...]}; the output
    must end with DONE."""
    if "\nDONE" not in "\n" + text:
        raise MeasureError(f"{where}: ngspice stopped before the end of the deck")
    out = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != kind:
            continue
        if len(words) != 2 + len(fields):
            raise MeasureError(f"{where}: {len(words) - 2} values in {line!r}, "
                               f"{len(fields)} expected")
        values = {f: _number(w, f"{where}, {words[1]} {f}") for f, w in zip(fields, words[2:])}
        out.setdefault(words[1], []).append(values)
    if not out:
        raise MeasureError(f"{where}: no {kind} line in ngspice's output")
    return out


# =============================================================================================
# One edge of one run
# =============================================================================================
def edges(row, vdd, window_s, rising_first):
    """The two output edges of a run as dicts of delay and slew (ns) and energy (pJ), and the
    input charge of each input edge as capacitance (pF)."""
    out = []
    for k, (tin, tout, tlo, thi, q, qin, before, after) in enumerate((
            (row["tin1"], row["tout1"], row["tlo1"], row["thi1"], row["q1"], row["qin1"],
             row["ileak0"], row["ileak1"]),
            (row["tin2"], row["tout2"], row["tlo2"], row["thi2"], row["q2"], row["qin2"],
             row["ileak1"], row["ileak2"])), start=1):
        output_rises = rising_first if k == 1 else not rising_first
        leak = -(before + after) / 2 * vdd * window_s
        energy = -q * vdd - leak
        if output_rises:
            energy -= row["cload"] * vdd * vdd
        out.append({"output_rises": output_rises, "delay": (tout - tin) * 1e9,
                    "slew": abs(thi - tlo) * 1e9, "energy": energy * 1e12,
                    "cap": abs(qin) / vdd * 1e12})
    return out


# =============================================================================================
# Combinational cells
# =============================================================================================
def _base_values(base, grid):
    corner = base["corner"]
    return dict(cell=base["cell"], corner=corner, netlist=base["netlist"],
                ports=[p.lower() for p in base["ports"]],
                models=base["models"], t0=grid["t0_ns"] * 1e-9,
                tw=grid["window_ns"][corner.name] * 1e-9, quiet=grid["quiet_ns"] * 1e-9,
                step=grid["step_ns"] * 1e-9, ramp_share=grid["ramp_share"])


def _middle(values):
    return values[(len(values) - 1) // 2]


def screen_tasks(render, base, inputs, functions):
    """One task per related pin: every side state of its arcs at the middle grid point."""
    grid = base["grid"]
    point = [(_middle(grid["slew_ns"]) * 1e-9, _middle(grid["load_pf"]) * 1e-12)]
    tasks = []
    all_arcs = arcmod.combinational(inputs, functions, base.get("allowed"), base.get("floats"),
                                    base.get("enables"))
    for related in inputs:
        mine = [a for a in all_arcs if a.related == related]
        if not mine:
            continue
        for output in {a.pin for a in mine}:
            runs, labels = [], {}
            for a in (a for a in mine if a.pin == output):
                for state in a.states:
                    label = f"{a.sense}:{arcmod.condition(state)}"
                    labels[label] = (a, state)
                    runs.append({"label": label, "setting": list(state), "points": point})
            side = [i for i in inputs if i != related]
            deck = render("arc.sp.j2", related=related, output=output, side=side,
                          runs=runs, phase="side-state screen", **_base_values(base, grid))
            tasks.append(Task(f"{base['cell']}/{base['corner'].name}/{related}->{output} screen",
                              base["folder"] / f"{related}_{output}_screen", deck,
                              extra={"cell": base["cell"], "corner": base["corner"].name,
                                     "kind": "screen", "related": related, "output": output,
                                     "labels": labels, "side": side, "base": base}))
    return tasks


def _slowest(task):
    """{(arc sense, output rises): (label, state)} of the slowest side state of each edge."""
    base = task.extra["base"]
    vdd = base["corner"].vdd
    window = base["grid"]["window_ns"][base["corner"].name] * 1e-9
    found = rows(task.result, "ROW", ("slew", "cload") + ROW_FIELDS, task.name)
    worst = {}
    caps = {"rise": 0.0, "fall": 0.0}
    for label, (a, state) in task.extra["labels"].items():
        if label not in found:
            raise MeasureError(f"{task.name}: no result for side state {label}")
        row = found[label][0]
        for k, e in enumerate(edges(row, vdd, window, a.sense == "positive_unate")):
            key = (a.sense, e["output_rises"])
            if key not in worst or e["delay"] > worst[key][0]:
                worst[key] = (e["delay"], label, state)
            edge = "rise" if k == 0 else "fall"
            caps[edge] = max(caps[edge], e["cap"])
    task.extra["caps"] = caps
    return {key: (label, state) for key, (_d, label, state) in worst.items()}


def grid_tasks(render, first):
    """One task per screened related pin: the whole grid at each edge's slowest side state."""
    tasks = []
    for task in first:
        if task.extra["kind"] != "screen":
            continue
        base = task.extra["base"]
        grid = base["grid"]
        chosen = _slowest(task)
        task.extra["chosen"] = chosen
        points = [(s * 1e-9, c * 1e-12) for s in grid["slew_ns"] for c in grid["load_pf"]]
        runs, seen = [], set()
        for (_sense, _rises), (label, state) in sorted(chosen.items()):
            if label in seen:
                continue
            seen.add(label)
            runs.append({"label": label, "setting": list(state), "points": points})
        deck = render("arc.sp.j2", related=task.extra["related"], output=task.extra["output"],
                      side=task.extra["side"], runs=runs, phase="grid",
                      **_base_values(base, grid))
        tasks.append(Task(task.name.replace(" screen", " grid"),
                          task.folder.parent / task.folder.name.replace("_screen", "_grid"),
                          deck, extra={**task.extra, "kind": "grid", "screen": task}))
    return tasks


def _table(found, label, rises, grid, vdd, window, positive, key, name):
    out = []
    for s in grid["slew_ns"]:
        line = []
        for c in grid["load_pf"]:
            match = [r for r in found.get(label, [])
                     if abs(r["slew"] - s * 1e-9) < 1e-15 and abs(r["cload"] - c * 1e-12) < 1e-18]
            if len(match) != 1:
                raise MeasureError(f"{name}: no single result for {label} at slew {s} ns, "
                                   f"load {c} pF")
            e = [e for e in edges(match[0], vdd, window, positive) if e["output_rises"] == rises]
            line.append(e[0][key])
        out.append(line)
    return out


def arc_tables(task):
    """Liberty arcs of one grid task."""
    base = task.extra["base"]
    grid, corner = base["grid"], base["corner"]
    window = grid["window_ns"][corner.name] * 1e-9
    found = rows(task.result, "ROW", ("slew", "cload") + ROW_FIELDS, task.name)
    out = []
    for sense in ("positive_unate", "negative_unate"):
        chosen = {rises: v for (s, rises), v in task.extra["chosen"].items() if s == sense}
        if not chosen:
            continue
        positive = sense == "positive_unate"
        tables = {}
        for rises, prefix in ((True, "rise"), (False, "fall")):
            label = chosen[rises][0]
            for key, name in (("delay", f"cell_{prefix}"), ("slew", f"{prefix}_transition"),
                              ("energy", f"{prefix}_power")):
                tables[name] = _table(found, label, rises, grid, corner.vdd, window, positive,
                                      key, task.name)
        entry = {"pin": task.extra["output"], "related_pin": task.extra["related"],
                 "timing_sense": sense, "timing_type": "combinational",
                 "states": {"rise": chosen[True][0].split(":", 1)[1],
                            "fall": chosen[False][0].split(":", 1)[1]}, **tables}
        # a latch's data arcs are chosen without a screen, and have no when
        labels = task.extra.get("labels", {})
        if chosen[True][0] in labels and labels[chosen[True][0]][0].when:
            entry["when"] = labels[chosen[True][0]][0].when
        out.append(entry)
    return out


# =============================================================================================
# Leakage
# =============================================================================================
def leakage_tasks(render, base, inputs, latch):
    if latch:
        return []
    states = [{"label": arcmod.condition(s), "setting": list(s), "seeds": []}
              for s in arcmod.states(inputs, base.get("allowed"))]
    deck = render("leakage.sp.j2", cell=base["cell"], corner=base["corner"],
                  netlist=base["netlist"], ports=[p.lower() for p in base["ports"]],
                  models=base["models"], inputs=inputs, states=states, seeded=[])
    return [Task(f"{base['cell']}/{base['corner'].name}/leakage", base["folder"] / "leakage",
                 deck, extra={"cell": base["cell"], "corner": base["corner"].name,
                              "kind": "leakage", "states": [s["label"] for s in states]})]


def leakage_values(task):
    """[{when, value nW}] in state order; each state must have one value."""
    found = rows(task.result, "LEAK", ("power",), task.name)
    out = []
    for label in task.extra["states"]:
        if len(found.get(label, [])) != 1:
            raise MeasureError(f"{task.name}: no single leakage for {label}")
        out.append({"when": label, "value": found[label][0]["power"] * 1e9})
    return out


def extremes(leakage):
    """(least, greatest) leakage state; unequal values are named by their own state."""
    if not leakage:
        raise MeasureError("no leakage state to compare")
    least = min(leakage, key=lambda s: s["value"])
    greatest = max(leakage, key=lambda s: s["value"])
    return least, greatest


# =============================================================================================
# Cells
# =============================================================================================
def area(cell):
    """Cell area from its committed LEF's SIZE, in um2."""
    path = tech.ROOT / "lef" / f"{cell}.lef"
    for line in path.read_text().splitlines():
        words = line.replace(";", " ").split()
        if words[:1] == ["SIZE"] and len(words) >= 4 and words[2] == "BY":
            return round(float(words[1]) * float(words[3]), 6)
    raise MeasureError(f"{path} has no SIZE")
