# cfg_latch_1 proof runs in layout style 2

The runs below are of cfg_latch_1's schematic before its design study, every device 0.42 um.
The cell is now the study's l5 at 15 sites (reports/placer-proof.md and
reports/tune/cfg_latch_1-drawn.md).

cfg_latch_1 places and routes at 13 sites in layout style 2, its lower bound, so its width is
proved as soon as one routed 13-site layout is found. Its least switched capacitance at 13 sites
is not proved by any run below, which led to the staged proof that now places the cell
(reports/placer-proof.md, in units of 10 aF). Each run used one
CP-SAT worker and seed 1 unless the table says otherwise. Work is in CP-SAT's deterministic
units, of which one took about 2.35 s on one core of this machine (`reports/ci-budget.md`). The
cost is the cell's switched capacitance in 0.1 aF (every net of cfg_latch_1 has the same
activity, so it is the plain sum of the nets' capacitance).

## 1. Joint model

The runs of the joint model at 13 sites on 2026-12-20, with the encoding of commit e2c90fc, are
listed in the following table. The product's search is the first row's.

| search | work | result | best cost | bound |
|---|---|---|---|---|
| LP search, linearization level 2 (the product's) | 300 | UNKNOWN | none found | 11911 |
| the same, each net's cost held above the split's bound of it (commit c586008, section 3) | 300 | UNKNOWN | none found | 11320 |
| core-based search, linearization level 0 | 600 | FEASIBLE | 35289 | 7188 |
| core-based search, linearization level 1 | 600 | FEASIBLE | 126077 | 7188 |
| 8 workers, interleaved search (not a setting the plan allows in CI) | 240 s, its last progress line | FEASIBLE | 24255 | 11987 |

The bound of the LP search rises slowly and stays under half the best cost. Core-based search
proves much less on the whole model.

## 2. Routing with the placement fixed

With one placement and its pads fixed (the split's first answer under an earlier form of its
bound), the routing alone gave the results in the following table.

| problem | search | work | result | cost | bound |
|---|---|---|---|---|---|
| every net | LP search | 30 | FEASIBLE | 26646 | 23887 |
| every net | core-based, linearization level 1 | 89.4 | OPTIMAL | 25098 | 25098 |
| every net | core-based, linearization level 0 | 166.9 | OPTIMAL | 25098 | 25098 |
| GB alone | LP search | 60 | FEASIBLE | 4166 | 3458 |
| GB alone | core-based, linearization level 0 | 2.8 | OPTIMAL | 4166 | 4166 |

Core-based search therefore proves a fixed placement's routing where the LP search does not, and
the split's routing subproblem uses it. Each net routed alone on that placement (60 units a net)
adds up to at least 19118, and the split's bound of the same placement is 15313, so the bound
holds 61% of the routed cost and the nets' competition for the rows at most another 24%.

## 3. Split

The split (layout style, section 12) at 13 sites, with the code of commit c586008
(`split.solve_width` of cfg_latch_1 at 13 sites, budget 1500), ran as listed in the following
table. It was stopped after two rounds.

| round | master work | master bound | routing work | routing result |
|---|---|---|---|---|
| 1 | 181.1 | 14627 | 134.0 | OPTIMAL, 25407 |
| 2 | 287.8 | 14627 | 0.8 | INFEASIBLE under 25407 |

A proof would need the master's bound to reach the best routed cost. Between them lie 10780
(0.1 aF), while each cut removes one signature and each master solve costs 180 to 290 units, so
the split does not fit the cell's budget of 277 units, nor the place row of architecture section
12.

## 4. lutmux4_1

With the reference placement and pads of lutmux4_1 fixed (22 sites), core-based search at
linearization level 0 left the routing UNKNOWN after 600 units (best 71813941, bound 2271080).
