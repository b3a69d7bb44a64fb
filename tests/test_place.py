"""The placer: widths against hand calculations, budgets, bad input, and --out (DR-1, DR-8)."""
import hashlib
import json
from pathlib import Path

import pytest

from omtix import netlist, tech
from omtix.place import model, run

CASES = Path(__file__).parent / "cases" / "place"
ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def t():
    return tech.load()


def _quiet(*_):
    pass


def test_inverter_width_by_hand(t, tmp_path):
    # One N and one P device share a gate column; the side columns hold no gate: 3 sites. The pad
    # covers row-B nodes 2..4, so Y's P stub takes an mcon and a branch; its N stub bridges to row
    # A, where the pin sits at h = 3. Nothing is narrower than 3 sites.
    sol = run.place("inv_t", out=tmp_path, template=t, cells_dir=CASES, log=_quiet, magic=False)
    assert sol["width_sites"] == 3
    steps = sol["proof"]["steps"]
    assert steps[0]["status"] == "OPTIMAL" and steps[0]["width_sites"] == 3
    assert (tmp_path / "place" / "inv_t.json").is_file()
    assert (tmp_path / "mag" / "inv_t.mag").is_file()


def test_two_stack_width_by_hand(t, tmp_path):
    # Gates A and B in neighbouring columns (the N stack shares N1, the P pair shares Y): their
    # pads can't be neighbours (poly.2), so one pad moves to a gate-free column, and pads never sit
    # in the side columns: 4 sites can't hold it (proved by the placement relaxation), 5 can.
    sol = run.place("nand2_t", out=tmp_path, template=t, cells_dir=CASES, log=_quiet,
                    magic=False)
    steps = sol["proof"]["steps"]
    assert steps[0] == {"width_sites": 4, "model": "placement", "status": "INFEASIBLE",
                        "work": steps[0]["work"]}
    assert sol["width_sites"] == 5


def test_budget_too_small_fails_and_writes_nothing(t, tmp_path, monkeypatch):
    spec = (CASES / "nand2_t.toml").read_text().replace("budget_work = 200.0",
                                                        "budget_work = 0.001")
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "nand2_t.toml").write_text(spec)
    (cells / "nand2_t.cdl").write_text((CASES / "nand2_t.cdl").read_text())
    out = tmp_path / "out"
    with pytest.raises(run.PlaceError, match="budget"):
        run.place("nand2_t", out=out, template=t, cells_dir=cells, log=_quiet, magic=False)
    assert not out.exists() or not any(out.rglob("*.*"))


def test_out_never_touches_committed_views(t, tmp_path):
    committed = sorted(p for d in ("cells", "lef") for p in (ROOT / d).glob("*")
                       if p.is_file())
    before = {p: hashlib.sha256(p.read_bytes()).hexdigest() for p in committed}
    run.place("inv_t", out=tmp_path, template=t, cells_dir=CASES, log=_quiet, magic=False)
    after = {p: hashlib.sha256(p.read_bytes()).hexdigest() for p in committed}
    assert before == after
    assert not (ROOT / "cells" / "inv_t.mag").exists()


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


def test_template_naming_nokit_fails(tmp_path):
    text = tech.DEFAULT_TEMPLATE.read_text().replace('kit = "sky130A"', 'kit = "nokit"')
    p = tmp_path / "t.toml"
    p.write_text(text)
    with pytest.raises(tech.TemplateError, match="nokit"):
        run.place("inv_t", out=tmp_path / "o", template=tech.load(p), cells_dir=CASES,
                  log=_quiet, magic=False)


def test_lower_bound_counts_trails(t):
    cell = netlist.read(CASES / "nand2_t.cdl", t, "nand2_t")
    from omtix import cellspec
    prob = model.build(cell, cellspec.read(CASES / "nand2_t.toml"), t)
    assert prob.lower_bound_sites() == 4      # two devices a row, one trail each, two sides


def test_doglegs_never_cost_more(t):
    # A dogleg only adds ways to route, so with it the optimum is as narrow and as cheap.
    from omtix import cellspec
    from omtix.place import run as prun
    cell = netlist.read(CASES / "nand2_t.cdl", t, "nand2_t")
    spec = cellspec.read(CASES / "nand2_t.toml")
    plain = model.build(cell, spec, t)
    spec_dog = dict(spec, place=dict(spec["place"], doglegs=True))
    dog = model.build(cell, spec_dog, t)
    assert dog.doglegs and not plain.doglegs
    sol_plain, proof_plain = prun.solve(plain, spec, log=_quiet)
    sol_dog, proof_dog = prun.solve(dog, spec_dog, log=_quiet)
    assert sol_dog["width_sites"] == sol_plain["width_sites"]
    assert proof_dog["steps"][-1]["value"] <= proof_plain["steps"][-1]["value"]
