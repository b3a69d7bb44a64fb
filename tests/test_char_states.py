# ---------------------------------------------------------------------------------------------
# test_char_states.py: legal states, three-state arcs and the slowest-state picks
# ---------------------------------------------------------------------------------------------
import re
import tomllib
from pathlib import Path

import pytest

from omtix.char import arcs, measure, run, tristate
from omtix.char.corners import Corner

ROOT = Path(__file__).resolve().parent.parent
MUX_INPUTS = ["A0", "A1", "A2", "A3", "S0", "S1", "S2", "S3"]
MUX_FUNCTION = {"X": "(A0 & S0) | (A1 & S1) | (A2 & S2) | (A3 & S3)"}
ONE_HOT = "!(S0 & S1) & !(S0 & S2) & !(S0 & S3) & !(S1 & S2) & !(S1 & S3) & !(S2 & S3)"


def _spec(**over):
    spec = {"cell": "made_up", "pins": {}, "function": {}}
    spec.update(over)
    return spec


def _high(state):
    return {name for name, value in state if value}


# =============================================================================================
# Legal states
# =============================================================================================
def test_one_hot_selects_give_eighty_leakage_states():
    allowed = arcs.legal(_spec(legal=ONE_HOT), MUX_INPUTS)
    found = arcs.states(MUX_INPUTS, allowed)
    selects = [_high(s) & {"S0", "S1", "S2", "S3"} for s in found]
    assert len(found) == 5 * 16
    assert all(len(s) <= 1 for s in selects)
    assert set() in selects                         # the all-off state is legal


def test_two_selects_high_is_just_past_the_limit():
    allowed = arcs.legal(_spec(legal=ONE_HOT), MUX_INPUTS)
    base = dict.fromkeys(MUX_INPUTS, 0)
    assert allowed({**base, "S2": 1})
    assert not allowed({**base, "S2": 1, "S3": 1})
    assert not allowed({**base, "S0": 1, "S1": 1, "S2": 1, "S3": 1})


def test_the_cell_spec_of_sbmux4_1_reads():
    with open(ROOT / "cells" / "sbmux4_1.toml", "rb") as f:
        spec = tomllib.load(f)
    allowed = arcs.legal(spec, MUX_INPUTS)
    assert len(arcs.states(MUX_INPUTS, allowed)) == 80


def test_no_legal_entry_allows_every_state():
    assert len(arcs.states(["A", "B"], arcs.legal(_spec(), ["A", "B"]))) == 4


def test_side_states_of_a_one_hot_mux_are_legal_at_both_values():
    allowed = arcs.legal(_spec(legal=ONE_HOT), MUX_INPUTS)
    found = {(a.related, a.sense): a for a in arcs.combinational(MUX_INPUTS, MUX_FUNCTION,
                                                                  allowed)}
    assert set(found) == {(p, "positive_unate") for p in MUX_INPUTS}
    # A0 is seen only with S0 high and the other selects low, for each of A1..A3
    a0 = found["A0", "positive_unate"].states
    assert len(a0) == 8
    assert all(_high(s) & {"S0", "S1", "S2", "S3"} == {"S0"} for s in a0)
    # S0 moves only with S1..S3 low, and A0 high
    s0 = found["S0", "positive_unate"].states
    assert len(s0) == 8
    assert all(not _high(s) & {"S1", "S2", "S3"} and "A0" in _high(s) for s in s0)
    assert all(not a.when for a in found.values())


@pytest.mark.parametrize("legal, message", [
    ("S0 & & S1", "made_up: legal: can't read"),
    ("S0 & S4", "made_up: legal: 'S0 & S4' names S4, which is not an input"),
    ("S0 & !S0", "allows no input state"),
    ("", "made_up: legal '' is not an expression"),
    (3, "made_up: legal 3 is not an expression"),
])
def test_garbled_legal_fails(legal, message):
    with pytest.raises(arcs.ArcError, match=re.escape(message)):
        arcs.legal(_spec(legal=legal), MUX_INPUTS)


def test_garbled_legal_stops_the_run():
    spec = _spec(legal="!(S0 & S1", function={"X": "S0 | S1"})
    with pytest.raises(run.CharError, match=re.escape("made_up: legal: can't read")):
        run.rules("made_up", spec, ["S0", "S1"], ["X"])


# =============================================================================================
# Three-state outputs
# =============================================================================================
BUF_SPEC = _spec(cell="sbtbuf_2", function={"Z": "A"}, three_state={"Z": "TE_B"})


def test_three_state_arcs_of_an_active_low_enable():
    floats = arcs.three_state(BUF_SPEC, ["A", "TE_B"], ["Z"])
    data = arcs.combinational(["A", "TE_B"], BUF_SPEC["function"], None, floats,
                              BUF_SPEC["three_state"])
    assert [(a.related, a.sense, a.states, a.when) for a in data] == [
        ("A", "positive_unate", [(("TE_B", 0),)], "!TE_B")]
    found = {a.kind: a for a in arcs.enable_arcs(["A", "TE_B"], BUF_SPEC["function"], floats)}
    assert found["three_state_enable"].sense == "negative_unate"
    assert found["three_state_disable"].sense == "positive_unate"
    assert found["three_state_enable"].states == [((("A", 0),), 0), ((("A", 1),), 1)]


def test_three_state_arcs_of_an_active_high_enable():
    spec = _spec(function={"Z": "!A"}, three_state={"Z": "!EN"})
    floats = arcs.three_state(spec, ["A", "EN"], ["Z"])
    found = {a.kind: a for a in arcs.enable_arcs(["A", "EN"], spec["function"], floats)}
    assert found["three_state_enable"].sense == "positive_unate"
    assert found["three_state_disable"].sense == "negative_unate"
    # the value after enabling is the function's: Z = !A
    assert found["three_state_enable"].states == [((("A", 0),), 1), ((("A", 1),), 0)]


def test_negation_of_an_enable():
    assert arcs.negation("TE_B") == "!TE_B"
    assert arcs.negation(" A | B ") == "!(A | B)"


@pytest.mark.parametrize("table, message", [
    ({"Q": "TE_B"}, "sbtbuf_2: three_state names Q, which is not an output"),
    ({"Z": "TE_B &"}, "sbtbuf_2: three_state of Z: can't read"),
    ({"Z": "TE_C"}, "sbtbuf_2: three_state of Z: 'TE_C' names TE_C, which is not an input"),
    ({"Z": "TE_B | !TE_B"}, "sbtbuf_2: three_state of Z 'TE_B | !TE_B' never changes"),
    ({"Z": ""}, "sbtbuf_2: three_state of Z '' is not an expression"),
    ("TE_B", "sbtbuf_2: three_state 'TE_B' is not a table of output = expression"),
])
def test_garbled_three_state_fails(table, message):
    with pytest.raises(arcs.ArcError, match=re.escape(message)):
        arcs.three_state(dict(BUF_SPEC, three_state=table), ["A", "TE_B"], ["Z"])


def test_garbled_three_state_stops_the_run():
    spec = dict(BUF_SPEC, three_state={"Z": "TE_B &"})
    with pytest.raises(run.CharError, match=re.escape("three_state of Z: can't read")):
        run.rules("sbtbuf_2", spec, ["A", "TE_B"], ["Z"])


def test_a_latch_with_legal_states_is_refused(tmp_path):
    text = (ROOT / "cells" / "cfg_latch_1.toml").read_text()
    (tmp_path / "cfg_latch_1.toml").write_text(f'legal = "D | GATE"\n{text}')
    with pytest.raises(run.CharError, match="a latch with legal is not characterised"):
        run.describe("cfg_latch_1", tmp_path)


# =============================================================================================
# Leakage states
# =============================================================================================
def _render(name, **values):
    return ""


def _base(allowed=None):
    corner = Corner("tt", "tt", 1.8, 25.0)
    base = {"cell": "sbmux4_1", "corner": corner, "netlist": Path("x.spice"),
            "ports": MUX_INPUTS + ["VGND", "VNB", "VPB", "VPWR", "X"], "models": Path("m"),
            "folder": Path("/nonexistent")}
    if allowed:
        base["allowed"] = allowed
    return base


def test_leakage_states_are_the_legal_ones():
    allowed = arcs.legal(_spec(legal=ONE_HOT), MUX_INPUTS)
    task = measure.leakage_tasks(_render, _base(allowed), MUX_INPUTS, None)[0]
    states = task.extra["states"]
    assert len(states) == 80
    assert "!A0&!A1&!A2&!A3&!S0&!S1&!S2&!S3" in states
    assert "!A0&!A1&!A2&!A3&S0&S1&!S2&!S3" not in states


def test_leakage_states_without_legal_are_every_state():
    task = measure.leakage_tasks(_render, _base(), MUX_INPUTS, None)[0]
    assert len(task.extra["states"]) == 256


# =============================================================================================
# The slowest side state of a combinational arc
# =============================================================================================
GRID = {"slew_ns": [0.01, 0.2, 1.5], "load_pf": [0.0005, 0.008, 0.1], "window_ns": {"tt": 10.0},
        "t0_ns": 1.0, "quiet_ns": 0.3, "step_ns": 0.01, "ramp_share": 0.6}


class _Task:
    def __init__(self, name, result, extra):
        self.name, self.result, self.extra = name, result, extra


def _row_line(label, delay_rise, delay_fall, qin=9e-15):
    values = {"slew": 2e-10, "cload": 8e-15, "tin1": 1.2e-9, "tout1": 1.2e-9 + delay_rise,
              "tlo1": 1.3e-9, "thi1": 1.4e-9, "tin2": 11.2e-9, "tout2": 11.2e-9 + delay_fall,
              "tlo2": 11.4e-9, "thi2": 11.3e-9, "q1": -20e-15, "q2": -5e-15, "qin1": qin,
              "qin2": -qin, "ileak0": -1e-9, "ileak1": -1e-9, "ileak2": -1e-9}
    order = ("slew", "cload") + measure.ROW_FIELDS
    return f"ROW {label} " + " ".join(repr(values[k]) for k in order)


def _screen(rows, reverse=False):
    arc = arcs.Arc("X", "A0", "positive_unate", [(("S0", 1),), (("S0", 0),)])
    labels = [("positive_unate:S0", (arc, (("S0", 1),))),
              ("positive_unate:!S0", (arc, (("S0", 0),)))]
    labels = dict(labels[::-1] if reverse else labels)
    text = "\n".join(rows[::-1] if reverse else rows) + "\nDONE\n"
    return _Task("screen", text, {"base": {**_base(), "grid": GRID}, "labels": labels})


@pytest.mark.parametrize("reverse", [False, True])
def test_slowest_side_state_in_both_orders(reverse):
    # S0 is slower on the rising edge, !S0 on the falling edge, by 1 ps each
    rows = [_row_line("positive_unate:S0", 0.301e-9, 0.200e-9, qin=7e-15),
            _row_line("positive_unate:!S0", 0.300e-9, 0.201e-9, qin=9e-15)]
    task = _screen(rows, reverse)
    chosen = measure._slowest(task)
    assert chosen["positive_unate", True][0] == "positive_unate:S0"
    assert chosen["positive_unate", False][0] == "positive_unate:!S0"
    assert task.extra["caps"]["rise"] == pytest.approx(9e-15 / 1.8 * 1e12)


def test_slowest_side_state_without_its_result_fails():
    task = _screen([_row_line("positive_unate:S0", 0.3e-9, 0.2e-9)])
    with pytest.raises(measure.MeasureError, match="no result for side state positive_unate:!S0"):
        measure._slowest(task)


# =============================================================================================
# The slowest side state of a three-state arc
# =============================================================================================
def _tristate_arcs():
    states = [((("A", 1), ("B", 1)), 1), ((("A", 1), ("B", 0)), 1),
              ((("A", 0), ("B", 1)), 0), ((("A", 0), ("B", 0)), 0)]
    return (arcs.Arc("Z", "TE_B", "negative_unate", states, kind="three_state_enable"),
            arcs.Arc("Z", "TE_B", "positive_unate", states, kind="three_state_disable"))


def _en_line(label, delay, slew=2e-10, load=8e-15):
    values = {"tin1": 1.2e-9, "tout1": 1.2e-9 + delay, "tlo1": 1.25e-9, "thi1": 1.3e-9,
              "q1": -20e-15, "q2": -2e-15, "qin1": -7e-15, "qin2": 7e-15, "ileak0": -1e-12,
              "ileak1": -1e-12, "ileak2": -1e-12}
    return f"EN {label}:{slew:.6g}:{load:.6g} " + " ".join(repr(values[k]) for k in
                                                           tristate.ENABLE_FIELDS)


def _dis_line(label, delay, slew=2e-10):
    values = {"tin": 1.2e-9, "ion": 1e-4, "ioff": 1e-11, "t50": 1.2e-9 + delay,
              "t80": 1.19e-9 + delay, "t20": 1.22e-9 + delay}
    return f"DIS {label}:{slew:.6g} " + " ".join(repr(values[k]) for k in
                                                 tristate.DISABLE_FIELDS)


def _tristate_screen(lines, reverse=False):
    enable, disable = _tristate_arcs()
    if reverse:
        lines = lines[::-1]
        enable.states.reverse()
    return _Task("three-state screen", "\n".join(lines) + "\nDONE\n",
                 {"base": {**_base(), "grid": GRID}, "enable": enable, "disable": disable})


@pytest.mark.parametrize("reverse", [False, True])
def test_slowest_three_state_side_state_in_both_orders(reverse):
    # per edge, the second state of each pair is the slower, by 1 ps
    lines = [_en_line("A&B", 0.100e-9), _en_line("A&!B", 0.101e-9),
             _en_line("!A&B", 0.081e-9), _en_line("!A&!B", 0.080e-9),
             _dis_line("A&B", 0.031e-9), _dis_line("A&!B", 0.030e-9),
             _dis_line("!A&B", 0.040e-9), _dis_line("!A&!B", 0.041e-9)]
    chosen = tristate.slowest(_tristate_screen(lines, reverse))
    assert chosen["three_state_enable", True][0] == "A&!B"
    assert chosen["three_state_enable", False][0] == "!A&B"
    assert chosen["three_state_disable", False][0] == "A&B"      # 1 to Z
    assert chosen["three_state_disable", True][0] == "!A&!B"     # 0 to Z


def test_three_state_arc_without_a_falling_output_fails():
    enable, disable = _tristate_arcs()
    high = [s for s in enable.states if s[1] == 1]
    task = _tristate_screen([_en_line("A&B", 1e-10), _en_line("A&!B", 1e-10),
                             _dis_line("A&B", 3e-11), _dis_line("A&!B", 3e-11)])
    task.extra["enable"] = arcs.Arc("Z", "TE_B", "negative_unate", high,
                                    kind="three_state_enable")
    with pytest.raises(tristate.TristateError,
                       match="no side state gives the output's three_state_enable fall, "
                             "three_state_disable rise"):
        tristate.slowest(task)


def test_disable_edge_by_hand():
    # the current falls through 80 % at 1.19 ns, 50 % at 1.20 ns and 20 % at 1.23 ns, against
    # the related input's 50 % point at 1.18 ns: 20 ps delay, 40 ps from 80 to 20 %
    edge = tristate.disable_edge({"tin": 1.18e-9, "ion": 5e-5, "ioff": 2e-12, "t80": 1.19e-9,
                                  "t50": 1.20e-9, "t20": 1.23e-9}, "run")
    assert edge["delay"] == pytest.approx(0.02)
    assert edge["slew"] == pytest.approx(0.04)


def test_disable_edge_just_inside_the_on_off_ratio():
    row = {"tin": 1.18e-9, "ion": -5e-5, "ioff": -4.99e-7, "t80": 1.19e-9, "t50": 1.20e-9,
           "t20": 1.23e-9}
    assert tristate.disable_edge(row, "run")["delay"] == pytest.approx(0.02)


@pytest.mark.parametrize("over, message", [
    ({"ioff": 5.01e-7}, "fell from 5e-05 A to 5.01e-07 A, not by a factor of 100"),
    ({"ion": 0.0, "ioff": 0.0}, "not by a factor of 100"),
    ({"t50": 1.235e-9}, "did not fall through 80, 50 and 20 %"),
    ({"t80": 1.201e-9}, "did not fall through 80, 50 and 20 %"),
])
def test_disable_edge_past_a_limit_fails(over, message):
    row = {"tin": 1.18e-9, "ion": 5e-5, "ioff": 2e-12, "t80": 1.19e-9, "t50": 1.20e-9,
           "t20": 1.23e-9}
    with pytest.raises(tristate.TristateError, match=re.escape(message)):
        tristate.disable_edge({**row, **over}, "run")


def test_enable_edges_by_hand():
    # Enabled to 1 at 1.8 V: 20 fC from VPWR is 36 fJ, less 1 nA for 10 ns (0.018 fJ) and the
    # 8 fF load's C V^2 (25.92 fJ): 10.062 fJ. The disabling edge: 2 fC is 3.6 fJ, less the
    # same leakage. The enable input's 7 fC over 1.8 V is 3.889 fF.
    row = {"tin1": 1.2e-9, "tout1": 1.3e-9, "tlo1": 1.25e-9, "thi1": 1.31e-9, "q1": -20e-15,
           "q2": -2e-15, "qin1": -7e-15, "qin2": 7e-15, "ileak0": -1e-9, "ileak1": -1e-9,
           "ileak2": -1e-9}
    high = tristate.enable_edges(row, 1.8, 10e-9, 1, 8e-15)
    assert high["delay"] == pytest.approx(0.1)
    assert high["slew"] == pytest.approx(0.06)
    assert high["enable_energy"] == pytest.approx(0.010062, rel=1e-6)
    assert high["disable_energy"] == pytest.approx(0.003582, rel=1e-6)
    assert high["enable_cap"] == pytest.approx(0.0038889, rel=1e-4)
    low = tristate.enable_edges(row, 1.8, 10e-9, 0, 8e-15)
    assert low["enable_energy"] == pytest.approx(0.035982, rel=1e-6)


# =============================================================================================
# The when of a data arc
# =============================================================================================
def _grid_task(labels):
    label, state = "positive_unate:!TE_B", (("TE_B", 0),)
    rows = []
    for s in GRID["slew_ns"]:
        for c in GRID["load_pf"]:
            line = _row_line(label, 0.3e-9, 0.2e-9).split()
            line[2:4] = [repr(s * 1e-9), repr(c * 1e-12)]
            rows.append(" ".join(line))
    chosen = {("positive_unate", True): (label, state), ("positive_unate", False): (label, state)}
    extra = {"base": {**_base(), "grid": GRID}, "chosen": chosen, "output": "Z",
             "related": "A"}
    if labels:
        arc = arcs.Arc("Z", "A", "positive_unate", [state], when="!TE_B")
        extra["labels"] = {label: (arc, state)}
    return _Task("grid", "\n".join(rows) + "\nDONE\n", extra)


def test_a_driven_three_state_arc_carries_its_when():
    found = measure.arc_tables(_grid_task(labels=True))
    assert [a["when"] for a in found] == ["!TE_B"]
    assert found[0]["cell_rise"][1][1] == pytest.approx(0.3)


def test_an_arc_chosen_without_a_screen_has_no_when():
    # a latch's data arcs: no side-state screen, so no labels
    found = measure.arc_tables(_grid_task(labels=False))
    assert "when" not in found[0]


# =============================================================================================
# The precharge of an enable run
# =============================================================================================
def _enable_run(t0_ns):
    enable, _disable = _tristate_arcs()
    base = {**_base(), "grid": {**GRID, "t0_ns": t0_ns}}
    state, value = enable.states[0]
    return tristate.enable_run(base, enable, state, value, 2e-10, 8e-15)


def test_precharge_opens_before_the_leakage_window():
    # the switch opens at 0.5 ns and the leakage window before the edge is 0.3 ns long
    run = _enable_run(0.81)
    assert any(line.startswith("alter @VCTLZ[pwl]") for line in run["alter"])
    with pytest.raises(tristate.TristateError, match="leaves no quiet window"):
        _enable_run(0.79)
