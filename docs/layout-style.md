# The layout style of `omtix place`

The placer is exact within this style; every number below lives in `tech/sky130_template.toml`
(lengths in nm). A layout is a solution file (`build/place/CELL.json`) of grid objects;
`omtix/layout/geometry.py` turns it into rectangles, the geometry checker judges the rectangles,
and `omtix/layout/mag.py` writes them as Magic's .mag.

## Grid

- Cell `W` sites wide (x from 0 to 460 W), 2720 high. Site columns `c = 0 .. W-1`, column centre
  x = 460 c + 230. Site edges `e = 0 .. W`, x = 460 e. The router's x grid is the half-column
  `h`, x = 230 h: even h is edge h/2, odd h is column (h-1)/2. Routing uses h = 2 .. 2W-2.
- Tracks `t`, y = 170 + 340 t. Met1 runs on tracks 1 to 6.
- Gates sit only in columns 1 .. W-2 (the first and last site column hold no gate).

## Devices

- N row: diffusion y = [235, 235 + w] (w <= 650); P row: [1510, 1510 + w] (w <= 975), so that
  poly stays 105 and diffusion 135 from the mirrored rows above and below. One gate per column
  and row.
- A device in column c has its terminals on edges c and c+1; `flip` swaps them.
- Two devices of one row in columns c and c+1 share edge c+1: their touching terminals must be one
  net (and the devices one width and one Vt). Otherwise two devices of a row are at least 3
  columns apart (a diffusion break: diffusion ends 145 past its last contact centre, so edges 2
  apart leave 920 - 290 = 630 >= 270; edges 1 apart would leave 170, which fails difftap.3).
- A Vt change between devices of one row takes a break as well.
- In one column the N and the P gate, where both exist, are one net (one poly line).
- Every terminal has one licon on its edge: N at y [345, 515], P at [1575, 1745].

## Poly contacts (pads)

- Each gate column has a pad: poly 330 x 270 at y [1055, 1325], licon [1105, 1275], centred on the
  column or on a neighbouring column that holds no gate (a poly jog y [1115, 1265] joins them).
- Pads are never in neighbouring columns (330 wide at 460 pitch leaves 130, poly.2), never in
  column 0 or W-1.
- A pad's li1 is 330 wide on row B, so it covers row-B nodes h-1, h, h+1 of its column h.

## Li1

- N stub: li1 x = edge +- 85, y [265, 595] over each N contact; P stub: y [1495, 1955].
  VGND stubs run down to the rail strip (y from -85), VPWR stubs up to it (to 2805).
- Rail strips: li1 y [-85, 85] and [2635, 2805] over the full width, mcon at each column centre.
- Row A (track 2): li1 nodes y [765, 935]; row B (track 3): y [1105, 1275]; a node is 170 wide at
  its half-column; nodes of one net at neighbouring h on a row are joined; nodes of different nets
  are never at neighbouring h on a row. A node that is alone on its row is joined to a bridge, a
  link or a pad (li.6).
- N bridge at an edge: y [595, 765], N stub to row A. P bridge: y [1275, 1495], row B to P stub.
  Link at any h: y [935, 1105], row A to row B.
- Row C (track 6), where the cell spec takes it (`[place] row_c = true`): li1 nodes y [2125, 2295]
  above the P stubs, h = 2 .. 2W-2, under the same rules as rows A and B. P top bridge at an edge: y [1955, 2125], P stub (top 1955) to the row-C
  node at that edge; it serves a P stub that a pad beside it keeps off row B. A row-C node clears
  a P stub of another net below it by 170 (li.3).
- A VPWR stub crosses row C: no row-C node at h = 2e-1, 2e or 2e+1 of a VPWR edge e (a node at
  2e+-1 would leave 60 to the stub; at 2e+-2 it leaves 290).

## Met1 and mcon

- Met1 nodes (h, t), t in 1..6. Nodes of one net at neighbouring h on a track, or on neighbouring
  tracks at one h, are joined by a 140 wide wire; a join that ends at an mcon pad is as tall as the
  pad up to the next node's edge. Nodes of different nets are never at neighbouring h on one track.
- An mcon (h, t) joins li1 and met1 of one net: on an N stub (h even, t = 1), a row-A node (t = 2),
  a row-B node (t = 3), a P stub (h even, t = 5) or a row-C node (t = 6). Its met1 pad is 290 (x)
  by 230 (y); on track 6 it is y [2095, 2325], 155 below the VPWR rail (met1 from 2480).
- No two mcons are within one step of each other (|dh| <= 1 and |dt| <= 1): mcon.2 is 190.

## Routing in the model

Channel routing, exact within its style: each net has at most one interval on row A, one on row
B, one on row C (where the cell takes it) and one met1 trunk (one track, one interval); each terminal (a stub, a pad, the
pin) reaches one of them (a bridge, lying in an interval, or an mcon and a vertical met1 branch
at its own half-column); the net's pieces are joined by links (rows A and B) and by mcon branches
into one tree. Row C meets the rest of its net through P top bridges and mcon branches only.
Row C and doglegs are extensions that a cell takes in its spec: with them the model is larger and
its proofs longer (cfg_latch_1's proof at 15 sites took 55 units of work without row C and was not
done after 276 with it, `omtix place cfg_latch_1`, 2026-12-19), so a cell takes them only where
the two-row style can't route it.

## Pins

- A pin is a row-A, row-B or row-C li1 node at a column centre (odd h): x = (n + 0.5) 460 and
  y = 850, 1190 or 2210, on the template's pin grid, in a piece of at least two nodes or a pad.

## Solution file

    {
      "cell": "lutmux4_1", "solver": "cpsat", "width_sites": 20,
      "devices": [{"name": "XMN_A0", "model": "sky130_fd_pr__nfet_01v8", "row": "n",
                   "w_nm": 420, "l_nm": 150, "column": 3, "flip": 0, "left": "A0",
                   "gate": "S0B", "right": "N0"}],
      "pads": [{"column": 3, "gate_column": 3, "net": "S0B"}],
      "li1": [{"row": "a", "h": 7, "net": "S0B"}],
      "bridges": [{"edge": 4, "row": "n", "net": "X"}, {"edge": 6, "row": "pt", "net": "Y"}],
      "links": [{"h": 5, "net": "X"}],
      "met1": [{"h": 7, "t": 3, "net": "S0B"}],
      "mcons": [{"h": 7, "t": 3, "net": "S0B"}],
      "pins": [{"net": "S0", "row": "b", "h": 7}],
      "proof": {...}
    }

`li1` and `pins` rows are "a", "b" or "c"; `bridges` rows are "n" (N stub to row A), "p" (row B
to P stub) or "pt" (P stub up to row C).
