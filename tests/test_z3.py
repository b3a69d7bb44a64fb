# ---------------------------------------------------------------------------------------------
# test_z3.py: the Z3 encoding (--solver z3) against CP-SAT, its limits and its refusals
# ---------------------------------------------------------------------------------------------
import re
from pathlib import Path

import pytest
from ortools.sat.python import cp_model

from omtix import tech
from omtix.place import cpsat, run, smt

CASES = Path(__file__).parent / "cases" / "place"


@pytest.fixture(scope="module")
def t():
    return tech.load()


def _quiet(*_):
    pass


def _cell_copy(tmp_path, cell, edit=lambda text: text):
    """The test cell's schematic and spec under tmp_path/cells, the spec changed by `edit`."""
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / f"{cell}.cdl").write_text((CASES / f"{cell}.cdl").read_text())
    (cells / f"{cell}.toml").write_text(edit((CASES / f"{cell}.toml").read_text()))
    return cells


def _set_rlimit(value):
    return lambda text: re.sub(r"z3_rlimit = \d+", f"z3_rlimit = {value}", text)


@pytest.fixture(scope="module")
def both(t):
    """(CP-SAT solution and proof, Z3 solution and proof) of a test cell, once a module."""
    cache = {}

    def get(cell):
        if cell not in cache:
            prob, spec = run.problem_for(cell, t, CASES)
            cache[cell] = (run.solve(prob, spec, solver="cpsat", log=_quiet),
                           run.solve(prob, spec, solver="z3", log=_quiet))
        return cache[cell]
    return get


# =============================================================================================
# The same width and cost as CP-SAT, and a layout that the checker passes
# =============================================================================================
@pytest.mark.parametrize("cell", ["inv_t", "nand2_t", "brk_t"])
def test_z3_proves_the_width_and_cost_of_cpsat(t, both, cell):
    (cp_sol, cp_proof), (z_sol, z_proof) = both(cell)
    assert z_sol["width_sites"] == cp_sol["width_sites"]
    assert z_proof["value"] == cp_proof["steps"][-1]["value"]
    assert z_sol["solver"] == z_proof["solver"] == "z3"
    # The proof: every width below is unsat (placement or joint), the width is sat, and the
    # last step is the bound one under the cost, unsat.
    width = z_sol["width_sites"]
    for w in range(z_proof["lower_bound_sites"], width):
        assert [s["status"] for s in z_proof["steps"] if s["width_sites"] == w][-1] == "unsat"
    last = z_proof["steps"][-1]
    assert (last["width_sites"], last["model"], last["status"], last["bound"]) == \
        (width, "joint", "unsat", z_proof["value"] - 1)
    found = [s for s in z_proof["steps"] if s["status"] == "sat" and s["model"] == "joint"]
    assert found[-1]["value"] == z_proof["value"]
    assert z_proof["rlimit_total"] >= sum(s["rlimit"] for s in z_proof["steps"])
    assert z_proof["rlimit_total"] <= z_proof["z3_rlimit"]
    sol = dict(z_sol, proof=z_proof)
    run.checked_rects(sol, t, run.problem_for(cell, t, CASES)[0].pin_nets)


def test_transmission_gate_widths_below_are_unsat(t):
    # At 3 and 4 sites the placement relaxation allows tg_t, and the joint model is unsat
    # (test_place.test_transmission_gate_split_column): Z3 proves the same steps.
    prob, spec = run.problem_for("tg_t", t, CASES)
    seed = spec["place"]["seed"]
    for width in (3, 4):
        for routing, want in ((False, "sat"), (True, "unsat")):
            enc = cpsat.Encoding(prob, width, routing=routing)
            z = smt.Model(enc.m.Proto(), seed)
            status, _used, _reason = z.check(spec["place"]["z3_rlimit"])
            assert status == want, (width, routing)


def test_z3_run_is_repeatable(t, both):
    prob, spec = run.problem_for("inv_t", t, CASES)
    _cp, (sol, proof) = both("inv_t")
    again, again_proof = run.solve(prob, spec, solver="z3", log=_quiet)
    assert again_proof == proof and again == sol


def test_z3_place_writes_checked_views(t, tmp_path):
    sol = run.place("inv_t", solver="z3", out=tmp_path, template=t, cells_dir=CASES,
                    log=_quiet, magic=False)
    assert sol["proof"]["solver"] == "z3"
    assert (tmp_path / "place" / "inv_t.json").is_file()
    assert (tmp_path / "mag" / "inv_t.mag").is_file()


# =============================================================================================
# Limits and refusals: a clear message, nothing written
# =============================================================================================
@pytest.mark.parametrize("rlimit, words", [
    # spent by taking in the first model, before any check
    (1, "Z3 rlimit 1 spent before placement at 4 sites"),
    # the layouts are found, and the last bound is not proved (the proof takes 1628296)
    (1000000, "Z3 rlimit 1000000 spent at 4 sites, joint, cost <= "),
])
def test_rlimit_too_small_fails_and_writes_nothing(t, tmp_path, rlimit, words):
    cells = _cell_copy(tmp_path, "nand2_t", _set_rlimit(rlimit))
    out = tmp_path / "out"
    out.mkdir()
    with pytest.raises(run.PlaceError, match=re.escape(words)) as exc:
        run.place("nand2_t", solver="z3", out=out, template=t, cells_dir=cells, log=_quiet,
                  magic=False)
    assert "nothing written" in str(exc.value)
    assert not any(out.iterdir())


@pytest.mark.parametrize("edit, words", [
    (lambda text: re.sub(r", z3_rlimit = \d+", "", text),
     "--solver z3 needs [place] z3_rlimit in the cell spec"),
    (_set_rlimit(2 ** 32), "z3_rlimit is 4294967296; it must be a whole count from 1 to "
                           "4294967295"),
    (lambda text: re.sub(r"z3_rlimit = \d+", "z3_rlimit = 1e6", text),
     "z3_rlimit is 1000000.0; it must be a whole count"),
])
def test_bad_z3_rlimit_fails_clearly_and_writes_nothing(t, tmp_path, edit, words):
    cells = _cell_copy(tmp_path, "inv_t", edit)
    out = tmp_path / "out"
    out.mkdir()
    with pytest.raises(run.PlaceError, match=re.escape(words)):
        run.place("inv_t", solver="z3", out=out, template=t, cells_dir=cells, log=_quiet,
                  magic=False)
    assert not any(out.iterdir())


def test_hint_is_refused_with_z3(t):
    prob, spec = run.problem_for("inv_t", t, CASES)
    hint = run.load_hint(CASES / "hint_inv_t.json", prob, t)
    with pytest.raises(run.PlaceError, match="a hint serves CP-SAT only"):
        run.solve(prob, spec, solver="z3", log=_quiet, hint=hint)


# =============================================================================================
# The translation
# =============================================================================================
def test_untranslated_constraint_kind_is_named():
    m = cp_model.CpModel()
    x = [m.NewIntVar(0, 3, f"x{i}") for i in range(3)]
    m.AddBoolOr([m.NewBoolVar("b")])
    m.AddAllDifferent(x)
    with pytest.raises(smt.TranslationError, match="constraint 1 is all_diff"):
        smt.Model(m.Proto(), 1)
    m = cp_model.CpModel()
    y = m.NewIntVar(0, 3, "y")
    m.AddMultiplicationEquality(y, [y, y])
    with pytest.raises(smt.TranslationError, match="constraint 0 is int_prod"):
        smt.Model(m.Proto(), 1)


def _small_model(objective):
    """Negated literals, negative coefficients, enforcement, a domain with a hole, an integer
    sum, at-most-one and exactly-one, and with `objective` an offset in the objective."""
    m = cp_model.CpModel()
    b = [m.NewBoolVar(f"b{i}") for i in range(6)]
    k = m.NewIntVar(0, 5, "k")
    m.AddBoolOr([b[0], b[1].Not(), b[2]])
    m.AddBoolAnd([b[3], b[4].Not()]).OnlyEnforceIf(b[5])
    m.AddAtMostOne([b[0], b[1], b[2].Not()])
    m.AddExactlyOne([b[3], b[4], b[5]])
    m.AddLinearExpressionInDomain(3 * b[0] - 2 * b[1] + b[2],
                                  cp_model.Domain.FromValues([-2, 1, 3]))
    m.Add(k >= 2 + b[0] + b[3]).OnlyEnforceIf(b[2])
    m.Add(k <= 3)
    if objective:
        m.Minimize(5 * b[0] + 3 * b[1] + 7 * b[2] + 2 * b[3] + 4 * b[4] + b[5] + 11)
    return m, b + [k]


def test_translation_has_the_solutions_of_a_small_model():
    import z3
    m, xs = _small_model(objective=False)
    found = set()

    class Collect(cp_model.CpSolverSolutionCallback):
        def on_solution_callback(self):
            found.add(tuple(self.Value(x) for x in xs))

    s = cp_model.CpSolver()
    s.parameters.num_workers = 1
    s.parameters.enumerate_all_solutions = True
    assert s.Solve(m, Collect()) == cp_model.OPTIMAL
    z = smt.Model(m.Proto(), 1)
    models = set()
    while z.check(10 ** 6)[0] == "sat":
        values = [z.model.eval(x, model_completion=True) for x in z.vars]
        models.add(tuple(int(z3.is_true(v)) if z3.is_bool(x) else v.as_long()
                         for x, v in zip(z.vars, values)))
        z.solver.add(z3.Or([x != v for x, v in zip(z.vars, values)]))
    assert models == found and len(found) > 1


def test_translation_keeps_the_optimum_of_a_small_model():
    # Z3's descending search ends at CP-SAT's optimum, the objective's offset included.
    m, _xs = _small_model(objective=True)
    s = cp_model.CpSolver()
    s.parameters.num_workers = 1
    assert s.Solve(m) == cp_model.OPTIMAL
    z = smt.Model(m.Proto(), 1)
    assert z.check(10 ** 6)[0] == "sat"
    while True:
        best = z.cost()
        z.bound(best - 1)
        if z.check(10 ** 6)[0] == "unsat":
            break
    assert best == round(s.ObjectiveValue())


def test_z3_model_is_a_solution_of_the_cpsat_model(t):
    # Every variable of a Z3 model of nand2_t's joint model at 4 sites, fixed in CP-SAT, is a
    # solution of the same cost: the translation allows nothing that the proto forbids. The
    # first model is dearer than the optimum (38), so the fixed values, not CP-SAT's own
    # search, set the cost.
    import z3
    from omtix.place import cpsat
    prob, _spec = run.problem_for("nand2_t", t, CASES)
    enc = cpsat.Encoding(prob, 4, routing=True)
    z = smt.Model(enc.m.Proto(), 1)
    assert z.check(10 ** 7)[0] == "sat"
    for i, x in enumerate(z.vars):
        value = z.model.eval(x, model_completion=True)
        enc.m.Proto().solution_hint.vars.append(i)
        enc.m.Proto().solution_hint.values.append(
            int(z3.is_true(value)) if z3.is_bool(x) else value.as_long())
    s = cp_model.CpSolver()
    s.parameters.num_workers = 1
    s.parameters.fix_variables_to_their_hinted_value = True
    s.parameters.max_deterministic_time = 20.0
    assert s.Solve(enc.m) == cp_model.OPTIMAL
    assert round(s.ObjectiveValue()) == z.cost() > 38
