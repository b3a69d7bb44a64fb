# ---------------------------------------------------------------------------------------------
# test_liberty.py: the Liberty writer, read back and through OpenSTA
# ---------------------------------------------------------------------------------------------
import json
import re
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from omtix.char import liberty

CASES = Path(__file__).parent / "cases" / "char"


def two_cells():
    lib = json.loads((CASES / "two_cells.json").read_text())
    del lib["about"]
    return lib


def _same(found, expected, where="library"):
    if isinstance(expected, dict):
        assert sorted(found) == sorted(expected), where
        for key in expected:
            _same(found[key], expected[key], f"{where}: {key}")
    elif isinstance(expected, list):
        assert len(found) == len(expected), where
        for i, (item, wanted) in enumerate(zip(found, expected)):
            _same(item, wanted, f"{where}[{i}]")
    elif isinstance(expected, (int, float)) and not isinstance(expected, bool):
        assert found == pytest.approx(expected, rel=1e-9, abs=0), where
    else:
        assert found == expected, where


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    path = tmp_path_factory.mktemp("lib") / "omtix_tt_1v80.lib"
    liberty.write(two_cells(), path)
    return path


# ---------------------------------------------------------------------------------------------
# Written and read back
# ---------------------------------------------------------------------------------------------
def test_read_back_matches_every_value(written):
    # arcs of one related pin share one internal_power group, the mean of their tables
    expected = two_cells()
    for cell in expected["cells"]:
        means = []
        for arc in cell["arcs"]:
            group = [a for a in cell["arcs"]
                     if a["pin"] == arc["pin"] and a["related_pin"] == arc["related_pin"]]
            means.append({t: liberty.mean_table([a[t] for a in group])
                          for t in liberty.POWER_TABLES})
        for arc, mean in zip(cell["arcs"], means):
            arc.update(mean)
    _same(liberty.read_back(written), expected)


def test_both_senses_from_one_pin_are_kept(written):
    mux = liberty.read_back(written)["cells"][0]
    senses = [arc["timing_sense"] for arc in mux["arcs"] if arc["related_pin"] == "S"]
    assert senses == ["positive_unate", "negative_unate"]


def test_header_is_the_kit_form(written):
    library = parse_liberty(written.read_text())
    units = {key: library[key].value for key in ("time_unit", "voltage_unit",
                                                 "leakage_power_unit", "current_unit",
                                                 "pulling_resistance_unit")}
    assert units == {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1nW",
                     "current_unit": "1mA", "pulling_resistance_unit": "1kohm"}
    assert library["slew_lower_threshold_pct_rise"] == 20.0
    assert library["slew_upper_threshold_pct_fall"] == 80.0
    assert library["default_operating_conditions"].value == "tt_025C_1v80"
    assert not library.get_groups("wire_load")


def test_numbers_carry_ten_significant_figures():
    assert liberty.number(0.0019) == "0.001900000000"
    assert liberty.number(25) == "25.00000000"
    assert liberty.number(-0.0) == "0.000000000"


# ---------------------------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------------------------
def _missing(lib):
    del lib["cells"][0]["pins"][0]["capacitance"]


def _short(lib):
    lib["cells"][0]["arcs"][1]["cell_fall"].pop()


def _ragged(lib):
    lib["cells"][1]["constraints"][0]["rise_constraint"][2].append(0.1)


def _empty(lib):
    lib["cells"][0]["arcs"][0]["rise_power"] = [[]]


def _nan(lib):
    lib["cells"][1]["constraints"][1]["fall_constraint"][1][2] = float("nan")


def _descending(lib):
    lib["load_pf"][2] = 0.001


def _no_arcs(lib):
    lib["cells"][1]["arcs"] = []


BAD = [
    (_missing, "cell mux2_1: pin A0: missing key 'capacitance'"),
    (_short, "cell mux2_1: arc A1 -> X: cell_fall has shape 2 x 4, expected 3 x 4"),
    (_ragged, "cell latch_1: setup_falling D to GATE: rise_constraint has shape 3 x 3/4, "
              "expected 3 x 3"),
    (_empty, "cell mux2_1: arc A0 -> X: rise_power is empty"),
    (_nan, "cell latch_1: hold_falling D to GATE: fall_constraint[1][2]: nan is not a finite"),
    (_descending, "load_pf is not ascending at entry 2"),
    (_no_arcs, "cell latch_1: cell has no arcs"),
]


@pytest.mark.parametrize("spoil, message", BAD, ids=[spoil.__name__[1:] for spoil, _ in BAD])
def test_bad_input_writes_nothing(tmp_path, spoil, message):
    lib = two_cells()
    spoil(lib)
    with pytest.raises(liberty.LibertyError, match=re.escape(message)):
        liberty.write(lib, tmp_path / "lib" / "omtix_tt_1v80.lib")
    assert not any(tmp_path.rglob("*"))


# ---------------------------------------------------------------------------------------------
# OpenSTA
# ---------------------------------------------------------------------------------------------
def test_opensta_reads_it_without_warning(written, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {written}\n")
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True,
                            text=True)
    complaints = [line for line in (result.stdout + result.stderr).splitlines()
                  if "Warning" in line or "Error" in line]
    assert result.returncode == 0 and not complaints, complaints


# ---------------------------------------------------------------------------------------------
# A three-state output
# ---------------------------------------------------------------------------------------------
def _grid_table(base, step):
    return [[round(base + step * (i + j), 6) for j in range(4)] for i in range(3)]


def three_state_cell():
    """A made-up three-state buffer on the grid of two_cells: A to Z while TE_B is low, the
    enable arcs of TE_B, and one internal_power group of TE_B a side state."""
    def arc(related, sense, kind, base, **extra):
        entry = {"pin": "Z", "related_pin": related, "timing_sense": sense, "timing_type": kind,
                 "cell_rise": _grid_table(base, 0.01), "cell_fall": _grid_table(base, 0.02),
                 "rise_transition": _grid_table(base / 2, 0.01),
                 "fall_transition": _grid_table(base / 3, 0.01)}
        entry.update(extra)
        return entry

    return {"name": "tbuf_1", "area_um2": 8.76,
            "pins": [{"name": "A", "direction": "input", "capacitance": 0.0013,
                      "rise_capacitance": 0.0013, "fall_capacitance": 0.0013, "clock": False,
                      "max_transition": 1.5},
                     {"name": "TE_B", "direction": "input", "capacitance": 0.0024,
                      "rise_capacitance": 0.0025, "fall_capacitance": 0.0023, "clock": False,
                      "max_transition": 1.5},
                     {"name": "Z", "direction": "output", "function": "A",
                      "max_capacitance": 0.1, "max_transition": 1.5, "three_state": "TE_B",
                      "capacitance": 0.0031, "rise_capacitance": 0.0032,
                      "fall_capacitance": 0.0030}],
            "latch": None,
            "arcs": [arc("A", "positive_unate", "combinational", 0.15, when="!TE_B",
                         rise_power=_grid_table(0.008, 0.001),
                         fall_power=_grid_table(0.012, 0.001)),
                     arc("TE_B", "negative_unate", "three_state_enable", 0.12),
                     arc("TE_B", "positive_unate", "three_state_disable", 0.02)],
            "powers": [{"pin": "Z", "related_pin": "TE_B", "when": "!A",
                        "rise_power": _grid_table(-0.005, 0.0001),
                        "fall_power": _grid_table(0.018, 0.001)},
                       {"pin": "Z", "related_pin": "TE_B", "when": "A",
                        "rise_power": _grid_table(0.023, 0.001),
                        "fall_power": _grid_table(-0.0045, 0.0001)}],
            "constraints": [], "pulse_widths": [], "leakage": [
                {"when": "!A&!TE_B", "value": 0.0056}, {"when": "!A&TE_B", "value": 0.0029},
                {"when": "A&!TE_B", "value": 0.0031}, {"when": "A&TE_B", "value": 0.0053}],
            "cell_leakage_power": 0.004225}


@pytest.fixture(scope="module")
def three_state_lib(tmp_path_factory):
    lib = two_cells()
    lib["cells"] = [three_state_cell()]
    path = tmp_path_factory.mktemp("tbuf") / "omtix_tt_1v80.lib"
    liberty.write(lib, path)
    return path


def test_three_state_reads_back(three_state_lib):
    expected = three_state_cell()
    _same(liberty.read_back(three_state_lib)["cells"][0], expected)


def test_three_state_attributes(three_state_lib):
    cell = parse_liberty(three_state_lib.read_text()).get_groups("cell")[0]
    pin = next(p for p in cell.get_groups("pin") if p.args[0] == "Z")
    assert pin["three_state"].value == "TE_B"
    assert pin["capacitance"] == pytest.approx(0.0031)
    kinds = {t["timing_type"].value: t for t in pin.get_groups("timing")}
    assert set(kinds) == {"combinational", "three_state_enable", "three_state_disable"}
    assert kinds["combinational"]["when"].value == "!TE_B"
    assert "when" not in kinds["three_state_enable"]
    whens = [g["when"].value for g in pin.get_groups("internal_power")
             if g["related_pin"].value == "TE_B"]
    assert whens == ["!A", "A"]


def test_opensta_reads_a_three_state_cell_without_warning(three_state_lib, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {three_state_lib}\n")
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True,
                            text=True)
    complaints = [line for line in (result.stdout + result.stderr).splitlines()
                  if "Warning" in line or "Error" in line]
    assert result.returncode == 0 and not complaints, complaints


def _no_capacitance(cell):
    del cell["pins"][2]["capacitance"]


def _enable_to_a_driven_output(cell):
    del cell["pins"][2]["three_state"]


def _power_without_when(cell):
    del cell["powers"][0]["when"]


def _power_of_an_input(cell):
    cell["powers"][1]["pin"] = "A"


BAD_THREE_STATE = [
    (_no_capacitance, "cell tbuf_1: pin Z: missing key 'capacitance'"),
    (_enable_to_a_driven_output,
     "cell tbuf_1: arc TE_B -> Z: three_state_enable to an output without three_state"),
    (_power_without_when, "cell tbuf_1: power 0: missing key 'when'"),
    (_power_of_an_input, "cell tbuf_1: power 1: pin 'A' is not an output pin of the cell"),
]


@pytest.mark.parametrize("spoil, message", BAD_THREE_STATE,
                         ids=[spoil.__name__[1:] for spoil, _ in BAD_THREE_STATE])
def test_bad_three_state_writes_nothing(tmp_path, spoil, message):
    lib = two_cells()
    lib["cells"] = [three_state_cell()]
    spoil(lib["cells"][0])
    with pytest.raises(liberty.LibertyError, match=re.escape(message)):
        liberty.write(lib, tmp_path / "lib" / "omtix_tt_1v80.lib")
    assert not any(tmp_path.rglob("*"))
