di_lsdn_x2
==========

di_lsdn_x2 is the second drive of di_lsdn_x1. It takes A at the 3.3 V level of VDDH and drives Y at the 1.2 V level of VDD, for core nets with a larger fan-out, such as a reset that enters from the 3.3 V side. Like x1 it has no VDDH pin and sits in any core row beside sg13g2_stdcell cells.

.. list-table:: Pins
   :header-rows: 1

   * - pin
     - direction
     - domain
     - function
   * - A
     - input
     - VDDH
     - data at up to 3.3 V
   * - Y
     - output
     - VDD
     - Y = A
   * - VDD, VSS
     - supply
     -
     - 1.2 V core supply and ground

Circuit
-------

An hv inverter on VDD takes A on its thick gates and makes AN at the VDD level, and an lv inverter buffers AN to Y. Both inverters are those of di_lsdn_x1 doubled as second fingers.

.. list-table:: Devices
   :header-rows: 1

   * - device
     - type
     - W/L (um), per finger
   * - MN_in0, MN_in1 and MP_in0, MP_in1
     - sg13_hv_nmos, sg13_hv_pmos
     - 0.50/0.45, 1.00/0.45
   * - MN_out0, MN_out1 and MP_out0, MP_out1
     - sg13_lv_nmos, sg13_lv_pmos
     - 0.74/0.13, 1.00/0.13

The falling edge of Y is the slow one, because MP_in raises AN with a gate swing of only VDD against a thick-oxide threshold. A first drawing doubled only the lv output inverter, as the plan then had it (8 sites, 14.515 um^2). Its MP_in then had twice the gate load on AN, and into 60 fF it fell in 602 ps at tt against 400 ps for di_lsdn_x1 into 15 fF, from the drive bench below. Doubling the hv inverter as well brings the fall to 402 ps, at the cost of two sites. ``dimrail check`` is clean on the cell, and its vddh_off mode, not specified, reports the same static path as x1.

Drive
-----

The drive target is that di_lsdn_x2 into four times the load of di_lsdn_x1 (60 fF against 15 fF) switches no slower than di_lsdn_x1 does into its own. ``benches/drive_x2.sp`` drives both cells from one 80 ps edge of A from 0 V to VDDH and times A at half VDDH to Y at half VDD, on the extracted netlists, in the spec row lsdn_x2_drive at tt. From ``signoff sim signoff/dimrail.toml drive_x2 --corner tt``:

.. list-table:: Drive at tt, extracted netlists
   :header-rows: 1

   * - cell
     - load (fF)
     - rise (ps)
     - fall (ps)
   * - di_lsdn_x1
     - 15
     - 104.2
     - 400.2
   * - di_lsdn_x2
     - 60
     - 144.4
     - 401.9
   * - di_lsdn_x1
     - 60
     - 243.8
     - 521.2

**The target is not met.** The falling edge is within 0.5 % of the x1 figure, and the rising edge, which the lv output inverter sets, is 1.39 times it. The row stands in signoff/pending. Into the same 60 fF, di_lsdn_x2 is faster than di_lsdn_x1 on both edges, by 0.77 times on the worse one (falling), and the spec row lsdn_x2_gain holds it to at most 1. In schematic probes at tt, only both inverters at four fingers came near the target on both edges (105 ps rising and 431 ps falling into 60 fF, against 105 ps and 422 ps for x1 into 15 fF), and that cell would not fit the area goal.

Layout
------

The layout comes from the builder of di_lsdn_x1 (``layout/lsdn.py``) with two fingers in each inverter. The hv fingers share their AN column between two supply columns, under one ThickGateOx rectangle that keeps 0.43 um from the left, bottom and top edges (half of TGO.e to a mirrored copy), and the lv fingers stand 0.27 um clear of it (TGO.b). The cell is 10 sites wide, 4.80 um by 3.78 um or 18.144 um^2 (figure di_lsdn_x2.area_um2 of ``signoff run``). The goal of di_lsdn_x1 plus two sites (9 sites, 16.330 um^2) is not met and stands in signoff/pending. Across the cell the oxide margin, TGO.a, the two hv fingers (1.96 um), TGO.a and TGO.b, the two lv fingers (1.32 um) and the Activ margin at the right edge need 4.67 um, and 9 sites give 4.32 um. The kit's DRC decks, main and maximal, are clean on the cell, and on an array of three rows sharing VSS and VDD in which each cell meets sg13g2_inv_1 and a mirrored copy of itself on either side.

Timing and leakage
------------------

The Liberty and Verilog views come from the project's ngspice runs on the netlist that ``signoff extract`` writes, with the level-shifter attributes and A at VDDH, as for di_lsdn_x1. A loads its driver with 5.3 fF at tt, twice the 2.7 fF of x1.

.. list-table:: At an input slew of 0.08 ns (python -m char.datasheet, and with --load 0.06)
   :header-rows: 1

   * - corner
     - cell
     - into 15 fF, rise (ps)
     - fall (ps)
     - into 60 fF, rise (ps)
     - fall (ps)
     - worst leakage (pW)
     - area (um^2)
   * - tt
     - di_lsdn_x2
     - 75.3
     - 342.6
     - 146.6
     - 413.0
     - 147.6
     - 18.144
   * - tt
     - di_lsdn_x1
     - 107.2
     - 412.5
     - 247.1
     - 531.7
     - 73.8
     - 12.701
   * - tt
     - sg13g2_buf_2
     - 107.2
     - 108.7
     - 175.0
     - 167.0
     - 202.6
     - 9.072
   * - ss
     - di_lsdn_x2
     - 118.0
     - 534.8
     - 229.0
     - 650.4
     - 855.8
     - 18.144
   * - ss
     - di_lsdn_x1
     - 166.9
     - 655.4
     - 385.7
     - 852.5
     - 427.9
     - 12.701
   * - ss
     - sg13g2_buf_2
     - 152.5
     - 153.3
     - 257.4
     - 247.5
     - 1067.1
     - 9.072

The figures into 60 fF are read from the Liberty tables between their 40 fF and 100 fF points.

Leakage in each state is the power from every source, A included. ``benches/lsdn_standby.sp`` gives 147.6 pW with A = 0 and 70.7 pW with A = VDDH at tt on the extracted netlist (``signoff sim signoff/dimrail.toml lsdn_standby --corner tt``), the same as the Liberty, and the spec row lsdn_x2_standby_leakage holds the worst state at tt to twice the 181.5 pW of sg13g2_buf_2 in the kit's typical Liberty.
