"""A solution file's grid objects as rectangles, per docs/layout-style.md (li1 rows A, B, C).

In: a solution (the dict of build/place/CELL.json) and a `omtix.tech.Template`.
Out: `build` -> list of shapes.Rect in nm; `pins` -> list of Pin label boxes in nm.
Diffusion comes as one rect per terminal (source/drain piece, with its net); the channel under
each gate is the `gate` rect (kind = device model), so a row's diffusion is its ndiff/pdiff
rects together with its gate rects. Li1 nodes (rows A, B and C) are the listed ones plus those a
pad covers (row B, h-1 .. h+1 of its column); a covered node is drawn where something attaches
to it; a row-C node where a VPWR stub crosses row C (h 2e-1 .. 2e+1 at a VPWR edge e) is
refused. The n row is [ndiff_top_nm - w, ndiff_top_nm], or [ndiff_bottom_nm, + w] where the
template gives that key instead. A solution that breaks the style (including a width whose
poly or diffusion comes too near the mirrored row above or below) or is garbled raises
GeometryError (a ValueError) naming the object.
"""
from typing import NamedTuple

from omtix.layout.shapes import Rect

RAIL_NETS = ("VGND", "VPWR")       # met1 rails at y = 0 and y = height
BODY_NETS = ("VNB", "VPB")         # substrate and nwell
LI_ROWS = ("a", "b", "c")          # li1 rows: A and B in the channel, C above the p stubs
# a bridge's row -> (the terminal row it starts from, the li1 row it reaches, its [channel] key)
BRIDGES = {"n": ("n", "a", "n_bridge"), "p": ("p", "b", "p_bridge"),
           "pt": ("p", "c", "p_top_bridge")}


class GeometryError(ValueError):
    """A solution that the style can't draw."""


class Pin(NamedTuple):
    """A label box in nm: signal pins on li1, VGND/VPWR on met1, VPB on nwell, VNB on the
    substrate."""
    net: str
    x0: int
    y0: int
    x1: int
    y1: int


def _need(obj, keys, what):
    if not isinstance(obj, dict):
        raise GeometryError(f"{what}: expected an object, got {obj!r}")
    missing = [k for k in keys if k not in obj]
    if missing:
        raise GeometryError(f"{what}: lacks {', '.join(missing)}: {obj!r}")
    for k in keys:
        if k not in ("net", "left", "right", "gate", "model", "row", "name") \
                and not isinstance(obj[k], int):
            raise GeometryError(f"{what}: {k} must be an integer: {obj!r}")
    return obj


def _list(solution, key):
    value = solution.get(key, [])
    if not isinstance(value, list):
        raise GeometryError(f"solution: {key} must be a list")
    return value


def _devices(solution, t, width_sites):
    """Check the devices; return {(row, column): device}."""
    models = t["devices"]
    dev_t = t["device"]
    rows = t["rows"]
    placed = {}
    for d in _list(solution, "devices"):
        _need(d, ("name", "model", "row", "w_nm", "l_nm", "column", "left", "gate", "right"),
              "device")
        if d["model"] not in models:
            raise GeometryError(f"device {d['name']}: unknown model {d['model']}")
        m = models[d["model"]]
        if d["row"] != m["row"]:
            raise GeometryError(f"device {d['name']}: {d['model']} belongs in row {m['row']}")
        w_max = rows["nfet_w_max_nm" if d["row"] == "n" else "pfet_w_max_nm"]
        if not m["w_min_nm"] <= d["w_nm"] <= w_max:
            raise GeometryError(f"device {d['name']}: w {d['w_nm']} nm outside "
                                f"[{m['w_min_nm']}, {w_max}]")
        if d["l_nm"] != dev_t["gate_length_nm"] or d["l_nm"] < m["l_min_nm"]:
            raise GeometryError(f"device {d['name']}: l {d['l_nm']} nm; the style draws "
                                f"{dev_t['gate_length_nm']} nm gates only "
                                f"({d['model']} needs >= {m['l_min_nm']})")
        c = d["column"]
        if not 1 <= c <= width_sites - 2:
            raise GeometryError(f"device {d['name']}: column {c} outside 1..{width_sites - 2}")
        if (d["row"], c) in placed:
            raise GeometryError(f"device {d['name']}: column {c} row {d['row']} already holds "
                                f"{placed[(d['row'], c)]['name']}")
        placed[(d["row"], c)] = d
    for (row, c), d in placed.items():
        other = placed.get((row, c + 1))
        if other:
            if d["right"] != other["left"]:
                raise GeometryError(f"devices {d['name']} and {other['name']} share edge {c + 1} "
                                    f"with nets {d['right']} and {other['left']}")
            same_vt = models[d["model"]]["vt"] == models[other["model"]]["vt"]
            if d["w_nm"] != other["w_nm"] or not same_vt:
                raise GeometryError(f"devices {d['name']} and {other['name']} share edge {c + 1} "
                                    f"but differ in width or Vt")
        for k in range(2, t.dist.break_cols):
            far = placed.get((row, c + k))
            if far and (row, c + 1) not in placed:
                raise GeometryError(f"devices {d['name']} and {far['name']}: {k} columns apart "
                                    f"in row {row}; a break takes {t.dist.break_cols}")
        other_row = placed.get(("p" if row == "n" else "n", c))
        if other_row and other_row["gate"] != d["gate"]:
            raise GeometryError(f"column {c}: gates {d['gate']} and {other_row['gate']} differ")
    return placed


def _edge_nets(placed):
    """{(row, edge): net} of every device terminal."""
    nets = {}
    for (row, c), d in placed.items():
        for edge, net in ((c, d["left"]), (c + 1, d["right"])):
            if nets.setdefault((row, edge), net) != net:
                raise GeometryError(f"edge {edge} row {row}: nets {nets[(row, edge)]} and {net}")
    return nets


def _h_range(width_sites):
    """Half-columns that routing uses: 2 .. 2W-2 (docs/layout-style.md, Grid)."""
    return 2, 2 * width_sites - 2


class _Rows:
    """Li1 nodes of rows A, B and C: the listed ones and those a pad covers (row B, h-1..h+1 of
    the pad's column h). `net(row, h)` is the node's net or None; `use` marks a covered node that
    something attaches to, so that it is drawn; `drawn()` is {(row, h): net} to draw."""

    def __init__(self, listed, covered):
        self.listed, self.covered, self.used = listed, covered, set()

    def net(self, row, h):
        return self.listed.get((row, h), self.covered.get((row, h)))

    def use(self, row, h):
        self.used.add((row, h))

    def drawn(self):
        out = dict(self.listed)
        for key in self.used:
            out.setdefault(key, self.covered[key] if key in self.covered else self.listed[key])
        for (row, h), net in list(self.listed.items()):
            for k in ((row, h - 1), (row, h + 1)):
                if self.covered.get(k) == net:
                    out[k] = net
        return out


def _li1_nodes(solution, pad_nets, width_sites):
    """Check the li1 entries against each other and the pads; return a `_Rows`."""
    lo, hi = _h_range(width_sites)
    covered = {}
    for col, net in pad_nets.items():
        for h in (2 * col, 2 * col + 1, 2 * col + 2):
            if covered.setdefault(("b", h), net) != net:
                raise GeometryError(f"pads of {net} and {covered[('b', h)]} both cover row-B "
                                    f"node h={h}")
    listed = {}
    for n in _list(solution, "li1"):
        _need(n, ("row", "h", "net"), "li1 node")
        if n["row"] not in LI_ROWS:
            raise GeometryError(f"li1 node {n}: row must be 'a', 'b' or 'c'")
        if not lo <= n["h"] <= hi:
            raise GeometryError(f"li1 node {n}: h outside {lo}..{hi}")
        key = (n["row"], n["h"])
        if listed.setdefault(key, n["net"]) != n["net"]:
            raise GeometryError(f"li1 node row {n['row']} h={n['h']}: two nets")
        if covered.get(key, n["net"]) != n["net"]:
            raise GeometryError(f"li1 node {n}: the pad of {covered[key]} covers it")
    rows = _Rows(listed, covered)
    for (row, h), net in sorted({**covered, **listed}.items()):
        other = rows.net(row, h + 1)
        if other is not None and other != net:
            raise GeometryError(f"row-{row} li1 nodes of {net} and {other} at h={h},{h + 1}")
    return rows


def build(solution: dict, template) -> list:
    """Rectangles (nm) of every layer for one solution; see the module docstring."""
    t = template
    if not isinstance(solution, dict):
        raise GeometryError("solution: expected an object")
    width_sites = solution.get("width_sites")
    if not isinstance(width_sites, int) or width_sites < 3:
        raise GeometryError(f"solution: width_sites must be an integer >= 3, "
                            f"got {width_sites!r}")
    site = t.site_nm
    height = t.height_nm
    width = site * width_sites
    half = t["grid"]["half_column_nm"]
    rows, chan, dev_t, met1_t, bands = t["rows"], t["channel"], t["device"], t["met1"], t["bands"]
    rules = t["rules"]
    models = t["devices"]
    placed = _devices(solution, t, width_sites)
    edge_nets = _edge_nets(placed)
    p_vts = {models[d["model"]]["vt"] for (row, _), d in placed.items() if row == "p"}
    if len(p_vts) > 1:
        raise GeometryError(f"the cell mixes pFET Vts {sorted(p_vts)}; the style draws one")
    rects = []

    def col_x(c):
        return site * c + site // 2

    if ("ndiff_top_nm" in rows) == ("ndiff_bottom_nm" in rows):
        raise GeometryError("the template's [rows] needs one of ndiff_top_nm and "
                            "ndiff_bottom_nm")

    def row_y(row, w):
        if row == "n" and "ndiff_bottom_nm" in rows:
            return rows["ndiff_bottom_nm"], rows["ndiff_bottom_nm"] + w
        if row == "n":
            return rows["ndiff_top_nm"] - w, rows["ndiff_top_nm"]
        return rows["pdiff_bottom_nm"], rows["pdiff_bottom_nm"] + w

    # rows keep to the cell: the row above and below is this cell or a kit cell mirrored about
    # the rail, so poly keeps half of poly.2 and diffusion half of difftap.3 to y = 0 and height
    poly_keep = rules["poly_2_spacing"] // 2
    diff_keep = rules["difftap_edge_margin"]
    for (row, c), d in sorted(placed.items()):
        y0, y1 = row_y(row, d["w_nm"])
        poly_y = y0 - dev_t["poly_endcap_nm"] if row == "n" else y1 + dev_t["poly_endcap_nm"]
        keep = min(poly_y, height - poly_y)
        if keep < poly_keep:
            raise GeometryError(f"device {d['name']}: w {d['w_nm']} nm puts its poly end at "
                                f"y = {poly_y} nm, {keep} nm from the cell's edge; poly.2 with "
                                f"the mirrored row needs {poly_keep}")
        keep = min(y0, height - y1)
        if keep < diff_keep:
            raise GeometryError(f"device {d['name']}: w {d['w_nm']} nm puts its diffusion "
                                f"{keep} nm from the cell's edge; difftap.3 with the mirrored "
                                f"row needs {diff_keep}")
        ly0, ly1 = rows["ndiff_licon" if row == "n" else "pdiff_licon"]
        if ly0 < y0 or ly1 > y1:
            raise GeometryError(f"device {d['name']}: w {d['w_nm']} nm diffusion "
                                f"[{y0}, {y1}] does not hold its licon [{ly0}, {ly1}]")

    # diffusion pieces, gates, diffusion licons
    gl = dev_t["gate_length_nm"] // 2
    end = dev_t["contact_to_diff_end_nm"]
    lic = dev_t["licon_nm"] // 2
    widths = {}
    for (row, c), d in placed.items():
        for e in (c, c + 1):
            widths.setdefault((row, e), []).append(d["w_nm"])
    for (row, e), net in sorted(edge_nets.items()):
        w = max(widths[(row, e)])
        y0, y1 = row_y(row, w)
        x0 = site * e - (site // 2 - gl) if (row, e - 1) in placed else site * e - end
        x1 = site * e + (site // 2 - gl) if (row, e) in placed else site * e + end
        rects.append(Rect("ndiff" if row == "n" else "pdiff", x0, y0, x1, y1, net))
        ly0, ly1 = rows["ndiff_licon" if row == "n" else "pdiff_licon"]
        rects.append(Rect("licon", site * e - lic, ly0, site * e + lic, ly1, net))
        sy0, sy1 = rows["n_stub" if row == "n" else "p_stub"]
        strip = t["rails"]["li1_strip_half_nm"]
        if net == "VGND" and row == "n":
            sy0 = -strip
        if net == "VPWR" and row == "p":
            sy1 = height + strip
        rects.append(Rect("li1", site * e - lic, sy0, site * e + lic, sy1, net))
    for (row, c), d in sorted(placed.items()):
        y0, y1 = row_y(row, d["w_nm"])
        rects.append(Rect("gate", col_x(c) - gl, y0, col_x(c) + gl, y1, d["gate"], d["model"]))

    # poly: gate lines, pads, jogs
    pads = {}
    for p in _list(solution, "pads"):
        _need(p, ("column", "gate_column", "net"), "pad")
        if not 1 <= p["column"] <= width_sites - 2:
            raise GeometryError(f"pad {p}: column outside 1..{width_sites - 2}")
        if abs(p["column"] - p["gate_column"]) > 1:
            raise GeometryError(f"pad {p}: more than one column from its gate")
        if p["column"] != p["gate_column"] and any((r, p["column"]) in placed for r in "np"):
            raise GeometryError(f"pad {p}: column {p['column']} holds a gate")
        pads[p["gate_column"]] = p
    gate_cols = sorted({c for (_, c) in placed})
    pw = chan["pad_poly_width_nm"] // 2
    pad_nets = {}
    for c in gate_cols:
        d = placed.get(("n", c)) or placed.get(("p", c))
        p = pads.get(c)
        if p is None:
            raise GeometryError(f"gate column {c} has no pad")
        if p["net"] != d["gate"]:
            raise GeometryError(f"pad {p}: net differs from gate {d['gate']}")
        if pad_nets.get(p["column"], p["net"]) != p["net"]:
            raise GeometryError(f"pad column {p['column']}: two nets")
        pad_nets[p["column"]] = p["net"]
        join = chan["pad_poly"] if p["column"] == c else chan["jog_poly"]
        ys = list(join)
        if ("n", c) in placed:
            ys.append(row_y("n", placed[("n", c)]["w_nm"])[0] - dev_t["poly_endcap_nm"])
        if ("p", c) in placed:
            ys.append(row_y("p", placed[("p", c)]["w_nm"])[1] + dev_t["poly_endcap_nm"])
        rects.append(Rect("poly", col_x(c) - gl, min(ys), col_x(c) + gl, max(ys), d["gate"]))
        px = col_x(p["column"])
        rects.append(Rect("poly", px - pw, chan["pad_poly"][0], px + pw, chan["pad_poly"][1],
                          p["net"]))
        rects.append(Rect("licon", px - lic, chan["pad_licon"][0], px + lic, chan["pad_licon"][1],
                          p["net"]))
        if p["column"] != c:
            rects.append(Rect("poly", min(px, col_x(c)) - gl, chan["jog_poly"][0],
                              max(px, col_x(c)) + gl, chan["jog_poly"][1], p["net"]))
    for col, net in pad_nets.items():
        if pad_nets.get(col + 1, net) != net:
            raise GeometryError(f"pads of {net} and {pad_nets[col + 1]} in neighbouring columns")

    # li1: rails, row-A and row-B nodes, pads' li1, joins, bridges, links
    strip = t["rails"]["li1_strip_half_nm"]
    rects.append(Rect("li1", 0, -strip, width, strip, "VGND"))
    rects.append(Rect("li1", 0, height - strip, width, height + strip, "VPWR"))
    li = _li1_nodes(solution, pad_nets, width_sites)
    for (row, e), net in sorted(edge_nets.items()):
        if row == "p" and net == "VPWR":
            for h in (2 * e - 1, 2 * e, 2 * e + 1):
                if li.net("c", h) is not None:
                    raise GeometryError(f"row-c li1 node of {li.net('c', h)} at h={h}: the "
                                        f"VPWR stub at edge {e} crosses row C there")
    li_half = rules["li_1_width"] // 2
    pad_li = chan["pad_li1_width_nm"] // 2
    li_row_y = {"a": chan["row_a"], "b": chan["row_b"], "c": chan["row_c"]}
    by0, by1 = li_row_y["b"]
    for col, net in sorted(pad_nets.items()):
        rects.append(Rect("li1", col_x(col) - pad_li, by0, col_x(col) + pad_li, by1, net))
    links = []
    for k in _list(solution, "links"):
        _need(k, ("h", "net"), "link")
        if li.net("a", k["h"]) != k["net"] or li.net("b", k["h"]) != k["net"]:
            raise GeometryError(f"link {k}: needs row-A and row-B nodes of {k['net']} at "
                                f"h={k['h']}")
        links.append(k)
    bridges = []
    for b in _list(solution, "bridges"):
        _need(b, ("edge", "row", "net"), "bridge")
        if not isinstance(b["row"], str) or b["row"] not in BRIDGES:
            raise GeometryError(f"bridge {b}: row must be one of {', '.join(BRIDGES)}")
        term_row, node_row, _ = BRIDGES[b["row"]]
        if edge_nets.get((term_row, b["edge"])) != b["net"]:
            raise GeometryError(f"bridge {b}: no {term_row} terminal of {b['net']} at that edge")
        if li.net(node_row, 2 * b["edge"]) != b["net"]:
            raise GeometryError(f"bridge {b}: no row-{node_row} node of {b['net']} at "
                                f"h={2 * b['edge']}")
        bridges.append(b)
    for k in links:
        li.use("a", k["h"])
        li.use("b", k["h"])
    for b in bridges:
        li.use(BRIDGES[b["row"]][1], 2 * b["edge"])
    mcons = []
    tracks = {rows["n_via_track"]: "n", rows["p_via_track"]: "p",
              chan["row_a_track"]: "a", chan["row_b_track"]: "b", chan["row_c_track"]: "c"}
    for v in _list(solution, "mcons"):
        _need(v, ("h", "t", "net"), "mcon")
        on = tracks.get(v["t"])
        if on in ("n", "p"):
            ok = v["h"] % 2 == 0 and edge_nets.get((on, v["h"] // 2)) == v["net"]
        elif on in LI_ROWS:
            ok = li.net(on, v["h"]) == v["net"]
            if ok:
                li.use(on, v["h"])
        else:
            ok = False
        if not ok:
            raise GeometryError(f"mcon {v}: no li1 of {v['net']} there (an n stub on track "
                                f"{rows['n_via_track']}, a row-A node on "
                                f"{chan['row_a_track']}, a row-B node on "
                                f"{chan['row_b_track']}, a p stub on {rows['p_via_track']}, "
                                f"a row-C node on {chan['row_c_track']})")
        mcons.append(v)
    for i, v in enumerate(mcons):
        for u in mcons[:i]:
            if abs(u["h"] - v["h"]) <= 1 and abs(u["t"] - v["t"]) <= 1:
                raise GeometryError(f"mcons {u} and {v} within one step (mcon.2)")
    for p in _list(solution, "pins"):
        if isinstance(p, dict) and p.get("row") in LI_ROWS and isinstance(p.get("h"), int):
            if li.net(p["row"], p["h"]) is not None:
                li.use(p["row"], p["h"])
    attached = {("a", k["h"]) for k in links} | {("b", k["h"]) for k in links}
    attached |= {(BRIDGES[b["row"]][1], 2 * b["edge"]) for b in bridges}
    for (row, h), net in sorted(li.drawn().items()):
        y0, y1 = li_row_y[row]
        rects.append(Rect("li1", half * h - li_half, y0, half * h + li_half, y1, net))
        if (row, h + 1) in li.drawn():
            rects.append(Rect("li1", half * h, y0, half * (h + 1), y1, net))
        alone = li.net(row, h - 1) != net and li.net(row, h + 1) != net
        if alone and (row, h) not in li.covered and (row, h) not in attached:
            raise GeometryError(f"row-{row} li1 node of {net} at h={h} is alone, with no "
                                f"bridge, link or pad (li.6)")
    for k in links:
        y0, y1 = chan["link"]
        rects.append(Rect("li1", half * k["h"] - li_half, y0, half * k["h"] + li_half, y1,
                          k["net"]))
    for b in bridges:
        by0, by1 = chan[BRIDGES[b["row"]][2]]
        rects.append(Rect("li1", site * b["edge"] - lic, by0, site * b["edge"] + lic, by1,
                          b["net"]))

    # mcon and met1
    mc = dev_t["mcon_nm"] // 2
    for c in range(width_sites):
        for y, net in ((0, "VGND"), (height, "VPWR")):
            rects.append(Rect("mcon", col_x(c) - mc, y - mc, col_x(c) + mc, y + mc, net))
    rail = t["rails"]["met1_width_nm"] // 2
    rects.append(Rect("met1", 0, -rail, width, rail, "VGND"))
    rects.append(Rect("met1", 0, height - rail, width, height + rail, "VPWR"))
    lo, hi = _h_range(width_sites)
    m1 = {}
    for n in _list(solution, "met1"):
        _need(n, ("h", "t", "net"), "met1 node")
        if n["t"] not in met1_t["tracks"] or not lo <= n["h"] <= hi:
            raise GeometryError(f"met1 node {n}: outside tracks {met1_t['tracks']} or "
                                f"h {lo}..{hi}")
        if m1.setdefault((n["h"], n["t"]), n["net"]) != n["net"]:
            raise GeometryError(f"met1 node {n}: two nets")
    ww = met1_t["wire_width_nm"] // 2
    px, py = met1_t["via_pad_x_nm"] // 2, met1_t["via_pad_y_nm"] // 2
    vias = {(v["h"], v["t"]) for v in mcons}
    for (h, tr), net in sorted(m1.items()):
        x, y = half * h, t.track_y_nm(tr)
        rects.append(Rect("met1", x - ww, y - ww, x + ww, y + ww, net))
        right = m1.get((h + 1, tr))
        if right is not None:
            if right != net:
                raise GeometryError(f"met1 nodes of {net} and {right} at h={h},{h + 1} t={tr}")
            rects.append(Rect("met1", x - ww, y - ww, x + half + ww, y + ww, net))
            # a join that ends at a via pad is as tall as the pad up to the next node: a
            # 290 pad beside a wire that turns at the next half-column leaves a 15 nm notch
            # (met1.2) that this fills
            if (h, tr) in vias:
                rects.append(Rect("met1", x, y - py, x + half - ww, y + py, net))
            if (h + 1, tr) in vias:
                rects.append(Rect("met1", x + ww, y - py, x + half, y + py, net))
        if m1.get((h, tr + 1)) == net:
            rects.append(Rect("met1", x - ww, y - ww, x + ww, t.track_y_nm(tr + 1) + ww, net))
    for v in mcons:
        key = (v["h"], v["t"])
        if m1.get(key) != v["net"]:
            raise GeometryError(f"mcon {v}: no met1 node of {v['net']} there")
        x, y = half * v["h"], t.track_y_nm(v["t"])
        rects.append(Rect("mcon", x - mc, y - mc, x + mc, y + mc, v["net"]))
        rects.append(Rect("met1", x - px, y - py, x + px, y + py, v["net"]))

    # wells, implants, Vt layers, markers
    side = bands["nwell_side_ext_nm"]
    rects.append(Rect("nwell", -side, bands["nwell"][0], width + side, bands["nwell"][1]))
    for layer in ("nsdm", "psdm", "npc", "stdcell"):
        rects.append(Rect(layer, 0, bands[layer][0], width, bands[layer][1]))
    if p_vts == {"hvt"}:
        rects.append(Rect("hvtp", 0, bands["hvtp"][0], width, bands["hvtp"][1]))
    lvt = [d for (row, _), d in sorted(placed.items()) if models[d["model"]]["vt"] == "lvt"]
    if lvt:
        enc = rules.get("lvtn_4b_gate_enclosure")
        if enc is None:
            raise GeometryError("lvt devices need rules.lvtn_4b_gate_enclosure in the template")
        for d in lvt:
            y0, y1 = row_y(d["row"], d["w_nm"])
            x = col_x(d["column"])
            rects.append(Rect("lvtn", x - gl - enc, y0 - enc, x + gl + enc, y1 + enc))
    return rects


def pins(solution: dict, template) -> list:
    """Label boxes (nm): each pin's li1 node (170 square on row A, B or C), VGND/VPWR over their
    met1 rails, VPB on the nwell and VNB on the substrate at column 0's centre, as the kit's
    cells. A pin sits at a column centre (odd h) in a piece of at least two nodes or on a pad."""
    t = template
    width_sites = solution.get("width_sites")
    if not isinstance(width_sites, int):
        raise GeometryError("solution: width_sites must be an integer")
    width = t.site_nm * width_sites
    half = t["grid"]["half_column_nm"]
    box = t["rules"]["li_1_width"] // 2
    chan = t["channel"]
    track = {"a": chan["row_a_track"], "b": chan["row_b_track"], "c": chan["row_c_track"]}
    pad_nets = {}
    for p in _list(solution, "pads"):
        _need(p, ("column", "gate_column", "net"), "pad")
        pad_nets[p["column"]] = p["net"]
    li = _li1_nodes(solution, pad_nets, width_sites)
    out = []
    for p in _list(solution, "pins"):
        _need(p, ("net", "row", "h"), "pin")
        if p["row"] not in track:
            raise GeometryError(f"pin {p}: row must be 'a', 'b' or 'c'")
        row, h, net = p["row"], p["h"], p["net"]
        if h % 2 != 1 or li.net(row, h) != net:
            raise GeometryError(f"pin {p}: needs an odd h with a row-{row} li1 node of its net")
        if (row, h) not in li.covered and net not in (li.net(row, h - 1), li.net(row, h + 1)):
            raise GeometryError(f"pin {p}: its node is neither on a pad nor in a piece of two "
                                f"nodes")
        x, y = half * h, t.track_y_nm(track[row])
        out.append(Pin(net, x - box, y - box, x + box, y + box))
    rail = t["rails"]["met1_width_nm"] // 2
    height = t.height_nm
    out.append(Pin("VGND", 0, -rail, width, rail))
    out.append(Pin("VPWR", 0, height - rail, width, height + rail))
    x = half
    out.append(Pin("VPB", x - box, height - box, x + box, height + box))
    out.append(Pin("VNB", x - box, -box, x + box, box))
    return out
