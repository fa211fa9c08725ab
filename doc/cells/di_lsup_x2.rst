di_lsup_x2
==========

di_lsup_x2 is the second drive of di_lsup_x1. It shifts a signal from the 1.2 V core supply (VDD) up to the 3.3 V I/O supply (VDDH). Use it for 3.3 V nets with a heavy load, such as a port or a long wire. You can abut it to the kit's cells and to the other di\_ cells as you would di_lsup_x1, and it takes VDDH on the same Metal3 strap over the VSS rail.

.. list-table:: Pins
   :header-rows: 1

   * - pin
     - direction
     - domain
     - function
   * - A
     - input
     - VDD
     - data from the core
   * - Y
     - output
     - VDDH
     - Y = A
   * - VDD, VSS
     - supply
     -
     - 1.2 V core supply and ground, Metal1 rails
   * - VDDH
     - supply
     -
     - 3.3 V supply, Metal3 strap centred on the VSS rail line

Circuit
-------

The circuit is that of di_lsup_x1 with every device doubled as a second finger. The core inverter makes A_N. The hv pull-downs MN_x0 and MN_x1 (gate A) and MN_xb0 and MN_xb1 (gate A_N) write the cross-coupled hv PMOS pairs on VDDH, and the hv output inverter drives Y from X.

.. list-table:: Devices
   :header-rows: 1

   * - device
     - type
     - W/L (um), per finger
   * - MN_inv0, MN_inv1 and MP_inv0, MP_inv1
     - sg13_lv_nmos, sg13_lv_pmos
     - 0.50/0.13, 0.75/0.13
   * - MN_x0, MN_x1 and MN_xb0, MN_xb1
     - sg13_hv_nmos
     - 1.90/0.45
   * - MP_x0, MP_x1 and MP_xb0, MP_xb1
     - sg13_hv_pmos
     - 0.30/0.45
   * - MP_out0 to MP_out3 and MN_out0, MN_out1
     - sg13_hv_pmos, sg13_hv_nmos
     - 0.58/0.45, 1.00/0.45

The pull-downs and the cross-coupled PMOS keep the ratio of di_lsup_x1, so the flip is the same ratioed fight. ``make dimrail`` judges it at a ratio of 0.896 at sf_cold against the dcvsl.fall margin of 0.65, as for x1. The flip bench ``benches/lsup_flip.sp`` holds di_lsup_x2 beside di_lsup_x1, with 20 fF on its Y. It runs in the spec rows lsup_flip_cold (tt and ss at -40 C, VDD 1.08 V, VDDH 3.6 V) and lsup_flip_cold_mismatch (20 samples at tt). You can rerun the table below with ``signoff sim signoff/dimrail.toml lsup_flip --corner tt`` and ``--corner ss``.

.. list-table:: Flip of di_lsup_x2 at the points of lsup_flip_cold
   :header-rows: 1

   * - corner
     - rising (ns)
     - falling (ns)
   * - tt
     - 0.709
     - 0.649
   * - ss
     - 1.055
     - 0.962

Layout
------

The floorplan is that of di_lsup_x1, drawn by the same builder (``layout/lsup.py``) with finger counts. The core inverter sits at the left edge in its own VDD well, and the pull-downs stand on either side of the VDDH island. The PMOS strip of the island holds two cross-coupled fingers at each end and the four output fingers between them. The bounds of the island come from the kit's worst-case wells, as in x1. The strip ends on a VDDH source, so the N+ tap of the island abuts that source instead of standing beside it. That saves 0.13 um and keeps the cell at 32 sites. The VDDH strap runs across the whole cell on the VSS line, with its Via2 stacks on site centres.

The cell is 32 sites wide, 15.36 um by 3.78 um or 58.061 um^2 (figure di_lsup_x2.area_um2 of ``signoff run``). The goal of di_lsup_x1 plus two sites (23 sites, 41.731 um^2) is not met and stands in signoff/pending. Every width across the cell is set by a rule:

- the island edge, by NW.b1 to the core well and by NW.c1.dig
- the strip, by the contacted hv gate pitch of its eight gates
- the right pull-down and the oxide, by NW.d1.dig, TGO.a and the 0.43 um that the oxide keeps from the cell edge

``tests/test_lsup_array.py`` runs the kit's DRC decks, main and maximal, on the cell alone and on arrays of the cell between sg13g2_slgcp_1 cells over sg13g2_dlhq_1 at every offset and flip. It also runs them on the cell facing a copy of itself across VSS and VDD at every site offset and flip, with and without fill. Both decks are clean on all of these. In the same file, test_mixed_facing_drc finds the same decks clean on the cell facing di_lsup_x1 across VSS and VDD at every site offset and flip, with and without fill. Of two pairs that are mirror images of each other, that test places one.

Timing and leakage
------------------

The Liberty and Verilog views come from the project's ngspice runs on the netlist that ``signoff extract`` writes, as for di_lsup_x1, with the same level-shifter attributes. A loads its driver with 13.1 fF at tt, twice the 6.9 fF of x1.

.. list-table:: At an input slew of 0.08 ns (python -m char.datasheet, and with --load 0.06)
   :header-rows: 1

   * - corner
     - cell
     - into 15 fF, rise (ps)
     - fall (ps)
     - into 60 fF, rise (ps)
     - fall (ps)
     - worst leakage (pW)
     - worst state
     - area (um^2)
   * - tt
     - di_lsup_x2
     - 390.3
     - 458.9
     - 534.8
     - 557.2
     - 110.1
     - A
     - 58.061
   * - tt
     - di_lsup_x1
     - 455.7
     - 536.1
     - 745.5
     - 702.9
     - 55.1
     - A
     - 38.102
   * - tt
     - sg13g2_buf_2
     - 107.2
     - 108.7
     - 175.0
     - 167.0
     - 202.6
     - !A&!X
     - 9.072
   * - ss
     - di_lsup_x2
     - 949.2
     - 943.9
     - 1180.0
     - 1092.8
     - 838.3
     - A
     - 58.061
   * - ss
     - di_lsup_x1
     - 1092.1
     - 1099.6
     - 1544.9
     - 1348.3
     - 419.7
     - A
     - 38.102
   * - ss
     - sg13g2_buf_2
     - 152.5
     - 153.3
     - 257.4
     - 247.5
     - 1067.1
     - !A&!X
     - 9.072

The figures into 60 fF are read from the Liberty tables between their 40 fF and 100 fF points. sg13g2_buf_2 is a 1.2 V buffer and cannot drive a 3.3 V net. It is listed as the kit's cell of the same drive.

The ss Liberty holds at VDD 1.08 V, VDDH 3.0 V and 125 C only. Because the cell is slower at a higher VDDH, this Liberty does not bound its delay when VDDH is above 3.0 V, as it is at its nominal 3.3 V.

Leakage in each state is the power from every source, VDDH and A included. ``benches/lsup_standby.sp`` on the extracted netlist gives the figures below (``signoff sim signoff/dimrail.toml lsup_standby --corner tt``), the same as the Liberty. Both states leak twice what x1 leaks, as every device is doubled. The spec row lsup_x2_standby_leakage holds the worst state at tt to twice the 181.5 pW of sg13g2_buf_2 in the kit's typical Liberty.

.. list-table:: Leakage at tt, all sources
   :header-rows: 1

   * - A
     - leakage (pW)
   * - 0
     - 49.6
   * - 1
     - 110.1

Drive
-----

The drive target is that di_lsup_x2 into four times the load of di_lsup_x1 (60 fF against 15 fF) switches no slower than di_lsup_x1 does into its own. ``benches/drive_x2.sp`` times it on the extracted netlists in the spec row lsup_x2_drive at tt. It drives A of both cells from one ideal voltage source, with no driving cell, and times A at half VDD to Y at half VDDH. Each edge of A is a linear ramp between 0 V and VDD that takes 80 ps from end to end, rising at 1 ns and falling at 11.08 ns. Its slew from 20 % to 80 %, the measure of the Liberty files, is 48 ps, so it is faster than the input slew of the tables under Timing and leakage. You get the table below from ``signoff sim signoff/dimrail.toml drive_x2 --corner tt``.

.. list-table:: Drive at tt, extracted netlists
   :header-rows: 1

   * - cell
     - load (fF)
     - rise (ps)
     - fall (ps)
   * - di_lsup_x1
     - 15
     - 440.9
     - 526.0
   * - di_lsup_x2
     - 60
     - 518.3
     - 550.0
   * - di_lsup_x1
     - 60
     - 729.6
     - 695.1

**The target is not met.** The worse edge is the rise, 1.18 times the x1 figure, and the row stands in signoff/pending. Into the same 60 fF, di_lsup_x2 is faster than di_lsup_x1 on both edges, by 0.79 times on the worse one (falling), and the spec row lsup_x2_gain holds it to at most 1. Most of the delay is in the DCVSL core, whose 0.3 um PMOS must charge X and the gate of the output inverter whatever the drive.

The study deck ``benches/studies/lsup_x2_outputs.sp`` compares other output stages on the schematic at tt, with the same edge and loads. The last column is the worse edge over the same edge of di_lsup_x1 into 15 fF, as in the spec row. The di_lsup_x1 and di_lsup_x2 of the deck are the schematics of the cells, whose delays differ from the extracted ones above. Their rows equal those of ``signoff sim signoff/dimrail.toml drive_x2 --schematic --corner tt``. None of the options meets the target, and di_lsup_x2 comes closest.

.. list-table:: Output options at tt, schematic
   :header-rows: 1

   * - option
     - load (fF)
     - rise (ps)
     - fall (ps)
     - worse edge over x1
   * - di_lsup_x1
     - 15
     - 437.7
     - 499.4
     - 1.00
   * - di_lsup_x1
     - 60
     - 726.4
     - 668.3
     - 1.66
   * - di_lsup_x1 with twice its output inverter
     - 60
     - 684.4
     - 708.7
     - 1.56
   * - di_lsup_x2
     - 60
     - 532.1
     - 563.0
     - 1.22
   * - x2 core, four times the x1 output inverter
     - 60
     - 591.5
     - 633.4
     - 1.35
   * - x2 core, X unloaded, output from XB through an x1 output inverter into four times that
     - 60
     - 547.1
     - 541.3
     - 1.25

The first option doubled only the output inverter. The cross-coupled PMOS of x1 must then charge twice the gate load on X, and on the schematic that option is slower than di_lsup_x1 into 60 fF on the falling edge. Doubling the whole circuit makes the cell faster than x1 into that load on both edges. No layout of the first option is kept in the repository, so its area is not given here.

Supply modes
------------

Like x1, the cell is not specified with VDD off.
