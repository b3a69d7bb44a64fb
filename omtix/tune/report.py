# ---------------------------------------------------------------------------------------------
# report.py: reports/tune/CELL.md from a study's figures
# ---------------------------------------------------------------------------------------------
from . import rule

CORNERS = ("tt", "ss")


def _kit(name):
    return name.removeprefix("sky130_fd_sc_hd__")


def _ps(ns):
    return f"{ns * 1e3:.1f}"


def _group(name):
    """A reported group's name as prose: a_edge is the A-edge operation."""
    words = name.split("_")
    return "-".join([words[0].upper()] + words[1:])


def _ratio(a, b):
    return f"{a / b:.3f}" if b else "-"


def _table(head, rows):
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(str(v) for v in row) + " |" for row in rows]
    return out


def _result(figures):
    cell, kit = figures["cell"], _kit(figures["counterpart"])
    rows = {r["id"]: r for r in figures["rows"]}
    kit_row = figures["counterpart_row"]
    kit_side = figures["sides"]["kit"]
    lines = []
    chosen = figures["chosen"]
    if chosen is None:
        lines.append(f"No candidate meets the rule of section 3, so none is chosen. The row "
                     f"closest to it in tt energy is listed with its reasons in section 5.")
    else:
        row = rows[chosen]
        gain = "gains" if row["gains"] else "does not gain"
        lines.append(f"The chosen candidate is {chosen} ({row['about']}). Against {kit} it "
                     f"{gain}: its margins are given in the following table, as the candidate's "
                     f"figure over the counterpart's.")
        lines.append("")
        mine = figures["sides"][chosen]
        table = [
            ("tt energy per operation (fJ)", f"{row['energy_fj']:.2f}",
             f"{kit_row['energy_fj']:.2f}", _ratio(row["energy_fj"], kit_row["energy_fj"])),
            ("ss energy per operation (fJ)", f"{mine['ss']['energy_fj']:.2f}",
             f"{kit_side['ss']['energy_fj']:.2f}",
             _ratio(mine["ss"]["energy_fj"], kit_side["ss"]["energy_fj"])),
            ("tt slower edge (ps)", _ps(row["delay_tt_ns"]), _ps(kit_row["delay_tt_ns"]),
             _ratio(row["delay_tt_ns"], kit_row["delay_tt_ns"])),
            ("ss slower edge (ps)", _ps(row["delay_ss_ns"]), _ps(kit_row["delay_ss_ns"]),
             _ratio(row["delay_ss_ns"], kit_row["delay_ss_ns"])),
            ("ss worst-state leakage (nW)", f"{row['leakage_worst_ss_nw']:.4g}",
             f"{kit_row['leakage_worst_ss_nw']:.4g}",
             _ratio(row["leakage_worst_ss_nw"], kit_row["leakage_worst_ss_nw"])),
            ("estimated area (um2)", f"{row['area_um2']:.2f} ({row['sites']} sites)",
             f"{kit_row['area_um2']:.2f}", _ratio(row["area_um2"], kit_row["area_um2"])),
        ]
        lines += _table(("figure", cell, kit, "ratio"), table)
        for name, labels in figures["reported"].items():
            group = figures["sides"][chosen]["tt"]["reported"][name]
            theirs = kit_side["tt"]["reported"][name]
            lines += ["", f"Its {_group(name)} operation (section 7, not judged) takes "
                          f"{group['energy_fj']:.2f} fJ against {kit}'s {theirs['energy_fj']:.2f} "
                          f"({_ratio(group['energy_fj'], theirs['energy_fj'])}) with a slowest "
                          f"edge of {_ps(group['delay_ns'])} against {_ps(theirs['delay_ns'])} ps "
                          f"at tt."]
        if row.get("floating_nodes"):
            lines += ["", f"Its series nodes {', '.join(row['floating_nodes'])} stop short of a "
                          f"rail at ss while their stacks are off; they drive no gate, so they "
                          f"do not decide (section 3)."]
        est = figures["estimate"]
        margins = [("energy", 1 - row["energy_fj"] / kit_row["energy_fj"], est["energy_share"])]
        margins += [(f"{corner} delay", 1 - row[f"delay_{corner}_ns"] / kit_row[f"delay_{corner}_ns"],
                     est["delay_share"]) for corner in CORNERS]
        inside = [f"{name} ({margin:.1%})" for name, margin, share in margins if margin < share]
        if inside:
            lines += ["", f"The margins of {', '.join(inside)} lie inside the estimate's "
                          f"tolerance ({est['energy_share']:.0%} in energy, "
                          f"{est['delay_share']:.0%} in delay, section 2), so the choice "
                          f"counts only once drawn and extracted."]
        if not row["in_tree"]:
            best = rule.best_tree(figures["rows"], kit_row)
            lines += ["", f"The chosen candidate is no longer the transmission-gate tree that "
                          f"the specification names for {cell}."]
            if best and not best["reasons"]:
                margin = 1 - best["energy_fj"] / kit_row["energy_fj"]
                lines[-1] += (f" The rule's choice among the candidates that stay a tree is "
                              f"{best['id']} ({best['energy_fj']:.2f} fJ, "
                              f"{_ratio(best['energy_fj'], kit_row['energy_fj'])} of {kit}'s "
                              f"energy, slower edge {_ratio(best['delay_tt_ns'], kit_row['delay_tt_ns'])} "
                              f"at tt and {_ratio(best['delay_ss_ns'], kit_row['delay_ss_ns'])} "
                              f"at ss, {best['sites']} sites), written as chosen_tree.cdl to be "
                              f"drawn as well.")
                if margin < est["energy_share"]:
                    lines[-1] += (f" Its energy margin ({margin:.1%}) lies inside the "
                                  f"estimate's tolerance.")
            else:
                lines[-1] += " No candidate that stays a tree meets the rule."
        lines += ["", *_style(row)]
    return lines


def _style(row):
    gap = row["style_gap"]
    if gap:
        return [f"Layout style 2 can't draw it yet: {gap}."]
    text = "Layout style 2 draws it as it stands."
    widest, levels = row.get("widest_nm"), row.get("levels_nm")
    if widest and levels is not None:
        text += (f" Its widest devices (each finger) are N {widest['n'] / 1000:g} um and "
                 f"P {widest['p'] / 1000:g} um, so the npc band allows the contact levels "
                 f"{', '.join(str(v) for v in levels)}")
        text += (", and a column may be split." if row.get("split") else
                 ", too close together for a split column: every column holds one gate net.")
    return [text]


def _method(figures):
    est = figures["estimate"]
    kit = _kit(figures["counterpart"])
    corners = figures["corners"]
    lines = [
        f"Every candidate and {kit} run on the kit comparison's bench (`omtix compare`, "
        f"kit-compare.md section 2): each driven pin through its own "
        f"{_kit(figures['driver'])} from a ramp of {figures['ramp_ns'] * 1e3:.0f} ps, "
        f"{figures['load_ff']:g} fF on the output, the energy of an operation everything that "
        f"the sources at VDD give in its window. The operation is {figures['operation']}. "
        f"The bench runs at tt ({corners['tt']['vdd']:g} V, {corners['tt']['temp']:g} C) and "
        f"at ss ({corners['ss']['vdd']:g} V, {corners['ss']['temp']:g} C). {kit} is simulated "
        f"on its own `signoff extract` netlist. Leakage is the DC supply power of every legal "
        f"input state, a latch's states seeded from a write.",
        "",
        f"A candidate is a schematic with estimated parasitics, the same rule for every "
        f"candidate (benches/tune/estimate.toml, fitted as reports/tune/calibration.md "
        f"gives). Each source and drain takes the diffusion that layout style 2 draws for it: "
        f"a group of devices of one row, width and model is covered by its least number of "
        f"trails, and each terminal takes the group's mean of end contacts (0.30 um of "
        f"diffusion) and shared ones (half of 0.31 um). Each signal net takes "
        f"{est['wire_af']:.0f} aF to ground a device terminal, gate or diffusion, except a "
        f"net of two diffusion terminals of one row and width, which the style abuts without "
        f"a wire and which takes {est['series_af']:.0f} aF. Each device adds "
        f"{est['coupling_af']:.0f} aF between its gate net and each of its signal terminals' "
        f"nets, the contacted gate beside its own diffusion stubs.",
        "",
        f"The estimate is checked against today's drawn cell: the reference row "
        f"({figures['reference']}) is today's schematic, simulated once with the estimate and "
        f"once on its `signoff extract` netlist. Its tolerance, on the figures that the rule "
        f"reads (energy per operation and the slower edge), is {est['energy_share']:.0%} in "
        f"energy and {est['delay_share']:.0%} in delay; a single edge may lie further out. "
        f"The comparison is given in the following table.",
        "",
    ]
    rows = []
    for r in figures["estimate_check"]:
        rows.append((r["corner"], r["operation"], f"{r['energy_fj']:.2f}",
                     f"{r['extracted_energy_fj']:.2f}",
                     f"{r['energy_fj'] / r['extracted_energy_fj'] - 1:+.1%}",
                     _ps(r["delay_ns"]), _ps(r["extracted_delay_ns"]),
                     f"{r['delay_ns'] / r['extracted_delay_ns'] - 1:+.1%}"))
    lines += _table(("corner", "operation", "estimated (fJ)", "extracted (fJ)", "error",
                     "estimated (ps)", "extracted (ps)", "error"), rows)
    return lines


def _rule_text(figures):
    kit = _kit(figures["counterpart"])
    return [
        f"The chosen candidate has the least tt energy per operation among those whose slower "
        f"edge is no slower than {kit}'s at tt and at ss, whose every internal node reaches "
        f"{rule.LEVEL_HIGH:.0%} of VDD when it rises to half VDD and {rule.LEVEL_LOW:.0%} when "
        f"it falls to half VDD, at ss in every run of the operation, and whose worst-state "
        f"leakage at ss is at most {rule.LEAKAGE_RATIO:g} times {kit}'s. Among candidates "
        f"within {rule.AREA_SHARE:.0%} of that energy, the least estimated area is chosen. "
        f"Delay is the slowest and energy the mean of the operation's edges.",
        "",
        "The node levels are judged on every internal node that drives a gate. A node that "
        "drives no gate, the series node of a stack, floats while its stack is off, as the "
        "kit's clocked inverters do, and its level reaches no device. Such nodes are measured "
        "as well and listed in section 5 where they stop short of a rail, but they do not "
        "decide.",
        "",
        "Estimated area counts layout style 2's sites: the busier row's devices with a "
        "diffusion break (two columns) between its trails, or a column for each gate net's "
        "busier row where no column may be split, and the gate-free first and last columns. "
        "It is a lower bound, which the drawn cells exceed by up to two sites.",
    ]


def _corner_table(figures, corner):
    operations = sorted(figures["sides"]["kit"][corner]["operations"])
    head = ["candidate", "energy (fJ)"] + [f"{op} (ps)" for op in operations] + [
        "slower edge (ps)", "leakage mean (nW)", "leakage worst (nW)"]
    rows = []
    for key, name in [("kit", _kit(figures["counterpart"]))] + [
            (r["id"], r["id"]) for r in figures["rows"] if not r.get("failed")]:
        side = figures["sides"][key][corner]
        rows.append([name, f"{side['energy_fj']:.2f}"]
                    + [_ps(side["operations"][op]["delay_ns"]) for op in operations]
                    + [_ps(side["delay_ns"]), f"{side['leakage_mean_nw']:.4g}",
                       f"{side['leakage_worst_nw']:.4g}"])
    return _table(head, rows)


def _energy_table(figures, corner):
    operations = sorted(figures["sides"]["kit"][corner]["operations"])
    head = ["candidate"] + [f"{op} (fJ)" for op in operations]
    rows = []
    for key, name in [("kit", _kit(figures["counterpart"]))] + [
            (r["id"], r["id"]) for r in figures["rows"] if not r.get("failed")]:
        side = figures["sides"][key][corner]
        rows.append([name] + [f"{side['operations'][op]['energy_fj']:.2f}" for op in operations])
    return _table(head, rows)


def _verdicts(figures):
    kit = figures["counterpart_row"]
    rows = []
    for r in figures["rows"]:
        if r.get("failed"):
            rows.append((r["id"], "", "-", "-", "-", "-", f"{r['sites']}",
                         f"{r['area_um2']:.2f}", "; ".join(r["reasons"]), "-"))
            continue
        rows.append((r["id"], "yes" if r["id"] == figures["chosen"] else "",
                     _ratio(r["energy_fj"], kit["energy_fj"]),
                     _ratio(r["delay_tt_ns"], kit["delay_tt_ns"]),
                     _ratio(r["delay_ss_ns"], kit["delay_ss_ns"]),
                     _ratio(r["leakage_worst_ss_nw"], kit["leakage_worst_ss_nw"]),
                     f"{r['sites']}", f"{r['area_um2']:.2f}",
                     "; ".join(r["reasons"]) or "meets the rule",
                     ", ".join(r.get("floating_nodes", [])) or "none"))
    return _table(("candidate", "chosen", "energy / kit (tt)", "slower edge / kit (tt)",
                   "slower edge / kit (ss)", "worst leakage / kit (ss)", "sites",
                   "area (um2)", "rule", "floating nodes short of a rail at ss"), rows)


def _candidates(figures):
    split = {True: "yes", False: "no", None: "-"}
    trees = not all(r["in_tree"] for r in figures["rows"])
    rows = [[r["id"], r["about"], r["devices"]] + (["yes" if r["in_tree"] else "no"] * trees)
            + [split[r.get("split")], r["style_gap"] or "draws as it stands"]
            for r in figures["rows"]]
    head = ["candidate", "circuit and sizes (W in um, N/P)", "devices"] + ["tree"] * trees
    return _table(head + ["split columns", "layout style 2"], rows)


def _reported(figures):
    if not figures["reported"]:
        return []
    kit = _kit(figures["counterpart"])
    lines = ["", "## 7. Reported operations", "",
             f"The following operations are reported beside {kit}'s and take no part in the "
             f"choice. Delay is the slowest and energy the mean of each group's edges.", ""]
    head = ["candidate"]
    for name in figures["reported"]:
        for corner in CORNERS:
            head += [f"{_group(name)} energy {corner} (fJ)",
                     f"{_group(name)} delay {corner} (ps)"]
    rows = []
    for key, label in [("kit", kit)] + [(r["id"], r["id"]) for r in figures["rows"]
                                        if not r.get("failed")]:
        line = [label]
        for name in figures["reported"]:
            for corner in CORNERS:
                group = figures["sides"][key][corner]["reported"][name]
                line += [f"{group['energy_fj']:.2f}", _ps(group["delay_ns"])]
        rows.append(line)
    lines += _table(head, rows)
    for name, labels in figures["reported"].items():
        lines += ["", f"The {_group(name)} operation holds the edges {', '.join(labels)}."]
    return lines


def markdown(figures):
    cell = figures["cell"]
    again = ""
    if figures.get("written") and figures["written"] != figures["source"]:
        again = (f" Written again from the same figures by `{figures['command']} --again` at "
                 f"commit {figures['written']}.")
    lines = [
        f"<!-- Generated by `{figures['command']}` (omtix/tune) on the sources of commit "
        f"{figures['source']}; do not edit.{again} -->",
        f"<!-- Figures in {cell}.csv beside this file, from the same run. -->",
        "",
        f"# Design study of {cell}",
        "",
        "## 1. Result",
        "",
        *_result(figures),
        "",
        "## 2. Bench and estimate",
        "",
        *_method(figures),
        "",
        "## 3. Rule",
        "",
        *_rule_text(figures),
        "",
        "## 4. Candidates",
        "",
        "The candidates are listed in the following table, with what layout style 2 lacks to "
        "draw each. Their schematics are written by benches/tune/" + cell + "/candidates.py.",
        "",
        *_candidates(figures),
        "",
        "## 5. The rule's verdicts",
        "",
        "Each candidate's figures over the counterpart's, and what keeps it from being chosen, "
        "are given in the following table.",
        "",
        *_verdicts(figures),
        "",
        "## 6. Figures at each corner",
        "",
        "The delays and leakage at tt are given in the following table.",
        "",
        *_corner_table(figures, "tt"),
        "",
        "The delays and leakage at ss are given in the following table.",
        "",
        *_corner_table(figures, "ss"),
        "",
        "The energy of each edge at tt is given in the following table.",
        "",
        *_energy_table(figures, "tt"),
        "",
        "The energy of each edge at ss is given in the following table.",
        "",
        *_energy_table(figures, "ss"),
        *_reported(figures),
    ]
    return "\n".join(lines) + "\n"


def calibration(figures):
    rule_ = figures["rule"]
    rows = figures["rows"]
    wired = [r for r in rows if not r["series"]]
    series = [r for r in rows if r["series"]]
    by_cell = {}
    for r in wired:
        cap, count = by_cell.get(r["cell"], (0.0, 0))
        by_cell[r["cell"]] = (cap + r["extracted_ff"] - r["coupled_ff"],
                              count + r["terminals"])
    lines = [
        f"<!-- Generated by `{figures['command']}` (omtix/tune) on the sources of commit "
        f"{figures['source']}; do not edit. -->",
        "",
        "# Calibration of the tuning study's parasitic estimate",
        "",
        "## 1. Fit",
        "",
        f"The estimate gives each signal net of a candidate a fixed capacitance to ground for "
        f"each device terminal on it, gate or diffusion, a net of two abutted diffusion "
        f"terminals of one row and width a fixed value of its own, and each device a fixed "
        f"coupling between its gate net and each of its signal terminals' nets. The values are "
        f"fitted to the `signoff extract` netlists of the four drawn central cells, every "
        f"capacitor counted at each of its two nets. The coupling value is the extracted "
        f"capacitance between such pairs of nets over the {figures['device_pairs']} device "
        f"pairs. The wire value is what the {len(wired)} wired nets keep besides that coupling, "
        f"over their {sum(r['terminals'] for r in wired)} terminals. The series value is the "
        f"median of the {len(series)} series nets, because a series net that a layout happens "
        f"to wire is not the case that the value stands for.",
        "",
        "The fit and the values in force (benches/tune/estimate.toml) are given in the "
        "following table.",
        "",
        *_table(("value", "fit (aF)", "in force (aF)"), [
            ("a terminal of a wired net", f"{figures['wire_af']:.1f}", f"{rule_.wire_af:g}"),
            ("a series net", f"{figures['series_af']:.1f}", f"{rule_.series_af:g}"),
            ("a gate beside its own terminal", f"{figures['coupling_af']:.1f}",
             f"{rule_.coupling_af:g}")]),
        "",
        "The density of each drawn cell is given in the following table. The spread between "
        "cells is the part of the estimate that a candidate's own layout decides.",
        "",
        *_table(("cell", "wired nets besides coupling (fF)", "terminals", "aF a terminal"),
                [(cell, f"{cap:.3f}", count, f"{1000 * cap / count:.0f}")
                 for cell, (cap, count) in sorted(by_cell.items())]),
        "",
        "## 2. Nets",
        "",
        "Each signal net's extracted capacitance and the estimate's value are given in the "
        "following table.",
        "",
        *_table(("cell", "net", "terminals", "series", "extracted (fF)",
                 "of which gate coupling (fF)"),
                [(r["cell"], r["net"], r["terminals"], "yes" if r["series"] else "",
                  f"{r['extracted_ff']:.3f}", f"{r['coupled_ff']:.3f}") for r in rows]),
    ]
    return "\n".join(lines) + "\n"
