di_iso_latch_x1
===============

di_iso_latch_x1 is an isolation latch. While ISO_N is high it is transparent and Y follows A. When ISO_N falls it keeps the last A on Y for as long as isolation is asserted, and A may then float. Use it where a signal leaves a domain that may be switched off and the receiving logic must see the last valid value, not a fixed level.

.. list-table:: Pins
   :header-rows: 1

   * - pin
     - direction
     - domain
     - function
   * - A
     - input
     - VDD
     - data from the domain that may be off
   * - ISO_N
     - input
     - VDD
     - latch enable, transparent while high; isolation is asserted low
   * - Y
     - output
     - VDD
     - A while ISO_N = 1, else the last A
   * - VDD, VSS
     - supply
     -
     - 1.2 V core supply and ground

Circuit
-------

An inverter makes ISO from ISO_N. A transmission gate (MN_pass gated by ISO_N, MP_pass gated by ISO) passes A to the storage node X while ISO_N is high. The forward inverter drives XB from X, and a weak keeper inverter drives X back from XB, so X holds its level once the transmission gate turns off. The output inverter drives Y from XB. As in di_iso_lo_x1, A reaches only the diffusion of the transmission gate, never a gate, so a floating A cannot turn any device on.

.. list-table:: Devices
   :header-rows: 1

   * - device
     - type
     - W/L (um)
   * - MN_iso, MP_iso
     - sg13_lv_nmos, sg13_lv_pmos
     - 0.50/0.13, 0.75/0.13
   * - MN_pass, MP_pass
     - sg13_lv_nmos, sg13_lv_pmos
     - 0.50/0.13, 0.75/0.13
   * - MN_fwd, MP_fwd
     - sg13_lv_nmos, sg13_lv_pmos
     - 0.50/0.13, 0.75/0.13
   * - MN_keep, MP_keep
     - sg13_lv_nmos, sg13_lv_pmos
     - 0.30/2.00, 0.60/0.50
   * - MN_out, MP_out
     - sg13_lv_nmos, sg13_lv_pmos
     - 0.74/0.13, 1.00/0.13

Keeper
------

Every write into X is a fight between the driver of A, seen through the transmission gate, and the keeper device that still holds the old level. The weakest x1 drivers of sg13g2_stdcell set the sizes: sg13g2_nor4_1 pulls up through four series PMOS against MN_keep, and sg13g2_nand4_1 pulls down through four series NMOS against MP_keep. The keeper lengths come from the ngspice boundaries of the Ratio margin study, where a 0.3 um keeper NMOS stops a rising write below 1.547 um at fs_cold and a 0.6 um keeper PMOS stops a falling write below 0.371 um at ss_cold. The three-sigma mismatch boundaries there are 1.670 um and 0.427 um. The drawn keepers are longer than both.

.. list-table:: Keeper writes in ``dimrail check`` (ratio rule)
   :header-rows: 1

   * - write
     - holder
     - ratio
     - worst point
     - margin
   * - rising, from sg13g2_nor4_1
     - MN_keep
     - 5.173
     - fs_cold
     - 4.44
   * - falling, from sg13g2_nand4_1
     - MP_keep
     - 1.517
     - sf_cold
     - 1.30

The same figures come from the extracted layout (``make dimrail``) and from the schematic. The write bench ``benches/iso_latch_write.sp`` drives the cell from the two kit cells themselves, at -40 C, and requires Y to have switched within 20 ns. ``signoff run`` holds it in the spec rows iso_latch_write_cold (tt and ss) and iso_latch_write_cold_mismatch (20 mismatch samples at tt). On the extracted netlist, from ``signoff sim signoff/dimrail.toml iso_latch_write --at temp=-40``:

.. list-table:: Write from the kit driver's input to Y at -40 C
   :header-rows: 1

   * - corner
     - rising write (ns)
     - falling write (ns)
   * - tt (1.2 V)
     - 0.756
     - 0.527
   * - ss (1.08 V)
     - 1.631
     - 1.114
   * - tt, 20 mismatch samples
     - 0.726 to 0.795
     - 0.504 to 0.548

The sf_cold and fs_cold points of the ratio rule are not locked corners of ``signoff``, so the bench does not run there. The ratio rule judges them.

Supply modes
------------

``dimrail check`` is clean in the normal mode and in the isolated mode (ISO_N held at 0 and A floating). In both, X is a stored state that the keeper holds, and each write into the keeper passes the ratio rule. Without the keeper, X floats while ISO_N is low, which is the fault keeper_removed: the floating rule reports X, and no other rule fires (``tests/test_faults.py``).

Layout
------

The cell is 14 sites wide, 6.72 um by 3.78 um or 25.402 um^2 (figure di_iso_latch_x1.area_um2 of ``signoff run``). The left part, with the ISO inverter, the ISO_N and ISO straps and the bars of ISO_N and A, is the same arrangement as in di_iso_lo_x1. Then the transmission gate, the keeper and the forward inverter share one diffusion run in each row, and the output inverter at the right edge has a run of its own, so that XB reaches its gate on Metal1 in the band. The 2.0 um gate of MN_keep sets the length of the middle run. The two keeper gates have their own poly shapes, joined across the band between the rows and contacted from XB. Each pin has a Metal1 bar on a Metal2 track row for Via1 access at every placement (see the user guide page Pin access), which, as in di_iso_lo_x1, costs two sites over the 12-site layout that had none.

Leakage
-------

Leakage in each state is the power from every source, A included where it is driven, from the characteriser's operating points on the extracted netlist. For a stored state the characteriser first writes the value with ISO_N high, then lets ISO_N fall, and takes the operating point with A left without a source, so that A settles where the leakage of the transmission gate puts it.

.. list-table:: Leakage per state in the Liberty (pW)
   :header-rows: 1

   * - state
     - tt (1.2 V, 25 C)
     - ss (1.08 V, 125 C)
   * - ISO_N = 1, A = 0
     - 635.9
     - 1241.3
   * - ISO_N = 1, A = 1
     - 262.8
     - 1541.2
   * - ISO_N = 0, stored 0, A floating
     - 592.6
     - 964.2
   * - ISO_N = 0, stored 1, A floating
     - 221.6
     - 1297.8

**The worst state at tt (635.9 pW) is 5.8 times the 110.3 pW of sg13g2_buf_1, and misses the architecture's budget of twice that figure.** signoff/pending lists it. At tt the two states with X at 0 are the high ones, because the keeper NMOS is then on, and its 0.6 um^2 of thin gate oxide carries gate current. The kit's own latch, sg13g2_dlhq_1, leaks 417.2 pW in its worst state at tt.

The deck ``benches/studies/latch_keeper.sp`` compares four keepers on the schematic at tt, in the same four states and from every source. The drawn keeper's worst state there (640.5 pW) lies 0.7% from the 635.9 pW that the characteriser finds on the extracted netlist.

.. list-table:: Leakage of the keeper options at tt, schematic, all sources (pW)
   :header-rows: 1

   * - keeper
     - ISO_N = 1, A = 0
     - ISO_N = 1, A = 1
     - stored 0
     - stored 1
   * - drawn: 0.3/2.0 um NMOS, 0.6/0.5 um PMOS
     - 640.5
     - 270.6
     - 598.9
     - 229.3
   * - 0.15/1.0 um NMOS, the same W/L
     - 330.1
     - 243.4
     - 288.5
     - 202.1
   * - thick oxide: 0.3/0.45 um hv NMOS and PMOS
     - 168.8
     - 160.4
     - 127.2
     - 119.2
   * - clocked: minimum lv devices, each in series with a device that ISO or ISO_N turns off while the pass gate conducts
     - 170.7
     - 162.8
     - 133.2
     - 126.4

Only the thick-oxide and the clocked keepers bring every state under 220.6 pW. The thick-oxide keeper still fights each write, at a strength that the Ratio margin study has not swept, and its ThickGateOx must keep TGO.b from the lv diffusions. The clocked keeper has no fight, since it is off while the pass gate writes, at the cost of two more devices. Neither has been drawn or run through the cold write bench yet, so the cell keeps the drawn keeper, and its leakage stays in signoff/pending.

Timing
------

The Liberty models the cell as a latch with enable ISO_N and data A (a latch group with is_isolation_cell, isolation_cell_enable_pin ISO_N and isolation_cell_data_pin A). Y has an arc from A while ISO_N is high and a rising_edge arc from ISO_N, where the latch opens and Y takes A. A has setup_falling and hold_falling constraints against ISO_N, on a grid of 3 data slews by 3 enable slews. Each constraint is the boundary that the characteriser finds in ngspice by bisection to 0.5 ps, taken on the side where the cell stores correctly. The setup and hold of one data edge are the same capture point seen from its two sides, so each hold is close to minus its setup. A second method checks this at tt for A rising, with both slews at 0.08 ns: every copy in one deck sees ISO_N close at the same time, and A rises in 0.5 ps steps from 6 ps before to 6 ps after the Liberty's setup point (``tests/test_latch_char.py``, test_capture_point_by_sweep). Y ends at a rail in every step, and the value flips between two neighbouring steps, at 75.2 ps before the closing edge. That gives a setup of 75.2 ps and a hold of -75.2 ps, against 75.9 ps and -75.6 ps in the Liberty, which keeps its own figures. ``signoff`` arcs re-simulates one grid point of each and finds the cell working at it and disturbed 30% short of it. The Verilog model views/verilog/di_iso_latch_x1.v is a behavioural latch whose specify block takes its delays from the tt tables at 0.08 ns and 5 fF, with a $setuphold check at the worse of the two data edges at 0.08 ns.

.. list-table:: At an input slew of 0.08 ns into 15 fF (python -m char.datasheet)
   :header-rows: 1

   * - corner
     - cell
     - arc
     - rise (ps)
     - fall (ps)
     - area (um^2)
   * - tt
     - di_iso_latch_x1
     - A to Y
     - 231.8
     - 221.5
     - 25.402
   * - tt
     - di_iso_latch_x1
     - ISO_N to Y
     - 250.4
     - 228.5
     -
   * - tt
     - sg13g2_dlhq_1
     - D to Q
     - 244.7
     - 217.9
     - 30.845
   * - tt
     - sg13g2_dlhq_1
     - GATE to Q
     - 218.7
     - 223.0
     -
   * - ss
     - di_iso_latch_x1
     - A to Y
     - 345.5
     - 329.8
     - 25.402
   * - ss
     - di_iso_latch_x1
     - ISO_N to Y
     - 378.3
     - 343.7
     -
   * - ss
     - sg13g2_dlhq_1
     - D to Q
     - 369.7
     - 330.0
     - 30.845
   * - ss
     - sg13g2_dlhq_1
     - GATE to Q
     - 329.6
     - 341.0
     -

.. list-table:: Setup and hold of A against the falling edge of ISO_N, both slews 0.08 ns (ps)
   :header-rows: 1

   * - corner
     - setup, A rising
     - setup, A falling
     - hold, A rising
     - hold, A falling
   * - tt
     - 75.9
     - 116.3
     - -75.6
     - -116.0
   * - ss
     - 92.1
     - 145.0
     - -91.8
     - -144.7

A loads its driver with 12.6 fF at tt, charge over swing while the latch is open. Most of it is the fight with the keeper, which the driver must win, so a static timing tool sees A as a heavy pin. ISO_N presents 3.0 fF.
