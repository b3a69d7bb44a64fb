# CI budget

The stage table of architecture section 12, for 2 cores, measured under `taskset -c 0,1`. Each
stage of `.ci/run` and `make test` prints `stage NAME: N s`. A stage over budget is a finding,
not a pass.

## 1. Stages

The last measured run is listed in the following table.

| stage | budget on 2 cores | measured | run |
|---|---|---|---|
| install | 3 min | 40 s (`stage install`) | `git clone` of main at 635ed19, `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, 2026-12-20 |
| place every cell, both placer faults' solves included | 6 min | 2 s: no cell is placed by `omtix place`; both are drawn from solution files (`stage rebuild`) | `git clone` of main at 635ed19, `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, 2026-12-20 |
| Magic, extract | 2 min | inside `stage rebuild` and `stage signoff` | `git clone` of main at 635ed19, `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, 2026-12-20 |
| characterise tt + ss, ten cells and the kit's reference points | 16 min | 831 s for the two drawn cells (`stage char`) | `git clone` of main at 635ed19, `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, 2026-12-20 |
| tile through ORFS | 6 min | not built yet | |
| signoff run, faults included | 8 min | 32 s (two drawn cells, no faults yet) (`stage signoff`) | `git clone` of main at 635ed19, `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, 2026-12-20 |
| unit tests | 3 min | 91 s (399 tests) (`stage unit`) | `git clone` of main at 635ed19, `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, 2026-12-20 |
| whole CI | under 50 min (the specification's ceiling is 60) | 996 s | `git clone` of main at 635ed19, `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, 2026-12-20 |

## 2. Characterisation

`omtix char` ran 50 ngspice processes for cfg_latch_1 and lutmux4_1 at tt and ss in 831 s on
2 cores, about 33 s a process, or 415 s a cell. At that rate the ten cells would take about
70 minutes against the row's 16, so the row holds two cells, not ten (`plan:char:budget` in
signoff/pending). The latch's constraint sweeps take about half of cfg_latch_1's time.

## 3. The placer's work unit

A unit of CP-SAT deterministic work took 2.35 s on one worker in layout style 2: `omtix place
cfg_latch_1 --out DIR` spent 276.6 units in 652 s (2026-12-20, one core of this machine, with
other runs on the remaining cores). cfg_latch_1's budget of 277 units is therefore 11 minutes
of one core, which does not fit the place row of 6 minutes on 2 cores even before lutmux4_1
(DR-19). No cell's budget is spent in CI until a style-2 proof fits the row
(`plan:placer:cfg_latch_1`, `plan:placer:lutmux4_1` in signoff/pending). lutmux4_1's joint model
took 3.4 s a unit at 22 sites (600 units in 2042 s, one worker, 2026-12-20).
