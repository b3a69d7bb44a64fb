# ---------------------------------------------------------------------------------------------
# test_vt_study.py: the Vt study's pickers, swap, structure and crowbar charge
# ---------------------------------------------------------------------------------------------
import subprocess

import pytest

from omtix import tech
from omtix.char import corners as cornermod
from omtix.char import ngspice
from omtix.compare import bench
from omtix.study import circuit, constraint, crowbar, findings, leakage, mix, run, runs
from omtix.study.circuit import StudyError

ROOT = tech.ROOT
CASES = ROOT / "tests" / "cases" / "study"
TEMPLATE = tech.load()
ROWS = {m: row for m, (row, _vt) in mix.device_rows(TEMPLATE).items()}


@pytest.fixture(scope="module")
def library():
    return mix.library_devices(str(ngspice.models()), "tt")


# ---------------------------------------------------------------------------------------------
# Worst and best leakage state
# ---------------------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [0, 1])
def test_worst_and_best_state_on_unequal_leakage(order):
    found = [{"when": "!A&B", "value": 0.02}, {"when": "A&!B", "value": 0.5},
             {"when": "A&B", "value": 0.003}]
    picked = leakage.extremes(found if order == 0 else list(reversed(found)))
    assert picked["worst"]["when"] == "A&!B"
    assert picked["best"]["when"] == "A&B"
    assert picked["worst_ties"] == ["A&!B"] and picked["best_ties"] == ["A&B"]


@pytest.mark.parametrize("order", [0, 1])
def test_two_states_in_both_orders(order):
    found = [{"when": "!A", "value": 1.0000001}, {"when": "A", "value": 1.0}]
    picked = leakage.extremes(found if order == 0 else found[::-1])
    assert (picked["worst"]["when"], picked["best"]["when"]) == ("!A", "A")


def test_a_tie_names_every_tied_state():
    found = [{"when": "!A", "value": 0.2}, {"when": "A", "value": 0.2},
             {"when": "B", "value": 0.1}]
    picked = leakage.extremes(found)
    assert picked["worst_ties"] == ["!A", "A"]
    assert picked["worst"]["when"] == "!A"
    assert picked["best_ties"] == ["B"]


def test_no_state_fails():
    with pytest.raises(StudyError, match="no leakage state"):
        leakage.extremes([])


def test_legal_states_of_a_one_hot_mux():
    expression = "!(S0 & S1)"
    found = leakage.states(["A", "S0", "S1"], expression)
    assert len(found) == 6
    assert all(not ("&S0&S1" in s["label"]) for s in found)


@pytest.mark.parametrize("expression, message", [("S0 & S9", "not an input"),
                                                 ("S0 + S1", "can't read"),
                                                 ("S0 & (S1", "not an expression"),
                                                 ("S0 & !S0", "allows no input state")])
def test_a_garbled_legal_expression_fails(expression, message):
    with pytest.raises(StudyError, match=message):
        leakage.states(["S0", "S1"], expression)


# ---------------------------------------------------------------------------------------------
# The model swap
# ---------------------------------------------------------------------------------------------
def _netlist(tmp_path, text, name="swap_t"):
    path = tmp_path / f"{name}.spice"
    path.write_text(text)
    return circuit.read(path, name, ROWS)


SMALL = """.subckt swap_t A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X1 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
.ends swap_t
"""


def test_a_model_the_library_lacks_fails(tmp_path, library):
    sub = _netlist(tmp_path, SMALL)
    with pytest.raises(StudyError, match="combined models have no sky130_fd_pr__nfet_01v8_hvt"):
        mix.swap(sub, {"X1": mix.Target("sky130_fd_pr__nfet_01v8_hvt")}, TEMPLATE, library,
                 "swap_t__bad")


def test_a_short_low_vt_pfet_fails(tmp_path, library):
    sub = _netlist(tmp_path, SMALL)
    with pytest.raises(StudyError, match=r"pfet_01v8_lvt at W 0.42 um, L 0.15 um is under"):
        mix.swap(sub, {"X0": mix.Target(mix.PFETS["lvt"], l_nm=150)}, TEMPLATE, library,
                 "swap_t__short")
    drawn_short = SMALL.replace("pfet_01v8_hvt w=0.42 l=0.15", "pfet_01v8_lvt w=0.42 l=0.34")
    sub = _netlist(tmp_path, drawn_short)
    with pytest.raises(StudyError, match="L 0.34 um is under"):
        mix.swap(sub, {}, TEMPLATE, library, "swap_t__kept")


def test_the_all_low_mix_lengthens_and_widens(tmp_path, library):
    sub = _netlist(tmp_path, SMALL)
    text, notes = mix.swap(sub, mix.targets(sub, mix.mix_named(mix.ALL_LOW), TEMPLATE),
                           TEMPLATE, library, "swap_t__lvt_lvt")
    assert "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35" in text
    assert "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15" in text
    assert {n["device"]: (n["w_to"], n["l_to"]) for n in notes} == {"X0": (420, 350),
                                                                    "X1": (420, 150)}


def test_the_kit_mix_keeps_the_kit_variant(tmp_path, library):
    sub = _netlist(tmp_path, SMALL)
    text, notes = mix.swap(sub, mix.targets(sub, mix.mix_named(mix.KIT), TEMPLATE), TEMPLATE,
                           library, "swap_t__hvt_std")
    assert "sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15" in text
    assert notes == []


def test_a_missing_library_section_fails():
    with pytest.raises(StudyError, match="no section nokit"):
        mix.library_devices(str(ngspice.models()), "nokit")


def test_an_unknown_mix_fails():
    with pytest.raises(StudyError, match="no mix 'hvt_hvt'"):
        mix.mix_named("hvt_hvt")


# ---------------------------------------------------------------------------------------------
# Structure of a netlist
# ---------------------------------------------------------------------------------------------
def test_the_rule_of_a_latch_from_its_structure():
    sub = circuit.read(CASES / "latch_t.cdl", "latch_t", ROWS)
    latch = {"data": "D", "enable": "GATE", "q": "Q", "qn": "Q_N"}
    rule = circuit.latch_rule(sub, latch, ["Q", "Q_N"])
    assert sorted(d.name for d in rule["clock"]) == ["XA", "XB"]
    assert sorted(d.name for d in rule["forward"]) == ["XC", "XD", "XE", "XF", "XK", "XL"]
    assert sorted(d.name for d in rule["high"]) == ["XG", "XH", "XI", "XJ", "XM", "XN"]


def test_the_stacks_of_a_latch():
    sub = circuit.read(CASES / "latch_t.cdl", "latch_t", ROWS)
    found = {(s.net, s.row): ([d.name for d in s.upper], [d.name for d in s.lower], s.top)
             for s in circuit.stacks(sub)}
    assert found == {("KN", "n"): (["XI"], ["XJ"], "N1"), ("KP", "p"): (["XH"], ["XG"], "N1")}


def test_a_netlist_without_the_cell_fails(tmp_path):
    with pytest.raises(StudyError, match="has no .subckt nokit_cell"):
        circuit.read(CASES / "latch_t.cdl", "nokit_cell", ROWS)
    path = tmp_path / "open.spice"
    path.write_text(".subckt open_t A VGND VNB VPB VPWR Y\n"
                    "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n")
    with pytest.raises(StudyError, match="has no .ends"):
        circuit.read(path, "open_t", ROWS)


# ---------------------------------------------------------------------------------------------
# Run output and the constraint boundary
# ---------------------------------------------------------------------------------------------
def test_a_run_that_stopped_early_or_printed_garbage_fails():
    with pytest.raises(StudyError, match="stopped before the end"):
        runs.lines("LEAK a 1e-12\n", "LEAK", 1, 1, "run")
    with pytest.raises(StudyError, match="is not a number"):
        runs.lines("LEAK a failed\nDONE\n", "LEAK", 1, 1, "run")
    with pytest.raises(StudyError, match="holds 1 of the 3 fields"):
        runs.lines("LEAK a\nDONE\n", "LEAK", 1, 2, "run")


def test_the_boundary_is_the_least_passing_offset():
    results = [(-1.0, False), (3.0, True), (1.0, True), (0.0, False), (0.5, True), (0.25, False)]
    assert constraint.boundary(results, "setup1") == 0.5


@pytest.mark.parametrize("results, message", [
    ([(-1.0, True), (3.0, True)], "does not hold the boundary"),
    ([(-1.0, False), (3.0, False)], "does not hold the boundary"),
    ([(-1.0, False), (3.0, True), (1.0, True), (2.0, False)], "fails above the passing"),
    ([(-1.0, False)], "the two ends")])
def test_a_sweep_without_one_boundary_fails(results, message):
    with pytest.raises(StudyError, match=message):
        constraint.boundary(results, "setup1")


# ---------------------------------------------------------------------------------------------
# The crowbar charge
# ---------------------------------------------------------------------------------------------
def test_the_crowbar_charge_takes_the_device_of_the_other_edge():
    # a falling output counts the supply charge, a rising one the ground charge
    assert crowbar.crowbar_charge(-1, 3.0, 5.0) == 3.0
    assert crowbar.crowbar_charge(1, 3.0, 5.0) == 5.0
    assert crowbar.crowbar_charge(0, 3.0, 5.0) == 0.0


def test_a_node_moves_only_past_half_the_supply():
    assert crowbar.direction(0.0, 0.91, 1.8) == 1
    assert crowbar.direction(0.0, 0.89, 1.8) == 0
    assert crowbar.direction(1.8, 0.89, 1.8) == -1
    assert crowbar.direction(1.8, 0.91, 1.8) == 0


def test_rank_correlation():
    assert findings.spearman([1, 2, 3, 4], [10, 20, 30, 40]) == pytest.approx(1.0)
    assert findings.spearman([1, 2, 3, 4], [4, 3, 2, 1]) == pytest.approx(-1.0)
    with pytest.raises(StudyError, match="constant"):
        findings.spearman([1, 2, 3], [5, 5, 5])


SLEW_S, LOAD_F = 1.5e-9, 0.5e-15


def _second_way(tmp_path, netlist, models, corner, grid, ramp_s):
    """Supply and ground charge of each edge of the inverter from its rails alone, and the
    change of charge that each device holds at its rail terminal."""
    t0, tw = grid["t0_ns"] * 1e-9, grid["window_ns"][corner.name] * 1e-9
    vdd = corner.vdd
    # the source-terminal charge of each device, which BSIM4 gives in the NMOS sign
    pq = "@m.x1.x0.msky130_fd_pr__pfet_01v8_lvt[qs]"
    nq = "@m.x1.x1.msky130_fd_pr__nfet_01v8_lvt[qs]"
    deck = f"""* inv_sc, rail charge of each edge, ramp {ramp_s:g} s
.lib "{models}" {corner.process}
.include "{netlist}"
.temp {corner.temp}
.option method=gear
VPWR vpwr 0 {vdd}
VPB vpb 0 {vdd}
VGND vgnd 0 0
VNB vnb 0 0
VA a 0 PWL(0 0 {t0} 0 {t0 + ramp_s} {vdd} {t0 + tw} {vdd} {t0 + tw + ramp_s} 0)
X1 a vgnd vnb vpb vpwr y inv_sc__lvt_lvt
CLOAD y 0 {LOAD_F}
.control
set num_threads=1
save all {pq} {nq}
tran {grid['step_ns'] * 1e-9} {t0 + 2 * tw}
meas tran supply_fall integ i(VPWR) from={t0} to={t0 + tw}
meas tran ground_fall integ i(VGND) from={t0} to={t0 + tw}
meas tran supply_rise integ i(VPWR) from={t0 + tw} to={t0 + 2 * tw}
meas tran p0 find {pq} at={t0}
meas tran p1 find {pq} at={t0 + tw}
meas tran n1 find {nq} at={t0 + tw}
meas tran n2 find {nq} at={t0 + 2 * tw}
echo "RAIL $&supply_fall $&ground_fall $&supply_rise $&p0 $&p1 $&n1 $&n2"
echo "DONE"
.endc
.end
"""
    folder = tmp_path / f"rails_{ramp_s:g}"
    folder.mkdir()
    (folder / "deck.sp").write_text(deck)
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    (_, values), = runs.lines(r.stdout, "RAIL", 0, 7, "rails")
    supply_fall, ground_fall, supply_rise, p0, p1, n1, n2 = values
    # ngspice's source current runs into the + node: a supply that gives charge reads negative,
    # and VGND, whose + node is the ground rail, reads positive for charge sunk to ground
    return {"output fall": (-supply_fall, ground_fall), "output rise": (-supply_rise,),
            "pmos held": -(p1 - p0), "nmos held": n2 - n1}


def test_inverter_crowbar_against_the_rails_less_the_node_charge(tmp_path):
    # The study's crowbar charge of each edge against a second measurement from the rails of
    # a plain copy: the rail charge of the edge less that of the same edge at a 1 ps ramp,
    # where no through current flows and the rail charge is what the output node and the
    # devices take (the node's charge from a separate run). The study's figure also holds the
    # change of the charge that the sensed device keeps at its rail terminal, a term the
    # difference cancels, so that term is added from BSIM4's terminal charge. The inverter
    # runs all-low, where the test point (1.5 ns, 0.5 fF) has a crowbar charge of several fC.
    grid = TEMPLATE["char"]
    corner = cornermod.pick(["tt"])[0]
    models = ngspice.models()
    library = mix.library_devices(str(models), corner.process)
    sub = circuit.read(CASES / "inv_sc.spice", "inv_sc", ROWS)
    side = run.Side("inv", "inv_sc", False, CASES / "inv_sc.spice", sub.ports, sub, ["A"], ["Y"])
    stages, left = circuit.crowbar_stages(circuit.stages(sub, ["A"], ["Y"]))
    assert [s.node for s in stages] == ["Y"] and left == []
    low = mix.mix_named(mix.ALL_LOW)
    sensed = mix.with_sense(sub, stages)
    text, _ = mix.swap(sensed, mix.targets(sensed, low, TEMPLATE), TEMPLATE, library,
                       "inv_sc__lvt_lvt")
    (tmp_path / "sensed.spice").write_text(text)
    text, _ = mix.swap(sub, mix.targets(sub, low, TEMPLATE), TEMPLATE, library,
                       "inv_sc__lvt_lvt")
    (tmp_path / "plain.spice").write_text(text)
    setup = bench.Setup("edge", "Y", ("A",), {}, {})
    task = crowbar.task(side, tmp_path / "sensed.spice", stages, [mix.ALL_LOW], setup, {},
                        [(SLEW_S, LOAD_F)], corner, models, grid, tmp_path)
    ngspice.pool([task], 1, lambda text: None)
    point = crowbar.figures(task, corner.vdd)[mix.ALL_LOW][(SLEW_S, LOAD_F)]

    plain = tmp_path / "plain.spice"
    slow = _second_way(tmp_path, plain, models, corner, grid, SLEW_S / grid["ramp_share"])
    fast = _second_way(tmp_path, plain, models, corner, grid, 1e-12)
    # Input rise: the output falls, and the PMOS's supply charge is its through charge (the
    # NMOS side's ground charge less the node's) plus the change of the charge that it holds
    # at its supply terminal. Input fall: the output rises, and the NMOS's ground charge is its
    # through charge (the supply charge less the node's) less that change at its ground
    # terminal.
    cases = (("rise", "output fall",
              slow["output fall"][1] - fast["output fall"][1], slow["pmos held"]),
             ("fall", "output rise",
              slow["output rise"][0] - fast["output rise"][0], -slow["nmos held"]))
    for operation, label, through, held in cases:
        study_fc = point["operations"][operation]["crowbar_fj"] / corner.vdd
        assert through * 1e15 > 5.0, f"{label}: too little crowbar charge to tell"
        assert abs(held) < 0.2 * through, f"{label}: the held charge is not a small term"
        assert study_fc == pytest.approx((through + held) * 1e15, rel=0.1), label
    # the swapped edge, the ground charge of a falling output, holds the node's charge too
    swapped = slow["output fall"][1] * 1e15
    assert swapped > 1.5 * point["operations"]["rise"]["crowbar_fj"] / corner.vdd
