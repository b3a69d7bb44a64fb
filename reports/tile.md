# The logic tile

The tile (`omtix_tile`, block/tile.v) is a structural netlist of one logic element, a switch-box
slice of four tracks in and two tracks out, and the configuration chain that loads them. It is
taken to GDS by `make block`: `omtix draw` writes each drawn cell's GDS from its solution file
(sign-off's rebuilt holds that view equal to the committed .mag), and ORFS runs on sky130hd with
the committed LEF, the tt Liberty and that GDS added. The netlist goes in as SYNTH_NETLIST_FILES,
so Yosys does not run (DR-6). The run folder is build/block, the detailed router's seed is 42 and
the core count is nproc unless NUM_CORES is given. The tile is placed and routed with every drawn
row cell, and sign-off's routed check (DRC and LVS of the tile) passes on it. `make test` builds
it in its stage block.

## 1. Contents

The tile holds the following cells.

| cell | count | use |
|---|---|---|
| lutmux4_1 | 5 | LUT4: four first-level muxes on track_in[0] and track_in[1], one second-level mux on track_in[2] and track_in[3] |
| cfg_latch_1 | 33 | 16 LUT bits, the output select bit and 16 switch-box select bits |
| sky130_fd_sc_hd__dlrbp_1 | 4 | track-driver enables, cleared by reset_b |
| sky130_fd_sc_hd__dfxtp_1 | 38 | the logic element's flop and 37 flops of the configuration chain |
| sky130_fd_sc_hd__mux2_1 | 1 | output select between the LUT output and the flop |
| sbmux4_1 | 4 | switch-box muxes, each choosing the logic element or one of three input tracks |
| sbtbuf_2 | 4 | track drivers, two on each of track_out[0] and track_out[1] |

Each driver enable is a dlrbp_1 whose Q_N drives TE_B. Reset clears Q, so every TE_B is high and
no sbtbuf_2 drives its track until the chain has loaded an enable and reset_b is high (DR-7).

## 2. Ports

The tile has the following ports.

| port | direction | function |
|---|---|---|
| clk | input | clock of the logic element's flop |
| cfg_clk | input | clock of the configuration chain |
| cfg_in, cfg_out | input, output | serial configuration in and out |
| cfg_load | input | GATE of every configuration latch and enable |
| reset_b | input | clears the track-driver enables, active low |
| track_in[3:0] | input | LUT inputs and switch-box sources |
| track_out[1:0] | output | three-state tracks, two sbtbuf_2 each |

## 3. Configuration chain

Bit 0 is shifted in first and ends in the flop farthest from cfg_in. The bits map as follows.

| bits | latch | function |
|---|---|---|
| 0 to 15 | lut_cfg_0 to lut_cfg_15 | LUT truth table, four bits to each first-level mux |
| 16 | out_sel_cfg | 1 selects the flop, 0 the LUT output |
| 17 to 32 | sb_cfg_0 to sb_cfg_15 | one-hot selects, four to each sbmux4_1 (all 0 leaves a mux unused) |
| 33 to 36 | drive_cfg_0 to drive_cfg_3 | 1 turns a track driver on |

## 4. The ORFS run

The figures below come from `taskset -c 0,1 make block NUM_CORES=2` on 2026-12-21, on 2 cores,
with cfg_latch_1 as design study row l5 (15 sites), lutmux4_1 as row i15 (31 sites) and
sbtbuf_2 as row s6 (14 sites), the sources of commit ae97483.

| figure | value |
|---|---|
| die | 71.27 um x 71.27 um (5080.13 um2) |
| core | 4354.18 um2 |
| instances at floorplan | 89, 1810.49 um2 |
| utilisation at floorplan | 41.6% |
| instances at the end | 157 (52 tap cells and the clock and timing-repair buffers added by the flow), 2066.98 um2 |
| utilisation at the end | 47.5% |
| fill cells | 377 |
| detailed routing | 0 violations after 3 iterations, 2095 um of wire |
| setup and hold | no violation, worst setup slack 3.51 ns, worst hold slack 0.35 ns |
| ORFS run time on 2 cores | 68 s wall |

The CI row for the tile is 6 minutes on 2 cores. With the layouts of the staged proof before the
design studies (sbtbuf_2 at 12 sites), the stage block of CI took 559 s, 498 s of it in detailed
routing (reports/ci-budget.md). ORFS's own log of the run above gives the stage times in the
following table, in seconds.

| stage | time (s) |
|---|---|
| 1_synth (the netlist read in) | 1 |
| 2_1 to 2_4 floorplan, tap cells, PDN | 4 |
| 3_1 to 3_5 placement | 6 |
| 4_1 CTS | 3 |
| 5_1 global routing | 8 |
| 5_2 detailed routing | 19 |
| 5_3, 6_1 fill, merge | 4 |
| 6_report | 2 |

`signoff run signoff/omtix.toml --only routed` on the run above passes 7 of 7 items: the tile uses
cfg_latch_1, lutmux4_1, sbmux4_1 and sbtbuf_2 as now drawn, LVS matches 1989 devices, and Magic's
and KLayout's DRC find no violation. Sign-off does not check the tile's timing, antennas or
density.

ORFS's floorplan step runs eliminate_dead_logic, which would keep one driver of each track and
drop the other sbtbuf_2 of each track with its sbmux4_1 and latches (14 instances). The floorplan
hook block/keep.tcl sets dont_touch on the track drivers first, and the run keeps all 89
instances. global_connect leaves the supply pins of a dont_touch instance unconnected, which
sign-off's LVS found as four open VPWR, VGND, VPB and VNB nets in each sbtbuf_2, so the PDN step
releases the drivers (block/release.tcl) and block/keep.tcl protects them again after it.

## 5. Pin access

An earlier run (`make block NUM_CORES=4` at commit 6697990) stopped in global routing with
DRT-0073: the detailed router found no access point on sbtbuf_2 A and sbmux4_1 A2, where another
net's met1 lay on or 0.125 um beside the li1 pin. The placer's model and the geometry checker now
hold the rule pin.access (layout style section 9.1), and the cells were drawn again under it. The
pins of that run are listed in the following table.

| pin | in the earlier layout | in the layout of this run |
|---|---|---|
| sbtbuf_2 A | li1 at (1.610, 1.190) um under AB's met1 (1.310 to 2.445 um, y 1.120 to 1.260 um) | li1 at the same point, with no other net's met1 at the half-columns 1.380 to 1.840 um on its track and no other mcon within one step |
| sbmux4_1 A2 | li1 at (4.370, 1.530) um, another net's met1 at x 4.070 to 4.210 um | on A2's met1, where an M1M2_PR lands (a new placement, cells/sbmux4_1.json) |

The rule asks for a landing at the pin's own node, which is more than the router needs: in the
earlier layouts it also finds sbmux4_1 A0, S0 and S1, sbtbuf_2 Z and lutmux4_1 S0 and S1
blocked, which the router reached on other points of their li1. sbtbuf_2 keeps its placement.
sbmux4_1's placement does not route under the rule, so it takes the placement of the model's
first layout under it. lutmux4_1 was routed again by the model on its own placement and pads
(reports/lutmux4_1-reference.md, section 6). cfg_latch_1 passes the rule as drawn. The figures of the three redrawn cells are listed in the
following table (pex of `signoff run --only drc,abutment,lvs,pex,lef,original`, 2026-12-20).

| cell | routing cost before (0.1 aF) | routing cost now (0.1 aF) | wiring before (fF) | wiring now (fF) |
|---|---|---|---|---|
| sbtbuf_2 | 1239801 | 1304912 | 7.71 | 7.32 |
| sbmux4_1 | 2562631 | 3007455 | 10.71 | 10.88 |
| lutmux4_1 | written without the solver | 10040244 (unproved) | 15.74 | 16.64 |

The routing cost is the model's switched-capacitance objective, weighted by each net's activity,
and the wiring is sign-off's extracted capacitance of all nets.
