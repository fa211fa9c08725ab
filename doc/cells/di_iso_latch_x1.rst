di_iso_latch_x1
===============

di_iso_latch_x1 is an isolation latch. While ISO_N is high it is transparent and Y follows A. When ISO_N falls, it keeps the last A on Y for as long as isolation is asserted, and A may then float. Use it where a signal leaves a domain that may be switched off and the receiving logic must see the last valid value, not a fixed level.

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

An inverter makes ISO from ISO_N. A transmission gate (MN_pass gated by ISO_N, MP_pass gated by ISO) passes A to the storage node X while ISO_N is high. The forward inverter drives XB from X, and a weak keeper inverter of thick-oxide devices drives X back from XB, so X holds its level once the transmission gate turns off. The output inverter drives Y from XB. As in di_iso_lo_x1, A reaches only the diffusion of the transmission gate, never a gate, so a floating A cannot turn any device on.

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
     - sg13_hv_nmos, sg13_hv_pmos
     - 0.30/0.45, 0.30/0.45
   * - MN_out, MP_out
     - sg13_lv_nmos, sg13_lv_pmos
     - 0.74/0.13, 1.00/0.13

Keeper
------

Every write into X is a fight between the driver of A, seen through the transmission gate, and the keeper device that still holds the old level. The weakest x1 drivers of sg13g2_stdcell set the limit. sg13g2_nor4_1 pulls up through four series PMOS against MN_keep, and sg13g2_nand4_1 pulls down through four series NMOS against MP_keep.

The keeper is made of hv devices at the least hv size (see Devices). With their gates at VDD, far below the 3.3 V they are built for, they are weak, and their thick oxide carries no gate current in standby (see Choice of keeper). In the Ratio margin study, an hv keeper NMOS at 0.45 um stops a rising write only when it is 0.613 um wide at fs_cold (0.562 um in the weakest of 30 mismatch samples). An hv keeper PMOS stops a falling write only at 4.477 um at sf_cold. Both drawn keepers are narrower than that.

.. list-table:: Keeper writes in ``dimrail check`` (ratio rule)
   :header-rows: 1

   * - write
     - holder
     - ratio
     - worst point
     - margin
   * - rising, from sg13g2_nor4_1
     - MN_keep
     - 2.100
     - fs_cold
     - 1.20
   * - falling, from sg13g2_nand4_1
     - MP_keep
     - 12.551
     - sf_cold
     - 1.09

The same figures come from the extracted layout (``make dimrail``) and from the schematic.

The write bench ``benches/iso_latch_write.sp`` drives the cell from the two kit cells themselves, at -40 C with VDD at 1.08 V, and requires Y to have switched within 20 ns. ``signoff run`` holds it in the spec rows iso_latch_write_cold (tt and ss) and iso_latch_write_cold_mismatch (20 mismatch samples at tt). You get the table below on the extracted netlist from ``signoff sim signoff/dimrail.toml iso_latch_write --corner tt`` (and ``--corner ss``), which runs at the temperature and VDD of the rows.

.. list-table:: Write from the kit driver's input to Y at -40 C and 1.08 V
   :header-rows: 1

   * - corner
     - rising write (ns)
     - falling write (ns)
   * - tt
     - 0.627
     - 0.428
   * - ss
     - 0.800
     - 0.534
   * - tt, 20 mismatch samples
     - 0.586 to 0.654
     - 0.419 to 0.437
   * - ss, 20 mismatch samples
     - 0.749 to 0.842
     - 0.524 to 0.547

Hot, at 125 C and 1.08 V, the rising write takes 0.566 ns at tt and 0.738 ns at ss (``signoff sim signoff/dimrail.toml iso_latch_write --corner tt,ss --at temp=125 --at vdd=1.08``).

The sf_cold and fs_cold points of the ratio rule are not locked corners of ``signoff``, so the bench does not run there, and the ratio rule judges them. The study deck ``benches/studies/latch_write_processes.sp`` runs the same writes on the schematic of the cell at the same temperature and VDD, once for each process, and every write completes.

.. list-table:: Write from the kit driver's input to Y on the schematic at -40 C and 1.08 V
   :header-rows: 1

   * - process
     - rising write (ns)
     - falling write (ns)
   * - tt
     - 0.601
     - 0.421
   * - ss
     - 0.758
     - 0.521
   * - sf
     - 0.526
     - 0.445
   * - fs
     - 0.698
     - 0.398

At tt and ss the deck gives the figures of ``signoff sim signoff/dimrail.toml iso_latch_write --schematic --corner tt,ss --at temp=-40 --at vdd=1.08``, which runs the write bench on the same schematic. The schematic carries no wiring capacitance, and its writes at tt and ss are 2 to 5 % faster than the extracted ones above.

Layout
------

The cell is 14 sites wide, 6.72 um by 3.78 um or 25.402 um^2 (figure di_iso_latch_x1.area_um2 of ``signoff run``), against 30.845 um^2 for sg13g2_dlhq_1. The left part, with the ISO inverter, the ISO_N and ISO straps and the bars of ISO_N and A, has the same arrangement as in di_iso_lo_x1. The transmission gate, the keeper and the forward inverter follow. The output inverter at the right edge has a diffusion run of its own, so that XB reaches its gate on Metal1 in the band.

The keeper devices sit on diffusion of their own under one ThickGateOx rectangle. The rectangle reaches 0.27 um past their diffusion (TGO.a) and stays 0.27 um from the lv diffusion on either side (TGO.b). Their single gate crosses the band and is contacted from XB. The oxide keeps 0.76 um from the bottom edge and 0.91 um from the top edge, so it stays 0.86 um (TGO.e) from the thick oxide of any ``di_`` cell in the rows above and below. The supply contacts of the keeper lie close to the band, so XB to the keeper gate and X to the forward gate run between them.

Each pin has a Metal1 bar on a Metal2 track row for Via1 access at every placement (see the Pin access page). As in di_iso_lo_x1, the bars cost two sites over the 12-site layout that had none. The kit's DRC decks (main and maximal) and its LVS deck pass on the cell alone.

Timing
------

The Liberty models the cell as a latch with enable ISO_N and data A (a latch group with is_isolation_cell, isolation_cell_enable_pin ISO_N and isolation_cell_data_pin A). Y has an arc from A while ISO_N is high and a rising_edge arc from ISO_N, where the latch opens and Y takes A. A has setup_falling and hold_falling constraints against ISO_N, on a grid of 3 data slews by 3 enable slews. The Verilog model views/verilog/di_iso_latch_x1.v is a behavioural latch. Its specify block takes its delays from the tt tables at 0.08 ns and 5 fF, with a $setuphold check at the worse of the two data edges at 0.08 ns.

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
     - 166.6
     - 148.7
     - 25.402
   * - tt
     - di_iso_latch_x1
     - ISO_N to Y
     - 182.4
     - 155.9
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
     - 243.6
     - 220.2
     - 25.402
   * - ss
     - di_iso_latch_x1
     - ISO_N to Y
     - 274.3
     - 234.2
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
     - 45.0
     - 82.2
     - -44.7
     - -81.9
   * - ss
     - 47.2
     - 96.2
     - -46.6
     - -95.4

The characteriser finds each constraint in ngspice by bisection to 0.5 ps, as the boundary taken on the side where the cell stores correctly. The setup and hold of one data edge are the same capture point seen from its two sides, so each hold is close to minus its setup.

A second method checks this at tt for A rising, with both slews at 0.08 ns (``tests/test_latch_char.py``, test_capture_point_by_sweep). Every copy in one deck sees ISO_N close at the same time, and A rises in 0.5 ps steps from 6 ps before to 6 ps after the setup point of the Liberty. Y ends at a rail in every step, and the value flips between two neighbouring steps, 45.2 ps before the closing edge. The sweep therefore gives a setup of 45.2 ps and a hold of -45.2 ps, against the tt figures for A rising in the table above, and the Liberty keeps its own figures. ``signoff`` arcs re-simulates one grid point of each constraint and finds the cell working at it and disturbed 30% short of it.

A loads its driver with 7.6 fF at tt, charge over swing while the latch is open, against 12.6 fF with the lv keeper of the first drawing. Part of it is still the fight with the keeper, which the driver must win. ISO_N presents 2.8 fF.

Against the first drawing, the thick-oxide keeper also shortens the A to Y delay at tt and the setup of a rising A. The first drawing gave the figures below at the same slew and load (python -m char.datasheet and the Liberty of the first drawing, at commit 3582603). The figures of the drawn cell are in the two tables above.

.. list-table:: First drawing, lv keeper, at tt (ps)
   :header-rows: 1

   * - A to Y, rising
     - A to Y, falling
     - setup, A rising
   * - 231.8
     - 221.5
     - 75.9

Leakage
-------

Leakage in each state is the power from every source, A included where it is driven, from the operating points of the characteriser on the extracted netlist. For a stored state, the characteriser first writes the value with ISO_N high and then lets ISO_N fall. It takes the operating point with A left without a source, so that A settles where the leakage of the transmission gate puts it. It takes it again with A driven to the stored value and to the other one. If your block switches the driving domain off, it leaves A floating. If it keeps the domain on, it drives A to either level.

.. list-table:: Leakage per state in the Liberty (pW)
   :header-rows: 1

   * - state
     - Liberty when
     - tt (1.2 V, 25 C)
     - ss (1.08 V, 125 C)
   * - ISO_N = 1, A = 0
     - !A&ISO_N
     - 164.6
     - 989.8
   * - ISO_N = 1, A = 1
     - A&ISO_N
     - 154.3
     - 772.7
   * - ISO_N = 0, stored 0, A floating
     - a comment
     - 121.4
     - 712.7
   * - ISO_N = 0, stored 0, A = 0
     - !ISO_N&!Y&!A
     - 121.4
     - 747.6
   * - ISO_N = 0, stored 0, A = 1
     - !ISO_N&!Y&A
     - 171.5
     - 975.8
   * - ISO_N = 0, stored 1, A floating
     - a comment
     - 113.1
     - 529.3
   * - ISO_N = 0, stored 1, A = 0
     - !ISO_N&Y&!A
     - 163.5
     - 917.5
   * - ISO_N = 0, stored 1, A = 1
     - !ISO_N&Y&A
     - 113.1
     - 529.3

The floating states stand as comments beside the driven ones, because no when can name an undriven pin, and a second when over the same levels would count that leakage twice in a power analysis. cell_leakage_power (150.9 pW at tt) weights each state by the chance of its when with every pin at 0 or 1 alike, so the two transparent states count a quarter each and the four held ones with A driven an eighth.

The worst state at tt holds a 0 while A is driven high (!ISO_N&!Y&A). The transmission gate is off, and its two devices leak from A into X, which the keeper NMOS holds at VSS. The state is within the budget of twice sg13g2_buf_1 (220.6 pW, 2 x 110.3 pW from the kit's typical Liberty) and is 0.41 times the 417.2 pW of the kit's own latch, sg13g2_dlhq_1. ``signoff run`` holds it in the spec row iso_latch_standby_leakage at tt, from ``benches/iso_latch_standby.sp``, a second method on the same extracted netlist.

That bench seeds X, XB and Y at the stored level and takes one operating point in each of the eight states, without the write of the characteriser. It gives the same eight figures to 0.01 pW (``signoff sim signoff/dimrail.toml iso_latch_standby --corner tt``). Its row iso_latch_standby_held checks that each of its cells kept its level, and ``tests/test_leakage_views.py`` holds the worst state of the Liberty to that of the bench within 1 %.

Choice of keeper
----------------

The keeper was chosen on the deck ``benches/studies/latch_keeper.sp``, which compares four keepers on the schematic at tt, in the same four states and from every source. The first drawing of the cell had an lv keeper (the first row below). Its worst state (the first figure of that row on this deck, 635.9 pW in the characteriser at commit 3582603) came from the 0.6 um^2 of thin gate oxide of the keeper NMOS, which is on with VDD across it whenever X is 0.

.. list-table:: Leakage of the keeper options at tt, schematic, all sources (pW)
   :header-rows: 1

   * - keeper
     - ISO_N = 1, A = 0
     - ISO_N = 1, A = 1
     - stored 0
     - stored 1
   * - first drawing: 0.3/2.0 um lv NMOS, 0.6/0.5 um lv PMOS
     - 640.5
     - 270.6
     - 598.9
     - 229.3
   * - far less gate area: the first with a 0.15/1.0 um NMOS
     - 330.1
     - 243.4
     - 288.5
     - 202.1
   * - drawn: 0.3/0.45 um hv NMOS and PMOS
     - 168.8
     - 160.4
     - 127.2
     - 119.2
   * - clocked: minimum lv devices, each in series with a device that ISO or ISO_N turns off while the pass gate conducts
     - 170.7
     - 162.8
     - 133.2
     - 126.4

A keeper NMOS with a quarter of the thin-oxide gate area (the second row) still leaves a worst state above the budget given under Leakage. Only the thick-oxide and the clocked keepers bring every state under that budget, and their worst states agree within 2 %.

The thick-oxide keeper was chosen. It is two devices where the clocked keeper needs four. Its single gate column fits the band between the ISO_N and ISO straps at the left and the forward inverter. The clocked keeper would need ISO in the NMOS row and ISO_N in the PMOS row of a column right of the transmission gate, crossing both straps. The cost of the thick-oxide keeper is a fight on every write, which the ratio rule judges (see the keeper write table under Keeper) and the write bench shows won at every cold point. The oxide spacing is also a cost, and it fits in the 14 sites of the cell.

The worst state of the drawn cell on this deck lies 2.5 % from the worst that the characteriser finds on the extracted netlist in the same four states (the transparent ones and the stored ones with A floating, see Leakage). ``tests/test_latch_char.py`` (test_keeper_study_matches_the_drawn_cell) holds the two within 3 %.

Supply modes and planted fault
------------------------------

``dimrail check`` is clean in the normal mode and in the isolated mode (ISO_N held at 0 and A floating). In both, X is a stored state that the keeper holds, and each write into the keeper passes the ratio rule. Without the keeper, X floats while ISO_N is low. That is the fault keeper_removed, for which the floating rule reports X and no other rule fires (``tests/test_faults.py``).
