# Core inverter behind an lvsres net breaker
cell = "cdl_lvsres"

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
