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
| tile through ORFS | 6 min | 127 s (`taskset -c 2,3 make block NUM_CORES=2` at 465ed8e, 121 s of it ORFS; not a CI clone run, reports/tile.md) | |
| signoff run, faults included | 8 min | 142 s (`make signoff`, five faults in 84 s) | |
| unit tests | 3 min | 223 s (488 tests, `stage unit`) | yes, by 43 s |
| whole CI | under 50 min (the specification's ceiling is 60) | 1835 s | |

Every figure is of the run `git clone` of main at 0e79cb6, `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, 2026-12-20, but the sign-off stage's, which is of `make signoff` in that
clone after the run. Two rows are over budget, characterisation and the unit tests, and both are
rows of signoff/pending (`plan:char:budget`, `plan:ci:unit-budget`).

The stage study-ci came into `make test` after that run and has no row of its own: it runs
cfg_latch_1's leakage states in the kit mix, one ngspice process, and took 9.4 s (`taskset -c
2,5 make study-ci` at bfb6b3f, 2026-12-20, not a CI clone run). The Vt study's 30 unit tests
(tests/test_vt_study.py) took 22 s on the same cores, most of it the inverter's crowbar test
with its three ngspice runs, and count against the unit-test row.

## 2. Characterisation

`omtix char` ran 94 ngspice processes for the four drawn cells at tt and ss in 1399 s on 2 cores,
about 29 s a process of run time, or 350 s a cell. At that rate the ten cells would take about
58 minutes against the row's 16, so the row does not hold even the four central cells
(`plan:char:budget` in signoff/pending). The latch's constraint sweeps take about half of
cfg_latch_1's time.

## 3. The placer's work unit

A unit of CP-SAT deterministic work took 2.35 s on one worker in layout style 2: `omtix place
cfg_latch_1 --out DIR` spent 276.6 units in 652 s (2026-12-20, one core of this machine, with
other runs on the remaining cores). cfg_latch_1's budget of 277 units is therefore 11 minutes
of one core, which does not fit the place row of 6 minutes on 2 cores even before lutmux4_1
(DR-19). No cell's budget is spent in CI until a style-2 proof fits the row
(`plan:placer:cfg_latch_1`, `plan:placer:lutmux4_1` in signoff/pending). lutmux4_1's joint model
took 3.4 s a unit at 22 sites (600 units in 2042 s, one worker, 2026-12-20).
