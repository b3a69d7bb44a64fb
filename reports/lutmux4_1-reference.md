# lutmux4_1 reference layout

The reference layout of lutmux4_1 in layout style 2 is 22 sites wide (27.526 um2, against
26.28 um2 for the kit's mux4_1 at 21 sites). It was written from the schematic without the
solver ("solver": "reference"), and it passed the geometry checker of its day and sign-off's drc,
abutment, lvs and pex checks. Widths of 20 and 21 sites were not found (section 5). Its routing leaves no landing for the router on S0 or S1
(pin.access, layout style section 9.1), so `cells/lutmux4_1.json` now holds its placement and
pads with a routing of the placer's model (section 6), and the file written without the solver is
kept as `tests/cases/place/lutmux4_1_reference.json`.

## 1. Design

The cell holds five diffusion islands in each row: the transmission gates of A0 and A1 (TG01), the
transmission gates of A2 and A3 (TG23), the two select inverters, the second level (N0, N1 to M)
and the output buffer. In TG01, TG23 and the second level the P island sits one column to the
right of its N island, with its devices in the order that gives every column one gate net. Each
of these islands therefore has a one-device column at each end, no split column, and three nets
that step from an N contact at edge e to a P contact at edge e + 1 (A0, N0 and A1 in TG01, A2, N1
and A3 in TG23, N0, M and N1 in the second level). The inverters and the buffer are aligned.

The select nets run through the transmission-gate islands on li1, so that their pads sit on their
own lanes: S0 on row b and S0B on row c from TG01 to the inverters, S1 on row b and S1B on row c
from the inverters to the second level. Each step crosses these lanes on met1, between its N
contact (a bridge to row a, or an mcon on track 1) and its P contact (a bridge from row d, or an
mcon on track 6). N0 leaves TG01 on met1 track 1 and moves to track 5 at h = 18
(a dogleg), N1 leaves TG23 on track 6, and M leaves the second level on row b past N1's step,
whose hop stands on the free edge 18.

## 2. Placement

The placement is given in the following table. Columns are those of the style page, and a pad's
level is its licon centre in nm. Columns 0 and 21 hold nothing.

| column | N device (left, right) | P device (left, right) | gate | pad |
|---|---|---|---|---|
| 1 | XMN_A0 (A0, N0) | | S0B | S0B at 1700 |
| 2 | XMN_A1 (N0, A1) | XMP_A0 (A0, N0) | S0 | S0 at 1190 |
| 3 | | XMP_A1 (N0, A1) | S0B | jog to column 4 |
| 4 | | | | S0B at 1530, reached from columns 3 and 5 |
| 5 | XMN_A2 (A2, N1) | | S0B | jog to column 4 |
| 6 | XMN_A3 (N1, A3) | XMP_A2 (A2, N1) | S0 | S0 at 1190 |
| 7 | | XMP_A3 (N1, A3) | S0B | jog to column 8 |
| 8 | | | | S0B at 1530 |
| 9 | | | | S0 at 1020 |
| 10 | XMN_S0 (S0B, VGND) | XMP_S0 (S0B, VPWR) | S0 | jog to column 9 |
| 11 | XMN_S1 (VGND, S1B) | XMP_S1 (VPWR, S1B) | S1 | S1 at 1190 |
| 12 | | | | |
| 13 | | | | S1B at 1530 |
| 14 | XMN_N0 (N0, M) | | S1B | jog to column 13 |
| 15 | XMN_N1 (M, N1) | XMP_N0 (N0, M) | S1 | S1 at 1190 |
| 16 | | XMP_N1 (M, N1) | S1B | jog to column 17 |
| 17 | | | | S1B at 1530 |
| 18 | | | | |
| 19 | XMN_B1 (MB, VGND) | XMP_B1 (MB, VPWR) | M | M at 1190 |
| 20 | XMN_B2 (VGND, X) | XMP_B2 (VPWR, X) | MB | MB at 1700 |

The pins are li1 nodes on the template's pin grid, listed in the following table.

| pin | row | h |
|---|---|---|
| A0 | a | 3 |
| A1 | a | 7 |
| A2 | d | 11 |
| A3 | a | 15 |
| S0 | b | 9 |
| S1 | b | 25 |
| X | a | 41 |

## 3. Run

The layout was checked with `make reference` on 2026-12-20 at commit e0e05c7, and first on the
work tree on top of fdd69d7, with the same results. The run draws the file with
`omtix draw`, which compares its devices with `cells/lutmux4_1.cdl` and runs the geometry checker,
then ran sign-off's drc, abutment, lvs and pex on the drawn views (a configuration that the
commit after 3b84aa1 removed, when the file became lutmux4_1's source). The results, from its
report.json, are listed in the following table. Until the routing of section 6 replaced it,
every `make test` drew the cell from this file and ran the whole sign-off on it.

| check | result | detail |
|---|---|---|
| geometry checker | pass | no finding |
| drc | pass | no violation (density and antenna rules are not run) |
| abutment | pass | no violation on 15 side-by-side junctions in 7 rows |
| lvs | pass | 20 devices and 11 ports match, port order as the .mag file's |
| pex | pass | 15.74 fF of wiring, no resistors (capacitance only) |

`tests/test_reference.py` loaded the file, checked its devices against the schematic, built it
and ran the checker, and it still holds the failing cases on the written file: a missing and a garbled file, a device on the wrong
gate, a missing device, M's row-b node one half-column nearer S1's pad, and an open S1 lane.

## 4. Features the solver must draw

The reference uses every object of the solution format and several that a model may not offer:

- a pad in a gate-free column reached by jogs from both neighbouring columns (column 4)
- a pad at 1020 that covers rows a and b (column 9)
- a dogleg in N0 (track 1 to track 5 at h = 18), although `cells/lutmux4_1.toml` does not set
  `[place] doglegs = true`
- two row-a intervals for N1 (h = 12 and h = 32 to 36), where section 8 of the style page allows one
- met1 wires of one net on the track next to another net's mcon pad at one half-column (N0 at
  (20, 5) and (24, 5) over the S0B and S1B mcons on track 4, N1 at (28, 6) and (32, 6) over the N0
  and M mcons on track 5), 155 nm apart in y against met1.2's 140

A model that keeps to section 8 of the style page as written cannot produce this layout, because
of N1's second row-a interval and N0's dogleg.

## 5. Narrower widths

No layout was found at 20 or 21 sites in the attempts below. Neither width is shown infeasible.

At 20 sites each row holds exactly ten gate columns and four two-column breaks, so every P island
sits under its N island and each transmission-gate pair is either split or crossed. The lead's
arrangement (N island A0 N0 M N1 A2 over P island A3 N1 M N0 A1) fails at M's edge (edge 10):
S0, S0B, N0, N1, A1 and A3 must cross it, while the pads of S1B and S1 (columns 9 and 10, whose
neighbours hold gates, so no jog) cover at least three of the four li1 rows there and M's own
contacts take one more lane each, leaving at most five lanes. Because the cut
lies inside one island, extra width elsewhere does not relieve it. A crossed pair (A0 N0 A1 over
A1 N0 A0) let no lane through in the attempts, because N0's contact pair sits between the
crossing A0 and A1, so it can only stand at a cell end. At the left end the pad of column 1,
which cannot jog, found no free row beside the contacts of A0 and N0.

At 21 sites one of the three columns that the 22-site layout spends must go: column 1 of the P
row (TG01's shift), the third break column between TG23 and the inverters (the shifted-to-aligned
step) or the one between the second level and the buffer (the same step, which also keeps edge 18
free for N1's hop). The candidates tried were an inverter pair shifted like the other islands
(its P row reversed, so the S0B and S1B contacts cross) and aligned TG or second-level islands.
With the shifted inverter pair, columns 8 to 12 hold five neighbouring pads of alternating nets,
so their levels alternate by three. Either pads at 1020 then cover row a over the inverters' N
contacts, which would need track 1 (N0's lane), or a pad at 1700 covers row d over a P contact,
which would need track 6 (N1's lane). The aligned islands fail as at 20 sites.

An earlier order, with TG23 between the second level and the buffer, needed S0, S0B, M and N1 to
change lanes between the two islands. It was estimated on paper at 25 sites, not finished, and
dropped for the order above.

## 6. Routing under pin access

The written routing puts S0's pin (row b, h 9) between the met1 steps of A1 and A2 at h 8 and 10,
and S1's pin (row b, h 25) beside S1B's step at h 24, 15 nm from an L1M1_PR pad on either pin.
No other node of S0 or S1 is free, and neither net can take met1 between the steps, so the
routing was made again by the placer's model with the reference's devices and pads held
(`benches/layout/find_layout.py lutmux4_1 22 --placement --pads`, doglegs, seed 1, one worker,
2026-12-20). The runs are listed in the following table.

| run | search | work (units) | result |
|---|---|---|---|
| first layout | linearization level 0, the written file as hint | 88.7 | FEASIBLE, cost 15077785 |
| core-based search from the first layout | optimize_with_core | 601.7 | UNKNOWN, no layout |
| LP search from the first layout | linearization level 2 | 300.0 | FEASIBLE, cost 10040244, bound 3153119 |

The last run's layout is `cells/lutmux4_1.json` ("solver": "cpsat"), and its least capacitance is
not proved. Its views pass sign-off's drc, abutment, lvs, pex, lef and original, and pex gives
16.64 fF of wiring against the written layout's 15.74 fF (`signoff run signoff/omtix.toml --only
drc,abutment,lvs,pex,lef,original`, 2026-12-20). `tests/test_reference.py` holds the placement
and pads equal to the written file's and finds S0 and S1 blocked in the written routing.
