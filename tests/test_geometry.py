# ---------------------------------------------------------------------------------------------
# test_geometry.py: rectangles of style 2 solutions written without the solver
# ---------------------------------------------------------------------------------------------
import copy
import json
from pathlib import Path

import pytest

from omtix import tech
from omtix.layout import geometry, mag
from omtix.place import checker, solution_io

CASES = Path(__file__).parent / "cases" / "geometry"
T = tech.load()
SITE, HEIGHT = T.site_nm, T.height_nm
HALF = T["grid"]["half_column_nm"]
ROWS, CH, CON, BANDS = T["rows"], T["channel"], T["contacts"], T["bands"]
LI = T["rules"]["li_1_width"] // 2
LIC = T["device"]["licon_nm"] // 2
GL = T["device"]["gate_length_nm"] // 2
ENDCAP = T["device"]["poly_endcap_nm"]
PAD_X, PAD_Y = CON["pad_poly_x_nm"] // 2, CON["pad_poly_y_nm"] // 2
JOG_Y = CON["jog_poly_y_nm"] // 2
N_END = ROWS["ndiff_bottom_nm"] - ENDCAP
P_END = ROWS["pdiff_top_nm"] + ENDCAP
CELLS = ["omtix_inv", "omtix_nand2", "omtix_tgate", "omtix_tgwide", "omtix_buf"]


def case(name):
    return json.loads((CASES / f"{name}.json").read_text())


def col_x(c):
    return SITE * c + SITE // 2


def p_bottom(w_nm):
    return ROWS["pdiff_top_nm"] - w_nm


def labels(sol):
    return [(p.net, (p.x0 + p.x1) // 2, (p.y0 + p.y1) // 2) for p in geometry.pins(sol, T)
            if p.net not in geometry.RAIL_NETS + geometry.BODY_NETS]


def boxes(rects, layer, net=None):
    return {(r.x0, r.y0, r.x1, r.y1) for r in rects if r.layer == layer
            and (net is None or r.net == net)}


def node(h, row):
    y0, y1 = CH[f"row_{row}"]
    return (HALF * h - LI, y0, HALF * h + LI, y1)


def pad_poly(q, level):
    return (col_x(q) - PAD_X, level - PAD_Y, col_x(q) + PAD_X, level + PAD_Y)


def with_rules(**values):
    raw = copy.deepcopy(T.raw)
    raw["rules"].update(values)
    return tech.Template(raw, T.path)


# ---- the cases pass -------------------------------------------------------------------------

# Pins of the cases on which the router can't land (pin.access): another net's met1 runs at the
# neighbouring half-column across the pin's track. The cases were written before the rule.
BLOCKED = {"omtix_inv": ["A"], "omtix_nand2": ["B"], "omtix_buf": ["A"], "omtix_tgate": ["EN"],
           "omtix_tgwide": ["EN"]}


def blocked(findings):
    return [f.message.split()[1].rstrip(":") for f in findings if f.rule == "pin.access"]


@pytest.mark.parametrize("name", CELLS)
def test_cases_pass_the_checker(name):
    sol = case(name)
    solution_io.check_solution(sol, T)
    rects = geometry.build(sol, T)
    findings = checker.check(sol["width_sites"], rects, labels(sol), T)
    assert {f.rule for f in findings} <= {"pin.access"}
    assert blocked(findings) == BLOCKED.get(name, [])


# ---- rectangles at hand-computed places -----------------------------------------------------

def test_inverter_devices_and_terminals():
    rects = geometry.build(case("omtix_inv"), T)
    x = col_x(1)
    n_top = ROWS["ndiff_bottom_nm"] + 420
    assert boxes(rects, "gate") == {(x - GL, ROWS["ndiff_bottom_nm"], x + GL, n_top),
                                    (x - GL, p_bottom(630), x + GL, ROWS["pdiff_top_nm"])}
    end = T["device"]["contact_to_diff_end_nm"]
    assert (SITE - end, ROWS["ndiff_bottom_nm"], SITE + SITE // 2 - GL, n_top) in \
        boxes(rects, "ndiff", "VGND")
    assert (2 * SITE - LIC, ROWS["pdiff_licon"][0], 2 * SITE + LIC, ROWS["pdiff_licon"][1]) in \
        boxes(rects, "licon", "Y")
    strip = T["rails"]["li1_strip_half_nm"]
    assert (SITE - LIC, -strip, SITE + LIC, ROWS["n_stub"][1]) in boxes(rects, "li1", "VGND")
    assert (SITE - LIC, ROWS["p_stub"][0], SITE + LIC, HEIGHT + strip) in \
        boxes(rects, "li1", "VPWR")
    y = boxes(rects, "li1", "Y")
    assert (2 * SITE - LIC, *CH["n_bridge"][:1], 2 * SITE + LIC, CH["n_bridge"][1]) in y
    assert (2 * SITE - LIC, *CH["p_bridge"][:1], 2 * SITE + LIC, CH["p_bridge"][1]) in y
    assert CH["n_bridge"] == [ROWS["n_stub"][1], CH["row_a"][0]]
    assert CH["p_bridge"] == [CH["row_d"][1], ROWS["p_stub"][0]]
    assert {node(4, "a"), node(5, "a"), node(4, "d")} <= y


def test_inverter_pad_on_a_row():
    """Level 1190 lies on row b: the pad's li1 is the 330 wide box on the row."""
    rects = geometry.build(case("omtix_inv"), T)
    x = col_x(1)
    assert boxes(rects, "poly", "A") == {(x - GL, N_END, x + GL, P_END), pad_poly(1, 1190)}
    assert (x - LIC, 1190 - LIC, x + LIC, 1190 + LIC) in boxes(rects, "licon", "A")
    half_box = CON["pad_li1_x_nm"] // 2
    assert (x - half_box, *CH["row_b"][:1], x + half_box, CH["row_b"][1]) in \
        boxes(rects, "li1", "A")
    assert node(3, "b") in boxes(rects, "li1", "A")          # the pin's covered node
    assert node(2, "b") not in boxes(rects, "li1", "A")      # covered, nothing attached


def test_pad_between_rows_b_and_c():
    """The inverter's pad at 1360: its li1 is the block between rows b and c over h 2..4."""
    sol = case("omtix_inv")
    sol["pads"][0]["level"] = 1360
    rects = geometry.build(sol, T)
    y0, y1 = CH["link_bc"]
    assert (2 * HALF - LI, y0, 4 * HALF + LI, y1) in boxes(rects, "li1", "A")
    assert y0 <= 1360 - LIC and 1360 + LIC <= y1
    assert pad_poly(1, 1360) in boxes(rects, "poly", "A")
    findings = checker.check(sol["width_sites"], rects, labels(sol), T)
    assert {f.rule for f in findings} <= {"pin.access"} and blocked(findings) == ["A"]


def test_inverter_pins():
    pins = {p.net: tuple(p[1:]) for p in geometry.pins(case("omtix_inv"), T)}
    yb, ya = T.track_y_nm(CH["row_tracks"][1]), T.track_y_nm(CH["row_tracks"][0])
    assert pins["A"] == (3 * HALF - LI, yb - LI, 3 * HALF + LI, yb + LI)
    assert pins["Y"] == (5 * HALF - LI, ya - LI, 5 * HALF + LI, ya + LI)
    rail = T["rails"]["met1_width_nm"] // 2
    assert pins["VGND"] == (0, -rail, 4 * SITE, rail)
    assert pins["VPWR"] == (0, HEIGHT - rail, 4 * SITE, HEIGHT + rail)


def test_split_column():
    """omtix_tgate column 4: the N piece of EN runs up to its pad at 1020, the P piece of ENB
    down to its pad at 1530, and the two keep poly.2."""
    rects = geometry.build(case("omtix_tgate"), T)
    x = col_x(4)
    en, enb = boxes(rects, "poly", "EN"), boxes(rects, "poly", "ENB")
    assert (x - GL, N_END, x + GL, 1020 + PAD_Y) in en
    assert pad_poly(4, 1020) in en
    assert enb == {(x - GL, 1530 - PAD_Y, x + GL, P_END), pad_poly(4, 1530)}
    assert (1530 - PAD_Y) - (1020 + PAD_Y) >= T["rules"]["poly_2_spacing"]
    y0, y1 = CH["link_ab"]
    assert (8 * HALF - LI, y0, 10 * HALF + LI, y1) in boxes(rects, "li1", "EN")
    half_box = CON["pad_li1_x_nm"] // 2
    assert (x - half_box, *CH["row_c"][:1], x + half_box, CH["row_c"][1]) in \
        boxes(rects, "li1", "ENB")
    gates = {(r.x0, r.y0, r.x1, r.y1): r.net for r in rects if r.layer == "gate"}
    assert gates[(x - GL, ROWS["ndiff_bottom_nm"], x + GL, ROWS["ndiff_bottom_nm"] + 420)] == "EN"
    assert gates[(x - GL, p_bottom(420), x + GL, ROWS["pdiff_top_nm"])] == "ENB"


def test_pad_covered_node_is_drawn_where_used():
    """EN's row-b run h 5..7 meets its pads' covered nodes 4 and 8; the other covered nodes
    (rows a and b, h 2, 3, 9, 10) are not drawn."""
    rects = geometry.build(case("omtix_tgate"), T)
    en = boxes(rects, "li1", "EN")
    b0, b1 = CH["row_b"]
    assert {node(h, "b") for h in (4, 5, 6, 7, 8)} <= en
    assert (4 * HALF, b0, 5 * HALF, b1) in en and (7 * HALF, b0, 8 * HALF, b1) in en
    assert not {node(h, r) for h in (2, 3, 9, 10) for r in "ab"} & en


def test_jog_and_shared_bar():
    """omtix_buf: n1's gates in columns 1 and 2 share a bar at 1700 to the pad in column 2; A
    jogs from column 3 to its pad in the gate-free column 4 at 1020."""
    rects = geometry.build(case("omtix_buf"), T)
    n1, a = boxes(rects, "poly", "n1"), boxes(rects, "poly", "A")
    assert n1 == {(col_x(1) - GL, N_END, col_x(1) + GL, P_END),
                  (col_x(2) - GL, N_END, col_x(2) + GL, P_END),
                  pad_poly(2, 1700),
                  (col_x(1) - GL, 1700 - JOG_Y, col_x(2) + GL, 1700 + JOG_Y)}
    assert a == {(col_x(3) - GL, N_END, col_x(3) + GL, P_END), pad_poly(4, 1020),
                 (col_x(3) - GL, 1020 - JOG_Y, col_x(4) + GL, 1020 + JOG_Y)}
    assert (col_x(4) - LIC, 1020 - LIC, col_x(4) + LIC, 1020 + LIC) in boxes(rects, "licon", "A")
    li = boxes(rects, "li1", "n1")
    d0, d1 = CH["row_d"]
    assert node(6, "d") in li and (6 * HALF, d0, 7 * HALF, d1) in li
    assert node(4, "c") not in li
    y0, y1 = CH["link_cd"]
    assert (4 * HALF - LI, y0, 6 * HALF + LI, y1) in li


def test_no_pad_keeps_poly_2_to_a_neighbouring_gate_line():
    """A pad's poly keeps 220 in x from the gate lines of the neighbouring columns."""
    gap = (col_x(2) - GL) - (col_x(1) + PAD_X)
    assert gap == 220 and gap >= T["rules"]["poly_2_spacing"]


# ---- psdm and npc bands ---------------------------------------------------------------------

def test_psdm_band_without_notch():
    rects = geometry.build(case("omtix_tgate"), T)
    y0 = p_bottom(420) - BANDS["psdm_pdiff_enclosure_nm"]
    assert boxes(rects, "psdm") == {(0, y0, 7 * SITE, BANDS["psdm_top_nm"])}


def test_psdm_notch():
    """omtix_tgwide: a 0.65 um pFET lowers the band to 1710, 95 nm over ENB's licon at 1530 in
    column 4, which takes a notch of licon.9 around it."""
    rects = geometry.build(case("omtix_tgwide"), T)
    y0 = p_bottom(650) - BANDS["psdm_pdiff_enclosure_nm"]
    assert y0 - (1530 + LIC) == 95
    keep = T["rules"]["licon_9_psdm_spacing"]
    x0, x1 = col_x(4) - LIC - keep, col_x(4) + LIC + keep
    top = BANDS["psdm_top_nm"]
    assert boxes(rects, "psdm") == {(0, y0, x0, top), (x0, 1530 + LIC + keep, x1, top),
                                    (x1, y0, 7 * SITE, top)}


def _inverter_wide_p():
    sol = case("omtix_inv")
    sol["devices"][1]["w_nm"] = 975
    return sol


def test_psdm_notch_at_and_past_the_limit():
    """Band at 1385 and the pad's licon top at 1275: exactly licon.9 apart, no notch; with
    licon.9 5 nm larger the licon needs one."""
    sol = _inverter_wide_p()
    y0 = p_bottom(975) - BANDS["psdm_pdiff_enclosure_nm"]
    assert 1190 + LIC + T["rules"]["licon_9_psdm_spacing"] == y0
    assert boxes(geometry.build(sol, T), "psdm") == {(0, y0, 4 * SITE, BANDS["psdm_top_nm"])}
    keep = T["rules"]["licon_9_psdm_spacing"] + 5
    psdm = boxes(geometry.build(sol, with_rules(licon_9_psdm_spacing=keep)), "psdm")
    assert (col_x(1) - LIC - keep, 1190 + LIC + keep, col_x(1) + LIC + keep,
            BANDS["psdm_top_nm"]) in psdm
    assert len(psdm) == 3


def _two_notches():
    """omtix_buf with 0.82 um pFETs and n1's two pieces on pads of their own in columns 1 and
    2, both at 1360: the band starts at 1540, so each licon takes a notch, and the notches are
    70 nm apart. The npc band ends 120 under the pFETs' gates."""
    sol = case("omtix_buf")
    for d in sol["devices"]:
        if d["row"] == "p":
            d["w_nm"] = 820
    sol["pads"][0] = {"column": 1, "level": 1360, "net": "n1", "gates": [1]}
    sol["pads"].append({"column": 2, "level": 1360, "net": "n1", "gates": [2]})
    return sol


def _notch_x(q):
    keep = T["rules"]["licon_9_psdm_spacing"]
    return col_x(q) - LIC - keep, col_x(q) + LIC + keep


def test_psdm_notches_merge():
    rects = geometry.build(_two_notches(), T)
    keep = T["rules"]["licon_9_psdm_spacing"]
    y0, top = p_bottom(820) - BANDS["psdm_pdiff_enclosure_nm"], BANDS["psdm_top_nm"]
    assert boxes(rects, "psdm") == {(0, y0, _notch_x(1)[0], top),
                                    (_notch_x(1)[0], 1360 + LIC + keep, _notch_x(2)[1], top),
                                    (_notch_x(2)[1], y0, 6 * SITE, top)}


@pytest.mark.parametrize("width, merged", [(70, False), (71, True)])
def test_psdm_notch_merge_limit(width, merged):
    """The notches are 70 nm apart: merged when psdm.1 asks more, kept apart otherwise."""
    assert _notch_x(2)[0] - _notch_x(1)[1] == 70
    psdm = boxes(geometry.build(_two_notches(), with_rules(psdm_1_width=width)), "psdm")
    assert len(psdm) == (3 if merged else 5)


def test_psdm_notches_need_psdm_1():
    raw = copy.deepcopy(T.raw)
    raw["rules"].pop("psdm_1_width", None)
    with pytest.raises(geometry.GeometryError, match="psdm_1_width"):
        geometry.build(_two_notches(), tech.Template(raw, T.path))


@pytest.mark.parametrize("name, levels", [("omtix_inv", [1190]), ("omtix_tgate", [1020, 1530]),
                                          ("omtix_buf", [1020, 1700])])
def test_npc_band(name, levels):
    sol = case(name)
    enc = BANDS["npc_licon_enclosure_nm"]
    core = BANDS["npc_core"]
    want = (0, min(core[0], min(levels) - LIC - enc), sol["width_sites"] * SITE,
            max(core[1], max(levels) + LIC + enc))
    assert boxes(geometry.build(sol, T), "npc") == {want}


def test_npc_band_holds_the_core():
    """A pad at 1190 alone would start the band at 1005; it starts at the core's 975."""
    (band,) = boxes(geometry.build(case("omtix_inv"), T), "npc")
    assert 1190 - LIC - BANDS["npc_licon_enclosure_nm"] > BANDS["npc_core"][0]
    assert band[1] == BANDS["npc_core"][0] and band[3] > BANDS["npc_core"][1]


# ---- faults the builder draws for the checker -----------------------------------------------

def test_split_pads_two_levels_apart_reach_the_checker():
    """EN at 1190 and ENB at 1530 in one column: 70 nm of poly between them, drawn as given."""
    sol = case("omtix_tgate")
    sol["pads"][1]["level"] = 1190
    rects = geometry.build(sol, T)
    found = {f.rule for f in checker.check(sol["width_sites"], rects, labels(sol), T)}
    assert "poly.2" in found


def test_level_outside_the_window_reaches_the_checker():
    """The inverter with a 0.85 um pFET and its pad at 1360: the licon is 190 under the P
    diffusion (licon.9 + psdm.5a asks 235), while the npc band keeps npc.4 exactly."""
    sol = _npc_gap_p(850)
    rects = geometry.build(sol, T)
    findings = checker.check(sol["width_sites"], rects, labels(sol), T)
    assert {f.rule for f in findings} == {"licon.9+psdm.5a", "pin.access"}
    assert blocked(findings) == BLOCKED["omtix_inv"]


# ---- npc.4 and poly.4 -----------------------------------------------------------------------

NPC_4 = T["rules"]["npc_4_gate_spacing"]
POLY_4 = T["rules"]["poly_4_diff_spacing"]


def _npc_gap_n(w_nm):
    """omtix_tgate with its inverter's nFET `w_nm` wide under EN's pad at 1020."""
    sol = case("omtix_tgate")
    sol["devices"][0]["w_nm"] = w_nm
    return sol


def _npc_gap_p(w_nm):
    """omtix_inv with its pFET `w_nm` wide and A's pad at 1360 in its own column."""
    sol = case("omtix_inv")
    sol["devices"][1]["w_nm"] = w_nm
    sol["pads"][0]["level"] = 1360
    return sol


def test_npc_4_under_an_nfet_gate():
    """EN's pad at 1020 starts the band at 835: a 0.51 um nFET's gate ends 90 under it, a
    0.515 um one 85 under it."""
    band_y0 = 1020 - LIC - BANDS["npc_licon_enclosure_nm"]
    assert band_y0 - (ROWS["ndiff_bottom_nm"] + 510) == NPC_4
    (band,) = boxes(geometry.build(_npc_gap_n(510), T), "npc")
    assert band[1] == band_y0
    with pytest.raises(geometry.GeometryError) as err:
        geometry.build(_npc_gap_n(515), T)
    assert str(err.value) == ("the npc band y [835, 1715], whose edge at 835 is set by the pad "
                              "of EN at column 1, level 1020, is 85 nm from the gate of device "
                              "MN_I (y [235, 750]); npc.4 needs 90")


def test_npc_4_over_a_pfet_gate():
    """A's pad at 1360 ends the band at 1545: a 0.85 um pFET's gate starts 90 over it, a
    0.855 um one 85 over it."""
    band_y1 = 1360 + LIC + BANDS["npc_licon_enclosure_nm"]
    assert p_bottom(850) - band_y1 == NPC_4
    (band,) = boxes(geometry.build(_npc_gap_p(850), T), "npc")
    assert band[3] == band_y1
    with pytest.raises(geometry.GeometryError, match="edge at 1545 is set by the pad of A at "
                       "column 1, level 1360, is 85 nm from the gate of device MP0"):
        geometry.build(_npc_gap_p(855), T)


def test_npc_4_core_band_at_the_widest_devices():
    """The core band is 90 over a 0.65 um nFET's gate and 165 under a 0.975 um pFET's; the
    inverter with both and its pad at 1190 draws the band from the core's 975."""
    lo, hi = BANDS["npc_core"]
    assert lo - (ROWS["ndiff_bottom_nm"] + ROWS["nfet_w_max_nm"]) == NPC_4
    assert p_bottom(ROWS["pfet_w_max_nm"]) - hi == 165
    sol = case("omtix_inv")
    sol["devices"][0]["w_nm"] = ROWS["nfet_w_max_nm"]
    sol["devices"][1]["w_nm"] = ROWS["pfet_w_max_nm"]
    enclosure = BANDS["npc_licon_enclosure_nm"]
    assert boxes(geometry.build(sol, T), "npc") == {(0, lo, 4 * SITE, 1190 + LIC + enclosure)}


def test_old_tgwide_is_refused():
    """The first omtix_tgwide, with a 0.975 um pFET under EN's pad in column 1: the npc band up
    to 1715 over ENB's pad covers that pFET's gate from 1510."""
    sol = case("omtix_tgwide")
    sol["devices"][1]["w_nm"] = 975
    with pytest.raises(geometry.GeometryError, match=r"edge at 1715 is set by the pad of ENB at "
                       r"column 4, level 1530, covers 205 nm of the gate of device MP_I "
                       r"\(y \[1510, 2485\]\); npc.4 needs 90"):
        geometry.build(sol, T)


@pytest.mark.parametrize("name, device", [("poly4_jog_n", "MP_A"), ("poly4_jog_p", "MN_A")])
def test_poly_4_at_the_limit(name, device):
    """A single-row piece whose jog ends 75 from the other row's diffusion passes poly.4, which
    the builder judges first; the full-width npc band then covers the gate of that diffusion."""
    sol = case(name)
    solution_io.check_solution(sol, T)
    with pytest.raises(geometry.GeometryError) as err:
        geometry.build(sol, T)
    assert str(err.value).startswith("the npc band") and f"device {device} " in str(err.value)
    assert "poly.4" not in str(err.value)


@pytest.mark.parametrize("name, says", [
    ("poly4_jog_n", "N gate piece of B in column 2, run to its jog at 1700: its poly is x 10 nm, "
                    "y 70 nm from the P diffusion of MP_A at edge 3, which it does not gate; "
                    "poly.4 needs 75"),
    ("poly4_jog_p", "P gate piece of B in column 2, run to its jog at 1020: its poly is x 10 nm, "
                    "y 70 nm from the N diffusion of MN_A at edge 3, which it does not gate; "
                    "poly.4 needs 75")])
def test_poly_4_past_the_limit(name, says):
    """The other row's device 5 nm wider: the piece's poly ends 70 from its diffusion."""
    sol = case(name)
    for d in sol["devices"]:
        if d["name"].endswith("_A"):
            d["w_nm"] += 5
    with pytest.raises(geometry.GeometryError) as err:
        geometry.build(sol, T)
    assert str(err.value) == says


def test_poly_4_names_the_pad():
    """The inverter's pad is 400 over the N diffusion: a template that asks 401 for poly.4
    refuses it, naming the pad."""
    geometry.build(case("omtix_inv"), with_rules(poly_4_diff_spacing=400))
    with pytest.raises(geometry.GeometryError, match=r"^pad of A at column 1, level 1190: its "
                       r"poly is x 0 nm, y 400 nm from the N diffusion of MN0 at edge 1"):
        geometry.build(case("omtix_inv"), with_rules(poly_4_diff_spacing=401))


@pytest.mark.parametrize("key, value", [("poly_4_diff_spacing", None),
                                        ("poly_4_diff_spacing", "75"),
                                        ("npc_4_gate_spacing", None),
                                        ("npc_4_gate_spacing", -90)])
def test_poly_4_and_npc_4_need_the_template(key, value):
    raw = copy.deepcopy(T.raw)
    if value is None:
        del raw["rules"][key]
    else:
        raw["rules"][key] = value
    with pytest.raises(geometry.GeometryError, match=f"needs {key}"):
        geometry.build(case("omtix_inv"), tech.Template(raw, T.path))


# ---- solutions the style can't draw ---------------------------------------------------------

def _pad(s, i, **values):
    s["pads"][i].update(values)


def _no_pad_for(s, net):
    s["pads"] = [p for p in s["pads"] if p["net"] != net]


GARBLED_TGATE = [
    (lambda s: s.pop("width_sites"), "width_sites"),
    (lambda s: s["devices"][0].update(model="nfet"), "unknown model"),
    (lambda s: s["devices"][0].pop("gate"), "lacks gate"),
    (lambda s: s["devices"][0].update(w_nm=ROWS["nfet_w_max_nm"] + 5), "outside"),
    (lambda s: s["devices"][1].update(model="sky130_fd_pr__pfet_01v8"), "mixes pFET Vts"),
    (lambda s: s["devices"][2].update(column=3), "2 columns apart"),
    (lambda s: s["devices"][2].update(model="sky130_fd_pr__nfet_01v8_lvt"),
     "column 4: the lvt nfet MN_T under the hvt pfet MP_T"),
    (lambda s: _pad(s, 0, level=1000), "not a contact level"),
    (lambda s: _pad(s, 0, column=0, gates=[1]), "column outside 1..5"),
    (lambda s: _pad(s, 0, gates=[]), "non-empty list"),
    (lambda s: _pad(s, 0, gates="1"), "non-empty list"),
    (lambda s: _pad(s, 0, gates=[1, 1]), "twice"),
    (lambda s: _pad(s, 0, column=3, gates=[1]), "spans more than one column"),
    (lambda s: _pad(s, 0, gates=[1, 2]), "column 2 holds no gate piece of EN"),
    (lambda s: _pad(s, 2, net="EN"), "reached by two pads"),
    (lambda s: _no_pad_for(s, "ENB"), "P gate piece of ENB in column 4 is reached by no pad"),
    (lambda s: s["pads"].pop(0), "single gate piece of EN in column 1 is reached by no pad"),
    (lambda s: (_pad(s, 1, level=1530), _pad(s, 2, level=1020)), "poly of"),
    (lambda s: _pad(s, 2, column=3, level=1020), "meet"),
    (lambda s: s["li1"].append({"row": "e", "h": 4, "net": "EN"}), "'a', 'b', 'c' or 'd'"),
    (lambda s: s["pins"][0].update(row="e"), "'a', 'b', 'c' or 'd'"),
    (lambda s: s["li1"].append({"row": "b", "h": 5, "net": "A"}), "two nets"),
    (lambda s: s["li1"].append({"row": "d", "h": 9, "net": "A"}), "nodes of A and Z"),
    (lambda s: s["li1"].append({"row": "a", "h": 9, "net": "A"}), "the pad of EN covers it"),
    (lambda s: s["li1"].append({"row": "a", "h": 12, "net": "Z"}), "alone"),
    (lambda s: s["li1"][0].update(h=1), "h outside 2..12"),
    (lambda s: s["bridges"].append({"edge": 4, "row": "pt", "net": "A"}),
     "row must be one of n, p"),
    (lambda s: s["bridges"].append({"edge": 4, "row": "n", "net": "A"}), "no row-a node of A"),
    (lambda s: s["bridges"].append({"edge": 3, "row": "p", "net": "A"}), "no p terminal of A"),
    (lambda s: s["links"].append({"h": 7, "rows": "ac", "net": "A"}), "rows must be one of"),
    (lambda s: s["links"].append({"h": 7, "rows": "cd", "net": "A"}),
     "needs row-c and row-d nodes of A"),
    (lambda s: s["links"].append({"h": 7, "net": "A"}), "lacks rows"),
    (lambda s: s["mcons"].append({"h": 7, "t": 3, "net": "A"}), "no li1 of A"),
    (lambda s: s["mcons"].append({"h": 9, "t": 1, "net": "A"}), "no li1 of A"),
    (lambda s: s["mcons"].append({"h": 6, "t": 3, "net": "EN"}), "no met1 node"),
    (lambda s: s["met1"].append({"h": 7, "t": 5, "net": "A"})
     or s["mcons"].append({"h": 7, "t": 5, "net": "A"}), "within one step"),
    (lambda s: s["met1"].append({"h": 9, "t": 1, "net": "A"}), "met1 nodes of A and Z"),
    (lambda s: s["met1"].append({"h": 13, "t": 1, "net": "A"}), "h 2..12"),
    (lambda s: s["pins"][1].update(h=4), "odd h"),
    (lambda s: s["pins"][0].update(row="c"), "row-c li1 node"),
]


@pytest.mark.parametrize("change, says", GARBLED_TGATE)
def test_refused(change, says):
    sol = case("omtix_tgate")
    change(sol)
    with pytest.raises(geometry.GeometryError) as err:
        geometry.build(sol, T)
        geometry.pins(sol, T)
    assert says in str(err.value)


def test_jog_into_a_column_of_another_net():
    """omtix_buf: A's pad moved into column 2, whose gate is n1."""
    sol = case("omtix_buf")
    sol["pads"][1].update(column=2, gates=[3])
    with pytest.raises(geometry.GeometryError, match="poly of .* n1 .* meet"):
        geometry.build(sol, T)


def test_piece_touching_a_second_pad():
    """omtix_buf: column 2's own pad at 1190 while the bar from column 1 still ends on a pad in
    column 2 at 1700: column 2's piece reaches both."""
    sol = case("omtix_buf")
    sol["pads"][0]["gates"] = [1]
    sol["pads"].append({"column": 2, "level": 1190, "net": "n1", "gates": [2]})
    with pytest.raises(geometry.GeometryError, match="column 2 is reached by two pads"):
        geometry.build(sol, T)


def test_pads_of_two_nets_on_one_node():
    """omtix_nand2 with B one level above A's: the poly keeps clear, row b's node 4 does not."""
    sol = case("omtix_nand2")
    sol["pads"][1]["level"] = 1190
    with pytest.raises(geometry.GeometryError, match="pads of B and A both cover row-b node h=4"):
        geometry.build(sol, T)


def test_pin_needs_two_nodes_or_a_pad():
    """Nodes of Z at h 13 on rows c and d are joined by a link, so li.6 holds, but a pin there
    sits in a piece of one node a row."""
    sol = case("omtix_tgate")
    sol["width_sites"] = 8
    sol["li1"] += [{"row": "c", "h": 13, "net": "Z"}, {"row": "d", "h": 13, "net": "Z"}]
    sol["links"].append({"h": 13, "rows": "cd", "net": "Z"})
    geometry.build(sol, T)
    sol["pins"].append({"net": "Z", "row": "d", "h": 13})
    with pytest.raises(geometry.GeometryError, match="neither on a pad nor in a piece"):
        geometry.pins(sol, T)


@pytest.mark.parametrize("key, value", [("ndiff_bottom_nm", ROWS["ndiff_bottom_nm"] - 5),
                                        ("pdiff_top_nm", ROWS["pdiff_top_nm"] + 5)])
def test_row_abutment_guard(key, value):
    """Poly 5 nm past half of poly.2 from the cell's edge is refused."""
    geometry.build(case("omtix_inv"), T)
    raw = copy.deepcopy(T.raw)
    raw["rows"][key] = value
    with pytest.raises(geometry.GeometryError, match="poly.2 with the mirrored row"):
        geometry.build(case("omtix_inv"), tech.Template(raw, T.path))


def test_widest_devices_draw():
    """The template's widest nFET and pFET draw; their levels are the checker's to judge."""
    sol = case("omtix_inv")
    sol["devices"][0]["w_nm"] = ROWS["nfet_w_max_nm"]
    sol["devices"][1]["w_nm"] = ROWS["pfet_w_max_nm"]
    geometry.build(sol, T)


# ---- the .mag writer ------------------------------------------------------------------------

PORTS = {"omtix_inv": ["A", "Y"], "omtix_tgwide": ["A", "EN", "Z"]}


def _write(name, path):
    sol = case(name)
    mag.write_mag(name, geometry.build(sol, T), geometry.pins(sol, T), T, path,
                  PORTS[name] + ["VGND", "VNB", "VPB", "VPWR"])
    return path.read_text()


def test_mag(tmp_path):
    text = _write("omtix_inv", tmp_path / "a.mag")
    assert text.startswith("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n")
    for line in ("<< scnmos >>", "<< scpmoshvt >>", "<< polycont >>",
                 f"string FIXED_BBOX 0 0 {4 * SITE // 5} {HEIGHT // 5}",
                 "port 1 nsew signal input", "port 2 nsew signal output",
                 "string generator omtix place"):
        assert line in text
    assert _write("omtix_inv", tmp_path / "b.mag") == text


def test_mag_psdm_notch_and_npc(tmp_path):
    text = _write("omtix_tgwide", tmp_path / "w.mag")
    props = dict(line.split(" ", 2)[1:] for line in text.splitlines()
                 if line.startswith("string MASKHINTS_"))
    psdm = [int(v) * 5 for v in props["MASKHINTS_PSDM"].split()]
    quads = sorted(tuple(psdm[i:i + 4]) for i in range(0, len(psdm), 4))
    keep = T["rules"]["licon_9_psdm_spacing"]
    x0, x1 = col_x(4) - LIC - keep, col_x(4) + LIC + keep
    y0, top = p_bottom(650) - BANDS["psdm_pdiff_enclosure_nm"], BANDS["psdm_top_nm"]
    assert quads == sorted([(0, y0, x0, 1530 + LIC + keep), (x1, y0, 7 * SITE, 1530 + LIC + keep),
                            (0, 1530 + LIC + keep, 7 * SITE, top)])
    npc = [int(v) * 5 for v in props["MASKHINTS_NPC"].split()]
    assert npc == [0, 1020 - LIC - BANDS["npc_licon_enclosure_nm"], 7 * SITE,
                   1530 + LIC + BANDS["npc_licon_enclosure_nm"]]


def test_tiles_disjoint():
    tiles = mag.tiles([(0, 0, 10, 10), (5, 5, 20, 20)], [(8, 8, 12, 12)])
    area = sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in tiles)
    assert area == 100 + 225 - 25 - 16
