# Down shifter
cell = "lsdn"

[supplies]
VDD = 1.2
VDDH = 3.3
VSS = 0.0

[pins.A]
direction = "input"
domain = "VDDH"

[pins.Y]
direction = "output"
domain = "VDD"

[pins.VDD]
direction = "inout"
use = "power"

[pins.VDDH]
direction = "inout"
use = "power"

[pins.VSS]
direction = "inout"
use = "ground"

[[mode]]
name = "normal"
supplies = {VDD = 1.2, VDDH = 3.3, VSS = 0.0}

# VDDH off is outside the specification, and A then floats into the hv inverter
[[mode]]
name = "vddh_off"
supplies = {VDD = 1.2, VDDH = 0.0, VSS = 0.0}
floating = ["A"]
