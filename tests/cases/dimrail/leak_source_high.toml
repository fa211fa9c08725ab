# PMOS between VDDH and VDD
cell = "leak_source_high"

[supplies]
VDD = 1.2
VDDH = 3.3
VSS = 0.0

[pins.EN]
direction = "input"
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
