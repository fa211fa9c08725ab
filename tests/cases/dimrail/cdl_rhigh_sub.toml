# Core inverter behind a series rhigh resistor
cell = "cdl_rhigh_sub"

[supplies]
vdd = 1.2
vss = 0.0

[pins.pad]
direction = "input"
domain = "vdd"

[pins.y]
direction = "output"
domain = "vdd"

[pins.vdd]
direction = "inout"
use = "power"

[pins.vss]
direction = "inout"
use = "ground"
