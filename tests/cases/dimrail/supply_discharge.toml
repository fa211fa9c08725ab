# VDD discharge switch
cell = "supply_discharge"

[supplies]
VDD = 1.2
VDDH = 3.3
VSS = 0.0

[pins.OFF]
direction = "input"
domain = "VDDH"

[pins.VDD]
direction = "inout"
use = "power"

[pins.VDDH]
direction = "inout"
use = "power"

[pins.VSS]
direction = "inout"
use = "ground"

[[mode]]
name = "normal"
supplies = {VDD = 1.2, VDDH = 3.3, VSS = 0.0}
held = {OFF = 0}

[[mode]]
name = "core_off"
supplies = {VDD = 0.0, VDDH = 3.3, VSS = 0.0}
held = {OFF = 1}

# VDD still 0.1 V above VSS when the discharge switch closes
[[mode]]
name = "core_residue"
supplies = {VDD = 0.1, VDDH = 3.3, VSS = 0.0}
held = {OFF = 1}
