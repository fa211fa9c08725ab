di_iso_lo_x1
============

di_iso_lo_x1 is a pass-gate isolation cell that holds its output low while isolation is asserted. Use it where a signal leaves a domain that may be switched off. While ISO_N is low, the output is 0 whatever A does, and A may float.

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
     - isolation enable, asserted low
   * - Y
     - output
     - VDD
     - Y = A & ISO_N
   * - VDD, VSS
     - supply
     -
     - 1.2 V core supply and ground

Circuit
-------

An inverter makes ISO from ISO_N. A transmission gate (MN_pass gated by ISO_N, MP_pass gated by ISO) passes A to the internal node X while ISO_N is high, and an NMOS clamp gated by ISO pulls X to VSS while it is low. Two inverters buffer X to Y. A reaches only the diffusion of the transmission gate, never a gate, so a floating A cannot turn any device on. A NAND-based cell would have symmetric inputs, so exchanging A and ISO_N would leave it electrically unchanged. The pass-gate form keeps the two pins distinct.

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
   * - MN_clamp
     - sg13_lv_nmos
     - 0.50/0.13
   * - MN_buf, MP_buf
     - sg13_lv_nmos, sg13_lv_pmos
     - 0.50/0.13, 0.75/0.13
   * - MN_out, MP_out
     - sg13_lv_nmos, sg13_lv_pmos
     - 0.74/0.13, 1.00/0.13

Layout
------

The inputs are at the left and the output at the right. The ISO inverter comes first. The transmission gate, the clamp and the X inverter follow on one diffusion run in each row, and the output inverter has a run of its own. XB reaches the output gate on Metal1 in the gate-contact band, so the cell has no Metal2. The shared builder of the isolation cells (``layout/iso.py``) draws these parts for di_iso_lo_x1, di_iso_hi_x1 and di_iso_latch_x1 alike.

Each pin has a Metal1 bar on a Metal2 track row, so that a Via1 fits on a track crossing at every placement (see the Pin access page).

.. list-table:: Pin bars
   :header-rows: 1

   * - pin
     - track row (um)
     - bar
   * - ISO_N
     - 1.68
     - from the left edge
   * - A
     - 2.94
     - above the PMOS contacts of ISO and X, which keep one contact each
   * - Y
     - 1.68
     - over the output inverter

The cell is 10 sites wide (4.80 um by 3.78 um, 18.144 um^2, figure di_iso_lo_x1.area_um2 of ``signoff run``). The area goal of 12 um^2 is not met and stands in signoff/pending. The ISO_N bar needs about 0.38 um of left margin, and the output inverter needs its own diffusion run, so the cell is two sites wider than the 8-site layout that had no bars. For comparison, the kit's sg13g2_xor2_1 (10 transistors) is 8 sites and sg13g2_mux2_1 (12 transistors) is 10 sites.

The PMOS of the output inverter is 1.00 um wide, not the 1.12 um of sg13g2_inv_1, because the gate-contact band between the rows pushes the PMOS row up to y = 2.30 um.

Timing
------

The Liberty files views/lib/tt/dimrail_tt.lib and views/lib/ss/dimrail_ss.lib come from the project's ngspice runs on the netlist that ``signoff extract`` writes (``make lib``), with 5 input slews by 5 loads per arc. The arc from A is characterised with ISO_N high and the arc from ISO_N with A high. The Verilog model views/verilog/di_iso_lo_x1.v takes its specify delays from the tt tables at an input slew of 0.08 ns and a load of 5 fF.

The table compares the cell with sg13g2_and2_1, which performs the same function, at an input slew of 0.08 ns into 15 fF. You get the figures from ``python -m char.datasheet``, which reads the project's Liberty and the kit's typical and slow Liberty files. The leakage of the kit cell is the figure that its Liberty gives.

.. list-table:: Delay and leakage against sg13g2_and2_1
   :header-rows: 1

   * - corner
     - cell
     - arc
     - rise (ps)
     - fall (ps)
     - mean leakage (pW)
     - worst leakage (pW)
     - worst state
     - area (um^2)
   * - tt
     - di_iso_lo_x1
     - A to Y
     - 141.0
     - 127.5
     - 162.8
     - 185.4
     - A&!ISO_N
     - 18.144
   * - tt
     - di_iso_lo_x1
     - ISO_N to Y
     - 166.9
     - 164.9
     -
     -
     -
     -
   * - tt
     - sg13g2_and2_1
     - A to X
     - 135.1
     - 118.4
     - 137.6
     - 177.2
     - A&B
     - 9.072
   * - ss
     - di_iso_lo_x1
     - A to Y
     - 206.5
     - 186.9
     - 885.6
     - 983.1
     - !A&ISO_N
     - 18.144
   * - ss
     - di_iso_lo_x1
     - ISO_N to Y
     - 248.8
     - 249.5
     -
     -
     -
     -
   * - ss
     - sg13g2_and2_1
     - A to X
     - 199.1
     - 172.4
     - 635.4
     - 854.9
     - A&B
     - 9.072

Against sg13g2_and2_1, the pass-gate form costs 4% to 8% of delay from A at tt, 28 ps and 39 ps more from ISO_N than sg13g2_and2_1 takes from B, 18% more mean leakage and twice the area. In return, a floating A reaches no gate while isolation is asserted, and A and ISO_N cannot be exchanged unnoticed. Leakage below compares the worst state with sg13g2_buf_1.

Leakage
-------

Leakage in an input state is the net power delivered by every source, the input pins included. With ISO_N low and A high, X is clamped to VSS, and the two off devices of the transmission gate leak from A through the clamp. A figure taken from the VDD current alone would leave out about a quarter of the total. The bench ``benches/iso_standby.sp`` runs on the extracted netlist at tt (1.2 V, 25 C). It also takes the isolated state with A left without a source, as a switched-off domain leaves it. You get the table below from ``signoff sim signoff/dimrail.toml iso_standby --corner tt``.

.. list-table:: Leakage at tt, all sources
   :header-rows: 1

   * - A
     - ISO_N
     - leakage (pW)
   * - 0
     - 0
     - 135.3
   * - 1
     - 0
     - 185.4
   * - 0
     - 1
     - 164.6
   * - 1
     - 1
     - 165.9
   * - floating
     - 0
     - 135.3

The worst state (A = 1, ISO_N = 0) is 1.68 times the 110.3 pW cell_leakage_power of sg13g2_buf_1 in the kit's typical Liberty. That is within the limit of twice that figure, which the spec row iso_lo_standby_leakage holds. In that state 27.4% of the power enters through A. At ss (1.08 V, 125 C) the worst state is A = 0, ISO_N = 1, with the figure given under Timing. The limit is stated at tt only.

The Liberty holds the same five figures. It gives the four driven states with a when each and the isolated state with A floating as a comment beside them, because no when can name an undriven pin, and a second when over the same levels would count that leakage twice in a power analysis. Its cell_leakage_power, the mean leakage under Timing, weights the four driven states alike. ``tests/test_leakage_views.py`` holds the worst state of the Liberty to that of the bench within 1 %.

The sum of the bench was compared once with the source currents of the same state. 1.2 V times (112.25 pA from VDD plus 42.26 pA into A) gives 185.41 pW, against the 185.42 pW printed from the unrounded currents. The schematic gives 191.5 pW in the same state, 3% more, because its drain and source areas are the kit's defaults while the layout shares diffusion.
