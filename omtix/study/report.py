# ---------------------------------------------------------------------------------------------
# report.py: reports/vt/CELL.md and .csv from a study's figures
# ---------------------------------------------------------------------------------------------
import csv

from . import findings as findmod
from .mix import ALL_LOW, KIT, PREFIX, RULE

TITLE = "An Investigation of Power Delay Trade-offs for Dual Vt CMOS Circuits"
NAMES = {KIT: "kit mix (all-high)", ALL_LOW: "all-low", RULE: "the rule"}


def _kit(name):
    return name.removeprefix("sky130_fd_sc_hd__")


def _short(model):
    return model.removeprefix(PREFIX)


def _table(head, rows):
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(str(v) for v in row) + " |" for row in rows]
    return out


def _ps(ns):
    return f"{ns * 1e3:.1f}"


def _nw(value):
    return f"{value:.4g}"


def _pa(amps):
    return f"{amps * 1e12:.4g}"


def _ratio(a, b):
    return f"{a / b:.3f}" if b else "-"


def _mix_name(figures, name):
    for m in figures["mixes"]:
        if m["name"] == name:
            label = m["label"]
            return f"{label} ({NAMES[name]})" if name in NAMES else label
    if name == RULE:
        return "the reference's rule"
    raise KeyError(name)


def _order(side):
    return [m for m in side["mixes"] if m != RULE] + ([RULE] if RULE in side["mixes"] else [])


# =============================================================================================
# Sections
# =============================================================================================
def _result(f):
    cell, own, kit = f["cell"], f["sides"]["own"], f["sides"]["kit"]
    theirs = _kit(f["counterpart"])
    leak = own["leakage"][KIT]
    s = own["summary"]
    fastest = min((m for m in own["summary"] if m != RULE), key=lambda m: s[m]["delay_ns"])
    cheapest = min((m for m in own["summary"] if m != RULE), key=lambda m: s[m]["energy_fj"])
    lines = [
        f"{cell} leaks {_nw(leak['mean_nw'])} nW on average over its input states in the kit's "
        f"own mix, most at {leak['worst']} ({_nw(leak['worst_nw'])} nW) and least at "
        f"{leak['best']} ({_nw(leak['best_nw'])} nW); {theirs} leaks "
        f"{_nw(kit['leakage'][KIT]['mean_nw'])} nW on the same bench. The all-low mix leaks "
        f"{own['leakage'][ALL_LOW]['mean_nw'] / leak['mean_nw']:.0f} times as much.",
        "",
        f"Of the six mixes, {_mix_name(f, fastest)} has the fastest slower edge "
        f"({_ps(s[fastest]['delay_ns'])} ps against {_ps(s[KIT]['delay_ns'])} ps in the kit "
        f"mix) and {_mix_name(f, cheapest)} the least energy per operation "
        f"({s[cheapest]['energy_fj']:.2f} fJ against {s[KIT]['energy_fj']:.2f} fJ).",
    ]
    if "constraints" in own:
        c = own["constraints"]
        lines += ["", f"Under the reference's flip-flop rule the write (GATE to Q) takes "
                      f"{_ps(s[RULE]['delay_ns'])} ps against {_ps(s[KIT]['delay_ns'])} ps "
                      f"all-high and {_ps(s[ALL_LOW]['delay_ns'])} ps all-low, the setup time "
                      f"for storing a 0 is {_ps(c[RULE]['setup0'])} ps against "
                      f"{_ps(c[KIT]['setup0'])} and {_ps(c[ALL_LOW]['setup0'])} ps, and the "
                      f"opaque leakage is {_nw(own['opaque'][RULE]['mean_nw'])} nW against "
                      f"{_nw(own['opaque'][KIT]['mean_nw'])} and "
                      f"{_nw(own['opaque'][ALL_LOW]['mean_nw'])} nW."]
    verdicts = {}
    for item in f["findings"]:
        verdicts.setdefault(item["verdict"], []).append(str(item["number"]))
    told = "; ".join(f"{', '.join(v)} {k}" for k, v in sorted(verdicts.items()))
    lines += ["", f"Of the reference's seven findings (section 7): {told}.", "",
              "Every mix is measured on the extracted netlist of the drawn cell with the device "
              "models swapped, pfet_01v8_lvt lengthened to 0.35 um; no mix is drawn yet, so "
              "their figures leave out the room and wiring that a change of Vt costs in the "
              "layout (lvtn.3a, hvtp.4, lvtn.9). Drawing the chosen mixes is the next part of "
              "the study."]
    return lines


def _bench(f):
    cell, own, kit = f["cell"], f["sides"]["own"], f["sides"]["kit"]
    corner = f["corner"]
    lines = [
        f"The study follows the method of {TITLE}, sections 2 to 5, on sky130 at tt "
        f"({corner['vdd']:g} V, {corner['temp']:g} C). Its 0.25 um figures are context only. "
        f"The mixes are listed in the following table; sky130 has no high-Vt nfet, so the kit's "
        f"own mix is the all-high one.", ""]
    rows = [(m["name"], _short(m["label"].split(" + ")[0]), m["label"].split(" + ")[1],
             NAMES.get(m["name"], "")) for m in f["mixes"]]
    if RULE in own["mixes"]:
        rows.append((RULE, "pfet_01v8_lvt where the rule puts low Vt, else pfet_01v8_hvt",
                     "nfet_01v8_lvt where the rule puts low Vt, else nfet_01v8",
                     "section 6"))
    lines += _table(("mix", "PMOS", "NMOS", "note"), rows)
    lines += ["", f"Each mix is a copy of the `signoff extract` netlist with every device's "
                  f"model replaced by its row's model in the mix, its parasitic capacitances "
                  f"unchanged. A pfet_01v8_lvt is drawn at least 0.35 um long, so every one is "
                  f"lengthened to 0.35 um, and a device narrower than its new model's least "
                  f"width is widened to it. A kit device of a model of its own "
                  f"(special_nfet_01v8) keeps it where the mix keeps its Vt. The counterpart "
                  f"{_kit(f['counterpart'])} and the kit's NAND2 ({_kit(f['nand2'])}) are "
                  f"swapped the same way."]
    for side in (own, kit):
        widened = sorted({n["device"] for notes in side["resized"].values() for n in notes
                          if n["w_to"] != n["w_from"]})
        if widened:
            sizes = sorted({(n["w_from"], n["w_to"]) for notes in side["resized"].values()
                            for n in notes if n["w_to"] != n["w_from"]})
            lines += ["", f"In {_kit(side['name'])} the mixes with nfet_01v8_lvt widen "
                          f"{', '.join(widened)} from "
                          f"{' and '.join(f'{a / 1000:g}' for a in sorted({a for a, _ in sizes}))}"
                          f" to {' and '.join(f'{b / 1000:g}' for b in sorted({b for _, b in sizes}))}"
                          f" um."]
    lines += ["", f"Delay and energy come from the kit comparison's bench (`omtix compare`): "
                  f"each driven pin through its own {_kit(f['driver'])} from a ramp of "
                  f"{f['ramp_ns'] * 1e3:.0f} ps, {f['load_ff']:g} fF on the output, delay from "
                  f"the driver's input and the energy of an operation everything that the "
                  f"sources at VDD give in its window, the drivers' included. The operation is "
                  f"{f['operation']}. Every mix of one netlist runs in one transient, each copy "
                  f"with its own supplies, drivers and load."]
    return lines


def _leakage(f):
    cell, own, kit, nand2 = f["cell"], f["sides"]["own"], f["sides"]["kit"], f["sides"]["nand2"]
    theirs = _kit(f["counterpart"])
    states = len(own["leakage"][KIT]["states"])
    if "opaque" in own:
        how = ("transparent with Q = D, and opaque with either value stored under either data "
               "value; each state is a DC operating point seeded with the node voltages of a "
               "write")
    elif own["legal"]:
        how = "the states that the cell spec's legal expression allows"
    else:
        how = "every combination of the inputs"
    lines = [f"Leakage is the DC power that the supplies, the well taps and the inputs held "
             f"high give in each of {cell}'s {states} input states ({how}). The worst and best "
             f"state of each mix are given in the following table, {theirs} beside; every "
             f"state is in the .csv."]
    lines.append("")
    rows = []
    for m in _order(own):
        mine = own["leakage"][m]
        other = kit["leakage"].get(m)
        rows.append((m, _nw(mine["mean_nw"]), f"{mine['worst']} ({_nw(mine['worst_nw'])})",
                     f"{mine['best']} ({_nw(mine['best_nw'])})",
                     f"{len(mine['worst_ties'])} / {len(mine['best_ties'])}",
                     f"{mine['worst_nw'] / mine['best_nw']:.1f}",
                     _nw(other["mean_nw"]) if other else "-",
                     f"{other['worst']} ({_nw(other['worst_nw'])})" if other else "-"))
    lines += _table(("mix", f"{cell} mean (nW)", "worst state (nW)", "best state (nW)",
                     "states at worst / best", "worst / best", f"{theirs} mean (nW)",
                     f"{theirs} worst state (nW)"), rows)
    if any(len(own["leakage"][m]["worst_ties"]) > 1 or len(own["leakage"][m]["best_ties"]) > 1
           for m in _order(own)):
        lines += ["", "Where several states leak exactly alike (symmetric paths), the first of "
                      "them in the .csv's order is named and the count is given."]
    if "opaque" in own:
        lines += ["", "The opaque states alone, which a configuration latch holds for its whole "
                      "life, are given in the following table."]
        lines.append("")
        rows = [(m, _nw(own["opaque"][m]["mean_nw"]),
                 f"{own['opaque'][m]['worst']} ({_nw(own['opaque'][m]['worst_nw'])})",
                 f"{own['opaque'][m]['best']} ({_nw(own['opaque'][m]['best_nw'])})",
                 _nw(kit["opaque"][m]["mean_nw"]) if m in kit.get("opaque", {}) else "-")
                for m in _order(own)]
        lines += _table(("mix", "opaque mean (nW)", "worst (nW)", "best (nW)",
                         f"{theirs} opaque mean (nW)"), rows)

    lines += ["", "### 3.2 Series stacks", ""]
    if own["stacks"]:
        lines += [f"The stacking factor of a series stack is its leakage with the device at the "
                  f"top off and the one at the rail on (one off device across the supply), over "
                  f"its leakage with both off. Each stack of {cell} was measured alone, its "
                  f"extracted devices in each mix, as given in the following table; the "
                  f".csv also holds the case with only the rail device off.", ""]
        rows = []
        for stack in own["stacks"]:
            line = [f"{stack['net']} ({stack['row']})", " / ".join(stack["upper"]),
                    " / ".join(stack["lower"])]
            for m in (KIT, ALL_LOW):
                got = [s for s in own["stacking"] if s["net"] == stack["net"] and s["mix"] == m]
                line.append(f"{got[0]['factor']:.2f} ({_pa(got[0]['both'])} pA)")
            rows.append(line)
        lines += _table(("stack", "top device", "rail device", "factor, kit mix (both off)",
                         "factor, all-low (both off)"), rows)
    else:
        lines += [f"{cell} has no series stack between a rail and a node (its pass gates join "
                  f"inputs and internal nodes), so its leakage has no stacking factor; the "
                  f"counterpart's and the NAND2's are in the .csv."]

    lines += ["", "### 3.3 Devices", "",
              f"One device of each model at its least size, the whole supply across it and its "
              f"gate off, and two and three of them in series, as in {TITLE}, section 2, "
              f"Table 1, give the following table. The threshold is the model's at half VDD on "
              f"the gate and VDD across the device.", ""]
    rows = [(_short(d["model"]), f"{d['w']} / {d['l']}", f"{d['vth']:.3f}", _pa(d["single"]),
             f"{d['channel'] / d['single']:.1%}", _pa(d["double"]), _pa(d["triple"]),
             f"{d['factor2']:.2f}", f"{d['factor3']:.2f}")
            for d in nand2["devices"]]
    lines += _table(("model", "W / L (um)", "threshold (V)", "one off (pA)",
                     "of it through the channel", "two (pA)", "three (pA)", "one / two",
                     "two / three"), rows)
    hvt = next(d for d in nand2["devices"] if d["model"] == PREFIX + "pfet_01v8_hvt")
    lines += ["", f"Only {hvt['channel'] / hvt['single']:.1%} of the off current of one "
                  f"pfet_01v8_hvt leaves by its source; the rest flows from its drain into the "
                  f"well, which a second device in series does not cut, so its stacking factor "
                  f"is {hvt['factor2']:.2f}. The hvt PMOS of every cell behave alike, and the "
                  f"leakage above counts their well current."]

    lines += ["", "### 3.4 The reference's NAND2", "",
              f"{TITLE}, section 3.1, Table 3, names the worst state of a NAND2. The kit's "
              f"{_kit(nand2['name'])}, extracted and swapped like the cells, gives the "
              f"following table (input {nand2['output_side_input']} drives the NMOS next to "
              f"the output).", ""]
    states = [s["when"] for s in nand2["leakage"][KIT]["states"]]
    rows = []
    for m in _order(nand2):
        got = {s["when"]: s["value"] for s in nand2["leakage"][m]["states"]}
        rows.append([m] + [_nw(got[w]) for w in states] + [nand2["leakage"][m]["worst"]])
    lines += _table(["mix"] + [f"{w} (nW)" for w in states] + ["worst"], rows)
    return lines


def _mixes(f):
    cell, own, kit = f["cell"], f["sides"]["own"], f["sides"]["kit"]
    theirs = _kit(f["counterpart"])
    s, t = own["summary"], kit["summary"]
    lines = [f"The slower rising and falling output edge and the energy per operation of each "
             f"mix are given in the following table, with the ratio of each to the kit mix and "
             f"{theirs}'s figures in the same mix beside.", ""]
    rows = []
    for m in _order(own):
        rows.append((m, _ps(s[m]["rise_ns"]), _ps(s[m]["fall_ns"]), f"{s[m]['energy_fj']:.2f}",
                     _ratio(s[m]["delay_ns"], s[KIT]["delay_ns"]),
                     _ratio(s[m]["energy_fj"], s[KIT]["energy_fj"]),
                     _nw(own["leakage"][m]["mean_nw"]),
                     _ps(t[m]["rise_ns"]) if m in t else "-",
                     _ps(t[m]["fall_ns"]) if m in t else "-",
                     f"{t[m]['energy_fj']:.2f}" if m in t else "-"))
    lines += _table(("mix", "rise (ps)", "fall (ps)", "energy (fJ)", "slower edge / kit mix",
                     "energy / kit mix", "mean leakage (nW)", f"{theirs} rise (ps)",
                     f"{theirs} fall (ps)", f"{theirs} energy (fJ)"), rows)
    ops = sorted(next(iter(own["operations"].values())))
    lines += ["", f"Each edge of each operation is in the .csv ({', '.join(ops)})."]
    return lines


def _crowbar(f):
    cell, own, kit = f["cell"], f["sides"]["own"], f["sides"]["kit"]
    theirs = _kit(f["counterpart"])
    grid = f["grid"]
    lines = [
        f"Short-circuit energy is measured stage by stage. A stage is a group of devices joined "
        f"by their channels between the rails and the input pins, and each stage with devices "
        f"on both rails and one output node has its PMOS sources on VPWR and its NMOS sources "
        f"on VGND through zero-volt sources of their own. Its crowbar charge is the charge that "
        f"its PMOS draw from VPWR over an edge on which its output node falls, and the charge "
        f"that its NMOS sink to VGND over one on which it rises; the other device's current "
        f"carries the load (design review DR-26). A stage whose node ends where it began counts "
        f"none. The switching energy is the rest of what the cell's supplies and held inputs "
        f"give, less leakage, so that the two add up to the cell's energy.", "",
        f"{cell}'s stages are {', '.join(own['stages'])} (by output node)"
        + "".join(f"; the stage of {', '.join(item['nets'])} is not separated "
                  f"({item['reason']})" for item in own["left_stages"])
        + f". {theirs}'s are {', '.join(kit['stages'])}.", "",
        f"The input is a straight ramp on the pin that the operation drives, swept over the "
        f"characterisation grid of the template ({', '.join(f'{v:g}' for v in grid['slew_ns'])} "
        f"ns, 20 to 80 %) with the load over its grid "
        f"({', '.join(f'{v * 1e3:g}' for v in grid['load_pf'])} fF), so 25 points. The other "
        f"pins are held as on the kit comparison's bench. Each point is one operation each way "
        f"(two writes for a latch).", "",
        "Even at the fastest input (10 ps), where the stage that the pin drives carries no "
        "through current, the figure is negative: over an edge the rail devices give back the "
        "charge that their own channels held and that the input coupled onto their nodes. In the kit mix it barely moves with "
        "slew or load, because the thresholds of pfet_01v8_hvt and nfet_01v8 add up to nearly "
        "VDD (section 3.3), so that the two devices of a stage are hardly ever on together; "
        "in the all-low mix the through current grows with the input slew and outweighs the "
        "returned charge at the slowest inputs.", ""]
    for m in (KIT, ALL_LOW):
        lines += [f"In {_mix_name(f, m)} the crowbar energy of one operation each way (fJ) is "
                  f"given in the following table, {cell} first and {theirs} after the slash, "
                  f"with rows by input slew (ns) and columns by load (fF).", ""]
        rows = []
        for slew in grid["slew_ns"]:
            line = [f"{slew:g}"]
            for load in grid["load_pf"]:
                key = f"{slew * 1e-9:.6g}|{load * 1e-12:.6g}"
                line.append(f"{own['crowbar'][m][key]['crowbar_fj']:.2f} / "
                            f"{kit['crowbar'][m][key]['crowbar_fj']:.2f}")
            rows.append(line)
        lines += _table(["slew \\ load"] + [f"{v * 1e3:g}" for v in grid["load_pf"]], rows)
        lines.append("")
    lines += [f"The crowbar energy over the switching energy is given in the following table, "
              f"for {cell} in the kit mix and all-low.", ""]
    rows = []
    for slew in grid["slew_ns"]:
        line = [f"{slew:g}"]
        for load in grid["load_pf"]:
            key = f"{slew * 1e-9:.6g}|{load * 1e-12:.6g}"
            line.append(" / ".join(
                f"{own['crowbar'][m][key]['crowbar_fj'] / own['crowbar'][m][key]['switching_fj']:.1%}"
                for m in (KIT, ALL_LOW)))
        rows.append(line)
    lines += _table(["slew \\ load"] + [f"{v * 1e3:g}" for v in grid["load_pf"]], rows)
    rho = {m: findmod.slew_trend(own["crowbar"][m])[0] for m in (KIT, ALL_LOW)}
    middle = (f"{grid['slew_ns'][len(grid['slew_ns']) // 2] * 1e-9:.6g}|"
              f"{grid['load_pf'][len(grid['load_pf']) // 2] * 1e-12:.6g}")
    lines += ["", f"Against the ratio of input to output slew, the crowbar energy ranks with a "
                  f"correlation of {rho[KIT]:.2f} in the kit mix and {rho[ALL_LOW]:.2f} all-low "
                  f"(Spearman, 25 points). At the middle point "
                  f"({grid['slew_ns'][len(grid['slew_ns']) // 2]:g} ns, "
                  f"{grid['load_pf'][len(grid['load_pf']) // 2] * 1e3:g} fF) the stages "
                  f"contribute as follows (fJ): "
                  + "; ".join(f"{NAMES[m]} " + ", ".join(
                      f"{n} {v:.2f}" for n, v in own["crowbar"][m][middle]["stages"].items())
                      for m in (KIT, ALL_LOW)) + "."]
    return lines


def _rule(f):
    cell, own, kit = f["cell"], f["sides"]["own"], f["sides"]["kit"]
    theirs = _kit(f["counterpart"])
    rule = own["rule"]
    lines = [
        f"{TITLE}, section 5, puts low Vt on the pass devices, the inverters of the clock line "
        f"and the forward path, and high Vt elsewhere. The study derives these devices from "
        f"the extracted netlist, so that a redrawn schematic needs no change to the code: the "
        f"clock inverters are the stages whose every gate is the enable or another clock "
        f"net, and the forward path is every device on a shortest path from the data pin to "
        f"Q (the pass devices from the data pin into a stage, and the devices that a path net "
        f"gates, with their series partners). In {cell} they are the gate inverter "
        f"({', '.join(rule['clock'])}) and {', '.join(rule['forward'])}, which hold the write "
        f"gate, and {', '.join(rule['high'])} stay high-Vt. In {theirs} every device but "
        f"{', '.join(kit['rule']['high'])} is low-Vt.", "",
        f"The write (GATE to Q) and the data edge through the open latch (D to Q) run on the "
        f"kit comparison's bench, the energy per write is that of the operation, and setup and "
        f"hold are found by bisection to {0.25:g} ps with straight ramps of "
        f"{f['ramp_ns'] * 1e3:.0f} ps on D and GATE at the pins and {f['load_ff']:g} fF on Q. A "
        f"run passes when Q ends at the value and neither Q nor Q_N came "
        f"{f['glitch_share']:.0%} of VDD from its level on the way (the characterisation's "
        f"rule). The figures are given in the following table.", ""]
    rows = []
    for side in (own, kit):
        for m in (KIT, RULE, ALL_LOW):
            o, c = side["operations"][m], side["constraints"][m]
            rows.append((side["name"].removeprefix("sky130_fd_sc_hd__"), NAMES[m],
                         _ps(o["d_rise"]["delay_ns"]),
                         _ps(o["d_fall"]["delay_ns"]), _ps(o["write1"]["delay_ns"]),
                         _ps(o["write0"]["delay_ns"]), _ps(c["setup1"]), _ps(c["setup0"]),
                         _ps(c["hold1"]), _ps(c["hold0"]),
                         f"{side['summary'][m]['energy_fj']:.2f}",
                         _nw(side["opaque"][m]["mean_nw"]), _nw(side["opaque"][m]["worst_nw"])))
    lines += _table(("cell", "mix", "D to Q rise (ps)", "D to Q fall (ps)", "GATE to Q rise (ps)",
                     "GATE to Q fall (ps)", "setup 1 (ps)", "setup 0 (ps)", "hold 1 (ps)",
                     "hold 0 (ps)", "energy per write (fJ)", "opaque leakage mean (nW)",
                     "opaque worst (nW)"), rows)
    return lines


def _findings(f):
    lines = [f"The findings of {TITLE} that the study redoes are judged in the following "
             f"table. A finding is reproduced when sky130 shows it by the measure in the "
             f"sky130 column: an order of magnitude (10 times) for findings 1 and 2, a rank "
             f"correlation of {findmod.RANK:g} or more between the crowbar energy and the slew "
             f"ratio in both mixes for finding 4, a slower "
             f"rise for finding 5, at least half the all-low gain at no more than half the "
             f"all-low leakage for finding 6, and a longer setup for a 0 in both low-Vt mixes "
             f"for finding 7. Otherwise it is contradicted.", ""]
    rows = [(item["number"], item["name"], item["section"], item["reference"], item["sky130"],
             item["verdict"], item["row"]) for item in f["findings"]]
    lines += _table(("#", "finding", "reference", "reference's figure", "sky130", "verdict",
                     "shown in"), rows)
    return lines


def _runs(f):
    lines = [f"The figures come from `{f['command']}` on the sources of commit {f['source']}, "
             f"each ngspice run with one thread, at tt. The runs and their times are given in "
             f"the following table.", ""]
    lines += _table(("run", "seconds"), [(r["run"], f"{r['seconds']:.1f}") for r in f["runs"]])
    lines += ["", f"In all, {len(f['runs'])} runs took {sum(r['seconds'] for r in f['runs']):.0f} "
                  f"s of run time."]
    return lines


def markdown(f):
    cell = f["cell"]
    out = [f"<!-- Generated by `{f['command']}` (omtix/study) on the sources of commit "
           f"{f['source']}; do not edit. -->",
           f"<!-- Figures in {cell}.csv beside this file, from the same run. -->", "",
           f"# Vt study of {cell}", "", "## 1. Result", ""]
    out += _result(f)
    out += ["", "## 2. Mixes and bench", ""] + _bench(f)
    out += ["", "## 3. Leakage", "", "### 3.1 Input states", ""] + _leakage(f)
    out += ["", "## 4. Delay and energy of the mixes", ""] + _mixes(f)
    out += ["", "## 5. Short-circuit energy", ""] + _crowbar(f)
    if "constraints" in f["sides"]["own"]:
        out += ["", "## 6. The flip-flop rule", ""] + _rule(f)
    else:
        out += ["", "## 6. The flip-flop rule", "",
                f"{cell} holds no latch, so the rule is not applied (reports/vt/cfg_latch_1.md)."]
    out += ["", "## 7. The reference's findings", ""] + _findings(f)
    out += ["", "## 8. Runs", ""] + _runs(f)
    return "\n".join(out) + "\n"


# =============================================================================================
# The table
# =============================================================================================
def rows(f):
    """(part, netlist, mix, item, value, unit) of every figure of the study."""
    out = []
    for key, side in f["sides"].items():
        name = side["name"]
        for m, got in side["leakage"].items():
            for s in got["states"]:
                out.append(("leakage", name, m, s["when"], f"{s['value']:.6g}", "nW"))
            for item in ("mean_nw", "worst_nw", "best_nw"):
                out.append(("leakage", name, m, item.removesuffix("_nw"),
                            f"{got[item]:.6g}", "nW"))
            out.append(("leakage", name, m, "worst state", got["worst"], ""))
            out.append(("leakage", name, m, "best state", got["best"], ""))
        for m, got in side.get("opaque", {}).items():
            out.append(("opaque leakage", name, m, "mean", f"{got['mean_nw']:.6g}", "nW"))
            out.append(("opaque leakage", name, m, "worst", f"{got['worst_nw']:.6g}", "nW"))
        for s in side["stacking"]:
            for case in ("both", "upper", "lower"):
                out.append(("stack", name, s["mix"], f"{s['net']} {case} off",
                            f"{s[case]:.6g}", "A"))
            out.append(("stack", name, s["mix"], f"{s['net']} factor", f"{s['factor']:.4g}", ""))
        for d in side.get("devices", []):
            for item, unit in (("vth", "V"), ("single", "A"), ("double", "A"), ("triple", "A"),
                               ("factor2", ""), ("factor3", "")):
                out.append(("device", _short(d["model"]), "", item, f"{d[item]:.6g}", unit))
        for m, ops in side.get("operations", {}).items():
            for label, op in sorted(ops.items()):
                for item in ("delay_ns", "energy_fj", "cell_fj", "driver_fj", "held_fj"):
                    unit = item.rsplit("_", 1)[1]
                    out.append(("operation", name, m, f"{label} {item.rsplit('_', 1)[0]}",
                                f"{op[item]:.6g}", unit))
        for m, got in side.get("summary", {}).items():
            for item in ("rise_ns", "fall_ns", "delay_ns", "energy_fj"):
                out.append(("mix", name, m, item.rsplit("_", 1)[0], f"{got[item]:.6g}",
                            item.rsplit("_", 1)[1]))
        for m, points in side.get("crowbar", {}).items():
            for point, p in points.items():
                slew, load = point.split("|")
                where = f"slew {float(slew) * 1e9:g} ns load {float(load) * 1e15:g} fF"
                out.append(("crowbar", name, m, f"{where} crowbar", f"{p['crowbar_fj']:.6g}",
                            "fJ"))
                out.append(("crowbar", name, m, f"{where} switching",
                            f"{p['switching_fj']:.6g}", "fJ"))
                out.append(("crowbar", name, m, f"{where} output slew",
                            f"{p['output_slew_s'] * 1e9:.6g}", "ns"))
                for stage, value in p["stages"].items():
                    out.append(("crowbar", name, m, f"{where} stage {stage}", f"{value:.6g}",
                                "fJ"))
        for m, got in side.get("constraints", {}).items():
            for item, value in sorted(got.items()):
                out.append(("constraint", name, m, item, f"{value:.6g}", "ns"))
    for item in f["findings"]:
        out.append(("finding", f["cell"], "", f"{item['number']} {item['name']}",
                    item["verdict"], ""))
    return out


def write_csv(path, f):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["generated by", f"{f['command']} at {f['source']}; do not edit"])
        writer.writerow(["part", "netlist", "mix", "item", "value", "unit"])
        writer.writerows(rows(f))
