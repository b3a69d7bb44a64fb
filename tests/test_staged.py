# ---------------------------------------------------------------------------------------------
# test_staged.py: the staged proof against the joint model, its list and its records
# ---------------------------------------------------------------------------------------------
import copy
import json
import tomllib
from pathlib import Path

import pytest

from omtix import tech
from omtix.place import cpsat, record, run, solution_io, staged

CASES = Path(__file__).parent / "cases" / "place"


@pytest.fixture(scope="module")
def t():
    return tech.load()


def _quiet(*_):
    pass


def _with(spec, **place):
    spec = copy.deepcopy(spec)
    spec["place"].update(place)
    return spec


def _staged(t, cell, **place):
    prob, spec = run.problem_for(cell, t, CASES)
    return prob, _with(spec, method="staged", **place)


@pytest.fixture(scope="module")
def proved(t):
    """(problem, spec, solution, proof) of a test cell by the staged method, once a module."""
    cache = {}

    def get(cell):
        if cell not in cache:
            prob, spec = _staged(t, cell)
            cache[cell] = (prob, spec, *run.solve(prob, spec, log=_quiet))
        return cache[cell]
    return get


# =============================================================================================
# The staged method against the joint model
# =============================================================================================
@pytest.mark.parametrize("cell", ["inv_t", "nand2_t", "brk_t"])
def test_staged_matches_joint(t, proved, cell):
    # Each cell has few placements, and the joint model proves its optimum, so the least
    # capacitance over the first K placements is the joint optimum.
    prob, spec = run.problem_for(cell, t, CASES)
    joint, joint_proof = run.solve(prob, spec, log=_quiet)
    _prob, _spec, sol, proof = proved(cell)
    assert sol["width_sites"] == joint["width_sites"] == proof["width_sites"]
    assert proof["value"] == joint_proof["steps"][-1]["value"]
    assert proof["method"] == "staged" and proof["placements_k"] == 2
    rects = run.checked_rects(dict(sol, proof=proof), t, prob.pin_nets)
    assert rects


def test_staged_on_the_transmission_gate(t, proved):
    # The costs are not compared: with pin.access the joint model proves 3 and 4 sites
    # infeasible (test_place) but leaves its least capacitance at 5 sites FEASIBLE after the
    # cell's 200 units. The widths agree, and the joint model's bound after 5 units lies under
    # the staged cost.
    prob, spec = run.problem_for("tg_t", t, CASES)
    _prob, _spec, sol, proof = proved("tg_t")
    assert sol["width_sites"] == 5
    enc = cpsat.Encoding(prob, 5, routing=True)
    s, status = enc.solve(5.0, spec["place"]["seed"])
    assert status in ("FEASIBLE", "OPTIMAL")
    assert s.BestObjectiveBound() <= proof["value"]


def test_record_names_every_step(proved):
    _prob, _spec, _sol, proof = proved("nand2_t")
    kinds = [step["step"] for step in proof["steps"]]
    assert kinds == ["width", "placements", "routing", "routing", "committed routing"]
    assert all(step["status"] == "OPTIMAL" for step in proof["steps"] if "status" in step)
    assert [p["rank"] for p in proof["placements"]] == [1, 2]
    bounds = [p["bound"] for p in proof["placements"]]
    assert bounds == sorted(bounds)
    # every placement's bound lies under its own routed cost
    assert all(p["bound"] <= p["cost"] for p in proof["placements"])
    assert proof["value"] == min(p["cost"] for p in proof["placements"])
    assert proof["work_total"] == pytest.approx(sum(step["work"] for step in proof["steps"]),
                                                abs=0.01)
    assert proof["gap_sites"] == 0


def test_none_of_the_first_placements_routes(t, proved):
    # tg_t at 3 and 4 sites: the relaxation has placements (its split column), and none routes
    # (at 4 sites for pin.access), so every batch is routed INFEASIBLE until the relaxation
    # runs out and the width grows.
    _prob, _spec, sol, proof = proved("tg_t")
    at_three = [p for p in proof["placements"] if p["width_sites"] == 3]
    assert len(at_three) >= 2
    assert all(p["status"] == "INFEASIBLE" and "cost" not in p for p in at_three)
    for width in (3, 4):
        assert {"step": "widen", "width_sites": width,
                "reason": "no placement of the relaxation routes"} in proof["steps"]
    assert (proof["relaxation_width_sites"], sol["width_sites"], proof["gap_sites"]) == (3, 5, 2)


# =============================================================================================
# The list of placements
# =============================================================================================
def _placement(columns, bound):
    return staged.Placement(tuple(columns), (0,) * len(columns), bound)


class _Feed(staged.Placements):
    """Placements handed out in a given order, in place of the solver's."""

    def __init__(self, found):
        self.found = list(found)
        self.ready, self.level, self.exhausted = [], [], False
        self.solves, self.work = 0, 0.0

    def _next(self, budget, seed):
        self.solves += 1
        return self.found.pop(0) if self.found else None


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_equal_bounds_come_out_in_column_order(order):
    tied = [_placement([1, 3], 7), _placement([1, 4], 7)]
    feed = _Feed([tied[i] for i in order] + [_placement([2, 3], 9)])
    assert feed.take(2, None, 1) == tied
    assert feed.take(2, None, 1) == [_placement([2, 3], 9)]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_unequal_bounds_come_out_in_bound_order(order):
    # The solver returns bounds in order; a greater column vector of lesser bound comes first.
    pair = [_placement([4, 5], 6), _placement([1, 2], 8)]
    feed = _Feed(pair)
    assert feed.take(1, None, 1) == [pair[0]]
    assert feed.take(1, None, 1) == [pair[1]]
    assert sorted([pair[i] for i in order], key=staged.Placement.order) == pair


def test_a_bound_is_handed_out_only_when_complete():
    # Two placements of bound 7 and K = 1: the first is handed out only after the solver has
    # shown the next bound, so a third tie found later can't come before it.
    feed = _Feed([_placement([2, 3], 7), _placement([1, 3], 7), _placement([1, 2], 8)])
    assert feed.take(1, None, 1) == [_placement([1, 3], 7)]
    assert feed.solves == 3


def test_k_larger_than_the_placements_that_exist(t):
    # inv_t at 3 sites: one gate column, so the two devices stand in column 1, each flipped or
    # not: 4 placements.
    prob, _spec = _staged(t, "inv_t")
    placements = staged.Placements(prob, 3)
    budget = staged.Budget(50.0)
    batch = placements.take(10, budget, 1)
    assert len(batch) == 4 and placements.exhausted
    assert len({(p.columns, p.flips) for p in batch}) == 4
    assert [p.order() for p in batch] == sorted(p.order() for p in batch)
    assert placements.take(10, budget, 1) == []


def test_identical_devices_are_placed_once(t):
    # Two parallel nFETs of one size and nets trade places without changing the layout, so
    # only one of the two orders is a placement.
    from omtix.place import model
    prob, _spec = _staged(t, "nand2_t")
    assert model.identical_groups(prob.devices) == []
    twin = copy.deepcopy(prob)
    first = twin.devices[0]
    twin.devices.append(model.PDevice(len(twin.devices), "XTWIN", first.row, first.gate,
                                      first.b, first.a, first.w_nm, first.vt, first.model,
                                      first.l_nm))
    assert [[d.name for d in g] for g in model.identical_groups(twin.devices)] == \
        [[first.name, "XTWIN"]]


# =============================================================================================
# Limits and refusals
# =============================================================================================
@pytest.mark.parametrize("count, words", [
    (1, "place.placements is 1; it must be a whole number of at least 2"),
    (2.0, "place.placements is 2.0"),
    (None, "needs [place] placements"),
])
def test_k_below_two_or_missing_is_refused(t, count, words):
    prob, spec = _staged(t, "inv_t")
    if count is None:
        del spec["place"]["placements"]
    else:
        spec["place"]["placements"] = count
    with pytest.raises(run.PlaceError, match=words.replace("[", r"\[").replace("]", r"\]")):
        run.solve(prob, spec, log=_quiet)


def test_budget_one_step_short_fails_and_writes_nothing(t, tmp_path, proved):
    _prob, _spec, _sol, proof = proved("nand2_t")
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "nand2_t.cdl").write_text((CASES / "nand2_t.cdl").read_text())
    text = (CASES / "nand2_t.toml").read_text().replace('method = "joint"', 'method = "staged"')
    text = text.replace("budget_work = 200.0", f"budget_work = {proof['work_total'] - 0.01}")
    (cells / "nand2_t.toml").write_text(text)
    out = tmp_path / "out"
    with pytest.raises(run.PlaceError, match="nothing written"):
        run.place("nand2_t", out=out, template=t, cells_dir=cells, log=_quiet, magic=False)
    assert not out.exists()


def test_staged_refuses_hint(t):
    prob, spec = _staged(t, "inv_t")
    hint = run.load_hint(CASES / "hint_inv_t.json", prob, t)
    with pytest.raises(run.PlaceError, match="hint serves the joint model only"):
        run.solve(prob, spec, log=_quiet, hint=hint)


# =============================================================================================
# The record in the cell spec and the committed layout proved again
# =============================================================================================
@pytest.fixture(scope="module")
def proved_sources(t, tmp_path_factory):
    """nand2_t proved by `omtix prove` into a copy of its sources, once a module."""
    root = tmp_path_factory.mktemp("prove")
    cells = root / "cells"
    cells.mkdir()
    (cells / "nand2_t.cdl").write_text((CASES / "nand2_t.cdl").read_text())
    text = (CASES / "nand2_t.toml").read_text().replace('method = "joint"', 'method = "staged"')
    (cells / "nand2_t.toml").write_text(text)
    sol, _z3 = run.prove("nand2_t", template=t, cells_dir=cells, out=root / "out",
                         z3_out=root / "z3", log=_quiet, magic=False)
    return cells, sol


@pytest.fixture()
def committed(proved_sources, tmp_path):
    """A copy of the proved sources for one test: (cells folder, solution)."""
    cells, sol = proved_sources
    copy_dir = tmp_path / "cells"
    copy_dir.mkdir()
    for path in cells.iterdir():
        (copy_dir / path.name).write_text(path.read_text())
    return copy_dir, copy.deepcopy(sol)


def test_prove_keeps_the_record_in_the_cell_spec(committed):
    cells, sol = committed
    spec = tomllib.loads((cells / "nand2_t.toml").read_text())
    assert spec["proof"] == sol["proof"]
    assert spec["proof_z3"]["value"] == sol["proof"]["value"]
    assert spec["proof_z3"]["method"] == "staged"
    written = json.loads((cells / "nand2_t.json").read_text())
    assert written["proof"] == sol["proof"]
    assert spec["place"]["method"] == "staged"


def test_committed_routing_is_the_same_layout(t, committed, tmp_path):
    cells, sol = committed
    again = run.place("nand2_t", out=tmp_path / "again", template=t, cells_dir=cells,
                      log=_quiet, magic=False, committed=True)
    keys = ("width_sites", "devices", "pads", "li1", "bridges", "links", "met1", "mcons", "pins")
    assert {k: again[k] for k in keys} == {k: sol[k] for k in keys}
    assert again["proof"] == sol["proof"]


def _edit_record(cells, edit):
    path = cells / "nand2_t.toml"
    spec = tomllib.loads(path.read_text())
    tables = {"proof": spec["proof"], "proof_z3": spec["proof_z3"]}
    edit(tables["proof"])
    record.write(path, tables)


@pytest.mark.parametrize("edit, words", [
    (lambda p: p.update(value=p["value"] - 1), "differs from the cell spec's"),
    (lambda p: p.update(seed=2), "differs from the cell spec's"),
])
def test_record_that_differs_from_the_solution_fails(t, committed, tmp_path, edit, words):
    cells, _sol = committed
    _edit_record(cells, edit)
    with pytest.raises(run.PlaceError, match=words):
        run.place("nand2_t", out=tmp_path / "again", template=t, cells_dir=cells, log=_quiet,
                  magic=False, committed=True)
    assert not (tmp_path / "again").exists()


@pytest.mark.parametrize("margin", [-0.01, 0.01])
def test_recheck_cap_just_past_and_at_its_limit(t, committed, tmp_path, margin):
    # The cap is 1.5 times the recorded work of step 1 and the committed routing. The routing
    # work recorded so that the cap lies 0.01 under what the recheck spends must fail, and
    # 0.01 over it must pass.
    cells, sol = committed
    proof = sol["proof"]
    width = sum(step["work"] for step in proof["steps"] if step["step"] == "width")
    spends = width + proof["committed_routing_work"]

    def recorded(p):
        p["committed_routing_work"] = round((spends + margin) / 1.5 - width, 4)
    _edit_record(cells, recorded)
    path = cells / "nand2_t.json"
    written = json.loads(path.read_text())
    recorded(written["proof"])
    solution_io.dump_solution(written, path, t)
    again = lambda: run.place("nand2_t", out=tmp_path / "again", template=t, cells_dir=cells,
                              log=_quiet, magic=False, committed=True)
    if margin < 0:
        with pytest.raises(run.PlaceError, match="work cap|within the work budget"):
            again()
    else:
        assert again()["proof"]["value"] == proof["value"]


def test_recheck_without_a_record_fails(t, tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    for suffix in (".cdl", ".toml"):
        (cells / f"nand2_t{suffix}").write_text((CASES / f"nand2_t{suffix}").read_text())
    (cells / "nand2_t.json").write_text((CASES / "hint_nand2_t.json").read_text())
    with pytest.raises(run.PlaceError, match=r"no \[proof\] of the staged method"):
        run.place("nand2_t", out=tmp_path / "o", template=t, cells_dir=cells, log=_quiet,
                  magic=False, committed=True)


def test_z3_cost_that_differs_fails(t, committed, tmp_path):
    cells, _sol = committed
    path = cells / "nand2_t.json"
    written = json.loads(path.read_text())
    written["proof"]["value"] += 1
    solution_io.dump_solution(written, path, t)
    with pytest.raises(run.PlaceError, match="Z3 routes the committed placement at"):
        run.place("nand2_t", solver="z3", out=tmp_path / "z", template=t, cells_dir=cells,
                  log=_quiet, magic=False)


def test_record_round_trip():
    tables = {"proof": {"method": "staged", "value": 38, "work": 0.233, "ok": True,
                        "devices": {"XMN1": [1, 0], "X M": [2, 1]},
                        "steps": [{"step": "width", "work": 0.0},
                                  {"step": "routing", "name": "a \"b\""}],
                        "empty": []}}
    assert tomllib.loads(record.render(tables)) == tables


@pytest.mark.parametrize("value", [float("nan"), {1, 2}, None])
def test_record_refuses_what_toml_cannot_hold(value):
    with pytest.raises(record.RecordError):
        record.render({"proof": {"x": value}})


def test_record_part_is_replaced(tmp_path):
    path = tmp_path / "c.toml"
    path.write_text('cell = "c"\n')
    record.write(path, {"proof": {"value": 1}})
    record.write(path, {"proof": {"value": 2}})
    text = path.read_text()
    assert text.count(record.TITLE) == 1
    assert tomllib.loads(text) == {"cell": "c", "proof": {"value": 2}}


# =============================================================================================
# The committed placement in place of step 2
# =============================================================================================
def test_committed_placement_takes_the_place_of_the_list(t, committed):
    cells, sol = committed
    path = cells / "nand2_t.toml"
    path.write_text(path.read_text().replace('method = "staged"',
                                             'method = "staged", placement = "committed"', 1))
    prob, spec = run.problem_for("nand2_t", t, cells)
    again, proof = run.solve(prob, spec, log=_quiet, committed=sol)
    assert proof["claim"].startswith("least capacitance of the committed placement")
    assert [step["step"] for step in proof["steps"]] == \
        ["width", "placements", "routing", "committed routing"]
    assert proof["steps"][1]["source"] == "committed solution"
    assert proof["devices"] == sol["proof"]["devices"]
    assert proof["value"] == sol["proof"]["value"]


def test_committed_placement_without_a_solution_fails(t):
    prob, spec = _staged(t, "nand2_t", placement="committed")
    with pytest.raises(run.PlaceError, match="there is no committed solution"):
        run.solve(prob, spec, log=_quiet)


def test_unknown_placement_source_fails(t):
    prob, spec = _staged(t, "nand2_t", placement="reference")
    with pytest.raises(run.PlaceError, match="place.placement is 'reference'"):
        run.solve(prob, spec, log=_quiet)


# =============================================================================================
# The span rule
# =============================================================================================
def _outside_span(sol, margin):
    """Wiring of a solution beyond its net's terminal span plus `margin` half-columns."""
    terminals = {}
    for d in sol["devices"]:
        for net, edge in ((d["left"], d["column"]), (d["right"], d["column"] + 1)):
            terminals.setdefault(net, []).append(2 * edge)
    for p in sol["pads"]:
        terminals.setdefault(p["net"], []).extend(range(2 * p["column"], 2 * p["column"] + 3))
    out = []
    for key in ("li1", "met1", "mcons"):
        for item in sol[key]:
            hs = terminals[item["net"]]
            if not min(hs) - margin <= item["h"] <= max(hs) + margin:
                out.append((key, item["net"], item["h"]))
    return out


@pytest.mark.parametrize("method", ["staged", "joint"])
def test_wiring_keeps_within_the_span(t, method):
    prob, spec = run.problem_for("brk_t", t, CASES)
    prob.span_margin = 1
    sol, _proof = run.solve(prob, _with(spec, method=method), log=_quiet)
    assert _outside_span(sol, 1) == []


def test_a_wire_one_past_the_span_is_found():
    sol = {"devices": [{"left": "A", "right": "Y", "column": 1}], "pads": [],
           "li1": [{"row": "b", "h": 4, "net": "A"}, {"row": "a", "h": 5, "net": "Y"}],
           "met1": [], "mcons": []}
    assert _outside_span(sol, 2) == []
    assert _outside_span(sol, 1) == [("li1", "A", 4)]


@pytest.mark.parametrize("value", ["0", "1.5", '"2"'])
def test_bad_span_margin_is_refused(t, tmp_path, value):
    (tmp_path / "inv_t.cdl").write_text((CASES / "inv_t.cdl").read_text())
    spec = (CASES / "inv_t.toml").read_text().replace("seed = 1", f"seed = 1, span_margin = {value}")
    (tmp_path / "inv_t.toml").write_text(spec)
    from omtix.place import model
    with pytest.raises(model.ModelError, match="place.span_margin is"):
        run.problem_for("inv_t", t, tmp_path)
