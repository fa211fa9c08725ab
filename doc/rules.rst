Dimrail rules
=============

Dimrail checks a cell at switch level in every input state of every supply mode that its intent declares. It reads the netlist that the kit's KLayout LVS deck extracts from the layout, so it sees the cell as drawn. Each transistor is a switch between its source and drain. An NMOS conducts when its gate is above 0 V, and a PMOS when its gate is below the voltage of its body. The sources are the supplies at the mode's voltages and the input pins, each driven at 0 V or at the voltage of its own domain supply.

Nets are evaluated to a fixed point. A net joined through conducting switches to sources at one voltage takes that voltage. Joined to sources at different voltages it is a fight, and joined to none it floats. A net whose every switch, on or off, leads only to supplies at one voltage is held there by leakage, which is how a core inverter behaves with VDD and VSS both at 0 V. Nets on feedback loops are seeded with each level they can take, and only the consistent fixed points are kept as stored states. A fight on a loop net is a transient of a write and is never kept. A MOS with its gate on one of its own diffusion terminals, as in the kit's tie cells, conducts one way only.

An input that the mode declares floating is taken as mid-rail in the static-path rule, so every switch it gates conducts. In the floating rule it takes both levels. A net that floats keeps its charge, and the rules try it at each level it can take.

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

The weak-level and ratio rules are not built yet.

Intent
------

A di\_ cell's ``cells/CELL/intent.toml`` gives its supplies with their nominal voltages, each pin's direction and domain, and its supply modes. A mode gives every supply a voltage, and may hold inputs at a level (``held = {EN = 0}``) and declare inputs that float (``floating = ["A"]``). A cell with no mode has one, named normal, with every supply at its nominal voltage. A kit cell gets VDD at 1.2 V, VSS at 0 V, and the pin directions of the kit's LEF.

Limits
------

The body of a PMOS bounds the level of its gate at which it conducts. A PMOS whose well sits above its own source supply is therefore taken as conducting with its gate at its source's level. This only arises in a cell that already breaks the domain rule, where it adds a false static path. The case stands in ``tests/test_dimrail_rules.py`` as a listed miss and in signoff/pending.

Switch levels know no threshold or strength. A core inverter at 0.1 V still switches, and a ratioed write is taken to win. Strength is the ratio rule's task.
