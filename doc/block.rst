Two-domain block
================

dimrail_block is a small block that proves the row cells in a real place-and-route run. A 1.2 V bank of four sg13g2_dfrbp_1 flip-flops drives four isolation cells, and their outputs go through up shifters to 3.3 V output ports. The reset of the bank and ISO_N enter from 3.3 V input ports through down shifters. One isolation latch keeps a bit of the bank on a 1.2 V output port while isolation is asserted. The block uses every row cell that the library has so far.

.. list-table:: Cells
   :header-rows: 1

   * - cell
     - count
     - use
   * - sg13g2_dfrbp_1
     - 4
     - the register bank
   * - di_iso_lo_x1
     - 3
     - isolation of the three bits other than bit 3
   * - di_iso_hi_x1
     - 1
     - isolation of bit 3, which feeds an active-low output whose safe value is 1
   * - di_lsup_x1
     - 3
     - up shifters to the three other outputs
   * - di_lsup_x2
     - 1
     - up shifter to y[3], the output with the larger load
   * - di_lsdn_x2
     - 1
     - down shifter for the reset of the bank, driving the four reset pins
   * - di_lsdn_x1
     - 1
     - down shifter for ISO_N, from a second 3.3 V input port
   * - di_iso_latch_x1
     - 1
     - keeps the last valid bit 0 of the bank on a 1.2 V output port while isolation is asserted

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - domain
     - function
   * - clk
     - input
     - VDD
     - clock of the bank
   * - rst_n_hv
     - input
     - VDDH
     - asynchronous reset of the bank at 3.3 V, through di_lsdn_x2
   * - d[3:0]
     - input
     - VDD
     - data into the bank
   * - iso_n_hv
     - input
     - VDDH
     - isolation enable at 3.3 V, asserted low, through di_lsdn_x1
   * - y[3:0]
     - output
     - VDDH
     - the bank's outputs at 3.3 V, y[3] active low, held at 1 by di_iso_hi_x1 while isolated, with a 40 fF load through di_lsup_x2
   * - kept
     - output
     - VDD
     - bit 0 of the bank, held by di_iso_latch_x1 while iso_n_hv is low
   * - VDD, VSS
     - supply
     -
     - the kit's power grid on TopMetal1 and TopMetal2
   * - VDDH
     - supply
     -
     - Metal4 pin at the top edge of the die

Building the block
------------------

``make block`` runs OpenROAD-flow-scripts on the kit's ihp-sg13g2 platform with block/config.mk. The flow reads the committed LEF and Liberty views of the di\_ cells and the GDS that ``make`` has just built, so the block always uses the cells as drawn. You will find the results in build/block.

The constraints in block/dimrail_block.sdc give clk a 10 ns period and time every port against it. The isolation latch hold_0 is clocked by a second 10 ns clock, iso_n, defined at its own ISO_N pin. Its data from the bank is therefore timed against the falling edge, while the isolation cells keep ISO_N as data. y[3] carries a set_load of 40 fF, four times that of the other outputs. OpenSTA on the routed netlist then finds no unclocked latch pin and no unconstrained endpoint (``tests/test_block.py``, test_latch_is_timed).

The flow must not put a kit buffer on a 3.3 V port, because the thin gates of the buffer would sit on VDDH. block/config.mk sets DONT_BUFFER_PORTS, and ``block/place_shifters.tcl`` marks the nets y[3:0], rst_n_hv and iso_n_hv don't-touch against timing repair. An earlier run without these put sg13g2_buf_1 cells on the 3.3 V ports. ``tests/test_block.py`` reads the routed DEF and fails when a 3.3 V net reaches any pin but its port and its shifter.

Floorplan
---------

The die is 130 um square with the core from (20.16, 22.68) to (109.92, 109.62) um, inside the kit's power ring. ``block/place_shifters.tcl`` places the shifter column at 84 sites from the left edge of the core, clear of the kit's VSS stripes on TopMetal1, and holds it there.

.. list-table:: Shifter column
   :header-rows: 1

   * - instance
     - row
     - orientation
     - faces across its VSS line
   * - shift_1
     - ROW_7
     - flipped
     - shift_0
   * - shift_0
     - ROW_8
     - upright
     - shift_1
   * - bank_0 (sg13g2_dfrbp_1)
     - ROW_11
     - flipped
     - shift_2
   * - shift_2
     - ROW_12
     - upright
     - bank_0
   * - shift_3 (di_lsup_x2)
     - ROW_16
     - upright
     - whatever the placer puts below it

The left edge of the column is at 60.48 um. di_lsup_x1 ends 10.08 um to its right and di_lsup_x2 15.36 um, past the kit's VDD stripe at 71.56 um, which drops no stack on a VSS line. The placer places the remaining cells. The design review asked the block to show two shifters facing each other across VSS, and a shifter facing a kit flip-flop. The placements in the table show both.

VDDH supply
-----------

``block/vddh.tcl`` runs after the kit's power grid and writes the VDDH grid as special wires through OpenDB. A Metal3 stripe covers each VSS line that carries a shifter strap. It runs from the left edge of the column to the right end of the longest strap on that line, since di_lsup_x2 is wider than di_lsup_x1. A Metal4 riser, 1 um wide, runs up the middle of the span that every strap covers. It joins each stripe with two Via3 cuts and leaves the die at its top edge as the VDDH pin.

The stripes stay inside the column because no VSS via stack from Metal1 to TopMetal1 can pass a strap. The kit's grid drops VSS stacks only where its VSS stripes on TopMetal1 (at x = 33.76 um and 109.36 um in this block) cross a VSS line, and both lie outside the column. The VDD stripe of the grid (see Floorplan) runs along the right edge of the column, but drops its stacks on VDD lines only, which carry no strap.

Results
-------

The figures come from ``make block`` and ``signoff run signoff/dimrail.toml --only routed`` on this machine.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - signoff routed, uses
     - di_iso_hi_x1, di_iso_latch_x1, di_iso_lo_x1, di_lsdn_x1, di_lsdn_x2, di_lsup_x1 and di_lsup_x2 are used as now drawn
   * - signoff routed, DRC
     - no violation in the kit's KLayout deck
   * - signoff routed, LVS
     - 283 devices match
   * - VDDH islands against other wells
     - 4 islands of di_lsup_x1 and di_lsup_x2, none closer than NW.b1 (1.8 um) to another well (``tests/test_block.py``)
   * - kit LVS deck, deep extraction
     - every cell stays a subcircuit: 3 di_lsup_x1, 1 di_lsup_x2, 3 di_iso_lo_x1, 1 di_iso_hi_x1, 1 di_lsdn_x1, 1 di_lsdn_x2, 1 di_iso_latch_x1, 4 sg13g2_dfrbp_1 and the buffers that the flow inserts (``tests/test_block.py``)
   * - 3.3 V nets
     - y[3:0], rst_n_hv and iso_n_hv each join their port to one shifter pin and nothing else (``tests/test_block.py``)

The routed check took 14 seconds. Signoff notes that its routed check does not check the timing, antennas and density of the block. The kit's DRC deck cannot see the spacing between a VDDH island and a VDD well that the table gives (see the Design review page), which is why the test measures it.

**Dimrail on the merged GDS is not run yet.** It waits for ``dimrail block``, which is listed in signoff/pending.
