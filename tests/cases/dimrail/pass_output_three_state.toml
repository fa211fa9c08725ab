# NMOS pass gate to a three-state output
cell = "pass_output_three_state"

[supplies]
VDD = 1.2
VSS = 0.0

[pins.A]
direction = "input"
domain = "VDD"

[pins.EN]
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
