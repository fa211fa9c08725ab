di_lsdn_x2
==========

di_lsdn_x2 is the second drive of di_lsdn_x1. It takes A at the 3.3 V level of VDDH and drives Y at the 1.2 V level of VDD. Use it for core nets with a larger fan-out, such as a reset that enters from the 3.3 V side. Like x1 it has no VDDH pin, so you can place it in any core row beside sg13g2_stdcell cells.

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

An hv inverter on VDD takes A on its thick gates and makes AN at the VDD level, and an lv inverter buffers AN to Y. Both inverters are those of di_lsdn_x1, doubled as second fingers.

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

The falling edge of Y is the slow one, because MP_in raises AN with a gate swing of only VDD against a thick-oxide threshold.

Layout
------

The layout comes from the builder of di_lsdn_x1 (``layout/lsdn.py``) with two fingers in each inverter. The hv fingers share their AN column between two supply columns, under one ThickGateOx rectangle. The rectangle keeps 0.43 um from the left, bottom and top edges (half of TGO.e to a mirrored copy), and the lv fingers stand 0.27 um clear of it (TGO.b).

The cell is 10 sites wide, 4.80 um by 3.78 um or 18.144 um^2 (figure di_lsdn_x2.area_um2 of ``signoff run``). The goal of di_lsdn_x1 plus two sites (9 sites, 16.330 um^2) is not met and stands in signoff/pending. Across the cell, the parts below need 4.67 um, and 9 sites give 4.32 um:

- the oxide margin and TGO.a
- the two hv fingers (1.96 um)
- TGO.a and TGO.b
- the two lv fingers (1.32 um)
- the Activ margin at the right edge

The kit's DRC decks, main and maximal, are clean on the cell. They are also clean on an array of three rows sharing VSS and VDD, in which each cell meets sg13g2_inv_1 and a mirrored copy of itself on either side.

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
     - worst state
     - area (um^2)
   * - tt
     - di_lsdn_x2
     - 75.3
     - 342.6
     - 146.6
     - 413.0
     - 147.6
     - !A
     - 18.144
   * - tt
     - di_lsdn_x1
     - 107.2
     - 412.5
     - 247.1
     - 531.7
     - 73.8
     - !A
     - 12.701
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
     - di_lsdn_x2
     - 118.0
     - 534.8
     - 229.0
     - 650.4
     - 855.8
     - !A
     - 18.144
   * - ss
     - di_lsdn_x1
     - 166.9
     - 655.4
     - 385.7
     - 852.5
     - 427.9
     - !A
     - 12.701
   * - ss
     - sg13g2_buf_2
     - 152.5
     - 153.3
     - 257.4
     - 247.5
     - 1067.1
     - !A&!X
     - 9.072

The figures into 60 fF are read from the Liberty tables between their 40 fF and 100 fF points.

The ss Liberty holds at VDD 1.08 V, VDDH 3.0 V and 125 C only. Because the cell is slower at -40 C than at 125 C, this Liberty does not bound its delay in a block that runs colder.

Leakage in each state is the power from every source, A included. ``benches/lsdn_standby.sp`` on the extracted netlist gives the figures below (``signoff sim signoff/dimrail.toml lsdn_standby --corner tt``), the same as the Liberty. The spec row lsdn_x2_standby_leakage holds the worst state at tt to twice the 181.5 pW of sg13g2_buf_2 in the kit's typical Liberty.

.. list-table:: Leakage at tt, all sources
   :header-rows: 1

   * - A
     - leakage (pW)
   * - 0
     - 147.6
   * - VDDH
     - 70.7

Drive
-----

The drive target is that di_lsdn_x2 into four times the load of di_lsdn_x1 (60 fF against 15 fF) switches no slower than di_lsdn_x1 does into its own. ``benches/drive_x2.sp`` times it on the extracted netlists in the spec row lsdn_x2_drive at tt. It drives A of both cells from one ideal voltage source, with no driving cell, and times A at half VDDH to Y at half VDD. Each edge of A is a linear ramp between 0 V and VDDH that takes 80 ps from end to end, rising at 1 ns and falling at 11.08 ns. Its slew from 20 % to 80 %, the measure of the Liberty files, is 48 ps, so it is faster than the input slew of the tables under Timing and leakage. You get the table below from ``signoff sim signoff/dimrail.toml drive_x2 --corner tt``.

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

**The target is not met.** The falling edge is within 0.5 % of the x1 figure, and the rising edge, which the lv output inverter sets, is 1.39 times it. The row stands in signoff/pending. Into the same 60 fF, di_lsdn_x2 is faster than di_lsdn_x1 on both edges, by 0.77 times on the worse one (falling), and the spec row lsdn_x2_gain holds it to at most 1.

The study deck ``benches/studies/lsdn_x2_outputs.sp`` compares other finger counts on the schematic at tt, with the same edge and loads. The last column is the worse edge over the same edge of di_lsdn_x1 into 15 fF, as in the spec row. The di_lsdn_x1 and di_lsdn_x2 of the deck are the schematics of the cells, whose delays differ from the extracted ones above. Their rows equal those of ``signoff sim signoff/dimrail.toml drive_x2 --schematic --corner tt``. Only four fingers of both inverters meet the target, and exactly, because the whole circuit and its load are then scaled by four from an ideal source. Two fingers of each already miss the area goal (see Layout), so that cell would miss it by more.

.. list-table:: Finger counts at tt, schematic
   :header-rows: 1

   * - hv fingers
     - lv fingers
     - load (fF)
     - rise (ps)
     - fall (ps)
     - worse edge over x1
   * - 1 (di_lsdn_x1)
     - 1
     - 15
     - 105.0
     - 421.7
     - 1.00
   * - 1 (di_lsdn_x1)
     - 1
     - 60
     - 244.7
     - 544.4
     - 2.33
   * - 1
     - 2
     - 60
     - 171.3
     - 675.7
     - 1.63
   * - 2 (di_lsdn_x2)
     - 2
     - 60
     - 152.0
     - 468.6
     - 1.45
   * - 2
     - 4
     - 60
     - 123.3
     - 617.0
     - 1.46
   * - 4
     - 2
     - 60
     - 142.0
     - 357.0
     - 1.35
   * - 4
     - 4
     - 60
     - 105.0
     - 421.7
     - 1.00

The first option doubled only the lv output inverter. MP_in must then charge twice the gate load on AN, and on the schematic the fall of that option into 60 fF takes 1.60 times as long as that of di_lsdn_x1 into 15 fF. Doubling the hv inverter as well gives the extracted cell the fall into 60 fF that the drive table above shows, against x1 into 15 fF. No layout of the first option is kept in the repository, so its area is not given here.

Supply modes
------------

``dimrail check`` is clean on the cell. Its vddh_off mode, which is not specified, reports the same static path as x1.
