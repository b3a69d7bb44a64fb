# ---------------------------------------------------------------------------------------------
# geometry.py: a solution's grid objects as rectangles (layout style 2)
# ---------------------------------------------------------------------------------------------
from typing import NamedTuple

from omtix.layout.shapes import Rect

RAIL_NETS = ("VGND", "VPWR")
BODY_NETS = ("VNB", "VPB")
LI_ROWS = ("a", "b", "c", "d")
LINKS = {"ab": ("a", "b"), "bc": ("b", "c"), "cd": ("c", "d")}
BRIDGES = {"n": ("a", "n_bridge"), "p": ("d", "p_bridge")}
NAMES = ("net", "left", "right", "gate", "model", "row", "name", "rows")
_MCON_ON = {"n": "an N stub", "p": "a P stub"}


class GeometryError(ValueError):
    """A solution that the style can't draw."""


class Pin(NamedTuple):
    """A label box in nm: signal pins on li1, VGND and VPWR on met1, VPB on nwell, VNB on the
    substrate."""
    net: str
    x0: int
    y0: int
    x1: int
    y1: int


class Piece(NamedTuple):
    """One gate piece: its column, net and the rows it serves ("n", "p" or "np")."""
    column: int
    net: str
    rows: str

    def __str__(self):
        kind = {"n": "N", "p": "P", "np": "single"}[self.rows]
        return f"{kind} gate piece of {self.net} in column {self.column}"


# ---- input checks -----------------------------------------------------------------------------

def _need(obj, keys, what):
    if not isinstance(obj, dict):
        raise GeometryError(f"{what}: expected an object, got {obj!r}")
    missing = [k for k in keys if k not in obj]
    if missing:
        raise GeometryError(f"{what}: lacks {', '.join(missing)}: {obj!r}")
    for k in keys:
        if k in NAMES:
            if not isinstance(obj[k], str) or not obj[k]:
                raise GeometryError(f"{what}: {k} must be a name: {obj!r}")
        elif k != "gates" and (not isinstance(obj[k], int) or isinstance(obj[k], bool)):
            raise GeometryError(f"{what}: {k} must be an integer: {obj!r}")
    return obj


def _list(solution, key):
    value = solution.get(key, [])
    if not isinstance(value, list):
        raise GeometryError(f"solution: {key} must be a list")
    return value


def _width(solution):
    if not isinstance(solution, dict):
        raise GeometryError("solution: expected an object")
    width_sites = solution.get("width_sites")
    if not isinstance(width_sites, int) or isinstance(width_sites, bool) or width_sites < 3:
        raise GeometryError(f"solution: width_sites must be an integer >= 3, "
                            f"got {width_sites!r}")
    return width_sites


def _h_range(width_sites):
    return 2, 2 * width_sites - 2


def _rule(rules, key, name):
    value = rules.get(key)
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise GeometryError(f"the template's [rules] needs {key} ({name}) in whole nm, got "
                            f"{value!r}")
    return value


# ---- devices ----------------------------------------------------------------------------------

def _devices(solution, t, width_sites):
    """Check the devices; return {(row, column): device}."""
    models = t["devices"]
    dev_t = t["device"]
    rows = t["rows"]
    dist = t.dist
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
        vt = models[d["model"]]["vt"]
        other = placed.get((row, c + 1))
        if other:
            if d["right"] != other["left"]:
                raise GeometryError(f"devices {d['name']} and {other['name']} share edge {c + 1} "
                                    f"with nets {d['right']} and {other['left']}")
            if d["w_nm"] != other["w_nm"] or vt != models[other["model"]]["vt"]:
                raise GeometryError(f"devices {d['name']} and {other['name']} share edge {c + 1} "
                                    f"but differ in width or Vt")
        for k in range(2, dist.break_cols):
            far = placed.get((row, c + k))
            if far and (row, c + 1) not in placed:
                raise GeometryError(f"devices {d['name']} and {far['name']}: {k} columns apart "
                                    f"in row {row}; a break takes {dist.break_cols}")
        for k in range(2, dist.vt_change_cols):
            far = placed.get((row, c + k))
            if far and models[far["model"]]["vt"] != vt:
                raise GeometryError(f"devices {d['name']} and {far['name']}: a Vt change "
                                    f"{k} columns apart in row {row}; it takes "
                                    f"{dist.vt_change_cols}")
        under = placed.get(("p", c)) if row == "n" else None
        if under and vt == "lvt" and models[under["model"]]["vt"] == "hvt":
            raise GeometryError(f"column {c}: the lvt nfet {d['name']} under the hvt pfet "
                                f"{under['name']} (lvtn.9) is not drawn by the style")
    return placed


def _edge_nets(placed):
    """{(row, edge): net} of every device terminal."""
    nets = {}
    for (row, c), d in placed.items():
        for edge, net in ((c, d["left"]), (c + 1, d["right"])):
            if nets.setdefault((row, edge), net) != net:
                raise GeometryError(f"edge {edge} row {row}: nets {nets[(row, edge)]} and {net}")
    return nets


def _pieces(placed):
    """{(column, net): Piece}: one piece in a column of one gate net, two in a split column."""
    out = {}
    for c in sorted({c for (_, c) in placed}):
        n, p = placed.get(("n", c)), placed.get(("p", c))
        if n and p and n["gate"] != p["gate"]:
            out[(c, n["gate"])] = Piece(c, n["gate"], "n")
            out[(c, p["gate"])] = Piece(c, p["gate"], "p")
        else:
            d = n or p
            out[(c, d["gate"])] = Piece(c, d["gate"], ("n" if n else "") + ("p" if p else ""))
    return out


# ---- pads and li1 nodes -----------------------------------------------------------------------

def _pad_name(p):
    return f"pad of {p['net']} at column {p['column']}, level {p['level']}"


def _pads(solution, t, width_sites):
    """Check the pads on their own; return them in file order."""
    levels = t["contacts"]["levels_nm"]
    out = []
    for p in _list(solution, "pads"):
        _need(p, ("column", "level", "net", "gates"), "pad")
        q = p["column"]
        if not 1 <= q <= width_sites - 2:
            raise GeometryError(f"{_pad_name(p)}: column outside 1..{width_sites - 2}")
        if p["level"] not in levels:
            raise GeometryError(f"{_pad_name(p)}: {p['level']} is not a contact level "
                                f"{levels}")
        gates = p["gates"]
        if not isinstance(gates, list) or not gates \
                or not all(isinstance(g, int) and not isinstance(g, bool) for g in gates):
            raise GeometryError(f"{_pad_name(p)}: gates must be a non-empty list of columns, "
                                f"got {gates!r}")
        if len(set(gates)) != len(gates):
            raise GeometryError(f"{_pad_name(p)}: gates lists a column twice: {gates}")
        for g in gates:
            if abs(g - q) > 1:
                raise GeometryError(f"{_pad_name(p)}: a jog from column {g} spans more than "
                                    f"one column")
        out.append(p)
    return out


def _level_rows(t, level):
    con = t["contacts"]
    return tuple(con["level_rows"][con["levels_nm"].index(level)])


def _covered(pads, t):
    """{(row, h): net} of the li1 nodes that the pads cover."""
    covered = {}
    for p in pads:
        q = p["column"]
        for row in _level_rows(t, p["level"]):
            for h in (2 * q, 2 * q + 1, 2 * q + 2):
                if covered.setdefault((row, h), p["net"]) != p["net"]:
                    raise GeometryError(f"pads of {p['net']} and {covered[(row, h)]} both "
                                        f"cover row-{row} node h={h}")
    return covered


class _Rows:
    """Li1 nodes of rows a to d: the listed ones and those the pads cover. A covered node is
    drawn where something attaches to it (`use`) or a listed node of its net stands beside it."""

    def __init__(self, listed, covered):
        self.listed, self.covered, self.used = listed, covered, set()

    def net(self, row, h):
        return self.listed.get((row, h), self.covered.get((row, h)))

    def use(self, row, h):
        self.used.add((row, h))

    def drawn(self):
        out = dict(self.listed)
        for key in self.used:
            out[key] = self.net(*key)
        for (row, h), net in self.listed.items():
            for key in ((row, h - 1), (row, h + 1)):
                if self.covered.get(key) == net:
                    out[key] = net
        return out


def _li1_nodes(solution, covered, width_sites):
    """Check the li1 entries against each other and the pads; return a `_Rows`."""
    lo, hi = _h_range(width_sites)
    listed = {}
    for n in _list(solution, "li1"):
        _need(n, ("row", "h", "net"), "li1 node")
        if n["row"] not in LI_ROWS:
            raise GeometryError(f"li1 node {n}: row must be 'a', 'b', 'c' or 'd'")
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


def _pin_nodes(solution, li):
    """Check each pin against the li1 nodes; return the pins."""
    out = []
    for p in _list(solution, "pins"):
        _need(p, ("net", "row", "h"), "pin")
        row, h, net = p["row"], p["h"], p["net"]
        if row not in LI_ROWS:
            raise GeometryError(f"pin {p}: row must be 'a', 'b', 'c' or 'd'")
        if h % 2 != 1 or li.net(row, h) != net:
            raise GeometryError(f"pin {p}: needs an odd h with a row-{row} li1 node of its net")
        if (row, h) not in li.covered and net not in (li.net(row, h - 1), li.net(row, h + 1)):
            raise GeometryError(f"pin {p}: its node is neither on a pad nor in a piece of two "
                                f"nodes")
        out.append(p)
    return out


# ---- rectangle helpers ------------------------------------------------------------------------

def _touch(a, b):
    """Rects that overlap or share an edge segment (a corner alone does not join)."""
    ox = min(a.x1, b.x1) - max(a.x0, b.x0)
    oy = min(a.y1, b.y1) - max(a.y0, b.y0)
    return ox >= 0 and oy >= 0 and (ox > 0 or oy > 0)


def _at(a, b):
    x = (max(a.x0, b.x0) + min(a.x1, b.x1)) / 2000
    y = (max(a.y0, b.y0) + min(a.y1, b.y1)) / 2000
    return f"({x:.3f}, {y:.3f}) um"


def _psdm(t, width, lowest_pdiff, pad_licons):
    """The psdm band from psdm.5a under the lowest P diffusion, notched around pad licons that
    come within licon.9 of it."""
    bands, rules = t["bands"], t["rules"]
    y0 = lowest_pdiff - bands["psdm_pdiff_enclosure_nm"]
    y1 = bands["psdm_top_nm"]
    keep = rules["licon_9_psdm_spacing"]
    notches = sorted((x0 - keep, y0, x1 + keep, ly1 + keep)
                     for x0, ly0, x1, ly1 in pad_licons if ly1 + keep > y0)
    if len(notches) > 1:
        if "psdm_1_width" not in rules:
            raise GeometryError("psdm notches: the template's [rules] lacks psdm_1_width "
                                "(psdm.1), which decides where two notches merge")
        merged = [list(notches[0])]
        for x0, _, x1, top in notches[1:]:
            last = merged[-1]
            if x0 - last[2] < rules["psdm_1_width"]:
                last[2] = max(last[2], x1)
                last[3] = max(last[3], top)
            else:
                merged.append([x0, y0, x1, top])
        notches = merged
    out = []
    x = 0
    for nx0, _, nx1, top in notches:
        if nx0 > x:
            out.append(Rect("psdm", x, y0, nx0, y1))
        out.append(Rect("psdm", nx0, top, nx1, y1))
        x = nx1
    if width > x:
        out.append(Rect("psdm", x, y0, width, y1))
    return out


# ---- the builder ------------------------------------------------------------------------------

def build(solution: dict, template) -> list:
    """Rectangles (nm) of every layer for one solution."""
    t = template
    width_sites = _width(solution)
    site = t.site_nm
    height = t.height_nm
    width = site * width_sites
    half = t["grid"]["half_column_nm"]
    rows, chan, con = t["rows"], t["channel"], t["contacts"]
    dev_t, met1_t, bands, rules = t["device"], t["met1"], t["bands"], t["rules"]
    models = t["devices"]
    placed = _devices(solution, t, width_sites)
    edge_nets = _edge_nets(placed)
    p_vts = {models[d["model"]]["vt"] for (row, _), d in placed.items() if row == "p"}
    if len(p_vts) > 1:
        raise GeometryError(f"the cell mixes pFET Vts {sorted(p_vts)}; the style draws one")
    rects = []

    def col_x(c):
        return site * c + site // 2

    def row_y(row, w):
        if row == "n":
            return rows["ndiff_bottom_nm"], rows["ndiff_bottom_nm"] + w
        return rows["pdiff_top_nm"] - w, rows["pdiff_top_nm"]

    endcap = dev_t["poly_endcap_nm"]
    gl = dev_t["gate_length_nm"] // 2
    lic = dev_t["licon_nm"] // 2
    li_half = rules["li_1_width"] // 2
    strip = t["rails"]["li1_strip_half_nm"]

    # rows keep to the cell, whose neighbours above and below are mirrored rows
    poly_keep = rules["poly_2_spacing"] // 2
    diff_keep = rules["difftap_edge_margin"]
    for (row, c), d in sorted(placed.items()):
        y0, y1 = row_y(row, d["w_nm"])
        poly_y = y0 - endcap if row == "n" else y1 + endcap
        keep = min(poly_y, height - poly_y)
        if keep < poly_keep:
            raise GeometryError(f"device {d['name']}: its poly end at y = {poly_y} nm is "
                                f"{keep} nm from the cell's edge; poly.2 with the mirrored "
                                f"row needs {poly_keep}")
        keep = min(y0, height - y1)
        if keep < diff_keep:
            raise GeometryError(f"device {d['name']}: its diffusion is {keep} nm from the "
                                f"cell's edge; difftap.3 with the mirrored row needs "
                                f"{diff_keep}")
        ly0, ly1 = rows["ndiff_licon" if row == "n" else "pdiff_licon"]
        if ly0 < y0 or ly1 > y1:
            raise GeometryError(f"device {d['name']}: w {d['w_nm']} nm diffusion "
                                f"[{y0}, {y1}] does not hold its licon [{ly0}, {ly1}]")

    # ---- diffusion, terminals and channels ----------------------------------------------------
    end = dev_t["contact_to_diff_end_nm"]
    widths = {}
    diffusion = {}
    for (row, c), d in placed.items():
        for e in (c, c + 1):
            widths.setdefault((row, e), []).append(d["w_nm"])
    for (row, e), net in sorted(edge_nets.items()):
        y0, y1 = row_y(row, max(widths[(row, e)]))
        x0 = site * e - (site // 2 - gl) if (row, e - 1) in placed else site * e - end
        x1 = site * e + (site // 2 - gl) if (row, e) in placed else site * e + end
        diffusion[(row, e)] = Rect("ndiff" if row == "n" else "pdiff", x0, y0, x1, y1, net)
        rects.append(diffusion[(row, e)])
        ly0, ly1 = rows["ndiff_licon" if row == "n" else "pdiff_licon"]
        rects.append(Rect("licon", site * e - lic, ly0, site * e + lic, ly1, net))
        sy0, sy1 = rows["n_stub" if row == "n" else "p_stub"]
        if net == "VGND" and row == "n":
            sy0 = -strip
        if net == "VPWR" and row == "p":
            sy1 = height + strip
        rects.append(Rect("li1", site * e - lic, sy0, site * e + lic, sy1, net))
    for (row, c), d in sorted(placed.items()):
        y0, y1 = row_y(row, d["w_nm"])
        rects.append(Rect("gate", col_x(c) - gl, y0, col_x(c) + gl, y1, d["gate"], d["model"]))

    # ---- gate pieces, pads and jogs -----------------------------------------------------------
    pieces = _pieces(placed)
    pads = _pads(solution, t, width_sites)
    reached_by = {}
    for i, p in enumerate(pads):
        for g in p["gates"]:
            piece = pieces.get((g, p["net"]))
            if piece is None:
                raise GeometryError(f"{_pad_name(p)}: column {g} holds no gate piece of "
                                    f"{p['net']}")
            if piece in reached_by:
                raise GeometryError(f"{piece} is reached by two pads: "
                                    f"{_pad_name(pads[reached_by[piece]])} and {_pad_name(p)}")
            reached_by[piece] = i
    for piece in pieces.values():
        if piece not in reached_by:
            raise GeometryError(f"{piece} is reached by no pad")

    pad_x, pad_y = con["pad_poly_x_nm"] // 2, con["pad_poly_y_nm"] // 2
    jog_y = con["jog_poly_y_nm"] // 2
    poly = []                                          # (rect, what it is)
    for piece in sorted(pieces.values()):
        p = pads[reached_by[piece]]
        c, level = piece.column, p["level"]
        reach = pad_y if p["column"] == c else jog_y
        y0, y1 = level - reach, level + reach
        if "n" in piece.rows:
            y0 = row_y("n", 0)[0] - endcap
            y1 = max(y1, row_y("n", placed[("n", c)]["w_nm"])[1] + endcap)
        if "p" in piece.rows:
            y1 = row_y("p", 0)[1] + endcap
            y0 = min(y0, row_y("p", placed[("p", c)]["w_nm"])[0] - endcap)
        if piece.rows == "np":
            y0, y1 = row_y("n", 0)[0] - endcap, row_y("p", 0)[1] + endcap
        poly.append((Rect("poly", col_x(c) - gl, y0, col_x(c) + gl, y1, piece.net), str(piece),
                     piece))
    for p in pads:
        q, level, net = p["column"], p["level"], p["net"]
        x = col_x(q)
        poly.append((Rect("poly", x - pad_x, level - pad_y, x + pad_x, level + pad_y, net),
                     _pad_name(p), p))
        for g in p["gates"]:
            if g != q:
                x0, x1 = sorted((col_x(g), x))
                poly.append((Rect("poly", x0 - gl, level - jog_y, x1 + gl, level + jog_y, net),
                             f"jog of the {_pad_name(p)} from column {g}", p))
    for i, (a, what_a, _) in enumerate(poly):
        for b, what_b, _ in poly[:i]:
            if a.net != b.net and _touch(a, b):
                raise GeometryError(f"poly of {what_b} and {what_a} meet at {_at(a, b)}")
    for line, _, owner in poly:
        if not isinstance(owner, Piece):
            continue
        mine = pads[reached_by[owner]]
        for b, what_b, other in poly:
            if other is not mine and not isinstance(other, Piece) and b.net == line.net \
                    and _touch(line, b):
                raise GeometryError(f"{owner} is reached by two pads: {_pad_name(mine)} and "
                                    f"{what_b}")

    # poly.4 against diffusion that the poly does not gate
    space = _rule(rules, "poly_4_diff_spacing", "poly.4")
    for line, what, owner in poly:
        gated = set()
        if isinstance(owner, Piece):
            p = pads[reached_by[owner]]
            what = f"{owner}, run to its {'pad' if p['column'] == owner.column else 'jog'} " \
                   f"at {p['level']}"
            gated = {(row, e) for row in owner.rows for e in (owner.column, owner.column + 1)}
        for (row, e), area in sorted(diffusion.items()):
            gx = max(area.x0 - line.x1, line.x0 - area.x1)
            gy = max(area.y0 - line.y1, line.y0 - area.y1)
            if (row, e) not in gated and gx < space and gy < space:
                names = " and ".join(sorted(d["name"] for (r, c), d in placed.items()
                                            if r == row and e in (c, c + 1)))
                raise GeometryError(f"{what}: its poly is x {max(gx, 0)} nm, y {max(gy, 0)} nm "
                                    f"from the {row.upper()} diffusion of {names} at edge {e}, "
                                    f"which it does not gate; poly.4 needs {space}")
    rects += [r for r, _, _ in poly]

    pad_licons = []
    for p in pads:
        x, level = col_x(p["column"]), p["level"]
        pad_licons.append((x - lic, level - lic, x + lic, level + lic))
        rects.append(Rect("licon", x - lic, level - lic, x + lic, level + lic, p["net"]))

    # ---- li1 ----------------------------------------------------------------------------------
    rects.append(Rect("li1", 0, -strip, width, strip, "VGND"))
    rects.append(Rect("li1", 0, height - strip, width, height + strip, "VPWR"))
    covered = _covered(pads, t)
    li = _li1_nodes(solution, covered, width_sites)
    row_y_li = {r: chan[f"row_{r}"] for r in LI_ROWS}
    pad_li = con["pad_li1_x_nm"] // 2
    for p in pads:
        q, level = p["column"], p["level"]
        on = _level_rows(t, level)
        if len(on) == 2:
            y0, y1 = chan["link_" + "".join(on)]
            box = Rect("li1", half * 2 * q - li_half, y0, half * (2 * q + 2) + li_half, y1,
                       p["net"])
        else:
            y0, y1 = row_y_li[on[0]]
            box = Rect("li1", col_x(q) - pad_li, y0, col_x(q) + pad_li, y1, p["net"])
        if not (box.y0 <= level - lic and level + lic <= box.y1):
            raise GeometryError(f"{_pad_name(p)}: the template's li1 for level {level} "
                                f"[{box.y0}, {box.y1}] does not hold its licon")
        rects.append(box)

    links = []
    for k in _list(solution, "links"):
        _need(k, ("h", "rows", "net"), "link")
        if k["rows"] not in LINKS:
            raise GeometryError(f"link {k}: rows must be one of {', '.join(LINKS)}")
        lower, upper = LINKS[k["rows"]]
        if li.net(lower, k["h"]) != k["net"] or li.net(upper, k["h"]) != k["net"]:
            raise GeometryError(f"link {k}: needs row-{lower} and row-{upper} nodes of "
                                f"{k['net']} at h={k['h']}")
        links.append(k)
    bridges = []
    for b in _list(solution, "bridges"):
        _need(b, ("edge", "row", "net"), "bridge")
        if b["row"] not in BRIDGES:
            raise GeometryError(f"bridge {b}: row must be one of {', '.join(BRIDGES)}")
        node_row = BRIDGES[b["row"]][0]
        if edge_nets.get((b["row"], b["edge"])) != b["net"]:
            raise GeometryError(f"bridge {b}: no {b['row']} terminal of {b['net']} at that edge")
        if li.net(node_row, 2 * b["edge"]) != b["net"]:
            raise GeometryError(f"bridge {b}: no row-{node_row} node of {b['net']} at "
                                f"h={2 * b['edge']}")
        bridges.append(b)
    attached = set()
    for k in links:
        attached |= {(row, k["h"]) for row in LINKS[k["rows"]]}
    for b in bridges:
        attached.add((BRIDGES[b["row"]][0], 2 * b["edge"]))
    for key in attached:
        li.use(*key)

    tracks = {rows["n_via_track"]: "n", rows["p_via_track"]: "p"}
    tracks.update(zip(chan["row_tracks"], chan["rows"]))
    mcons = []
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
            where = ", ".join(f"{_MCON_ON.get(row, 'a row-' + str(row) + ' node')} on "
                              f"track {tr}" for tr, row in sorted(tracks.items()))
            raise GeometryError(f"mcon {v}: no li1 of {v['net']} there ({where})")
        mcons.append(v)
    for i, v in enumerate(mcons):
        for u in mcons[:i]:
            if abs(u["h"] - v["h"]) <= 1 and abs(u["t"] - v["t"]) <= 1:
                raise GeometryError(f"mcons {u} and {v} within one step (mcon.2)")
    for p in _pin_nodes(solution, li):
        li.use(p["row"], p["h"])

    drawn = li.drawn()
    for (row, h), net in sorted(drawn.items()):
        y0, y1 = row_y_li[row]
        rects.append(Rect("li1", half * h - li_half, y0, half * h + li_half, y1, net))
        if drawn.get((row, h + 1)) == net:
            rects.append(Rect("li1", half * h, y0, half * (h + 1), y1, net))
        alone = drawn.get((row, h - 1)) != net and drawn.get((row, h + 1)) != net
        if alone and (row, h) not in li.covered and (row, h) not in attached:
            raise GeometryError(f"row-{row} li1 node of {net} at h={h} is alone, with no "
                                f"bridge, link or pad (li.6)")
    for k in links:
        y0, y1 = chan[f"link_{k['rows']}"]
        rects.append(Rect("li1", half * k["h"] - li_half, y0, half * k["h"] + li_half, y1,
                          k["net"]))
    for b in bridges:
        y0, y1 = chan[BRIDGES[b["row"]][1]]
        rects.append(Rect("li1", site * b["edge"] - lic, y0, site * b["edge"] + lic, y1,
                          b["net"]))

    # ---- mcon and met1 ------------------------------------------------------------------------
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
            # A 290 wide via pad beside a wire that turns at the next half-column leaves a
            # 15 nm notch (met1.2); the join is as tall as the pad up to the next node.
            if (h, tr) in vias:
                rects.append(Rect("met1", x, y - py, x + half - ww, y + py, net))
            if (h + 1, tr) in vias:
                rects.append(Rect("met1", x + ww, y - py, x + half, y + py, net))
        if m1.get((h, tr + 1)) == net:
            rects.append(Rect("met1", x - ww, y - ww, x + ww, t.track_y_nm(tr + 1) + ww, net))
    for v in mcons:
        if m1.get((v["h"], v["t"])) != v["net"]:
            raise GeometryError(f"mcon {v}: no met1 node of {v['net']} there")
        x, y = half * v["h"], t.track_y_nm(v["t"])
        rects.append(Rect("mcon", x - mc, y - mc, x + mc, y + mc, v["net"]))
        rects.append(Rect("met1", x - px, y - py, x + px, y + py, v["net"]))

    # ---- wells, implants, Vt layers and markers -----------------------------------------------
    side = bands["nwell_side_ext_nm"]
    rects.append(Rect("nwell", -side, bands["nwell"][0], width + side, bands["nwell"][1]))
    rects.append(Rect("nsdm", 0, bands["nsdm"][0], width, bands["nsdm"][1]))
    p_widths = [d["w_nm"] for (row, _), d in placed.items() if row == "p"]
    if not p_widths:
        # no P device: the band stands where the narrowest pFET would put it
        p_widths = [min(m["w_min_nm"] for m in models.values() if m["row"] == "p")]
    rects += _psdm(t, width, row_y("p", max(p_widths))[0], pad_licons)
    npc_y0, npc_y1 = bands["npc_core"]
    low = high = "the core band"
    enclosure = bands["npc_licon_enclosure_nm"]
    for p, (_, ly0, _, ly1) in zip(pads, pad_licons):
        if ly0 - enclosure < npc_y0:
            npc_y0, low = ly0 - enclosure, f"the {_pad_name(p)}"
        if ly1 + enclosure > npc_y1:
            npc_y1, high = ly1 + enclosure, f"the {_pad_name(p)}"

    # npc.4: the band runs the full width, so it is judged against every gate of the cell
    space = _rule(rules, "npc_4_gate_spacing", "npc.4")
    for (row, c), d in sorted(placed.items()):
        y0, y1 = row_y(row, d["w_nm"])
        above = y0 + y1 > npc_y0 + npc_y1
        apart = y0 - npc_y1 if above else npc_y0 - y1
        if apart < space:
            edge, by = (npc_y1, high) if above else (npc_y0, low)
            where = f"covers {-apart} nm of" if apart < 0 else f"is {apart} nm from"
            raise GeometryError(f"the npc band y [{npc_y0}, {npc_y1}], whose edge at {edge} is "
                                f"set by {by}, {where} the gate of device {d['name']} "
                                f"(y [{y0}, {y1}]); npc.4 needs {space}")
    rects.append(Rect("npc", 0, npc_y0, width, npc_y1))
    if p_vts == {"hvt"}:
        rects.append(Rect("hvtp", 0, bands["hvtp"][0], width, bands["hvtp"][1]))
    rects.append(Rect("stdcell", 0, bands["stdcell"][0], width, bands["stdcell"][1]))
    lvt = [d for (row, _), d in sorted(placed.items()) if models[d["model"]]["vt"] == "lvt"]
    for d in lvt:
        enc = rules["lvtn_4b_gate_enclosure"]
        y0, y1 = row_y(d["row"], d["w_nm"])
        x = col_x(d["column"])
        rects.append(Rect("lvtn", x - gl - enc, y0 - enc, x + gl + enc, y1 + enc))
    return rects


def pins(solution: dict, template) -> list:
    """Label boxes (nm): each pin's li1 node, VGND and VPWR over their met1 rails, VPB on the
    nwell and VNB on the substrate at column 0's centre, as the kit's cells draw them."""
    t = template
    width_sites = _width(solution)
    width = t.site_nm * width_sites
    half = t["grid"]["half_column_nm"]
    box = t["rules"]["li_1_width"] // 2
    chan = t["channel"]
    track = dict(zip(chan["rows"], chan["row_tracks"]))
    li = _li1_nodes(solution, _covered(_pads(solution, t, width_sites), t), width_sites)
    out = []
    for p in _pin_nodes(solution, li):
        x, y = half * p["h"], t.track_y_nm(track[p["row"]])
        out.append(Pin(p["net"], x - box, y - box, x + box, y + box))
    rail = t["rails"]["met1_width_nm"] // 2
    height = t.height_nm
    out.append(Pin("VGND", 0, -rail, width, rail))
    out.append(Pin("VPWR", 0, height - rail, width, height + rail))
    out.append(Pin("VPB", half - box, height - box, half + box, height + box))
    out.append(Pin("VNB", half - box, -box, half + box, box))
    return out
