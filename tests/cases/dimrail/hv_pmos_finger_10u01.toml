# VDDH inverter with hv PMOS fingers of 10.01 um
cell = "hv_pmos_finger_10u01"

[supplies]
VDD = 1.2
VDDH = 3.3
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

[pins.VSS]
direction = "inout"
use = "ground"
