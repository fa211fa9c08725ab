# Core inverter with CDL antenna diodes
cell = "cdl_diodes"

[supplies]
vdd = 1.2
vss = 0.0

[pins.a]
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
