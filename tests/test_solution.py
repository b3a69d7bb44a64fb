# ---------------------------------------------------------------------------------------------
# test_solution.py: solution files and an inverter written without the solver
# ---------------------------------------------------------------------------------------------
import json

import pytest

from omtix import tech
from omtix.layout import geometry
from omtix.layout.shapes import Rect
from omtix.place import checker, solution_io

T = tech.load()
NF = "sky130_fd_pr__nfet_01v8"
PF = "sky130_fd_pr__pfet_01v8"


def inverter_solution():
    """A jogs from column 1 to a pad on row b in the gate-free column 2; Y runs up a bridge to
    row a and down a bridge to row d at edge 1, joined by met1 at h 2."""
    return {
        "cell": "inv_1", "solver": "hand", "width_sites": 4,
        "devices": [{"name": "MN", "model": NF, "row": "n", "w_nm": 420, "l_nm": 150,
                     "column": 1, "flip": 0, "left": "Y", "gate": "A", "right": "VGND"},
                    {"name": "MP", "model": PF, "row": "p", "w_nm": 630, "l_nm": 150,
                     "column": 1, "flip": 0, "left": "Y", "gate": "A", "right": "VPWR"}],
        "pads": [{"column": 2, "level": 1190, "net": "A", "gates": [1]}],
        "li1": [{"row": "a", "h": 2, "net": "Y"}, {"row": "a", "h": 3, "net": "Y"},
                {"row": "d", "h": 2, "net": "Y"}],
        "bridges": [{"edge": 1, "row": "n", "net": "Y"}, {"edge": 1, "row": "p", "net": "Y"}],
        "links": [],
        "met1": [{"h": 2, "t": t, "net": "Y"} for t in (2, 3, 4, 5)],
        "mcons": [{"h": 2, "t": 2, "net": "Y"}, {"h": 2, "t": 5, "net": "Y"}],
        "pins": [{"net": "A", "row": "b", "h": 5}, {"net": "Y", "row": "a", "h": 3}],
    }


def signal_labels(sol):
    return [(p.net, (p.x0 + p.x1) // 2, (p.y0 + p.y1) // 2) for p in geometry.pins(sol, T)
            if p.net in ("A", "Y")]


# ---- solution files -------------------------------------------------------------------------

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
    with pytest.raises(solution_io.SolutionError, match="can't be read"):
        solution_io.load_solution(p, T)


def test_solution_not_an_object(tmp_path):
    p = tmp_path / "list.json"
    p.write_text("[1, 2]\n")
    with pytest.raises(solution_io.SolutionError, match="not an object"):
        solution_io.load_solution(p, T)


@pytest.mark.parametrize("edit, match", [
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
    (lambda s: s["devices"][0].update(flip=2), "not 0 or 1"),
    (lambda s: s["devices"][0].update(flip=True), "not 0 or 1"),
    (lambda s: s["li1"][0].update(h=9), "h = 9"),
    (lambda s: s["li1"][0].update(row="e"), "not one of 'a', 'b', 'c', 'd'"),
    (lambda s: s["li1"][0].pop("row"), "lacks 'row'"),
    (lambda s: s["met1"][0].update(t=0), "t = 0"),
    (lambda s: s["mcons"][0].update(t=7), "t = 7"),
    (lambda s: s["bridges"][0].update(edge=5), "edge = 5"),
    (lambda s: s["bridges"][0].update(row="pt"), "not one of 'n', 'p'"),
    (lambda s: s["links"].append({"h": 2, "rows": "ac", "net": "Y"}),
     "not one of 'ab', 'bc', 'cd'"),
    (lambda s: s["links"].append({"h": 2, "net": "Y"}), "lacks 'rows'"),
    (lambda s: s["links"].append({"h": "2", "rows": "ab", "net": "Y"}), "not an integer"),
    (lambda s: s["pins"][0].update(net=""), "not a name"),
    (lambda s: s["pins"][0].update(row="n"), "not one of 'a', 'b', 'c', 'd'"),
    (lambda s: s["pads"].append(7), "not an object"),
    (lambda s: s["pads"][0].update(level=1195), "not a contact level"),
    (lambda s: s["pads"][0].update(level="1190"), "not a contact level"),
    (lambda s: s["pads"][0].update(gates=2), "not a non-empty list"),
    (lambda s: s["pads"][0].update(gates=[]), "not a non-empty list"),
    (lambda s: s["pads"][0].update(gates=[4]), "not a column 0 .. 3"),
    (lambda s: s["pads"][0].update(gates=[1, 1]), "twice"),
    (lambda s: s["pads"][0].pop("gates"), "lacks 'gates'"),
    (lambda s: s["pads"][0].update(gate_column=1), "unknown keys 'gate_column'"),
])
def test_solution_bad_fields(tmp_path, edit, match):
    sol = inverter_solution()
    edit(sol)
    p = tmp_path / "bad.json"
    p.write_text(json.dumps(sol))
    with pytest.raises(solution_io.SolutionError, match=match):
        solution_io.load_solution(p, T)


def test_solution_file_of_the_first_style():
    """A pad with a gate_column and no level, as the first style wrote it, is refused by name."""
    sol = inverter_solution()
    sol["pads"] = [{"column": 2, "gate_column": 1, "net": "A"}]
    with pytest.raises(solution_io.SolutionError, match="gate_column"):
        solution_io.check_solution(sol, T)


# ---- the inverter's geometry ----------------------------------------------------------------

def test_geometry_of_hand_written_inverter():
    """The inverter passes the checker; without its met1 Y is two pieces (open)."""
    sol = inverter_solution()
    solution_io.check_solution(sol, T)
    label = signal_labels(sol)
    assert len(label) == 2
    assert checker.check(sol["width_sites"], geometry.build(sol, T), label, T) == []
    sol["met1"], sol["mcons"] = [], []
    findings = checker.check(sol["width_sites"], geometry.build(sol, T), label, T)
    assert {f.rule for f in findings} == {"open"} and findings[0].nets == ("Y",)


def _row_case(y0, y1, layer):
    """The clean inverter's rects plus one `layer` rect at y [y0, y1] in column 3."""
    rects = geometry.build(inverter_solution(), T)
    x = 3 * T.site_nm + T.site_nm // 2
    return rects + [Rect(layer, x - 100, y0, x + 100, y1, "Z")], ["A", "Y"]


@pytest.mark.parametrize("layer, margin, rule", [("poly", 105, "poly.2.row"),
                                                 ("ndiff", 135, "difftap.3.row")])
def test_row_margin_just_past_the_limit_fails(layer, margin, rule):
    rects, pins = _row_case(margin - 1, margin + 400, layer)
    assert rule in {f.rule for f in checker.check(4, rects, pins, T)}
    rects, pins = _row_case(T.height_nm - margin - 400, T.height_nm - margin + 1, layer)
    assert rule in {f.rule for f in checker.check(4, rects, pins, T)}


@pytest.mark.parametrize("layer, margin, rule", [("poly", 105, "poly.2.row"),
                                                 ("ndiff", 135, "difftap.3.row")])
def test_row_margin_at_the_limit_passes_that_rule(layer, margin, rule):
    rects, pins = _row_case(margin, margin + 400, layer)
    found = {f.rule for f in checker.check(4, rects, pins, T)}
    assert "template" not in found and rule not in found
