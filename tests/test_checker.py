# ---------------------------------------------------------------------------------------------
# test_checker.py: the geometry checker's rules and hand-laid cases
# ---------------------------------------------------------------------------------------------
import copy
import json
import math
from pathlib import Path

import pytest

from omtix import tech
from omtix.layout.shapes import Rect
from omtix.place import checker

CASES = Path(__file__).parent / "cases" / "checker"
BAD_CASES = CASES / "bad"
T = tech.load()
R = T["rules"]
B = T["bands"]
LICON = T["device"]["licon_nm"]
NF = "sky130_fd_pr__nfet_01v8"
NL = "sky130_fd_pr__nfet_01v8_lvt"
PF = "sky130_fd_pr__pfet_01v8"
PH = "sky130_fd_pr__pfet_01v8_hvt"
W_SITES = 10                      # the cell of the pair tests: 10 sites, wide enough for any pair


def _rect(row):
    return Rect(*row)


def load_case(name, folder=CASES):
    """A case's width, rects, pins and expected rules; a `base` case is edited by remove/add."""
    case = json.loads((folder / name).read_text())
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
                 "inv_wide_claim.json",
                 # layout style 2
                 "tg_clean.json", "inv2_clean.json",
                 "tg_cut_205.json", "tg_cut_210.json",
                 "tg_licon14_185.json", "tg_licon14_190.json",
                 "inv2_pads_2_levels.json",
                 "tg_licon9_100.json", "tg_licon9_105.json", "tg_licon9_110.json",
                 "tg_psdm_notch.json", "tg_psdm_notch_100.json",
                 "tg_npc_095.json", "tg_npc_short_x.json", "inv2_npc_980.json",
                 "poly4_jog_n_070.json", "poly4_jog_n_075.json", "poly4_jog_n_band.json",
                 "poly4_jog_p_070.json", "poly4_jog_p_075.json",
                 "tg_npc4_n_085.json", "tg_npc4_n_090.json", "tg_npc4_p_085.json",
                 "tg_npc4_p_090.json", "tg_npc4_x_085.json", "tg_npc4_x_090.json",
                 # pin access
                 "pin_clean.json", "pin_met1_h1.json", "pin_met1_h2.json",
                 "pin_met1_turned_135.json", "pin_met1_turned_140.json",
                 "pin_mcon_step.json", "pin_mcon_2steps.json", "pin_cut_step.json",
                 "pin_cut_2steps.json", "pin_m1_track.json", "pin_m1_offtrack.json"):
        assert must in names


def test_style_2_cases_sit_at_their_limits():
    """Each failing style 2 case is one 5 nm step past the template's limit (the psdm case of the
    plan two steps), and its twin is at the limit."""
    def gap(name, a, b):
        """Least spacing by Magic's corner convention between rects picked by a and by b."""
        rects = load_case(name)[1]
        return min(max(checker._gaps(p, q)) for p in rects if a(p) for q in rects if b(q))

    def poly_of(net):
        return lambda r: r.layer in ("poly", "gate") and r.net == net

    def pad_licon(net):
        return lambda r: r.layer == "licon" and r.net == net

    def is_layer(layer):
        return lambda r: r.layer == layer

    step = 5
    s2, s14, s9, e15 = (R["poly_2_spacing"], R["licon_14_poly_contact_to_diff"],
                        R["licon_9_psdm_spacing"], B["npc_licon_enclosure_nm"])
    assert gap("tg_cut_205.json", poly_of("C"), poly_of("CB")) == s2 - step
    assert gap("tg_cut_210.json", poly_of("C"), poly_of("CB")) == s2
    assert gap("tg_licon14_185.json", is_layer("ndiff"), pad_licon("C")) == s14 - step
    assert gap("tg_licon14_190.json", is_layer("ndiff"), pad_licon("C")) == s14
    assert gap("tg_licon9_100.json", pad_licon("CB"), is_layer("psdm")) == s9 - 2 * step
    assert gap("tg_licon9_105.json", pad_licon("CB"), is_layer("psdm")) == s9 - step
    assert gap("tg_licon9_110.json", pad_licon("CB"), is_layer("psdm")) == s9
    assert gap("tg_psdm_notch_100.json", is_layer("psdm"), pad_licon("CB")) == s9 - 2 * step
    assert gap("tg_psdm_notch.json", is_layer("psdm"), pad_licon("CB")) == s9

    def npc_over_cb(name):
        rects = load_case(name)[1]
        return max(r.y1 for r in rects if r.layer == "npc") - \
            max(r.y1 for r in rects if pad_licon("CB")(r))
    assert npc_over_cb("tg_clean.json") == e15
    assert npc_over_cb("tg_npc_095.json") == e15 - step
    core = B["npc_core"]
    assert min(r.y0 for r in load_case("inv2_npc_980.json")[1] if r.layer == "npc") \
        == core[0] + step

    s4, s_npc = R["poly_4_diff_spacing"], R["npc_4_gate_spacing"]
    for name, diff in (("poly4_jog_n_075.json", "pdiff"), ("poly4_jog_p_075.json", "ndiff")):
        assert gap(name, poly_of("B"), is_layer(diff)) == s4
        assert gap(name.replace("075", "070"), poly_of("B"), is_layer(diff)) == s4 - step
    for side in "npx":
        assert gap(f"tg_npc4_{side}_090.json", is_layer("npc"), is_layer("gate")) == s_npc
        assert gap(f"tg_npc4_{side}_085.json", is_layer("npc"), is_layer("gate")) == s_npc - step
    assert gap("tg_licon14_190.json", is_layer("npc"), is_layer("gate")) == s_npc
    assert gap("tg_licon14_185.json", is_layer("npc"), is_layer("gate")) == s_npc - step

    levels = T["contacts"]["levels_nm"]
    for name, apart in (("inv2_pads_2_levels.json", 2), ("inv2_clean.json", 3)):
        a, b = (next(r for r in load_case(name)[1] if pad_licon(net)(r)) for net in "AB")
        assert b.y0 - a.y0 == apart * (levels[1] - levels[0])


def test_pin_access_cases_sit_at_their_limits():
    """The met1 cases put another net's wire at the pin's neighbouring half-column and the next
    one out, and 5 nm either side of met1.2 from the turned L1M1_PR pad; the mcon cases one and
    two half-columns out, a track up."""
    half, track = T["grid"]["half_column_nm"], T["grid"]["track_nm"]
    (_net, px, py), = load_case("pin_clean.json")[2]
    x, y = T["router"]["l1m1_pad_nm"]

    def wire(name):
        return next(r for r in load_case(name)[1] if r.net == "VGND" and r.layer == "met1"
                    and r.y1 < T.height_nm // 2 and r.x1 - r.x0 == T["met1"]["wire_width_nm"])

    assert (wire("pin_met1_h1.json").x0 + wire("pin_met1_h1.json").x1) // 2 == px + half
    assert (wire("pin_met1_h2.json").x0 + wire("pin_met1_h2.json").x1) // 2 == px + 2 * half
    s = R["met1_2_spacing"]
    assert wire("pin_met1_turned_140.json").x0 - (px + y // 2) == s
    assert wire("pin_met1_turned_135.json").x0 - (px + y // 2) == s - 5
    assert wire("pin_met1_turned_140.json").x0 - (px + x // 2) < s
    for name, steps in (("pin_mcon_step.json", 1), ("pin_cut_step.json", 1),
                        ("pin_mcon_2steps.json", 2), ("pin_cut_2steps.json", 2)):
        cut = next(r for r in load_case(name)[1] if r.layer == "mcon" and r.net == "B")
        assert ((cut.x0 + cut.x1) // 2 - px, (cut.y0 + cut.y1) // 2 - py) == \
            (steps * half, track)


def test_pin_access_by_name_and_by_point():
    """With a net name alone the landing may be any column centre on a track of the pin's li1;
    a point whose mcon would leave the li1 has no landing."""
    width, rects, _pins, _e = load_case("pin_clean.json")
    assert checker.check(width, rects, ["A"], T) == []
    width, rects, _pins, _e = load_case("pin_met1_h1.json")
    assert rules_of(checker.check(width, rects, ["A"], T)) == {"pin.access"}
    width, rects, _pins, _e = load_case("pin_clean.json")
    (f,) = checker.check(width, rects, [("A", 1345, 1190)], T)
    assert f.rule == "pin.access" and "no room for an mcon" in f.message
    width, rects, _pins, _e = load_case("pin_met1_h1.json")
    (f,) = checker.check(width, rects, [("A", 1610, 1190)], T)
    assert f.nets == ("A", "VGND") and "(1.770, 0.240)-(1.910, 1.260) um" in f.message


def test_bad_case_files_fail_clearly():
    """A garbled case file and a case whose base is missing raise; they are never read as
    passing."""
    with pytest.raises(json.JSONDecodeError):
        load_case("garbled.json", BAD_CASES)
    with pytest.raises(FileNotFoundError):
        load_case("missing_base.json", BAD_CASES)
    with pytest.raises(FileNotFoundError):
        load_case("no_such_case.json", BAD_CASES)
    with pytest.raises(AssertionError, match="removes rects not in its base"):
        load_case("remove_unknown.json", BAD_CASES)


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
                       Rect("licon", g0 - gap - lic, 575, g0 - gap, 575 + lic, "S"),
                       Rect("li1", g0 - gap - lic, 495, g0 - gap, 655 + lic, "S")]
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
        y0 = 885 + gap
        return frame() + [Rect("ndiff", 1000, 465, 1600, 885, "S"),
                          Rect("poly", 1100, y0 - 80, 1370, y0 + lic + 80, "G"),
                          Rect("licon", 1150, y0, 1150 + lic, y0 + lic, "G"),
                          Rect("li1", 1150, y0 - 80, 1150 + lic, y0 + lic + 80, "G"),
                          Rect("npc", 0, 900, W_SITES * T.site_nm, 1500)]
    assert checker.check(W_SITES, rects(s), [], T) == []
    assert rules_of(checker.check(W_SITES, rects(s - 1), [], T)) == {"licon.14"}


# ---- poly contacts of layout style 2 --------------------------------------------------------

PAD_X, PAD_Y = 2300, 2000          # licon centre of the pad tests, clear of the npc core band


def grown(layer, r, margins, net="G"):
    """Rect r grown by (left, bottom, right, top) on `layer`."""
    left, bottom, right, top = margins
    return Rect(layer, r.x0 - left, r.y0 - bottom, r.x1 + right, r.y1 + top, net)


def pad(poly=None, li1=None, npc=None, extra=()):
    """A lone poly contact of net G at (PAD_X, PAD_Y) with its poly, li1 and npc grown by the
    given (left, bottom, right, top) margins, and the npc core band over the full width."""
    e8, e8a = R["licon_8_poly_enclosure"], R["licon_8a_poly_enclosure"]
    e5 = R["li_5_licon_enclosure"]
    e15 = B["npc_licon_enclosure_nm"]
    h = LICON // 2
    licon = Rect("licon", PAD_X - h, PAD_Y - h, PAD_X + h, PAD_Y + h, "G")
    core = B["npc_core"]
    return frame() + [licon,
                      grown("poly", licon, poly or (e8a, e8, e8a, e8)),
                      grown("li1", licon, li1 or (e5, 0, e5, 0)),
                      grown("npc", licon, npc or (e15,) * 4, None),
                      Rect("npc", 0, core[0], W_SITES * T.site_nm, core[1])] + list(extra)


def shrink(margins, side):
    return tuple(m - 1 if k == side else m for k, m in enumerate(margins))


def test_pad_is_clean():
    assert checker.check(W_SITES, pad(), [], T) == []


@pytest.mark.parametrize("side", [0, 1, 2, 3])
def test_licon_8_and_8a_each_side(side):
    """Poly 80 in x and 50 in y passes, and so does 50 in x and 80 in y. One nm less on an 80
    side breaks licon.8a alone, one nm less on a 50 side breaks licon.8 alone."""
    e8, e8a = R["licon_8_poly_enclosure"], R["licon_8a_poly_enclosure"]
    for margins in ((e8a, e8, e8a, e8), (e8, e8a, e8, e8a)):
        assert checker.check(W_SITES, pad(poly=margins), [], T) == []
        want = "licon.8a" if margins[side] == e8a else "licon.8"
        assert rules_of(checker.check(W_SITES, pad(poly=shrink(margins, side)), [], T)) == {want}


def test_licon_8a_needs_both_sides_of_one_direction():
    """80 on the left and at the bottom, 50 on the right and at the top: Magic's licon.8a
    fails, because neither direction has 80 on both sides."""
    e8, e8a = R["licon_8_poly_enclosure"], R["licon_8a_poly_enclosure"]
    assert rules_of(checker.check(W_SITES, pad(poly=(e8a, e8a, e8, e8)), [], T)) == {"licon.8a"}


@pytest.mark.parametrize("side", [0, 1, 2, 3])
def test_li_5_each_side(side):
    """li1 80 past the licon on both sides of one direction passes; 79 on either side fails.
    The far side runs 300 past, so li.6 holds when a side is one short."""
    e5 = R["li_5_licon_enclosure"]
    base = [0, 0, 0, 0]
    base[side], base[(side + 2) % 4] = e5, e5 + 300
    base = tuple(base)
    assert checker.check(W_SITES, pad(li1=base), [], T) == []
    assert rules_of(checker.check(W_SITES, pad(li1=shrink(base, side)), [], T)) == {"li.5"}


def test_li_5_licon_not_covered():
    """li1 that leaves one nm of the licon bare fails li.5, whatever it reaches elsewhere."""
    e5 = R["li_5_licon_enclosure"]
    assert rules_of(checker.check(W_SITES, pad(li1=(e5, -1, e5, 300)), [], T)) == {"li.5"}


def test_li_5_on_a_diffusion_contact():
    """A diffusion licon under an li1 stub 80 past it in y passes; 79 at the top fails."""
    e5 = R["li_5_licon_enclosure"]

    def rects(top):
        return frame() + [Rect("ndiff", 1000, 235, 1300, 655, "S"),
                          Rect("licon", 1060, 345, 1060 + LICON, 515, "S"),
                          Rect("li1", 1060, 345 - e5 - 300, 1060 + LICON, 515 + top, "S")]
    assert checker.check(W_SITES, rects(e5), [], T) == []
    assert rules_of(checker.check(W_SITES, rects(e5 - 1), [], T)) == {"li.5"}


def psdm_at(gx, gy):
    """psdm to the right of the pad's licon (gy None), above it (gx None), or off its upper right
    corner."""
    h = LICON // 2
    x1, y1 = PAD_X + h, PAD_Y + h
    if gy is None:
        return Rect("psdm", x1 + gx, PAD_Y - 600, x1 + gx + 800, PAD_Y + 600)
    if gx is None:
        return Rect("psdm", PAD_X - 600, y1 + gy, PAD_X + 600, y1 + gy + 400)
    return Rect("psdm", x1 + gx, y1 + gy, x1 + gx + 800, y1 + gy + 400)


def test_licon_9_x_and_y():
    s = R["licon_9_psdm_spacing"]
    assert checker.check(W_SITES, pad(extra=[psdm_at(s, None)]), [], T) == []
    assert rules_of(checker.check(W_SITES, pad(extra=[psdm_at(s - 1, None)]), [], T)) \
        == {"licon.9"}
    assert checker.check(W_SITES, pad(extra=[psdm_at(None, s)]), [], T) == []
    assert rules_of(checker.check(W_SITES, pad(extra=[psdm_at(None, s - 1)]), [], T)) \
        == {"licon.9"}


def test_licon_9_corner_and_overlap():
    """Manhattan corner convention: both gaps short fail, one at the spacing passes; psdm over
    the licon fails."""
    s = R["licon_9_psdm_spacing"]
    assert rules_of(checker.check(W_SITES, pad(extra=[psdm_at(s - 1, s - 1)]), [], T)) \
        == {"licon.9"}
    assert checker.check(W_SITES, pad(extra=[psdm_at(s, s - 1)]), [], T) == []
    assert checker.check(W_SITES, pad(extra=[psdm_at(s - 1, s)]), [], T) == []
    over = Rect("psdm", PAD_X - 400, PAD_Y - 400, PAD_X + 400, PAD_Y + 400)
    findings = checker.check(W_SITES, pad(extra=[over]), [], T)
    assert rules_of(findings) == {"licon.9"}
    assert findings[0].nets == ("G",) and "(2.215, 1.915)-(2.385, 2.085) um" in \
        findings[0].message


def test_licon_9_to_p_diffusion():
    """Magic grows psdm 125 around p diffusion, so a poly licon keeps 110 + 125 = 235 from it:
    234 fails that rule alone (licon.14's 190 holds), in x and in y."""
    s = R["licon_9_psdm_spacing"] + B["psdm_pdiff_enclosure_nm"]
    h = LICON // 2

    def right(g):
        return Rect("pdiff", PAD_X + h + g, PAD_Y - 300, PAD_X + h + g + 420, PAD_Y + 300, "P")

    def below(g):
        return Rect("pdiff", PAD_X - 300, PAD_Y - h - g - 420, PAD_X + 300, PAD_Y - h - g, "P")
    for side in (right, below):
        assert checker.check(W_SITES, pad(extra=[side(s)]), [], T) == []
        assert rules_of(checker.check(W_SITES, pad(extra=[side(s - 1)]), [], T)) \
            == {"licon.9+psdm.5a"}
    ndiff = Rect("ndiff", PAD_X + h + s - 1, PAD_Y - 300, PAD_X + h + s + 419, PAD_Y + 300, "P")
    assert checker.check(W_SITES, pad(extra=[ndiff]), [], T) == []


@pytest.mark.parametrize("side", [0, 1, 2, 3])
def test_licon_15_each_side(side):
    e15 = B["npc_licon_enclosure_nm"]
    assert checker.check(W_SITES, pad(npc=(e15,) * 4), [], T) == []
    findings = checker.check(W_SITES, pad(npc=shrink((e15,) * 4, side)), [], T)
    assert rules_of(findings) == {"licon.15"} and findings[0].nets == ("G",)


def band(y0, y1, x0=0, x1=W_SITES * T.site_nm):
    return Rect("npc", x0, y0, x1, y1)


BAND_PAD_Y = 1160                  # a licon that the core band alone encloses by 100


def band_case(*npc, own_npc=True):
    """A poly contact at BAND_PAD_Y with the band rects `npc` and, where own_npc, its own npc
    100 around it, so that a band one nm short breaks the band rule alone."""
    h = LICON // 2
    e15 = B["npc_licon_enclosure_nm"]
    licon = Rect("licon", PAD_X - h, BAND_PAD_Y - h, PAD_X + h, BAND_PAD_Y + h, "G")
    own = [grown("npc", licon, (e15,) * 4, None)] if own_npc else []
    e8, e8a, e5 = (R["licon_8_poly_enclosure"], R["licon_8a_poly_enclosure"],
                   R["li_5_licon_enclosure"])
    return frame() + [licon, grown("poly", licon, (e8a, e8, e8a, e8)),
                      grown("li1", licon, (e5, 0, e5, 0))] + own + list(npc)


def test_npc_band_each_edge():
    """The band's y limits and the cell's sides, each at the limit and one nm short."""
    lo, hi = B["npc_core"]
    right = W_SITES * T.site_nm
    e15 = B["npc_licon_enclosure_nm"]
    assert lo + e15 <= BAND_PAD_Y - LICON // 2 and BAND_PAD_Y + LICON // 2 + e15 <= hi
    assert checker.check(W_SITES, band_case(band(lo, hi)), [], T) == []
    for short in (band(lo + 1, hi), band(lo, hi - 1), band(lo, hi, x0=1),
                  band(lo, hi, x1=right - 1)):
        findings = checker.check(W_SITES, band_case(short), [], T)
        assert rules_of(findings) == {"npc.band"}, "\n".join(map(str, findings))


def test_npc_band_of_pieces():
    """Two npc rects that meet cover the band; a gap of one nm between them does not."""
    lo, hi = B["npc_core"]
    mid = 2000
    assert checker.check(W_SITES, band_case(band(lo, hi, x1=mid), band(lo, hi, x0=mid)), [], T) \
        == []
    findings = checker.check(W_SITES, band_case(band(lo, hi, x1=mid), band(lo, hi, x0=mid + 1)),
                             [], T)
    assert rules_of(findings) == {"npc.band"}
    assert "(2.000, 0.975)-(2.001, 1.345) um" in findings[0].message


def test_npc_band_without_poly_contacts():
    """A cell with no poly licon and no npc needs no band; one with npc at all needs the whole
    band; a poly licon without any npc fails the band and licon.15."""
    lo, hi = B["npc_core"]
    assert checker.check(W_SITES, frame(), [], T) == []
    assert checker.check(W_SITES, frame() + [band(lo, hi)], [], T) == []
    assert rules_of(checker.check(W_SITES, frame() + [band(lo, hi - 5)], [], T)) == {"npc.band"}
    assert rules_of(checker.check(W_SITES, band_case(own_npc=False), [], T)) \
        == {"npc.band", "licon.15"}


def test_npc_band_follows_the_frame_not_the_claim():
    """A width claim one site wide of the stdcell adds a width finding only."""
    width, rects, pins, expect = load_case("tg_clean.json")
    assert rules_of(checker.check(width + 1, rects, pins, T)) == expect | {"width"}


def test_style_2_findings_name_rule_place_and_nets():
    def own(name):
        """The case's findings beside its base's pin.access."""
        width, rects, pins, _e = load_case(name)
        return [f for f in checker.check(width, rects, pins, T) if f.rule != "pin.access"]

    (f,) = own("tg_licon9_100.json")
    assert f.rule == "licon.9" and f.nets == ("CB",)
    assert "(0.605, 1.445)-(0.775, 1.615) um" in f.message and "needs 0.110 um" in f.message
    (f,) = own("tg_npc_short_x.json")
    assert f.rule == "npc.band" and "(1.375, 0.975)-(1.380, 1.345) um" in f.message
    (f,) = own("inv2_pads_2_levels.json")
    assert f.rule == "poly.2" and f.nets == ("A", "B") and "x 0.130 um, y 0.070 um" in f.message


# ---- poly.4 and npc.4 --------------------------------------------------------------------

DIFF_AT = (2000, 1000, 2420, 1420)           # the diffusion of the poly.4 tests


def poly_by_diff(layer, gx, gy, where):
    """A diffusion rect of net D and a 150 x 400 poly rect of net G, x gap gx to its left
    (where "x"), y gap gy under it ("y"), or off its lower left corner ("corner")."""
    x0, y0, x1, y1 = DIFF_AT
    if where == "x":
        poly = Rect("poly", x0 - gx - 150, y0, x0 - gx, y0 + 400, "G")
    elif where == "y":
        poly = Rect("poly", x0 + 100, y0 - gy - 400, x0 + 250, y0 - gy, "G")
    else:
        poly = Rect("poly", x0 - gx - 150, y0 - gy - 400, x0 - gx, y0 - gy, "G")
    return frame() + [Rect(layer, x0, y0, x1, y1, "D"), poly]


@pytest.mark.parametrize("layer", ["ndiff", "pdiff"])
@pytest.mark.parametrize("where", ["x", "y"])
def test_poly_4_limit(layer, where):
    s = R["poly_4_diff_spacing"]
    assert checker.check(W_SITES, poly_by_diff(layer, s, s, where), [], T) == []
    findings = checker.check(W_SITES, poly_by_diff(layer, s - 1, s - 1, where), [], T)
    assert rules_of(findings) == {"poly.4"} and findings[0].nets == ("D", "G")


@pytest.mark.parametrize("layer", ["ndiff", "pdiff"])
def test_poly_4_corner(layer):
    s = R["poly_4_diff_spacing"]
    assert rules_of(checker.check(W_SITES, poly_by_diff(layer, s - 1, s - 1, "corner"), [], T)) \
        == {"poly.4"}
    assert checker.check(W_SITES, poly_by_diff(layer, s - 1, s, "corner"), [], T) == []
    assert checker.check(W_SITES, poly_by_diff(layer, s, s - 1, "corner"), [], T) == []


def test_poly_4_poly_over_diffusion_without_gate():
    """Poly across diffusion with no gate rect there is poly that gates nothing: poly.4."""
    x0, y0, x1, y1 = DIFF_AT
    rects = frame() + [Rect("ndiff", x0, y0, x1, y1, "D"),
                       Rect("poly", x0 + 100, y0 - 130, x0 + 250, y1 + 130, "G")]
    assert rules_of(checker.check(W_SITES, rects, [], T)) == {"poly.4"}


def device_with_neighbour(gap, rect="poly"):
    """An nFET of gate G (diffusion S and D) whose poly line runs up from 105 to 1775, and the
    p diffusion P of another device to the right of the line, `gap` above its top. With rect =
    "gate" the lone gate rect of another device stands in for the line's top."""
    g0, g1 = 1500, 1650
    rects = frame() + [Rect("ndiff", 1200, 235, g0, 655, "S"),
                       Rect("gate", g0, 235, g1, 655, "G", NF),
                       Rect("ndiff", g1, 235, 1950, 655, "D"),
                       Rect("pdiff", g1 + 10, 1775 + gap, 2100, 2485, "P")]
    if rect == "poly":
        rects.append(Rect("poly", g0, 105, g1, 1775, "G"))
    else:
        rects += [Rect("poly", g0, 105, g1, 1000, "G"),
                  Rect("gate", g0, 1355, g1, 1775, "H", PF)]
    return rects


def test_poly_4_spares_the_own_device_only():
    """A gate line is not judged against the diffusion of its own device, which it touches at
    the gate's corners; it is judged against another device's diffusion 10 nm away in x, as
    where an N-only column's piece runs up beside a P diffusion."""
    s = R["poly_4_diff_spacing"]
    assert checker.check(W_SITES, device_with_neighbour(s), [], T) == []
    findings = checker.check(W_SITES, device_with_neighbour(s - 1), [], T)
    assert rules_of(findings) == {"poly.4"} and findings[0].nets == ("G", "P")
    assert "x 0.010 um, y 0.074 um" in findings[0].message


def test_poly_4_poly_past_its_gate():
    """A line one nm wider than its gate lies over its own device's diffusion outside the gate:
    poly.4. One diffusion rect under the gate, with the line exactly over the gate, passes."""
    rects = device_with_neighbour(R["poly_4_diff_spacing"])
    line = next(r for r in rects if r.layer == "poly")
    wide = [r for r in rects if r is not line] + [line._replace(x1=line.x1 + 1)]
    findings = checker.check(W_SITES, wide, [], T)
    assert rules_of(findings) == {"poly.4"} and findings[0].nets == ("D", "G")
    whole = [r for r in rects if r.layer != "ndiff"] + [Rect("ndiff", 1200, 235, 1950, 655)]
    assert checker.check(W_SITES, whole, [], T) == []


def test_poly_4_judges_gate_rects():
    """A gate rect keeps poly.4 from diffusion that it does not touch."""
    s = R["poly_4_diff_spacing"]
    assert checker.check(W_SITES, device_with_neighbour(s, "gate"), [], T) == []
    findings = checker.check(W_SITES, device_with_neighbour(s - 1, "gate"), [], T)
    assert rules_of(findings) == {"poly.4"} and findings[0].nets == ("H", "P")


def test_poly_4_one_finding_a_piece_and_diffusion():
    """The jog and the line of one piece past the limit are one finding."""
    width, rects, pins, _e = load_case("poly4_jog_n_070.json")
    findings = [f for f in checker.check(width, rects, pins, T) if f.rule == "poly.4"]
    assert len(findings) == 1 and findings[0].nets == ("B", "VPWR")


def npc_by_gate(gx, gy, where):
    """The gate of an nFET and an npc rect at x gap gx to its right ("x"), y gap gy above it
    ("y"), or off its upper right corner ("corner"), with the core band far above the gate."""
    g = Rect("gate", 1500, 235, 1650, 655, "G", NF)
    if where == "x":
        npc = Rect("npc", g.x1 + gx, 235, g.x1 + gx + 400, 655)
    elif where == "y":
        npc = Rect("npc", 1000, g.y1 + gy, 2500, g.y1 + gy + 400)
    else:
        npc = Rect("npc", g.x1 + gx, g.y1 + gy, g.x1 + gx + 400, g.y1 + gy + 400)
    return frame() + [g, npc, band(*B["npc_core"])]


@pytest.mark.parametrize("where", ["x", "y"])
def test_npc_4_limit(where):
    s = R["npc_4_gate_spacing"]
    assert checker.check(W_SITES, npc_by_gate(s, s, where), [], T) == []
    findings = checker.check(W_SITES, npc_by_gate(s - 1, s - 1, where), [], T)
    assert rules_of(findings) == {"npc.4"} and findings[0].nets == ("G",)


def test_npc_4_corner_and_cover():
    s = R["npc_4_gate_spacing"]
    assert rules_of(checker.check(W_SITES, npc_by_gate(s - 1, s - 1, "corner"), [], T)) \
        == {"npc.4"}
    assert checker.check(W_SITES, npc_by_gate(s - 1, s, "corner"), [], T) == []
    assert checker.check(W_SITES, npc_by_gate(s, s - 1, "corner"), [], T) == []
    findings = checker.check(W_SITES, npc_by_gate(-10, -10, "corner"), [], T)
    assert rules_of(findings) == {"npc.4"} and "covers the gate" in findings[0].message


def test_npc_4_covering_fails_at_zero_spacing():
    """npc over a gate fails even where the template asks no spacing."""
    raw = copy.deepcopy(T.raw)
    raw["rules"]["npc_4_gate_spacing"] = 0
    assert checker.check(W_SITES, npc_by_gate(0, 0, "y"), [], raw) == []
    assert rules_of(checker.check(W_SITES, npc_by_gate(-1, -1, "corner"), [], raw)) == {"npc.4"}


# ---- template and rects that can't serve ----------------------------------------------------

@pytest.mark.parametrize("table,key,value", [
    ("rules", "licon_8_poly_enclosure", None),
    ("rules", "licon_8a_poly_enclosure", None),
    ("rules", "li_5_licon_enclosure", None),
    ("rules", "licon_9_psdm_spacing", None),
    ("bands", "npc_licon_enclosure_nm", None),
    ("bands", "psdm_pdiff_enclosure_nm", None),
    ("bands", "npc_core", None),
    ("rules", "licon_9_psdm_spacing", "110"),
    ("bands", "npc_licon_enclosure_nm", -100),
    ("bands", "npc_core", [1345, 975]),
    ("bands", "npc_core", [975]),
    ("bands", "npc_core", "975 1345"),
    ("rules", "poly_4_diff_spacing", None),
    ("rules", "poly_4_diff_spacing", "75"),
    ("rules", "npc_4_gate_spacing", None),
    ("rules", "npc_4_gate_spacing", -90),
    ("router", "l1m1_pad_nm", None),
    ("router", "m1m2_pad_nm", [320]),
    ("router", "l1m1_pad_nm", [290, "230"]),
    ("router", "m1m2_pad_nm", [0, 260]),
])
def test_template_that_cannot_serve(table, key, value):
    """A missing or garbled limit is one template finding; the check does not run without it."""
    raw = copy.deepcopy(T.raw)
    if value is None:
        del raw[table][key]
    else:
        raw[table][key] = value
    width, rects, pins, _e = load_case("tg_clean.json")
    findings = checker.check(width, rects, pins, raw)
    assert rules_of(findings) == {"template"} and len(findings) == 1


@pytest.mark.parametrize("bad", [Rect("via9", 0, 0, 170, 170),
                                 Rect("licon", "605", 935, 775, 1105, "C"),
                                 Rect("licon", 605.5, 935, 775, 1105, "C"),
                                 Rect("npc", 0, 1715, 1380, 835)])
def test_garbled_rect_fails(bad):
    width, rects, pins, _e = load_case("tg_clean.json")
    assert "rect" in rules_of(checker.check(width, rects + [bad], pins, T))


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


