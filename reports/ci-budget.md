# CI budget

The stage table of architecture section 12, for 2 cores, measured under `taskset -c 0,1`. Each
stage of `.ci/run` and `make test` prints `stage NAME: N s`. A stage over budget is a finding,
not a pass.

## 1. Stages

The last measured run is listed in the following table. It is `git clone` of main at be2b1bf,
`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, 2026-12-21, on cores 0 and 1 while the
other cores were idle. It ended with exit 0 and SIGNOFF PASS (13 checks passed, lock and goals
not applicable in the clone). The run of b01c29e on the same cores, with the same cells, took
1055 s; its figures are given beside where they differ by more than 10 s.

| stage | budget on 2 cores | measured | over |
|---|---|---|---|
| install | 3 min | 31 s (`stage install`) | |
| place every cell, both placer faults' solves included | 6 min | 15 s for step 1 and the committed routing of the two placed cells and the drawing of lutmux4_1 and sbmux4_1 (`stage rebuild`); the placer faults solve inside the faults check | |
| Z3's proofs of the central cells' width and cost | 4 min | 228 s (`stage z3`; 249 s at b01c29e): the 12-site sbtbuf_2 kept as a test case and the drawn sbtbuf_2 as a listed miss, side by side (section 3) | at b01c29e, by 9 s |
| Magic, extract | 2 min | inside `stage rebuild` and `stage signoff` | |
| characterise tt + ss, ten cells and the kit's reference points | 16 min, of which 6.5 min for the four central cells | 272 s for the four central cells (`stage char`, 18 ngspice processes) | no |
| Vt study case | none of its own | 7 s (`stage study-ci`) | |
| tile through ORFS | 6 min | 71 s (`stage block`) | |
| signoff run, faults included | 8 min | 150 s (`stage signoff`, five faults in 61 s; 182 s at b01c29e) | |
| unit tests | 3 min | 264 s (822 tests, `stage unit`; 220 s for 821 at b01c29e) | yes |
| whole CI | under 50 min (the specification's ceiling is 60) | 1038 s (`stage ci`) | |

An earlier run, a clone of main at f49f099 on the same cores with the layouts of the staged
proof before the design studies were drawn, took 1376 s. Its stage block took 559 s, 498 s of it
in detailed routing, which needed 14 iterations to clear 177 violations around the 12-site
sbtbuf_2; with the 14-site sbtbuf_2 of row s6 the router clears them in 5.

## 2. Characterisation

`omtix char` runs one ngspice process for each cell and corner, and one more for each pass
that needs the results of the one before: the whole grids at the slowest screened side
states, and the next level of a latch's constraint sweeps (doc/characterisation.md, section
1). Each process reads the models once, in about 7 s. The time steps follow the edges, and
each constraint is found in four levels on the same 0.01 ns lattice as before. Every side state
is still screened, because states that the function shows alike differ by up to 34 % in delay
(doc/characterisation.md, section 2). The four central cells take 272 s on 2 cores in the run of
section 1, inside their share of 6.5 minutes.

The run time before the change is listed in the following table, by cell and deck kind. It is
`taskset -c 3,4 omtix char --corner tt --corner ss --out build/timing --jobs 2` at ed6b0e1,
2026-12-20, summed from the seconds of each process that the command printed: 947 s of wall
time and 1859 s of runs. Core 3 was shared with another run for part of that time. Each
process's seconds include reading the models, about 7 s, and a run is one transient or
operating point.

| cell | deck kind | processes | runs | seconds |
|---|---|---|---|---|
| cfg_latch_1 | arc grids | 4 | 100 | 85 |
| cfg_latch_1 | enable arcs | 4 | 200 | 109 |
| cfg_latch_1 | constraint sweeps, 0.2 ns steps | 6 | 1452 | 283 |
| cfg_latch_1 | constraint sweeps, 20 steps between | 6 | 1596 | 236 |
| cfg_latch_1 | leakage | 4 | 24 | 27 |
| cfg_latch_1 | all | 24 | 3372 | 740 |
| lutmux4_1 | side-state screens | 12 | 128 | 122 |
| lutmux4_1 | arc grids | 12 | 725 | 364 |
| lutmux4_1 | leakage | 2 | 128 | 26 |
| lutmux4_1 | all | 26 | 981 | 512 |
| sbmux4_1 | side-state screens | 16 | 128 | 144 |
| sbmux4_1 | arc grids | 16 | 575 | 337 |
| sbmux4_1 | leakage | 2 | 160 | 24 |
| sbmux4_1 | all | 34 | 863 | 505 |
| sbtbuf_2 | side-state screens | 4 | 14 | 22 |
| sbtbuf_2 | arc grids | 4 | 170 | 68 |
| sbtbuf_2 | leakage | 2 | 8 | 11 |
| sbtbuf_2 | all | 10 | 192 | 102 |
| all | all | 94 | 5408 | 1859 |

The run time after the change is listed in the following table. It is the `stage char` of a
clone of the branch charspeed at 1cead23 (`taskset -c 3,4`, 2026-12-21, 294 s), from the
`build/char/times.csv` that the command wrote, on the layouts of that commit, where each process's
reading of the models and the netlist is a row of its own. The leakage of cfg_latch_1 holds the
writes that seed its states, in the first process, and the seeded states, in the second.

| cell | deck kind | processes | runs | seconds |
|---|---|---|---|---|
| cfg_latch_1 | reading models and netlist | 8 | 0 | 61 |
| cfg_latch_1 | arc grids | 2 | 100 | 14 |
| cfg_latch_1 | enable arcs | 2 | 200 | 36 |
| cfg_latch_1 | constraint sweeps, level 1 (0.8 ns) | 2 | 456 | 39 |
| cfg_latch_1 | constraint sweeps, level 2 (0.2 ns) | 2 | 252 | 20 |
| cfg_latch_1 | constraint sweeps, level 3 (0.04 ns) | 2 | 336 | 24 |
| cfg_latch_1 | constraint sweeps, level 4 (0.01 ns) | 2 | 252 | 21 |
| cfg_latch_1 | leakage | 4 | 24 | 1 |
| cfg_latch_1 | all | 8 | 1620 | 217 |
| lutmux4_1 | reading models and netlist | 4 | 0 | 28 |
| lutmux4_1 | side-state screens | 2 | 128 | 21 |
| lutmux4_1 | arc grids | 2 | 725 | 116 |
| lutmux4_1 | leakage | 2 | 128 | 1 |
| lutmux4_1 | all | 4 | 981 | 165 |
| sbmux4_1 | reading models and netlist | 4 | 0 | 27 |
| sbmux4_1 | side-state screens | 2 | 128 | 24 |
| sbmux4_1 | arc grids | 2 | 650 | 87 |
| sbmux4_1 | leakage | 2 | 160 | 1 |
| sbmux4_1 | all | 4 | 938 | 139 |
| sbtbuf_2 | reading models and netlist | 2 | 0 | 16 |
| sbtbuf_2 | arc grids | 2 | 174 | 17 |
| sbtbuf_2 | leakage | 2 | 8 | 0 |
| sbtbuf_2 | all | 2 | 182 | 32 |
| all | all | 18 | 3721 | 554 |

Reading the models falls from about 660 s (94 processes of about 7 s) to 131 s. A transient
takes a half to a quarter of its former time: an arc grid's run 0.13 to 0.16 s against about
0.39 s, less the reading of the models. A constraint needs 15 or 16 runs where it needed 33 to
40. sbmux4_1 runs three grids more than before, because the slowest side state of the rising
and of the falling edge now differ on three arcs, and sbtbuf_2's grid process also holds the
driver-off capacitance runs that its screen held before. `taskset -c 3,4 omtix char --corner
tt --corner ss --out build/timing --jobs 2` at 986dcdd, whose omtix/char is 1cead23's, took
299 s of wall time and 567 s of runs.

## 3. The place and z3 stages

CI proves again only step 1 and the committed routing of each placed cell's staged proof
(`omtix place CELL --committed --out build`, layout style section 12), each capped at 1.5 times
the work that its record gives. The work of the rebuild, from each cell's proof record (the
tree's in tests/cases/place/lutmux4_1_ref), is listed in the following table; it is the same in every run, because the search is
deterministic. sbmux4_1's row is that of its staged proof, whose layout the tile's router could
not use, and lutmux4_1's that of the 22-site tree before design study row i15; both cells are
drawn from their solution files now, which takes no solver work.

| cell | step 1 (widths) | committed routing | recorded total | cap |
|---|---|---|---|---|
| cfg_latch_1 | 0.59 (13 to 15) | 9.73 | 10.32 | 15.49 |
| lutmux4_1 (the tree before row i15) | 1.14 (20) | 3.42 | 4.56 | 6.84 |
| sbmux4_1 | 13.24 (12 to 14) | 1.23 | 14.47 | 21.71 |
| sbtbuf_2 | 0.24 (11 to 14) | 1.25 | 1.49 | 2.23 |

The four caps add up to 46.3 units, the two placed cells' to 17.7. At the slowest rate
measured on this machine, 3.9 s a unit on a loaded core (the joint model of cfg_latch_1, 60
units in 231.7 s), that is 69 core-seconds for the two placed cells, under a tenth of the place row's 720. The search over K
placements and Z3 on the other cells run in `make prove`, whose work is in
reports/placer-proof.md. An earlier measurement gave 2.35 s a unit on one worker (`omtix place
cfg_latch_1 --out DIR` with the joint model, 276.6 units in 652 s, 2026-12-20).

Stage z3 runs two Z3 processes side by side (`make -j2 z3`): steps 1 and 3 of the 12-site
sbtbuf_2 of commit df64d8d, kept as a test case (tests/cases/z3, 179.6 million units of rlimit
against its limit of 360 million), and the drawn sbtbuf_2 as a listed miss, which spends its
whole limit of 360 million in step 3 (layout style section 13). Measured alone on one core each
on 2026-12-21 at 130f403, the first took 149 s and the second 251 s.
