# Core inverter behind a resistor with one net
cell = "cdl_resistor_one_net"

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
