# Three-inverter ring
cell = "ring_oscillator"

[supplies]
VDD = 1.2
VSS = 0.0

[pins.Y]
direction = "output"
domain = "VDD"

[pins.VDD]
direction = "inout"
use = "power"

[pins.VSS]
direction = "inout"
use = "ground"
