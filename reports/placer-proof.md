# The staged proof of the central cells

`omtix place` proves a cell in three steps (layout style, section 12): the least width of the
placement relaxation, the K placements of least placement bound at that width, and each of them
routed with its contacts free and proved optimal or unroutable. The objective is the switched
wire capacitance in units of 10 aF (layout style, section 8.1). Every run below used one CP-SAT
worker, seed 1 and the sources of branch `placer` on 2026-12-20, with pin.access and the span
rule in the model, but those of cfg_latch_1 and sbtbuf_2, which were made on their chosen
designs: row l5 of reports/tune/cfg_latch_1.md (`make prove CELL=cfg_latch_1` on branch
`draw-cfg_latch_1` at 90b4609) and row s6 of reports/tune/sbtbuf_2.md (`make prove
CELL=sbtbuf_2` at f9d8387), both on 2026-12-21. Work is in CP-SAT's deterministic units, 1.1 to
3.9 s each on one core of this machine, depending on what ran on the others.

## 1. Results

`make prove` (`omtix prove CELL`) gave the results in the following table. Each record is kept
at the end of the cell spec, but sbmux4_1's: its layout keeps pin.access and passes the cell
checks, yet the tile's router finds no access point on its A3 (signoff/pending), so the cell
stays drawn from its solution file and the layout is kept only in the history (commit 1c121ce).
lutmux4_1's rows in sections 1 to 4 are those of the 22-site tree placed before design study
row i15 replaced it (section 5). The kit's cells are 2.72 um high like Omtix's, so areas
compare as sites.

| cell | relaxation width | width | K | written cost (units) | claim | area (um2) | kit counterpart (area) |
|---|---|---|---|---|---|---|---|
| cfg_latch_1 | 15 (13 and 14 infeasible) | 15 | 2 | 274 | least over the 2 placements of least bound | 18.77 | dlxtp_1, 12 sites (15.01) |
| sbtbuf_2 | 14 (11 to 13 infeasible) | 14 | 2 | 115 | least over the 2 placements of least bound | 17.52 | ebufn_2, 9 sites (11.26) |
| sbmux4_1 | 14 (12 and 13 infeasible) | 14 | 2 | 300 | least of the committed placement (step 2 not proved); not used | 17.52 | mux4_1, 21 sites (26.28) |
| lutmux4_1 | 20 (the lower bound) | 22 | 2 | 406 | least of the committed placement (step 2 not proved) | 27.53 | mux4_1, 21 sites (26.28) |

The work of each step is listed in the following table.

| cell | step 1 | step 2 | step 3 | committed routing | total |
|---|---|---|---|---|---|
| cfg_latch_1 | 0.6 (3 widths) | 158.4 (4 solves; bounds 188, 190) | 37.2 (274), 139.4 (275) | 9.7 | 345.3 |
| sbtbuf_2 | 0.2 (4 widths) | 3.7 (5 solves; bounds 94, 94) | 4.3 (115), 2.8 (115) | 1.25 | 12.2 |
| sbmux4_1 | 13.2 (3 widths) | not run | 5.7 (300) | 1.2 | 20.1 |
| lutmux4_1 | 1.1 | not run | 380.7 (406) | 3.4 | 385.2 |

Z3's steps 1 and 3 of each written layout (layout style, section 13) are listed in the following
table: the relaxation unsat one site under the relaxation width where there is one, sat at it,
and the least cost of the written placement, which must equal CP-SAT's.

| cell | step 1 | step 3 | rlimit used |
|---|---|---|---|
| cfg_latch_1 | unsat at 14 sites (1.6 M), sat at 15 (2.4 M) | from 354 down to 295, cost <= 294 undecided | 500 M, the cell's limit |
| sbtbuf_2 | unsat at 13 sites (1.0 M), sat at 14 (0.9 M) | from 160 down to 120, cost <= 119 undecided | 360 M, the cell's limit |
| sbmux4_1 | unsat at 13 sites (52.9 M), sat at 14 (291.5 M) | 300, as CP-SAT | 463.6 M of 500 M |
| lutmux4_1 | sat at 20 sites (6.0 M) | from 516 down to 462, cost <= 461 undecided | 500 M, the cell's limit |

For cfg_latch_1, lutmux4_1 and sbtbuf_2 the rlimit ran out in the descent, so `make prove`
stops after writing their CP-SAT records (signoff/pending). sbtbuf_2's earlier schematic was
proved in 179.6 M; its s6 layout needed 1,700 M for cost <= 119 alone in a run with 4,000 M,
which then left cost <= 117 undecided after 57 minutes on one core.

## 2. Where step 2 does not close

Step 2 minimises the placement bound over the contact-aware relaxation. For sbmux4_1 (20
devices at 14 sites) and lutmux4_1 (20 devices at 20 sites), the first solve of step 2 ends
FEASIBLE, its least bound not proved, within a budget of 300 units, and so did that of
cfg_latch_1's earlier drawn row l11 (write gate pFET 0.55 um, Q pFET 0.64 um) within 600:

| cell | width | result of the first solve | work |
|---|---|---|---|
| sbmux4_1 | 14 | FEASIBLE, least bound not proved | 286.8 |
| lutmux4_1 | 20 | FEASIBLE, least bound not proved | 298.9 |
| cfg_latch_1 as l11 | 15 | FEASIBLE at a bound of 168, lower bound 160 | 599.1 |

With 2400 units, l11's third solve still ended FEASIBLE (165 against 161), and l11 was drawn
from the best placement of the first solve (`benches/layout/step2_placement.py cfg_latch_1 15
599.057 300`, routed OPTIMAL at 244 with its contacts free, at 50c8053). Row l5, which is drawn
now, widens the write gate pFET to 0.64 um and the Q pFET to 0.975 um, which leaves no split
column. Its first solve of step 2 closes at a bound of 188 in 39.2 units (the same script with
599.409 units at 90b4609), and the whole proof takes 345.3 units of its 600.

With the search of step 2, core-based search at linearization level 0, lutmux4_1 found no
placement at all in 60 units, its bound held at 56, and the LP search (linearization level 2)
found placements down to a bound of 475 against a lower bound of 118 in 60 units. The two
cells therefore take their committed placement in place of step 2 (`[place] placement =
"committed"`): sbmux4_1 the placement of the model's first 14-site layout and lutmux4_1 the one
written without the solver (reports/lutmux4_1-reference.md). Their records say "least
capacitance of the committed placement", and their widths are the placement's: for lutmux4_1 2
sites over the relaxation width, unproved.

## 3. The gap to the joint model

The joint model at each cell's width, with the product's joint search (linearization level 2)
and 60 units, gives the bounds in the following table. The gap is the written cost over that
bound.

| cell | width | joint model after 60 units | bound | written cost | gap |
|---|---|---|---|---|---|
| cfg_latch_1 | 15 | UNKNOWN, no layout | 131 | 274 | 2.09 |
| sbtbuf_2 | 14 | FEASIBLE, 614 | 68 | 115 | 1.69 |
| sbmux4_1 | 14 | UNKNOWN, no layout | 77 | 300 | 3.90 |
| lutmux4_1 | 22 | UNKNOWN, no layout | 116 | 406 | 3.50 |

The joint model's bound stays far under every written cost, so the gap measures the bound as
much as the layouts. It is the figure that the cells' pending rows give. sbtbuf_2's row is the
joint model of its s6 schematic (`cpsat.Encoding` at 14 sites, `solve` with 60 units and seed
1, at commit 41e7169 on 2026-12-21, 399 s on core 4).

## 4. Settings measured

The search settings of the staged method rest on the runs in the following table, each on the
encoding of its day's branch. Its cfg_latch_1 rows, and those of the span rule below, are of the
schematic before the design study, every device 0.42 um at 13 sites.

| problem | setting | result | work |
|---|---|---|---|
| sbmux4_1 relaxation at 13 sites | linearization level 2 | INFEASIBLE | 84.1 |
| the same | linearization level 0 | INFEASIBLE | 6.1 |
| cfg_latch_1 placement bound at 13 sites | core-based, level 0 | OPTIMAL 145 | 28.6 |
| the same | LP search, level 1 | OPTIMAL 145 | 57.6 |
| the same | core-based, level 1 | FEASIBLE 248, bound 89 | 150 |
| the same | core-based, level 2 | UNKNOWN, bound 105 | 150 |
| cfg_latch_1, earlier committed placement, contacts free | core-based, level 0 | OPTIMAL 239 | 69.5 |
| the same | core-based, level 1 | FEASIBLE 241, bound 238 | 150 |
| the same, contacts held | core-based, level 0 / level 1 | OPTIMAL 253 | 4.8 / 13.9 |

The span rule (layout style, section 8) was set by the runs in the following table, with pin.access
in the model.

| placement | span margin (half-columns) | routing, contacts free |
|---|---|---|
| cfg_latch_1, placement of least bound | 1 | INFEASIBLE in 0.1 units |
| the same | 2 | OPTIMAL 239, as without the rule |
| sbmux4_1, committed placement | 3 | INFEASIBLE in 3.9 units |
| the same | 4 | OPTIMAL 300 in 5.7 units |

The cuts of the routing model brought lutmux4_1 at 22 sites from 98,442 variables (doglegs for
every net) to 69,036 (doglegs for N0 alone) and 27,539 with its placement held and each net
routed within its span.

## 5. The chosen designs of lutmux4_1

The design study of lutmux4_1 (reports/tune/lutmux4_1.md) chose row c4, 28 devices of 0.42 um,
and names row i15, 30 devices, as the transmission-gate tree that the specification asks for.
c4 was drawn from a solution file and does not gain against mux4_1. i15, drawn from placement
t1, gains, and is lutmux4_1 now, drawn from its solution file (signoff/pending,
plan:placer:lutmux4_1 and plan:tune:lutmux4_1). Sections 1 to 4 give lutmux4_1 as the 22-site
tree placed before it, kept as tests/cases/place/lutmux4_1_ref. Every run below used one CP-SAT worker, seed 1 and the
placer of commit df64d8d (unchanged at 21addf3) on 2026-12-21, on core 6 or 7.

The staged proof of each, with a budget of 800 units, stopped as the following table gives.
c4 was proved from its sources (now benches/tune/lutmux4_1/c4) at commit b9c5ac5 and i15 from benches/tune/lutmux4_1/tree (the
sources of commit 751edf9).

| design | lower bound | step 1 | step 2 | result |
|---|---|---|---|---|
| c4 | 16 | 16, 17, 18 infeasible (10.9, 35.8, 290.1); 19 UNKNOWN after 463.2 | not reached | nothing written |
| i15 | 27 | 27 feasible (3.6) | first solve FEASIBLE, bound 994, lower bound 48, after 799.2 | nothing written |

The relaxation of c4 alone is feasible at 20 sites (266.6 units), so its relaxation width is 19
or 20. The placements that were tried for a layout, each routed with its contacts free (step 3),
are listed in the following table; the written ones are in benches/tune/lutmux4_1/c4 and
benches/tune/lutmux4_1/tree.

| design | placement | width | found by | routing |
|---|---|---|---|---|
| c4 | bound 244 (lower bound 32) | 22 | the placement bound at linearization level 0, 120 units | INFEASIBLE (2.4); also at span margins 4, 8, 20 and with doglegs for every net |
| c4 | bound 280 (lower bound 24) | 24 | the same | INFEASIBLE (7.1); also with doglegs for every net |
| c4 | the joint model's first layout | 24 | 400 units | UNKNOWN, no layout |
| c4 | v1 to v4 | 28, 30 | written without the solver | INFEASIBLE at span margins 2 and 4 |
| c4 | v5 | 30 | written without the solver | INFEASIBLE at span margin 2 |
| c4 | v6 | 30 | written without the solver | OPTIMAL, 442 units of 10 aF, 102.4 units of work |
| i15 | bound 994 (lower bound 48) | 27 | step 2's search, 200 units | INFEASIBLE (6.7) |
| i15 | t1 (benches/tune/lutmux4_1/tree/placements.json) | 31 | written without the solver | UNKNOWN after 150; FEASIBLE after 400.0, 417 units of 10 aF against a bound of 410, drawn |
| i15 | t2 and t3 (the same file) | 31 | written without the solver | INFEASIBLE (27.0, 19.7) |

v6 holds each gate net of a column alone, with the transmission-gate pairs, the inverter pairs,
S0's inverter and the clocked inverters as islands apart by diffusion breaks, S1's inverter at
the right edge, and the inverters of A2 and A3 left of their transmission gates, where v5 has them
on the right. Its routing (`benches/tune/lutmux4_1/c4/route_placements.py --out`, commit 391a86a)
is benches/tune/lutmux4_1/c4/lutmux4_1.json, drawn by `omtix draw`: 30 sites (37.54 um2) against mux4_1's 21
(26.28 um2). The joint model at 30 sites after 60 units (linearization level 2) is
UNKNOWN with no layout and a bound of 78, so the written cost is up to 5.67 times the least at
that width.

The parts of c4 route alone: the inverters on A0..A3 with the transmission-gate level and S0's
inverter (162 units of 10 aF at 19 sites), the clocked inverters (106 at 8 sites), and those
with S1's inverter on their right (156 at 11 sites). With that inverter on their left the routing
is UNKNOWN after 100 units, so the crossing of S1 and S1B at the clocked inverters is where a
narrower layout should be looked for first.

The routing of t1 (`benches/tune/lutmux4_1/tree/route_placements.py --out`, commit 21addf3,
400 units at span margin 2, 9 min 20 s) is cells/lutmux4_1.json. It is kept
FEASIBLE, so its capacitance is up to 1.7% over the least routing of t1 and is not proved least.
`omtix draw` draws it at 31 sites (38.79 um2), and sign-off's drc, abutment, lvs, pex, lef and
original checks pass on it. Extracted, it gains against mux4_1 at tt (reports/tune/lutmux4_1-drawn.md).
