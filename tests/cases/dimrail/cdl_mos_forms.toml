# Core buffer in the CDL form of the kit's libraries
cell = "cdl_mos_forms"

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
