# ---------------------------------------------------------------------------------------------
# test_draw.py: omtix draw on the reference and on bad input
# ---------------------------------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from omtix import cli, draw, tech
from omtix.place import solution_io

ROOT = Path(__file__).resolve().parent.parent
# lutmux4_1 at df64d8d, the placed transmission-gate tree
PINNED = ROOT / "tests" / "cases" / "place" / "lutmux4_1_ref"
REFERENCE = PINNED / "lutmux4_1.json"
STUDY = ROOT / "benches" / "tune" / "lutmux4_1"
T = tech.load()


def quiet(*_):
    pass


def edited(tmp_path, change):
    sol = json.loads(REFERENCE.read_text())
    change(sol)
    path = tmp_path / "edited.json"
    path.write_text(json.dumps(sol))
    return path


def test_reference_is_drawn(tmp_path):
    sol = draw.draw(REFERENCE, tmp_path, template=T, cells_dir=PINNED, magic=False,
                    log=quiet)
    text = (tmp_path / "mag" / "lutmux4_1.mag").read_text()
    assert sol["width_sites"] == 22
    assert text.startswith("magic\ntech sky130A\n")
    assert "flabel locali" in text and " S0\n" in text


def test_device_not_in_the_schematic_writes_nothing(tmp_path):
    def swap(sol):
        sol["devices"][0]["gate"] = "S1"
    out = tmp_path / "out"
    with pytest.raises(draw.DrawError, match="differ"):
        draw.draw(edited(tmp_path, swap), out, template=T, cells_dir=PINNED, magic=False,
                  log=quiet)
    assert not out.exists()


def test_checker_refusal_writes_nothing(tmp_path):
    # one node out of S0's lane on row c: the builder draws it, the checker finds S0 open
    def cut(sol):
        sol["li1"] = [n for n in sol["li1"]
                      if (n["net"], n["row"], n["h"]) != ("S0", "c", 9)]
    path = edited(tmp_path, cut)
    out = tmp_path / "out"
    with pytest.raises(draw.DrawError, match="open"):
        draw.draw(path, out, template=T, cells_dir=PINNED, magic=False, log=quiet)
    assert not out.exists()


def test_missing_and_garbled_solution(tmp_path):
    with pytest.raises(solution_io.SolutionError, match="not found"):
        draw.draw(tmp_path / "none.json", tmp_path / "out", template=T, cells_dir=PINNED,
                  magic=False, log=quiet)
    bad = tmp_path / "bad.json"
    bad.write_text('{"cell": "lutmux4_1", "width_sites": ')
    with pytest.raises(solution_io.SolutionError, match="not valid JSON"):
        draw.draw(bad, tmp_path / "out", template=T, cells_dir=PINNED, magic=False,
                  log=quiet)


def test_command_reports_failure(tmp_path, capsys):
    assert cli.main(["draw", str(tmp_path / "none.json"), "--out", str(tmp_path)]) == 1
    assert "not found" in capsys.readouterr().err


def test_study_layout_is_drawn_from_its_own_folder(tmp_path):
    sol = draw.draw(STUDY / "c4" / "lutmux4_1.json", tmp_path, template=T,
                    cells_dir=STUDY / "c4", magic=False, log=quiet)
    assert sol["width_sites"] == 30
    assert "flabel locali" in (tmp_path / "mag" / "lutmux4_1.mag").read_text()


def test_command_reads_the_given_folder(tmp_path, capsys):
    # c4's layout against the pinned tree's schematic: the folder is read, and the devices differ
    solution = str(STUDY / "c4" / "lutmux4_1.json")
    assert cli.main(["draw", solution, "--out", str(tmp_path / "out"),
                     "--cells", str(PINNED)]) == 1
    assert "lutmux4_1_ref/lutmux4_1.cdl" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
