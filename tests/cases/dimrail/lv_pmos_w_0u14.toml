# Core inverter with an lv PMOS at W = 0.14 um
cell = "lv_pmos_w_0u14"

[supplies]
VDD = 1.2
VSS = 0.0

[pins.A]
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
