# Core inverter whose Y label sits on two nets
cell = "pin_two_nets_suffix"

[supplies]
VDD = 1.2
VSS = 0.0

[pins.A]
direction = "input"
domain = "VDD"

[pins.Y]
direction = "output"
domain = "VDD"

[pins.VDD]
direction = "inout"
use = "power"

[pins.VSS]
direction = "inout"
use = "ground"
