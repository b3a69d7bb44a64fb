# CI budget

The stage table of architecture section 12, for 2 cores, measured under `taskset -c 0,1`. Each
stage of `.ci/run` and `make test` prints `stage NAME: N s`. A stage over budget is a finding,
not a pass.

| stage | budget on 2 cores | measured | run |
|---|---|---|---|
| install | 3 min | 27 s | `git clone` of main at "cfg_latch_1 drawn by omtix place", `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, 2026-12-19 (`stage install`) |
| place every cell, both placer faults' solves included | 6 min | 70 s for cfg_latch_1 alone (placer, checker and Magic; lutmux4_1 is not placed, the faults are not built) | `git clone` of main at "cfg_latch_1 drawn by omtix place", `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, 2026-12-19 (`stage rebuild`) |
| Magic, extract | 2 min | inside the 70 s above (Magic runs in `omtix place`); extraction runs inside signoff | `git clone` of main at "cfg_latch_1 drawn by omtix place", `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, 2026-12-19 |
| characterise tt + ss, ten cells and the kit's reference points | 16 min | not measured yet | |
| tile through ORFS | 6 min | not measured yet | |
| signoff run, faults included | 12 min | 7 s (no faults yet, one drawn cell) | `git clone` of main at "cfg_latch_1 drawn by omtix place", `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, 2026-12-19 (`stage signoff`) |
| unit tests | 3 min | 2 s (133 tests) | `git clone` of main at "cfg_latch_1 drawn by omtix place", `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, 2026-12-19 (`stage unit`) |
| whole CI | under 50 min (the specification's ceiling is 60) | 106 s | `git clone` of main at "cfg_latch_1 drawn by omtix place", `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, 2026-12-19 (`stage ci`) |

`make test` runs `omtix place` with `--out build`, which writes the GDS and LEF through Magic in
the same process, so `stage rebuild` covers both the place row and Magic's share of the second
row until the stages are split.

The placer's share grows with each cell: the joint model for lutmux4_1 ran 600 units of CP-SAT
work at each of 21 to 26 sites without an answer (about 9 to 14 minutes a width on one core, runs
of 2026-12-19 on this machine), far past the place row's 6 minutes, so it is not in CI until its
model proves it within a budget that fits (signoff/pending `plan:placer:lutmux4_1`).
