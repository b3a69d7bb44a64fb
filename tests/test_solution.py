# ---------------------------------------------------------------------------------------------
# test_solution.py: solution files and the geometry built from them
# ---------------------------------------------------------------------------------------------
import json

import pytest

from omtix import tech
from omtix.layout.shapes import Rect
from omtix.place import checker, solution_io

T = tech.load()
NF = "sky130_fd_pr__nfet_01v8"
PF = "sky130_fd_pr__pfet_01v8"


def rules_of(findings):
    return {f.rule for f in findings}



def inverter_solution():
    return {
        "cell": "inv_1", "solver": "hand", "width_sites": 4,
        "devices": [{"name": "MN", "model": NF, "row": "n", "w_nm": 420, "l_nm": 150,
                     "column": 2, "left": "VGND", "gate": "A", "right": "Y"},
                    {"name": "MP", "model": PF, "row": "p", "w_nm": 630, "l_nm": 150,
                     "column": 2, "left": "VPWR", "gate": "A", "right": "Y"}],
        "pads": [{"column": 1, "gate_column": 2, "net": "A"}],
        "li1": [{"row": "a", "h": 5, "net": "Y"}, {"row": "a", "h": 6, "net": "Y"},
                {"row": "b", "h": 6, "net": "Y"}],
        "bridges": [{"edge": 3, "row": "n", "net": "Y"}, {"edge": 3, "row": "p", "net": "Y"}],
        "links": [{"h": 6, "net": "Y"}],
        "met1": [{"h": 5, "t": 2, "net": "Y"}, {"h": 6, "t": 2, "net": "Y"}],
        "mcons": [{"h": 5, "t": 2, "net": "Y"}],
        "pins": [{"net": "A", "row": "b", "h": 3}, {"net": "Y", "row": "a", "h": 5}],
    }


def test_solution_round_trip(tmp_path):
    sol = inverter_solution()
    p = tmp_path / "inv_1.json"
    solution_io.dump_solution(sol, p, T)
    text = p.read_text()
    assert text.endswith("}\n") and text.startswith('{\n "bridges"')
    assert solution_io.load_solution(p, T) == sol
    solution_io.dump_solution(solution_io.load_solution(p, T), tmp_path / "again.json", T)
    assert (tmp_path / "again.json").read_bytes() == p.read_bytes()


def test_solution_missing_file(tmp_path):
    with pytest.raises(solution_io.SolutionError, match="not found"):
        solution_io.load_solution(tmp_path / "absent.json", T)


def test_solution_garbled(tmp_path):
    p = tmp_path / "bad.json"
    p.write_text('{"cell": "inv_1", "width_sites": 4, "devices": [')
    with pytest.raises(solution_io.SolutionError, match="not valid JSON"):
        solution_io.load_solution(p, T)
    p.write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(solution_io.SolutionError):
        solution_io.load_solution(p, T)


@pytest.mark.parametrize("edit,match", [
    (lambda s: s.pop("met1"), "missing keys: met1"),
    (lambda s: s.update(width_sites="4"), "width_sites"),
    (lambda s: s.update(width_sites=True), "width_sites"),
    (lambda s: s.update(devices={}), "not a list"),
    (lambda s: s["devices"][0].pop("gate"), "lacks 'gate'"),
    (lambda s: s["devices"][0].update(column=-1), "column = -1"),
    (lambda s: s["devices"][0].update(column=4), "column = 4"),
    (lambda s: s["devices"][0].update(w_nm=5000), "exceeds"),
    (lambda s: s["devices"][0].update(w_nm=4.2e2), "not an integer"),
    (lambda s: s["devices"][0].update(model="nfet_made_up"), "not in the template"),
    (lambda s: s["devices"][0].update(row="p"), "device in row"),
    (lambda s: s["li1"][0].update(h=9), "h = 9"),
    (lambda s: s["met1"][0].update(t=0), "t = 0"),
    (lambda s: s["bridges"][0].update(edge=5), "edge = 5"),
    (lambda s: s["pins"][0].update(net=""), "not a name"),
    (lambda s: s["pads"].append(7), "not an object"),
])
def test_solution_bad_fields(tmp_path, edit, match):
    sol = inverter_solution()
    edit(sol)
    p = tmp_path / "bad.json"
    p.write_text(json.dumps(sol))
    with pytest.raises(solution_io.SolutionError, match=match):
        solution_io.load_solution(p, T)


def test_solution_not_an_object(tmp_path):
    p = tmp_path / "list.json"
    p.write_text("[1, 2]\n")
    with pytest.raises(solution_io.SolutionError, match="not an object"):
        solution_io.load_solution(p, T)


# ---- the geometry builder's inverter (omtix/layout/geometry.py, not edited here) -------------

def test_geometry_of_hand_written_inverter():
    """geometry.build of the hand-written inverter passes; without its p bridge Y is open."""
    from omtix.layout import geometry
    sol = inverter_solution()
    label = [(p.net, (p.x0 + p.x1) // 2, (p.y0 + p.y1) // 2) for p in geometry.pins(sol, T)
             if p.net in ("A", "Y")]
    assert len(label) == 2
    assert checker.check(sol["width_sites"], geometry.build(sol, T), label, T) == []
    sol["bridges"] = [b for b in sol["bridges"] if b["row"] == "n"]
    findings = checker.check(sol["width_sites"], geometry.build(sol, T), label, T)
    assert rules_of(findings) == {"open"} and findings[0].nets == ("Y",)


# ---------------------------------------------------------------- rows above and below
def _row_case(y0, y1, layer):
    """The clean inverter's rects plus one `layer` rect at y [y0, y1] in the middle of the cell."""
    from omtix.layout import geometry
    sol = inverter_solution()
    rects = geometry.build(sol, T)
    assert checker.check(4, rects, ["A", "Y"], T) == []
    x = 4 * T.site_nm // 2
    return rects + [Rect(layer, x - 100, y0, x + 100, y1, "Z")], ["A", "Y"]


@pytest.mark.parametrize("layer, margin, rule", [("poly", 105, "poly.2.row"),
                                                 ("ndiff", 135, "difftap.3.row")])
def test_row_margin_just_past_the_limit_fails(layer, margin, rule):
    rects, pins = _row_case(margin - 1, margin + 400, layer)
    found = {f.rule for f in checker.check(4, rects, pins, T)}
    assert rule in found
    rects, pins = _row_case(T.height_nm - margin - 400, T.height_nm - margin + 1, layer)
    found = {f.rule for f in checker.check(4, rects, pins, T)}
    assert rule in found


@pytest.mark.parametrize("layer, margin, rule", [("poly", 105, "poly.2.row"),
                                                 ("ndiff", 135, "difftap.3.row")])
def test_row_margin_at_the_limit_passes_that_rule(layer, margin, rule):
    rects, pins = _row_case(margin, margin + 400, layer)
    found = {f.rule for f in checker.check(4, rects, pins, T)}
    assert rule not in found
