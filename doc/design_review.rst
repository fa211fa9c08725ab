Design review
=============

The Dimrail plan was worked through concrete failing cases before any design work began, and each later change to it was worked through in the same way. Each case names an input under which the plan or its checks may fail, such as a placement, a supply state or a corner, and each was checked before anything was changed. No requirement was eased to close a case.

Each table below holds the cases of one change. For each case you find the failing input, its severity where it was graded, the fix that went into the plan (or the reason why none was needed), and the test or run that covers it. Where coverage is not complete, the last column says what is missing.

The first plan
--------------

For these cases the kit's NWell edges were measured over every sg13g2_stdcell cell in its GDS, the NWell net rules and the DigiBnd handling of the kit's DRC deck were read, and the corner currents were run again in ngspice. The plan as fixed is the Dimrail architecture. Case 14 was found later, by a probe layout of the fixes for cases 1 to 3.

.. list-table::
   :header-rows: 1
   :widths: 4 32 7 28 29

   * - Case
     - Failing input
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Two up-shifters face each other across a shared VSS rail, one in the flipped row below. Their islands at 0.05 to 1.59 um and -1.59 to -0.05 um are 0.10 um apart. The DRC deck takes NWell nets from geometry, so the two islands are different nets and NW.b1 (1.8 um) fails. No island position in the 1.54 um window suits both this case and a kit cell below.
     - High
     - The VDDH Metal3 strap is centred on the VSS rail line (y = 0), which the row flip leaves in place. A facing cell shares the strap, so facing islands are one net and NW.b (0.62 um) applies. The island bottom moves to 0.31 um, and to 0.39 um with case 14.
     - Signoff abutment, which places each cell against itself in every flip, so di_lsup_x1 meets its own copy across the shared VSS rail and strap. ``tests/test_lsup_array.py`` runs the kit DRC decks on di_lsup_x1 flipped below itself, and on facing pairs that share a VSS or a VDD line at every site offset, in all four pairings of flips, with and without fill in the neighbouring sites: 656 pairs of di_lsup_x1 and 1008 of di_lsup_x2 (test_facing_drc), and di_lsup_x2 over di_lsup_x1 in one of each mirror-image pair of the 832 pairings (test_mixed_facing_drc). Signoff abutment tries a sample of those offsets only, which stands in signoff/pending. The routed block holds shift_0 and shift_1 facing across one VSS line (``tests/test_block.py``), and signoff routed finds no DRC violation and a matching LVS on it.
   * - 2
     - The kit NWell edges vary. The bottom edge reaches down to 1.595 um in sg13g2_dlhq_1, to 1.615 um near a side in sg13g2_mux4_1 and to 1.65 um in sg13g2_dfrbp_2 and sg13g2_sdfrbp_1. Several cells reach 0.30 um beyond a side. An island at 0.05 um leaves 1.645 um to a dlhq_1 in the row below, and a side bound of 2.03 um leaves 1.737 um to an o21ai_1 neighbour.
     - High
     - A script computes the bounds over every kit cell at each build (worst case 1.595, 1.615, 4.17 and 0.30 um). Island sides are at 2.10 um and the bottom at 0.31 um, which leaves 1.905 um to a dlhq_1 below.
     - ``layout/kit_bounds.py`` and ``tests/test_kit_bounds.py`` (test_worst_pick puts a synthetic cell 1 nm worse than an ordinary one at each bound, in both name orders, and further tests read a missing and a garbled LEF and GDS). ``layout/island.py`` turns the worst case into the island bounds, and ``tests/test_island.py`` moves each worst case 10 nm and checks that the bound follows (test_bound_follows_kit) and that di_lsup_x1 refuses neighbour wells 200 nm further in while it takes them at 195 nm (test_lsup_side_bound_limit). ``tests/test_lsup_array.py`` runs the kit DRC decks on di_lsup_x1 and di_lsup_x2 with sg13g2_dlhq_1 in the flipped rows below and above and sg13g2_slgcp_1 on both sides. Signoff abutment on di_iso_lo_x1 and di_lsup_x1. The routed block holds shift_2 facing the kit flip-flop bank_0 across VSS, with the flip-flop's well under the island, and ``tests/test_block.py`` measures every island of the routed GDS against every other well.
   * - 3
     - With the island at 0.31 to 1.59 um and NW.c1 at 0.62 um, no hv P+ fits (0.04 um).
     - High
     - Every di\_ cell carries DigiBnd, the kit's marker for digital components (SG13G2 Layout Rules, section 8.1). Inside it NW.c1 is 0.31 um, which leaves room for hv P+ up to 0.66 um. The kit's maximal deck checks this rule as NW.c1.dig.
     - The template draws every di\_ cell under DigiBnd (16/0). Signoff drc, which runs the kit's main and maximal decks, passes on di_iso_lo_x1 and on di_lsup_x1, whose hv P+ is 0.31 um inside its island.
   * - 4
     - The DCVSL flip is judged at ss_cold only. At -40 C, 1.08 V and 3.6 V the ratio of pull-down to pull-up current is 0.95 at ss but 0.83 at sf in ngspice, so a pair at the margin passes Dimrail and fails at sf. A PMOS writer against a keeper's NMOS is worst at fs.
     - High
     - Unit currents and the margin study cover ss_cold, sf_cold and fs_cold, and each fight is judged at its worst point.
     - ``tests/test_ratio_rule.py`` (test_worst_point) weakens the hv NMOS at ss_cold or at fs_cold, with the table's rows in either order, and finds the fight judged there. The Ratio margin study sweeps every fight at ss_cold, sf_cold and fs_cold, and di_lsup_x1's flip is judged at sf_cold (ratio 0.896 against the dcvsl.fall margin of 0.65).
   * - 5
     - In core_off, A of di_lsup_en_x1 floats and is taken as mid-rail. The lv input inverter then counts as a VDD-to-VSS path although VDD is 0 V, so a clean cell fails the rule.
     - Medium
     - Each mode gives every supply its voltage, and sources at the same voltage are one node. A static path must join different voltages.
     - ``tests/test_dimrail_rules.py``: the case lsup_en (built like di_lsup_en_x1) is clean in core_off with A floating, and lsup_en_leak, which adds a PMOS from VDDH to the off VDD, fires the static-path rule (test_lsup_en_leak_to_off_core). The case dead_node shows the limit: a node whose channels reach VDD and VSS, both at 0 V, is held there, while at 0.1 V apart it floats. This covers the rule only, because di_lsup_en_x1 itself is not built yet.
   * - 6
     - keeper_removed fires two rules. The floating node X, taken as X, turns on both devices of the next inverter, so the static-path rule fires as well.
     - Medium
     - In the static-path rule a floating internal net keeps its charge and is tried at 0 and at 1. Only declared floating inputs are taken as mid-rail.
     - ``tests/test_dimrail_rules.py``: the isolation latch case iso_latch is clean in both modes, and iso_latch_no_feedback fires exactly the floating rule, on X only (test_iso_latch_without_feedback). The fault keeper_removed takes both keeper devices out of a copy of di_iso_latch_x1, in layout and schematic, and fires exactly the floating rule on the extracted X (``tests/test_faults.py``, test_keeper_removed_fires_floating_only, and its ``[[fault]]`` entry in ``signoff run``).
   * - 7
     - The ratio rule assumed that sg13g2_buf_1 drives an input pin. sg13g2_nor4_1 pulls up through four series PMOS, about a quarter of buf_1, so a real block can write di_iso_latch_x1 more weakly than the cell check assumed.
     - Medium
     - The writer at an input pin is the weakest x1 kit stack for that edge (nor4_1 rising, nand4_1 falling). ``dimrail block`` repeats each fight with the real driver.
     - ``tests/test_ratio_rule.py`` writes a keeper latch from its pin both ways, with the stacks read from the kit's CDL, and checks the rising write against a hand calculation (test_keeper_rise_by_hand). ``dimrail check`` on di_iso_latch_x1 judges both keeper writes with these stacks (ratios 2.100 and 12.551 against margins 1.20 and 1.09), and ``benches/iso_latch_write.sp`` drives the cell from sg13g2_nor4_1 and sg13g2_nand4_1 in ngspice at -40 C with VDD at 1.08 V, at tt and ss and in 20 mismatch samples (spec rows iso_latch_write_cold and iso_latch_write_cold_mismatch). This covers cells only. The block check of di_iso_latch_x1 A driven by a NOR-type gate comes with ``dimrail block``, which is not built yet.
   * - 8
     - Signoff drives inputs at vdd unless told otherwise. With EN at 1.2 V the hv EN inverter of di_lsup_en_x1 sits at 2.71 V (ngspice, tt), so the logic check fails. di_lsdn_x1 characterised at 3.3 V but re-simulated at 1.2 V misses the 5% limit by far.
     - Medium
     - ``bias`` and ``levels`` in ``signoff/dimrail.toml`` are written from ``intent.toml`` by a script, and a test catches drift. Liberty gives input_signal_level VDDH on VDDH-domain inputs. vddh is a parameter of both locked corners.
     - ``char/signoff_cells.py`` writes signoff/cells.toml from the intents, and ``tests/test_signoff_cells.py`` fails when the committed file differs. Signoff logic and arcs pass on di_lsup_x1 with VDDH biased from the corner's vddh and Y judged at VDDH levels. The Liberty gives input_signal_level and output_signal_level on the pins of multi-supply cells. Signoff logic and arcs pass on di_lsdn_x1 with A driven from 0 V to the corner's vddh, from its levels in signoff/cells.toml, and its Liberty gives A input_signal_level VDDH. The EN input is not covered yet, because di_lsup_en_x1 is not built.
   * - 9
     - Kit cells break Dimrail. sg13g2_antennanp holds only diodes, an unknown class that gives exit 2. In tiehi and tielo a diode-connected NMOS leaves a net that seeds to no fixed point or floats. The kit LVS deck's default flat mode loses the block hierarchy, and 8 flip-flops would seed 2^16 loop states.
     - Medium
     - Diode classes never conduct, tap classes are wires that name well nets, and a diode-connected MOS conducts one way. Blocks are extracted with ``--run_mode=deep`` and a flat result is an error. Kit cells in a block are held to the published kit findings.
     - ``dimrail kit`` on all 84 cells exited 0 or 1 for every cell and 2 for none (Dimrail findings on sg13g2_stdcell). ``tests/test_dimrail_cli.py`` (test_kit_cell) extracts sg13g2_tiehi, sg13g2_tielo and sg13g2_antennanp with the kit's deck and finds the tie cells clean and the antenna cell checked without error. ``tests/test_block.py`` extracts the routed block with ``--run_mode=deep`` and finds every cell as a subcircuit (test_deep_extraction_keeps_cells), and refuses a flat netlist (test_flat_netlist_is_refused). ``dimrail block``, which is to report per-cell subcircuits, is not built yet.
   * - 10
     - The 35 um^2 area target for di_lsup_x1 does not close. x1 drive needs about 1.2 um of hv PMOS (72 uA per 0.30/0.45 um finger against 237 uA for the lv PMOS of buf_1). The island, its side bounds and the NWell of the lv inverter come to about 21 sites.
     - Medium
     - Budget 40 um^2 (21 sites) and goal 35 um^2. The estimate is in Dimrail architecture, section First size estimate.
     - Signoff figure di_lsup_x1.area_um2 as a goal of at most 40 um^2. The cell is 21 sites (38.102 um^2 in ``signoff run``). The 35 um^2 goal is not met, and the arithmetic is in the di_lsup_x1 datasheet.
   * - 11
     - CI on 2 cores. The figures in the plan give at least 56 min before faults, re-simulation, block extraction and ``dimrail kit``, which alone takes about 14 min.
     - Medium
     - Each step is budgeted at 2 cores (59 min in all) and 8 cores (20 min). ``dimrail kit`` leaves the gating run. Liberty is made at two corners and the cold points run through spec rows.
     - ``.ci/run`` prints the time of each step at every landing, for comparison with the budget table in Dimrail architecture, section Budgets.
   * - 12
     - di_lsdn_x1 with VDDH off and VDD on. A floats into the hv inverter on VDD, a static path that no declared mode shows.
     - Low
     - Down-shifters are declared not specified for that mode, and the datasheet says so. Dimrail shows the path when it is asked for that mode.
     - ``tests/test_dimrail_rules.py``: the case lsdn (an hv inverter on VDD with A in the VDDH domain, then an lv inverter) is clean in its normal mode and fires the static-path rule with VDDH at 0 V and A floating (test_lsdn_vddh_off). The same file checks di_lsdn_x1's own schematic: clean in its specified mode, and the static path through MP_in and MN_in when the mode vddh_off, which its intent marks not specified, is asked for by name (test_di_lsdn_x1_vddh_off). The di_lsdn_x1 datasheet, section Supply modes, says that the cell is not specified with VDDH off.
   * - 13
     - weak_pulldown shrunk only below the rule's margin may still flip in ngspice, so its fault entry on the flip bench catches nothing.
     - Low
     - The case shrinks the pull-downs below the ngspice failure width at ss_cold.
     - The patch ``tests/cases/faults/weak_pulldown.patch`` shrinks both pull-downs to 0.9 um, below the 1.148 um at which the flip fails at ss_cold in the Ratio margin study. The ``[[fault]]`` entry weak_pulldown_flip fails the spec row lsup_flip_cold, and weak_pulldown_ratio fails ``make dimrail`` with a ratio finding. ``tests/test_ratio_rule.py`` shows that the patched copy fires exactly the ratio rule (test_weak_pulldown_fires_ratio_only).
   * - 14
     - A kit cell facing across VSS has its substrate tap 0.15 um (Activ) and 0.18 um (pSD) past the line. An island at 0.31 um breaks NW.f and a ThickGateOx bottom at 0.40 um breaks TGO.b. The hv PMOS pSD (0.40 um around the gate) falls within pSD.b of the tap's pSD.
     - High
     - Island bottom at 0.39 um and ThickGateOx bottom at 0.43 um, which also meets TGO.e to the mirrored copy. The hv PMOS pSD is extended to the VSS line, where it merges with the facing pSD. P+ active runs from 0.70 to 1.28 um and hv NMOS active from 2.08 to 3.08 um.
     - ``tests/test_island.py``: the bounds of the installed kit equal those of the fix (test_bounds_of_installed_kit), and a TGO.b 10 nm wider than the kit's still leaves the oxide at 0.43 um while one 20 nm wider leaves no room (test_oxide_above_p_plus). Signoff abutment. ``tests/test_lsup_array.py`` with sg13g2_dlhq_1 facing the up-shifters across VSS, and with the up-shifters facing their own copies and each other at every offset and flip. The substrate tap cut below the island ends on the site grid, so two facing cuts overlap by whole sites or not at all (``tests/test_island.py``, test_tap_cut_on_grid). With the cut at the island ends, off the grid, the main deck finds Act.b in the mirrored pair eight sites apart (test_cut_at_island_edges_is_caught).

Drawing di_lsup_x1
------------------

The first layout of di_lsup_x1 met every bound of the island and still failed signoff abutment in three ways. None of them changes a bound of the plan. The fourth case is a gap in the kit's DRC decks that the array test found.

.. list-table::
   :header-rows: 1
   :widths: 4 32 7 28 29

   * - Case
     - Failing input
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - The cell's own VDD well covers only the core inverter, and it ends on the top edge at 1.25 um. A cell in the flipped row above may sit at any site offset, and sites are 0.48 um apart, so some neighbour's VDD well edge always lands less than NW.b (0.62 um) from it and leaves a notch.
     - Not graded
     - The template draws a full-width band of the core well along the top edge, from 3.39 um, where a flipped row above starts its own well. The hv N+ bound of 3.08 um already keeps NW.d1.dig to that line.
     - Signoff abutment. ``tests/test_layout_flow.py`` (test_narrow_core_well).
   * - 2
     - Facing up-shifters at a site offset put their VDDH Via2 stacks 0 to 0.2 um apart on the shared strap, which breaks M2.b and V2.b.
     - Not graded
     - Via2 stacks sit on site centres only. Mirroring keeps that lattice, so facing stacks either coincide or lie 0.48 um apart.
     - Signoff abutment, and the facing pairs of ``tests/test_lsup_array.py``.
   * - 3
     - Magic's hv PMOS generator draws ThickGateOx 0.10 um beyond the poly of a 0.30 um finger, at 0.42 um from the VSS line, so the copy mirrored across VSS is 0.84 um away (TGO.e needs 0.86 um).
     - Not graded
     - The generators' NWell and ThickGateOx are left out of hv devices, and one ThickGateOx region is drawn from the island bounds.
     - Signoff abutment. ``tests/test_layout_flow.py`` (test_device_skips_layers).
   * - 4
     - The kit's main DRC deck connects every well to every other through the transistor diffusion, so the VDDH island and a VDD well count as one net and only NW.b (0.62 um) applies between them. The maximal deck has no NW.b1. An NWell drawn 1.0 um under the island and touching a tap or a transistor was reported by neither deck, so a clean signoff drc or abutment does not show the 1.8 um of NW.b1.
     - Not graded
     - The array test measures every VDDH island against every other NWell directly, and fails if a well runs into an island. Signoff asks for a pending row to be removed while nothing fails under it, so the gap is recorded here and not in signoff/pending.
     - ``tests/test_lsup_array.py`` (test_island_to_other_wells, and test_island_spacing_plant with planted wells at 1.800 um, which passes, and 1.795 um, which is caught). The nearest well in the array is 1.800 um from an island. ``tests/test_block.py`` (test_islands_keep_their_spacing) makes the same measurement on the routed block.

Block levels, margins and isolation leakage
-------------------------------------------

Three more cases against the plan were found without simulation. Each was then run in the shortest simulation that shows it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 32 7 28 29

   * - Case
     - Failing input
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - The block check misses a 1.2 V driver on a 3.3 V input. A 1.2 V flip-flop driving EN of di_lsup_en_x1 leaves its hv EN inverter with both devices on (PMOS V_GS = 1.2 - 3.3 = -2.1 V, NMOS V_GS = 1.2 V). This is a continuous VDDH-to-VSS path, and the block rules as planned (lv gate on a VDDH net, undriven input, ratioed input) do not report it. A kit buffer that the flow inserts between a 3.3 V input port and A of di_lsdn has the same effect.
     - Not graded
     - The block rule gives every top-level port a domain. On every block net it compares the driver's supply with the level that each receiving pin requires, and a mismatch is a finding.
     - ``dimrail block``, which is not built yet (unbuilt:rule:block-levels in signoff/pending). An ngspice run of ``benches/studies/hv_inverter_low_input.sp`` at tt (hv 0.5/0.45 um devices, VDDH 3.3 V) draws 30.3 uA from VDDH with the input at 1.2 V and 0.15 pA with it at 3.3 V, and the output sits at 2.72 V. For the buffer case the first block keeps the flow's buffers off its 3.3 V ports, and ``tests/test_block.py`` (test_high_nets_reach_only_shifters) fails when rst_n_hv or y[3:0] reaches any pin but its port and its shifter. That test covers this block only, not the rule.
   * - 2
     - One ratio margin cannot serve both the DCVSL pair and the keeper. At sf_cold a 1.9 um pull-down has a ratio of 0.83, and the flip fails between 1.2 and 1.4 um (ratio about 0.52 to 0.61). A mismatch factor of 1.4 therefore gives a margin of at most 0.86, while a keeper write at ratio 0.9 can stop X short of the inverter's trip point and still pass. The write bench runs only at tt and ss, although fs_cold is hardest for writing a 1.
     - Not graded
     - Each fight type and write direction has a separate margin, taken from its ngspice failure boundary. The flip and write benches also run at sf_cold and fs_cold.
     - ``dimrail/data/margins.toml`` holds one margin for each fight type and direction (dcvsl.fall 0.65, keeper.rise 1.20, keeper.fall 1.09, restorer.fall 1.00, latch.fall 0.72), each from its own ngspice boundary and 30 mismatch samples (Ratio margin study). The flip bench runs as the spec row lsup_flip_cold at tt and ss, at -40 C with VDD at 1.08 V and VDDH at 3.6 V, with 20 mismatch samples at the same point, and the keeper write bench runs as iso_latch_write_cold at tt and ss with VDD at 1.08 V. In signoff the benches do not run at sf_cold and fs_cold (unbuilt:study:cold-benches in signoff/pending). The Ratio margin study runs the flip and the keeper writes there, and ``benches/studies/latch_write_processes.sp`` runs the keeper writes of the di_iso_latch_x1 schematic at sf and fs.
   * - 3
     - Isolation-cell leakage drawn through pin A is not counted. With ISO_N = 0 and A = 1, X is clamped to 0 and both off devices of the transmission gate leak from A through the clamp to VSS. A leakage figure taken from the VDD current leaves this out.
     - Not graded
     - Leakage in a state is the net power delivered by all sources, input pins included.
     - The bench ``benches/iso_standby.sp`` and the signoff spec rows iso_lo_standby_leakage and iso_hi_standby_leakage, which hold the all-sources leakage of every state of di_iso_lo_x1 and di_iso_hi_x1 at tt, A driven or left without a source, to at most 2x sg13g2_buf_1. The Liberty gives each isolation cell's isolated state once, with A left without a source, and the bench's own run of that state agrees with it to 0.01 pW.

You can see case 3 with ``signoff sim signoff/dimrail.toml iso_standby`` on the extracted di_iso_lo_x1. At tt the worst state is A = 1, ISO_N = 0 at 185.4 pW from all sources, of which 27.4% enters through A. Counted from VDD alone that state would give 134.7 pW, less than the 135.3 pW that A = 0, ISO_N = 0 draws (all of it from VDD), so a VDD-only count picks another state as the worst. The row is met against 220 pW (2x the 110.3 pW cell_leakage_power of sg13g2_buf_1 in the kit's typical Liberty).

The thick-oxide keeper and the length classes
---------------------------------------------

Two changes were worked through together: the keeper of di_iso_latch_x1 made of hv devices (0.3/0.45 um) on VDD, and a device's strength taken from a current per square at a set of length classes. Eight cases came out of it, and each was checked before anything was changed.

.. list-table::
   :header-rows: 1
   :widths: 4 32 7 28 29

   * - Case
     - Failing input
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - An hv keeper with its gate at 1.08 V may gain on the lv writer when hot, so the keeper fight could be worst at ss and 125 C, which the rule never judges. The DCVSL margin may not cover an hv device near threshold.
     - Medium
     - None needed. The hv keeper has a margin of its own (keeper.rise, set by an hv keeper sweep with 30 mismatch samples), and the fight is weaker hot: the model's ratio is 4.22 at ss and 125 C against 2.10 at fs_cold.
     - Ratio margin study, sections Mismatch and What was not run. ``signoff sim signoff/dimrail.toml iso_latch_write --corner ss --at temp=125 --at vdd=1.08`` writes in 0.738 ns.
   * - 2
     - The unit-current table may lack hv currents with the gate at VDD, so the keeper would be taken at a VDDH bias.
     - Medium
     - None needed. The table holds hv NMOS with the gate at VDD and hv PMOS with the gate at 0 V and the drain at half VDD, at every length class. A bias that is missing stops the fight's judgement.
     - ``tests/test_ratio_model.py`` (test_keeper_strength_follows_ngspice) measures both hv keepers at their bias. ``tests/test_ratio_rule.py`` (test_fight_without_margin, test_device_outside_classes_stops_rule) covers a fight that cannot be judged.
   * - 3
     - The hv keeper sits outside the layout bounds that were probed. Its ThickGateOx in the core cell must keep TGO spacing to the lv diffusion and to the neighbours' oxide, and NW.c1 and NW.d1 to the core well.
     - Medium
     - The oxide is placed from the kit's TGO.a and TGO.b, and the recipe refuses a layout where it comes within TGO.b of the lv diffusion. It stays 0.76 um from the bottom edge and 0.91 um from the top edge, past half of TGO.e. The cell stays at 14 sites.
     - The kit's DRC decks and LVS deck on the cell. Signoff drc, abutment and lvs, and the routed block, which holds the cell.
   * - 4
     - The reason for the change is not shown. If the models carry no gate current, the leakage runs cannot show a benefit.
     - Low
     - None needed. The models carry gate current, and the keeper options were compared per state on one deck.
     - ``benches/studies/latch_keeper.sp`` (640.5 pW for the lv keeper against 168.8 pW for the hv one, worst state at tt), and the spec row iso_latch_standby_leakage.
   * - 5
     - The domain rule could read an hv PMOS in the core well as a VDDH well and fire on the latch.
     - Low
     - None needed. The rule decides by the well's net. di_lsdn_x1 already has an hv PMOS on VDD in its core well.
     - ``make dimrail``: di_iso_latch_x1 and di_lsdn_x1 clean in every mode.
   * - 6
     - An extracted length may come back as 0.12999999 um, just outside the classes, and stop every check.
     - Medium
     - The range test allows a relative tolerance of 1e-9 at both ends, far below a database unit.
     - ``tests/test_ratio_rule.py`` (test_length_classes at the class ends, test_length_outside_classes just past each end).
   * - 7
     - A device outside the length classes stops the whole check, even one that takes part in no fight, so ``dimrail kit`` or a block could not run.
     - Medium
     - None needed. Only the devices of a fight's writer and holder paths are given a strength, and a device outside the classes makes that one fight unjudged, reported by name with exit status 2 after the other rules.
     - ``tests/test_ratio_rule.py`` (test_device_outside_classes_stops_rule). ``dimrail kit`` found no fight in any kit cell.
   * - 8
     - Nothing compares a length between two classes, or a holder's real width, with ngspice.
     - Low
     - Six keepers are measured at their own width and bias, three of them at lengths between classes.
     - ``tests/test_ratio_model.py`` (test_keeper_strength_follows_ngspice: within 5.2 % except the hv PMOS at 12.9 %), and the tables of the Ratio margin study, section Model against ngspice.

The x2 cells
------------

The plan first had di_lsup_x2 and di_lsdn_x2 as x1 with twice the output inverter. On the schematic neither is then faster than its x1 into 60 fF on the worse edge (``benches/studies/lsup_x2_outputs.sp`` and ``benches/studies/lsdn_x2_outputs.sp``), so the rows were changed: di_lsup_x2 doubles every device of x1 and di_lsdn_x2 doubles both inverters. Seven cases came out of the changed rows, and each was checked before anything was changed.

.. list-table::
   :header-rows: 1
   :widths: 4 32 7 28 29

   * - Case
     - Failing input
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Every leaking device is doubled, so an x2 cell would fail the budget of twice sg13g2_buf_1 wherever its x1 uses more than half of it.
     - Medium
     - None needed. The x2 cells are held to twice sg13g2_buf_2 (181.5 pW), the nearest kit buffer.
     - Spec rows lsup_x2_standby_leakage (110.1 pW) and lsdn_x2_standby_leakage (147.6 pW) at tt.
   * - 2
     - Nothing checks that an x2 cell is faster than its x1 into a heavy load, which is the reason for the change, so a later resize could lose it.
     - Low
     - A spec row for each x2 cell holds its delay into 60 fF to at most that of its x1 into the same load, at the worse edge.
     - ``benches/drive_x2.sp``, spec rows lsup_x2_gain (0.79) and lsdn_x2_gain (0.77) at tt, and ``tests/test_x2_benches.py`` (test_drive_bench_takes_worse_edge) for the bench's worse-edge pick in both orders.
   * - 3
     - Doubling each device as a second finger of the same total width would draw diffusion outside the island's bounds.
     - Low
     - None needed. Each finger has the width of the x1 device (1.9 um pull-downs, 0.3 um pair PMOS), so the finger widths and the ratio are those of x1.
     - Kit DRC on the cells and their arrays (``tests/test_lsup_array.py`` for di_lsup_x2), and ``make dimrail`` (ratio 0.896, as x1).
   * - 4
     - The plan gives no area figure for the larger x2 island, so the column width in the block is not planned.
     - Low
     - Area goals of x1 plus two sites are set for both cells. The block's VDDH stripes follow the longest strap on each line.
     - Goal rows in ``signoff run``, and signoff routed on the block with di_lsup_x2 in the column. Both goals are open, with their reasons in signoff/pending.
   * - 5
     - The input capacitance doubles, which the driver of A sees.
     - Low
     - None needed. The Liberty carries it, and each datasheet gives it beside x1 (13.1 fF against 6.9 fF for di_lsup_x2, 5.3 fF against 2.7 fF for di_lsdn_x2).
     - The Liberty views and the datasheets.
   * - 6
     - The flip of di_lsup_x2 is its own ratioed fight on its own layout, which x1's flip bench does not cover.
     - Low
     - The flip bench holds di_lsup_x2 beside di_lsup_x1 in the same rows.
     - Spec rows lsup_flip_cold (tt and ss) and lsup_flip_cold_mismatch (20 samples) with flip_ok of both cells.
   * - 7
     - The longer island cuts a longer stretch of the substrate tap, which may break the kit's latch-up spacing in facing copies.
     - Low
     - None needed. The kit's maximal deck holds the latch-up rules (LU.a to LU.d1) and is clean on facing copies of di_lsup_x2 at every offset and flip.
     - ``tests/test_lsup_array.py`` (test_facing_drc for di_lsup_x2, and test_mixed_facing_drc for di_lsup_x2 facing di_lsup_x1).

The block with a switchable core
--------------------------------

The block plan changed once the first routed block showed a single always-on VDD, under which the isolation cells protect nothing. The change puts the register bank on VDD_SW, a 1.2 V supply switched from VDD outside the block. Each case below was checked against the platform's power script and the installed OpenROAD before the plan was changed. The block that these cases govern is not built yet, so none of them is covered yet, and the row unbuilt:block:routed of signoff/pending stands for all five.

.. list-table::
   :header-rows: 1
   :widths: 4 32 7 28 29

   * - Case
     - Failing input
     - Severity
     - Fix or reason for none
     - Covered by
   * - 15
     - VDD and VDD_SW off with VDDH on. Every plain up shifter's A and A_N float into its hv pull-downs, a static VDDH-to-VSS path that Dimrail must report, so the block could not pass Dimrail in that mode.
     - High
     - VDD off with VDDH on is not a specified block mode. The supply order is stated (VDD up first, down last). di_lsup_en_x1 sits in the VDD_SW rows, where the bank_off mode is its own core_off mode.
     - Not built yet: ``dimrail block`` in the normal and bank_off modes, with the unspecified mode shown on request.
   * - 16
     - Dimrail's block check gives every kit cell the VDD domain, so an ISO_N or a plain shifter's A driven from a VDD_SW cell passes, although it floats into a powered gate in bank_off.
     - High
     - Each instance's supply is the net that its power pin reaches in the extraction. Outputs of unpowered instances float in a block mode, and every powered gate that they reach is reported except isolated inputs. ISO_N and EN must trace to a source that is powered in every mode that holds them.
     - Not built yet: block-level cases with ISO_N from the switched side and a plain shifter's A from the switched side.
   * - 17
     - The platform's global connection puts every VDD pin on VDD, so a bank flip-flop in the VDD_SW region would have its VDD pin on VDD under VDD_SW followpins, a short or an LVS mismatch.
     - High
     - The block's power script connects the region's VDD pins to VDD_SW first.
     - Not built yet: a test of the routed DEF that fails on any instance in the region whose VDD pin is on VDD, and signoff routed LVS.
   * - 18
     - VDD_SW on with VDD off. An isolation cell's A forward-biases the transmission-gate PMOS in its VDD well and back-powers VDD through every isolation cell.
     - Medium
     - VDD_SW is switched from VDD, so it never exceeds VDD, and the state is listed as illegal.
     - Not built yet: the block page and a transient bench of VDD_SW switching.
   * - 19
     - A probe of create_voltage_domain left six core rows of gap around the region and an odd row count, whose top edge lay on a VDD line. A smaller gap would share that rail between VDD and VDD_SW and merge their NWells.
     - Medium
     - The region holds an even number of rows with both edges on VSS lines. The sideways gap is NW.b1 plus the worst kit well overhang on each side. The shifter column faces always-on kit cells, never the bank.
     - Not built yet: signoff routed DRC and a test of the region's rows in the routed DEF.

When you change the architecture, work the change through concrete failing cases in the same way before you draw it, and add its cases here as a table of their own.
