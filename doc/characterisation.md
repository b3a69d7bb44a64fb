# Omtix characterisation

`omtix char` simulates the netlist that `signoff extract` writes for each committed layout, with
the device models of `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, and writes
`lib/omtix_tt_1v80.lib`, `lib/omtix_ss_1v60.lib` and `verilog/CELL.v`. The corners are those of
the locked sign-off limits (tt 1.80 V 25 C, ss 1.60 V 100 C). Every number below lives in the
`[char]` table of `tech/sky130_template.toml`.

## 1. Runs

Each ngspice process serves one cell, one related pin (or one group of latch runs) and one
corner, in its own folder under `build/char/`. It reads the models once and steps through its
runs in a `.control` block (`alterparam` and `reset`, or `alter` of a source's waveform). A pool
of `nproc` processes runs them, in two passes. The first pass holds the side-state screens, the
latch's arcs, the coarse constraint sweeps and the writes that seed the latch's leakage states.
The second holds the whole grids, the fine sweeps and the seeded leakage points, because each
of these takes its settings from a first-pass result.

## 2. Arcs of a combinational cell

The arcs come from the cell spec's function: an input and an output form an arc of each sense
that some state of the other inputs makes sensitive. Every such side state is simulated at the
middle point of the grid. The whole slew by load grid is then simulated at the side state with
the greatest delay for each output edge, and the Liberty comment of each timing group names the
two states. A run holds the related input low, ramps it up at 1 ns and down again one window
later, so that one transient gives both output edges.

The grids are listed in the following table.

| index | values |
|---|---|
| input_net_transition (20 to 80 %) | 0.01, 0.05, 0.2, 0.5, 1.5 ns |
| total_output_net_capacitance | 0.0005, 0.002, 0.008, 0.03, 0.1 pF |
| related and constrained pin transition | 0.01, 0.5, 1.5 ns |

Delay is taken from 50 % of the input to 50 % of the output, transition from 20 % to 80 %, with a
straight input ramp whose 20 to 80 % time is the index value.

## 3. Energy, capacitance and leakage

The energy of an output edge (Liberty internal_power, in pJ) is the charge drawn from VPWR over
the edge's window times VDD, less the leakage power over the window (the mean of the supply
current just before and just after it) and, on a rising output, less the load's C V^2. Charge
that a pass-gate cell takes from its input's driver is not in this figure. As in the kit's
Liberty, an output has one internal_power group for each related pin, and where the pin has an
arc of each sense (lutmux4_1's S0 and S1) the group holds the mean of the two arcs' tables. An input's
capacitance is the charge of its source over one edge, divided by VDD, at the largest of its
side states (a pass-gate input with its path selected). The leakage of every input state is a
DC operating point. A latch's opaque states are operating points seeded (`.nodeset`) with the
node voltages at the end of a transient that wrote the state.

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

Each constraint is swept coarsely in 0.2 ns steps and then in 20 steps between the last failing
and the first passing time, and the first passing time is written. A sweep with no boundary, or
with a failure above a pass, stops the run.

## 5. Checks of the figures

Sign-off simulates the delays, transitions, constraints, pin capacitance, three leakage states
and each pin's energy again. The project's own checks are in the unit tests:
`tests/test_charge_sense.py` compares the energy of one arc of each cell (lutmux4_1 A0 to X,
cfg_latch_1 D to Q) at the middle of the grid with a charge-sense bench (`benches/charge_sense.sp.j2`) within 3 %, and
`tests/test_char.py` compares lutmux4_1's S0 capacitance with the gate and overlap capacitance
of its six gates from the models plus its extracted wiring within 20 %, and the least and
greatest leakage state with a transient average within 10 %.
