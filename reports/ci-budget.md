# CI budget

The stage table of architecture section 12, for 2 cores, measured under `taskset -c 0,1`. Each
stage of `.ci/run` and `make test` prints `stage NAME: N s`. A stage over budget is a finding,
not a pass.

| stage | budget on 2 cores | measured | run |
|---|---|---|---|
| install | 3 min | 35 s | `HOME= CI=true taskset -c 0,1 bash .ci/run` in a scratch copy of the uncommitted tree, empty pip cache, 2026-12-19 (`stage install`) |
| place every cell, both placer faults' solves included | 6 min | not measured yet | |
| Magic, extract | 2 min | not measured yet | |
| characterise tt + ss, ten cells and the kit's reference points | 16 min | not measured yet | |
| tile through ORFS | 6 min | not measured yet | |
| signoff run, faults included | 12 min | not measured yet | |
| unit tests | 3 min | 1 s (70 tests, tests/test_checker.py only) | `taskset -c 0,1 make unit` in the work tree, 2026-12-19 |
| whole CI | under 50 min (the specification's ceiling is 60) | not measured yet | |

`make test` runs `omtix place` with `--out build`, which writes the GDS and LEF through Magic in
the same process, so `stage rebuild` covers both the place row and Magic's share of the second
row until the stages are split.
