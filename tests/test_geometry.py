"""Geometry of hand-written solutions in the channel style (li1 rows A, B and C), and clear
errors for solutions the style can't draw.

In: tests/cases/geometry/*.json (an inverter, an and2, and two nand2s routed over row C, the
second with two nets on it, each signed off by drc, abutment, lvs, pex, lef and original when
written) and edits of them. Out: pytest results. Expected places come
from the template's numbers, so a template change moves them with it.
"""
import copy
import json
from collections import Counter
from pathlib import Path

import pytest

from omtix import tech
from omtix.layout import geometry, mag
from omtix.place import checker, solution_io

CASES = Path(__file__).parent / "cases" / "geometry"
T = tech.load()
CH, ROWS = T["channel"], T["rows"]
HALF = T["grid"]["half_column_nm"]
LI = T["rules"]["li_1_width"] // 2


def n_row(w_nm):
    """The n diffusion's y range for a width, as the template places the row."""
    if "ndiff_bottom_nm" in ROWS:
        return ROWS["ndiff_bottom_nm"], ROWS["ndiff_bottom_nm"] + w_nm
    return ROWS["ndiff_top_nm"] - w_nm, ROWS["ndiff_top_nm"]


def case(name):
    return json.loads((CASES / f"{name}.json").read_text())


def labels(sol):
    return [(p.net, (p.x0 + p.x1) // 2, (p.y0 + p.y1) // 2) for p in geometry.pins(sol, T)
            if p.net not in geometry.RAIL_NETS + geometry.BODY_NETS]


def boxes(rects, layer, net=None):
    return {(r.x0, r.y0, r.x1, r.y1) for r in rects if r.layer == layer
            and (net is None or r.net == net)}


@pytest.mark.parametrize("name", ["omtix_sinv", "omtix_sand2", "omtix_snand2c",
                                  "omtix_snand2x"])
def test_cases_pass_the_checker(name):
    sol = case(name)
    solution_io.check_solution(sol, T)
    rects = geometry.build(sol, T)
    assert checker.check(sol["width_sites"], rects, labels(sol), T) == []


def test_inverter_rects():
    sol = case("omtix_sinv")
    rects = geometry.build(sol, T)
    assert Counter(r.layer for r in rects) == {
        "li1": 15, "mcon": 8, "licon": 5, "poly": 3, "ndiff": 2, "pdiff": 2, "gate": 2,
        "met1": 2, "nwell": 1, "nsdm": 1, "psdm": 1, "npc": 1, "stdcell": 1, "hvtp": 1}
    n, p = sol["devices"]
    x = T.site_nm + T.site_nm // 2
    gl = T["device"]["gate_length_nm"] // 2
    assert {(r.x0, r.y0, r.x1, r.y1) for r in rects if r.layer == "gate"} == {
        (x - gl, n_row(n["w_nm"])[0], x + gl, n_row(n["w_nm"])[1]),
        (x - gl, ROWS["pdiff_bottom_nm"], x + gl, ROWS["pdiff_bottom_nm"] + p["w_nm"])}
    pad_x, pw = 2 * T.site_nm + T.site_nm // 2, CH["pad_poly_width_nm"] // 2
    poly = boxes(rects, "poly")
    assert (pad_x - pw, CH["pad_poly"][0], pad_x + pw, CH["pad_poly"][1]) in poly
    assert (x - gl, CH["jog_poly"][0], pad_x + gl, CH["jog_poly"][1]) in poly
    y = boxes(rects, "li1", "Y")
    e = T.site_nm                                    # edge 1 = h 2
    assert (e - LI, *CH["n_bridge"][:1], e + LI, CH["n_bridge"][1]) in y
    assert (e - LI, CH["link"][0], e + LI, CH["link"][1]) in y
    assert (e - LI, CH["p_bridge"][0], e + LI, CH["p_bridge"][1]) in y
    pl = CH["pad_li1_width_nm"] // 2
    assert (pad_x - pl, CH["row_b"][0], pad_x + pl, CH["row_b"][1]) in boxes(rects, "li1", "A")
    assert all(r.net for r in rects if r.layer in ("ndiff", "pdiff", "poly", "licon", "li1",
                                                   "mcon", "met1", "gate"))


def test_inverter_pins():
    sol = case("omtix_sinv")
    pins = {p.net: tuple(p[1:]) for p in geometry.pins(sol, T)}
    ya, yb = T.track_y_nm(CH["row_a_track"]), T.track_y_nm(CH["row_b_track"])
    assert pins["A"] == (5 * HALF - LI, yb - LI, 5 * HALF + LI, yb + LI)
    assert pins["Y"] == (3 * HALF - LI, ya - LI, 3 * HALF + LI, ya + LI)
    rail = T["rails"]["met1_width_nm"] // 2
    assert pins["VGND"] == (0, -rail, 4 * T.site_nm, rail)


def test_pad_covered_node_is_drawn_where_used():
    """n0's row-B run 10..11 meets its pad at column 6 (h 13): the covered node 12 is drawn and
    joined; the covered node 14 (unused) is not."""
    rects = geometry.build(case("omtix_sand2"), T)
    b0, b1 = CH["row_b"]
    n0 = boxes(rects, "li1", "n0")
    assert (12 * HALF - LI, b0, 12 * HALF + LI, b1) in n0
    assert (11 * HALF, b0, 12 * HALF, b1) in n0
    assert (14 * HALF - LI, b0, 14 * HALF + LI, b1) not in n0


def test_met1_filler_only_beside_a_pad():
    """A join from an mcon pad is pad-tall only up to the next node's edge (the notch that
    Magic's met1.2 finds), never over the whole join."""
    rects = geometry.build(case("omtix_sand2"), T)
    m = T["met1"]
    ww, py = m["wire_width_nm"] // 2, m["via_pad_y_nm"] // 2
    y = T.track_y_nm(T["rows"]["p_via_track"])
    filler = [r for r in boxes(rects, "met1", "n0") if r[3] - r[1] == 2 * py
              and r[2] - r[0] != m["via_pad_x_nm"]]
    assert filler == [(4 * HALF, y - py, 5 * HALF - ww, y + py)]


def test_row_c_rects():
    """omtix_snand2c: Y's p stubs at edges 2 and 4 go up top bridges to its row-C run h 4..8;
    the run carries an mcon on track 6 at h 5 and Y's pin at h 7."""
    sol = case("omtix_snand2c")
    rects = geometry.build(sol, T)
    y = boxes(rects, "li1", "Y")
    c0, c1 = CH["row_c"]
    for e in (2, 4):
        x = e * T.site_nm
        assert (x - LI, CH["p_top_bridge"][0], x + LI, CH["p_top_bridge"][1]) in y
        assert (x - LI, *ROWS["p_stub"][:1], x + LI, ROWS["p_stub"][1]) in y
    assert CH["p_top_bridge"] == [ROWS["p_stub"][1], c0]
    assert {(h * HALF - LI, c0, h * HALF + LI, c1) for h in range(4, 9)} <= y
    yc = T.track_y_nm(CH["row_c_track"])
    mc = T["device"]["mcon_nm"] // 2
    assert (5 * HALF - mc, yc - mc, 5 * HALF + mc, yc + mc) in boxes(rects, "mcon", "Y")
    assert c0 <= yc - mc and yc + mc <= c1
    m = T["met1"]
    px, py = m["via_pad_x_nm"] // 2, m["via_pad_y_nm"] // 2
    assert (5 * HALF - px, yc - py, 5 * HALF + px, yc + py) in boxes(rects, "met1", "Y")
    pins = {p.net: tuple(p[1:]) for p in geometry.pins(sol, T)}
    assert pins["Y"] == (7 * HALF - LI, yc - LI, 7 * HALF + LI, yc + LI)
    # the VPWR stubs at edges 1 and 5 run through row C, two half-columns from Y's run
    vpwr = boxes(rects, "li1", "VPWR")
    for e in (1, 5):
        assert (e * T.site_nm - LI, ROWS["p_stub"][0], e * T.site_nm + LI,
                T.height_nm + T["rails"]["li1_strip_half_nm"]) in vpwr


def test_row_c_node_with_top_bridge_alone_is_drawn():
    """A lone row-C node over a top bridge is one li1 piece with the p stub (li.6 holds)."""
    sol = case("omtix_sinv")
    sol["li1"].append({"row": "c", "h": 2, "net": "Y"})
    sol["bridges"].append({"edge": 1, "row": "pt", "net": "Y"})
    rects = geometry.build(sol, T)
    assert (2 * HALF - LI, *CH["row_c"][:1], 2 * HALF + LI, CH["row_c"][1]) in \
        boxes(rects, "li1", "Y")
    assert checker.check(sol["width_sites"], rects, labels(sol), T) == []


def test_row_c_over_a_p_stub_of_another_net():
    """omtix_snand2x: A's row-C nodes at h 10 (straight above) and h 9 (diagonal) clear Y's p
    stub at edge 5 by li.3 exactly in y."""
    rects = geometry.build(case("omtix_snand2x"), T)
    a, y = boxes(rects, "li1", "A"), boxes(rects, "li1", "Y")
    x = 5 * T.site_nm
    assert (x - LI, ROWS["p_stub"][0], x + LI, ROWS["p_stub"][1]) in y
    assert {(h * HALF - LI, CH["row_c"][0], h * HALF + LI, CH["row_c"][1]) for h in (9, 10)} <= a
    assert CH["row_c"][0] - ROWS["p_stub"][1] == T["rules"]["li_3_spacing"]


def test_mag(tmp_path):
    sol = case("omtix_sinv")
    path = tmp_path / "omtix_sinv.mag"
    mag.write_mag("omtix_sinv", geometry.build(sol, T), geometry.pins(sol, T), T, path,
                  ["A", "Y", "VGND", "VNB", "VPB", "VPWR"])
    text = path.read_text()
    assert text.startswith("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n")
    for line in ("<< scnmos >>", "<< scpmoshvt >>", "<< polycont >>",
                 f"string FIXED_BBOX 0 0 {4 * T.site_nm // 5} {T.height_nm // 5}",
                 "port 1 nsew signal input", "port 2 nsew signal output",
                 "string generator omtix place"):
        assert line in text


def test_tiles_disjoint():
    tiles = mag.tiles([(0, 0, 10, 10), (5, 5, 20, 20)], [(8, 8, 12, 12)])
    area = sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in tiles)
    assert area == 100 + 225 - 25 - 16


def _pad_ok_break(s):
    s["width_sites"] = 7
    s["devices"].append(dict(s["devices"][1], name="MP1", model="sky130_fd_pr__pfet_01v8",
                             column=4))


@pytest.mark.parametrize("change, says", [
    (lambda s: s.pop("width_sites"), "width_sites"),
    (lambda s: s["devices"][0].update(model="nfet"), "unknown model"),
    (lambda s: s["devices"][0].pop("gate"), "lacks gate"),
    (lambda s: s["devices"][1].update(gate="B"), "gates A and B differ"),
    (lambda s: s["devices"][0].update(w_nm=T["rows"]["nfet_w_max_nm"] + 5), "outside"),
    (_pad_ok_break, "mixes pFET Vts"),
    (lambda s: s["li1"][0].update(row="d"), "row must be 'a', 'b' or 'c'"),
    (lambda s: s["pins"][1].update(row="d"), "row must be 'a', 'b' or 'c'"),
    (lambda s: s["bridges"][0].update(row="c"), "row must be one of n, p, pt"),
    (lambda s: s["li1"].append({"row": "c", "h": 4, "net": "Y"}), "VPWR stub at edge 2"),
    (lambda s: s["li1"].append({"row": "c", "h": 5, "net": "A"}), "VPWR stub at edge 2"),
    (lambda s: s["bridges"].append({"edge": 1, "row": "pt", "net": "Y"}), "no row-c node"),
    (lambda s: s["li1"].append({"row": "c", "h": 2, "net": "Y"})
     or s["bridges"].append({"edge": 1, "row": "pt", "net": "A"}), "no p terminal of A"),
    (lambda s: s["li1"].append({"row": "c", "h": 2, "net": "Y"}), "alone"),
    (lambda s: s["met1"].append({"h": 2, "t": 6, "net": "Y"})
     or s["mcons"].append({"h": 2, "t": 6, "net": "Y"}), "no li1 of Y"),
    (lambda s: s["li1"].append({"row": "c", "h": 2, "net": "Y"})
     or s["bridges"].append({"edge": 1, "row": "pt", "net": "Y"})
     or s["pins"].append({"net": "Y", "row": "c", "h": 3}), "row-c li1 node"),
    (lambda s: s["li1"][0].update(h=1), "h outside 2..6"),
    (lambda s: s["li1"].append({"row": "a", "h": 4, "net": "A"}), "nodes of Y and A"),
    (lambda s: s["li1"].append({"row": "b", "h": 4, "net": "Y"}), "the pad of A covers it"),
    (lambda s: s["li1"].append({"row": "b", "h": 3, "net": "Y"}), "nodes of Y and A"),
    (lambda s: s["li1"].append({"row": "a", "h": 5, "net": "A"}), "alone"),
    (lambda s: s["links"].append({"h": 3, "net": "Y"}), "link"),
    (lambda s: s["bridges"].append({"edge": 2, "row": "n", "net": "VGND"}), "no row-a node"),
    (lambda s: s["pins"][1].update(h=2), "odd h"),
    (lambda s: s["pins"][1].update(row="b"), "row-b li1 node"),
    (lambda s: s["li1"].pop(1) and s["pins"][1].update(h=3, row="b"), "row-b li1 node"),
    (lambda s: s["mcons"].append({"h": 3, "t": 2, "net": "Y"}), "no met1 node"),
    (lambda s: s["mcons"].append({"h": 3, "t": 4, "net": "Y"}), "no li1 of Y"),
    (lambda s: s["mcons"].append({"h": 4, "t": 1, "net": "Y"}), "no li1 of Y"),
    (lambda s: s["met1"].extend([{"h": 2, "t": 1, "net": "Y"}, {"h": 3, "t": 1, "net": "A"}]),
     "met1 nodes of Y and A"),
    (lambda s: s["met1"].append({"h": 7, "t": 1, "net": "Y"}), "h 2..6"),
    (lambda s: s["met1"].extend([{"h": 2, "t": 1, "net": "Y"}, {"h": 3, "t": 2, "net": "Y"}])
     or s["mcons"].extend([{"h": 2, "t": 1, "net": "Y"}, {"h": 3, "t": 2, "net": "Y"}]),
     "within one step"),
])
def test_garbled(change, says):
    sol = case("omtix_sinv")
    change(sol)
    with pytest.raises(geometry.GeometryError) as err:
        geometry.build(sol, T)
        geometry.pins(sol, T)
    assert says in str(err.value)


def test_pin_needs_two_nodes_or_a_pad():
    """Z's nodes at h 9 on rows A and B are joined by a link (li.6 holds), but a pin there sits
    in a piece of one node a row: refused."""
    sol = case("omtix_sinv")
    sol["width_sites"] = 6
    sol["li1"] += [{"row": "a", "h": 9, "net": "Z"}, {"row": "b", "h": 9, "net": "Z"}]
    sol["links"].append({"h": 9, "net": "Z"})
    geometry.build(sol, T)
    sol["pins"].append({"net": "Z", "row": "a", "h": 9})
    with pytest.raises(geometry.GeometryError, match="neither on a pad nor in a piece"):
        geometry.pins(sol, T)


def test_row_abutment_guard():
    """A pfet width whose poly end comes within half of poly.2 of the cell's top (the mirrored
    row above) is refused; the widest that keeps it passes."""
    sol = case("omtix_sinv")
    p = sol["devices"][1]
    w = (T.height_nm - T["rules"]["poly_2_spacing"] // 2 - T["device"]["poly_endcap_nm"]
         - ROWS["pdiff_bottom_nm"])
    raw = copy.deepcopy(T.raw)
    raw["rows"]["pfet_w_max_nm"] = w + 5            # past the template's own limit
    p["w_nm"] = w + 5
    with pytest.raises(geometry.GeometryError, match="poly.2"):
        geometry.build(sol, tech.Template(raw, T.path))
    p["w_nm"] = w
    geometry.build(sol, T)


@pytest.mark.parametrize("row", ["n", "p"])
def test_template_widest_device_fits_the_row(row):
    """The template's widest nfet and pfet draw without breaking row abutment (poly.2 and
    difftap.3 with the mirrored row): else the placer may pick a width that signoff's abutment
    check refuses."""
    sol = case("omtix_sinv")
    d = sol["devices"][0 if row == "n" else 1]
    d["w_nm"] = ROWS["nfet_w_max_nm" if row == "n" else "pfet_w_max_nm"]
    geometry.build(sol, T)


@pytest.mark.parametrize("edit, match", [
    (lambda s: s.pop("links"), "missing keys: links"),
    (lambda s: s["li1"][0].pop("row"), "lacks 'row'"),
    (lambda s: s["li1"][0].update(row="n"), "not one of 'a', 'b', 'c'"),
    (lambda s: s["pins"][0].update(row="pt"), "not one of 'a', 'b', 'c'"),
    (lambda s: s["bridges"][0].update(row="c"), "not one of 'n', 'p', 'pt'"),
    (lambda s: s["devices"][0].update(row="pt"), "not one of 'n', 'p'"),
    (lambda s: s["pins"][0].pop("row"), "lacks 'row'"),
    (lambda s: s["links"][0].update(h="2"), "not an integer"),
    (lambda s: s["devices"][0].update(flip=2), "not 0 or 1"),
    (lambda s: s["devices"][0].update(flip=True), "not 0 or 1"),
])
def test_solution_file_new_keys(edit, match):
    sol = case("omtix_sinv")
    solution_io.check_solution(sol, T)
    edit(sol)
    with pytest.raises(solution_io.SolutionError, match=match):
        solution_io.check_solution(sol, T)


def test_solution_file_row_c():
    """Row "c" for li1 nodes and pins, and "pt" for bridges, are accepted."""
    solution_io.check_solution(case("omtix_snand2c"), T)
