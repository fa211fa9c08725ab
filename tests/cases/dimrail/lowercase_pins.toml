# Core inverter with pin names in lower case
cell = "lowercase_pins"

[supplies]
vdd = 1.2
vss = 0.0

[pins.i]
direction = "input"
domain = "vdd"

[pins.o]
direction = "output"
domain = "vdd"

[pins.vdd]
direction = "inout"
use = "power"

[pins.vss]
direction = "inout"
use = "ground"
