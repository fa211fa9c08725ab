# Hv inverter on VDDH, A from a supply at 3.30 V
cell = "hv_inverter_a3v30"

[supplies]
VDD = 1.2
VDDH = 3.3
VDDA = 3.30
VSS = 0.0

[pins.A]
direction = "input"
domain = "VDDA"

[pins.Y]
direction = "output"
domain = "VDDH"

[pins.VDDH]
direction = "inout"
use = "power"

[pins.VSS]
direction = "inout"
use = "ground"
