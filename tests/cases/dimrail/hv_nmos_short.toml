# VDDH inverter with an hv NMOS at L = 0.13 um
cell = "hv_nmos_short"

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
