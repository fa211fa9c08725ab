Design review
=============

The first plan for Dimrail went through one round of design review before any design work began. The reviewers had no part in the plan and were given only the specification and the plan. Each finding was checked before the plan was changed, and no requirement was eased. The plan as fixed is the Dimrail architecture.

The table gives each finding with its failing case, the fix that went into the plan and the test or run that you can look at to see it covered.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 17 8

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - 1
     - Two up-shifters face each other across a shared VSS rail, one in the flipped row below. Their islands at 0.05 to 1.59 um and -1.59 to -0.05 um are 0.10 um apart. The DRC deck takes NWell nets from geometry, so the two islands are different nets and NW.b1 (1.8 um) fails. No island position in the 1.54 um window suits both this case and a kit cell below. All three reviewers found it.
     - High
     - The VDDH Metal3 strap is centred on the VSS rail line (y = 0), which the row flip leaves in place. A facing cell shares the strap, so facing islands are one net and NW.b (0.62 um) applies. The island bottom moves to 0.31 um, and to 0.39 um with finding 14.
     - Signoff abutment, which places each cell against itself in every flip, so di_lsup_x1 meets its own copy across the shared VSS rail and strap. ``tests/test_lsup_array.py`` runs the kit DRC decks on di_lsup_x1 flipped below itself, and on 656 facing pairs of di_lsup_x1 that share a VSS or a VDD line at every site offset, in all four pairings of flips, with and without fill in the neighbouring sites (test_facing_drc). Signoff abutment tries a sample of those offsets only, which is a pending row. The routed block holds shift_0 and shift_1 facing across one VSS line (``tests/test_block.py``), and signoff routed finds no DRC violation and a matching LVS on it.
     - Covered.
   * - 2
     - The kit NWell edges vary. The bottom edge reaches down to 1.595 um in sg13g2_dlhq_1, to 1.615 um near a side in sg13g2_mux4_1 and to 1.65 um in sg13g2_dfrbp_2 and sg13g2_sdfrbp_1. Several cells reach 0.30 um beyond a side. An island at 0.05 um leaves 1.645 um to a dlhq_1 in the row below, and a side bound of 2.03 um leaves 1.737 um to an o21ai_1 neighbour.
     - High
     - A script computes the bounds over every kit cell at each build (worst case 1.595, 1.615, 4.17 and 0.30 um). Island sides are at 2.10 um and the bottom at 0.31 um, which leaves 1.905 um to a dlhq_1 below.
     - ``layout/kit_bounds.py`` and ``tests/test_kit_bounds.py`` (a synthetic kit cell 1 nm past each worst case in both name orders, and a missing and a garbled LEF and GDS). ``layout/island.py`` turns the worst case into the island bounds, and ``tests/test_island.py`` moves each worst case 10 nm and checks that the bound follows and that di_lsup_x1 refuses a side bound 5 nm past what it fits. ``tests/test_lsup_array.py`` runs the kit DRC decks on di_lsup_x1 with sg13g2_dlhq_1 in the flipped row below and above and sg13g2_slgcp_1 on both sides. Signoff abutment on di_iso_lo_x1 and di_lsup_x1. The routed block holds shift_2 facing the kit flip-flop bank_0 across VSS, with the flip-flop's well under the island, and ``tests/test_block.py`` measures every island of the routed GDS against every other well.
     - Covered.
   * - 3
     - With the island at 0.31 to 1.59 um and NW.c1 at 0.62 um, no hv P+ fits (0.04 um).
     - High
     - Every di\_ cell carries DigiBnd, the kit's marker for digital components (SG13G2 Layout Rules, section 8.1). Inside it NW.c1 is 0.31 um, which leaves room for hv P+ up to 0.66 um. The kit's maximal deck checks this rule as NW.c1.dig.
     - The template draws every di\_ cell under DigiBnd (16/0). Signoff drc, which runs the kit's main and maximal decks, passes on di_iso_lo_x1 and on di_lsup_x1, whose hv P+ is 0.31 um inside its island.
     - Covered.
   * - 4
     - The DCVSL flip is judged at ss_cold only. At -40 C, 1.08 V and 3.6 V the ratio of pull-down to pull-up current is 0.95 at ss but 0.83 at sf in ngspice, so a pair at the margin passes Dimrail and fails at sf. A PMOS writer against a keeper's NMOS is worst at fs.
     - High
     - Unit currents and the margin study cover ss_cold, sf_cold and fs_cold, and each fight is judged at its worst point.
     - ``tests/test_ratio_rule.py`` (test_worst_point) weakens the hv NMOS at ss_cold or at fs_cold, with the table's rows in either order, and finds the fight judged there. The ratio margin study (doc/studies/ratio_margin.rst) sweeps every fight at ss_cold, sf_cold and fs_cold, and di_lsup_x1's flip is judged at sf_cold (ratio 0.896 against the dcvsl.fall margin of 0.65).
     - Covered.
   * - 5
     - In core_off, A of di_lsup_en_x1 floats and is taken as mid-rail. The lv input inverter then counts as a VDD-to-VSS path although VDD is 0 V, so a clean cell fails the rule.
     - Medium
     - Each mode gives every supply its voltage, and sources at the same voltage are one node. A static path must join different voltages.
     - ``tests/test_dimrail_rules.py``: the case lsup_en (built like di_lsup_en_x1) is clean in core_off with A floating, and lsup_en_leak, which adds a PMOS from VDDH to the off VDD, fires the static-path rule (test_lsup_en_leak_to_off_core). The case dead_node shows the limit: a node whose channels reach VDD and VSS, both at 0 V, is held there, while at 0.1 V apart it floats.
     - Covered for the rule. di_lsup_en_x1 itself is not built yet.
   * - 6
     - keeper_removed fires two rules. The floating node X, taken as X, turns on both devices of the next inverter, so the static-path rule fires as well.
     - Medium
     - In the static-path rule a floating internal net keeps its charge and is tried at 0 and at 1. Only declared floating inputs are taken as mid-rail.
     - ``tests/test_dimrail_rules.py``: the isolation latch case iso_latch is clean in both modes, and iso_latch_no_feedback fires exactly the floating rule, on X only (test_iso_latch_without_feedback). The fault keeper_removed takes both keeper devices out of a copy of di_iso_latch_x1, in layout and schematic, and fires exactly the floating rule on the extracted X (``tests/test_faults.py``, test_keeper_removed_fires_floating_only, and its ``[[fault]]`` entry in ``signoff run``).
     - Covered.
   * - 7
     - The ratio rule assumed that sg13g2_buf_1 drives an input pin. sg13g2_nor4_1 pulls up through four series PMOS, about a quarter of buf_1, so a real block can write di_iso_latch_x1 more weakly than the cell check assumed.
     - Medium
     - The writer at an input pin is the weakest x1 kit stack for that edge (nor4_1 rising, nand4_1 falling). ``dimrail block`` repeats each fight with the real driver.
     - ``tests/test_ratio_rule.py`` writes a keeper latch from its pin both ways, with the stacks read from the kit's CDL, and checks the rising write against a hand calculation. ``dimrail check`` on di_iso_latch_x1 judges both keeper writes with these stacks (ratios 2.100 and 12.551 against margins 1.20 and 1.09), and ``benches/iso_latch_write.sp`` drives the cell from sg13g2_nor4_1 and sg13g2_nand4_1 in ngspice at -40 C with VDD at 1.08 V, at tt and ss and in 20 mismatch samples (spec rows iso_latch_write_cold and iso_latch_write_cold_mismatch). The block check of di_iso_latch_x1 A driven by a NOR-type gate.
     - Covered for cells. The block check comes with ``dimrail block``.
   * - 8
     - Signoff drives inputs at vdd unless told otherwise. With EN at 1.2 V the hv EN inverter of di_lsup_en_x1 sits at 2.71 V (ngspice, tt), so the logic check fails. di_lsdn_x1 characterised at 3.3 V but re-simulated at 1.2 V misses the 5% limit by far.
     - Medium
     - ``bias`` and ``levels`` in ``signoff/dimrail.toml`` are written from ``intent.toml`` by a script, and a test catches drift. Liberty gives input_signal_level VDDH on VDDH-domain inputs. vddh is a parameter of both locked corners.
     - ``char/signoff_cells.py`` writes signoff/cells.toml from the intents, and ``tests/test_signoff_cells.py`` fails when the committed file differs. Signoff logic and arcs pass on di_lsup_x1 with VDDH biased from the corner's vddh and Y judged at VDDH levels. The Liberty gives input_signal_level and output_signal_level on the pins of multi-supply cells. Signoff logic and arcs pass on di_lsdn_x1 with A driven from 0 V to the corner's vddh, from its levels in signoff/cells.toml, and its Liberty gives A input_signal_level VDDH. Signoff logic and arcs on di_lsup_en_x1.
     - Covered for di_lsup_x1 and di_lsdn_x1. The EN input comes with di_lsup_en_x1.
   * - 9
     - Kit cells break Dimrail. sg13g2_antennanp holds only diodes, an unknown class that gives exit 2. In tiehi and tielo a diode-connected NMOS leaves a net that seeds to no fixed point or floats. The kit LVS deck's default flat mode loses the block hierarchy, and 8 flip-flops would seed 2^16 loop states.
     - Medium
     - Diode classes never conduct, tap classes are wires that name well nets, and a diode-connected MOS conducts one way. Blocks are extracted with ``--run_mode=deep`` and a flat result is an error. Kit cells in a block are held to the published kit findings.
     - ``dimrail kit`` on all 84 cells exited 0 or 1 for every cell and 2 for none (doc/findings_sg13g2_stdcell.rst). ``tests/test_dimrail_cli.py`` (test_kit_cell) extracts sg13g2_tiehi, sg13g2_tielo and sg13g2_antennanp with the kit's deck and finds the tie cells clean and the antenna cell checked without error. ``tests/test_block.py`` extracts the routed block with ``--run_mode=deep`` and finds every cell as a subcircuit, and refuses a flat netlist. ``dimrail block`` reports per-cell subcircuits.
     - Covered for cells and for the deep extraction. ``dimrail block`` itself is not built yet.
   * - 10
     - The 35 um^2 area target for di_lsup_x1 does not close. x1 drive needs about 1.2 um of hv PMOS (72 uA per 0.30/0.45 um finger against 237 uA for the lv PMOS of buf_1). The island, its side bounds and the NWell of the lv inverter come to about 21 sites.
     - Medium
     - Budget 40 um^2 (21 sites) and goal 35 um^2. The estimate is in Dimrail architecture, section First size estimate.
     - Signoff figure di_lsup_x1.area_um2 as a goal of at most 40 um^2.
     - Covered. The cell is 21 sites (38.102 um^2 in ``signoff run``). The 35 um^2 goal is not met, and the arithmetic is in the di_lsup_x1 datasheet.
   * - 11
     - CI on 2 cores. The figures in the plan give at least 56 min before faults, re-simulation, block extraction and ``dimrail kit``, which alone takes about 14 min.
     - Medium
     - Each step is budgeted at 2 cores (59 min in all) and 8 cores (20 min). ``dimrail kit`` leaves the gating run. Liberty is made at two corners and the cold points run through spec rows.
     - ``.ci/run`` prints the time of each step at every landing.
     - Covered. It is measured at each landing, against the budget table in Dimrail architecture, section Budgets.
   * - 12
     - di_lsdn_x1 with VDDH off and VDD on. A floats into the hv inverter on VDD, a static path that no declared mode shows.
     - Low
     - Down-shifters are declared not specified for that mode, and the datasheet says so. Dimrail shows the path when it is asked for that mode.
     - ``tests/test_dimrail_rules.py``: the case lsdn (an hv inverter on VDD with A in the VDDH domain, then an lv inverter) is clean in its normal mode and fires the static-path rule with VDDH at 0 V and A floating (test_lsdn_vddh_off). The same file checks di_lsdn_x1's own schematic: clean in its specified mode, and the static path through MP_in and MN_in when the mode vddh_off, which its intent marks not specified, is asked for by name (test_di_lsdn_x1_vddh_off). The di_lsdn_x1 datasheet, section Supply modes, says that the cell is not specified with VDDH off.
     - Covered.
   * - 13
     - weak_pulldown shrunk only below the rule's margin may still flip in ngspice, so its fault entry on the flip bench catches nothing.
     - Low
     - The case shrinks the pull-downs below the ngspice failure width at ss_cold.
     - The patch ``tests/cases/faults/weak_pulldown.patch`` shrinks both pull-downs to 0.9 um, below the 1.148 um at which the flip fails at ss_cold in the ratio margin study. The ``[[fault]]`` entry weak_pulldown_flip fails the spec row lsup_flip_cold, and weak_pulldown_ratio fails ``make dimrail`` with a ratio finding. ``tests/test_ratio_rule.py`` shows that the patched copy fires exactly the ratio rule.
     - Covered.
   * - 14
     - Found after the round by a probe layout of the fixes for 1 to 3. A kit cell facing across VSS has its substrate tap 0.15 um (Activ) and 0.18 um (pSD) past the line. An island at 0.31 um breaks NW.f and a ThickGateOx bottom at 0.40 um breaks TGO.b. The hv PMOS pSD (0.40 um around the gate) falls within pSD.b of the tap's pSD.
     - High
     - Island bottom at 0.39 um and ThickGateOx bottom at 0.43 um, which also meets TGO.e to the mirrored copy. The hv PMOS pSD is extended to the VSS line, where it merges with the facing pSD. P+ active runs from 0.70 to 1.28 um and hv NMOS active from 2.08 to 3.08 um.
     - ``tests/test_island.py`` (the bounds of the installed kit equal those of the fix, and a TGO.b 10 nm wider than the kit's leaves no room). Signoff abutment. ``tests/test_lsup_array.py`` with sg13g2_dlhq_1 facing di_lsup_x1 across VSS, and with di_lsup_x1 facing its own copy at every offset and flip. The substrate tap cut below the island ends on the site grid, so two facing cuts overlap by whole sites or not at all (``tests/test_island.py``, test_tap_cut_on_grid). With the cut at the island ends, off the grid, the main deck finds Act.b in the mirrored pair eight sites apart (test_cut_at_island_edges_is_caught).
     - Covered.

Cases found while drawing di_lsup_x1
------------------------------------

The first layout of di_lsup_x1 met every bound of the island and still failed signoff abutment in three ways. None of them changes a bound of the plan. The fourth case is a gap in the kit's DRC decks that the array test found.

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 20 10

   * - No.
     - Failing case
     - Fix taken
     - Covered by
     - Status
   * - 1
     - The cell's own VDD well covers only the core inverter, and it ends on the top edge at 1.25 um. A cell in the flipped row above may sit at any site offset, and sites are 0.48 um apart, so some neighbour's VDD well edge always lands less than NW.b (0.62 um) from it and leaves a notch.
     - The template draws a full-width band of the core well along the top edge, from 3.39 um, where a flipped row above starts its own well. The hv N+ bound of 3.08 um already keeps NW.d1.dig to that line.
     - Signoff abutment. ``tests/test_layout_flow.py`` (test_narrow_core_well).
     - Holds.
   * - 2
     - Facing up-shifters at a site offset put their VDDH Via2 stacks 0 to 0.2 um apart on the shared strap, which breaks M2.b and V2.b.
     - Via2 stacks sit on site centres only. Mirroring keeps that lattice, so facing stacks either coincide or lie 0.48 um apart.
     - Signoff abutment.
     - Holds.
   * - 3
     - Magic's hv PMOS generator draws ThickGateOx 0.10 um beyond the poly of a 0.30 um finger, at 0.42 um from the VSS line, so the copy mirrored across VSS is 0.84 um away (TGO.e needs 0.86 um).
     - The generators' NWell and ThickGateOx are left out of hv devices, and one ThickGateOx region is drawn from the island bounds.
     - Signoff abutment. ``tests/test_layout_flow.py`` (test_device_skips_layers).
     - Holds.
   * - 4
     - The kit's main DRC deck connects every well to every other through the transistor diffusion, so the VDDH island and a VDD well count as one net and only NW.b (0.62 um) applies between them. The maximal deck has no NW.b1. An NWell drawn 1.0 um under the island and touching a tap or a transistor was reported by neither deck, so a clean signoff drc or abutment does not show the 1.8 um of NW.b1.
     - The array test measures every VDDH island against every other NWell directly, and fails if a well runs into an island. Signoff asks for a pending row to be removed while nothing fails under it, so the gap stands here and not in signoff/pending.
     - ``tests/test_lsup_array.py`` (test_island_to_other_wells, with planted wells at 1.800 um, which passes, and 1.795 um, which is caught). The nearest well in the array is 1.800 um from an island.
     - Holds for the array and for the routed block (``tests/test_block.py``).

Cases from the second review
----------------------------

A later reading of the plan raised three more cases, found without simulation. Each was then run in the shortest simulation that shows it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 20 10

   * - No.
     - Failing case
     - Fix taken
     - Covered by
     - Status
   * - 1
     - The block check misses a 1.2 V driver on a 3.3 V input. A 1.2 V flip-flop driving EN of di_lsup_en_x1 leaves its hv EN inverter with both devices on (PMOS V_GS = 1.2 - 3.3 = -2.1 V, NMOS V_GS = 1.2 V). This is a continuous VDDH-to-VSS path, and the block rules as planned (lv gate on a VDDH net, undriven input, ratioed input) do not report it. A kit buffer that the flow inserts between a 3.3 V input port and A of di_lsdn has the same effect.
     - The block rule gives every top-level port a domain. On every block net it compares the driver's supply with the level that each receiving pin requires, and a mismatch is a finding.
     - ``dimrail block``
     - Holds. An ngspice run of ``benches/studies/hv_inverter_low_input.sp`` at tt (hv 0.5/0.45 um devices, VDDH 3.3 V) draws 30.3 uA from VDDH with the input at 1.2 V and 0.15 pA with it at 3.3 V, and the output sits at 2.72 V. The block rule is not built yet and is listed in ``signoff/pending`` as unbuilt:rule:block-levels. For the buffer case the first block now keeps the flow's buffers off its 3.3 V ports, and ``tests/test_block.py`` (test_high_nets_reach_only_shifters) fails when rst_n_hv or y[3:0] reaches any pin but its port and its shifter; that test covers this block only, not the rule.
   * - 2
     - One ratio margin cannot serve both the DCVSL pair and the keeper. At sf_cold a 1.9 um pull-down has a ratio of 0.83, and the flip fails between 1.2 and 1.4 um (ratio about 0.52 to 0.61). A mismatch factor of 1.4 therefore gives a margin of at most 0.86, while a keeper write at ratio 0.9 can stop X short of the inverter's trip point and still pass. The write bench runs only at tt and ss, although fs_cold is hardest for writing a 1.
     - Each fight type and write direction has a separate margin, taken from its ngspice failure boundary. The flip and write benches also run at sf_cold and fs_cold.
     - ``dimrail/data/margins.toml`` holds one margin for each fight type and direction (dcvsl.fall 0.65, keeper.rise 1.20, keeper.fall 1.09, restorer.fall 1.00, latch.fall 0.72), each from its own ngspice boundary and 30 mismatch samples (doc/studies/ratio_margin.rst). The flip bench runs as the spec row lsup_flip_cold at tt and ss, at -40 C with VDD at 1.08 V and VDDH at 3.6 V, with 20 mismatch samples at the same point.
     - Holds for the margins. The cold benches at sf and fs run only in the study, and the keeper write bench comes with di_iso_latch_x1 (unbuilt:study:cold-benches).
   * - 3
     - Isolation-cell leakage drawn through pin A is not counted. With ISO_N = 0 and A = 1, X is clamped to 0 and both off devices of the transmission gate leak from A through the clamp to VSS. A leakage figure taken from the VDD current leaves this out.
     - Leakage in a state is the net power delivered by all sources, input pins included.
     - The bench ``benches/iso_lo_standby.sp`` and the signoff spec rows iso_lo_standby_leakage and iso_hi_standby_leakage, which hold the all-sources leakage of every driven input state of di_iso_lo_x1 and di_iso_hi_x1 at tt to at most 2x sg13g2_buf_1. The Liberty gives each isolation cell's isolated state once, with A left without a source, and for di_iso_hi_x1 the bench runs that state too and agrees with the characteriser to 0.01 pW.
     - Holds, fixed in the measurement. See below.

Case 3 was run with ``signoff sim signoff/dimrail.toml iso_lo_standby`` on the extracted di_iso_lo_x1. At tt the worst state is A = 1, ISO_N = 0 at 185.4 pW from all sources, of which 27.4% enters through A. The same state counted from VDD alone is 26% lower, and the VDD-only worst state is a different one (A = 0, ISO_N = 0). The row is met against 220 pW (2x the 110.3 pW cell_leakage_power of sg13g2_buf_1 in the kit's typical Liberty).

Review of the thick-oxide keeper and the length classes
-------------------------------------------------------

Two changes to the plan went to a fresh reviewer, who was given only the specification and the changed plan: the keeper of di_iso_latch_x1 made of hv devices (0.3/0.45 um) on VDD, and a device's strength taken from a current per square at a set of length classes. The reviewer reported eight cases. Each was checked before anything was changed.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 17 8

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - 1
     - An hv keeper with its gate at 1.08 V may gain on the lv writer when hot, so the keeper fight could be worst at ss and 125 C, which the rule never judges. The DCVSL margin may not cover an hv device near threshold.
     - Medium
     - None needed. The hv keeper has a margin of its own (keeper.rise, set by an hv keeper sweep with 30 mismatch samples), and the fight is weaker hot: the model's ratio is 4.22 at ss and 125 C against 2.10 at fs_cold.
     - Ratio margin study, sections Mismatch and What was not run. ``signoff sim signoff/dimrail.toml iso_latch_write --corner ss --at temp=125 --at vdd=1.08`` writes in 0.738 ns.
     - Holds.
   * - 2
     - The unit-current table may lack hv currents with the gate at VDD, so the keeper would be taken at a VDDH bias.
     - Medium
     - None needed. The table holds hv NMOS with the gate at VDD and hv PMOS with the gate at 0 V and the drain at half VDD, at every length class. A bias that is missing stops the fight's judgement.
     - ``tests/test_ratio_model.py`` (test_keeper_strength_follows_ngspice) measures both hv keepers at their bias. ``tests/test_ratio_rule.py`` (test_fight_without_margin, test_device_outside_classes_stops_rule) covers a fight that cannot be judged.
     - Holds.
   * - 3
     - The hv keeper sits outside the layout bounds that were probed: its ThickGateOx in the core cell must keep TGO spacing to the lv diffusion and to the neighbours' oxide, and NW.c1 and NW.d1 to the core well.
     - Medium
     - The oxide is placed from the kit's TGO.a and TGO.b, and the recipe refuses a layout where it comes within TGO.b of the lv diffusion. It stays 0.76 um from the bottom edge and 0.91 um from the top edge, past half of TGO.e. The cell stays at 14 sites.
     - The kit's DRC decks and LVS deck on the cell. Signoff drc, abutment and lvs, and the routed block, which holds the cell.
     - Covered.
   * - 4
     - The reason for the change is not shown. If the models carry no gate current, the leakage runs cannot show a benefit.
     - Low
     - None needed. The models carry gate current, and the keeper options were compared per state on one deck.
     - ``benches/studies/latch_keeper.sp`` (640.5 pW for the lv keeper against 168.8 pW for the hv one, worst state at tt), the spec row iso_latch_standby_leakage.
     - Holds.
   * - 5
     - The domain rule could read an hv PMOS in the core well as a VDDH well and fire on the latch.
     - Low
     - None needed. The rule decides by the well's net. di_lsdn_x1 already has an hv PMOS on VDD in its core well.
     - ``make dimrail``: di_iso_latch_x1 and di_lsdn_x1 clean in every mode.
     - Holds.
   * - 6
     - An extracted length may come back as 0.12999999 um, just outside the classes, and stop every check.
     - Medium
     - The range test allows a relative tolerance of 1e-9 at both ends, far below a database unit.
     - ``tests/test_ratio_rule.py`` (test_length_classes at the class ends, test_length_outside_classes just past each end).
     - Covered.
   * - 7
     - A device outside the length classes stops the whole check, even one that takes part in no fight, so ``dimrail kit`` or a block could not run.
     - Medium
     - None needed. Only the devices of a fight's writer and holder paths are given a strength, and a device outside the classes makes that one fight unjudged, reported by name with exit status 2 after the other rules.
     - ``tests/test_ratio_rule.py`` (test_device_outside_classes_stops_rule). ``dimrail kit`` found no fight in any kit cell.
     - Holds.
   * - 8
     - Nothing compares a length between two classes, or a holder's real width, with ngspice.
     - Low
     - Six keepers are measured at their own width and bias, three of them at lengths between classes.
     - ``tests/test_ratio_model.py`` (test_keeper_strength_follows_ngspice: within 5.2 % except the hv PMOS at 12.9 %), and the Model against ngspice tables of the Ratio margin study.
     - Covered.

Review of the x2 cells
----------------------

The plan first had di_lsup_x2 and di_lsdn_x2 as x1 with twice the output inverter. Drawn that way, neither was faster than its x1 into 60 fF, so the rows were changed: di_lsup_x2 doubles every device of x1 and di_lsdn_x2 doubles both inverters. The change went to a fresh reviewer with only the specification and the changed plan, who reported seven cases. Each was checked before anything was changed.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 17 8

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - 1
     - Every leaking device is doubled, so an x2 cell would fail the budget of twice sg13g2_buf_1 wherever its x1 uses more than half of it.
     - Medium
     - None needed. The x2 cells are held to twice sg13g2_buf_2 (181.5 pW), the nearest kit buffer, as their issue states.
     - Spec rows lsup_x2_standby_leakage (110.1 pW) and lsdn_x2_standby_leakage (147.6 pW) at tt.
     - Holds.
   * - 2
     - Nothing checks that an x2 cell is faster than its x1 into a heavy load, which is the reason for the change, so a later resize could lose it.
     - Low
     - A spec row for each x2 cell holds its delay into 60 fF to at most that of its x1 into the same load, at the worse edge.
     - ``benches/drive_x2.sp``, spec rows lsup_x2_gain (0.79) and lsdn_x2_gain (0.77) at tt, and ``tests/test_x2_benches.py`` for the bench's worse-edge pick in both orders.
     - Covered.
   * - 3
     - Doubling each device as a second finger of the same total width would draw diffusion outside the island's bounds.
     - Low
     - None needed. Each finger has the width of the x1 device (1.9 um pull-downs, 0.3 um pair PMOS), so the finger widths and the ratio are those of x1.
     - Kit DRC on the cells and their arrays (``tests/test_lsup_array.py`` for di_lsup_x2), ``make dimrail`` (ratio 0.896, as x1).
     - Holds.
   * - 4
     - The plan gives no area figure for the larger x2 island, so the column width in the block is not planned.
     - Low
     - Area goals of x1 plus two sites are set for both cells, and both are open with their reasons. The block's VDDH stripes follow the longest strap on each line.
     - Goal rows in ``signoff run``, signoff/pending, signoff routed on the block with di_lsup_x2 in the column.
     - Open (goals).
   * - 5
     - The input capacitance doubles, which the driver of A sees.
     - Low
     - None needed. The Liberty carries it, and each datasheet gives it beside x1 (13.1 fF against 6.9 fF for di_lsup_x2, 5.3 fF against 2.7 fF for di_lsdn_x2).
     - The Liberty views and the datasheets.
     - Holds.
   * - 6
     - The flip of di_lsup_x2 is its own ratioed fight on its own layout, which x1's flip bench does not cover.
     - Low
     - The flip bench holds di_lsup_x2 beside di_lsup_x1 in the same rows.
     - Spec rows lsup_flip_cold (tt and ss) and lsup_flip_cold_mismatch (20 samples) with flip_ok of both cells.
     - Covered.
   * - 7
     - The longer island cuts a longer stretch of the substrate tap, which may break the kit's latch-up spacing in facing copies.
     - Low
     - None needed. The kit's maximal deck holds the latch-up rules (LU.a to LU.d1) and is clean on facing copies of di_lsup_x2 at every offset and flip.
     - ``tests/test_lsup_array.py`` (test_facing_drc for di_lsup_x2).
     - Holds.

When you change the architecture, the change gets the same design review, by a fresh reviewer who sees only the specification and the changed plan.
