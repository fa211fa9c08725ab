# VDDH inverter with its well on VNW
cell = "body_0v05_low"

[supplies]
VDDH = 3.3
VNW = 3.25
VSS = 0.0

[pins.A]
direction = "input"
domain = "VDDH"

[pins.Y]
direction = "output"
domain = "VDDH"

[pins.VDDH]
direction = "inout"
use = "power"

[pins.VNW]
direction = "inout"
use = "power"

[pins.VSS]
direction = "inout"
use = "ground"
