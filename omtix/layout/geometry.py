"""A solution file's grid objects as rectangles, per docs/layout-style.md.

In: a solution (the dict of build/place/CELL.json) and a `omtix.tech.Template`.
Out: `build` -> list of shapes.Rect in nm; `pins` -> list of Pin label boxes in nm.
Diffusion comes as one rect per terminal (source/drain piece, with its net); the channel under
each gate is the `gate` rect (kind = device model), so a row's diffusion is its ndiff/pdiff
rects together with its gate rects. A solution that breaks the style or is garbled raises
GeometryError (a ValueError) naming the object.
"""
from typing import NamedTuple

from omtix.layout.shapes import Rect

RAIL_NETS = ("VGND", "VPWR")       # met1 rails at y = 0 and y = height
BODY_NETS = ("VNB", "VPB")         # substrate and nwell


class GeometryError(ValueError):
    """A solution that the style can't draw."""


class Pin(NamedTuple):
    """A label box in nm: signal pins on li1, VGND/VPWR on met1, VPB on nwell, VNB on the substrate."""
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
            if d["w_nm"] != other["w_nm"] or models[d["model"]]["vt"] != models[other["model"]]["vt"]:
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

    def row_y(row, w):
        if row == "n":
            return rows["ndiff_top_nm"] - w, rows["ndiff_top_nm"]
        return rows["pdiff_bottom_nm"], rows["pdiff_bottom_nm"] + w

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

    # li1: rails, channel nodes and their joins, bridges
    strip = t["rails"]["li1_strip_half_nm"]
    rects.append(Rect("li1", 0, -strip, width, strip, "VGND"))
    rects.append(Rect("li1", 0, height - strip, width, height + strip, "VPWR"))
    ly0, ly1 = chan["li1_row"]
    nodes = {}
    for n in _list(solution, "li1"):
        _need(n, ("h", "net"), "li1 node")
        if not 0 <= n["h"] <= 2 * width_sites:
            raise GeometryError(f"li1 node {n}: h outside 0..{2 * width_sites}")
        if nodes.setdefault(n["h"], n["net"]) != n["net"]:
            raise GeometryError(f"li1 node h={n['h']}: two nets")
    for col, net in pad_nets.items():
        if nodes.get(2 * col + 1) != net:
            raise GeometryError(f"pad of {net} in column {col} has no li1 node of its net")
    li_half = rules["li_1_width"] // 2
    for h, net in sorted(nodes.items()):
        rects.append(Rect("li1", half * h - li_half, ly0, half * h + li_half, ly1, net))
        if h + 1 in nodes:
            if nodes[h + 1] != net:
                raise GeometryError(f"li1 nodes of {net} and {nodes[h + 1]} at h={h},{h + 1}")
            rects.append(Rect("li1", half * h, ly0, half * (h + 1), ly1, net))
    for b in _list(solution, "bridges"):
        _need(b, ("edge", "row", "net"), "bridge")
        if edge_nets.get((b["row"], b["edge"])) != b["net"]:
            raise GeometryError(f"bridge {b}: no {b['row']} terminal of {b['net']} at that edge")
        if nodes.get(2 * b["edge"]) != b["net"]:
            raise GeometryError(f"bridge {b}: no li1 node of {b['net']} at h={2 * b['edge']}")
        by0, by1 = chan["n_bridge" if b["row"] == "n" else "p_bridge"]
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
    m1 = {}
    for n in _list(solution, "met1"):
        _need(n, ("h", "t", "net"), "met1 node")
        if n["t"] not in met1_t["tracks"] or not 1 <= n["h"] <= 2 * width_sites - 1:
            raise GeometryError(f"met1 node {n}: outside tracks {met1_t['tracks']} or "
                                f"h 1..{2 * width_sites - 1}")
        if m1.setdefault((n["h"], n["t"]), n["net"]) != n["net"]:
            raise GeometryError(f"met1 node {n}: two nets")
    ww = met1_t["wire_width_nm"] // 2
    px, py = met1_t["via_pad_x_nm"] // 2, met1_t["via_pad_y_nm"] // 2
    vias = {(v.get("h"), v.get("t")) for v in _list(solution, "mcons") if isinstance(v, dict)}
    for (h, tr), net in sorted(m1.items()):
        x, y = half * h, t.track_y_nm(tr)
        rects.append(Rect("met1", x - ww, y - ww, x + ww, y + ww, net))
        right = m1.get((h + 1, tr))
        if right is not None:
            if right != net:
                raise GeometryError(f"met1 nodes of {net} and {right} at h={h},{h + 1} t={tr}")
            # a join that ends at a via pad is as tall as the pad: a 290 pad and a 140 wire
            # half a column apart leave a 15 nm notch (met1.2) that this fills
            jy = py if (h, tr) in vias or (h + 1, tr) in vias else ww
            rects.append(Rect("met1", x - ww, y - jy, x + half + ww, y + jy, net))
        if m1.get((h, tr + 1)) == net:
            rects.append(Rect("met1", x - ww, y - ww, x + ww, t.track_y_nm(tr + 1) + ww, net))
    li_at = {}
    for (row, e), net in edge_nets.items():
        li_at[(2 * e, rows["n_via_track" if row == "n" else "p_via_track"])] = net
    for h, net in nodes.items():
        li_at[(h, chan["track"])] = net
    for v in _list(solution, "mcons"):
        _need(v, ("h", "t", "net"), "mcon")
        key = (v["h"], v["t"])
        if li_at.get(key) != v["net"]:
            raise GeometryError(f"mcon {v}: no li1 of {v['net']} there")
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
    """Label boxes (nm): each pin's li1 node (170 square on track 3), VGND/VPWR over their met1
    rails, VPB on the nwell and VNB on the substrate at column 0's centre, as the kit's cells."""
    t = template
    width_sites = solution.get("width_sites")
    if not isinstance(width_sites, int):
        raise GeometryError("solution: width_sites must be an integer")
    width = t.site_nm * width_sites
    half = t["grid"]["half_column_nm"]
    box = t["rules"]["li_1_width"] // 2
    y = t.track_y_nm(t["channel"]["track"])
    nodes = {n.get("h"): n.get("net") for n in _list(solution, "li1") if isinstance(n, dict)}
    out = []
    for p in _list(solution, "pins"):
        _need(p, ("net", "h"), "pin")
        if p["h"] % 2 != 1 or nodes.get(p["h"]) != p["net"]:
            raise GeometryError(f"pin {p}: needs an odd h with a li1 node of its net")
        x = half * p["h"]
        out.append(Pin(p["net"], x - box, y - box, x + box, y + box))
    rail = t["rails"]["met1_width_nm"] // 2
    height = t.height_nm
    out.append(Pin("VGND", 0, -rail, width, rail))
    out.append(Pin("VPWR", 0, height - rail, width, height + rail))
    x = half
    out.append(Pin("VPB", x - box, height - box, x + box, height + box))
    out.append(Pin("VNB", x - box, -box, x + box, box))
    return out
