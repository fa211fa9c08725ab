Dimrail findings on sg13g2_stdcell
==================================

Dimrail was run on every cell of the kit's sg13g2_stdcell library with ``dimrail kit --jobs 6``. The command extracts each cell from the kit's GDS with the kit's KLayout LVS deck and checks it with the kit default intent: VDD at 1.2 V, VSS at 0 V, and every signal pin in the VDD domain with the direction that the kit's LEF gives it. All five rules were run: domain, static path, floating, weak level and ratio.

The run checked 84 cells in 1 min 30 s on 6 workers. No cell made Dimrail stop with an error. It was repeated with ``dimrail kit --jobs 6`` after the netlist reader learned Magic's and the CDL's device calls and the evaluation began to keep fights that a write cannot end, and it gave the same findings in every cell (1 min 57 s on 6 workers, on a machine busy with other runs). It was run once more after the ratio rule began to take each device's strength from its length class, and again gave the same findings in every cell (1 min 5 s on 6 workers). 74 cells have no finding, 6 have findings, and 4 have no devices. The ratio rule found no fight in any kit cell. In sg13g2_dlhq_1, whose netlist was read as an example, the storage node is written through a clocked stage while the feedback stage is clocked off, so no write meets a holder that still conducts. The other latches and flip-flops were not read.

Findings
--------

Every finding is the floating rule on the output of a three-state cell while it is disabled.

.. list-table::
   :header-rows: 1

   * - cell
     - rule
     - state
     - net
     - assessment
   * - sg13g2_ebufn_2, sg13g2_ebufn_4, sg13g2_ebufn_8
     - floating
     - TE_B = 1, A = 0 and A = 1
     - Z
     - By design. TE_B high turns off both output stacks, and Z is left to the bus.
   * - sg13g2_einvn_2, sg13g2_einvn_4, sg13g2_einvn_8
     - floating
     - TE_B = 1, A = 0 and A = 1
     - Z
     - By design, as for sg13g2_ebufn.

The floating rule exempts an output that the intent declares three-state. The kit's LEF marks no pin as TRISTATE, so the kit default intent cannot declare it, and these six cells are reported. In a block, a disabled three-state output is a hazard only where no other driver or keeper holds the net, which the block check judges.

Pass devices
------------

The weak-level rule fires on no kit cell. The kit never passes a level through one device type alone into a gate. Where a cell passes a signal, it uses a full transmission gate, an NMOS and a PMOS between the same two nets:

.. list-table::
   :header-rows: 1

   * - cells
     - transmission gates between the CDL nets
   * - sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dfrbpq_1, sg13g2_dfrbpq_2
     - Db and net6, net4 and net5
   * - sg13g2_sdfrbp_1
     - Dbb and net6, net4 and net5
   * - sg13g2_sdfrbp_2, sg13g2_sdfrbpq_1, sg13g2_sdfrbpq_2
     - Dbbb and net6, net4 and net5
   * - sg13g2_sdfbbp_1
     - Db and DbbTG
   * - sg13g2_mux4_1
     - Xb and high, Xb and low
   * - sg13g2_slgcp_1
     - net1 and net6

In every state in which such a gate conducts, both of its devices are on, so the passed net reaches its source through a PMOS for a 1 and through an NMOS for a 0. The other storage and multiplexer cells (sg13g2_dlhq_1, sg13g2_dlhr_1, sg13g2_dllr_1, sg13g2_mux2_1 and the rest) use clocked inverters, whose output is pulled up through PMOS only and down through NMOS only. The transmission gates were found by listing, from the kit's CDL, every NMOS and PMOS pair that shares both diffusion nets, neither of them a supply. The rule's own run is what shows that no gate net of any kit cell gets a weak level in any state.

Cells with no devices
---------------------

sg13g2_fill_1, sg13g2_fill_2, sg13g2_fill_4 and sg13g2_fill_8 hold only their supply rails. The kit's deck writes an empty netlist for them, and Dimrail reports them as having nothing to check.

Cells without findings
----------------------

The remaining 74 cells have no finding in any input state. They include the cells that the rules have to treat with care:

.. list-table::
   :header-rows: 1

   * - cell
     - structure
     - how Dimrail treats it
   * - sg13g2_tiehi, sg13g2_tielo
     - a diode-connected MOS holds the first internal node at one rail
     - The MOS conducts one way, so the node is driven and never floats.
   * - sg13g2_antennanp
     - two antenna diodes on A
     - Diodes never conduct. A is an input and nothing else is checked.
   * - sg13g2_sighold
     - two weak inverters in a loop on the inout pin SH
     - SH and the internal node are seeded, and both stored states are consistent.
   * - sg13g2_decap_4, sg13g2_decap_8
     - MOS capacitors with both diffusions on the gate's opposite rail
     - The channels conduct, but between sources at one voltage, so no path is reported.
   * - latches and flip-flops (sg13g2_dlhq_1 to sg13g2_sdfbbp_1)
     - feedback loops
     - A small set of loop nets is seeded with both levels, and only consistent fixed points are kept.

The 74 cells without findings are: sg13g2_a21o_1, sg13g2_a21o_2, sg13g2_a21oi_1, sg13g2_a21oi_2, sg13g2_a221oi_1, sg13g2_a22oi_1, sg13g2_and2_1, sg13g2_and2_2, sg13g2_and3_1, sg13g2_and3_2, sg13g2_and4_1, sg13g2_and4_2, sg13g2_antennanp, sg13g2_buf_1, sg13g2_buf_16, sg13g2_buf_2, sg13g2_buf_4, sg13g2_buf_8, sg13g2_decap_4, sg13g2_decap_8, sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dfrbpq_1, sg13g2_dfrbpq_2, sg13g2_dlhq_1, sg13g2_dlhr_1, sg13g2_dlhrq_1, sg13g2_dllr_1, sg13g2_dllrq_1, sg13g2_dlygate4sd1_1, sg13g2_dlygate4sd2_1, sg13g2_dlygate4sd3_1, sg13g2_inv_1, sg13g2_inv_16, sg13g2_inv_2, sg13g2_inv_4, sg13g2_inv_8, sg13g2_lgcp_1, sg13g2_mux2_1, sg13g2_mux2_2, sg13g2_mux4_1, sg13g2_nand2_1, sg13g2_nand2_2, sg13g2_nand2b_1, sg13g2_nand2b_2, sg13g2_nand3_1, sg13g2_nand3b_1, sg13g2_nand4_1, sg13g2_nor2_1, sg13g2_nor2_2, sg13g2_nor2b_1, sg13g2_nor2b_2, sg13g2_nor3_1, sg13g2_nor3_2, sg13g2_nor4_1, sg13g2_nor4_2, sg13g2_o21ai_1, sg13g2_or2_1, sg13g2_or2_2, sg13g2_or3_1, sg13g2_or3_2, sg13g2_or4_1, sg13g2_or4_2, sg13g2_sdfbbp_1, sg13g2_sdfrbp_1, sg13g2_sdfrbp_2, sg13g2_sdfrbpq_1, sg13g2_sdfrbpq_2, sg13g2_sighold, sg13g2_slgcp_1, sg13g2_tiehi, sg13g2_tielo, sg13g2_xnor2_1 and sg13g2_xor2_1.
