# ---------------------------------------------------------------------------------------------
# test_tune.py: the design study's rule, estimate and node levels
# ---------------------------------------------------------------------------------------------
import math
import tomllib
from pathlib import Path

import pytest

from omtix import netlist, tech
from omtix.char import corners as cornermod
from omtix.char import measure, ngspice
from omtix.char import run as charrun
from omtix.compare import bench
from omtix.compare import run as comparerun
from omtix.place import model as placemodel
from omtix.tune import circuit, estimate, rule

ROOT = tech.ROOT
KIT = {"energy_fj": 50.0, "delay_tt_ns": 0.500, "delay_ss_ns": 0.800,
       "leakage_worst_ss_nw": 0.020}


def candidate(name, energy, tt=0.45, ss=0.75, leakage=0.020, area=20.0, weak=()):
    return {"id": name, "energy_fj": energy, "delay_tt_ns": tt, "delay_ss_ns": ss,
            "leakage_worst_ss_nw": leakage, "area_um2": area, "weak_nodes": list(weak)}


# ---------------------------------------------------------------------------------------------
# The rule
# ---------------------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [0, 1])
def test_the_candidate_that_gains_at_equal_delay_is_chosen(order):
    # the cheaper candidate is slower than the counterpart, the dearer one is not
    fast = candidate("fast", 45.0, tt=0.49)
    slow = candidate("slow", 40.0, tt=0.51)
    rows = [fast, slow] if order == 0 else [slow, fast]
    chosen, why = rule.choose(rows, KIT)
    assert chosen == "fast"
    assert why["fast"] == []
    assert why["slow"] and why["slow"][0].startswith("slower at tt")


@pytest.mark.parametrize("order", [0, 1])
def test_the_least_energy_of_the_eligible_is_chosen(order):
    rows = [candidate("a", 44.0, tt=0.40), candidate("b", 42.0, tt=0.48)]
    chosen, _ = rule.choose(rows if order == 0 else rows[::-1], KIT)
    assert chosen == "b"


@pytest.mark.parametrize("order", [0, 1])
def test_area_decides_within_two_percent_of_energy(order):
    close = [candidate("small", 40.7, area=18.0), candidate("cheap", 40.0, area=20.0)]
    chosen, _ = rule.choose(close if order == 0 else close[::-1], KIT)
    assert chosen == "small"
    apart = [candidate("small", 40.9, area=18.0), candidate("cheap", 40.0, area=20.0)]
    chosen, _ = rule.choose(apart if order == 0 else apart[::-1], KIT)
    assert chosen == "cheap"


def test_limits_of_the_rule():
    assert rule.reasons(candidate("c", 40.0, tt=0.500, ss=0.800), KIT) == []
    assert "slower at tt" in rule.reasons(candidate("c", 40.0, tt=0.500 + 1e-9), KIT)[0]
    assert "slower at ss" in rule.reasons(candidate("c", 40.0, ss=0.800 + 1e-9), KIT)[0]
    assert rule.reasons(candidate("c", 40.0, leakage=0.030), KIT) == []
    assert "leakage" in rule.reasons(candidate("c", 40.0, leakage=0.030 + 1e-9), KIT)[0]
    assert "M short of" in rule.reasons(candidate("c", 40.0, weak=["M"]), KIT)[0]


def test_a_candidate_whose_operation_failed_is_never_chosen():
    failed = {"id": "broken", "failed": "tout0 failed"}
    chosen, why = rule.choose([failed, candidate("c", 45.0)], KIT)
    assert chosen == "c"
    assert why["broken"] == ["the operation failed (tout0 failed)"]


@pytest.mark.parametrize("order", [0, 1])
def test_the_best_tree_is_the_rule_among_the_trees(order):
    rows = [dict(candidate("other", 30.0), in_tree=False),
            dict(candidate("dear", 44.0), in_tree=True),
            dict(candidate("cheap", 42.0, ss=0.9), in_tree=True)]
    # the cheaper tree is slower at ss, so the rule's tree is the dearer one
    assert rule.best_tree(rows if order == 0 else rows[::-1], KIT)["id"] == "dear"
    slow = [dict(candidate("a", 44.0, tt=0.6), in_tree=True),
            dict(candidate("b", 43.0, tt=0.6), in_tree=True)]
    assert rule.best_tree(slow if order == 0 else slow[::-1], KIT)["id"] == "b"
    assert rule.best_tree([dict(candidate("x", 30.0), in_tree=False)], KIT) is None


def test_no_eligible_candidate_chooses_none():
    chosen, why = rule.choose([candidate("a", 40.0, tt=0.6)], KIT)
    assert chosen is None and why["a"]


def test_gain_needs_less_energy_and_no_greater_delay_at_both_corners():
    assert rule.gains(candidate("c", 49.9), KIT)
    assert not rule.gains(candidate("c", 50.0), KIT)
    assert not rule.gains(candidate("c", 40.0, ss=0.801), KIT)


@pytest.mark.parametrize("broken", [
    {"energy_fj": None}, {"energy_fj": math.nan}, {"energy_fj": "40"}, {"delay_ss_ns": True},
    {"area_um2": None}, {"leakage_worst_ss_nw": math.inf}, {"weak_nodes": None},
])
def test_a_candidate_with_a_missing_figure_fails(broken):
    row = candidate("c", 40.0)
    row.update(broken)
    with pytest.raises(rule.TuneError):
        rule.choose([candidate("d", 41.0), row], KIT)


def test_a_counterpart_with_a_missing_figure_fails():
    kit = dict(KIT)
    del kit["delay_ss_ns"]
    with pytest.raises(rule.TuneError):
        rule.choose([candidate("c", 40.0)], kit)


@pytest.mark.parametrize("rows", [[], [candidate("c", 40.0), candidate("c", 41.0)],
                                  [candidate("", 40.0)]])
def test_an_empty_or_ambiguous_table_fails(rows):
    with pytest.raises(rule.TuneError):
        rule.choose(rows, KIT)


# ---------------------------------------------------------------------------------------------
# Node levels
# ---------------------------------------------------------------------------------------------
VDD = 1.6


@pytest.mark.parametrize("top, bottom, weak", [
    (0.9 * VDD, 0.0, False),                 # just reaches 90 %
    (0.9 * VDD - 1e-6, 0.0, True),           # just short of it
    (VDD, 0.1 * VDD, False),                 # just reaches 10 %
    (VDD, 0.1 * VDD + 1e-6, True),
    (0.5 * VDD - 1e-6, 0.0, False),          # a low node that lifts under half VDD
    (0.5 * VDD, 0.0, True),
    (VDD, 0.5 * VDD + 1e-6, False),          # a high node that sags over half VDD
    (VDD, 0.5 * VDD, True),
    (0.5 * VDD, 0.5 * VDD, True),            # a node that sits between
])
def test_node_levels_at_each_limit(top, bottom, weak):
    assert (rule.weak_nodes({"N": (top, bottom)}, VDD) == ["N"]) is weak


@pytest.mark.parametrize("extremes", [{}, {"N": (1.0,)}, {"N": (1.0, None)},
                                      {"N": (0.0, 1.0)}, {"N": "1.0 0.0"}])
def test_garbled_node_levels_fail(extremes):
    with pytest.raises(rule.TuneError):
        rule.weak_nodes(extremes, VDD)


def test_the_compare_deck_is_unchanged_without_watched_nodes(tmp_path):
    corner = cornermod.pick(["tt"])[0]
    setup = bench.SETUPS["lutmux4_1"][0]
    ports = ["A0", "A1", "A2", "A3", "S0", "S1", "VGND", "VNB", "VPB", "VPWR", "X"]
    args = ("lutmux4_1", ports, tmp_path / "n.spice", tmp_path / "d.spice", setup, setup.held,
            5.0, corner, tmp_path / "m.lib", tmp_path)
    plain = comparerun.operation_task(*args).deck
    watched = comparerun.operation_task(*args, watch=["M", "N0"]).deck
    assert "NODE" not in plain and "x1.m" not in plain
    assert watched.replace(plain.split('echo "DONE"')[0], "").count("echo \"NODE") == 2
    assert "max v(x1.n0) from=2e-09 to=1.2e-08" in watched


# ---------------------------------------------------------------------------------------------
# The estimate
# ---------------------------------------------------------------------------------------------
def schematic(tmp_path, text, name="t"):
    path = tmp_path / f"{name}.cdl"
    path.write_text(text)
    return netlist.read(path, tech.load(), name)


def inverter_pair(width="0.42"):
    return (".SUBCKT t A Z VGND VNB VPB VPWR\n"
            f"XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w={width} l=0.15\n"
            "XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n"
            "XMN2 Z Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
            "XMP2 Z Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n"
            ".ENDS t\n")


def test_diffusion_of_end_and_shared_contacts(tmp_path):
    # two inverters on VGND form one trail: ends 0.30 um (the kit's extracted 0.126 um2 and
    # 1.44 um at 0.42 um) and a shared contact of half 0.31 um, each terminal the mean
    cell = schematic(tmp_path, inverter_pair())
    area, perimeter = estimate.diffusion(cell, tech.load())["XMN1"]
    assert area == pytest.approx(0.42 * (0.30 + 0.155) / 2)
    assert perimeter == pytest.approx((2 * (0.30 + 0.42) + (0.31 + 0.42)) / 2)
    # unequal widths do not abut: each device is a trail of its own
    cell = schematic(tmp_path, inverter_pair("0.65"))
    area, perimeter = estimate.diffusion(cell, tech.load())["XMN1"]
    assert area == pytest.approx(0.65 * 0.30)
    assert perimeter == pytest.approx(2 * (0.30 + 0.65))


RULE = estimate.Rule(wire_af=200, series_af=95, coupling_af=70, energy_share=0.05,
                     delay_share=0.05)


def test_wiring_a_terminal_and_series_nets(tmp_path):
    cell = schematic(tmp_path, inverter_pair())
    wires = estimate.wiring_ff(cell, RULE)
    assert wires == {"A": pytest.approx(0.4), "Y": pytest.approx(0.8), "Z": pytest.approx(0.4)}
    sbmux = netlist.read(ROOT / "cells" / "sbmux4_1.cdl", tech.load(), "sbmux4_1")
    assert estimate.series_nets(sbmux) == {"N0", "N1", "N2", "N3", "NX"}
    assert estimate.wiring_ff(sbmux, RULE)["NX"] == pytest.approx(0.095)


def test_coupling_of_each_gate_to_its_own_terminals(tmp_path):
    # each inverter's two devices couple its input to its output; rail terminals take none
    cell = schematic(tmp_path, inverter_pair())
    assert estimate.coupling_ff(cell, RULE) == {("A", "Y"): pytest.approx(0.14),
                                                 ("Y", "Z"): pytest.approx(0.14)}
    text = estimate.spice(cell, tech.load(), RULE)
    assert "Ccpl0 A Y 0.14f" in text and "Cest1 Y VGND 0.8f" in text


def test_calibration_recovers_the_values_of_a_made_up_extraction(tmp_path):
    # wired nets keep 0.2 fF a terminal to ground besides their gate coupling, 0.1 fF a device
    # pair (two inverters, and a stack of two nFETs and a pFET on A), and the series node K
    # 0.1 fF in all
    cell = schematic(tmp_path, inverter_pair())
    series = schematic(tmp_path, ".SUBCKT s A Z VGND VNB VPB VPWR\n"
                       "XMN1 Z A K VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                       "XMN2 K A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                       "XMP1 Z A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n"
                       ".ENDS s\n", "s")
    first, second = tmp_path / "t.spice", tmp_path / "s.spice"
    first.write_text("C0 A VGND 0.4e-15\nC1 Y VGND 0.8e-15\nC2 Z VGND 0.4e-15\n"
                     "C3 A Y 0.2e-15\nC4 Y Z 0.2e-15\n")
    second.write_text("C0 A VGND 0.6e-15\nC1 Z VGND 0.4e-15\n"
                      "C3 A Z 0.3e-15\nC4 A K 0.1e-15\n")
    rows, wire, series_af, coupling = estimate.calibration([(cell, first), (series, second)])
    assert wire == pytest.approx(200, rel=1e-6)
    assert series_af == pytest.approx(100, rel=1e-6)
    assert coupling == pytest.approx(100, rel=1e-6)


@pytest.mark.parametrize("cell", ["lutmux4_1", "sbmux4_1"])
def test_sites_against_the_placer_bound(cell):
    # with one device width a row and split columns allowed, the placer's own bound
    template = tech.load()
    schema = netlist.read(ROOT / "cells" / f"{cell}.cdl", template, cell)
    spec = {"place": {}, "activity": {n: 1.0 for n in schema.nets()}}
    bound = placemodel.build(schema, spec, template).lower_bound_sites()
    assert estimate.sites(schema, template) == bound


def test_sites_of_mixed_widths_against_the_relaxation_width():
    # cfg_latch_1's pFETs take three widths, which never share an edge. The placer's bound
    # counts the row's trails as if they could (13 sites), the estimate one trail set a width,
    # and step 1 of the cell's proof found 13 and 14 sites infeasible.
    template = tech.load()
    schema = netlist.read(ROOT / "cells" / "cfg_latch_1.cdl", template, "cfg_latch_1")
    spec = {"place": {}, "activity": {n: 1.0 for n in schema.nets()}}
    bound = placemodel.build(schema, spec, template).lower_bound_sites()
    proof = tomllib.loads((ROOT / "cells" / "cfg_latch_1.toml").read_text())["proof"]
    assert bound == 13
    assert estimate.sites(schema, template) == proof["relaxation_width_sites"] == 15


def test_sites_of_wide_pfets_without_split_columns(tmp_path):
    # P 0.975 leaves no split column: gates A (1 N, 2 P) and B (2 N, 1 P) need 4 columns
    text = (".SUBCKT t A B Z VGND VNB VPB VPWR\n"
            "XMN1 Z A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
            "XMP1 Z A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.975 l=0.15\n"
            "XMP2 Z A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.975 l=0.15\n"
            "XMN2 Z B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
            "XMN3 Z B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
            "XMP3 Z B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.975 l=0.15\n"
            ".ENDS t\n")
    cell = schematic(tmp_path, text)
    template = tech.load()
    assert not estimate.split_allowed(cell, template)
    assert estimate.sites(cell, template) == 4 + 2
    assert estimate.style_gap(cell, template) == ""


@pytest.mark.parametrize("n_width, p_width, levels, split", [
    ("0.42", "0.42", [1020, 1190, 1360, 1530, 1700], True),
    ("0.65", "0.975", [1190], False),
    ("0.42", "0.68", [1020, 1190, 1360, 1530], True),
    ("0.42", "0.69", [1020, 1190, 1360], False),
])
def test_contact_levels_and_split_columns_follow_the_widest_devices(tmp_path, n_width,
                                                                      p_width, levels, split):
    text = inverter_pair(n_width).replace("XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42",
                                          f"XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt "
                                          f"w={p_width}")
    cell = schematic(tmp_path, text)
    assert estimate.levels_nm(cell, tech.load()) == levels
    assert estimate.split_allowed(cell, tech.load()) is split


def test_style_gap_names_what_the_style_lacks(tmp_path):
    cell = schematic(tmp_path, inverter_pair().replace("w=0.42 l=0.15\nXMN2",
                                                       "w=1.0 l=0.15\nXMN2", 1))
    assert "over the row's 975 nm" in estimate.style_gap(cell, tech.load())


@pytest.mark.parametrize("total, limit, expected", [
    (0.65, 650, [650]), (1.3, 650, [650, 650]), (1.95, 975, [975, 975]),
    (2.0, 975, [670, 670, 670]), (0.42, 650, [420])])
def test_fingers_within_the_row(total, limit, expected):
    assert circuit.fingers(total, limit) == expected


@pytest.mark.parametrize("text", [None, "[wiring]\nwire_af_per_terminal = 280\n",
                                  "[wiring]\nwire_af_per_terminal = 'a'\nseries_node_af = 95\n"
                                  "[tolerance]\nenergy_share = 0.05\ndelay_share = 0.1\n",
                                  "not toml ["])
def test_a_missing_or_garbled_estimate_rule_fails(tmp_path, text):
    path = tmp_path / "estimate.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(estimate.EstimateError):
        estimate.load_rule(path)


def test_extracted_capacitance_counts_each_net(tmp_path):
    path = tmp_path / "x.spice"
    path.write_text(".subckt x A B VGND\nC0 A B 1e-15\nC1 a VGND 2e-16\n.ends\n")
    assert estimate.extracted_ff(path) == {"A": pytest.approx(1.2), "B": pytest.approx(1.0),
                                           "VGND": pytest.approx(0.2)}
    path.write_text(".subckt x A B\nC0 A B one\n.ends\n")
    with pytest.raises(estimate.EstimateError):
        estimate.extracted_ff(path)


# ---------------------------------------------------------------------------------------------
# The estimate against a drawn cell, and node levels against a hand calculation
# ---------------------------------------------------------------------------------------------
def _operations(tmp_path, cell, source, ports, corner, watch=(), setups=None):
    driver, _ = charrun.extracted(bench.DRIVER)
    tasks = [comparerun.operation_task(cell, ports, source, driver, s, s.held,
                                       bench.load_ff(cell, s), corner, ngspice.models(),
                                       tmp_path / f"{cell}_{s.label}", watch=watch)
             for s in setups or bench.SETUPS[cell]]
    ngspice.pool(tasks, 2, lambda text: None)
    return tasks


def test_estimate_against_the_extracted_lutmux4_1(tmp_path):
    # lutmux4_1's operation at tt (S0 and S1, each edge each way), today's schematic with the
    # estimate against its own signoff extract netlist: energy per operation and the slower
    # edge within the tolerance of benches/tune/estimate.toml
    template, rule_ = tech.load(), estimate.load_rule()
    corner = cornermod.pick(["tt"])[0]
    cell = netlist.read(ROOT / "cells" / "lutmux4_1.cdl", template, "lutmux4_1")
    path = tmp_path / "estimated.spice"
    path.write_text(estimate.spice(cell, template, rule_))
    extracted, ports = charrun.extracted("lutmux4_1")
    labels = bench.operation_labels(bench.SETUPS["lutmux4_1"])
    found = {}
    for name, source in (("estimated", path), ("extracted", extracted)):
        operations = {}
        for task in _operations(tmp_path / name, "lutmux4_1", source, ports, corner):
            operations.update(bench.operation_figures(task.result, task.extra["sources"],
                                                      corner.vdd, task.name))
        found[name] = bench.summarise(operations, labels)
    (delay, energy), (drawn_delay, drawn_energy) = found["estimated"], found["extracted"]
    assert abs(energy / drawn_energy - 1) <= rule_.energy_share
    assert abs(delay / drawn_delay - 1) <= rule_.delay_share


def test_node_extremes_against_a_hand_calculation(tmp_path):
    # an NMOS pass tree passes VDD less one threshold with body effect (about 0.6 to 0.9 V at
    # tt), and a full-swing inverter output reaches both rails
    template, rule_ = tech.load(), estimate.load_rule()
    corner = cornermod.pick(["tt"])[0]
    ports = ["A0", "A1", "A2", "A3", "S0", "S1", "VGND", "VNB", "VPB", "VPWR", "X"]
    # the transmission-gate tree of df64d8d, without its pFETs
    text = (ROOT / "tests" / "cases" / "place" / "lutmux4_1_ref" / "lutmux4_1.cdl").read_text()
    text = "\n".join(line for line in text.splitlines()
                     if not line.startswith(("XMP_A", "XMP_N")))
    cell = schematic(tmp_path, text, "lutmux4_1")
    path = tmp_path / "nmos.spice"
    path.write_text(estimate.spice(cell, template, rule_))
    task = _operations(tmp_path, "lutmux4_1", path, ports, corner, watch=["N0", "S0B"],
                       setups=bench.SETUPS["lutmux4_1"][:1])[0]
    found = measure.rows(task.result, "NODE", ("max", "min"), task.name)
    top, bottom = found["n0"][0]["max"], found["n0"][0]["min"]
    assert corner.vdd - 0.9 < top < corner.vdd - 0.6
    assert abs(bottom) < 0.05
    assert found["s0b"][0]["max"] > 0.98 * corner.vdd and found["s0b"][0]["min"] < 0.02
    assert rule.weak_nodes({"N0": (top, bottom)}, corner.vdd) == ["N0"]
