# Placements of lutmux4_1 as design study row i15

lutmux4_1 is row i15 of its design study (reports/tune/lutmux4_1.md), the transmission-gate tree
that the specification names, with inverted data and an output inverter, 30 devices. Its staged
proof does not close, so the cell is drawn from its solution file cells/lutmux4_1.json, the
routing of placement t1 below, written without the solver (the Makefile's DRAWN). Its figures
beside the other drawn designs are in reports/tune/lutmux4_1-drawn.md.

## 1. Files

The files are listed in the following table.

| file | content |
|---|---|
| placements.json | placements t1, t2 and t3 of the whole cell at 31 sites, written without the solver |
| route_placements.py | routes each of them with its contacts free (step 3 of the staged proof) on the schematic and spec of cells/ |

## 2. Placements and routing

route_placements.py runs c4's script (benches/tune/lutmux4_1/c4) on cells/ with a budget of 400
units of CP-SAT work, one worker and seed 1. `taskset -c 6 .venv/bin/python
benches/tune/lutmux4_1/tree/route_placements.py [NAME ...]` routes the placements at span margins
2 and 4. With `--out FILE NAME` it routes one at margin 2 and writes its solution file whether
the routing is OPTIMAL or FEASIBLE. cells/lutmux4_1.json was made this way from t1 at commit
21addf3 on 2026-12-21: FEASIBLE, 417 units of 10 aF against a lower bound of 410, after 400.0
units of work (9 min 20 s on one core). Its capacitance is therefore not proved least, and is at
most 1.7% over the least routing of t1.
