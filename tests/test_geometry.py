"""Geometry of a one-inverter solution, and clear errors for solutions the style can't draw."""
import copy
from collections import Counter

import pytest

from omtix import tech
from omtix.layout import geometry, mag

N, P = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"
INV = {
    "cell": "inv", "width_sites": 4,
    "devices": [
        {"name": "MN0", "model": N, "row": "n", "w_nm": 650, "l_nm": 150, "column": 1,
         "left": "Y", "gate": "A", "right": "VGND"},
        {"name": "MP0", "model": P, "row": "p", "w_nm": 1000, "l_nm": 150, "column": 1,
         "left": "Y", "gate": "A", "right": "VPWR"}],
    "pads": [{"column": 2, "gate_column": 1, "net": "A"}],
    "li1": [{"h": 2, "net": "Y"}, {"h": 3, "net": "Y"}, {"h": 5, "net": "A"}],
    "bridges": [{"edge": 1, "row": "n", "net": "Y"}, {"edge": 1, "row": "p", "net": "Y"}],
    "met1": [], "mcons": [],
    "pins": [{"net": "A", "h": 5}, {"net": "Y", "h": 3}],
}


@pytest.fixture(scope="module")
def template():
    return tech.load()


def test_inverter_rects(template):
    rects = geometry.build(INV, template)
    counts = Counter(r.layer for r in rects)
    assert counts == {"li1": 12, "mcon": 8, "licon": 5, "poly": 3, "ndiff": 2, "pdiff": 2,
                      "gate": 2, "met1": 2, "nwell": 1, "nsdm": 1, "psdm": 1, "npc": 1,
                      "stdcell": 1, "hvtp": 1}
    gates = sorted((r.x0, r.y0, r.x1, r.y1, r.net, r.kind) for r in rects if r.layer == "gate")
    assert gates == [(615, 235, 765, 885, "A", N), (615, 1485, 765, 2485, "A", P)]
    poly = {(r.x0, r.y0, r.x1, r.y1) for r in rects if r.layer == "poly"}
    assert (615, 105, 765, 2615) in poly            # gate line with 130 end caps
    assert (1015, 995, 1285, 1325) in poly          # pad in column 2
    assert (615, 1085, 1225, 1235) in poly          # jog
    vgnd_stub = [r for r in rects if r.layer == "li1" and r.net == "VGND" and r.x0 == 835]
    assert [(r.y0, r.y1) for r in vgnd_stub] == [(-85, 825)]
    assert all(r.net for r in rects if r.layer in ("ndiff", "pdiff", "poly", "licon", "li1",
                                                   "mcon", "met1", "gate"))


def test_inverter_pins(template):
    pins = {p.net: tuple(p[1:]) for p in geometry.pins(INV, template)}
    assert pins["A"] == (1065, 1105, 1235, 1275)
    assert pins["Y"] == (605, 1105, 775, 1275)
    assert pins["VGND"] == (0, -240, 1840, 240)
    assert pins["VPWR"] == (0, 2480, 1840, 2960)


def test_mag(template, tmp_path):
    path = tmp_path / "inv.mag"
    mag.write_mag("inv", geometry.build(INV, template), geometry.pins(INV, template), template,
                  path, ["A", "Y", "VGND", "VNB", "VPB", "VPWR"])
    text = path.read_text()
    assert text.startswith("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n")
    for line in ("<< scnmos >>\nrect 123 47 153 177", "<< scpmoshvt >>",
                 "string FIXED_BBOX 0 0 368 544", "string MASKHINTS_HVTP 0 250 368 544",
                 "port 1 nsew signal input", "port 2 nsew signal output",
                 "string generator omtix place"):
        assert line in text


def test_tiles_disjoint():
    boxes = mag.tiles([(0, 0, 10, 10), (5, 5, 20, 20)], [(8, 8, 12, 12)])
    area = sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in boxes)
    assert area == 100 + 225 - 25 - 16


@pytest.mark.parametrize("change, says", [
    (lambda s: s.pop("width_sites"), "width_sites"),
    (lambda s: s["devices"][0].update(model="nfet"), "unknown model"),
    (lambda s: s["devices"][0].pop("gate"), "lacks gate"),
    (lambda s: s["devices"][1].update(gate="B"), "gates A and B differ"),
    (lambda s: s["pins"][1].update(h=2), "odd h"),
    (lambda s: s["li1"].append({"h": 4, "net": "A"}), "li1 nodes of Y and A"),
    (lambda s: s.update(width_sites=7) or s["devices"].append(
        dict(s["devices"][1], name="MP1", model="sky130_fd_pr__pfet_01v8", column=4)),
     "mixes pFET Vts"),
])
def test_garbled(template, change, says):
    sol = copy.deepcopy(INV)
    change(sol)
    with pytest.raises(geometry.GeometryError) as err:
        geometry.build(sol, template)
        geometry.pins(sol, template)
    assert says in str(err.value)
