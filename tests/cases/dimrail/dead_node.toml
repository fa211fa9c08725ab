# X floats with B = 0 and C = 1 unless VDD and VSS sit at one voltage
cell = "dead_node"

[supplies]
VDD = 1.2
VSS = 0.0

[pins.B]
direction = "input"
domain = "VDD"

[pins.C]
direction = "input"
domain = "VDD"

[pins.Y]
direction = "output"
domain = "VDD"
three_state = true

[pins.VDD]
direction = "inout"
use = "power"

[pins.VSS]
direction = "inout"
use = "ground"

[[mode]]
name = "core_off"
supplies = {VDD = 0.0, VSS = 0.0}

[[mode]]
name = "core_0v1"
supplies = {VDD = 0.1, VSS = 0.0}
