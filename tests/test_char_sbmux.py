# ---------------------------------------------------------------------------------------------
# test_char_sbmux.py: sbmux4_1's legal states on its extracted netlist
# ---------------------------------------------------------------------------------------------
import itertools
import os
import tomllib
from pathlib import Path

import pytest

from omtix.char import arcs, corners, liberty, measure
from omtix.char import run as charrun

import spice

ROOT = Path(__file__).resolve().parent.parent
TT_LIB = ROOT / "lib" / "omtix_tt_1v80.lib"
CELL = "sbmux4_1"
INPUTS = ["A0", "A1", "A2", "A3", "S0", "S1", "S2", "S3"]

def _spec():
    with open(ROOT / "cells" / f"{CELL}.toml", "rb") as f:
        return tomllib.load(f)


def _deck(corner, netlist, ports, body):
    pdk = os.environ["PDK_ROOT"]
    params = " ".join(f"v_{name}=0" for name in INPUTS)
    lines = [f"* {CELL} at {corner.name}",
             f'.lib "{pdk}/sky130A/libs.tech/combined/sky130.lib.spice" {corner.process}',
             f'.include "{netlist}"', f".temp {corner.temp}", f".param vdd={corner.vdd} {params}",
             "VPWR vpwr 0 {vdd}", "VGND vgnd 0 0", "VPB vpb 0 {vdd}", "VNB vnb 0 0"]
    lines += [f"V{name} {name.lower()} 0 {{v_{name}*vdd}}" for name in INPUTS if name != "A0"]
    lines += body["sources"]
    lines += [f"X1 {' '.join(p.lower() for p in ports)} {CELL}", ".control", "set num_threads=1"]
    lines += body["control"] + ['echo "DONE"', ".endc", ".end", ""]
    return "\n".join(lines)


def _label(state):
    return arcs.condition(tuple(state.items()))


# =============================================================================================
# The all-off state
# =============================================================================================
@pytest.mark.parametrize("corner_name", ["tt", "ss"])
def test_all_off_gives_x_low(corner_name, tmp_path):
    # Every data state with no select high must hold X within 10 % of VGND; one selected
    # state of each level shows that the deck reads X at all.
    netlist, ports = charrun.extracted(CELL)
    corner = corners.pick([corner_name])[0]
    states = [dict(zip(INPUTS, data + (0, 0, 0, 0)))
              for data in itertools.product((0, 1), repeat=4)]
    high = dict(zip(INPUTS, (1, 0, 0, 0, 1, 0, 0, 0)))
    low = dict(zip(INPUTS, (0, 1, 1, 1, 1, 0, 0, 0)))
    control = []
    for state in states + [high, low]:
        control += [f"alterparam v_{name}={value}" for name, value in state.items()]
        control += ["reset", "op", f'echo "OP {_label(state)} $&v(x)"', "destroy all"]
    body = {"sources": ["VA0 a0 0 {v_A0*vdd}"], "control": control}
    found = measure.rows(spice.ngspice(tmp_path, _deck(corner, netlist, ports, body)), "OP", ("x",),
                         f"{CELL} all-off")
    vdd = corner.vdd
    for state in states:
        x = found[_label(state)][0]["x"]
        assert x < 0.1 * vdd, f"{_label(state)} at {corner_name}: X = {x:.3f} V"
    assert found[_label(high)][0]["x"] > 0.9 * vdd
    assert found[_label(low)][0]["x"] < 0.1 * vdd


# =============================================================================================
# Data pin capacitance
# =============================================================================================
def test_a0_capacitance_is_its_largest_legal_state(tmp_path):
    # A0 ramped up and down (0.5 ns, 20 to 80 %) in each of the 40 legal states of the other
    # inputs, its source's charge over each edge divided by VDD; the Liberty figure must be
    # the greatest of these within 20 %, and the greatest must have its path selected (S0).
    if not TT_LIB.is_file():
        pytest.fail(f"{TT_LIB} is missing: run make char-views")
    cell = next((c for c in liberty.read_back(TT_LIB)["cells"] if c["name"] == CELL), None)
    assert cell is not None, f"{CELL} is not in {TT_LIB}: run make char-views"
    figure = next(p for p in cell["pins"] if p["name"] == "A0")["capacitance"]

    netlist, ports = charrun.extracted(CELL)
    corner = corners.pick(["tt"])[0]
    vdd = corner.vdd
    allowed = arcs.legal(_spec(), INPUTS)
    others = [i for i in INPUTS if i != "A0"]
    states = [dict(s) for s in arcs.states(others, lambda v: allowed({**v, "A0": 0}))]
    assert len(states) == 40
    ramp = 0.5e-9 / 0.6
    control = []
    for state in states:
        control += [f"alterparam v_{name}={value}" for name, value in state.items()]
        control += ["reset", "tran 10p 7n",
                    "meas tran qr integ i(VA0) from=1n to=4n",
                    "meas tran qf integ i(VA0) from=4n to=7n",
                    f'echo "CAP {_label(state)} $&qr $&qf"', "destroy all"]
    source = (f"VA0 a0 0 PWL(0 0 1n 0 {1e-9 + ramp:.6g} {vdd} 4n {vdd} "
              f"{4e-9 + ramp:.6g} 0)")
    body = {"sources": [source], "control": control}
    found = measure.rows(spice.ngspice(tmp_path, _deck(corner, netlist, ports, body)), "CAP",
                         ("qr", "qf"), f"{CELL} A0 capacitance")
    caps = {label: (abs(v[0]["qr"]) + abs(v[0]["qf"])) / 2 / vdd * 1e12
            for label, v in found.items()}
    worst = max(caps, key=caps.get)
    assert "S0" in worst.split("&"), f"the greatest A0 capacitance is at {worst}, unselected"
    assert figure == pytest.approx(caps[worst], rel=0.20)


# =============================================================================================
# Leakage states
# =============================================================================================
def test_leakage_of_every_legal_state():
    if not TT_LIB.is_file():
        pytest.fail(f"{TT_LIB} is missing: run make char-views")
    cell = next((c for c in liberty.read_back(TT_LIB)["cells"] if c["name"] == CELL), None)
    assert cell is not None, f"{CELL} is not in {TT_LIB}: run make char-views"
    allowed = arcs.legal(_spec(), INPUTS)
    legal = {arcs.condition(s) for s in arcs.states(INPUTS, allowed)}
    found = [s["when"] for s in cell["leakage"]]
    assert len(found) == len(set(found)) == 80
    assert set(found) == legal
    assert "!A0&!A1&!A2&!A3&!S0&!S1&!S2&!S3" in found
