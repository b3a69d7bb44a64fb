# ---------------------------------------------------------------------------------------------
# test_split.py: the placement master and routing subproblems
# ---------------------------------------------------------------------------------------------
import copy
from pathlib import Path

import pytest

from omtix import tech
from omtix.place import cpsat, run, split, staged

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


def _bound_at(prob, sol):
    """The master's bound, per net, with the placement and pads of `sol` fixed."""
    master = split.Master(prob, sol["width_sites"])
    enc = master.enc
    devices = {d.name: d for d in prob.devices}
    for item in sol["devices"]:
        enc.m.Add(enc.p[devices[item["name"]].index, item["column"], item["flip"]] == 1)
    level = {y: lv for lv, y in enumerate(prob.levels_nm)}
    pads = {(p["net"], p["column"], level[p["level"]]) for p in sol["pads"]}
    for key, v in enc.padlev.items():
        enc.m.Add(v == int(key in pads))
    s, status = master.solve(20.0, 1)
    assert status == "OPTIMAL"
    return {n: s.Value(e) for n, e in master.bound.per_net.items()}


# =============================================================================================
# The bound against hand calculations
# =============================================================================================
def test_inverter_bound_by_hand(t):
    # Both devices in column 1 with Y on one side: Y has an N and a P stub in one half-column,
    # so its cells run from level 0 to 5 there. In 10 aF units: two stubs (25.6 aF, 3
    # each), two bridges (13.2 aF, 1 each), the four li1 levels between them (17.9 aF, 2 each)
    # and three row crossings, free as met1 with two mcons (an mcon counts 0, and the met1 is
    # in the cells) against three links (1 each): 6 + 2 + 8 + 0 = 16. A is one pad on one row
    # (25.6 aF, 3) and needs nothing else.
    prob, spec = run.problem_for("inv_t", t, CASES)
    sol, proof = run.solve(prob, spec, log=_quiet)
    sides = {"left" if d["left"] == "Y" else "right" for d in sol["devices"]}
    assert [d["column"] for d in sol["devices"]] == [1, 1] and len(sides) == 1
    assert [(p["net"], p["level"] in (1190, 1530)) for p in sol["pads"]] == [("A", True)]
    bound = _bound_at(prob, sol)
    assert bound == {"Y": 16, "A": 3}
    # the bound lies under the routed layout of the same placement
    assert sum(bound.values()) <= proof["steps"][-1]["value"]


def test_transmission_gate_bound_by_hand(t, monkeypatch):
    # Both devices held in column 2 with A on the left, routed at 5 sites without pin.access.
    # A and Y each have an N and a P stub in one half-column (16 each, as the inverter's Y). A
    # pad on one row (1190 or 1530) is 3, and one between two rows (48.9 aF) 5.
    prob, spec = run.problem_for("tg_t", t, CASES)
    monkeypatch.setattr(cpsat.Encoding, "_pin_access", lambda self: None)
    enc = cpsat.Encoding(prob, 5, routing=True, held=staged.Placement((2, 2), (0, 0), -1))
    s, status = enc.solve(20.0, spec["place"]["seed"])
    assert status == "OPTIMAL"
    sol = enc.extract(s)
    pad = {p["net"]: 3 if p["level"] in (1190, 1530) else 5 for p in sol["pads"]}
    assert sorted(pad) == ["G", "GB"]
    bound = _bound_at(prob, sol)
    assert bound == {"A": 16, "Y": 16, **pad}
    assert sum(bound.values()) <= round(s.ObjectiveValue())


# =============================================================================================
# The split against the joint model
# =============================================================================================
# tg_t is left out since pin.access moved it to 5 sites, where the joint model's proof takes
# about 850 units, and brk_t because its split takes about 190 s; both are over the unit row.
@pytest.mark.parametrize("cell", ["inv_t", "nand2_t", "wide_ok_t", "nand3_t"])
def test_split_matches_joint(t, cell):
    prob, spec = run.problem_for(cell, t, CASES)
    joint, joint_proof = run.solve(prob, spec, log=_quiet)
    sol, proof = run.solve(prob, _with(spec, method="split"), log=_quiet)
    assert sol["width_sites"] == joint["width_sites"]
    assert proof["method"] == "split" and joint_proof["method"] == "joint"
    assert proof["steps"][-1]["model"] == "split"
    assert proof["steps"][-1]["status"] == "OPTIMAL"
    assert proof["steps"][-1]["value"] == joint_proof["steps"][-1]["value"]
    assert proof["steps"][-1]["rounds"] >= 1


def test_split_budget_one_step_short(t):
    prob, spec = run.problem_for("nand2_t", t, CASES)
    _sol, proof = run.solve(prob, _with(spec, method="split"), log=_quiet)
    short = _with(spec, method="split", budget_work=proof["work_total"] - 0.01)
    with pytest.raises(run.PlaceError, match="not proved by the split|budget"):
        run.solve(prob, short, log=_quiet)


def test_unknown_method(t):
    prob, spec = run.problem_for("inv_t", t, CASES)
    with pytest.raises(run.PlaceError, match="place.method is 'benders'"):
        run.solve(prob, _with(spec, method="benders"), log=_quiet)


def test_split_refuses_hint(t):
    prob, spec = run.problem_for("inv_t", t, CASES)
    hint = run.load_hint(CASES / "hint_inv_t.json", prob, t)
    with pytest.raises(run.PlaceError, match="hint serves the joint model only"):
        run.solve(prob, _with(spec, method="split"), log=_quiet, hint=hint)
