# VDDH inverter with an hv NMOS at W = 0.29 um
cell = "hv_nmos_w_0u29"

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
