# di_lsup_x1 with its output PMOS held off by VDDH

cell = "lsup_pullup_off"
kind = "level_shifter"
function = "Y = A"

[supplies]
VDD = 1.2
VDDH = 3.3
VSS = 0.0

[pins.A]
direction = "input"
domain = "VDD"

[pins.Y]
direction = "output"
domain = "VDDH"
function = "A"

[pins.VDD]
direction = "inout"
use = "power"

[pins.VDDH]
direction = "inout"
use = "power"

[pins.VSS]
direction = "inout"
use = "ground"

# The cell is not specified with VDD off: A and A_N then float into the hv pull-downs
[[mode]]
name = "normal"
supplies = {VDD = 1.2, VDDH = 3.3, VSS = 0.0}
