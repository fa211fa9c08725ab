# Latch with a keeper, written through a transmission gate while EN is high
cell = "keeper"

[supplies]
VDD = 1.2
VSS = 0.0

[pins.D]
direction = "input"
domain = "VDD"

[pins.EN]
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
