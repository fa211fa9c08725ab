di_iso_hi_x1
============

di_iso_hi_x1 is a pass-gate isolation cell that holds its output high while isolation is asserted. Use it where a signal leaves a domain that may be switched off and its safe value is 1, such as an active-low request or reset. While ISO_N is low, the output is 1 whatever A does, and A may float.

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
     - Y = A | !ISO_N
   * - VDD, VSS
     - supply
     -
     - 1.2 V core supply and ground

Circuit
-------

The circuit is that of di_iso_lo_x1 with the clamp on the other rail. An inverter makes ISO from ISO_N. A transmission gate (MN_pass gated by ISO_N, MP_pass gated by ISO) passes A to the internal node X while ISO_N is high, and a PMOS clamp gated by ISO_N pulls X to VDD while it is low. Two inverters buffer X to Y. A reaches only the diffusion of the transmission gate, never a gate, so a floating A cannot turn any device on.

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
   * - MP_clamp
     - sg13_lv_pmos
     - 0.75/0.13
   * - MN_buf, MP_buf
     - sg13_lv_nmos, sg13_lv_pmos
     - 0.50/0.13, 0.75/0.13
   * - MN_out, MP_out
     - sg13_lv_nmos, sg13_lv_pmos
     - 0.74/0.13, 1.00/0.13

Layout
------

The shared builder of the isolation cells (``layout/iso.py``) draws the cell, as it draws di_iso_lo_x1 and di_iso_latch_x1. The ISO inverter, the straps of ISO_N and ISO, the transmission gate and the pin bars are at the left. The X inverter follows, and the output inverter is at the right edge. MP_clamp takes the clamp column in the PMOS row and shares its VDD column with the X inverter, and its gate runs down the band to the ISO_N strap.

The cell is 10 sites wide, 4.80 um by 3.78 um or 18.144 um^2 (figure di_iso_hi_x1.area_um2 of ``signoff run``), the same as di_iso_lo_x1. Nine sites would need Y at 4.065 um from the left edge, where the shared left part and the diffusion break before the output inverter put it at 4.34 um. The kit's DRC decks, main and maximal, and its LVS deck pass on the cell. The DRC decks also pass on an array in which the cell meets sg13g2_inv_1 and a mirrored copy of itself on either side, with flipped rows above and below.

Timing
------

The Liberty files come from the project's ngspice runs on the netlist that ``signoff extract`` writes, with is_isolation_cell, isolation_cell_enable_pin ISO_N, isolation_cell_data_pin A and the function A|!ISO_N. The arc from A is characterised with ISO_N high and the arc from ISO_N with A low. The Verilog model views/verilog/di_iso_hi_x1.v takes its specify delays from the tt tables at an input slew of 0.08 ns and a load of 5 fF. A presents 5.4 fF and ISO_N 4.6 fF at tt.

.. list-table:: At an input slew of 0.08 ns into 15 fF (python -m char.datasheet)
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
     - di_iso_hi_x1
     - A to Y
     - 140.9
     - 127.6
     - 164.6
     - 204.3
     - !A&ISO_N
     - 18.144
   * - tt
     - di_iso_hi_x1
     - ISO_N to Y
     - 148.0
     - 134.2
     -
     -
     -
     -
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
     - sg13g2_or2_1
     - A to X
     - 127.1
     - 156.6
     - 114.9
     - 145.6
     - !A&!B
     - 9.072
   * - ss
     - di_iso_hi_x1
     - A to Y
     - 206.3
     - 187.1
     - 879.7
     - 1298.4
     - !A&ISO_N
     - 18.144
   * - ss
     - di_iso_hi_x1
     - ISO_N to Y
     - 219.4
     - 200.7
     -
     -
     -
     -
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
     - sg13g2_or2_1
     - A to X
     - 184.2
     - 233.5
     - 522.7
     - 660.0
     - !A&!B
     - 9.072

Against sg13g2_or2_1, which performs the same function, the cell is 11% slower rising from A at tt but 19% faster falling. It leaks 43% more on average and takes twice the area. In return, a floating A reaches no gate while isolation is asserted, and A and ISO_N cannot be exchanged unnoticed.

Leakage
-------

Leakage in an input state is the net power delivered by every source, the input pins included. The bench ``benches/iso_standby.sp`` holds di_iso_hi_x1 beside di_iso_lo_x1, on the extracted netlists at tt (1.2 V, 25 C). It takes the four driven states and the isolated state with A left without a source. You get the table below from ``signoff sim signoff/dimrail.toml iso_standby --corner tt``.

.. list-table:: Leakage at tt, all sources
   :header-rows: 1

   * - A
     - ISO_N
     - leakage (pW)
   * - 0
     - 0
     - 175.1
   * - 1
     - 0
     - 124.8
   * - floating
     - 0
     - 124.8
   * - 0
     - 1
     - 204.3
   * - 1
     - 1
     - 154.3

The worst state (A = 0, ISO_N = 1) is 1.85 times the 110.3 pW cell_leakage_power of sg13g2_buf_1 in the kit's typical Liberty. That is within the limit of twice that figure, which the spec row iso_hi_standby_leakage holds. With A floating, the leakage of the transmission gate itself brings A to the clamped level of X, so the state leaks as A = 1 does.

The characteriser measures the same five states in its own operating-point runs, and the two methods agree to 0.01 pW. The Liberty gives the four driven states with a when each. It gives the floating one as a comment beside them (the floating row of the table above at tt, 530.7 pW at ss), because no when can name an undriven pin, and a second when over the same levels would count that leakage twice in a power analysis. ``tests/test_leakage_views.py`` holds the worst state of the Liberty to that of the bench within 1 %.

Supply modes and planted faults
-------------------------------

The intent names the normal mode and the isolated mode, in which ISO_N is held at 0 and A floats. ``dimrail check`` is clean in both (``make dimrail``, and ``tests/test_dimrail_rules.py`` on the schematic).

``tests/test_dimrail_rules.py`` also plants two mistakes in copies of the schematic and checks them against what should fire. Both results are what the rules should report.

.. list-table:: Planted mistakes
   :header-rows: 1

   * - mistake
     - rules that fire
     - cause
   * - A and ISO_N exchanged inside the cell
     - static path only, in the isolated mode only
     - the isolated mode leaves the ISO_N gates of the cell floating, and the clamp and the pass NMOS then join VDD to the held ISO_N pin
   * - an NMOS clamp from X to VSS in place of the PMOS clamp
     - static path and floating
     - the clamp is on while the cell is transparent, so a high A is joined to VSS, and off while it is isolated, so X floats
