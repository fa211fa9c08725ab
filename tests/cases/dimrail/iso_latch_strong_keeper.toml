# Isolation latch
cell = "iso_latch_strong_keeper"

[supplies]
VDD = 1.2
VSS = 0.0

[pins.A]
direction = "input"
domain = "VDD"

[pins.ISO_N]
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

[[mode]]
name = "normal"
supplies = {VDD = 1.2, VSS = 0.0}

[[mode]]
name = "isolated"
supplies = {VDD = 1.2, VSS = 0.0}
held = {ISO_N = 0}
floating = ["A"]
