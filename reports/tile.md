# The logic tile

The tile (`omtix_tile`, block/tile.v) is a structural netlist of one logic element, a switch-box
slice of four tracks in and two tracks out, and the configuration chain that loads them. It is
taken to GDS by `make block`: `omtix draw` writes each drawn cell's GDS from its solution file
(sign-off's rebuilt holds that view equal to the committed .mag), and ORFS runs on sky130hd with the committed LEF, the tt Liberty and that GDS added. The netlist goes in as
SYNTH_NETLIST_FILES, so Yosys does not run (DR-6). The run folder is build/block, the detailed
router's seed is 42 and the core count is nproc unless NUM_CORES is given.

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

The figures below come from `make block NUM_CORES=4` on 2026-12-20 (taskset on cores 2 to 7), at
commit 6697990 of block/config.mk and block/keep.tcl. The run stops in global routing, so the
tile has no routed database or GDS yet.

| figure | value |
|---|---|
| die | 68.45 um x 68.45 um (4685.4 um2) |
| core | 4000.09 um2 |
| instances at floorplan | 89, 1661.59 um2 |
| utilisation at floorplan | 41.5% |
| instances after CTS | 156 (50 tap cells and 17 buffers that the flow added), 1928.1 um2 |
| utilisation after CTS | 48.2% |
| run time to the stop | 52 s wall |
| stop | 5_1_grt, DRT-0073 during pin access |

ORFS's floorplan step runs eliminate_dead_logic, which kept one driver of each track and dropped the
other sbtbuf_2 of each track with its sbmux4_1 and latches (14 instances). The floorplan hook
block/keep.tcl sets dont_touch on the track drivers first, and the run keeps all 89 instances.

## 5. Pin access

The detailed router finds no access point for two pins. It needs an mcon on the li1 pin and a met1
pad 0.14 um clear of every other net's met1, which these pins do not leave.

| pin | li1 pin (um, in the cell) | met1 in the way | instances refused |
|---|---|---|---|
| sbtbuf_2 A | 1.445 1.105 1.775 1.275 | AB's met1 (1.310 to 2.445, y 1.120 to 1.260) lies over the whole pin | track_drive_0, track_drive_1 |
| sbmux4_1 A2 | 4.205 1.445 4.535 1.615 | a met1 wire of another net at x 4.070 to 4.210 beside the pin; a pad on the pin can come no nearer than 0.125 um | sb_mux_0, sb_mux_1 |

The router accepted the same pins on the other two instances of each cell, whose offset from the
met1 tracks differs; whether those accesses are clean is not known, because the run stops first.
The placer's model puts each pin on a li1 pad and has no rule that keeps a met1 landing free above
it, so the fix belongs in the cells' layouts and in that model. Allowing li1 routing
(MIN_ROUTING_LAYER li1) leaves the same four errors.
