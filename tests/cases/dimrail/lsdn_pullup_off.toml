# di_lsdn_x1 with its output PMOS held off by VDD

cell = "lsdn_pullup_off"
kind = "level_shifter"
function = "Y = A"

# VDDH has no pin on this cell; it only names the level of A
[supplies]
VDD = 1.2
VDDH = 3.3
VSS = 0.0

[pins.A]
direction = "input"
domain = "VDDH"

[pins.Y]
direction = "output"
domain = "VDD"
function = "A"

[pins.VDD]
direction = "inout"
use = "power"

[pins.VSS]
direction = "inout"
use = "ground"

[[mode]]
name = "normal"
supplies = {VDD = 1.2, VDDH = 3.3, VSS = 0.0}

# With VDDH off, A floats into the hv inverter and both of its devices conduct
[[mode]]
name = "vddh_off"
supplies = {VDD = 1.2, VDDH = 0.0, VSS = 0.0}
floating = ["A"]
specified = false
