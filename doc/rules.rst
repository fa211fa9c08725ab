Dimrail rules
=============

Dimrail checks a cell at switch level in every input state of every supply mode that its intent declares. It reads the netlist that the kit's KLayout LVS deck extracts from the layout, so it sees the cell as drawn. Each transistor is a switch between its source and drain. An NMOS conducts when its gate is above 0 V. A PMOS conducts when its gate is below the voltage of its body, or below the highest level that its drain or source can reach where that is lower. The sources are the supplies at the voltages of the mode and the input pins, each driven at 0 V or at the voltage of its own domain supply.

Nets are evaluated to a fixed point. A net joined through conducting switches to sources at one voltage takes that voltage. A net joined to sources at different voltages is a fight, and a net joined to none floats. An off switch is no path to a rail.

.. list-table:: Rules
   :header-rows: 1

   * - rule
     - fires when
   * - static path
     - In some state, conducting switches join two sources at different voltages. Sources at the same voltage, such as VDD at 0 V and VSS with the core off, count as one node. The report gives the path from the highest source to the lowest.
   * - floating
     - In some state, a net that gates a switch, or an output pin that the intent does not declare three-state, has no conducting path to a source. Nets that touch only diffusion, such as stack nodes, are not reported.
   * - domain
     - An lv device has its gate, drain or source on a net that reaches a source above the core supply, or on a supply or input pin of a higher domain. A PMOS body sits below the highest level that its drain or source reaches. One well holds lv and hv PMOS on different supplies. Two supplies are one net in the layout, in which case no state is evaluated.
   * - weak level
     - In some state, a net that gates a PMOS is at 1 but reaches its source only through paths that hold an NMOS, or a net that gates an NMOS is at 0 and reaches its source only through paths that hold a PMOS. A restorer that conducts in that state gives a path of the strong type and clears the finding. A net at 1, an input pin included, also fires when it is below the level that the PMOS it gates has on its source or drain. The report gives the net, the path to its source and the gated devices.
   * - ratio
     - A write against a stored holder has a writer-to-holder strength ratio below the margin of its fight type and direction, at its worst cold point. A fight of no known type, or of a type and direction without a margin, is never judged. It is reported by name after the other rules, and the check ends with exit status 2.

Stored states and special cases
-------------------------------

Nets on feedback loops are seeded with each level they can take, and the consistent fixed points are kept as stored states. A fight on a loop net is usually a transient of a write. Once the writer wins, the loop flips and the fight ends, so the fight is not kept. The writer is the side that reaches the net through switches that no loop net gates. When the net, taken at the level of its writer, still fights, the loop cannot follow the write and the fight lasts. Such a state is kept, and the static-path rule reports it with its path. A branch of the evaluation that never settles is dropped. Only when every branch of a state oscillates, as in a ring oscillator, is the state undecided and the cell refused.

A device whose gate sits on the rail at one of its own terminals (a PMOS gated by its VDD source, an NMOS gated by VSS) is off in every state. A MOS with its gate on one of its own diffusion terminals, as in the kit's tie cells, conducts one way only. A net is held by leakage only where every switch of the net, on or off, leads to supplies at one voltage and one of them is switched off in the mode. The net is then held at that voltage, which is how a core inverter behaves with VDD and VSS both at 0 V.

An input that the mode declares floating is taken as mid-rail in the static-path rule, so every switch it gates conducts. In the floating rule it takes both levels. A net that floats keeps its charge, and the rules try it at each level it can take.

Ratio
-----

The ratio rule judges the fights that the switch level takes as won. From each stored state, every input that the mode leaves free is changed, and the circuit is stepped to the new state. A net is in a fight when a path that the change opened drives it while a path that a stored net holds on still conducts. The writer is then taken to win, and the stepping goes on, so that a fight further down the cell is found too. A fight with a load that no stored net holds, such as a pseudo-NMOS load, is a static path and not a ratio finding.

.. list-table:: Fight types
   :header-rows: 1

   * - type
     - how it is recognised
     - example
   * - dcvsl
     - the holder and the fought net feed each other through devices of the holder's kind only
     - the cross-coupled PMOS of di_lsup_x1
   * - restorer
     - the holder is fed back through an inverter from the fought net, and the writer comes from a supply
     - the restorer PMOS of a half latch
   * - latch
     - the holder is part of an inverter that its own gate net drives, and the writer comes from a supply
     - the latch PMOS of a half latch, written by its reset
   * - keeper
     - the writer comes from an input pin
     - a write through a transmission gate into a latch

A holder whose feedback matches none of these rows has no type. You will see its fight listed with the kind ``unknown`` and the verdict ``NOT JUDGED``, and the error names the net, the state change, the writers and the holders.

The strength of a device is its W/L times the current per square of its class and length from ``dimrail/data/unit_currents.csv``. The current is taken with the gate at the supply that drives it and the drain at half of the supply that the fight is at. The table holds each class at a set of lengths (0.13 um to 4 um for lv devices, 0.45 um to 5 um for hv devices), because a long device carries far more per square than a short one. A length between two of them takes the current between theirs on log scales. A device outside the lengths of its class cannot be judged, and the fight is reported by name as one that could not be. Devices in series add as resistances and devices in parallel as conductances, and the network is solved as such.

An input pin that writes is driven through the weakest x1 stack of sg13g2_stdcell for its edge. A rising write comes through the four series PMOS of sg13g2_nor4_1 and a falling one through the four series NMOS of sg13g2_nand4_1, with their sizes read from the kit's CDL.

The ratio of writer to holder strength is computed at ss_cold, sf_cold and fs_cold (every process at -40 C with VDD at 1.08 V and VDDH at 3.6 V). The lowest one is judged against the margin of its type and direction in ``dimrail/data/margins.toml``. The report gives every fight with its ratio, cold point and margin, whether it passes or not.

You rewrite the unit-current table with ``python -m dimrail.unit_currents``. The margins come from the Ratio margin study page.

Intent
------

The ``cells/CELL/intent.toml`` of a di\_ cell gives its supplies with their nominal voltages, the direction and domain of each pin, and its supply modes. A mode gives every supply a voltage. It may hold inputs at a level (``held = {EN = 0}``) and declare inputs that float (``floating = ["A"]``). A cell with no mode has one, named normal, with every supply at its nominal voltage. A kit cell gets VDD at 1.2 V, VSS at 0 V, and the pin directions of the kit's LEF.

Supplies are known by their role, never by their name. The role comes from the nominal voltage in the intent. 0 V is ground, the lowest voltage above it is the core supply, and any higher one is an I/O supply. A cell whose supplies are called vdd, iovdd and vss (as in sg13g2_io) is therefore checked and judged exactly as one with VDD, VDDH and VSS.

Netlists
--------

``dimrail check`` reads three kinds of netlist, and gives the same findings on each for every di\_ cell (``tests/test_dimrail_cli.py``, ``test_built_cell``).

.. list-table::
   :header-rows: 1

   * - netlist
     - written by
     - how it is read
   * - ``CELL_extracted.cir``
     - the kit's KLayout LVS deck, which ``dimrail check CELL.gds`` runs
     - MOS devices as M lines; tap resistors (ntap1, ptap1), written with no value, join the well or substrate net to its supply
   * - ``build/extracted/CELL.spice``
     - ``signoff extract`` (Magic)
     - devices as subcircuit calls (X0 d g s b sg13_lv_nmos); wiring capacitance is left out
   * - ``cells/CELL/CELL.cdl``
     - hand-written schematic, or the kit's CDL
     - child subcircuits are flattened into the cell, with the CDL slash and the multiplier m

Pin names are matched in any case, because the SPICE reader writes names in upper case and the kit's libraries spell their pins in either case. The kit's deck names a net after every label on it, those of child cells included (``ngate|o``). Such a net takes the name of the one intent pin among its labels.

The labels of the top cell win. Before the deck runs on a GDS, a label of a child that repeats a label of the top cell is removed, so a child pin named Y on the A net of the top cell names nothing. A netlist read without its GDS shows only the joined names, so there a pin name that stands alone on another net is taken as the pin of that net. A pin that no net carries is reported as missing. Two signal pins on one net, or one pin on two nets, stop the check. Two supplies on one net are the domain finding above.

Capacitors and diodes never conduct but keep their nets. Taps, lvsres net breakers and metal resistors are wires. A poly resistor (rsil, rppd, rhigh) or a bipolar transistor is read and then stops the check, because it conducts in every state and the switch graph has no edge for it. So does a device class that Dimrail does not know, and a call to a subcircuit that the netlist does not define. A line that cannot be read stops the check with the file and line.

A MOS whose W or L lies outside the range that the kit's model files state for its class stops the check, and the error names the device and the range, because no switch-level judgement of it means anything. The ranges are read from the comment blocks headed "Valid range for model" in sg13g2_moslv_parm.lib and sg13g2_moshv_parm.lib of the kit's ngspice models.

.. list-table::
   :header-rows: 1

   * - class
     - L (um)
     - W (um)
   * - sg13_lv_nmos, sg13_lv_pmos
     - 0.13 to 10
     - 0.15 to 10
   * - sg13_hv_nmos
     - 0.45 to 10
     - 0.30 to 10
   * - sg13_hv_pmos
     - 0.40 to 10
     - 0.30 to 10

The kit's deck writes parallel fingers as one device with their summed width, so on its netlists the width is judged on that sum. Only a CDL line with ng judges each finger.

Limits
------

A core PMOS drawn in a VDDH well is judged from the levels that its drain and source can reach, not from its well, so it is off with its gate at VDD. The well itself is the domain finding.

A 1 below the source of a PMOS also turns that PMOS on at switch level, so the static-path rule usually reports the same state. The weak-level rule names the gate that causes it.

A diode-connected device, as in a tie cell, is not taken as gated by its own diffusion net. It stops a threshold short of the level on its far side, so the weak-level rule never counts it as a strong path. The ratio rule takes such a device as a load, never as a holder, and leaves it out of a fight on its own gate net, because at the start of the write its gate and drain sit together at the held level. The static path that it makes once the write has won is reported by the static-path rule.

Switch levels know no threshold or strength. A core inverter at 0.1 V still switches, and a ratioed write is taken to win. Strength is the task of the ratio rule.
