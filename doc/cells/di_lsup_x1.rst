di_lsup_x1
==========

di_lsup_x1 shifts a signal from the 1.2 V core supply (VDD) up to the 3.3 V I/O supply (VDDH). It is a row cell of sg13g2_stdcell height, and you can abut it to the kit's cells on both sides and across both rails. VDDH reaches the cell on its own Metal3 strap over the VSS rail, so the cell needs no third rail. For a 3.3 V net with a heavy load, use di_lsup_x2, the second drive of this cell.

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

A core inverter makes A_N. Two hv NMOS pull-downs, MN_x gated by A and MN_xb gated by A_N, write the cross-coupled hv PMOS pair MP_x and MP_xb on VDDH. The hv inverter MP_out0, MP_out1 and MN_out drives Y from X. With A high, MN_x pulls X low against MP_x, MP_xb turns on and Y rises to VDDH.

The pull-downs must overpower the PMOS that holds the old state, so the flip is a ratioed fight. Its hardest point is cold, with VDD low and VDDH high. The ratio rule and the flip bench judge that fight (see Flip at the cold point).

.. list-table:: Devices
   :header-rows: 1

   * - device
     - type
     - W/L (um)
   * - MN_inv, MP_inv
     - sg13_lv_nmos, sg13_lv_pmos
     - 0.50/0.13, 0.75/0.13
   * - MN_x, MN_xb
     - sg13_hv_nmos
     - 1.90/0.45 each
   * - MP_x, MP_xb
     - sg13_hv_pmos
     - 0.30/0.45 each
   * - MP_out0, MP_out1
     - sg13_hv_pmos
     - 0.58/0.45 each
   * - MN_out
     - sg13_hv_nmos
     - 1.00/0.45

Layout
------

The hv PMOS sit in an NWell island tied to VDDH, in the lower half of the cell next to the VSS rail. A cell flipped below shares the VSS rail and the Metal3 strap, so the two facing islands are one net and need only the same-net NWell space. ``layout/island.py`` computes every bound of the island at build time. It works from the worst-case kit wells that ``layout/kit_bounds.py`` measures over all sg13g2_stdcell cells, and from the rule values of the kit's DRC decks. If a kit change leaves the island no room, the recipe refuses to build.

.. list-table:: Island bounds with the installed kit
   :header-rows: 1

   * - bound
     - value (um)
     - set by
   * - island bottom
     - 0.39
     - a facing kit substrate tap at 0.15 um plus NW.f
   * - island top
     - 1.59
     - the flipped row above, whose NWell reaches down to 3.39 um, less NW.b1
   * - island sides
     - at least 2.10 from each cell edge
     - a side neighbour's NWell 0.30 um into the cell from 1.615 um, NW.b1 corner to corner
   * - hv P+ Activ
     - 0.70 to 1.28
     - NW.c1.dig inside the island
   * - ThickGateOx
     - 0.43 to 3.35
     - TGO.b to the facing tap and TGO.e to the mirrored copy, at both edges
   * - hv N+ Activ above the island
     - 2.08 to 3.08
     - pSD.i1 and pSD.j1 from the P+ band, NW.d1.dig to the row above

The island carries DigiBnd, as every di\_ cell does. The thick-oxide NWell rules inside it (NW.c1.dig, NW.d1.dig, NW.e1.dig) are what let an hv PMOS fit the row at all. An N+ tie to VDDH beside the PMOS strip taps the island. The substrate tap under VSS is cut where the island sits. The PMOS pSD runs down to the VSS line, where it merges with the pSD of a facing tap.

The cell's own VDD well holds only the core inverter PMOS at the left edge, with a full-width band along the top edge. The band starts at the height that a flipped row above draws its NWell down to anyway (see the island top above). Without the band, the end of a narrow well on the top edge would leave a notch of less than NW.b (0.62 um) against some neighbour above, because sites are only 0.48 um apart.

The VDDH strap is a Metal3 bar as wide as the VSS rail and centred on it. It reaches the island through Via2 and Metal2. The Via2 stacks sit on site centres only, so those of a facing cell at any site offset either coincide with them or clear V2.b.

.. list-table:: Floorplan (x, um)
   :header-rows: 1

   * - region
     - from
     - to
   * - core inverter and its VDD well
     - 0
     - 1.25
   * - MN_x
     - 1.56
     - 2.69
   * - VDDH island (PMOS strip and tie)
     - 3.045
     - 7.785
   * - MN_xb
     - 8.095
     - 9.225
   * - ThickGateOx edge
     - 1.29
     - 9.495

The core well and NW.b1 fix the left edge of the island, and the island holds four contacted hv gates and its tie, 4.74 um in all. The right pull-down and the thick-oxide edge end where the floorplan shows, and the oxide must stay 0.43 um inside the cell edge to clear a mirrored neighbour (TGO.e). The cell therefore needs at least 9.925 um, which rounds up to 21 sites. It is 10.08 um by 3.78 um, or 38.102 um^2 (figure di_lsup_x1.area_um2 of ``signoff run``), within the budget of 40 um^2. The goal of 35 um^2 is not met. The goal would need 19 sites (9.12 um).

Timing and leakage
------------------

The Liberty files views/lib/tt/dimrail_tt.lib and views/lib/ss/dimrail_ss.lib come from the project's ngspice runs on the netlist that ``signoff extract`` writes (``make lib``), with 5 input slews by 5 loads. A is driven at VDD and Y is measured at VDDH. The Liberty marks the cell as a low-to-high level shifter for inputs from 1.08 V to 1.32 V and outputs from 2.97 V to 3.63 V. The Verilog model views/verilog/di_lsup_x1.v takes its specify delays from the tt tables at an input slew of 0.08 ns and a load of 5 fF. Leakage in each state is the power from every source, A included.

.. list-table:: At an input slew of 0.08 ns into 15 fF (python -m char.datasheet)
   :header-rows: 1

   * - corner
     - rise (ps)
     - fall (ps)
     - mean leakage (pW)
     - worst leakage (pW)
     - worst state
   * - tt (1.2 V, 3.3 V, 25 C)
     - 455.7
     - 536.1
     - 39.9
     - 55.1
     - A
   * - ss (1.08 V, 3.0 V, 125 C)
     - 1092.1
     - 1099.6
     - 324.6
     - 419.7
     - A

The ss Liberty holds at VDD 1.08 V, VDDH 3.0 V and 125 C only. Because the cell is slower at a higher VDDH, this Liberty does not bound its delay when VDDH is above 3.0 V, as it is at its nominal 3.3 V.

The worst state at tt (A = 1) leaks half of the 110.3 pW that the kit's typical Liberty gives sg13g2_buf_1. In the A = 0 state (24.8 pW), 6.5% of the power comes from VDDH. ``tests/test_characterize.py`` compares that share with a separate ngspice deck.

Comparison with sg13g2_LevelUp
------------------------------

The kit's own level shifter, sg13g2_LevelUp in its I/O library, has the same DCVSL core. Its input inverter is 2.75/4.75 um and its output inverter 1.9/3.9 um. It is not a row cell. The two study decks below drive each cell with a 50 ps edge into the load of the table at tt. di_lsup_x1 is simulated from its extracted netlist and sg13g2_LevelUp from the kit's schematic netlist.

.. list-table:: Delay A to Y into 10 fF at tt
   :header-rows: 1

   * - cell
     - netlist
     - rise (ps)
     - fall (ps)
     - deck
   * - di_lsup_x1
     - extracted
     - 399.6
     - 495.6
     - benches/studies/lsup_switching.sp
   * - sg13g2_LevelUp
     - kit schematic
     - 538
     - 628
     - benches/studies/levelup_switching.sp

The rising delay meets the goal of 400 ps, by 0.4 ps once the Y pin carries its bar for the Metal2 tracks (see the Pin access page). It also meets the budget of 530 ps. The large output inverter of sg13g2_LevelUp loads its DCVSL node. That makes it slower into a small load, although it drives a large one far better.

Flip at the cold point
----------------------

The flip bench ``benches/lsup_flip.sp`` runs in ``signoff run`` as two spec rows at -40 C with VDD at 1.08 V and VDDH at 3.6 V. The row lsup_flip_cold runs it at tt and ss. The row lsup_flip_cold_mismatch runs it with 20 mismatch samples at tt at the same point. The ratio rule judges the same fight from the netlist, against the dcvsl.fall margin of the Ratio margin study. The sf and fs corners at the cold point run only in that study, which signoff/pending lists.

Supply modes
------------

The cell is not specified with VDD off. A and A_N then float into the gates of the pull-downs, which can turn both on together. If the core may be switched off, use di_lsup_en_x1 instead.
