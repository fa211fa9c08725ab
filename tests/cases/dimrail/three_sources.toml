# Three supplies driving one net
cell = "three_sources"

[supplies]
VDDH = 3.3
VDD = 1.2
VSS = 0.0

[pins.VDDH]
direction = "inout"
use = "power"

[pins.VDD]
direction = "inout"
use = "power"

[pins.VSS]
direction = "inout"
use = "ground"

[pins.X]
direction = "output"
domain = "VDDH"
