# Core and VDDH inverters of devices at the limits of their model range
cell = "mos_at_limits"

[supplies]
VDD = 1.2
VDDH = 3.3
VSS = 0.0

[pins.A]
direction = "input"
domain = "VDD"

[pins.Y]
direction = "output"
domain = "VDD"

[pins.B]
direction = "input"
domain = "VDDH"

[pins.Z]
direction = "output"
domain = "VDDH"

[pins.VDD]
direction = "inout"
use = "power"

[pins.VDDH]
direction = "inout"
use = "power"

[pins.VSS]
direction = "inout"
use = "ground"
