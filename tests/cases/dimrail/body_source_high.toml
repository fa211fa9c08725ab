# PMOS in the VDD well beside a VDDH pull-up
cell = "body_source_high"

[supplies]
VDD = 1.2
VDDH = 3.3
VSS = 0.0

[pins.X]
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
