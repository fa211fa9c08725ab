# Core inverter in the form of the kit's SPICE views
cell = "spice_device_calls"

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
