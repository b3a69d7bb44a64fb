# ---------------------------------------------------------------------------------------------
# test_reference.py: the tree lutmux4_1's reference placement and routing
# ---------------------------------------------------------------------------------------------
import copy
import json
from pathlib import Path

import pytest

from omtix import netlist, tech
from omtix.draw import device_keys, schematic_keys
from omtix.layout import geometry
from omtix.place import checker, solution_io

ROOT = Path(__file__).resolve().parent.parent
# lutmux4_1 at df64d8d, the transmission-gate tree that the reference was written for
PINNED = ROOT / "tests" / "cases" / "place" / "lutmux4_1_ref"
REFERENCE = PINNED / "lutmux4_1.json"
WRITTEN = ROOT / "tests" / "cases" / "place" / "lutmux4_1_reference.json"
CDL = PINNED / "lutmux4_1.cdl"
WIDTH_SITES = 22
T = tech.load()


def load(path=REFERENCE):
    return solution_io.load_solution(path, T)


def schematic():
    return netlist.read(CDL, T, "lutmux4_1")


def findings(sol):
    cell = schematic()
    pins = [p for p in cell.ports if p not in geometry.RAIL_NETS + geometry.BODY_NETS]
    rects = geometry.build(sol, T)
    return checker.check(sol["width_sites"], rects, pins, T)


# ---- the reference ----------------------------------------------------------------------------

def test_reference_keeps_the_written_placement():
    """The placed tree's solution is the placement written without the solver, routed by the
    staged proof with its contacts free ([place] placement = "committed")."""
    sol, written = load(), load(WRITTEN)
    assert written["solver"] == "reference" and sol["solver"] == "cpsat"
    assert sol["cell"] == written["cell"] == "lutmux4_1"
    assert sol["width_sites"] == written["width_sites"] == WIDTH_SITES
    assert sorted(sol["devices"], key=lambda d: d["name"]) == \
        sorted(written["devices"], key=lambda d: d["name"])
    assert sol["proof"]["claim"].startswith("least capacitance of the committed placement")


def test_written_routing_leaves_s0_and_s1_blocked():
    # S0's pin at h 9 lies between A1's and A2's met1 steps at h 8 and 10, and S1's at h 25
    # beside S1B's at h 24 (pin.access, layout style section 9.1).
    sol = load(WRITTEN)
    labels = [(p.net, (p.x0 + p.x1) // 2, (p.y0 + p.y1) // 2) for p in geometry.pins(sol, T)
              if p.net not in geometry.RAIL_NETS + geometry.BODY_NETS]
    found = checker.check(sol["width_sites"], geometry.build(sol, T), labels, T)
    assert sorted((f.rule, f.nets) for f in found) == \
        [("pin.access", ("A1", "S0")), ("pin.access", ("S1", "S1B"))]


def test_reference_devices_are_the_schematic():
    assert device_keys(load()) == schematic_keys(schematic())


def test_reference_passes_the_geometry_checker():
    assert findings(load()) == []


# ---- inputs that must fail --------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(solution_io.SolutionError):
        solution_io.load_solution(tmp_path / "lutmux4_1.json", T)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "lutmux4_1.json"
    path.write_text(REFERENCE.read_text()[:500], encoding="utf-8")
    with pytest.raises(solution_io.SolutionError):
        solution_io.load_solution(path, T)


def test_a_device_on_the_wrong_gate_differs_from_the_schematic():
    sol = copy.deepcopy(load())
    device = next(d for d in sol["devices"] if d["name"] == "XMN_A0")
    device["gate"] = "S0"
    assert device_keys(sol) != schematic_keys(schematic())


def test_a_missing_device_differs_from_the_schematic():
    sol = copy.deepcopy(load())
    sol["devices"] = [d for d in sol["devices"] if d["name"] != "XMP_B2"]
    assert device_keys(sol) != schematic_keys(schematic())


def test_m_one_half_column_nearer_the_s1_pad_fails():
    # M leaves the second level on row b at h = 34, one free half-column from S1's pad (h 30..32)
    sol = copy.deepcopy(load(WRITTEN))
    assert {"row": "b", "h": 34, "net": "M"} in sol["li1"]
    sol["li1"].append({"row": "b", "h": 33, "net": "M"})
    with pytest.raises(geometry.GeometryError):
        findings(sol)


def test_an_open_select_line_is_a_finding():
    sol = copy.deepcopy(load(WRITTEN))
    sol["li1"] = [n for n in sol["li1"] if not (n["net"] == "S1" and n["row"] == "b"
                                               and n["h"] == 27)]
    assert findings(sol)


def test_the_reference_is_not_a_json_list(tmp_path):
    path = tmp_path / "lutmux4_1.json"
    path.write_text(json.dumps([load()]), encoding="utf-8")
    with pytest.raises(solution_io.SolutionError):
        solution_io.load_solution(path, T)
