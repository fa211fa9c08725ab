# Up shifter with enable
cell = "lsup_en"

[supplies]
VDD = 1.2
VDDH = 3.3
VSS = 0.0

[pins.A]
direction = "input"
domain = "VDD"

[pins.EN]
direction = "input"
domain = "VDDH"

[pins.Y]
direction = "output"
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

# The core is off, so A floats and EN must hold the output low
[[mode]]
name = "core_off"
supplies = {VDD = 0.0, VDDH = 3.3, VSS = 0.0}
held = {EN = 0}
floating = ["A"]
