# CI budget

The stage table of architecture section 12, for 2 cores, measured under `taskset -c 0,1`. Each
stage of `.ci/run` and `make test` prints `stage NAME: N s`. A stage over budget is a finding,
not a pass.

## 1. Stages

The last measured run is listed in the following table.

| stage | budget on 2 cores | measured | run |
|---|---|---|---|
| install | 3 min | 36 s | `git clone` of main at e0e05c7, `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, 2026-12-20, with placer runs on other cores (`stage install`) |
| place every cell, both placer faults' solves included | 6 min | 0 s: no cell is placed in layout style 2 yet (`stage rebuild`) | `git clone` of main at e0e05c7, `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, 2026-12-20, with placer runs on other cores |
| Magic, extract | 2 min | inside `stage signoff` (extraction runs in sign-off) | `git clone` of main at e0e05c7, `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, 2026-12-20, with placer runs on other cores |
| characterise tt + ss, ten cells and the kit's reference points | 16 min | not measured yet | |
| tile through ORFS | 6 min | not measured yet | |
| signoff run, faults included | 8 min | 8 s (one drawn cell, no faults yet) | `git clone` of main at e0e05c7, `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, 2026-12-20, with placer runs on other cores (`stage signoff`) |
| unit tests | 3 min | 16 s (344 tests) | `git clone` of main at e0e05c7, `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, 2026-12-20, with placer runs on other cores (`stage unit`) |
| whole CI | under 50 min (the specification's ceiling is 60) | 60 s | `git clone` of main at e0e05c7, `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, 2026-12-20, with placer runs on other cores (`stage ci`) |

## 2. The placer's work unit

A unit of CP-SAT deterministic work took 2.35 s on one worker in layout style 2: `omtix place
cfg_latch_1 --out DIR` spent 276.6 units in 652 s (2026-12-20, one core of this machine, with
other runs on the remaining cores). cfg_latch_1's budget of 277 units is therefore 11 minutes
of one core, which does not fit the place row of 6 minutes on 2 cores even before lutmux4_1
(DR-19). No cell's budget is spent in CI until a style-2 proof fits the row
(`plan:placer:cfg_latch_1`, `plan:placer:lutmux4_1` in signoff/pending). lutmux4_1's joint model
took 3.4 s a unit at 22 sites (600 units in 2042 s, one worker, 2026-12-20).
