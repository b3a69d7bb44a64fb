Omtix design review
===================

1. Findings and their cover
---------------------------

The findings come from the design review of the plan: its first round (Design review of the
Omtix plan, findings DR-1 to DR-14), a second review of one case (R2-1), its second round on
layout style 2 (DR-15 to DR-20) and its third round on the staged proof, the tuning study and
the measured budgets (DR-21 to DR-27). Each finding is listed below with its failing case, its
severity, the fix or the reason for none, and the test or run that covers it. Where the part that
carries a fix is not built yet, that part is a row of ``signoff/pending`` and is named here.

Severity is high where the finding would let a wrong or unbuildable cell pass sign-off or stop CI,
medium where it costs area, energy or time against the plan's budgets, and low where it only
weakens a figure's meaning.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - DR-1
     - CI's rebuild writes cells/ and lef/ in place, so ``[[rebuilt]]`` compares each file with
       itself and a stale LEF passes
     - high
     - every command writes under ``--out DIR`` when given; CI rebuilds under build/ only and
       ``[[rebuilt]]`` pairs each committed view with its build/ twin
     - ``tests/test_place.py::test_out_never_touches_committed_views``; ``make test`` (stage
       rebuild) and ``[[rebuilt]]`` for cells/*.mag and lef/*.lef in ``signoff run``. Liberty
       and Verilog pairs come with those views (pending ``plan:view:rebuilt-lib-verilog``)
   * - DR-2
     - ``omtix place sbtbuf_2 --solver z3`` returns a mirrored layout of equal cost, and the
       committed .mag no longer equals CI's CP-SAT rebuild
     - high
     - replaced by DR-18: the committed layout is CP-SAT's deterministic result; Z3 is compared
       by width and cost
     - ``tests/test_z3.py::test_z3_proves_the_width_and_cost_of_cpsat`` (inv_t, nand2_t and
       brk_t: the same width and cost from both encodings, and Z3's layout passes the geometry
       checker) and ``::test_z3_run_is_repeatable``. Z3 proves none of the four central cells
       within 120 million units of rlimit (2026-12-20, pending ``plan:placer:z3-central``)
   * - DR-3
     - a device in column 0 puts diffusion at x = -0.125 um, which fails difftap.3 beside any hd
       cell while the checker, looking inside the cell, passes
     - high
     - diffusion at least 0.135 um inside each side; the first and last columns hold no gate
     - ``tests/test_tech.py::test_first_and_last_gate_column_by_hand``; checker cases
       ``edge_0130`` (fails) and ``edge_0135`` (passes); abutment in ``signoff run``
   * - DR-4
     - an lvt pass nfet beside a std nfet, gates 0.31 um apart, breaks lvtn.3a and lvtn.3b; hvt
       beside std pfet breaks hvtp.4; lvt nfet under hvt pfet needs lvtn.9's 0.74 um
     - high
     - a Vt change costs a break; the checker re-derives the Vt rules; the model refuses mixes
       that it can't draw yet
     - ``tests/test_tech.py::test_vt_change_by_hand``; checker cases ``vt_lvt_031`` and
       ``vt_hvt_031``. lvtn.3b, lvtn.2 and poly.7 are not re-derived yet (pending
       ``plan:checker:vt-rules``). The Vt study (``make study``, reports/vt/) measures every mix
       on the drawn cells' extracted netlists with the models swapped and marks each figure so;
       no mix is drawn yet, so the Vt spacing rules do not enter its figures (pending
       ``plan:study:vt-drawn``)
   * - DR-5
     - a stage table summed on 8 cores runs past 100 minutes on 2
     - high
     - budgets for 2 cores, measured under ``taskset -c 0,1``
     - ``reports/ci-budget.md``
   * - DR-6
     - two sbtbuf_2 on one track stop Yosys's ``check -assert`` in ORFS synthesis
     - high
     - the tile's netlist goes in as ``SYNTH_NETLIST_FILES``
     - ``make block`` (stage block of ``make test``): block/tile.v, with two sbtbuf_2 on each
       track, goes through ORFS as ``SYNTH_NETLIST_FILES`` and routes, and sign-off's routed
       check (DRC and LVS of the tile) passes on it (reports/tile.md)
   * - DR-7
     - an unused one-hot mux with every select low floats its output; all-zero configuration
       turns every track driver on at power-up
     - high
     - no S high is legal with X = 0; track-driver enables come from resettable storage
     - sbmux4_1 is an and-or mux, so X is driven low with every select low;
       ``tests/test_char_sbmux.py::test_all_off_gives_x_low`` (X within 10% of the rail at tt
       and ss on the extracted netlist); ``legal`` of sbmux4_1 in signoff/omtix.toml, so that
       logic and arcs take the all-off state as legal; leakage of every legal state
       (``::test_leakage_of_every_legal_state``). In the routed tile every TE_B comes from
       the Q_N of a kit dlrbp_1 that reset_b clears, so no driver is on until the chain has
       loaded its enable (block/tile.v, reports/tile.md section 1); sign-off's routed LVS
       matches the tile to that netlist (``make block``, stage block of ``make test``)
   * - DR-8
     - CP-SAT's conflict limit applies to each internal solve, so a width-by-width search can run
       until CI is killed
     - high
     - one deterministic work budget per cell over all its solves, one worker, fixed seed
     - ``tests/test_place.py::test_budget_too_small_fails_and_writes_nothing``; each cell
       spec's ``[place]`` table
   * - DR-9
     - sbtbuf_2's Z with TE_B high is junction and overlap capacitance; a gate-capacitance hand
       figure would fail a correct value
     - medium
     - second simulation (small-signal admittance, driver off) within 20%, and a driver-on case
       that must differ
     - ``tests/test_char_sbtbuf.py::test_driver_off_capacitance_against_admittance`` and
       ``::test_liberty_z_capacitance_against_admittance`` (charge over swing and Liberty's Z
       against the small-signal admittance with TE_B high, within 20%),
       ``::test_driver_on_differs``. swpass_1 is not drawn (pending ``plan:cell:swpass_1``)
   * - DR-10
     - one ngspice process per point: about 15,000 runs, about 2 hours on 2 cores
     - high
     - one ngspice process per cell and corner, sweeping in ``.control`` loops (DR-23)
     - ``stage char`` of ``.ci/run`` on 2 cores, as for DR-23
   * - DR-11
     - a general grid router can't be proved optimal for sbmux8_1 in budget
     - high
     - channel routing, exact within its style (``doc/layout_style.md``, section 7)
     - not shown in layout style 2 yet: the staged proof routes cfg_latch_1 (row l5) at 15
       sites and sbtbuf_2 (row s6) at 14 as the least capacitance over their 2 placements of
       least bound, not over every placement (``make prove``, 2026-12-21; pending
       ``plan:placer:cfg_latch_1`` and ``plan:placer:sbtbuf_2``); lutmux4_1 (row i15) is drawn
       from a placement written without the solver, routed FEASIBLE by the model (pending
       ``plan:placer:lutmux4_1``)
   * - DR-12
     - three swap faults each re-ran the exact placer, about 15 minutes of sign-off
     - medium
     - a swap fault patches the CDL and the committed .mag's labels, so only extraction reruns
     - faults ``lutmux4_1_select_swap``, ``sbmux4_1_select_swap`` and
       ``sbtbuf_2_enable_swap`` in ``signoff run`` (faults check, no ``build``: only extraction
       runs again); ``tests/test_faults.py::test_fault_patch_applies`` keeps each patch
       applicable to the committed files
   * - DR-13
     - energy counted from VPWR only lets three of ten pass-gate cells gain while a fabric
       spends more
     - medium
     - the kit comparison drives both cells through one kit buf_1 and counts every supply
     - ``omtix compare`` (``make compare``, ``reports/kit-compare.md``) and the ``[[bench]]``
       kitcompare in ``signoff run``: every source at VDD is counted, the drivers' and any held
       input's included; ``tests/test_compare.py`` (energy through the driver against the
       load's C V^2 plus the Liberty's internal energy, the gain rule in both orders). The
       floor is not met (pending ``omtix:spec:energy_gain_share``)
   * - DR-14
     - with the spacing constraint gone, two diffusions of different nets could merge, which
       fails lvs and not drc
     - medium
     - the placer fault's expected failure is drc (difftap.3, diffusions 0.17 um apart)
     - fault ``placer_no_gate_spacing_drc`` in ``signoff run`` (the patch
       ``tests/faults/placer_no_gate_spacing.patch``, sbtbuf_2 written at 13 sites without the
       checker): it must fail ``drc:sbtbuf_2/difftap.3``; a run on a patched copy failed
       difftap.3 in the KLayout deck and diff/tap.3 in Magic (2026-12-20), and the faults
       check caught it on the s6 schematic (three difftap.3 in KLayout, commit 41e7169). Fault
       ``placer_no_gate_spacing_checker``: ``omtix place brk_t`` stops at the geometry
       checker's difftap.3. Checker case ``diff_break_short`` is the same geometry
   * - R2-1
     - a selected pass-gate data pin also charges the inner mux nodes and the buffer: lutmux4_1
       A0 is 3.88 fF selected and 0.27 fF not
     - medium
     - each pass-gate data pin is measured with its path selected and the largest legal-state
       value is published
     - ``make build/review2/lutmux4_1_a0_cap.log`` (``reports/review2-case1.md``); the rule
       waits for characterisation (pending ``plan:review2:case-1``)
   * - DR-15
     - a split column's P contact needs its licon at 1.325 um or more, inside a psdm band from
       1.355; licon.9 asks 0.11 and neither sign-off deck codes it
     - high
     - psdm starts 0.125 under the lowest P diffusion and is notched around any poly licon
       within 0.11; the geometry checker holds licon.9
     - checker cases ``tg_licon9_100`` and ``tg_licon9_105`` (licon.9 in y) and
       ``tg_psdm_notch_100`` (in x, beside a notch) fail, ``tg_licon9_110`` and
       ``tg_psdm_notch`` pass; Magic and the KLayout deck pass all five, so the checker holds
       the rule
   * - DR-16
     - two split columns side by side (A0-N0-A1) leave no room for each other's contacts, the
       crossing that sank the first style
     - high
     - contacts at five levels, jogs to gate-free columns and poly bars; poly of two nets keeps
       3 levels apart; a reference layout of lutmux4_1 is drawn without the solver
     - ``tests/test_tech.py::test_level_gap_by_hand``; checker cases ``tg_cut_205`` (a split cut one step short) and ``inv2_pads_2_levels``
       (neighbouring pads 2 levels apart) fail poly.2, ``tg_cut_210`` and ``inv2_clean`` pass; the reference layout of lutmux4_1,
       routed at 22 sites without the solver, passes drc, abutment, lvs and pex (``make
       reference``, ``reports/lutmux4_1-reference.md``, ``tests/test_reference.py``)
   * - DR-17
     - an N 0.65 um under a P 1.0 um device leaves licon centres 1.160 to 1.165 um, and the
       listed heights break licon.14 there
     - medium
     - the heights allowed follow from the widths of the devices beside the contact; a column
       with none is refused
     - ``tests/test_tech.py::test_contact_heights_for_two_042_devices_by_hand`` and
       ``::test_contact_heights_for_wide_devices_by_hand``; drawing such a column is pending
       (``plan:style:one-height-columns``)
   * - DR-18
     - a trunk on another free track or a contact's height changes neither cost nor the vector
       of columns and flips, so CP-SAT and Z3 return different files; the tie-break ran past
       cfg_latch_1's whole budget
     - medium
     - no tie-break; the committed layout is CP-SAT's deterministic result; Z3 proves the same
       width and least cost
     - no solution file records a tie-break; ``[[rebuilt]]`` in ``signoff run`` holds each
       drawn cell's rebuilt .mag equal to its committed view; Z3 against CP-SAT by width and
       cost in ``tests/test_z3.py::test_z3_proves_the_width_and_cost_of_cpsat``. The central
       cells are not proved by either encoding (pending ``plan:placer:z3-central``)
   * - DR-19
     - lutmux4_1's cap of 2000 units at 0.9 to 1.7 s a unit is 30 to 56 minutes against a
       place row of 6
     - high
     - every cell's cap, times the seconds a unit measured in CI, fits the place row
     - ``reports/ci-budget.md`` section 3: CI proves only step 1 and the committed routing of
       each placed cell's staged proof, capped at 1.5 times their recorded work (16.9 units
       for the three placed cells); the search over placements runs in ``make prove``
       (``reports/placer-proof.md``). Neither the joint model nor the split fits for
       cfg_latch_1 (``reports/cfg_latch_1-proof.md``)
   * - DR-20
     - a cell whose contacts are all high starts npc at 1.36 um, 0.015 um from a kit
       neighbour's band
     - medium
     - the npc band always contains 0.975 to 1.345 um
     - checker cases ``inv2_npc_980`` (the band 5 nm short in y) and ``tg_npc_short_x`` (5 nm
       short of the side) fail npc.band, ``inv2_clean`` passes
   * - DR-21
     - the width step still needs the joint model: lutmux4_1's relaxation allows 20 sites and its
       layout is 22, so proving that 20 and 21 do not route never closes
     - high
     - the width is the placement relaxation's, made contact-aware; where the layout is wider,
       the record and the pending row give the gap in sites, unproved
     - ``tests/test_staged.py::test_none_of_the_first_placements_routes`` (tg_t: relaxation 3
       sites, written at 5, gap 2) and the ``width`` steps of each cell's record in its spec;
       ``omtix place CELL --committed`` proves step 1 again in ``make test`` (stage rebuild)
   * - DR-22
     - the place row can't hold the central cells' staged proofs (576 to 1200 core-seconds
       against 720)
     - high
     - CI proves step 1 and the routing of each committed placement and contacts, capped at
       1.5 times the recorded work; the search over K placements and Z3 beyond sbtbuf_2 run in
       ``make prove``
     - ``tests/test_staged.py::test_committed_routing_is_the_same_layout`` and
       ``::test_recheck_cap_just_past_and_at_its_limit``; stage rebuild and stage z3 of ``make
       test`` (``reports/ci-budget.md``)
   * - DR-23
     - characterisation's share is mostly model reading: 94 processes at about 5 s each is 470
       of 2735 core-seconds
     - medium
     - one ngspice process per cell and corner, and one more for each pass that needs the
       results of the one before (18 processes for the four central cells); time steps set
       by the truncation error on the edges; constraint sweeps in four levels on the same
       0.01 ns lattice; every side state still screened, because states that the function
       shows alike differ by up to 34 % in delay (``doc/characterisation.md``, section 2); the
       seconds of each figure in ``build/char/times.csv``
     - ``stage char`` of ``.ci/run`` on 2 cores (clone of 1cead23, cores 3 and 4,
       2026-12-21): 294 s for the four drawn cells at tt and ss, 18 processes, the
       breakdown by cell and deck kind in ``reports/ci-budget.md``, section 2; sign-off's
       logic, liberty, arcs and rebuilt pass on its Liberty; ``tests/test_char_steps.py``
       (the steps against a fixed 2 ps step) and ``tests/test_char_batch.py`` (the four levels
       against a sweep of every lattice step)
   * - DR-24
     - tuning judged at tt only lets an NMOS-only LUT tree with a weak high at ss win
     - high
     - the tuning bench runs at tt and ss with the level and leakage limits of architecture
       section 15: a candidate gains only with less energy and no slower edge at both corners,
       every gate-driving node reaching its level at ss, and worst-state leakage at ss at most
       1.5 times the counterpart's
     - ``tests/test_tune.py::test_gain_needs_less_energy_and_no_greater_delay_at_both_corners``,
       ``::test_limits_of_the_rule`` and ``::test_node_levels_at_each_limit``; ``make tune``
       (reports/tune/CELL.md, sections 4 to 6, at tt and ss for every candidate)
   * - DR-25
     - a coarse cost unit ties layers: at 50 aF a met1 trunk with two mcons and a longer li1
       route cost the same
     - medium
     - the unit is 10 aF, each element rounded to whole units, an mcon at its extracted value
       (zero)
     - ``tests/test_place.py::test_rounding_to_whole_units``,
       ``::test_link_just_under_and_over_half_a_unit``, ``::test_via_counts_its_extracted_value``
       and ``::test_element_costs_by_hand`` (layout style section 8.1)
   * - DR-26
     - on a falling output, the NMOS current while the PMOS conducts includes the load's
       discharge, up to C V (9 fC at 5 fF), so the short-circuit figure grows with load
     - low
     - the crowbar charge is the PMOS supply charge on a falling output and the NMOS ground
       charge on a rising one; the Vt study puts the rail devices of each stage on zero-volt
       sources of their own and counts a stage's charge on the edges that move its node
     - ``tests/test_vt_study.py::test_inverter_crowbar_against_the_rails_less_the_node_charge``
       (an all-low inverter at 1.5 ns and 0.5 fF: the study's charge of each edge within 10% of
       the rail charge less that of a 1 ps edge, with the rail device's own terminal charge
       added, and under two thirds of the swapped edge's) and
       ``::test_the_crowbar_charge_takes_the_device_of_the_other_edge``; ``make study`` at
       b01c29e (reports/vt/CELL.md section 5, 25 points of slew and load for the kit and
       all-low mixes of each central cell and its counterpart)
   * - DR-27
     - the tile's second-level LUT mux is not measured on its A inputs
     - low
     - the tuning study reports an A-edge operation of lutmux4_1 beside mux4_1's
     - ``make tune`` (reports/tune/lutmux4_1.md, section 7: the edges a0_rise to a3_fall of
       each candidate at tt and ss beside mux4_1's, reported and not judged)
