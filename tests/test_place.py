# ---------------------------------------------------------------------------------------------
# test_place.py: the exact placer against hand calculations and bad input
# ---------------------------------------------------------------------------------------------
import hashlib
import json
import re
from pathlib import Path

import pytest
from ortools.sat.python import cp_model

from omtix import cellspec, cli, netlist, tech
from omtix.layout import geometry
from omtix.place import checker, cpsat, model, run, solution_io

CASES = Path(__file__).parent / "cases" / "place"
ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def t():
    return tech.load()


def _quiet(*_):
    pass


def _problem(t, cell, cells_dir=CASES):
    prob, spec = run.problem_for(cell, t, cells_dir)
    return prob, spec


def _pad_levels(prob, width, net_order):
    """Every set of pad levels (in the order of `net_order`) that the placement relaxation
    allows at `width`, with the columns of the devices."""
    enc = cpsat.Encoding(prob, width, routing=False)
    seen = set()

    class Collect(cp_model.CpSolverSolutionCallback):
        def on_solution_callback(self):
            levels = []
            for net in net_order:
                levels += [prob.levels_nm[lv] for (g, _q, lv), v in enc.padlev.items()
                           if g == net and self.BooleanValue(v)]
            columns = tuple(sorted(c for (_d, c), v in enc.x.items() if self.BooleanValue(v)))
            seen.add((tuple(levels), columns))

    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.enumerate_all_solutions = True
    solver.parameters.max_deterministic_time = 20.0
    assert solver.Solve(enc.m, Collect()) == cp_model.OPTIMAL
    return seen


# =============================================================================================
# Widths from the style's numbers
# =============================================================================================
def test_inverter_width_by_hand(t):
    # One device a row on one trail: 1 gate column plus the two gate-free side columns, so 3
    # sites, and no narrower width exists.
    prob, spec = _problem(t, "inv_t")
    sol, proof = run.solve(prob, spec, log=_quiet)
    assert proof["lower_bound_sites"] == 3
    assert sol["width_sites"] == 3
    assert [s["status"] for s in proof["steps"]] == ["OPTIMAL"]
    assert [d["column"] for d in sol["devices"]] == [1, 1]
    assert len(sol["pads"]) == 1 and sol["pads"][0]["gates"] == [1]


def test_two_stack_width_by_hand(t):
    # Each row is one Euler trail (N: Y-N1-VGND, P: VPWR-Y-VPWR), so 2 gate columns and 2
    # side columns: 4 sites. A and B are full columns in 1 and 2, so each pad sits in its own
    # column, and the two pads are neighbours: 3 levels apart, (1020, 1530), (1020, 1700) or
    # (1190, 1700) in either order. So 4 sites place, and they route.
    prob, spec = _problem(t, "nand2_t")
    assert prob.lower_bound_sites() == 4
    sol, proof = run.solve(prob, spec, log=_quiet)
    assert sol["width_sites"] == 4
    assert [s["status"] for s in proof["steps"]] == ["OPTIMAL"]
    levels = {p["net"]: p["level"] for p in sol["pads"]}
    assert abs(levels["A"] - levels["B"]) >= 3 * 170


def test_neighbouring_pads_keep_three_levels(t):
    # The relaxation at 4 sites allows exactly the level pairs 3 or 4 steps apart.
    prob, _spec = _problem(t, "nand2_t")
    pairs = {levels for levels, _cols in _pad_levels(prob, 4, ["A", "B"])}
    far = {(a, b) for a in prob.levels_nm for b in prob.levels_nm if abs(a - b) >= 510}
    assert pairs == far


def test_three_stack_fills_neighbouring_columns(t):
    # N row: Y-N1-N2-VGND, one trail of three devices in columns 1, 2 and 3 (one diffusion,
    # the middle column filled); P row: three devices between Y and VPWR, one trail. So
    # 3 + 2 = 5 sites.
    prob, spec = _problem(t, "nand3_t")
    sol, proof = run.solve(prob, spec, log=_quiet)
    assert sol["width_sites"] == 5 == proof["lower_bound_sites"]
    n_cols = sorted(d["column"] for d in sol["devices"] if d["row"] == "n")
    assert n_cols == [1, 2, 3]


def test_diffusion_break_one_column_short_fails(t):
    # Devices of different widths can't share an edge, so they stand a break apart: columns 1
    # and 4, 6 sites. At 5 sites they would be 2 columns apart with nothing between them,
    # which leaves 170 nm of diffusion gap (difftap.3 needs 270).
    prob, _spec = _problem(t, "brk_t")
    assert cpsat.Encoding(prob, 5, routing=False).solve(20.0, 1)[1] == "INFEASIBLE"
    assert cpsat.Encoding(prob, 6, routing=False).solve(20.0, 1)[1] == "OPTIMAL"


def test_transmission_gate_split_column(t):
    # One N and one P device with gates G and GB. At 3 sites both stand in column 1, the only
    # gate column, which is split: the N pad on level L and the P pad on level M >= L + 3, so
    # (1020, 1530), (1020, 1700) or (1190, 1700), and nothing else.
    prob, spec = _problem(t, "tg_t")
    found = _pad_levels(prob, 3, ["G", "GB"])
    assert {levels for levels, _cols in found} == {(1020, 1530), (1020, 1700), (1190, 1700)}
    assert {cols for _levels, cols in found} == {(1, 1)}
    # Routing at 3 sites: H = 2 .. 4, and pins sit on odd h, so only h = 3. The two pads
    # cover h = 2 .. 4 on three of the four rows, which leaves one node at h = 3 for the two
    # pins of A and Y: the joint model fails at 3 sites. At 4 sites the pads move to column 2
    # through jogs, and the met1 that joins A's and Y's N and P stubs runs beside the pins
    # (test_pin_access_keeps_blocked_pins_out): the joint model fails at 4 sites as well, and
    # draws a layout at 5. The least capacitance at 5 sites is not proved here, because it
    # takes CP-SAT about 150 units.
    seed = spec["place"]["seed"]
    for width in (3, 4):
        _s, status = cpsat.Encoding(prob, width, routing=True).solve(20.0, seed)
        assert status == "INFEASIBLE", width
    enc = cpsat.Encoding(prob, 5, routing=True)
    _s, status = cpsat.run_solver(enc.m, 20.0, seed, linearization_level=0,
                                  stop_after_first_solution=True)
    assert status in ("FEASIBLE", "OPTIMAL")


def _blocked_pins(t, prob, sol):
    """The pins of a solution that the geometry checker finds no landing on (pin.access)."""
    sol = dict(sol, cell=prob.cell)
    findings = checker.check(sol["width_sites"], geometry.build(sol, t),
                             [(p.net, (p.x0 + p.x1) // 2, (p.y0 + p.y1) // 2)
                              for p in geometry.pins(sol, t) if p.net in prob.pin_nets], t)
    assert {f.rule for f in findings} <= {"pin.access"}, findings
    return sorted(f.message.split()[1].rstrip(":") for f in findings)


def test_pin_access_keeps_blocked_pins_out(t, monkeypatch):
    # tg_t at 4 sites: without pin.access the joint model routes it, and the checker finds no
    # landing on G or GB, each with another net's met1 at the next half-column across the
    # pin's track. With the constraint no layout is left at 4 sites. At 5 sites the model's
    # layout and the least-capacitance layouts of inv_t and nand2_t leave every pin free.
    prob, spec = _problem(t, "tg_t")
    seed = spec["place"]["seed"]
    s, status = cpsat.Encoding(prob, 4, routing=True).solve(20.0, seed)
    assert status == "INFEASIBLE"
    enc = cpsat.Encoding(prob, 5, routing=True)
    s, status = cpsat.run_solver(enc.m, 20.0, seed, linearization_level=0,
                                 stop_after_first_solution=True)
    assert status in ("FEASIBLE", "OPTIMAL") and _blocked_pins(t, prob, enc.extract(s)) == []
    for cell in ("inv_t", "nand2_t"):
        other, other_spec = _problem(t, cell)
        sol, _proof = run.solve(other, other_spec, log=_quiet)
        assert _blocked_pins(t, other, sol) == []

    monkeypatch.setattr(cpsat.Encoding, "_pin_access", lambda self: None)
    enc = cpsat.Encoding(prob, 4, routing=True)
    s, status = enc.solve(20.0, seed)
    assert status == "OPTIMAL"
    assert _blocked_pins(t, prob, enc.extract(s)) == ["G", "GB"]


def test_one_contact_level_for_wide_devices(t):
    # N 0.65 um: licon centre >= 235 + 650 + 190 + 85 = 1160. P 0.975 um: <= 2485 - 975 -
    # 235 - 85 = 1190. Only the 1190 level remains.
    prob, spec = _problem(t, "wide_ok_t")
    sol, _proof = run.solve(prob, spec, log=_quiet)
    assert [p["level"] for p in sol["pads"]] == [1190]


def test_no_contact_level_is_refused(t, tmp_path):
    # P 0.98 um: <= 2485 - 980 - 320 = 1185, under the N 0.65 um device's 1160 .. no level.
    text = tech.DEFAULT_TEMPLATE.read_text().replace("pfet_w_max_nm = 975",
                                                     "pfet_w_max_nm = 1000")
    path = tmp_path / "wide.toml"
    path.write_text(text)
    with pytest.raises(model.ModelError, match="no contact level lies"):
        _problem(tech.load(path), "wide_t")
    with pytest.raises(model.ModelError, match="folding"):
        _problem(t, "wide_t")


# =============================================================================================
# The objective in cost units
# =============================================================================================
@pytest.mark.parametrize("af, units", [(4.99, 0), (5.0, 1), (5.01, 1), (14.99, 1), (15.01, 2)])
def test_rounding_to_whole_units(af, units):
    assert model.to_units(af, 10) == units


def _template_with(tmp_path, **capacitance):
    text = tech.DEFAULT_TEMPLATE.read_text()
    for key, value in capacitance.items():
        text = re.sub(rf"^{key} = .*$", f"{key} = {value}", text, count=1, flags=re.M)
    path = tmp_path / "t.toml"
    path.write_text(text)
    return tech.load(path)


def test_element_costs_by_hand(t):
    # li1 node 170 x 230 nm: 36.99 x 0.0391 + 35.69 x 0.46 = 17.86 aF, 2 units; met1 node
    # 140 x 230: 25.78 x 0.0322 + 40.57 x 0.46 = 19.49 aF, 2; a link 170 x 170: 13.20 aF, 1;
    # a stub 170 x 330: 25.63 aF, 3; a pad between rows 170 x 630: 48.93 aF, 5.
    assert model.node_costs(t) == {"li1": 2, "met1": 2, "via": 0, "bridge": 1, "link": 1,
                                   "stub": 3, "pad_row": 3, "pad_between": 5}


@pytest.mark.parametrize("unit, link", [(26.42, 0), (26.4, 1)])
def test_link_just_under_and_over_half_a_unit(tmp_path, unit, link):
    # A link is 36.99 x 0.0289 + 35.69 x 0.34 = 13.2036 aF: 0.4998 of 26.42 aF, 0.5001 of 26.4.
    assert model.node_costs(_template_with(tmp_path, cost_unit_af=unit))["link"] == link


def test_via_counts_its_extracted_value(tmp_path):
    assert model.node_costs(_template_with(tmp_path, mcon_af=0))["via"] == 0
    assert model.node_costs(_template_with(tmp_path, mcon_af=15))["via"] == 2


@pytest.mark.parametrize("unit", [0, -10])
def test_unit_that_is_not_positive_fails(tmp_path, unit):
    with pytest.raises(model.ModelError, match="cost_unit_af"):
        model.node_costs(_template_with(tmp_path, cost_unit_af=unit))


def test_missing_unit_fails(tmp_path):
    path = tmp_path / "t.toml"
    path.write_text(re.sub(r"^cost_unit_af = .*\n", "", tech.DEFAULT_TEMPLATE.read_text(),
                           flags=re.M))
    with pytest.raises(model.ModelError, match="cost_unit_af"):
        model.node_costs(tech.load(path))


@pytest.mark.parametrize("activity", ["0.5", "2", "true", '"1"'])
def test_activity_other_than_0_or_1_is_refused(t, tmp_path, activity):
    (tmp_path / "inv_t.cdl").write_text((CASES / "inv_t.cdl").read_text())
    spec = (CASES / "inv_t.toml").read_text().replace("A = 1.0", f"A = {activity}")
    (tmp_path / "inv_t.toml").write_text(spec)
    with pytest.raises(model.ModelError, match="activity of A"):
        _problem(t, "inv_t", tmp_path)


def test_configuration_net_costs_nothing(t):
    # With A's activity 0 the optimum drops, and the same layout valued with A as a signal net
    # costs at least A's pad (3 units) more: A's elements, and only they, left the sum.
    prob, spec = _problem(t, "inv_t")
    _sol, proof = run.solve(prob, spec, log=_quiet)
    prob.activity["A"] = 0
    free_sol, free = run.solve(prob, spec, log=_quiet)
    assert free["steps"][-1]["value"] < proof["steps"][-1]["value"]
    prob.activity["A"] = 1
    enc = cpsat.Encoding(prob, free_sol["width_sites"], routing=True)
    assert enc.hint(free_sol) > 0
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.fix_variables_to_their_hinted_value = True
    solver.parameters.max_deterministic_time = 20.0
    assert solver.Solve(enc.m) == cp_model.OPTIMAL
    valued = round(solver.ObjectiveValue())
    assert valued - free["steps"][-1]["value"] >= 3
    assert valued >= proof["steps"][-1]["value"]


# =============================================================================================
# Lower bound
# =============================================================================================
@pytest.mark.parametrize("cell, cells_dir, sites", [
    ("nand2_t", CASES, 4),
    ("tg_t", CASES, 3),
    # 7 devices a row on 3 trails (2 breaks of 2 columns) and 2 side columns
    ("cfg_latch_1", ROOT / "cells", 13),
    # the tree at df64d8d: 10 devices a row on 5 trails (4 breaks)
    ("lutmux4_1", CASES / "lutmux4_1_ref", 20),
    # design study row c4: 14 devices a row on 1 trail and 2 side columns
    ("lutmux4_1", ROOT / "benches" / "tune" / "lutmux4_1" / "c4", 16),
    # design study row i15, the cell: its relaxation width in its proof's first step
    ("lutmux4_1", ROOT / "cells", 27),
])
def test_lower_bound(t, cell, cells_dir, sites):
    prob, _spec = _problem(t, cell, cells_dir)
    assert prob.lower_bound_sites() == sites


# =============================================================================================
# Budgets, bad input and outputs
# =============================================================================================
def test_budget_too_small_fails_and_writes_nothing(t, tmp_path):
    spec = (CASES / "nand2_t.toml").read_text().replace("budget_work = 200.0",
                                                        "budget_work = 0.001")
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "nand2_t.toml").write_text(spec)
    (cells / "nand2_t.cdl").write_text((CASES / "nand2_t.cdl").read_text())
    out = tmp_path / "out"
    with pytest.raises(run.PlaceError, match="work budget 0.001"):
        run.place("nand2_t", out=out, template=t, cells_dir=cells, log=_quiet, magic=False)
    assert not out.exists()


@pytest.mark.parametrize("cell, error, words", [
    ("nocell", run.PlaceError, "unknown cell"),
    ("nocdl", netlist.NetlistError, "schematic not found"),
    ("garbled", netlist.NetlistError, "not understood"),
    ("lvt_narrow", netlist.NetlistError, "no model"),
])
def test_bad_input_fails_clearly_and_writes_nothing(t, tmp_path, cell, error, words):
    with pytest.raises(error, match=words):
        run.place(cell, out=tmp_path, template=t, cells_dir=CASES, log=_quiet, magic=False)
    assert not any(tmp_path.rglob("*.*"))


def test_garbled_spec_fails(t, tmp_path):
    (tmp_path / "inv_t.cdl").write_text((CASES / "inv_t.cdl").read_text())
    (tmp_path / "inv_t.toml").write_text("cell = \"inv_t\"\npins = {\n")
    with pytest.raises(cellspec.CellSpecError, match="not valid TOML"):
        run.place("inv_t", out=tmp_path / "out", template=t, cells_dir=tmp_path, log=_quiet,
                  magic=False)


def test_unknown_place_key_is_refused(t, tmp_path):
    (tmp_path / "inv_t.cdl").write_text((CASES / "inv_t.cdl").read_text())
    spec = (CASES / "inv_t.toml").read_text().replace("seed = 1", "seed = 1, row_c = true")
    (tmp_path / "inv_t.toml").write_text(spec)
    with pytest.raises(model.ModelError, match="row_c"):
        _problem(t, "inv_t", tmp_path)


def test_template_naming_nokit_fails(tmp_path):
    text = tech.DEFAULT_TEMPLATE.read_text().replace('kit = "sky130A"', 'kit = "nokit"')
    path = tmp_path / "t.toml"
    path.write_text(text)
    with pytest.raises(tech.TemplateError, match="nokit"):
        run.place("inv_t", out=tmp_path / "o", template=tech.load(path), cells_dir=CASES,
                  log=_quiet, magic=False)


def test_unknown_solver_fails(t):
    prob, spec = _problem(t, "inv_t")
    with pytest.raises(run.PlaceError, match="unknown solver"):
        run.solve(prob, spec, solver="minisat", log=_quiet)


def test_out_never_touches_committed_views(t, tmp_path):
    committed = sorted(p for d in ("cells", "lef") for p in (ROOT / d).glob("*") if p.is_file())
    before = {p: hashlib.sha256(p.read_bytes()).hexdigest() for p in committed}
    run.place("inv_t", out=tmp_path, template=t, cells_dir=CASES, log=_quiet, magic=False)
    after = {p: hashlib.sha256(p.read_bytes()).hexdigest() for p in committed}
    assert before == after
    assert (tmp_path / "place" / "inv_t.json").is_file()
    assert (tmp_path / "mag" / "inv_t.mag").is_file()
    assert not (ROOT / "cells" / "inv_t.mag").exists()


def test_doglegs_never_cost_more(t):
    # A dogleg only adds ways to route, so with it the optimum is as narrow and as cheap.
    cell = netlist.read(CASES / "nand2_t.cdl", t, "nand2_t")
    spec = cellspec.read(CASES / "nand2_t.toml")
    plain = model.build(cell, spec, t)
    spec_dog = dict(spec, place=dict(spec["place"], doglegs=list(plain.routed_nets)))
    dog = model.build(cell, spec_dog, t)
    assert dog.doglegs and not plain.doglegs
    sol_plain, proof_plain = run.solve(plain, spec, log=_quiet)
    sol_dog, proof_dog = run.solve(dog, spec_dog, log=_quiet)
    assert sol_dog["width_sites"] == sol_plain["width_sites"]
    assert proof_dog["steps"][-1]["value"] <= proof_plain["steps"][-1]["value"]


def test_doglegs_only_for_listed_nets(t):
    prob, spec = _problem(t, "nand2_t")
    prob.doglegs = frozenset({"Y"})
    enc = cpsat.Encoding(prob, 4, routing=True)
    assert {n: len(trunks) for n, trunks in enc.trunks.items()} == \
        {n: 2 if n == "Y" else 1 for n in prob.routed_nets}


@pytest.mark.parametrize("value, words", [
    ("true", "place.doglegs is True; it lists the nets"),
    ('["Y", "Q"]', "place.doglegs names Q, not a routed net"),
    ('["VGND"]', "place.doglegs names VGND, not a routed net"),
])
def test_bad_doglegs_are_refused(t, tmp_path, value, words):
    (tmp_path / "nand2_t.cdl").write_text((CASES / "nand2_t.cdl").read_text())
    spec = (CASES / "nand2_t.toml").read_text().replace("seed = 1", f"seed = 1, doglegs = {value}")
    (tmp_path / "nand2_t.toml").write_text(spec)
    with pytest.raises(model.ModelError, match=re.escape(words)):
        _problem(t, "nand2_t", tmp_path)


def _relaxation_allows(prob, width, net, level_nm):
    """Whether the placement relaxation at `width` has a pad of `net` on `level_nm`."""
    enc = cpsat.Encoding(prob, width, routing=False)
    lv = prob.levels_nm.index(level_nm)
    enc.m.AddBoolOr([v for (g, _q, level), v in enc.padlev.items() if g == net and level == lv])
    _solver, status = enc.solve(20.0, 1)
    assert status in ("OPTIMAL", "INFEASIBLE")
    return status == "OPTIMAL"


def test_npc_band_limits_every_pad(t):
    # The 0.68 um pFET keeps the licons of the pads beside it at or under 2485 - 680 - 320 =
    # 1485, and the npc band, which runs the full width, keeps every pad of the cell at or
    # under 2485 - 680 - 90 - 100 - 85 = 1530. The P devices differ in width, so they stand a
    # break apart (6 sites), and the inverter's pad may sit two columns from the wide device,
    # where only npc.4 keeps it off 1700.
    prob, _spec = _problem(t, "npc_t")
    assert prob.cell_levels == {0, 1, 2, 3}
    assert _relaxation_allows(prob, 6, "A", 1530)
    assert not _relaxation_allows(prob, 6, "A", 1700)
    prob.cell_levels = set(range(len(prob.levels_nm)))
    assert _relaxation_allows(prob, 6, "A", 1700)


# =============================================================================================
# Solution hints
# =============================================================================================
def _hint_case(tmp_path, name, edit):
    """A hint case of tests/cases/place changed by `edit`, written under tmp_path."""
    sol = json.loads((CASES / name).read_text())
    edit(sol)
    path = tmp_path / name
    path.write_text(json.dumps(sol))
    return path


def _device(sol, name):
    return next(d for d in sol["devices"] if d["name"] == name)


@pytest.mark.parametrize("hint, words", [
    ("hint_garbled.json", "is not valid JSON"),
    ("hint_missing.json", "solution file not found"),          # no such case file
    ("hint_nand2_t.json", "a layout of nand2_t, not of inv_t"),
    ("hint_foreign_device.json", "devices[1] (XMP2) is not a device of inv_t"),
    ("hint_wrong_gate.json", "devices[1] (XMP) has gate 'B', the cell's device 'A'"),
    ("hint_column.json", "column 2, outside the gate columns 1 .. 1 at 3 sites"),
    ("hint_narrow.json", "2 sites wide, and the solver tries 3 to 15 sites"),
])
def test_bad_hint_fails_clearly_and_writes_nothing(t, tmp_path, hint, words):
    out = tmp_path / "out"
    with pytest.raises(run.PlaceError, match=re.escape(words)):
        run.place("inv_t", out=out, template=t, cells_dir=CASES, log=_quiet, magic=False,
                  hint=CASES / hint)
    assert not out.exists()


@pytest.mark.parametrize("edit, words", [
    # one past the widest width tried (3 + 12)
    (lambda s: s.update(width_sites=16), "16 sites wide, and the solver tries 3 to 15"),
    (lambda s: _device(s, "XMP").update(column=3), "outside 0 .. 2 (width 3 sites)"),
    (lambda s: _device(s, "XMP").update(column=0), "column 0, outside the gate columns"),
    (lambda s: _device(s, "XMP").update(flip=0), "has flip 0, which does not put VPWR"),
    (lambda s: _device(s, "XMP").update(right="VGND"), "joins VPWR and VGND"),
    (lambda s: s["devices"].pop(), "lacks the devices XMP"),
    (lambda s: s["devices"].append(dict(s["devices"][0])), "(XMN) is placed twice"),
    (lambda s: s["pads"][0].update(net="Y"), "pads[0] (Y) is not on a gate net"),
    (lambda s: s.update(width_sites=5, pads=[{"column": 3, "level": 1530, "net": "A",
                                              "gates": [1]}]),
     "reached from column 1, which is not its own or a neighbouring gate column"),
    (lambda s: s["li1"].append({"row": "a", "h": 3, "net": "Z"}), "li1[0] is on Z, not a routed"),
    (lambda s: s["pins"].append({"row": "a", "h": 3, "net": "VGND"}), "not a pin net"),
])
def test_hint_just_past_a_limit_is_refused(t, tmp_path, edit, words):
    prob, _spec = _problem(t, "inv_t")
    path = _hint_case(tmp_path, "hint_inv_t.json", edit)
    with pytest.raises(run.PlaceError, match=re.escape(words)):
        run.load_hint(path, prob, t)


def test_hint_at_the_widest_width_tried_is_taken(t, tmp_path):
    prob, _spec = _problem(t, "inv_t")
    path = _hint_case(tmp_path, "hint_inv_t.json", lambda s: s.update(width_sites=15))
    assert run.load_hint(path, prob, t).width == 15


def test_placement_hint_is_recorded_in_the_proof(t, tmp_path):
    sol = run.place("inv_t", out=tmp_path, template=t, cells_dir=CASES, log=_quiet,
                    magic=False, hint=CASES / "hint_inv_t.json")
    assert sol["proof"]["hint"] == {"file": "tests/cases/place/hint_inv_t.json",
                                    "width_sites": 3, "used": True}
    written = json.loads((tmp_path / "place" / "inv_t.json").read_text())
    assert written["proof"]["hint"]["file"] == "tests/cases/place/hint_inv_t.json"


def _steps(proof):
    return [{k: v for k, v in step.items() if k != "work"} for step in proof["steps"]]


@pytest.fixture(scope="module")
def solved(t):
    """(problem, spec, solution, proof) of a cell solved without a hint, once a module."""
    cache = {}

    def get(cell):
        if cell not in cache:
            prob, spec = _problem(t, cell)
            cache[cell] = (prob, spec, *run.solve(prob, spec, log=_quiet))
        return cache[cell]
    return get


@pytest.mark.parametrize("cell", ["nand2_t", "brk_t"])
def test_own_layout_as_hint_gives_the_same_width_and_cost(t, tmp_path, solved, cell):
    # brk_t's placement is infeasible at 4 and 5 sites, where its 6-site hint is not offered.
    prob, spec, sol, proof = solved(cell)
    path = tmp_path / f"{cell}.json"
    solution_io.dump_solution(dict(sol, proof=proof), path, t)
    hinted, hinted_proof = run.solve(prob, spec, log=_quiet, hint=run.load_hint(path, prob, t))
    assert hinted["width_sites"] == sol["width_sites"]
    assert _steps(hinted_proof) == _steps(proof)
    assert hinted_proof["hint"] == {"file": str(path), "width_sites": sol["width_sites"],
                                    "used": True}


def test_hint_of_a_solved_layout_fixes_a_whole_solution(solved):
    # Fixed to its hints, the joint model keeps the layout's cost, so every hinted value
    # agrees with the constraints.
    prob, _spec, sol, proof = solved("brk_t")
    enc = cpsat.Encoding(prob, sol["width_sites"], routing=True)
    assert enc.hint(sol) > 0
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.fix_variables_to_their_hinted_value = True
    solver.parameters.max_deterministic_time = 20.0
    assert solver.Solve(enc.m) == cp_model.OPTIMAL
    assert round(solver.ObjectiveValue()) == proof["steps"][-1]["value"]


def test_hint_wider_than_the_proof_is_not_used(t, tmp_path):
    prob, spec = _problem(t, "nand2_t")
    path = _hint_case(tmp_path, "hint_nand2_t.json", lambda s: s.update(width_sites=5))
    sol, proof = run.solve(prob, spec, log=_quiet, hint=run.load_hint(path, prob, t))
    assert sol["width_sites"] == 4
    assert proof["hint"]["used"] is False


def test_hint_of_another_cell_on_the_command_line(tmp_path, capsys):
    code = cli.main(["place", "lutmux4_1", "--hint", str(CASES / "hint_nand2_t.json"),
                     "--out", str(tmp_path)])
    assert code == 1
    assert "a layout of nand2_t, not of lutmux4_1" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())
