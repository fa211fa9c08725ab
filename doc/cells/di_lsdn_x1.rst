di_lsdn_x1
==========

di_lsdn_x1 is a high-to-low level shifter. It takes A at the 3.3 V level of VDDH and drives Y at the 1.2 V level of VDD. It has no VDDH pin, because VDDH only names the level of A, so you can place the cell in any core row beside sg13g2_stdcell cells. For a core net with a larger fan-out, use di_lsdn_x2, the second drive of this cell.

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

An hv inverter on VDD takes A on its thick gates, which stand the 3.6 V of the highest VDDH, and makes AN at the VDD level. An lv inverter buffers AN to Y. Since both inverters run on VDD, no node of the cell is ever above VDD except A itself, and A reaches only gates.

.. list-table:: Devices
   :header-rows: 1

   * - device
     - type
     - W/L (um)
   * - MN_in, MP_in
     - sg13_hv_nmos, sg13_hv_pmos
     - 0.50/0.45, 1.00/0.45
   * - MN_out, MP_out
     - sg13_lv_nmos, sg13_lv_pmos
     - 0.74/0.13, 1.00/0.13

Layout
------

The hv inverter sits under one ThickGateOx rectangle at the left of the cell, with its PMOS in the core well and its NMOS clear of it. The lv inverter has the rows of the other core cells. The template, the VDD and VSS rails, the taps and the DigiBnd are those of the other ``di_`` cells. The ``signoff`` abutment check places the cell beside each ``di_`` cell in every pair and flip. No test places it beside sg13g2_stdcell cells yet. The block places it among them, and ``signoff`` routed runs DRC on the merged block.

.. list-table:: Across the cell, from the left edge (um)
   :header-rows: 1

   * - part
     - from
     - to
   * - cell edge to ThickGateOx, half of TGO.e to a mirrored copy
     - 0
     - 0.43
   * - ThickGateOx: TGO.a, hv diffusion past the gate, 0.45 um gate, diffusion, TGO.a
     - 0.43
     - 2.10
   * - TGO.b to the lv diffusion
     - 2.10
     - 2.37
   * - lv diffusion past the gate, 0.13 um gate, diffusion
     - 2.37
     - 3.18
   * - half of the Activ spacing to a mirrored copy
     - 3.18
     - 3.33

The parts in the table add up to a width that rounds up to 7 sites. The cell is 3.36 um by 3.78 um, or 12.701 um^2 (figure di_lsdn_x1.area_um2 of ``signoff run``). The goal of sg13g2_buf_1 plus two sites (6 sites, 2.88 um, 10.886 um^2) is not met and stands in signoff/pending. The two inverters cannot share a column. The oxide must cover the hv devices from the bottom of the cell to its top, less 0.43 um at each end, and the lv devices must stay 0.27 um clear of it.

Timing
------

The Liberty files views/lib/tt/dimrail_tt.lib and views/lib/ss/dimrail_ss.lib come from the project's ngspice runs on the netlist that ``signoff extract`` writes (``make lib``), with 5 input slews by 5 loads. A is driven at VDDH and Y is measured at VDD. The Liberty marks the cell as a high-to-low level shifter and gives A input_signal_level VDDH. It lists VDDH in its voltage map although the cell has no VDDH pin. The Verilog model views/verilog/di_lsdn_x1.v takes its specify delays from the tt tables at an input slew of 0.08 ns and a load of 5 fF. ``signoff`` drives A at VDDH in its logic and arcs checks, from the [[cell]] levels that char/signoff_cells.py writes from the intent.

.. list-table:: At an input slew of 0.08 ns into 15 fF (python -m char.datasheet)
   :header-rows: 1

   * - corner
     - cell
     - rise (ps)
     - fall (ps)
     - mean leakage (pW)
     - worst leakage (pW)
     - worst state
     - area (um^2)
   * - tt
     - di_lsdn_x1
     - 107.2
     - 412.5
     - 54.6
     - 73.8
     - !A
     - 12.701
   * - tt
     - sg13g2_buf_1
     - 117.2
     - 113.7
     - 110.3
     - 114.0
     - !A&!X
     - 7.258
   * - ss
     - di_lsdn_x1
     - 166.9
     - 655.4
     - 281.1
     - 427.9
     - !A
     - 12.701
   * - ss
     - sg13g2_buf_1
     - 170.7
     - 165.6
     - 531.7
     - 569.0
     - !A&!X
     - 7.258

The rising edge, where MN_in sees the full 3.3 V on its gate, is faster than sg13g2_buf_1. The falling edge is slow. When A falls, MP_in must raise AN, and its gate swing is only VDD against a thick-oxide threshold, so MP_in gives little current.

The ss Liberty holds at VDD 1.08 V, VDDH 3.0 V and 125 C only. Because the cell is slower at -40 C than at 125 C, this Liberty does not bound its delay in a block that runs colder.

Y has a bar for its Via1 access on the 2.10 um Metal2 track row, 0.18 um above the AN band (see the Pin access page). Commit 6219a9e added it, and also lowered the gate band and shortened the output PMOS contact column to make room. That change slowed the falling edge at tt by 16 ps. Run in a checkout of each commit, ``python -m char.datasheet`` gives the falling delays below.

.. list-table:: Falling delay at tt, from the Liberty of each commit
   :header-rows: 1

   * - commit
     - layout
     - fall (ps)
   * - 0f7e398
     - before the bar
     - 396.2
   * - 6219a9e
     - with the bar
     - 412.5

Leakage
-------

Leakage in an input state is the power from every source, A included, since A is driven from VDDH. The bench ``benches/lsdn_standby.sp`` runs on the extracted netlist at tt (1.2 V, 3.3 V, 25 C). You get the table below from ``signoff sim signoff/dimrail.toml lsdn_standby --corner tt``.

.. list-table:: Leakage at tt, all sources
   :header-rows: 1

   * - A
     - leakage (pW)
   * - 0
     - 73.8
   * - VDDH
     - 35.3

The worst state (A = 0) is 0.67 times the 110.3 pW cell_leakage_power of sg13g2_buf_1 in the kit's typical Liberty. That is within the limit of twice that figure, which the spec row lsdn_standby_leakage holds. With A = 0, the lv NMOS of the output inverter is off with Y at VDD, and the hv NMOS of the input inverter is off with AN at VDD. The per-state figures of the Liberty at tt are the same, 73.79 pW and 35.34 pW, from the characteriser's own operating-point run.

Comparison with sg13g2_LevelDown
--------------------------------

The kit's own level-down shifter, sg13g2_LevelDown in its I/O library, has the same two inverters. Its hv inverter is 2.65/4.65 um and its lv inverter 2.75/4.75 um, and it sits behind the secondary ESD protection of a pad. It is not a row cell. The two study decks drive each cell from 0 V to 3.3 V with a 50 ps edge into the load of the table at tt. di_lsdn_x1 is simulated from its extracted netlist. sg13g2_LevelDown is simulated from the kit's schematic netlist, with its protection in place and its I/O supply at 3.3 V. The figures below are from ngspice runs of the two decks.

.. list-table:: Delay A to Y into 10 fF at tt
   :header-rows: 1

   * - cell
     - netlist
     - rise (ps)
     - fall (ps)
     - deck
   * - di_lsdn_x1
     - extracted
     - 84.7
     - 380.1
     - benches/studies/lsdn_switching.sp
   * - sg13g2_LevelDown
     - kit schematic
     - 59.5
     - 408.3
     - benches/studies/leveldown_switching.sp

sg13g2_LevelDown is faster on the rising edge, through its larger devices, and slower on the falling edge. Its A passes the protection resistor before the hv gates, and its hv PMOS drives an lv inverter with 7.5 um of gate width. These two runs do not separate the two causes. The sg13g2_LevelDown run stops at 5.7 ns, after its falling edge, because a little later ngspice finds no time step in the antenna diode of the protection. No delay of di_lsdn_x1 is a goal or a budget of the specification.

Supply modes
------------

The cell is specified with VDD on and A at 0 V or at VDDH. ``dimrail check`` is clean on it in that mode (``tests/test_dimrail_rules.py``, test_di_schematic_clean).

**The cell is not specified with VDDH off while VDD is on.** The driver then leaves A floating, the gates of MN_in and MP_in drift to a mid level, and both devices of the hv inverter conduct from VDD to VSS. The intent names this mode vddh_off with ``specified = false``, so ``dimrail check`` leaves it out unless you ask for it by name. If you do (``dimrail check di_lsdn_x1 --mode vddh_off``), it reports the static path A=float, VDD 1.2 V to VSS 0 V through MP_in and MN_in (test_di_lsdn_x1_vddh_off in the same file). If your block may switch VDDH off while VDD is on, it must hold A at a level, or isolate Y and accept the current.
