# ---------------------------------------------------------------------------------------------
# test_compare.py: the kit comparison's rule, figures and energy
# ---------------------------------------------------------------------------------------------
import json
import math
import os
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from omtix import tech
from omtix.char import corners as cornermod
from omtix.char import liberty
from omtix.compare import bench, run

ROOT = tech.ROOT
FIGURES = ROOT / "reports" / "kit-compare.json"
OUR_LIB = ROOT / "lib" / "omtix_tt_1v80.lib"
KIT_LIB = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "lib" / \
    "sky130_fd_sc_hd__tt_025C_1v80.lib"


def figures(energy, delay):
    return {"energy_fj": energy, "delay_ns": delay}


# ---------------------------------------------------------------------------------------------
# The gain rule
# ---------------------------------------------------------------------------------------------
def test_lower_energy_at_equal_delay_gains():
    assert bench.gains(figures(10.0, 0.300), figures(11.0, 0.300))


def test_lower_energy_at_greater_delay_does_not_gain():
    assert not bench.gains(figures(10.0, 0.301), figures(11.0, 0.300))
    assert not bench.gains(figures(10.0, 0.300 + 1e-9), figures(11.0, 0.300))


def test_equal_energy_does_not_gain():
    assert not bench.gains(figures(11.0, 0.250), figures(11.0, 0.300))


@pytest.mark.parametrize("own, kit, expected", [
    (figures(10.0, 0.2), figures(12.0, 0.3), True),
    (figures(12.0, 0.2), figures(10.0, 0.3), False),
    (figures(10.0, 0.3), figures(12.0, 0.2), False),
    (figures(12.0, 0.3), figures(10.0, 0.2), False),
])
def test_unequal_values_in_both_orders(own, kit, expected):
    assert bench.gains(own, kit) is expected


@pytest.mark.parametrize("broken", [
    {"delay_ns": 0.3},
    {"energy_fj": 10.0},
    {"energy_fj": None, "delay_ns": 0.3},
    {"energy_fj": math.nan, "delay_ns": 0.3},
    {"energy_fj": "10", "delay_ns": 0.3},
    {"energy_fj": True, "delay_ns": 0.3},
    None,
])
def test_a_missing_figure_fails(broken):
    with pytest.raises(bench.CompareError):
        bench.gains(broken, figures(11.0, 0.3))
    with pytest.raises(bench.CompareError):
        bench.gains(figures(11.0, 0.3), broken)


def test_share_counts_the_cells_that_gain():
    assert bench.share_pct([True, False, True, True]) == pytest.approx(75.0)
    assert bench.share_pct([True, True, True, True, False]) == pytest.approx(80.0)
    with pytest.raises(bench.CompareError):
        bench.share_pct([])


# ---------------------------------------------------------------------------------------------
# Figures of one run
# ---------------------------------------------------------------------------------------------
SOURCES = ["VPWR", "VPB", "VDRV", "VHA1"]


def output(rows, done=True):
    text = "\n".join(f"OP {label} {' '.join(values)}" for label, values in rows)
    return text + ("\nDONE\n" if done else "\n")


def test_energy_is_what_the_sources_give():
    # ngspice reads a supply that gives 10 fC as -10 fC
    assert bench.energy_fj([-10e-15], 1.8) == pytest.approx(18.0)
    assert bench.energy_fj([-10e-15, 2e-15], 1.8) == pytest.approx(14.4)


def test_operation_figures_split_by_source():
    text = output([("rise", ["1e-9", "1.3e-9", "-20e-15", "1e-15", "-5e-15", "-2e-15"])])
    found = bench.operation_figures(text, SOURCES, 1.8, "case")["rise"]
    assert found["delay_ns"] == pytest.approx(0.3)
    assert found["cell_fj"] == pytest.approx(19e-15 * 1.8e15)
    assert found["driver_fj"] == pytest.approx(9.0)
    assert found["held_fj"] == pytest.approx(3.6)
    assert found["energy_fj"] == pytest.approx(26e-15 * 1.8e15)


@pytest.mark.parametrize("text", [
    output([("rise", ["1e-9", "1.3e-9", "-2e-14", "0", "-5e-15", "0"])], done=False),
    output([("rise", ["1e-9", "1.3e-9", "-2e-14", "0", "-5e-15"])]),
    output([("rise", ["1e-9", "failed", "-2e-14", "0", "-5e-15", "0"])]),
    output([("rise", ["1e-9", "0.9e-9", "-2e-14", "0", "-5e-15", "0"])]),
    output([("rise", ["1e-9", "1.3e-9", "-2e-14", "0", "-5e-15", "0"])] * 2),
    "DONE\n",
])
def test_a_garbled_run_fails(text):
    with pytest.raises(Exception):
        bench.operation_figures(text, SOURCES, 1.8, "case")


@pytest.mark.parametrize("first, second", [((0.2, 10.0), (0.3, 20.0)), ((0.3, 20.0), (0.2, 10.0))])
def test_delay_is_the_slower_operation_and_energy_the_mean(first, second):
    operations = {"rise": figures(first[1], first[0]), "fall": figures(second[1], second[0])}
    delay, energy = bench.summarise(operations, ["rise", "fall"])
    assert delay == pytest.approx(0.3)
    assert energy == pytest.approx(15.0)
    with pytest.raises(bench.CompareError):
        bench.summarise({}, ["rise", "fall"])
    with pytest.raises(bench.CompareError):
        bench.summarise(operations, [])


LUT_LABELS = ["s0_rise", "s0_fall", "s1_rise", "s1_fall"]


@pytest.mark.parametrize("s0, s1", [((0.30, 20.0), (0.45, 12.0)), ((0.45, 12.0), (0.30, 20.0))])
def test_lut_operation_is_the_mean_energy_and_slowest_delay_of_both_inputs(s0, s1):
    # each input's fall is 10% faster and 2 fJ cheaper than its rise
    operations = {}
    for name, (delay, energy) in (("s0", s0), ("s1", s1)):
        operations[f"{name}_rise"] = figures(energy, delay)
        operations[f"{name}_fall"] = figures(energy - 2.0, delay * 0.9)
    delay, energy = bench.summarise(operations, LUT_LABELS)
    assert delay == pytest.approx(0.45)
    assert energy == pytest.approx((20.0 + 18.0 + 12.0 + 10.0) / 4)


def test_lut_operation_without_s1_fails():
    operations = {"s0_rise": figures(20.0, 0.3), "s0_fall": figures(18.0, 0.27)}
    with pytest.raises(bench.CompareError, match="s1_rise, s1_fall"):
        bench.summarise(operations, LUT_LABELS)


def test_an_operation_that_no_setup_names_fails():
    operations = {label: figures(20.0, 0.3) for label in LUT_LABELS + ["s2_rise"]}
    with pytest.raises(bench.CompareError, match="s2_rise"):
        bench.summarise(operations, LUT_LABELS)


def test_labels_of_the_lut_operation():
    assert bench.operation_labels(bench.SETUPS["lutmux4_1"]) == LUT_LABELS
    assert bench.operation_labels(bench.SETUPS["sbtbuf_2"]) == ["rise", "fall"]
    assert bench.operation_labels(bench.SETUPS["cfg_latch_1"]) == ["write1", "write0"]


def test_lut_setups_move_x_on_each_input():
    # the function of lutmux4_1 and mux4_1 under each setup's held pins gives X = 0 and X = 1
    def x(pins):
        select = pins["S0"] + 2 * pins["S1"]
        return pins[f"A{select}"]
    for setup in bench.SETUPS["lutmux4_1"]:
        for held in (setup.held, setup.kit_held):
            pin = setup.driven[0]
            assert [x({**held, pin: v}) for v in (0, 1)] == [0, 1]


# ---------------------------------------------------------------------------------------------
# Operating points, decks and areas
# ---------------------------------------------------------------------------------------------
def test_loads_of_the_operating_points():
    assert bench.load_ff("lutmux4_1", bench.SETUPS["lutmux4_1"][0]) == 5.0
    assert bench.load_ff("lutmux4_2", bench.Setup("edge", "X", ("S0",), {}, {})) == 10.0
    assert bench.load_ff("sbtbuf_2", bench.SETUPS["sbtbuf_2"][0]) == 20.0
    with pytest.raises(bench.CompareError):
        bench.load_ff("lutmux4_4", bench.Setup("edge", "X", ("S0",), {}, {}))


def test_deck_drives_through_the_kit_buffer(tmp_path):
    corner = cornermod.pick(["tt"])[0]
    setup = bench.SETUPS["sbmux4_1"][0]
    ports = ["A0", "A1", "A2", "A3", "S0", "S1", "S2", "S3", "VGND", "VNB", "VPB", "VPWR", "X"]
    task = run.operation_task("sbmux4_1", ports, tmp_path / "cell.spice",
                              tmp_path / "buf.spice", setup, setup.held, 5.0, corner,
                              tmp_path / "models", tmp_path)
    deck = task.deck
    assert re.search(r"^XDA0 a0_in vgnd vnb vdrv vdrv a0 sky130_fd_sc_hd__buf_1$", deck, re.M)
    assert re.search(r"^CLOAD x 0 5.0f$", deck, re.M)
    assert re.search(r"^VHS0 s0 0 1.8$", deck, re.M)
    assert task.extra["sources"] == ["VPWR", "VPB", "VDRV", "VHS0"]
    assert deck.count("integ i(") == 2 * 4


def test_a_pin_neither_driven_nor_held_fails(tmp_path):
    corner = cornermod.pick(["tt"])[0]
    setup = bench.SETUPS["sbtbuf_2"][0]
    with pytest.raises(bench.CompareError):
        run.operation_task("sbtbuf_2", ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"],
                           tmp_path / "c", tmp_path / "b", setup, {}, 20.0, corner,
                           tmp_path / "m", tmp_path)


def test_kit_area_from_its_lef(tmp_path):
    lef = tmp_path / "kit.lef"
    lef.write_text("MACRO sky130_fd_sc_hd__mux4_2\n  SIZE 9.2 BY 2.72 ;\nEND sky130_fd_sc_hd__mux4_2\n"
                   "MACRO sky130_fd_sc_hd__mux4_1\n  SIZE 9.66 BY 2.72 ;\nEND sky130_fd_sc_hd__mux4_1\n")
    assert run.kit_area("sky130_fd_sc_hd__mux4_1", lef) == pytest.approx(26.2752)
    with pytest.raises(bench.CompareError):
        run.kit_area("sky130_fd_sc_hd__mux4_4", lef)


def test_subcircuits_of_a_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* two cells\n.subckt one A Y\nX0 Y A 0 0 n\n.ends one\n"
                    ".subckt two B Z\n.ends two\n")
    found = run.subcircuits(path)
    assert sorted(found) == ["one", "two"]
    assert found["one"][0] == ["A", "Y"]
    assert found["one"][1] == ".subckt one A Y\nX0 Y A 0 0 n\n.ends one\n"


@pytest.mark.parametrize("text", ["* nothing\n", ".subckt one A Y\nX0 Y A 0 0 n\n"])
def test_a_netlist_without_a_whole_subcircuit_fails(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(bench.CompareError):
        run.subcircuits(path)
    with pytest.raises(bench.CompareError):
        run.subcircuits(tmp_path / "absent.spice")


# ---------------------------------------------------------------------------------------------
# The committed figures against a hand calculation and a second simulation
# ---------------------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def committed():
    return json.loads(FIGURES.read_text())


def _pair(committed, cell):
    found = [p for p in committed["pairs"] if p["cell"] == cell]
    assert len(found) == 1, f"{cell} is not in {FIGURES}"
    return found[0]


def _interpolate(index, values, x):
    """Linear in one index between its two neighbouring points."""
    for k in range(len(index) - 1):
        if index[k] <= x <= index[k + 1]:
            share = (x - index[k]) / (index[k + 1] - index[k])
            return values[k] + share * (values[k + 1] - values[k])
    raise AssertionError(f"{x} lies outside {index}")


def _kit_cell(name):
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    text = (Path(pdk) / KIT_LIB).read_text()
    start = text.index(f'cell ("{name}")')
    end = text.index('cell ("sky130_fd_sc_hd__', start + 10)
    return parse_liberty("library (kit) {\n" + text[start:end] + "}\n").get_groups("cell")[0]


def _kit_table(cell, kind, slew_ns, load_pf):
    """A table of buf_1's X pin (rise_power in pJ, cell_rise in ns) at the slew nearest to
    slew_ns, interpolated in load."""
    parents = {"rise_power": "internal_power", "cell_rise": "timing"}
    for pin in cell.get_groups("pin"):
        for group in pin.get_groups(parents[kind]):
            for table in group.get_groups(kind):
                slews = [float(v) for v in table.get_array("index_1")[0]]
                loads = [float(v) for v in table.get_array("index_2")[0]]
                values = [[float(v) for v in row] for row in table.get_array("values")]
                row = min(range(len(slews)), key=lambda k: abs(slews[k] - slew_ns))
                return _interpolate(loads, values[row], load_pf)
    raise AssertionError(f"buf_1 has no {kind}")


def _sbtbuf(committed):
    pair = _pair(committed, "sbtbuf_2")
    ours = liberty.read_back(OUR_LIB)
    cell = next(c for c in ours["cells"] if c["name"] == "sbtbuf_2")
    arc = next(a for a in cell["arcs"] if a["related_pin"] == "A" and a["pin"] == "Z")
    pin_a = next(p for p in cell["pins"] if p["name"] == "A")
    return pair, ours, arc, pin_a


def test_energy_through_the_driver_against_a_hand_calculation(committed):
    # sbtbuf_2, A rising at 20 fF: the load's C V^2 and the cell's internal energy (our Liberty)
    # from the cell's supplies, A's C V^2 and buf_1's internal energy (the kit's Liberty) from the
    # driver's. The driver's 20-80 % slew is taken as 0.05 ns, a grid point of our tables.
    pair, ours, arc, pin_a = _sbtbuf(committed)
    vdd, load = committed["vdd"], pair["load_ff"] * 1e-3
    rise = pair["own"]["operations"]["rise"]
    slew_row = ours["slew_ns"].index(0.05)
    internal = _interpolate(ours["load_pf"], arc["rise_power"][slew_row], load) * 1e3
    cell_hand = load * 1e3 * vdd ** 2 + internal
    driver = _kit_table(_kit_cell(bench.DRIVER), "rise_power", 0.06,
                        pin_a["rise_capacitance"]) * 1e3
    driver_hand = pin_a["rise_capacitance"] * 1e3 * vdd ** 2 + driver
    assert rise["cell_fj"] == pytest.approx(cell_hand, rel=0.1)
    assert rise["driver_fj"] == pytest.approx(driver_hand, rel=0.3)
    assert rise["energy_fj"] == pytest.approx(cell_hand + driver_hand + rise["held_fj"], rel=0.1)


def test_delay_through_the_driver_against_the_two_tables(committed):
    # buf_1's cell_rise at A's capacitance (the driver's input ramp is 0.06 ns at 20-80 %) plus
    # sbtbuf_2's A to Z cell_rise at 20 fF; the fall edge is 16 % faster, so a swapped edge fails
    pair, ours, arc, pin_a = _sbtbuf(committed)
    driver = _kit_table(_kit_cell(bench.DRIVER), "cell_rise", 0.06, pin_a["rise_capacitance"])
    slew_row = ours["slew_ns"].index(0.05)
    cell = _interpolate(ours["load_pf"], arc["cell_rise"][slew_row], pair["load_ff"] * 1e-3)
    rise = pair["own"]["operations"]["rise"]
    assert rise["delay_ns"] == pytest.approx(driver + cell, rel=0.1)


@pytest.mark.parametrize("cell", list(bench.SETUPS))
def test_leakage_against_the_characterisation(committed, cell):
    # a second simulation: omtix char's leakage states of the same extracted netlist
    own = _pair(committed, cell)["own"]
    ours = liberty.read_back(OUR_LIB)
    found = next(c for c in ours["cells"] if c["name"] == cell)
    assert own["leakage_mean_nw"] == pytest.approx(found["cell_leakage_power"], rel=0.05)
    assert own["leakage_worst_nw"] == pytest.approx(max(s["value"] for s in found["leakage"]),
                                                    rel=0.05)


def test_committed_share_follows_its_pairs(committed):
    verdicts = [bench.gains(p["own"], p["kit"], p["cell"]) for p in committed["pairs"]]
    assert [p["gain"] for p in committed["pairs"]] == verdicts
    assert committed["energy_gain_share_pct"] == pytest.approx(bench.share_pct(verdicts))
    assert sorted(p["cell"] for p in committed["pairs"]) == sorted(bench.SETUPS)


def test_committed_report_is_the_figures_file_rendered(committed):
    from omtix.compare import report
    text = (ROOT / "reports" / "kit-compare.md").read_text()
    assert text.splitlines()[0].startswith("<!-- Generated by `omtix compare`")
    assert text == report.markdown(committed)


class _Stop(Exception):
    pass


def test_a_relative_out_gives_decks_absolute_includes(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "cells" / "sbtbuf_2.cdl").read_text())
    seen = []

    def stop(tasks, jobs, log):
        seen.extend(tasks)
        raise _Stop

    monkeypatch.setattr(run.ngspice, "pool", stop)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(_Stop):
        run.compare(["sbtbuf_2"], out="relative", netlist=netlist, log=lambda text: None)
    includes = [line.split('"')[1] for task in seen for line in task.deck.splitlines()
                if line.startswith(".include")]
    assert includes and all(Path(path).is_absolute() for path in includes)
    assert any(path.startswith(str(tmp_path / "relative" / "runs")) for path in includes)
