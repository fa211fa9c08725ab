# Core inverters on VDD and VDDH
cell = "second_supply_1v20"

[supplies]
VDD = 1.2
VDDH = 1.2
VSS = 0.0

[pins.A]
direction = "input"
domain = "VDD"

[pins.B]
direction = "input"
domain = "VDDH"

[pins.Y]
direction = "output"
domain = "VDD"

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
