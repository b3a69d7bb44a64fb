# Z3 test case: sbtbuf_2's cell spec at commit df64d8d (12 sites, with its staged proof's
# record), copied below from cells/sbtbuf_2.toml of that commit; sbtbuf_2.json beside it is
# that commit's placer solution.
# Cell spec of sbtbuf_2 (architecture section 2), a source file, not generated.
cell = "sbtbuf_2"
about = "config-enabled three-state track driver"
function = { Z = "A" }
three_state = { Z = "TE_B" }
kit_counterpart = "sky130_fd_sc_hd__ebufn_2"
operation = "one data edge on A that moves Z, the driver enabled (TE_B held low as configuration)"
vt_mix = { pfet = "sky130_fd_pr__pfet_01v8_hvt", nfet = "sky130_fd_pr__nfet_01v8" }

[pins]
A = "input"
TE_B = "input"
Z = "output"

# Objective weights: 1 for a signal net, 0 for a configuration net (TE_B and TE).
[activity]
A = 1
AB = 1
TE_B = 0
TE = 0
SN = 1
SP = 1
Z = 1

[place]
# CP-SAT deterministic work for the whole staged proof, one worker, fixed seed: about twice the
# 21.3 units that `make prove` took (its record is at the end of this file).
budget_work = 50.0
seed = 1
# K of the staged method: the placements of least bound routed at a time.
placements = 2
# Z3's rlimit for steps 1 and 3, which CI runs on this cell alone: twice the 179.6 million that
# they took (168 s on one core), inside the Z3 row of the CI budget (4 minutes on 2 cores).
z3_rlimit = 360000000

# =============================================================================================
# Proof record
# =============================================================================================
# Written by `omtix prove` (make prove) from the staged proof and Z3's steps 1 and 3; the
# next run of it writes this part again.

[proof]
lower_bound_sites = 8
method = "staged"
claim = "least capacitance over the 2 placements of least bound"
placements_k = 2
relaxation_width_sites = 12
width_sites = 12
gap_sites = 0
value = 128
objective = "switched wire capacitance, units of cost_unit_af"
committed_routing_work = 4.825
work_total = 21.349
budget_work = 50.0
seed = 1
workers = 1

[[proof.placements]]
rank = 1
width_sites = 12
bound = 96
status = "OPTIMAL"
work = 8.134
cost = 128

[proof.placements.devices]
XMN_A = [2, 1]
XMP_A = [2, 1]
XMN_E = [1, 0]
XMP_E = [1, 0]
XMN_Z1 = [5, 1]
XMN_Z2 = [6, 0]
XMN_T1 = [7, 0]
XMN_T2 = [8, 1]
XMP_Z1 = [5, 1]
XMP_Z2 = [6, 0]
XMP_T1 = [9, 1]
XMP_T2 = [10, 0]

[[proof.placements]]
rank = 2
width_sites = 12
bound = 96
status = "OPTIMAL"
work = 5.989
cost = 128

[proof.placements.devices]
XMN_A = [2, 1]
XMP_A = [2, 1]
XMN_E = [1, 0]
XMP_E = [1, 0]
XMN_Z1 = [5, 1]
XMN_Z2 = [6, 0]
XMN_T1 = [9, 1]
XMN_T2 = [10, 0]
XMP_Z1 = [5, 1]
XMP_Z2 = [6, 0]
XMP_T1 = [7, 0]
XMP_T2 = [8, 1]

[[proof.steps]]
step = "width"
width_sites = 8
model = "placement"
status = "INFEASIBLE"
work = 0.001

[[proof.steps]]
step = "width"
width_sites = 9
model = "placement"
status = "INFEASIBLE"
work = 0.008

[[proof.steps]]
step = "width"
width_sites = 10
model = "placement"
status = "INFEASIBLE"
work = 0.015

[[proof.steps]]
step = "width"
width_sites = 11
model = "placement"
status = "INFEASIBLE"
work = 0.077

[[proof.steps]]
step = "width"
width_sites = 12
model = "placement"
status = "OPTIMAL"
work = 0.073

[[proof.steps]]
step = "placements"
width_sites = 12
found = 2
solves = 3
work = 2.229

[[proof.steps]]
step = "routing"
width_sites = 12
rank = 1
status = "OPTIMAL"
work = 8.134

[[proof.steps]]
step = "routing"
width_sites = 12
rank = 2
status = "OPTIMAL"
work = 5.989

[[proof.steps]]
step = "committed routing"
width_sites = 12
status = "OPTIMAL"
work = 4.825

[proof.devices]
XMN_A = [2, 1]
XMP_A = [2, 1]
XMN_E = [1, 0]
XMP_E = [1, 0]
XMN_Z1 = [5, 1]
XMN_Z2 = [6, 0]
XMN_T1 = [7, 0]
XMN_T2 = [8, 1]
XMP_Z1 = [5, 1]
XMP_Z2 = [6, 0]
XMP_T1 = [9, 1]
XMP_T2 = [10, 0]

[proof_z3]
solver = "z3"
lower_bound_sites = 8
method = "staged"
objective = "switched wire capacitance"
value = 128
rlimit_total = 179554736
z3_rlimit = 360000000
seed = 1
z3_version = "5.5.0"

[[proof_z3.steps]]
width_sites = 11
model = "placement"
status = "unsat"
rlimit = 705513

[[proof_z3.steps]]
width_sites = 12
model = "placement"
status = "sat"
rlimit = 571770

[[proof_z3.steps]]
width_sites = 12
model = "routing"
status = "sat"
rlimit = 11719854
value = 167

[[proof_z3.steps]]
width_sites = 12
model = "routing"
status = "sat"
rlimit = 3005318
bound = 166
value = 166

[[proof_z3.steps]]
width_sites = 12
model = "routing"
status = "sat"
rlimit = 28381
bound = 165
value = 164

[[proof_z3.steps]]
width_sites = 12
model = "routing"
status = "sat"
rlimit = 27814
bound = 163
value = 162

[[proof_z3.steps]]
width_sites = 12
model = "routing"
status = "sat"
rlimit = 27853
bound = 161
value = 160

[[proof_z3.steps]]
width_sites = 12
model = "routing"
status = "sat"
rlimit = 27988
bound = 159
value = 158

[[proof_z3.steps]]
width_sites = 12
model = "routing"
status = "sat"
rlimit = 27967
bound = 157
value = 156

[[proof_z3.steps]]
width_sites = 12
model = "routing"
status = "sat"
rlimit = 27818
bound = 155
value = 154

[[proof_z3.steps]]
width_sites = 12
model = "routing"
status = "sat"
rlimit = 27978
bound = 153
value = 152

[[proof_z3.steps]]
width_sites = 12
model = "routing"
status = "sat"
rlimit = 27821
bound = 151
value = 150

[[proof_z3.steps]]
width_sites = 12
model = "routing"
status = "sat"
rlimit = 27629
bound = 149
value = 148

[[proof_z3.steps]]
width_sites = 12
model = "routing"
status = "sat"
rlimit = 27040
bound = 147
value = 146

[[proof_z3.steps]]
width_sites = 12
model = "routing"
status = "sat"
rlimit = 27463
bound = 145
value = 144

[[proof_z3.steps]]
width_sites = 12
model = "routing"
status = "sat"
rlimit = 30821
bound = 143
value = 140

[[proof_z3.steps]]
width_sites = 12
model = "routing"
status = "sat"
rlimit = 26117
bound = 139
value = 138

[[proof_z3.steps]]
width_sites = 12
model = "routing"
status = "sat"
rlimit = 10235918
bound = 137
value = 133

[[proof_z3.steps]]
width_sites = 12
model = "routing"
status = "sat"
rlimit = 16928050
bound = 132
value = 131

[[proof_z3.steps]]
width_sites = 12
model = "routing"
status = "sat"
rlimit = 34366173
bound = 130
value = 130

[[proof_z3.steps]]
width_sites = 12
model = "routing"
status = "sat"
rlimit = 6071076
bound = 129
value = 128

[[proof_z3.steps]]
width_sites = 12
model = "routing"
status = "unsat"
rlimit = 95335739
bound = 127
