"""Tests of the geometry checker and the solution file reader.

In: hand-laid rect cases under tests/cases/checker/*.json and pairs built here from the
template's rule values. Out: pytest results. Each case names the rules it must fail (`expect`);
an empty `expect` must pass. Nothing here runs the placer.
"""
import json
import math
from pathlib import Path

import pytest

from omtix import tech
from omtix.layout.shapes import Rect
from omtix.place import checker, solution_io

CASES = Path(__file__).parent / "cases" / "checker"
T = tech.load()
R = T["rules"]
NF = "sky130_fd_pr__nfet_01v8"
NL = "sky130_fd_pr__nfet_01v8_lvt"
PF = "sky130_fd_pr__pfet_01v8"
PH = "sky130_fd_pr__pfet_01v8_hvt"
W_SITES = 10                      # the cell of the pair tests: 10 sites, wide enough for any pair


def _rect(row):
    return Rect(*row)


def load_case(name):
    """A case's width, rects, pins and expected rules; a `base` case is edited by remove/add."""
    case = json.loads((CASES / name).read_text())
    if "base" in case:
        base = json.loads((CASES / case["base"]).read_text())
        rows = [r for r in base["rects"] if r not in case.get("remove", [])]
        missing = [r for r in case.get("remove", []) if r not in base["rects"]]
        assert not missing, f"{name} removes rects not in its base: {missing}"
        rows += case.get("add", [])
        width = case.get("width_sites", base["width_sites"])
        pins = case.get("pins", base["pins"])
    else:
        rows, width, pins = case["rects"], case["width_sites"], case["pins"]
    pins = [p if isinstance(p, str) else tuple(p) for p in pins]
    return width, [_rect(r) for r in rows], pins, set(case["expect"])


def rules_of(findings):
    return {f.rule for f in findings}


def frame(width_sites=W_SITES):
    return [Rect("stdcell", 0, 0, width_sites * T.site_nm, T.height_nm)]


@pytest.mark.parametrize("name", sorted(p.name for p in CASES.glob("*.json")))
def test_case(name):
    width, rects, pins, expect = load_case(name)
    findings = checker.check(width, rects, pins, T)
    assert rules_of(findings) == expect, "\n".join(map(str, findings))


def test_cases_cover_the_brief():
    names = {p.name for p in CASES.glob("*.json")}
    for must in ("inv_clean.json", "diff_break_short.json", "vt_lvt_031.json", "vt_hvt_031.json",
                 "edge_0130.json", "edge_0135.json", "inv_open.json", "inv_short_li1.json",
                 "inv_wide_claim.json"):
        assert must in names


def test_diff_break_short_is_one_column_short():
    """The failing break case is exactly the template's short-break gap, and it fails."""
    _w, rects, _p, _e = load_case("diff_break_short.json")
    d = sorted((r for r in rects if r.layer == "ndiff"), key=lambda r: r.x0)
    assert d[2].x0 - d[1].x1 == T.dist.short_break_gap_nm
    _w, rects, _p, _e = load_case("diff_break_ok.json")
    d = sorted((r for r in rects if r.layer == "ndiff"), key=lambda r: r.x0)
    assert d[2].x0 - d[1].x1 == T.dist.break_gap_nm


def test_check_or_raise_carries_every_finding():
    width, rects, pins, expect = load_case("inv_narrow_claim.json")
    with pytest.raises(checker.CheckError) as err:
        checker.check_or_raise(width, rects, pins, T)
    assert rules_of(err.value.findings) == expect
    assert len(err.value.findings) == len(checker.check(width, rects, pins, T))
    width, rects, pins, _e = load_case("inv_clean.json")
    assert checker.check_or_raise(width, rects, pins, T) is None


# ---- spacing: each rule at its limit passes, one nm past it fails ---------------------------

SPACING = [  # layer, size (x, y) of each rect, rule key, rule name
    ("ndiff", (300, 420), "difftap_3_diff_spacing", "difftap.3"),
    ("poly", (150, 400), "poly_2_spacing", "poly.2"),
    ("li1", (170, 400), "li_3_spacing", "li.3"),
    ("met1", (300, 300), "met1_2_spacing", "met1.2"),
    ("mcon", (170, 170), "mcon_2_spacing", "mcon.2"),
    ("licon", (170, 170), "licon_2_spacing", "licon.2"),
]


def pair(layer, size, gx, gy, corner):
    """Two rects of nets A and B, x gap gx; beside (y overlapping) or diagonal with y gap gy."""
    w, h = size
    a = Rect(layer, 1000, 1000, 1000 + w, 1000 + h, "A")
    y0 = 1000 + h + gy if corner else 1000
    b = Rect(layer, 1000 + w + gx, y0, 1000 + 2 * w + gx, y0 + h, "B")
    return frame() + [a, b]


@pytest.mark.parametrize("layer,size,key,name", SPACING)
def test_spacing_limit(layer, size, key, name):
    s = R[key]
    assert checker.check(W_SITES, pair(layer, size, s, 0, False), [], T) == []
    assert rules_of(checker.check(W_SITES, pair(layer, size, s - 1, 0, False), [], T)) == {name}


@pytest.mark.parametrize("layer,size,key,name", SPACING)
def test_spacing_corner(layer, size, key, name):
    """Manhattan corner rule: both gaps below the spacing fail; one at the spacing passes."""
    s = R[key]
    assert rules_of(checker.check(W_SITES, pair(layer, size, s - 1, s - 1, True), [], T)) == {name}
    assert checker.check(W_SITES, pair(layer, size, s - 1, s, True), [], T) == []
    assert checker.check(W_SITES, pair(layer, size, s, s - 1, True), [], T) == []


def test_same_piece_needs_no_spacing():
    """Rects of one li1 piece (an L) are not spaced against each other."""
    rects = frame() + [Rect("li1", 1000, 1000, 1170, 1400, "A"),
                       Rect("li1", 1000, 1400, 1600, 1570, "A"),
                       Rect("li1", 1430, 1000, 1600, 1400, "A")]
    assert checker.check(W_SITES, rects, [], T) == []


# ---- width and area -------------------------------------------------------------------------

@pytest.mark.parametrize("layer,key,name,length", [("li1", "li_1_width", "li.1", 400),
                                                   ("met1", "met1_1_width", "met1.1", 700)])
def test_min_width(layer, key, name, length):
    w = R[key]
    ok = frame() + [Rect(layer, 1000, 1000, 1000 + w, 1000 + length, "A")]
    thin = frame() + [Rect(layer, 1000, 1000, 999 + w, 1000 + length, "A")]
    assert checker.check(W_SITES, ok, [], T) == []
    assert rules_of(checker.check(W_SITES, thin, [], T)) == {name}


@pytest.mark.parametrize("layer,table,wkey,akey,name", [
    ("li1", "rules", "li_1_width", "li_6_area_nm2", "li.6"),
    ("met1", "met1", "via_pad_x_nm", "met1_6_area_nm2", "met1.6")])
def test_min_area(layer, table, wkey, akey, name):
    w = T[table][wkey]
    h = math.ceil(R[akey] / w)
    ok = frame() + [Rect(layer, 1000, 1000, 1000 + w, 1000 + h, "A")]
    small = frame() + [Rect(layer, 1000, 1000, 1000 + w, 999 + h, "A")]
    assert checker.check(W_SITES, ok, [], T) == []
    assert rules_of(checker.check(W_SITES, small, [], T)) == {name}


def test_area_counts_overlap_once():
    """Two overlapping li1 rects whose sum passes but whose union is too small fail li.6."""
    w = R["li_1_width"]
    h = math.ceil(R["li_6_area_nm2"] / w)
    rects = frame() + [Rect("li1", 1000, 1000, 1000 + w, 1000 + h - 10, "A"),
                       Rect("li1", 1000, 1000 + 20, 1000 + w, 1000 + h - 10, "A")]
    assert rules_of(checker.check(W_SITES, rects, [], T)) == {"li.6"}


# ---- contacts to gates ----------------------------------------------------------------------

def contact_by_gate(gap, kind, vt_layer=None):
    """n diffusion with a gate of `kind` at x 1500..1650 and a licon `gap` left of the gate."""
    g0, g1 = 1500, 1500 + T["device"]["gate_length_nm"]
    lic = T["device"]["licon_nm"]
    y0, y1 = 465, 885
    rects = frame() + [Rect("ndiff", 1000, y0, g0, y1, "S"),
                       Rect("gate", g0, y0, g1, y1, "G", kind),
                       Rect("ndiff", g1, y0, g1 + 500, y1, "D"),
                       Rect("licon", g0 - gap - lic, 575, g0 - gap, 575 + lic, "S")]
    if vt_layer:
        rects.append(Rect(vt_layer, g0 - 70, y0 - 70, g1 + 70, y1 + 70))
    return rects


def test_licon_11_std_and_lvt():
    s, s_lvt = R["licon_11_to_gate"], R["licon_11_to_gate_lvt"]
    assert checker.check(W_SITES, contact_by_gate(s, NF), [], T) == []
    assert rules_of(checker.check(W_SITES, contact_by_gate(s - 1, NF), [], T)) == {"licon.11"}
    assert checker.check(W_SITES, contact_by_gate(s_lvt, NL, "lvtn"), [], T) == []
    assert s_lvt > s
    assert rules_of(checker.check(W_SITES, contact_by_gate(s, NL, "lvtn"), [], T)) == {"licon.11"}


def test_licon_14_poly_contact_to_diff():
    s = R["licon_14_poly_contact_to_diff"]
    lic = T["device"]["licon_nm"]

    def rects(gap):
        return frame() + [Rect("ndiff", 1000, 465, 1600, 885, "S"),
                          Rect("poly", 1100, 885 + gap - 80, 1370, 885 + gap + lic + 80, "G"),
                          Rect("licon", 1150, 885 + gap, 1150 + lic, 885 + gap + lic, "G")]
    assert checker.check(W_SITES, rects(s), [], T) == []
    assert rules_of(checker.check(W_SITES, rects(s - 1), [], T)) == {"licon.14"}


# ---- Vt -------------------------------------------------------------------------------------

def gates_at(a_x0, a_kind, a_row, b_x0, b_kind, b_row):
    """Two gates with their Vt layers (lvtn over lvt, hvtp over hvt), no diffusion."""
    ys = {"n": (465, 885), "p": (1485, 2115)}
    rects = frame()
    for x0, kind, row, net in ((a_x0, a_kind, a_row, "A"), (b_x0, b_kind, b_row, "B")):
        y0, y1 = ys[row]
        g = Rect("gate", x0, y0, x0 + T["device"]["gate_length_nm"], y1, net, kind)
        rects.append(g)
        vt = T["devices"][kind]["vt"]
        if vt in ("lvt", "hvt"):
            rects.append(Rect("lvtn" if vt == "lvt" else "hvtp", g.x0 - 40, g.y0 - 40,
                              g.x1 + 40, g.y1 + 40))
    return rects


@pytest.mark.parametrize("a,b,row,key,name", [(NL, NF, "n", "lvtn_3a_fet_spacing", "lvtn.3a"),
                                              (PH, PF, "p", "hvtp_4_fet_spacing", "hvtp.4")])
def test_vt_spacing(a, b, row, key, name):
    s = R[key]
    gl = T["device"]["gate_length_nm"]
    site = T.site_nm
    # neighbouring columns: 0.31 um must fail
    assert site - gl < s
    assert rules_of(checker.check(W_SITES, gates_at(1000, a, row, 1000 + site, b, row), [], T)) \
        == {name}
    assert rules_of(checker.check(W_SITES, gates_at(1000, a, row, 1000 + gl + s - 1, b, row),
                                  [], T)) == {name}
    assert checker.check(W_SITES, gates_at(1000, a, row, 1000 + gl + s, b, row), [], T) == []
    # one class on both sides: no Vt rule
    assert checker.check(W_SITES, gates_at(1000, a, row, 1000 + site, a, row), [], T) == []


def test_lvtn_9_lvt_nfet_under_hvt_pfet():
    s = R["lvtn_9_lvtn_hvtp"]
    gl = T["device"]["gate_length_nm"]
    assert rules_of(checker.check(W_SITES, gates_at(1000, NL, "n", 1000, PH, "p"), [], T)) \
        == {"lvtn.9"}
    assert rules_of(checker.check(W_SITES, gates_at(1000, NL, "n", 1000 + gl + s - 1, PH, "p"),
                                  [], T)) == {"lvtn.9"}
    assert checker.check(W_SITES, gates_at(1000, NL, "n", 1000 + gl + s, PH, "p"), [], T) == []
    # std nfet under hvt pfet, lvt nfet under std pfet: no lvtn.9
    assert checker.check(W_SITES, gates_at(1000, NF, "n", 1000, PH, "p"), [], T) == []
    assert checker.check(W_SITES, gates_at(1000, NL, "n", 1000, PF, "p"), [], T) == []


def test_vt_layer_must_match_the_model():
    site = T.site_nm
    rects = gates_at(1000, NL, "n", 1000 + 3 * site, NF, "n")
    bare = [r for r in rects if r.layer != "lvtn"]
    assert rules_of(checker.check(W_SITES, bare, [], T)) == {"vt.layer"}
    over = rects + [Rect("lvtn", 1000 + 3 * site - 40, 400, 1000 + 3 * site + 200, 950)]
    assert rules_of(checker.check(W_SITES, over, [], T)) == {"vt.layer"}


def test_unknown_model_fails():
    rects = frame() + [Rect("gate", 1000, 465, 1150, 885, "A", "nfet_made_up")]
    assert rules_of(checker.check(W_SITES, rects, [], T)) == {"device"}


# ---- edge margin and width ------------------------------------------------------------------

def test_edge_margin_right_side():
    m = R["difftap_edge_margin"]
    right = W_SITES * T.site_nm
    ok = frame() + [Rect("ndiff", right - m - 500, 465, right - m, 885, "A")]
    bad = frame() + [Rect("ndiff", right - m - 500, 465, right - m + 5, 885, "A")]
    assert checker.check(W_SITES, ok, [], T) == []
    assert rules_of(checker.check(W_SITES, bad, [], T)) == {"difftap.3.edge"}


def test_width_from_rails_without_stdcell():
    width, rects, pins, _e = load_case("inv_clean.json")
    no_frame = [r for r in rects if r.layer != "stdcell"]
    assert checker.check(width, no_frame, pins, T) == []
    assert rules_of(checker.check(width + 1, no_frame, pins, T)) == {"width"}


def test_width_unknown_fails():
    """No stdcell and no rail: the width can't be checked, which is a failure."""
    rects = [Rect("li1", 1000, 1000, 1170, 1400, "A")]
    assert rules_of(checker.check(W_SITES, rects, [], T)) == {"width"}


def test_li1_past_the_side_fails():
    width, rects, pins, _e = load_case("inv_clean.json")
    right = width * T.site_nm
    extra = [Rect("li1", right - 100, 1000, right + 100, 1400, "Z")]
    findings = checker.check(width, rects + extra, pins, T)
    assert "width" in rules_of(findings)
    assert any("crosses a cell side" in f.message for f in findings)


# ---- connectivity ---------------------------------------------------------------------------

def test_gate_splits_diffusion():
    """One ndiff rect under a gate is two nodes: licons of S and D on either side don't short."""
    lic = T["device"]["licon_nm"]
    rects = frame() + [Rect("ndiff", 1000, 465, 1750, 885),
                       Rect("gate", 1300, 465, 1450, 885, "G", NF),
                       Rect("licon", 1060, 575, 1060 + lic, 575 + lic, "S"),
                       Rect("licon", 1520, 575, 1520 + lic, 575 + lic, "D"),
                       Rect("li1", 1060, 425, 1060 + lic, 825, "S"),
                       Rect("li1", 1520, 425, 1520 + lic, 825, "D")]
    assert checker.check(W_SITES, rects, [], T) == []
    no_gate = [r for r in rects if r.layer != "gate"]
    assert rules_of(checker.check(W_SITES, no_gate, [], T)) == {"short"}


def test_licon_joining_two_nets_is_a_short():
    lic = T["device"]["licon_nm"]
    rects = frame() + [Rect("ndiff", 1000, 465, 1400, 885, "B"),
                       Rect("licon", 1060, 575, 1060 + lic, 575 + lic, "A"),
                       Rect("li1", 1060, 425, 1060 + lic, 825, "A")]
    findings = checker.check(W_SITES, rects, [], T)
    assert rules_of(findings) == {"short"}
    assert findings[0].nets == ("A", "B")


def test_pin_must_be_on_li1_of_its_net():
    width, rects, pins, _e = load_case("inv_clean.json")
    assert rules_of(checker.check(width, rects, pins + ["Q"], T)) == {"pin"}
    assert rules_of(checker.check(width, rects, [("A", 1150, 1190)], T)) == {"pin"}
    assert checker.check(width, rects, ["A", "Y"], T) == []


def test_findings_name_nets_and_um():
    width, rects, pins, _e = load_case("inv_short_li1.json")
    f = checker.check(width, rects, pins, T)[0]
    assert f.nets == ("A", "Y") and " um" in f.message and "(1.065, 1.160) um" in f.message


def test_many_rects():
    """Sixty inverters side by side (about 2000 rects) pass as one cell."""
    width, rects, pins, _e = load_case("inv_clean.json")
    step = width * T.site_nm
    big = []
    for k in range(60):
        for r in rects:
            net = r.net if r.net in (None, "VGND", "VPWR") else f"{r.net}{k}"
            big.append(r._replace(x0=r.x0 + k * step, x1=r.x1 + k * step, net=net))
    assert len(big) > 2000
    assert checker.check(60 * width, big, [], T) == []


