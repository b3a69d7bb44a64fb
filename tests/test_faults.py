# ---------------------------------------------------------------------------------------------
# test_faults.py: the fault patches still apply to the project
# ---------------------------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
CASES = ROOT / "tests" / "cases" / "faults"
MARK = "deliberate test bug"


class PatchError(Exception):
    pass


def touched_files(text):
    names = []
    for line in text.splitlines():
        if not line.startswith("+++ "):
            continue
        path = line[4:].split("\t")[0].strip()
        if "/" not in path:
            raise PatchError(f"'{line}' names no file under a/ or b/ for patch -p1")
        names.append(path.split("/", 1)[1])
    return names


def apply_to_copy(patch, root, work):
    text = patch.read_text()
    first = text.splitlines()[0] if text else ""
    if MARK not in first.lower():
        raise PatchError(f"{patch.name}: the first line does not say '{MARK}': '{first}'")

    names = touched_files(text)
    if not names:
        raise PatchError(f"{patch.name}: patches no file")
    for name in names:
        source = root / name
        if not source.is_file():
            raise PatchError(f"{patch.name}: patches {name}, which is not in {root}")
        (work / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source, work / name)

    # Apply with no fuzz, so that a patch whose context has drifted fails here before sign-off's
    # patch run takes it with fuzz. --force refuses a patch that looks already applied.
    tool = shutil.which("patch")
    if tool is None:
        raise PatchError("the patch command is not installed")
    result = subprocess.run(
        [tool, "-p1", "--force", "--fuzz=0", "--no-backup-if-mismatch", "--reject-file=-",
         "-d", str(work), "-i", str(patch.resolve())],
        stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if result.returncode != 0:
        raise PatchError(f"{patch.name} no longer applies to {', '.join(names)} "
                         f"(patch exit {result.returncode}):\n{result.stdout}{result.stderr}")

    unchanged = [n for n in names if (work / n).read_bytes() == (root / n).read_bytes()]
    if unchanged:
        raise PatchError(f"{patch.name}: leaves {', '.join(unchanged)} as it was")
    return names


# =============================================================================================
# The project's fault patches
# =============================================================================================
PATCHES = sorted(FAULTS.glob("*.patch"))


def test_there_are_fault_patches():
    assert PATCHES, f"no *.patch under {FAULTS}"


@pytest.mark.parametrize("patch", PATCHES, ids=[p.stem for p in PATCHES])
def test_fault_patch_applies(patch, tmp_path):
    try:
        apply_to_copy(patch, ROOT, tmp_path)
    except PatchError as error:
        pytest.fail(str(error), pytrace=False)


# =============================================================================================
# The helper on its own cases
# =============================================================================================
def test_case_applies(tmp_path):
    names = apply_to_copy(CASES / "swap_ok.patch", CASES / "tree", tmp_path)
    assert names == ["cells/swap_t.cdl"]
    assert ".SUBCKT swap_t S B A " in (tmp_path / "cells" / "swap_t.cdl").read_text()


@pytest.mark.parametrize("case, message", [
    ("swap_garbled", "no longer applies"),
    ("swap_stale", "no longer applies"),
    ("swap_reversed", "no longer applies"),
    ("swap_missing", "cells/absent_t.cdl, which is not in"),
    ("swap_unmarked", "first line does not say"),
])
def test_bad_case_fails(case, message, tmp_path):
    with pytest.raises(PatchError, match=message):
        apply_to_copy(CASES / f"{case}.patch", CASES / "tree", tmp_path)


def test_empty_patch_fails(tmp_path):
    empty = tmp_path / "empty.patch"
    empty.write_text("")
    with pytest.raises(PatchError, match="first line"):
        apply_to_copy(empty, CASES / "tree", tmp_path)
