# Core inverter under a parent whose child label reuses a pin name
cell = "child_label_reuses_pin_reversed"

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
