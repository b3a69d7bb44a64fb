# ---------------------------------------------------------------------------------------------
# findings.py: the reference's seven findings, judged on sky130
# ---------------------------------------------------------------------------------------------
from .circuit import StudyError
from .mix import ALL_LOW, KIT, NFETS, PFETS, RULE

TENFOLD = 10.0          # findings 1 and 2: an order of magnitude, as the reference states
RANK = 0.5              # finding 4: least rank correlation of crowbar energy and slew ratio
HALF = 0.5              # finding 6: the share of the all-low gain kept, and of its leakage


def spearman(xs, ys):
    """Spearman's rank correlation of two equal lists (ties share their mean rank)."""
    if len(xs) != len(ys) or len(xs) < 3:
        raise StudyError(f"rank correlation of {len(xs)} and {len(ys)} values")

    def ranks(values):
        order = sorted(range(len(values)), key=lambda k: values[k])
        out = [0.0] * len(values)
        k = 0
        while k < len(order):
            j = k
            while j + 1 < len(order) and values[order[j + 1]] == values[order[k]]:
                j += 1
            for m in range(k, j + 1):
                out[order[m]] = (k + j) / 2 + 1
            k = j + 1
        return out

    rx, ry = ranks(xs), ranks(ys)
    mx, my = sum(rx) / len(rx), sum(ry) / len(ry)
    cov = sum((a - mx) * (b - my) for a, b in zip(rx, ry))
    vx = sum((a - mx) ** 2 for a in rx)
    vy = sum((b - my) ** 2 for b in ry)
    if vx == 0 or vy == 0:
        raise StudyError("rank correlation of a constant list")
    return cov / (vx * vy) ** 0.5


def slew_trend(points):
    """(rho, [(ratio, crowbar fJ)]) of the grid: the input slew over the output's, against the
    crowbar energy. Ranks leave out the charge that every edge returns whatever its slew, which
    shifts every point of a mix alike."""
    pairs = []
    for key, p in points.items():
        slew = float(key.split("|")[0])
        if p["output_slew_s"] <= 0:
            raise StudyError(f"grid point {key}: output slew {p['output_slew_s']:.4g} s")
        pairs.append((slew / p["output_slew_s"], p["crowbar_fj"]))
    return spearman([a for a, _ in pairs], [b for _, b in pairs]), pairs


def _short(name):
    return name.removeprefix("sky130_fd_sc_hd__").removeprefix("sky130_fd_pr__")


def _verdict(ok):
    return "reproduced" if ok else "contradicted"


def judge(figures):
    cell, sides = figures["cell"], figures["sides"]
    own, kit, nand2 = sides["own"], sides["kit"], sides["nand2"]
    theirs = _short(kit["name"])
    devices = {d["model"]: d for d in nand2["devices"]}
    out = []

    # 1: low-Vt leakage ratio
    p = devices[PFETS["lvt"]]["single"] / devices[PFETS["hvt"]]["single"]
    n = devices[NFETS["lvt"]]["single"] / devices[NFETS["std"]]["single"]
    ratio = own["leakage"][ALL_LOW]["mean_nw"] / own["leakage"][KIT]["mean_nw"]
    kit_ratio = kit["leakage"][ALL_LOW]["mean_nw"] / kit["leakage"][KIT]["mean_nw"]
    pn = devices[PFETS["lvt"]]["single"] / devices[NFETS["lvt"]]["single"]
    out.append({
        "number": 1, "name": "low-Vt leakage ratio",
        "section": "section 2, Table 1; section 3.1, Table 2",
        "reference": "low-Vt devices leak about 50 (p) and 200 (n) times the high-Vt ones; the "
                     "low-Vt inverter 47.8 times; a low-Vt nfet 6 times a low-Vt pfet",
        "sky130": f"pfet_01v8_lvt {p:.0f} times pfet_01v8_hvt, nfet_01v8_lvt {n:.0f} times "
                  f"nfet_01v8; {cell} all-low {ratio:.0f} times the kit mix ({theirs} "
                  f"{kit_ratio:.0f}); the low-Vt pfet leaks {pn:.0f} times the low-Vt nfet",
        "verdict": _verdict(min(p, n, ratio) >= TENFOLD),
        "row": "section 3.3, one device of each model; section 3.1, mean of the all-low and kit "
               "mixes"})

    # 2: two-stack leakage ratio
    fp = devices[PFETS["lvt"]]["factor2"]
    fn = devices[NFETS["lvt"]]["factor2"]
    mine = [s["factor"] for s in own["stacking"] if s["mix"] == ALL_LOW]
    where = (f"{cell}'s own stacks {min(mine):.1f} to {max(mine):.1f} in the all-low mix"
             if mine else f"{cell} has no series stack")
    out.append({
        "number": 2, "name": "two-stack leakage ratio", "section": "section 2, Table 1",
        "reference": "one low-Vt device leaks more than 10 times two in series (12.7 for p, "
                     "9.7 for n)",
        "sky130": f"pfet_01v8_lvt {fp:.1f}, nfet_01v8_lvt {fn:.1f}; {where}",
        "verdict": _verdict(min(fp, fn) >= TENFOLD),
        "row": "section 3.3, one device over two in series"})

    # 3: NAND2 worst state
    top = nand2["output_side_input"]
    others = [p for p in ("A", "B") if p != top]
    if len(others) != 1:
        raise StudyError(f"{nand2['name']}: its inputs are not A and B")
    expected = "&".join(("" if pin != top else "!") + pin for pin in sorted((top, others[0])))
    worst_low = nand2["leakage"][ALL_LOW]["worst"]
    worst_kit = nand2["leakage"][KIT]["worst"]
    out.append({
        "number": 3, "name": "NAND2 worst state", "section": "section 3.1, Table 3",
        "reference": "the low-Vt NAND2 leaks most with the input next to the output low and the "
                     "other high (1.551 nW), not with both high (0.346 nW)",
        "sky130": f"{_short(nand2['name'])} (input {top} next to the output) leaks most at "
                  f"{worst_low} in the all-low mix and {worst_kit} in the kit mix; the "
                  f"reference's state is {expected}",
        "verdict": _verdict(worst_low == expected),
        "row": "section 3.4, the kit's NAND2 by input state"})

    # 4: short-circuit energy against slew ratio
    rho = {m: slew_trend(own["crowbar"][m])[0] for m in (KIT, ALL_LOW)}
    rho_kit = {m: slew_trend(kit["crowbar"][m])[0] for m in (KIT, ALL_LOW)}
    out.append({
        "number": 4, "name": "short-circuit energy against slew ratio",
        "section": "section 3.2, Table 4 and Figure 1",
        "reference": "short-circuit power grows with the input slew over the output slew, and "
                     "so does its share of the switching power, more so at low Vt",
        "sky130": f"rank correlation {rho[KIT]:.2f} in the kit mix and {rho[ALL_LOW]:.2f} all-low "
                  f"over the 25 points ({theirs} {rho_kit[KIT]:.2f} and "
                  f"{rho_kit[ALL_LOW]:.2f})",
        "verdict": _verdict(min(rho.values()) >= RANK),
        "row": "section 5, crowbar energy against the slew ratio"})

    # 5: low-Vt rise
    s = own["summary"]
    mixed = s["hvt_lvt"]["rise_ns"] / s[KIT]["rise_ns"] - 1
    low = s[ALL_LOW]["rise_ns"] / s[KIT]["rise_ns"] - 1
    fall = s["hvt_lvt"]["fall_ns"] / s[KIT]["fall_ns"] - 1
    out.append({
        "number": 5, "name": "low-Vt rise", "section": "section 4.1 and 4.2, Table 5",
        "reference": "a low-Vt nfet slows the rising output (12% with a high-Vt pfet, 1% all-low) "
                     "through its short-circuit current, while the fall is 32 to 42% faster",
        "sky130": f"with nfet_01v8_lvt under pfet_01v8_hvt the rise is {mixed:+.1%} and the fall "
                  f"{fall:+.1%} against the kit mix; all-low rise {low:+.1%}",
        "verdict": _verdict(mixed > 0),
        "row": "section 4, the rise of hvt_lvt against hvt_std"})

    # 6 and 7: the flip-flop rule
    if "constraints" not in own:
        for number, name, section in ((6, "mixed flop speed and leakage",
                                       "section 5, Figure 5 and Table 6"),
                                      (7, "low-Vt setup", "section 5, Table 7")):
            out.append({"number": number, "name": name, "section": section,
                        "reference": "", "sky130": f"{cell} holds no latch",
                        "verdict": "not tested here",
                        "row": "reports/vt/cfg_latch_1.md tests it"})
        return out
    high, rule, low = (s[m]["delay_ns"] for m in (KIT, RULE, ALL_LOW))
    leak = {m: own["opaque"][m]["mean_nw"] for m in (KIT, RULE, ALL_LOW)}
    kept = (high - rule) / (high - low) if high > low else None
    speed = (f"the rule keeps {kept:.0%} of the all-low mix's gain in GATE to Q"
             if kept is not None else "the all-low mix is not faster than all-high in GATE to Q")
    out.append({
        "number": 6, "name": "mixed flop speed and leakage",
        "section": "section 5, Figure 5 and Table 6",
        "reference": "the mixed DFF keeps most of the low-Vt speed (64 to 74% of its gain) and "
                     "leaks a third of the low-Vt DFF (2.2 against 6.4 nW)",
        "sky130": f"{speed} ({high * 1e3:.1f}, {rule * 1e3:.1f}, {low * 1e3:.1f} ps all-high, "
                  f"rule, all-low) and leaks {leak[RULE] / leak[ALL_LOW]:.0%} of the all-low "
                  f"opaque leakage",
        "verdict": _verdict(kept is not None and kept >= HALF
                            and leak[RULE] <= HALF * leak[ALL_LOW]),
        "row": "section 6, GATE to Q and opaque leakage"})
    c = own["constraints"]
    out.append({
        "number": 7, "name": "low-Vt setup", "section": "section 5, Table 7",
        "reference": "the low-Vt and mixed DFFs need more setup time to store a 0 (0.26 against "
                     "0.23 ns)",
        "sky130": f"setup for a 0 {c[KIT]['setup0'] * 1e3:.1f} ps all-high, "
                  f"{c[RULE]['setup0'] * 1e3:.1f} ps rule, {c[ALL_LOW]['setup0'] * 1e3:.1f} ps "
                  f"all-low",
        "verdict": _verdict(c[ALL_LOW]["setup0"] > c[KIT]["setup0"]
                            and c[RULE]["setup0"] > c[KIT]["setup0"]),
        "row": "section 6, setup for a 0"})
    return out
