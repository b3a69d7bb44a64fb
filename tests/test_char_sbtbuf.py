# ---------------------------------------------------------------------------------------------
# test_char_sbtbuf.py: sbtbuf_2's driver-off capacitance against its small-signal admittance
# ---------------------------------------------------------------------------------------------
import math
import os
from pathlib import Path

import pytest

from omtix import tech
from omtix.char import corners, liberty, measure, ngspice, run, tristate

import spice

ROOT = Path(__file__).resolve().parent.parent
TT_LIB = ROOT / "lib" / "omtix_tt_1v80.lib"
CELL = "sbtbuf_2"
FREQUENCY = 10e6
BIAS_STEPS = 18


@pytest.fixture(scope="module")
def netlist():
    return run.extracted(CELL)


@pytest.fixture(scope="module")
def charge_over_swing(netlist, tmp_path_factory):
    """The char's own capacitance runs on Z: with the driver off (TE_B high) in both states
    of A, and with it on (TE_B low), as {label: pF of the rising and the falling edge}."""
    path, ports = netlist
    corner = corners.pick(["tt"])[0]
    grid = tech.load()["char"]
    base = {"cell": CELL, "corner": corner, "netlist": path, "ports": ports,
            "models": ngspice.models(), "grid": grid}
    slew = grid["slew_ns"][(len(grid["slew_ns"]) - 1) // 2] * 1e-9
    runs = [tristate.capacitance_run(base, "Z", (("A", a), ("TE_B", te)), slew)
            for te in (1, 0) for a in (0, 1)]
    part = ngspice.Part("Z capacitance", "tristate", runs)
    deck = ngspice.deck(measure.circuit(base, ["A", "TE_B"], ["Z"], ["Z"]), [part],
                        "Z capacitance", tags=False)
    found = measure.rows(spice.ngspice(tmp_path_factory.mktemp("zcap"), deck), "ZCAP",
                         tristate.CAP_FIELDS, "Z capacitance")
    return {label: (abs(v[0]["qz1"]) / corner.vdd * 1e12, abs(v[0]["qz2"]) / corner.vdd * 1e12)
            for label, v in found.items()}


@pytest.fixture(scope="module")
def admittance(netlist, tmp_path_factory):
    """C = Im(I) / (2 pi f V) at Z, at 10 MHz, for biases of Z from 0 to VDD; and the real
    part, for each state of A and TE_B. A deck written apart from the char's decks."""
    path, ports = netlist
    pdk = os.environ["PDK_ROOT"]
    vdd = 1.8
    biases = [vdd * k / BIAS_STEPS for k in range(BIAS_STEPS + 1)]
    lines = [f"* {CELL} Z admittance",
             f'.lib "{pdk}/sky130A/libs.tech/combined/sky130.lib.spice" tt',
             f'.include "{path}"', ".temp 25",
             "VPWR vpwr 0 1.8", "VGND vgnd 0 0", "VPB vpb 0 1.8", "VNB vnb 0 0",
             "VA a 0 0", "VTE te_b 0 1.8", "VZ z 0 DC 0 AC 1",
             f"X1 {' '.join(p.lower() for p in ports)} {CELL}", ".control", "set num_threads=1"]
    # each ac finds its own operating point, so the sources are altered without a reset
    for te in (1, 0):
        for a in (0, 1):
            for k, bias in enumerate(biases):
                lines += [f"alter VA dc = {a * vdd}", f"alter VTE dc = {te * vdd}",
                          f"alter VZ dc = {bias:.6g}", f"ac lin 1 {FREQUENCY} {FREQUENCY}",
                          f"let c = -imag(i(VZ)) / (2 * pi * {FREQUENCY})",
                          "let g = -real(i(VZ))", f'echo "AC te{te}:a{a}:{k} $&c $&g"',
                          "destroy all"]
    lines += ['echo "DONE"', ".endc", ".end", ""]
    found = measure.rows(spice.ngspice(tmp_path_factory.mktemp("admittance"), "\n".join(lines)),
                         "AC", ("c", "g"), "Z admittance")
    out = {}
    for te in (1, 0):
        for a in (0, 1):
            points = [found[f"te{te}:a{a}:{k}"][0] for k in range(BIAS_STEPS + 1)]
            # the mean of C over the swing (trapezoids): the charge over swing of small steps
            mean = sum((p["c"] + q["c"]) / 2 for p, q in zip(points, points[1:])) / BIAS_STEPS
            out[te, a] = {"c_pf": mean * 1e12, "g_max": max(abs(p["g"]) for p in points)}
    return out


def _off_figure(caps):
    """The Liberty figure: the mean of the greatest rising and falling charge over swing."""
    rise = max(caps[label][0] for label in ("!A&TE_B", "A&TE_B"))
    fall = max(caps[label][1] for label in ("!A&TE_B", "A&TE_B"))
    return (rise + fall) / 2


def test_driver_off_capacitance_against_admittance(charge_over_swing, admittance):
    small_signal = max(admittance[1, a]["c_pf"] for a in (0, 1))
    figure = _off_figure(charge_over_swing)
    assert figure == pytest.approx(small_signal, rel=0.20), (
        f"charge over swing {figure * 1e3:.3f} fF, admittance "
        f"{small_signal * 1e3:.3f} fF")


def test_liberty_z_capacitance_against_admittance(admittance):
    if not TT_LIB.is_file():
        pytest.fail(f"{TT_LIB} is missing: run make char-views")
    cell = next((c for c in liberty.read_back(TT_LIB)["cells"] if c["name"] == CELL), None)
    assert cell is not None, f"{CELL} is not in {TT_LIB}: run make char-views"
    pin = next(p for p in cell["pins"] if p["name"] == "Z")
    assert pin["three_state"] == "TE_B"
    small_signal = max(admittance[1, a]["c_pf"] for a in (0, 1))
    assert pin["capacitance"] == pytest.approx(small_signal, rel=0.20)


def test_driver_on_differs(charge_over_swing, admittance):
    # With TE_B low the source at Z fights the driver: the charge over swing is the driver's
    # current, not a capacitance, and the admittance has a conductance of the driver's size.
    off = max(admittance[1, a]["c_pf"] for a in (0, 1))
    for label in ("!A&!TE_B", "A&!TE_B"):
        on = sum(charge_over_swing[label]) / 2
        assert on > 2 * off, f"driver on {on * 1e3:.3f} fF, off {off * 1e3:.3f} fF"
    for a in (0, 1):
        conductance = admittance[0, a]["g_max"]
        assert conductance > 2 * 2 * math.pi * FREQUENCY * off * 1e-12
        assert admittance[1, a]["g_max"] < 0.01 * conductance


# =============================================================================================
# Figures that sign-off does not simulate: the disable arc and the enable input's energy
# =============================================================================================
def _liberty_cell():
    if not TT_LIB.is_file():
        pytest.fail(f"{TT_LIB} is missing: run make char-views")
    cell = next((c for c in liberty.read_back(TT_LIB)["cells"] if c["name"] == CELL), None)
    assert cell is not None, f"{CELL} is not in {TT_LIB}: run make char-views"
    return cell


def _middle(table):
    return table[(len(table) - 1) // 2][(len(table[0]) - 1) // 2]


def _hand_deck(path, ports, lines, control):
    pdk = os.environ["PDK_ROOT"]
    head = [f"* {CELL} three-state run written apart from the char's decks",
            f'.lib "{pdk}/sky130A/libs.tech/combined/sky130.lib.spice" tt',
            f'.include "{path}"', ".temp 25", ".option method=gear",
            "VGND vgnd 0 0", "VPB vpb 0 1.8", "VNB vnb 0 0",
            f"X1 {' '.join(p.lower() for p in ports)} {CELL}"]
    return "\n".join(head + lines + [".control", "set num_threads=1"] + control
                     + ['echo "DONE"', ".endc", ".end", ""])


def test_disable_against_a_second_simulation(netlist, tmp_path):
    # Z tied straight to a source at the other rail (no switch), TE_B ramped up at 1 ns with
    # the middle slew of the grid: the last time the source's current passes 50 % of its value
    # before the edge, and its 80 to 20 % time, against the middle of the Liberty disable
    # tables. A high gives the 1 to Z edge (cell_fall), A low the 0 to Z edge (cell_rise).
    path, ports = netlist
    arc = next(a for a in _liberty_cell()["arcs"] if a["timing_type"] == "three_state_disable")
    grid = tech.load()["char"]
    slew = grid["slew_ns"][(len(grid["slew_ns"]) - 1) // 2] * 1e-9
    ramp = slew / grid["ramp_share"]
    lines = ["VPWR vpwr 0 1.8", "VA a 0 0", f"VTE te_b 0 PWL(0 0 1n 0 {1e-9 + ramp:.6g} 1.8)",
             "VZ z 0 0"]
    control = []
    for a, z, edge in ((1, 0.0, "fall"), (0, 1.8, "rise")):
        control += [f"alter VA dc = {1.8 * a}", f"alter VZ dc = {z}", "tran 1p 4n",
                    "meas tran tin when v(te_b)=0.9 rise=1",
                    "meas tran ion avg i(VZ) from=0.7n to=1n",
                    "let half = ion / 2", "let high = ion * 0.8", "let low = ion * 0.2",
                    "meas tran t50 when i(VZ)=$&half cross=last",
                    "meas tran t80 when i(VZ)=$&high cross=last",
                    "meas tran t20 when i(VZ)=$&low cross=last",
                    f'echo "DIS {edge} $&tin $&t50 $&t80 $&t20"', "destroy all"]
    rows = measure.rows(spice.ngspice(tmp_path, _hand_deck(path, ports, lines, control)), "DIS",
                        ("tin", "t50", "t80", "t20"), "disable")
    found = {}
    for edge in ("rise", "fall"):
        row = rows[edge][0]
        found[edge] = ((row["t50"] - row["tin"]) * 1e9, (row["t20"] - row["t80"]) * 1e9)
    for edge in ("rise", "fall"):
        delay, slew_ns = found[edge]
        assert _middle(arc[f"cell_{edge}"]) == pytest.approx(delay, rel=0.05, abs=0.002), edge
        assert _middle(arc[f"{edge}_transition"]) == pytest.approx(slew_ns, rel=0.05,
                                                                   abs=0.002), edge


def test_enable_energy_against_charge_sense(netlist, tmp_path):
    # VPWR's current copied onto a 1 pF capacitor (as the charge-sense bench does), with A
    # high, Z starting at 0 V (.ic) and the middle load of the grid: TE_B falls at 1 ns and
    # rises one window later. The charge of the first window times VDD, less the load's C V^2,
    # is the enabling edge's energy (rise_power when A); the second window's is the disabling
    # edge's (fall_power when A).
    path, ports = netlist
    group = next(p for p in _liberty_cell()["powers"]
                 if p["related_pin"] == "TE_B" and p["when"] == "A")
    grid = tech.load()["char"]
    mid = (len(grid["slew_ns"]) - 1) // 2
    ramp = grid["slew_ns"][mid] * 1e-9 / grid["ramp_share"]
    load = grid["load_pf"][mid] * 1e-12
    window = grid["window_ns"]["tt"] * 1e-9
    t1, t2 = 1e-9, 1e-9 + window
    lines = ["VPWR vsupply 0 1.8", "VSENSE vsupply vpwr 0", "FSENSE 0 qsense VSENSE 1",
             "CSENSE qsense 0 1p", "RSENSE qsense 0 1e9", "VA a 0 1.8",
             f"VTE te_b 0 PWL(0 1.8 {t1:.6g} 1.8 {t1 + ramp:.6g} 0 {t2:.6g} 0 "
             f"{t2 + ramp:.6g} 1.8)", f"CLOAD z 0 {load:.6g}", ".ic v(z)=0"]
    control = [f"tran 10p {t2 + window:.6g}",
               f"meas tran v0 find v(qsense) at={t1:.6g}",
               f"meas tran v1 find v(qsense) at={t2:.6g}",
               f"meas tran v2 find v(qsense) at={t2 + window:.6g}",
               f"let enable = (v1 - v0) * 1e-12 * 1.8 - {load:.6g} * 1.8 * 1.8",
               "let disable = (v2 - v1) * 1e-12 * 1.8",
               'echo "SENSE A $&enable $&disable"']
    rows = measure.rows(spice.ngspice(tmp_path, _hand_deck(path, ports, lines, control)), "SENSE",
                        ("enable", "disable"), "charge sense of TE_B")
    row = rows["A"][0]
    assert _middle(group["rise_power"]) == pytest.approx(row["enable"] * 1e12, rel=0.03)
    assert _middle(group["fall_power"]) == pytest.approx(row["disable"] * 1e12, rel=0.03)
