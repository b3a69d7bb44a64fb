# Copy of cells/lutmux4_1.toml at commit df64d8d with its proof record (design study row ref),
# kept as a test case of the placer and its checks after lutmux4_1 became row i15.
cell = "lutmux4_1"
about = "transmission-gate 4:1 LUT tree with a buffered output"
function = { X = "(A0 & !S0 & !S1) | (A1 & S0 & !S1) | (A2 & !S0 & S1) | (A3 & S0 & S1)" }
kit_counterpart = "sky130_fd_sc_hd__mux4_1"
operation = "one edge each way on S0 and then on S1, each moving X with the other inputs held (A0..A3 as configuration); energy the mean of the four edges, delay the slowest"
vt_mix = { pfet = "sky130_fd_pr__pfet_01v8_hvt", nfet = "sky130_fd_pr__nfet_01v8" }

[pins]
A0 = "input"
A1 = "input"
A2 = "input"
A3 = "input"
S0 = "input"
S1 = "input"
X = "output"

# Objective weights: 1 for a signal net, 0 for a configuration net (A0 to A3 hold the LUT's
# contents).
[activity]
A0 = 0
A1 = 0
A2 = 0
A3 = 0
S0 = 1
S0B = 1
S1 = 1
S1B = 1
N0 = 1
N1 = 1
M = 1
MB = 1
X = 1

[place]
# CP-SAT deterministic work for the whole staged proof, one worker, fixed seed: a cap for `make
# prove`, whose record is at the end of this file.
budget_work = 800.0
seed = 1
# K of the staged method: the placements of least bound routed at a time.
placements = 2
# The list of step 2 is not proved within 300 units at 20 sites (reports/placer-proof.md), so the
# committed solution's placement, written without the solver (reports/lutmux4_1-reference.md),
# takes its place.
placement = "committed"
# Z3's rlimit for steps 1 and 3 in `make prove`, a cap rather than a multiple of a proof; CI
# runs Z3 on sbtbuf_2 alone.
z3_rlimit = 500000000
# The placement moves N0 between met1 tracks, which the model draws only with a dogleg.
doglegs = ["N0"]

# =============================================================================================
# Proof record
# =============================================================================================
# Written by `omtix prove` (make prove) from the staged proof and Z3's steps 1 and 3; the
# next run of it writes this part again.

[proof]
lower_bound_sites = 20
method = "staged"
claim = "least capacitance of the committed placement; the placements of least bound are not listed"
placements_k = 2
relaxation_width_sites = 20
width_sites = 22
gap_sites = 2
value = 406
objective = "switched wire capacitance, units of cost_unit_af"
committed_routing_work = 3.419
work_total = 385.249
budget_work = 800.0
seed = 1
workers = 1

[[proof.placements]]
rank = 1
width_sites = 22
status = "OPTIMAL"
work = 380.691
cost = 406

[proof.placements.devices]
XMN_S0 = [10, 0]
XMP_S0 = [10, 0]
XMN_S1 = [11, 1]
XMP_S1 = [11, 1]
XMN_A0 = [1, 0]
XMP_A0 = [2, 0]
XMN_A1 = [2, 1]
XMP_A1 = [3, 1]
XMN_A2 = [5, 0]
XMP_A2 = [6, 0]
XMN_A3 = [6, 1]
XMP_A3 = [7, 1]
XMN_N0 = [14, 0]
XMP_N0 = [15, 0]
XMN_N1 = [15, 1]
XMP_N1 = [16, 1]
XMN_B1 = [19, 0]
XMP_B1 = [19, 0]
XMN_B2 = [20, 1]
XMP_B2 = [20, 1]

[[proof.steps]]
step = "width"
width_sites = 20
model = "placement"
status = "OPTIMAL"
work = 1.139

[[proof.steps]]
step = "placements"
width_sites = 22
found = 1
solves = 0
work = 0.0
source = "committed solution"

[[proof.steps]]
step = "routing"
width_sites = 22
rank = 1
status = "OPTIMAL"
work = 380.691

[[proof.steps]]
step = "committed routing"
width_sites = 22
status = "OPTIMAL"
work = 3.419

[proof.devices]
XMN_S0 = [10, 0]
XMP_S0 = [10, 0]
XMN_S1 = [11, 1]
XMP_S1 = [11, 1]
XMN_A0 = [1, 0]
XMP_A0 = [2, 0]
XMN_A1 = [2, 1]
XMP_A1 = [3, 1]
XMN_A2 = [5, 0]
XMP_A2 = [6, 0]
XMN_A3 = [6, 1]
XMP_A3 = [7, 1]
XMN_N0 = [14, 0]
XMP_N0 = [15, 0]
XMN_N1 = [15, 1]
XMP_N1 = [16, 1]
XMN_B1 = [19, 0]
XMP_B1 = [19, 0]
XMN_B2 = [20, 1]
XMP_B2 = [20, 1]
