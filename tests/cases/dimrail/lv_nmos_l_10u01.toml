# Core inverter with an lv NMOS at L = 10.01 um
cell = "lv_nmos_l_10u01"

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
