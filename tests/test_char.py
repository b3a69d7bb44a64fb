# ---------------------------------------------------------------------------------------------
# test_char.py: omtix char measurements against hand calculations
# ---------------------------------------------------------------------------------------------
import os
import subprocess
from pathlib import Path

import pytest

from omtix.char import arcs, corners, latch, liberty, measure

ROOT = Path(__file__).resolve().parent.parent
TT_LIB = ROOT / "lib" / "omtix_tt_1v80.lib"
EPS0 = 8.854e-12


def _row(**over):
    values = {"tin1": 1.0e-9, "tout1": 1.3e-9, "tlo1": 1.2e-9, "thi1": 1.5e-9,
              "tin2": 11.0e-9, "tout2": 11.2e-9, "tlo2": 11.35e-9, "thi2": 11.1e-9,
              "q1": -20e-15, "q2": -5e-15, "qin1": 9e-15, "qin2": -9e-15,
              "ileak0": -1e-9, "ileak1": -3e-9, "ileak2": -1e-9,
              "slew": 1e-10, "cload": 5e-15}
    values.update(over)
    return values


# =============================================================================================
# Leakage states
# =============================================================================================
def test_extremes_in_both_orders():
    low, high = {"when": "!A", "value": 0.003}, {"when": "A", "value": 0.009}
    for order in ([low, high], [high, low]):
        least, greatest = measure.extremes(order)
        assert least["when"] == "!A" and greatest["when"] == "A"


def test_extremes_tie_names_the_first():
    one, two = {"when": "!A", "value": 0.005}, {"when": "A", "value": 0.005}
    least, greatest = measure.extremes([one, two])
    assert least["when"] == "!A" and greatest["when"] == "!A"


def test_extremes_of_nothing_fails():
    with pytest.raises(measure.MeasureError, match="no leakage state"):
        measure.extremes([])


# =============================================================================================
# ngspice output
# =============================================================================================
def test_rows_read_a_clean_output():
    text = "LEAK !A 3.1E-12\nLEAK A 9.2E-12\nDONE\n"
    found = measure.rows(text, "LEAK", ("power",), "deck")
    assert found["!A"][0]["power"] == pytest.approx(3.1e-12)


def test_rows_fail_on_a_failed_measure():
    # ngspice leaves $&name as it is when the measure failed
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.rows("LEAK A $&pleak\nDONE\n", "LEAK", ("power",), "deck")


def test_rows_fail_on_a_short_line():
    with pytest.raises(measure.MeasureError, match="1 values"):
        measure.rows("ROW A 1e-9\nDONE\n", "ROW", ("a", "b"), "deck")


def test_rows_fail_without_done():
    with pytest.raises(measure.MeasureError, match="stopped before the end"):
        measure.rows("LEAK A 3e-12\n", "LEAK", ("power",), "deck")


def test_rows_fail_on_an_empty_output():
    with pytest.raises(measure.MeasureError, match="no LEAK line"):
        measure.rows("DONE\n", "LEAK", ("power",), "deck")


def test_rows_fail_on_nan():
    with pytest.raises(measure.MeasureError, match="NaN"):
        measure.rows("LEAK A nan\nDONE\n", "LEAK", ("power",), "deck")


# =============================================================================================
# One edge against a worked example
# =============================================================================================
def test_edges_by_hand():
    # Input rising first, output rising on it: 0.3 ns delay, 20-80 % in 0.3 ns. The supply gave
    # 20 fC at 1.8 V (36 fJ); leakage of 2 nA for 10 ns at 1.8 V is 0.036 fJ; the 5 fF load took
    # C V^2 = 16.2 fJ. Energy 36 - 0.036 - 16.2 = 19.764 fJ. Input charge 9 fC over 1.8 V is 5 fF.
    rise, fall = measure.edges(_row(), 1.8, 10e-9, True)
    assert rise["output_rises"] and not fall["output_rises"]
    assert rise["delay"] == pytest.approx(0.3)
    assert rise["slew"] == pytest.approx(0.3)
    assert rise["energy"] == pytest.approx(0.019764, rel=1e-6)
    assert rise["cap"] == pytest.approx(0.005)
    # the falling output: 5 fC is 9 fJ, less 2 nA average (0.036 fJ), and no load term
    assert fall["delay"] == pytest.approx(0.2)
    assert fall["slew"] == pytest.approx(0.25)
    assert fall["energy"] == pytest.approx(0.008964, rel=1e-6)


def test_edges_of_an_inverting_arc():
    rise, fall = measure.edges(_row(), 1.8, 10e-9, False)
    assert not rise["output_rises"] and fall["output_rises"]
    assert rise["energy"] == pytest.approx(0.035964, rel=1e-6)


# =============================================================================================
# Functions, corners and latch sweeps
# =============================================================================================
def test_arcs_of_a_two_input_mux():
    found = arcs.combinational(["A", "B", "S"], {"X": "(A & !S) | (B & S)"})
    by = {(a.related, a.sense): a.states for a in found}
    assert by["A", "positive_unate"] == [(("B", 0), ("S", 0)), (("B", 1), ("S", 0))]
    assert ("S", "positive_unate") in by and ("S", "negative_unate") in by
    assert ("A", "negative_unate") not in by


def test_function_with_an_unknown_input_fails():
    with pytest.raises(arcs.ArcError, match="not an input"):
        arcs.parse("A & C", ["A", "B"])


def test_garbled_function_fails():
    with pytest.raises(arcs.ArcError):
        arcs.parse("A & & B", ["A", "B"])


def test_corner_tags():
    tt, ss = corners.pick(["tt", "ss"])
    assert (tt.tag, tt.library) == ("tt_025C_1v80", "omtix_tt_1v80")
    assert (ss.tag, ss.library) == ("ss_100C_1v60", "omtix_ss_1v60")


def test_unknown_corner_fails():
    with pytest.raises(corners.CornerError, match="unknown corner nokit"):
        corners.pick(["nokit"])


class _Task:
    name = "sweep"


def test_sweep_boundary():
    found = {f"1:0.01:0.01:{o}": [{"vend": v, "vworst": v, "vworstn": 1.8 - v}] for o, v in
             ((-0.2, 0.0), (0.0, 0.0), (0.2, 1.8), (0.4, 1.8))}
    assert latch._boundaries(_Task(), found, 1.8, 0.4) == {(1, 0.01, 0.01): (0.0, 0.2)}


def test_sweep_counts_a_glitch_as_a_failure():
    # at 0.2 ns Q ends high but dipped to 1.07 V, 0.73 V down: 0.72 V (0.4 of 1.8 V) is the
    # most it may move; at 0.4 ns it dipped to 1.09 V, 0.71 V down
    found = {f"1:0.01:0.01:{o}": [{"vend": v, "vworst": w, "vworstn": 0.0}] for o, v, w in
             ((0.0, 0.0, 0.0), (0.2, 1.8, 1.07), (0.4, 1.8, 1.09))}
    assert latch._boundaries(_Task(), found, 1.8, 0.4) == {(1, 0.01, 0.01): (0.2, 0.4)}


def test_sweep_counts_a_glitch_of_q_n():
    # Q stands at 1.8 V, but Q_N rose to 0.73 V at 0.2 ns, just past 0.4 of its swing
    found = {f"1:0.01:0.01:{o}": [{"vend": 1.8, "vworst": 1.8, "vworstn": n}] for o, n in
             ((0.0, 1.8), (0.2, 0.73), (0.4, 0.71))}
    assert latch._boundaries(_Task(), found, 1.8, 0.4) == {(1, 0.01, 0.01): (0.2, 0.4)}


def test_sweep_without_a_boundary_fails():
    found = {f"1:0.01:0.01:{o}": [{"vend": 1.8, "vworst": 1.8, "vworstn": 0.0}] for o in (-0.2, 0.0, 0.2)}
    with pytest.raises(latch.LatchError, match="no boundary"):
        latch._boundaries(_Task(), found, 1.8, 0.4)


def test_sweep_that_fails_above_a_pass_fails():
    found = {f"0:0.01:0.01:{o}": [{"vend": v, "vworst": v, "vworstn": 1.8 - v}] for o, v in
             ((-0.2, 1.8), (0.0, 0.0), (0.2, 1.8), (0.4, 0.0))}
    with pytest.raises(latch.LatchError, match="fails above"):
        latch._boundaries(_Task(), found, 1.8, 0.4)


# =============================================================================================
# The library against hand calculations and a second simulation
# =============================================================================================
def _lib():
    if not TT_LIB.is_file():
        pytest.fail(f"{TT_LIB} is missing: run make char-views")
    return liberty.read_back(TT_LIB)


def _cell(lib, name):
    return next(c for c in lib["cells"] if c["name"] == name)


def test_s0_capacitance_by_hand():
    # S0 drives six gates of 0.42 x 0.15 um: the select inverter (nfet_01v8, pfet_01v8_hvt)
    # and the pass devices XMP_A0, XMN_A1, XMP_A2, XMN_A3. From the tt models: nfet toxe
    # 4.148 nm, cgso = cgdo = 2.449e-10 F/m; pfet_01v8_hvt toxe 4.23 nm, cgso = cgdo =
    # 5.932e-11 F/m. Each nfet is 3.9 e0 / toxe x W L + 2 cgso W = 0.5245 + 0.2057 fF, each
    # pfet 0.5143 + 0.0498 fF, so the six gates hold 3.88 fF. The extracted wiring of S0
    # adds the sum of its coupling capacitors.
    w, l = 0.42e-6, 0.15e-6
    nfet = 3.9 * EPS0 / 4.148e-9 * w * l + 2 * 2.449e-10 * w
    pfet = 3.9 * EPS0 / 4.23e-9 * w * l + 2 * 5.932e-11 * w
    gates = 3 * nfet + 3 * pfet
    assert gates == pytest.approx(3.88e-15, rel=0.01)
    netlist = ROOT / "build" / "extracted" / "lutmux4_1.spice"
    if not netlist.is_file():
        subprocess.run(["signoff", "extract", "signoff/omtix.toml", "lutmux4_1"], cwd=ROOT,
                       check=True, capture_output=True)
    wire = sum(float(line.split()[3]) for line in netlist.read_text().splitlines()
               if line.startswith("Cw") and "S0" in line.split()[1:3])
    expected_pf = (gates + wire) * 1e12
    pin = next(p for p in _cell(_lib(), "lutmux4_1")["pins"] if p["name"] == "S0")
    assert pin["capacitance"] == pytest.approx(expected_pf, rel=0.20)


def test_leakage_against_a_transient_average(tmp_path):
    # The worst and the best leakage state of lutmux4_1 at tt, each held for 30 ns in a
    # transient whose power from every source is averaged over its last 10 ns: each must agree
    # with the Liberty value within 10 %, which a factor of 2 or a swapped state would break.
    cell = _cell(_lib(), "lutmux4_1")
    least, greatest = measure.extremes(cell["leakage"])
    assert greatest["value"] > 1.5 * least["value"]
    pdk = os.environ["PDK_ROOT"]
    inputs = ["A0", "A1", "A2", "A3", "S0", "S1"]
    lines = [f'.lib "{pdk}/sky130A/libs.tech/combined/sky130.lib.spice" tt',
             f'.include "{ROOT}/build/extracted/lutmux4_1.spice"', ".temp 25",
             ".option gmin=1e-15",
             "VPWR vpwr 0 1.8", "VGND vgnd 0 0", "VPB vpb 0 1.8", "VNB vnb 0 0"]
    for name in inputs:
        lines.append(f"V{name} {name.lower()} 0 {{v_{name}}}")
    lines.append("X1 a0 a1 a2 a3 s0 s1 vgnd vnb vpb vpwr x lutmux4_1")
    control = [".control", "set num_threads=1"]
    for tag, state in (("least", least), ("greatest", greatest)):
        high = {t.lstrip("!"): not t.startswith("!") for t in state["when"].split("&")}
        for name in inputs:
            control.append(f"alterparam v_{name}={1.8 if high[name] else 0}")
        sources = ["VPWR", "VPB"] + [f"V{n}" for n in inputs if high[n]]
        current = " + ".join(f"i({s})" for s in sources)
        control += ["reset", "tran 0.1n 30n", f"let itotal = {current}",
                    "meas tran iavg avg itotal from=20n to=30n",
                    "let p = -iavg * 1.8", f'echo "AVG {tag} $&p"']
    params = [f".param v_{name}=0" for name in inputs]
    deck = "\n".join(["* leakage by transient average"] + params + lines + control
                     + [".endc", ".end", ""])
    (tmp_path / "deck.sp").write_text(deck)
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                       text=True)
    found = measure.rows(r.stdout + "\nDONE\n", "AVG", ("power",), "transient average")
    assert found["least"][0]["power"] * 1e9 == pytest.approx(least["value"], rel=0.10)
    assert found["greatest"][0]["power"] * 1e9 == pytest.approx(greatest["value"], rel=0.10)


def test_ngspice_crash_fails(tmp_path):
    from omtix.char import ngspice
    task = ngspice.Task("crash", tmp_path / "crash", "* a deck that ngspice refuses\n"
                    "X1 a b nosuchsubckt\n.control\nrun\n.endc\n.end\n")
    with pytest.raises(ngspice.CharError, match="ngspice exited"):
        ngspice.run_task(task, lambda *_: None)
    assert task.result == ""
