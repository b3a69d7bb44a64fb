# CI budget

The stage table of architecture section 12, for 2 cores, measured under `taskset -c 0,1`. Each
stage of `.ci/run` and `make test` prints `stage NAME: N s`. A stage over budget is a finding,
not a pass.

| stage | budget on 2 cores | measured | run |
|---|---|---|---|
| install | 3 min | 33 s | `git clone` of main at 8bf1adc, `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, 2026-12-20, with placer studies running on the other six cores (`stage install`) |
| place every cell, both placer faults' solves included | 6 min | 75 s for cfg_latch_1 alone (placer, checker and Magic; lutmux4_1 is not placed, the faults are not built) | `git clone` of main at 8bf1adc, `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, 2026-12-20, with placer studies running on the other six cores (`stage rebuild`) |
| Magic, extract | 2 min | inside the 75 s above (Magic runs in `omtix place`); extraction runs inside signoff | `git clone` of main at 8bf1adc, `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, 2026-12-20, with placer studies running on the other six cores |
| characterise tt + ss, ten cells and the kit's reference points | 16 min | not measured yet | |
| tile through ORFS | 6 min | not measured yet | |
| signoff run, faults included | 12 min | 9 s (no faults yet, one drawn cell) | `git clone` of main at 8bf1adc, `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, 2026-12-20, with placer studies running on the other six cores (`stage signoff`) |
| unit tests | 3 min | 3 s (152 tests) | `git clone` of main at 8bf1adc, `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, 2026-12-20, with placer studies running on the other six cores (`stage unit`) |
| whole CI | under 50 min (the specification's ceiling is 60) | 120 s | `git clone` of main at 8bf1adc, `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, 2026-12-20, with placer studies running on the other six cores (`stage ci`) |

`make test` runs `omtix place` with `--out build`, which writes the GDS and LEF through Magic in
the same process, so `stage rebuild` covers both the place row and Magic's share of the second
row until the stages are split.

The placer's share grows with each cell: the joint model for lutmux4_1 ran 600 to 900 units of
CP-SAT work at each width from 21 sites up without an answer (9 to 25 minutes a width on one core,
runs of 2026-12-19 listed in signoff/pending), far past the place row's 6 minutes, so it is not in
CI until its model proves it within a budget that fits (`plan:placer:lutmux4_1`).
