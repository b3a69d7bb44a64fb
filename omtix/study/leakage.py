# ---------------------------------------------------------------------------------------------
# leakage.py: leakage by input state and the stacking factor
# ---------------------------------------------------------------------------------------------
import itertools
import re
import statistics

from ..char import measure
from ..char.ngspice import Task
from .circuit import Device, StudyError, Subckt
from .runs import lines, one_each, render

WRITE_END = 3e-9        # a latch's write: data settles at 1 ns, the nodes are read at 2.99 ns
WRITE_READ = 2.99e-9
CASES = ("both", "upper", "lower")      # which group of a stack is off


# =============================================================================================
# Input states
# =============================================================================================
_TOKEN = re.compile(r"\s*(?:(\w+)|(.))")


def legal(expression, inputs):
    """A function {pin: 0/1} -> bool of a cell spec's `legal` expression (!, &, |, brackets,
    input pins)."""
    words = []
    for name, symbol in _TOKEN.findall(expression.strip()):
        if name:
            if name not in inputs:
                raise StudyError(f"legal: {name} is not an input pin")
            words.append(f"state[{name!r}]")
        elif symbol in "!&|()":
            words.append({"!": " not ", "&": " and ", "|": " or "}.get(symbol, symbol))
        else:
            raise StudyError(f"legal: can't read {symbol!r} in {expression!r}")
    code = "".join(words).strip()
    try:
        compiled = compile(code, "legal", "eval")
    except SyntaxError:
        raise StudyError(f"legal: {expression!r} is not an expression") from None
    return lambda state: bool(eval(compiled, {"__builtins__": {}}, {"state": state}))


def condition(setting):
    return "&".join(("" if v else "!") + name for name, v in setting)


def states(inputs, expression=None):
    """Every input state, in binary order of the pins, that the legal expression allows."""
    allowed = legal(expression, inputs) if expression else (lambda state: True)
    out = []
    for values in itertools.product((0, 1), repeat=len(inputs)):
        setting = list(zip(inputs, values))
        if allowed(dict(setting)):
            out.append({"label": condition(setting), "setting": setting})
    if not out:
        raise StudyError("the legal expression allows no input state")
    return out


def latch_states(latch):
    """Transparent with Q = D, and opaque with either value stored under either data value."""
    out = []
    for data, enable, stored in ([(v, 1, v) for v in (0, 1)]
                                 + [(d, 0, q) for d in (0, 1) for q in (0, 1)]):
        label = condition([(latch["data"], data), (latch["enable"], enable),
                           (latch["q"], stored)])
        out.append({"label": label, "setting": [(latch["data"], data),
                                                (latch["enable"], enable)],
                    "stored": stored, "opaque": not enable})
    return out


def extremes(found):
    """{best, worst, best_ties, worst_ties} of [{when, value}]: the least and greatest state,
    each with every state of exactly its value."""
    if not found:
        raise StudyError("no leakage state to compare")
    best, worst = measure.extremes(found)
    return {"best": best, "worst": worst,
            "best_ties": [s["when"] for s in found if s["value"] == best["value"]],
            "worst_ties": [s["when"] for s in found if s["value"] == worst["value"]]}


def summary(found):
    picked = extremes(found)
    return {"mean_nw": statistics.fmean(s["value"] for s in found),
            "worst": picked["worst"]["when"], "worst_nw": picked["worst"]["value"],
            "best": picked["best"]["when"], "best_nw": picked["best"]["value"],
            "worst_ties": picked["worst_ties"], "best_ties": picked["best_ties"]}


# =============================================================================================
# Series stacks
# =============================================================================================
def stack_subckt(stack, name):
    """A stack's devices alone, between ports top, upper gates, lower gates, rail and bulk."""
    rename = {stack.net: "mid", stack.top: "top", "VPWR": "rail", "VGND": "rail"}
    devices = []
    for group, gate in ((stack.upper, "gu"), (stack.lower, "gl")):
        for d in group:
            net = {**rename, d.gate: gate}
            devices.append(Device(d.name, net.get(d.drain, d.drain), gate,
                                  net.get(d.source, d.source), "bulk", d.model, d.params, d.row))
    unknown = {n for d in devices for n in (d.drain, d.source)} - {"mid", "top", "rail"}
    if unknown:
        raise StudyError(f"stack {stack.net}: devices reach {', '.join(sorted(unknown))}")
    sub = Subckt(name, ["top", "gu", "gl", "rail", "bulk"], list(devices))
    sub.devices = devices
    return sub


def stack_runs(stack_list, mixes, vdd, cell):
    """The instances of every stack, mix and case, with their sources' levels."""
    out = []
    for j, stack in enumerate(stack_list):
        on, off = (f"{vdd}", "0") if stack.row == "n" else ("0", f"{vdd}")
        for mix in mixes:
            for case in CASES:
                out.append({"id": f"{j}_{mix}_{case}", "stack": j, "mix": mix, "case": case,
                            "top": f"{vdd}" if stack.row == "n" else "0",
                            "upper": off if case in ("both", "upper") else on,
                            "lower": off if case in ("both", "lower") else on,
                            "rail": "0" if stack.row == "n" else "vstackp",
                            "subckt": f"{cell}__stack{j}__{mix}"})
    return out


def chain_runs(template, vdd, lengths=(1, 2, 3)):
    """Chains of 1, 2 and 3 off devices in series of every model of the template, each at its
    least width and length, the whole supply across the chain."""
    out = []
    for model, limits in template["devices"].items():
        row = limits["row"]
        for count in lengths:
            out.append({"id": f"{model.removeprefix('sky130_fd_pr__')}_{count}", "model": model,
                        "count": count, "row": row, "vt": limits["vt"],
                        "top": f"{vdd}" if row == "n" else "0",
                        "gate": "0" if row == "n" else "vstackp",
                        "rail": "0" if row == "n" else "vstackp",
                        "rail_level": "0" if row == "n" else f"{vdd}",
                        "w": f"{limits['w_min_nm'] / 1000:g}",
                        "l": f"{limits['l_min_nm'] / 1000:g}"})
    return out


def probes(chain_list):
    """One device of each model of the chains, drain at the far rail, gate at half VDD."""
    out = []
    for c in chain_list:
        if c["count"] == 1:
            out.append({"model": c["model"], "w": c["w"], "l": c["l"],
                        "drain": "vstackp" if c["row"] == "n" else "0",
                        "rail": "0" if c["row"] == "n" else "vstackp"})
    return out


# =============================================================================================
# The run
# =============================================================================================
def task(side, mixes, corner, models, folder, step_s):
    """One run of every input state in every mix, each mix a copy of the cell."""
    latch = side.latch
    found = latch_states(latch) if latch else states(side.inputs, side.spec.get("legal"))
    seeds, writes = [], {}
    if latch:
        for mix in mixes:
            for k, node in enumerate(side.sub.internal_nets()):
                seeds.append({"param": f"s_{mix}_{k}", "node": f"x{mix}.{node}"})
        writes = {latch["data"]: f" PWL(0 {{stored*vdd}} 1e-9 {{stored*vdd}} 1.05e-9 "
                                 f"{{v_{latch['data']}*vdd}})",
                  latch["enable"]: f" PWL(0 {{vdd}} 0.5e-9 {{vdd}} 0.55e-9 "
                                   f"{{v_{latch['enable']}*vdd}})"}
    deck = render("leakage.sp.j2", cell=side.name, corner=corner, models=models,
                  netlist=side.mixes_file, inputs=side.inputs, ports=side.ports, mixes=mixes,
                  states=[{**s, "stored": s.get("stored", 0)} for s in found], seeds=seeds,
                  writes=writes, step=f"{step_s:.6g}", write_end=f"{WRITE_END:.6g}",
                  write_read=f"{WRITE_READ:.6g}")
    return Task(f"{side.key}/leakage", folder / "leakage", deck,
                extra={"kind": "leakage", "side": side.key, "mixes": list(mixes),
                       "states": found})


def stack_task(side, mixes, corner, models, folder, chains=()):
    """One operating point of the side's stacks in every mix, and of the device chains."""
    stacks = stack_runs(side.stacks, mixes, corner.vdd, side.name)
    deck = render("stacks.sp.j2", cell=side.name, corner=corner, models=models,
                  netlist=side.mixes_file, stacks=stacks, chains=list(chains),
                  probes=probes(chains))
    return Task(f"{side.key}/stacks", folder / "stacks", deck,
                extra={"kind": "stacks", "side": side.key, "stacks": stacks,
                       "chains": list(chains)})


def figures(run):
    """{mix: [{when, value nW, opaque}]} of a leakage run."""
    mixes = run.extra["mixes"]
    found = one_each(lines(run.result, "LEAK", 1, len(mixes), run.name),
                     [(s["label"],) for s in run.extra["states"]], run.name)
    by_mix = {m: [] for m in mixes}
    for s in run.extra["states"]:
        for m, value in zip(mixes, found[(s["label"],)]):
            by_mix[m].append({"when": s["label"], "value": value * 1e9,
                              "opaque": s.get("opaque", False)})
    return by_mix


def stack_figures(run):
    """({(stack, mix, case): current A}, {chain id, "channel:MODEL" or "vth:MODEL": current A
    or volts})."""
    currents, chains = {}, {}
    if run.extra["stacks"]:
        got = one_each(lines(run.result, "STACK", 1, 1, run.name),
                       [(s["id"],) for s in run.extra["stacks"]], run.name)
        for s in run.extra["stacks"]:
            currents[(s["stack"], s["mix"], s["case"])] = got[(s["id"],)][0]
    if run.extra["chains"]:
        got = one_each(lines(run.result, "CHAIN", 1, 1, run.name),
                       [(c["id"],) for c in run.extra["chains"]], run.name)
        chains = {c["id"]: got[(c["id"],)][0] for c in run.extra["chains"]}
        single = [c for c in run.extra["chains"] if c["count"] == 1]
        got = one_each(lines(run.result, "CHANNEL", 1, 1, run.name),
                       [(c["id"],) for c in single], run.name)
        chains.update({f"channel:{c['model']}": got[(c["id"],)][0] for c in single})
        models = list(dict.fromkeys(c["model"] for c in run.extra["chains"]))
        got = one_each(lines(run.result, "VTH", 1, 1, run.name), [(m,) for m in models],
                       run.name)
        chains.update({f"vth:{m}": got[(m,)][0] for m in models})
    return currents, chains


def stacking(currents, stack_list, mixes):
    """[{stack, mix, both, upper, lower currents (A), factor}]: the stacking factor is the
    leakage with the upper group off and the lower on (one off device across the supply) over
    the leakage with both off. With the lower group off alone, the upper passes the rail of the
    wrong polarity and the off device sees less than the supply, so that case is listed but is
    not the factor."""
    out = []
    for j, stack in enumerate(stack_list):
        for mix in mixes:
            both = currents[(j, mix, "both")]
            if both <= 0:
                raise StudyError(f"stack {stack.net} under {mix}: no current with both off")
            upper, lower = currents[(j, mix, "upper")], currents[(j, mix, "lower")]
            out.append({"stack": j, "net": stack.net, "row": stack.row, "mix": mix,
                        "both": both, "upper": upper, "lower": lower,
                        "factor": upper / both})
    return out


def chain_table(chains, chain_list):
    """[{model, row, vt, vth, single, channel, double, triple (A), factor2, factor3}] of the
    device chains: one off device over two and three in series, and the part of one device's
    off current that leaves by its source."""
    out = []
    for model in dict.fromkeys(c["model"] for c in chain_list):
        mine = {c["count"]: chains[c["id"]] for c in chain_list if c["model"] == model}
        first = next(c for c in chain_list if c["model"] == model)
        if min(mine.values()) <= 0:
            raise StudyError(f"chains of {model}: no current")
        out.append({"model": model, "row": first["row"], "vt": first["vt"], "w": first["w"],
                    "l": first["l"], "vth": chains[f"vth:{model}"],
                    "single": mine[1], "channel": chains[f"channel:{model}"],
                    "double": mine[2], "triple": mine[3],
                    "factor2": mine[1] / mine[2], "factor3": mine[2] / mine[3]})
    return out
