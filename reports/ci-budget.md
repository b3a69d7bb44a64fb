# CI budget

The stage table of architecture section 12, for 2 cores, measured under `taskset -c 0,1`. Each
stage of `.ci/run` and `make test` prints `stage NAME: N s`. A stage over budget is a finding,
not a pass.

## 1. Stages

The last measured run is listed in the following table. Its sign-off stage was stopped from
outside the run after 10 s, so that stage was measured again in the same clone with `HOME=$(mktemp
-d) taskset -c 0,1 make signoff` (SIGNOFF OPEN, exit 0). The whole-CI figure adds that stage to
the others.

| stage | budget on 2 cores | measured | over |
|---|---|---|---|
| install | 3 min | 66 s (`stage install`) | |
| place every cell, both placer faults' solves included | 6 min | 5 s: no cell is placed by `omtix place`; the four are drawn from solution files (`stage rebuild`); the placer faults solve inside the faults check | |
| Z3's proofs of the central cells' width and cost | 4 min | 0 s (`stage z3`): no cell is proved, so none is run | |
| Magic, extract | 2 min | inside `stage rebuild` and `stage signoff` | |
| characterise tt + ss, ten cells and the kit's reference points | 16 min | 1399 s for the four drawn cells (`stage char`, 94 ngspice processes, 2735 s of runs) | yes, by 7.3 min with four cells of ten |
| tile through ORFS | 6 min | not in CI: `make block` does not route yet | |
| signoff run, faults included | 8 min | 142 s (`make signoff`, five faults in 84 s) | |
| unit tests | 3 min | 223 s (488 tests, `stage unit`) | yes, by 43 s |
| whole CI | under 50 min (the specification's ceiling is 60) | 1835 s | |

Every figure is of the run `git clone` of main at 0e79cb6, `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, 2026-12-20, but the sign-off stage's, which is of `make signoff` in that
clone after the run. Two rows are over budget, characterisation and the unit tests, and both are
rows of signoff/pending (`plan:char:budget`, `plan:ci:unit-budget`).

## 2. Characterisation

`omtix char` ran 94 ngspice processes for the four drawn cells at tt and ss in 1399 s on 2 cores,
about 29 s a process of run time, or 350 s a cell. At that rate the ten cells would take about
58 minutes against the row's 16, so the row does not hold even the four central cells
(`plan:char:budget` in signoff/pending). The latch's constraint sweeps take about half of
cfg_latch_1's time.

## 3. The place and z3 stages

CI proves again only step 1 and the committed routing of each placed cell's staged proof
(`omtix place CELL --committed --out build`, layout style section 12), each capped at 1.5 times
the work that its record gives, and runs Z3's steps 1 and 3 on sbtbuf_2 alone. The work of the
rebuild is listed in the following table; it is the same in every run, because the search is
deterministic. sbmux4_1's row is that of its staged proof, whose layout the tile's router could
not use; the cell is drawn from its solution file, which takes no solver work.

| cell | step 1 (widths) | committed routing | recorded total | cap |
|---|---|---|---|---|
| cfg_latch_1 | 0.29 (13) | 1.40 | 1.69 | 2.53 |
| lutmux4_1 | 1.14 (20) | 3.42 | 4.56 | 6.84 |
| sbmux4_1 | 13.24 (12 to 14) | 1.23 | 14.47 | 21.71 |
| sbtbuf_2 | 0.17 (8 to 12) | 4.83 | 5.00 | 7.50 |

The four caps add up to 38.6 units, the three placed cells' to 16.9. At the slowest rate
measured on this machine, 3.9 s a unit on a loaded core (the joint model of cfg_latch_1, 60
units in 231.7 s), that is 150 core-seconds, a fifth of the place row's 720. Measured under
`taskset -c 0,1` while cores 0 and 1 were idle (`uptime` and `ps`, 2026-12-20, a clone of
8acfb38 with an empty HOME), `make -j2 rebuild` took 19 s for the four cells, all placed at that commit, with Magic's GDS
and LEF, and every rebuilt .mag and LEF equals the committed one. `make z3`, Z3's steps 1 and 3
on sbtbuf_2 (179.6 million units of rlimit against the cell's limit of 360 million), took 114 s
against the row's 4 minutes. The search over K placements and Z3 on the other cells run in `make
prove`, whose work is in reports/placer-proof.md. An earlier measurement gave 2.35 s a unit on
one worker (`omtix place cfg_latch_1 --out DIR` with the joint model, 276.6 units in 652 s,
2026-12-20).
