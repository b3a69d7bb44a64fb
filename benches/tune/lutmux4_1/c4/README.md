# lutmux4_1 as design study row c4

Row c4 of the design study (reports/tune/lutmux4_1.md) is the rule's choice for lutmux4_1. Its
staged proof does not close and no placement that the solver found routes, so it was drawn from
the routing of placement v6, written without the solver. Drawn and extracted, it does not gain
against mux4_1 and is 8 sites wider than the transmission-gate tree, so the library keeps the tree
as cells/lutmux4_1 (signoff/pending, plan:tune:lutmux4_1). The files of the drawn c4 stay here.

## 1. Files

The files are listed in the following table.

| file | content |
|---|---|
| lutmux4_1.cdl, lutmux4_1.toml | c4's schematic and cell spec, as they stood in cells/ on branch draw-lutmux4_1 (commit c3d186f) |
| lutmux4_1.json | its solution file, the routing of v6 (30 sites) |
| placements.json | placements written without the solver, of the whole cell and of its parts |
| route_placements.py | routes each of them with its contacts free (step 3 of the staged proof) |

## 2. Placements

Every placement in placements.json gives each device's column and flip. The whole-cell
placements (v1 to v6) keep every column to one gate net: the two transmission-gate pairs, the
inverter pairs, the select inverters and the clocked inverters each form an island, and the
islands stand apart by diffusion breaks. The parts are the first level with its inverters and
S0's inverter, the clocked inverters alone, and the clocked inverters with S1's inverter on
either side, each with the pins that it lists in place of the nets that it leaves out.

`taskset -c 6 .venv/bin/python benches/tune/lutmux4_1/c4/route_placements.py [NAME ...]` routes
them at span margins 2 and 4 within 150 units each, on the netlist and spec of this folder. With
`--out FILE NAME` it routes one at margin 2 and writes its solution file, which is how
lutmux4_1.json was made from v6 (commit 391a86a, 2026-12-21: OPTIMAL, 442 units of 10 aF, 102.4
units of work). `omtix draw benches/tune/lutmux4_1/c4/lutmux4_1.json --out DIR` draws it. The
other results are in reports/placer-proof.md, section 5.
