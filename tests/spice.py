# ---------------------------------------------------------------------------------------------
# spice.py: one ngspice deck in a test's folder
# ---------------------------------------------------------------------------------------------
import os
import subprocess


def ngspice(folder, deck):
    """ngspice -b on `deck` written to FOLDER/deck.sp, one thread; its output, or a failed
    assertion with the end of its log."""
    (folder / "deck.sp").write_text(deck)
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                       env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    return r.stdout
