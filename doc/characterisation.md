# Omtix characterisation

`omtix char` simulates the netlist that `signoff extract` writes for each committed layout, with
the device models of `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, and writes
`lib/omtix_tt_1v80.lib`, `lib/omtix_ss_1v60.lib` and `verilog/CELL.v`. The corners are those of
the locked sign-off limits (tt 1.80 V 25 C, ss 1.60 V 100 C). Every number below lives in the
`[char]` table of `tech/sky130_template.toml`, except the time steps' (section 1), the constraint
sweeps' (section 4) and the three-state runs' own (section 5).

## 1. Runs

Each cell and corner is characterised by one ngspice process, in its own folder under
`build/char/CORNER/CELL/`. The process reads the models once and runs the cell's figures one
after another in a `.control` block, from one deck template (`omtix/char/decks/cell.sp.j2`).
Every input has a PWL source that each run sets with `alter`, every output has a load, and a
three-state output has its own source behind a switch (section 5). A figure that needs the
result of another runs in a following process of the same cell and corner, which starts as
soon as the first one ends: the whole grids at the slowest screened side states, the next
level of a constraint sweep and the latch's seeded leakage states. A pool of `nproc`
processes (or `--jobs`) runs them, and of the ready processes the one with the most runs
ahead of it starts first. The four central cells take 18 processes at tt and ss.

The time step of a transient follows its edges. ngspice's truncation error sets it, with the
tolerances of the following table, and the step is never longer than 0.1 ns, a third of the
leakage window. A dummy source has a corner at both ends of every measurement window, so that
each window starts and ends on a time point. ngspice's default CHGTOL (1e-14 C) is larger than
the whole charge of a 1 fF node at 1.8 V, which leaves the truncation error of the cell's own
nodes unchecked.

| option | value | ngspice's default |
|---|---|---|
| method | gear | trap |
| reltol | 1e-4 | 1e-3 |
| trtol | 1 | 7 |
| chgtol | 1e-17 C | 1e-14 C |
| largest step | 0.1 ns | the print step |

A rising output's energy at the largest load is the supply's charge less the load's C V^2, a
difference of 2 %, so it needs the tighter RELTOL. `tests/test_char_steps.py` compares the
delay, transition, energy and input capacitance of lutmux4_1's S0 to X at tt, at the grid's
fastest edge with its least load and its slowest edge with its greatest load, with the same
runs at a fixed 2 ps step and ngspice's default tolerances: 1 % or 0.5 ps for the times, 2 %
or 0.1 fJ for the energy and 1 % for the capacitance.

Each process reads `rusage` at the end of each figure, and `omtix char` writes the seconds
of each figure, and of reading the models and the netlist, to `build/char/times.csv`.

## 2. Arcs of a combinational cell

The arcs come from the cell spec's function: an input and an output form an arc of each sense
that some state of the other inputs makes sensitive. Every such side state is simulated at the
middle point of the grid. The whole slew by load grid is then simulated at the side state with
the greatest delay for each output edge, and the Liberty comment of each timing group names the
two states. An arc with a single side state is simulated over the whole grid without a screen.
A run holds the related input low, ramps it up at 1 ns and down again one window later, so that
one transient gives both output edges.

Every side state is screened, also where the function alone shows two states alike (they differ
only in inputs that it ignores at both values of the related input), because the cell does not
treat them alike. In the screens of `omtix char` at ed6b0e1 (reports/ci-budget.md, section 2),
A0, which shares S1's and-or-invert gate in sbmux4_1, slowed X's falling edge from S1 by 34 % at
ss (822 against 611 ps), and in lutmux4_1 the pair that S1 cuts off (A2, A3) moved X's rising
edge from S0 by 5 % at tt (547 against 521 ps). Screening one state of each such class would
time an arc by a state that is not its slowest.

The grids are listed in the following table.

| index | values |
|---|---|
| input_net_transition (20 to 80 %) | 0.01, 0.05, 0.2, 0.5, 1.5 ns |
| total_output_net_capacitance | 0.0005, 0.002, 0.008, 0.03, 0.1 pF |
| related and constrained pin transition | 0.01, 0.5, 1.5 ns |

Delay is taken from 50 % of the input to 50 % of the output, transition from 20 % to 80 %, with a
straight input ramp whose 20 to 80 % time is the index value.

A cell spec may restrict its inputs with a `legal` expression in Liberty syntax. sbmux4_1 allows
at most one select high, so its selects take five states: one of S0 to S3, or none (an unused
mux, X = 0). A side state is then used only where it is legal with the related input at both
values, so an arc is never timed, and a pin's capacitance never taken, in a state that the
fabric can't set. Leakage states are drawn from the same legal states (section 3). A cell spec
whose `legal` can't be read, names a pin that is not an input or allows no state stops the run.

## 3. Energy, capacitance and leakage

The energy of an output edge (Liberty internal_power, in pJ) is the charge drawn from VPWR over
the edge's window times VDD, less the leakage power over the window (the mean of the supply
current just before and just after it) and, on a rising output, less the load's C V^2. Charge
that a pass-gate cell takes from its input's driver is not in this figure. As in the kit's
Liberty, an output has one internal_power group for each related pin, and where the pin has an
arc of each sense (lutmux4_1's S0 and S1) the group holds the mean of the two arcs' tables. An
input's capacitance is the charge of its source over one edge, divided by VDD, at the largest of
its legal side states (a pass-gate input with its path selected).

The leakage of every legal input state is a DC operating point with a Liberty `when`, and
`cell_leakage_power` is their mean. sbmux4_1 has 80 such states (16 data states for each of its
five select states, the all-off state included), all in the one leakage process of the cell and
corner. A latch's opaque states are operating points seeded (`.nodeset`) with the node voltages
at the end of a transient that wrote the state.

## 4. A transparent latch

A cell whose spec gives an output as `latch: D while GATE` is characterised as a latch. Its runs
are listed in the following table.

| figure | run |
|---|---|
| D to Q and Q_N | GATE high, D ramped as in section 2 |
| GATE to Q and Q_N (rising_edge) | the other value stored and D set, then GATE rising |
| setup_falling | D moved to the new value a time before GATE falls; it passes when Q holds the new value 3 ns later |
| hold_falling | D moved away a time after GATE falls; it passes when Q still holds the old value and neither Q nor Q_N moved by 0.4 of VDD on the way |
| min_pulse_width | a GATE pulse of a given width between its 50 % points writes the other value |

Each constraint is found on a lattice of 0.01 ns steps from the low end of its range, in four
levels. The first runs every 0.8 ns and both ends of the range, and each following level runs
every 0.2, 0.04 and 0.01 ns between the last failing and the first passing time of the level
before. The first passing time of the last level is written, which is the first passing time of
a sweep of every lattice step where the cell passes above one time and fails below it. A level
with no boundary, or with a failure above a pass, stops the run. Each output carries 1 fF in a
constraint run. The ranges are listed in the following table.

| constraint | range |
|---|---|
| setup_falling | -1.0 to 3.0 ns |
| hold_falling | -1.6 to 1.0 ns |
| min_pulse_width | 0 to 3.0 ns |

## 5. A three-state output

A cell spec gives a three-state output as `three_state = { Z = "TE_B" }`, the condition under
which Z floats (sbtbuf_2 drives Z = A while TE_B is low). The output's data arcs are
characterised as in section 2 with only the side states that drive it, and carry the driving
condition as their Liberty `when` (`!TE_B` for A to Z). Each input that alone turns the driver on
and off has a three_state_enable and a three_state_disable arc. For an active-low enable their
senses are negative_unate and positive_unate, as in the kit's ebufn_2. Every side state is run
at the middle of the grid, and the whole grid follows at the slowest side state of each edge;
where each edge has a single side state (sbtbuf_2's TE_B), the whole grid runs at once. The
output's own source is joined to it through an ideal switch (1 ohm closed, 1e15 ohm open, so
that the open switch adds less than 2 fA to a floating output's leakage). The runs are listed in
the following table.

| run | the output's source | figure |
|---|---|---|
| enable | holds the output at the rail other than its enabled value until 0.5 ns, before the enabling edge at t0, and is then switched off | delay from 50 % of the input to 50 % of the output, transition from 20 % to 80 %, with the table's load on the output |
| disable | holds the output at the other rail throughout, as the next driver of a track would | delay from 50 % of the input to the time when the current that the cell gives into the source last passes half its value before the edge, transition from 80 % to 20 % of that current |
| driver-off capacitance | ramps the output up and down at the middle slew of the grid, with the driver off | charge over each edge divided by VDD |

An enabled output therefore starts at the other rail, and the enable arc's cell_rise comes from a
side state where the function is 1 (A high for sbtbuf_2). A disable arc's cell_rise is the 0 to Z
edge and its cell_fall the 1 to Z edge, as Liberty counts them. The disable figures are read on
the driver's current, because a floating output does not move. A pull resistor would put its own
time constant into the table, and one weak enough to leave the driven level near its rail makes
that constant the larger part of the delay. The output is held by a source in the disable run,
so the load has no part in it and each column of a disable table repeats the value of its slew.
The library's thresholds applied to a current can give a negative delay at slow input ramps,
where the driver's current has halved before the input reaches 50 %, as in the kit's ebufn_2. A
disable run whose current does not fall by a factor of 100, or does not pass 80, 50 and 20 % in
that order, stops the run.

The enable run ends with the disabling edge one window later, which leaves the output floating at
its driven value. Each side state of the grid run gives one internal_power group of the enable
input, with that state as its `when`. It holds the energy of the enabling edge (less the load's
C V^2 on a rising output) and of the disabling edge, each as the rise or fall power of the
output's edge as Liberty names it. The enable input's capacitance is its source's charge over
each edge of the enable runs at the middle of the grid.

The pin capacitance of a three-state output is measured with its driver off (TE_B high for
sbtbuf_2) in every legal state of the other inputs. The greatest charge over swing of a rising and
of a falling edge are written as `rise_capacitance` and `fall_capacitance`, and their mean as
`capacitance`. This is junction and overlap capacitance of the output devices, and of the
internal node that an on data device joins to the output, not gate capacitance.

The Verilog model drives the output through `bufif0` (output, function, three-state condition).
Its path from the enable input has six delays (0 to 1, 1 to 0, 0 to Z, Z to 1, 1 to Z and Z to 0)
read from the middle of the enable and disable tables. The first two repeat Z to 1 and Z to 0,
because the enable input alone never moves a driven output.

## 6. Checks of the figures

Sign-off simulates the delays, transitions, constraints, pin capacitance, three leakage states
and each pin's energy again. The project's own checks are in the unit tests:
`tests/test_charge_sense.py` compares the energy of one arc of each cell (lutmux4_1 A0 to X,
cfg_latch_1 D to Q) at the middle of the grid with a charge-sense bench
(`benches/charge_sense.sp.j2`) within 3 %, and
`tests/test_char.py` compares lutmux4_1's S0 capacitance with the gate and overlap capacitance
of its six gates from the models plus its extracted wiring within 20 %, and the least and
greatest leakage state with a transient average within 10 %. `tests/test_char_steps.py` holds
the time steps against a fixed 2 ps step (section 1), and `tests/test_char_batch.py` the four
levels of a constraint sweep against a sweep of every lattice step.

The checks of the central cells are listed in the following table.

| figure | second simulation | tolerance |
|---|---|---|
| sbtbuf_2 Z capacitance, driver off | small-signal admittance at Z with TE_B high (C = Im(I) / (2 pi f V) at 10 MHz), averaged over 19 biases from 0 to VDD, the greater of the two states of A | 20 % |
| sbtbuf_2 Z, driver on | the same charge over swing and admittance with TE_B low | must exceed the driver-off figure, and its conductance the driver-off susceptance, by a factor of 2 |
| sbtbuf_2 disable arc, 0 to Z and 1 to Z (not simulated by sign-off) | Z tied to a source at the other rail without the switch, TE_B ramped at the middle slew | 5 % or 2 ps, delay and transition |
| sbtbuf_2 TE_B energy with A high (not simulated by sign-off) | the supply current copied onto a capacitor, Z starting at 0 V, the middle load | 3 %, enabling and disabling edge |
| sbmux4_1 A0 capacitance | A0 ramped in each of the 40 legal states of the other inputs, the greatest of which must have S0 high | 20 % |
| sbmux4_1 all-off state | DC operating point of every data state with no select high, at tt and ss | X within 10 % of VGND |
| sbmux4_1 leakage states | the legal states of the cell spec | every one, and no other |

`tests/test_char_sbtbuf.py` and `tests/test_char_sbmux.py` run on the extracted netlist of
`signoff extract` and fail without it. `tests/test_char_states.py` holds the legal and three-state parsing, the leakage
states and the slowest-state picks against worked examples.
