# Three supplies driving one net, listed in reverse
cell = "three_sources_reversed"

[supplies]
VSS = 0.0
VDD = 1.2
VDDH = 3.3

[pins.X]
direction = "output"
domain = "VDDH"

[pins.VSS]
direction = "inout"
use = "ground"

[pins.VDD]
direction = "inout"
use = "power"

[pins.VDDH]
direction = "inout"
use = "power"
