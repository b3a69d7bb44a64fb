# Drawn designs of cfg_latch_1

cfg_latch_1 is drawn as row l5 of its design study (reports/tune/cfg_latch_1.md): write gate
0.42/0.64, Q inverter 0.42/0.975 and every other device 0.42 um, at 15 sites. The study's rule
chose l11, which was drawn first and missed dlxtp_1's delay at tt once extracted. This report
keeps the figures of both drawn designs beside the study's estimates. The study's own report is
generated whole by `omtix tune`, so these figures are kept apart from it.

## 1. Figures at tt

The drawn designs, their estimates and dlxtp_1 are given in the following table. Every figure is
at tt (1.8 V, 25 C) on the kit comparison's bench, the drawn cells and dlxtp_1 on their `signoff
extract` netlists. The slower edge and energy are also given over dlxtp_1's.

| figure | l5 drawn | l5 estimate | l11 drawn | l11 estimate | dlxtp_1 |
|---|---|---|---|---|---|
| energy per operation (fJ) | 82.04 | 79.99 | 82.02 | 78.68 | 97.58 |
| write0 (ps) | 398.9 | 390.6 | 386.5 | 378.2 | 382.6 |
| write1 (ps) | 396.3 | 383.9 | 425.5 | 410.6 | 419.8 |
| slower edge (ps) | 398.9 | 390.6 | 425.5 | 410.6 | 419.8 |
| slower edge / dlxtp_1 | 0.950 | 0.930 | 1.014 | 0.978 | 1 |
| energy / dlxtp_1 | 0.841 | 0.820 | 0.841 | 0.806 | 1 |
| leakage mean (nW) | 0.00937 | 0.00937 | 0.00930 | 0.00930 | 0.00903 |
| leakage worst (nW) | 0.01224 | 0.01224 | 0.01224 | 0.01224 | 0.01236 |
| area (um2) | 18.77 | 18.77 | 18.77 | 18.77 | 15.01 |
| sites | 15 | 15 | 15 | 15 | 12 |

The drawn l5 gains against dlxtp_1: its slower edge is 5.0% under the counterpart's, at 84.1% of
its energy. The estimate lies under the drawn figures of both rows, as listed in the following
table (estimate over drawn, less one).

| figure | l5 | l11 |
|---|---|---|
| energy per operation | -2.5% | -4.1% |
| write0 | -2.1% | -2.1% |
| write1 | -3.1% | -3.5% |

## 2. Why l5 is drawn in place of l11

The study's margin for l11 was 2.2% in delay at tt, inside the estimate's 5% tolerance, and the
drawn l11 was 1.4% slower than dlxtp_1 (write1). Among the rows within 2% of the least eligible
energy (l1, l2, l5, l8, l11 and l12, from 78.68 to 79.99 fJ), l5 has the widest estimated delay
margin: 7.0% at tt and 4.4% at ss, twice the estimate's 3.5% error on the drawn l11's write1.
Its slower edge is write0, where the other rows' is write1. It costs 1.7% more estimated energy
than l11 and no more sites.

## 3. Runs

The figures come from the runs in the following table, all on branch `draw-cfg_latch_1`
except the estimates.

| design | layout | figures |
|---|---|---|
| l5 drawn | `make prove CELL=cfg_latch_1` at 90b4609: least capacitance over the 2 placements of least bound, cost 274 | `omtix compare --cell cfg_latch_1 --jobs 4 --out build/compare-cfg_latch_1` on the sources of bc5fef5, 2026-12-21 |
| l11 drawn | the committed placement of 881feac (benches/layout/step2_placement.py), cost 244 | `omtix compare --cell cfg_latch_1 --jobs 2` on the sources of 50c8053, 2026-12-21 |
| estimates | none (schematic and estimated parasitics) | `omtix tune cfg_latch_1` on the sources of a20c0e2 (study report, section 6) |

The kit comparison runs at tt only, so the drawn designs' figures at ss are not measured on the
study's bench. The Liberty at ss (lib/omtix_ss_1v60.lib) holds the drawn l5's arcs.
