# ---------------------------------------------------------------------------------------------
# route_placements.py: route i15's written placements with contacts free
# ---------------------------------------------------------------------------------------------
import importlib.util
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
CELLS = HERE.parents[3] / "cells"

# Load c4's script by its path, because the same module name here would import this file.
spec = importlib.util.spec_from_file_location("c4_route_placements",
                                              HERE.parent / "c4" / "route_placements.py")
c4 = importlib.util.module_from_spec(spec)
spec.loader.exec_module(c4)

if __name__ == "__main__":
    # A FEASIBLE routing is kept as well as an OPTIMAL one, because t1 does not close in 400 units.
    c4.main(CELLS, sys.argv[1:], 400.0, keep=("OPTIMAL", "FEASIBLE"))
