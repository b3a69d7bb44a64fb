# The layout style of `omtix place`

The placer is exact within this style; every number below lives in `tech/sky130_template.toml`
(lengths in nm). A layout is a solution file (`build/place/CELL.json`) of grid objects; 
`omtix/layout/geometry.py` turns it into rectangles, the geometry checker judges the rectangles,
and `omtix/layout/mag.py` writes them as Magic's .mag.

## Grid

- Cell `W` sites wide (x from 0 to 460 W), 2720 high. Site columns `c = 0 .. W-1`, column centre
  x = 460 c + 230. Site edges `e = 0 .. W`, x = 460 e. The router's x grid is the half-column
  `h = 0 .. 2W`, x = 230 h: even h is edge h/2, odd h is column (h-1)/2.
- Tracks `t = 0 .. 7`, y = 170 + 340 t. Met1 runs on tracks 1 to 6. Track 3 (y = 1190) is the
  channel between the rows.
- Gates sit only in columns 1 .. W-2 (the first and last site column hold no gate).

## Devices

- N row: diffusion y = [885 - w, 885]; P row: [1485, 1485 + w]. One gate per column and row.
- A device in column c has its terminals on edges c and c+1; `flip` swaps which terminal is left.
- Two devices of one row in columns c and c+1 share edge c+1: their touching terminals must be one
  net (and the devices have one width and one Vt). Otherwise two devices of a row are at least 3
  columns apart (a diffusion break: diffusion ends 145 past its last contact centre, so edges 2
  apart leave 920 - 290 = 630 >= 270; edges 1 apart would leave 170, which fails difftap.3).
- A Vt change between devices of one row takes a break as well.
- In one column the N and the P gate, where both exist, are one net (one poly line through the
  channel).
- Every terminal has one licon on its edge: N at y [575, 745], P at [1575, 1745]; diffusion runs
  145 past the contact centre in x (licon.5c) where the diffusion ends.

## Poly contacts (pads)

- Each gate column has a pad: a poly 270 x 330 at y [995, 1325] with a licon at [1075, 1245],
  centred on the column (`pad` = the column) or on a neighbouring column that holds no gate
  (then a poly jog y [1085, 1235] joins the gate column to the pad).
- Pads of different nets are never in neighbouring columns (270 wide at 460 pitch leaves 190 < 210,
  poly.2). Pads never sit in column 0 or W-1.
- The pad's li1 is the channel-row node of its column (below).

## Li1

- N stub: li1 x = edge +- 85, y [425, 825] over each N contact; P stub: y [1495, 1955].
  VGND stubs run down to the rail strip (y from -85), VPWR stubs up to it (to 2805).
- Rail strips: li1 y [-85, 85] and [2635, 2805] over the full width, mcon at each column centre.
- Channel row (track 3): li1 nodes at half-columns h, each 170 wide and y [995, 1325]; nodes of one
  net at neighbouring h are joined. Nodes of different nets are never at neighbouring h.
- Bridges at an edge: N bridge y [825, 995] joins the N stub to the channel node at that edge;
  P bridge y [1325, 1495] joins the P stub to it.

## Met1 and mcon

- Met1 nodes (h, t), t in 1..6, h in 1 .. 2W-1. Nodes of one net at neighbouring h on a track,
  or on neighbouring tracks at one h, are joined by a 140 wide wire. Nodes of different nets are
  never at neighbouring h on one track.
- An mcon (h, t) joins li1 and met1 of one net: on an N stub (h even, t = 1), a P stub (h even,
  t = 5) or a channel-row node (t = 3). Its met1 pad is 290 (x) by 230 (y).
- Two mcons are never at neighbouring h on one track, never at one h on neighbouring tracks, and
  mcons of different nets are never diagonal neighbours ((h+-1, t+-1)).

## Pins

- A pin is a channel-row li1 node at a column centre (odd h, track 3): x = (n + 0.5) 460,
  y = 1190, as the template's pin grid asks.

## Solution file

    {
      "cell": "lutmux4_1", "solver": "cpsat", "width_sites": 20,
      "devices": [{"name": "MN1", "model": "sky130_fd_pr__nfet_01v8", "row": "n",
                   "w_nm": 420, "l_nm": 150, "column": 3, "left": "A0", "gate": "S0B",
                   "right": "n0"}],
      "pads": [{"column": 3, "gate_column": 3, "net": "S0B"}],
      "li1": [{"h": 7, "net": "S0B"}],
      "bridges": [{"edge": 4, "row": "n", "net": "X"}],
      "met1": [{"h": 7, "t": 3, "net": "S0B"}],
      "mcons": [{"h": 7, "t": 3, "net": "S0B"}],
      "pins": [{"net": "S0", "h": 7}],
      "objective": {...}, "proof": {...}
    }
