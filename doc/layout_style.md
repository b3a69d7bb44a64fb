# Omtix layout style 2

The placer `omtix place` is exact within the style described here. P diffusion is drawn from the
top of the cell and N diffusion from the bottom, as in the kit's mux4_1 and dlxtp_1, so that four
li1 rows fit between them. The N and the P gate of one column may be different nets, and poly
contacts sit at several heights. Every number lives in `tech/sky130_template.toml` (lengths in
nm); the values below are those of the committed template.

A layout is a solution file (`build/place/CELL.json`) of grid objects.
`omtix/layout/geometry.py` turns it into rectangles, the geometry checker judges the rectangles,
and `omtix/layout/mag.py` writes them as Magic's .mag.

## 1. Grid

A cell is `W` sites wide (x from 0 to 460 W) and 2720 high. The grid is defined as follows.

| object | index | position |
|---|---|---|
| site column | c = 0 .. W-1 | centre x = 460 c + 230 |
| site edge | e = 0 .. W | x = 460 e |
| half-column (router x grid) | h = 2 .. 2W-2 | x = 230 h; even h is edge h/2, odd h is column (h-1)/2 |
| track | t = 0 .. 7 | y = 170 + 340 t |
| contact level | L in `contacts.levels_nm` | licon centre y: 1020, 1190, 1360, 1530, 1700 |

Gates sit only in columns 1 .. W-2, so the first and the last site column hold no gate (DR-3).

## 2. Devices and diffusion

N diffusion spans y = [235, 235 + w] (w <= 650) and P diffusion y = [2485 - w, 2485] (w <= 975).
Poly ends 130 beyond the diffusion (poly.8), which is 105 from y = 0 and from y = 2720, half of
poly.2 towards the mirrored row.

- A device in column c has its terminals on edges c and c+1; `flip` swaps them.
- Two devices of one row in columns c and c+1 share edge c+1. Their touching terminals must be
  one net, and the devices one width and one Vt.
- Otherwise two devices of one row are at least 3 columns apart (a diffusion break). Diffusion
  ends 145 past its last contact centre, so edges 2 apart leave 920 - 290 = 630 >= 270
  (difftap.3); edges 1 apart would leave 170.
- A Vt change between devices of one row takes a break as well.
- The N row and the P row are ordered independently: a column may hold an N device, a P device,
  both, or neither.
- Every terminal has one licon on its edge: N at y [345, 515], P at [2205, 2375].

## 3. Gates, split gates and poly contacts

A column whose N and P gates are one net, or which holds one device, has one gate piece. A column
whose N and P gates are different nets is split: its N piece runs up from the N diffusion and its
P piece down from the P diffusion, and the two are cut apart (poly.2).

Every gate piece reaches exactly one pad. A pad is a poly contact at one contact level L in one
column q (1 <= q <= W-2): licon 170 square centred at (460 q + 230, L), poly 330 x 270 around it
(licon.8a in x, licon.8 in y), li1 over it (section 4). A piece reaches a pad in one of two ways:

- in its own column, the piece running up (N) or down (P) to the pad;
- through a jog: a poly bar 150 tall at the pad's level from the piece's column c to the pad in
  column q = c +- 1. Column q holds no gate of another net at that level. Where column q holds a
  piece of the pad's net, the jog is a poly bar shared by neighbouring gates of one net.

The heights allowed follow from the widths of the devices in columns q-1 .. q+1, whose diffusion
comes within one licon of the pad in x:

| rule | from | keeps the licon centre |
|---|---|---|
| licon.14 | N diffusion | >= 235 + w_N + 190 + 85 |
| licon.9 + psdm.5a (Magic) | P diffusion | <= 2485 - w_P - 235 - 85 |

Two 0.42 um devices allow licon centres from 930 to 1745, so all five levels. An N 0.65 um under
a P 1.0 um device would allow 1160 to 1165, where no level lies (DR-17, section 11); the row's
limit of 0.975 um refuses that pFET first, and an N 0.65 um under a P 0.975 um leaves 1190 alone.

A pad in a column that holds a piece of its net is that piece's pad.

Poly of different nets keeps poly.2 (210) in y. A piece in a column occupies the levels it
spans: an N piece every level up to its pad or jog, a P piece every level down from its pad or
jog, a single piece every level. A pad or a jog occupies its level in each column it touches. Two
nets' poly in one column, and two nets' pads in neighbouring columns (330 wide at a 460 pitch,
so 130 apart in x), keep 3 levels apart: 3 x 170 = 510 >= 270 + 210, and 2 x 170 = 340 fails
even for a jog (150 / 2 + 270 / 2 + 210 = 420). Pads in neighbouring columns keep 3 levels apart
even when they are one net, because poly.2 is judged on shapes, not nets, and two pads 130 apart
in x and 70 in y leave a slot. A split column therefore has its N pad on 1020
with its P pad on 1530 or 1700, or its N pad on 1190 with its P pad on 1700.

A pad keeps 220 in x from the gate lines of the neighbouring columns, so pads and gate lines of
neighbouring columns never meet.

A column that holds one device runs its gate piece from that device's diffusion to its pad or
jog, 10 nm in x from the other row's diffusion of a neighbouring column. That piece keeps poly.4
(75) from it in y: an N-only piece's poly ends at least 75 below the P diffusion of columns c-1
and c+1, and a P-only piece's at least 75 above their N diffusion. With 0.42 um devices every
level keeps it.

## 4. Li1

Li1 in the channel lies on four rows, on tracks 2 to 5:

| row | track | y |
|---|---|---|
| a | 2 | [765, 935] |
| b | 3 | [1105, 1275] |
| c | 4 | [1445, 1615] |
| d | 5 | [1785, 1955] |

- A node is 170 wide at its half-column h on one row. Nodes of one net at neighbouring h on a
  row are joined; nodes of different nets are never at neighbouring h on a row. A node that is
  alone on its row is joined to a bridge, a link or a pad (li.6).
- N stub: li1 x = edge +- 85, y [265, 595] over each N contact; P stub: y [2125, 2455]. VGND
  stubs run down to the rail strip (from -85), VPWR stubs up to it (to 2805).
- Rail strips: li1 y [-85, 85] and [2635, 2805] over the full width, mcon at each column centre.
- N bridge at an edge: y [595, 765], N stub to the row-A node at h = 2e. P bridge: y [1955,
  2125], the row-D node at h = 2e to the P stub.
- Link at any h: li1 joining nodes of one net on neighbouring rows, y [935, 1105] (a-b),
  [1275, 1445] (b-c) or [1615, 1785] (c-d).
- A pad at level L covers the nodes h = 2q, 2q+1, 2q+2 of the rows in `contacts.level_rows`:

| level | rows | li1 of the pad |
|---|---|---|
| 1020 | a and b | x [460 q - 85, 460 q + 545], y [935, 1105] |
| 1190 | b | x [460 q + 65, 460 q + 395] on row b |
| 1360 | b and c | x [460 q - 85, 460 q + 545], y [1275, 1445] |
| 1530 | c | x [460 q + 65, 460 q + 395] on row c |
| 1700 | c and d | x [460 q - 85, 460 q + 545], y [1615, 1785] |

  A pad between two rows joins their covered nodes, as a link does. Two links of one net at
  neighbouring h, or a link beside a pad between the same rows, would leave a 60 nm slot of li1,
  so neither is drawn. A covered node is drawn
  where something attaches to it (a bridge, a link, an mcon, a pin or a listed node of the net).

## 5. Met1 and mcon

- Met1 nodes (h, t), t in 1 .. 6. Nodes of one net at neighbouring h on a track, or on
  neighbouring tracks at one h, are joined by a 140 wide wire; a join that ends at an mcon pad
  is as tall as the pad up to the next node's edge. Nodes of different nets are never at
  neighbouring h on one track.
- An mcon (h, t) joins li1 and met1 of one net: on an N stub (h even, t = 1), a row-a, -b, -c or
  -d node (t = 2, 3, 4, 5) or a P stub (h even, t = 6). Its met1 pad is 290 (x) by 230 (y); on
  track 1 it is y [395, 625] and on track 6 [2095, 2325], 155 from the rails.
- No two mcons are within one step of each other (|dh| <= 1 and |dt| <= 1): mcon.2 is 190.
- A net's met1 holds at least two mcons: one mcon pad with its wire is 0.0667 um2, under met1.6's
  0.083 um2.

## 6. Implants and markers

The bands run over the full width of the cell.

| layer | y | reason |
|---|---|---|
| nwell | [1305, 2910], x from -190 to width + 190 | as every hd cell |
| nsdm | [-190, 1015] | as every hd cell |
| psdm | from 125 under the lowest P diffusion (psdm.5a) to 2910 | kit abutment |
| hvtp | [1250, 2720], where every PMOS is hvt | as the kit's hvt cells |
| npc | from 100 under the lowest pad licon to 100 over the highest, and at least [975, 1345] | licon.15; meets any hd cell's band (DR-20) |

The npc band keeps 90 from every gate (npc.4), which neither sign-off deck codes and the kit's
cells keep. Its core [975, 1345] always does, because a 0.65 um nFET ends at 885 and a 0.975 um
pFET starts at 1510. Because the band runs the full width, it limits every pad level of the cell
by the cell's widest devices: 510 + w_N <= L <= 2210 - w_P (the licon's half, 100 of npc and 90
to the gate). With 0.42 um devices every level is allowed; a pFET wider than 0.68 um leaves no
level above 1360, so no split column. A pad whose band would cover a gate is refused.
| areaid.standardc | [0, 2720] | the kit's marker |

psdm keeps 110 from every poly licon (licon.9, coded in neither sign-off deck). Where a pad's
licon comes within 110 of the band, the band is notched around it: a notch is the licon grown by
110, up to 110 over the licon's top; notches less than 380 apart (psdm.1) are merged. With two
0.42 um P devices the band starts at 1940, above every level's licon (1785 + 110), so no notch is
drawn. The geometry checker re-derives licon.9.

## 7. Rule values

The style's numbers follow from these rule values, taken from Magic's sky130A tech file
(`$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech`), as the template records them.

| rule | value | where the style uses it |
|---|---|---|
| difftap.3 | 270 | diffusion breaks, the cell edge margin (half of it) |
| poly.2 | 210 | split gates, pads, jogs, the poly end at the cell's edge (half of it) |
| poly.8 | 130 | poly beyond the diffusion |
| licon.2 | 170 | pads in neighbouring columns |
| licon.5c | 60 | diffusion beyond a contact (145 from its centre) |
| licon.8, licon.8a | 50, 80 | the pad's poly around its licon |
| licon.9 + psdm.5a | 110 + 125 | a poly licon to P diffusion (235) and to psdm (110) |
| licon.11 | 50 | a diffusion licon to a gate, the standard-cell value (55 for lvt gates) |
| licon.14 | 190 | a poly licon to N diffusion |
| poly.4 | 75 | a single-row gate piece to the other row's diffusion |
| npc.4 | 90 | the npc band to gates |
| li.3, li.5, li.6 | 170, 80, 0.0561 um2 | li1 rows, pads' li1, single nodes |
| mcon.2, met1.2, met1.4, met1.5 | 190, 140, 30, 60 | mcons and met1, pin access |
| npc (licon.15) | 100 | the npc band around the pad licons |

Magic relaxes licon.11 to 50 for the standard-cell device types (scnfet, scpfet, scpfethvt), which
is the value that the style uses for std and hvt gates. LVT devices have no standard-cell type in
Magic, so they keep 55.

## 8. Routing in the model

Channel routing, exact within its style. Each net has at most one interval on each of the rows a
to d and one met1 trunk (one track, one interval), or two trunks joined by one jog for the nets
that the cell spec lists in `[place] doglegs`. Each terminal (an N or a P stub, a pad) reaches
one of the net's pieces: a stub through its bridge (N to row a, row d to P) or an mcon and a met1
branch at its own half-column to the trunk; a pad through a covered node inside an interval of
one of its rows, a link from a covered node to a neighbouring row's interval, or an mcon on a
covered node and a branch. The net's pieces and terminals are joined into one connected whole by
links, pads between rows, mcon branches and terminals that reach two pieces.

Three rules of the style keep the model to what a cell needs. The geometry checker does not
hold them, because every layout that keeps them is also a layout without them.

| rule | what it allows | why |
|---|---|---|
| span | a net's li1, met1, mcons and branches only within its terminal span plus `[place] span_margin` half-columns on each side (2 unless the cell spec says otherwise); the span runs from the net's leftmost to its rightmost stub or covered node of a pad | wiring beyond the terminals joins nothing; one half-column left the placement of least bound of cfg_latch_1 (its schematic before the design study) unroutable under pin.access and two keep its least capacitance; sbmux4_1's committed placement needs four |
| doglegs | a second trunk only for the nets in `[place] doglegs` | the 22-site lutmux4_1 tree (tests/cases/place/lutmux4_1_ref) needs one for N0 alone; a second trunk for every net was a third of its model |
| joins | a connectivity witness only where two pieces can meet: an interval and a pad on the pad's covered nodes, a stub at its own edge, and any two pieces only inside the net's span | the witnesses of every pair of pieces at every half-column were most of the rest |

With a placement held (section 12) the span of each net is known before the model is built, so
its routing is made only there: the 22-site lutmux4_1 tree has 98,442 variables in the joint model
with doglegs for every net, 69,036 with doglegs for N0 alone and 27,539 with its placement held.
The joint model holds the span rule by clauses from each node to the net's terminals on either
side.

### 8.1 The objective

The objective is the switched wire capacitance: the sum over the routed nets of activity times
the capacitance of the net's stubs, pads, li1 nodes, bridges, links, met1 nodes and mcons. Each
element counts its capacitance from Magic's sky130A extraction rules (`[capacitance]` of the
template) rounded to whole units of `cost_unit_af` (10 aF); a half unit rounds up. An mcon
counts its extracted value, which is zero. The activity is 1 for a signal net and 0 for a
configuration net, whose wiring then follows from connectivity alone; the cell spec gives it
for every routed net, and any other value is refused. The units of one element are listed in
the following table.

| element | size (nm) | capacitance (aF) | units |
|---|---|---|---|
| li1 node | 170 x 230 | 17.86 | 2 |
| met1 node | 140 x 230 | 19.49 | 2 |
| mcon | | 0 | 0 |
| bridge or link | 170 x 170 | 13.20 | 1 |
| stub | 170 x 330 | 25.63 | 3 |
| pad on one row | 170 x 330 | 25.63 | 3 |
| pad between two rows | 170 x 630 | 48.93 | 5 |

## 9. Pins

A pin is a li1 node at a column centre (odd h) on row a, b, c or d: x = (n + 0.5) 460 and y =
850, 1190, 1530 or 1870, on the template's pin grid. It lies in a piece of at least two nodes or
on a pad's covered node.

Magic writes the LEF with `lef write -toplayer`, so a pin whose net holds met1 is that net's met1
alone, and any other pin is the li1 piece that holds its node.

### 9.1 Pin access

The router lands on a pin with the kit's vias of `sky130_fd_sc_hd.tlef`, whose sizes the
template's `[router]` table holds. On li1 it uses L1M1_PR, an mcon with a met1 pad 290 by 230,
and on met1 it uses M1M2_PR, whose met1 pad is 320 by 260. Either via may be turned (L1M1_PR_R,
M1M2_PR_R). Its access points lie on the met1 tracks (y = 170 + 340 t) at column centres and
half-columns, which is the style's own grid.

Rule pin.access requires that the router can land on every pin, as follows.

- A pin whose net has no met1 is reached at its own node (h, t) through an L1M1_PR. No met1 of
  another net may lie at h-1, h or h+1 on track t, and no mcon of another net within one step
  (|dh| <= 1 and |dt| <= 1).
- A pin whose net has met1 is reached on that met1 through an M1M2_PR. At least one met1 node of
  the net must have no mcon of another net within one step. Met1 of another net at the
  neighbouring half-columns of the node's track is already excluded by section 5.

The following table gives the gaps that decide the rule, for the vias as the kit defines them
(the pad's long side along met1).

| another net's shape, from the landing | L1M1_PR pad | M1M2_PR pad | rule |
|---|---|---|---|
| met1 node at h +- 1, same track | 230 - 70 - 145 = 15 | 230 - 70 - 160 = 0 | met1.2 fails |
| met1 node at h +- 2, same track | 460 - 70 - 145 = 245 | 460 - 70 - 160 = 230 | holds |
| met1 wire on track t +- 1 | 340 - 70 - 115 = 155 | 340 - 70 - 130 = 140 | holds |
| mcon pad at (h, t +- 1) or (h +- 1, t +- 1) | 340 - 115 - 115 = 110 in y | 340 - 115 - 130 = 95 in y | met1.2 fails |
| mcon at (h +- 1, t +- 1) | cuts 60 in x and 170 in y apart | no cut | mcon.2 fails |
| mcon pad at h +- 2 with a join towards the landing | 460 - 160 - 145 = 155 | 460 - 160 - 160 = 140 | holds |

The join beside an mcon pad (section 5) widens the pad's met1 to 160 from its centre, so the
table counts an mcon's met1 as 320 by 230. A turned via blocks more of these neighbours on this
grid, because its pad is taller than the track pitch allows beside a wire.

The placer's model holds the rule as the constraint pin.access (`Encoding._pin_access`): every
pin literal, with its net's trunk absent, excludes the other nets' met1 nodes and mcons around
its node. A net with met1 holds at least two mcons (section 5), and no other mcon comes within
one step of either, so each of those nodes takes an M1M2_PR and such a pin needs no constraint
of its own; `model.check_landing` refuses a template whose vias would need more room than that.
The offsets come from `tech.pin_access`, which derives them from the via sizes, the wire width,
the grid and the rules met1.2 and mcon.2 of the template. It also keeps the tracks whose landing
pads clear the rails by met1.2 (all six).

The geometry checker's check pin.access re-derives the rule from the rectangles. It takes the
pin's connected piece and the pin's point (the label's centre). Where the piece holds met1, it
tries an M1M2_PR, as defined and turned, at every half-column on a track inside that met1.
Otherwise it tries an L1M1_PR at the point, whose mcon must lie on the piece's li1, or with a net
name alone at every column centre on a track of that li1. A via lands when its met1 pad keeps
met1.2 from every other piece's met1, rails included, and its mcon keeps mcon.2 from every other
piece's mcon, by Magic's corner convention.

The rule asks for one access point at the pin's own node, and the router may find others on the
rest of the pin's shape, so the rule is not necessary for the router. Nor is it sufficient:
the staged proof's layout of sbmux4_1 keeps it, and the router finds no access point on its A3
(signoff/pending, plan:placer:pin-access). The cells drawn before the rule show the first: the router reached sbmux4_1 A0, S0 and S1, sbtbuf_2 Z and
lutmux4_1 S0 and S1, which the rule finds blocked at their nodes (reports/tile.md, section 5).

## 10. Solution file

A solution file holds the following lists, each entry an object with these keys.

| list | keys |
|---|---|
| devices | name, model, row (n or p), w_nm, l_nm, column, flip (0 or 1), left, gate, right |
| pads | column, level (licon centre y in nm), net, gates (the columns whose piece of the net reaches the pad: the pad's own column and its jogs) |
| li1 | row (a, b, c or d), h, net |
| bridges | edge, row (n: N stub to row a; p: row d to P stub), net |
| links | h, rows (ab, bc or cd), net |
| met1 | h, t, net |
| mcons | h, t, net |
| pins | net, row, h |

An example:

    {
      "cell": "lutmux4_1", "solver": "reference", "width_sites": 20,
      "devices": [{"name": "XMN_A0", "model": "sky130_fd_pr__nfet_01v8", "row": "n",
                   "w_nm": 420, "l_nm": 150, "column": 3, "flip": 0, "left": "A0",
                   "gate": "S0B", "right": "N0"}],
      "pads": [{"column": 3, "level": 1020, "net": "S0B", "gates": [3]}],
      "li1": [{"row": "a", "h": 7, "net": "S0B"}],
      "bridges": [{"edge": 4, "row": "n", "net": "N0"}],
      "links": [{"h": 5, "rows": "cd", "net": "N0"}],
      "met1": [{"h": 7, "t": 3, "net": "S0B"}],
      "mcons": [{"h": 7, "t": 3, "net": "S0B"}],
      "pins": [{"net": "S0", "row": "b", "h": 7}],
      "proof": {}
    }

A pad lists in `gates` every column whose piece of its net reaches it. In the pad's own column
that is the column's piece of the net, if it has one. In a neighbouring column it is a jog at the
pad's level. Every gate piece appears in exactly one pad's `gates`.

## 11. What the style does not draw yet

- A column whose devices allow no contact level: an N 0.65 um under a P 1.0 um device leaves
  licon centres 1160 to 1165 (DR-17). The kit draws such a contact at 1160; the style's levels
  are 170 apart and have none there, and the pFET row's limit refuses such a device first.
- Folding: a device wider than its row's limit is refused.
- An npc band that comes within 90 of a gate (a wide device under a pad level near it) is
  refused; the kit cuts its npc around such gates, and the style does not yet.
- Mixed pFET Vt in one cell, and an lvt nfet under an hvt pfet (lvtn.9), are refused until the
  Vt study draws them.

## 12. The proof

The placer proves three things in turn, each exactly, with the staged method (`[place] method =
"staged"`, the default). Every solve uses one worker and the cell's seed, and all of them draw on
one work budget in CP-SAT's deterministic units (`[place] budget_work`).

1. Width. From the lower bound up, the placement relaxation (devices, gate pieces, pads and
   poly with every rule of sections 2 and 3, without routing) is solved at each width. Its
   infeasibility proves a width infeasible, and the first width that it allows is the
   relaxation width. The relaxation is contact-aware: each column's contact window and the
   levels that split columns and neighbouring pads leave are part of it.
2. Placements. At that width the K placements (device columns and flips) of least placement
   bound are listed, K being `[place] placements` in the cell spec (at least 2). Each solve of
   the relaxation minimises the bound of the table below over the placements not yet listed,
   and the one it finds is cut off. Equal bounds are ordered by the vector of device columns,
   then of flips, in netlist order: a bound is handed out only when a solve has returned a
   greater one or none, so the order does not depend on which of them the search finds first.
   The relaxation places the first device in the left half and identical devices (one row,
   model, size, gate and pair of terminals) in netlist order, so a mirror image or a trade of
   identical devices is not listed twice.
3. Routing. Each listed placement is routed with its contacts free (the joint model with the
   placement held, cut to each net's span, section 8) and proved optimal or unroutable by
   core-based search. The least cost is written, the first in the list where costs are equal.
   When none of the K routes, the next K are taken, and when the relaxation has no placement
   left the width grows by one site.

Step 1 runs CP-SAT without its LP (linearization level 0), which decided sbmux4_1 at 13 sites in
6.1 units against 84.1 with it, and steps 2 and 3 run core-based search at linearization level
0, the only search that proved the routing of cfg_latch_1 (before its design study) with its
contacts free (69.5 units, where level 1 left it FEASIBLE after 150).

The chosen placement is then routed once more with its contacts held (the committed routing),
which must give the same cost, and that layout is written. CI proves step 1 and the committed
routing again from the committed solution file (`omtix place CELL --committed`), within 1.5
times their recorded work, and draws the layout from that solve, so the rebuilt views equal the
committed ones without the search over placements. A step that ends UNKNOWN or spends the budget
is a failure, and nothing is written.

The claim is the least width of the relaxation and the least capacitance over the K placements
of least bound. Where the layout is wider than the relaxation width, the difference is the gap
in sites, and that the narrower widths do not route is not proved. Whether a placement outside
the list routes cheaper is not proved either. A cell spec with `[place] placement = "committed"`
takes the committed solution's placement in place of step 2, for a cell whose step 2 does not
close (the 22-site lutmux4_1 tree, tests/cases/place/lutmux4_1_ref); its claim is then the least capacitance of that placement, and its record
says so.

The other methods solve the same model in other ways and serve as references for the staged
one:

- `joint` solves placement and routing in one CP-SAT model, width by width from the lower bound
  after the relaxation.
- `split` is a logic-based Benders decomposition. A placement master minimises the placement
  bound. The stubs and pads of its answer (the signature, which is all that routing sees of a
  placement) go to a routing subproblem, the joint model with that signature fixed and the best
  cost so far as a strict upper limit, solved by core-based search. The signature is then cut
  off. The width is proved when the master finds no placement under the best routed cost, and
  infeasible when the master runs out of placements with none routed.

The placement bound of one net is built from the terms in the following table, in the units
of section 8.1 and times the net's activity. The net's cells
are the points (level, h) of the routing grid that it holds. Level 0 and 5 are the N and P stub
tracks and levels 1 to 4 the rows a to d with the met1 tracks above them. Every join of a route
is between neighbouring cells, so a routed net is one connected set of cells, which spans at
least (levels spanned) + (half-columns spanned) - 1 cells. Stubs and the nodes that the net's pads
cover are free cells, and every other cell holds li1 or met1.

| term | value |
|---|---|
| stubs and pads | their own capacitance |
| each stub, when the net has a second terminal or a pin | a bridge, or an mcon with its met1 node, whichever is less |
| cells | min(li1, met1) node capacitance times the largest of: the levels between terminals that no terminal holds, the half-columns between terminals that no terminal holds, and the spanned cells less the free cells |
| row crossings (a-b, b-c, c-d) that no pad of the net spans | one link each, or two mcons once when the net takes met1, whichever is less |

A staged run's `proof` holds the method, K, the lower bound, the relaxation width, the width,
the gap in sites and the cost (`value`). Its `steps` name each step (`width`, `placements`,
`routing`, `widen`, `committed routing`) with its width, status and work; `placements` lists
each routed placement with its rank, bound, status, cost and device columns and flips, and
`devices` the chosen one. It also holds the work of the committed routing, the total work, the
budget, the seed and the workers. `omtix prove CELL` (`make prove`) keeps this record, and Z3's
of section 13, at the end of the cell spec, and `--committed` refuses a solution file whose
proof differs from it.

A joint or split run's `proof` lists each step with its width, model (`placement`, `joint` or
`split`), status and work, and for the split its rounds, master work and routing work. It also
holds the lower bound, the method, the total work, the budget, the seed and the workers. With
`--hint` (joint model only) it holds the hint's file and width and whether the joint model took
it, because a hint changes only what is searched first.

## 13. The Z3 encoding

`omtix place CELL --solver z3` proves with Z3 the models that section 12 proves with CP-SAT. It
builds the same `cpsat.Encoding` and translates its CP-SAT model (`CpModelProto`) into Z3 terms
(`omtix/place/smt.py`), one Z3 context and solver for each model, so the model description is one
and only the encoding differs. With the staged method Z3 is the second opinion on steps 1 and 3
of the committed layout (`cells/CELL.json`): the placement relaxation is unsat one site under the
relaxation width and sat at it, and the committed placement, its contacts free, routes at the
committed cost. With the joint method it proves the joint model width by width as below.

| CP-SAT constraint | Z3 term |
|---|---|
| bool_or, bool_and | Or, And of the literals |
| at_most_one, exactly_one | AtMost 1, PbEq 1 |
| linear over 0-1 variables | PbGe and PbLe (a negative coefficient k x as k + abs(k) (not x)); an Or for a domain of several intervals |
| linear with an integer variable (the depths of section 8's joined whole) | integer arithmetic, a 0-1 variable as If(x, 1, 0) |
| enforcement literals | Implies(And(literals), term) |
| any other kind, an objective domain, a floating objective, assumptions | refused by name (TranslationError); nothing is skipped |

A 0-1 variable is a Z3 Bool and a literal -i-1 its negation; any other variable is a Z3 Int
within its domain.

| setting | value |
|---|---|
| work limit | `[place] z3_rlimit` in the cell spec: one count of Z3's rlimit for every check of the cell, and the translation's own rlimit, summed; 1 to 4294967295 (Z3 takes a check's limit as 32 bits); a spec without it is refused |
| seed | `[place] seed` as the solver's smt.random_seed and Z3's sat.random_seed |
| threads | 1; no timeout |
| hint | refused (a hint serves CP-SAT) |
| method | steps 1 and 3 of the committed layout (staged), or the joint model (joint and split) |

In the staged method the routing of step 3 descends in the same way as the joint model below,
from the first layout of the held placement, and its least cost must equal the committed one;
any other width or cost fails the command. The joint method's proof goes width by width from
the lower bound. At each width the placement relaxation is
checked first, and then the joint model; an unsat of either proves the width infeasible. At the
first width where the joint model is sat, the search descends: the cost C of each layout found
is bounded, cost <= C - 1, in the same solver, until that bound is unsat, which proves C the
least switched capacitance. Each check has what is left of the cell's rlimit. An unknown, or the
rlimit spent, fails the command with the width and the step (`placement`, `joint` or `joint,
cost <= N`), and nothing is written. The layout is the last sat model, read by the encoding's own
extraction into a solution file, and passes the geometry checker before any view is written.

A run's `proof` holds `solver` (z3), the lower bound, the method and each step with its width,
model (`placement`, `joint` or `routing`), status (sat or unsat), rlimit used, the bound of a
descending step and the cost of a sat step. It also holds the cost (`value`), the rlimit used in total and the cell's
limit, the seed and Z3's version. There is no tie-break (DR-18): Z3 and CP-SAT are compared by
width and cost, not by file.

The joint method's proofs of the test cells are listed in the following table, measured on
2026-12-20 with z3-solver 5.5.0.0 and seed 1, with pin.access (section 9.1) and the objective of
section 8.1. The test cells' specs (`tests/cases/place`) set `z3_rlimit` to 5 times their proof.

| cell | width (sites) | steps | cost (as CP-SAT) | rlimit of the proof | seconds |
|---|---|---|---|---|---|
| inv_t | 3 | 11 | 36 | 361348 | 0.8 |
| nand2_t | 4 | 4 | 40 | 1964729 | 1.4 |
| brk_t | 6 (4 and 5 unsat in the placement) | 14 | 26 | 24545715 | 10.1 |

tg_t is unsat in the joint model at 3 and 4 sites. At 5 sites the joint model does not prove its
least capacitance within the spec's 200 units, and the staged method writes it at cost 70
(`tests/test_staged.py`).

Z3's steps 1 and 3 of the central cells' written layouts, with each cell's rlimit (`make
prove`, 2026-12-20; sbtbuf_2's s6 schematic at commit f9d8387, 2026-12-21), are listed in the
following table. No central cell's step 3 closes within its rlimit, so CI's stage z3 runs two
things. The first is steps 1 and 3 of the 12-site sbtbuf_2 of commit df64d8d, the layout before
design study row s6, kept as a test case (tests/cases/z3), which Z3 must prove at CP-SAT's width
and cost. The second is the listed miss, the drawn sbtbuf_2, whose run must end with its rlimit
spent and fails the stage once it is proved or ends any other way (signoff/pending).

| cell | step 1 | step 3 (CP-SAT's cost) | rlimit used of the cell's |
|---|---|---|---|
| cfg_latch_1 (study row l5, 90b4609, 2026-12-21) | unsat at 14 sites (1.6 M), sat at 15 (2.4 M) | descends from 354 to 295, cost <= 294 undecided (274) | 500 M of 500 M |
| lutmux4_1 (the 22-site tree of df64d8d) | sat at 20 sites, the lower bound (6.0 M) | descends from 516 to 462, cost <= 461 undecided (406) | 500 M of 500 M |
| sbmux4_1 (its placed layout, which is not used) | unsat at 13 sites (52.9 M), sat at 14 (291.5 M) | 300, unsat under it (300) | 463.6 M of 500 M |
| sbtbuf_2 | unsat at 13 sites (1.0 M), sat at 14 (0.9 M) | descends from 160 to 120, cost <= 119 undecided (115) | 360 M of 360 M |
| sbtbuf_2 of df64d8d (tests/cases/z3) | unsat at 11 sites (0.7 M), sat at 12 (0.6 M) | 128, unsat under it (128) | 179.6 M of 360 M |
