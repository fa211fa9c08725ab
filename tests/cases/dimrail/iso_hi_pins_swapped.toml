# di_iso_hi_x1 with A and ISO_N exchanged inside the cell
cell = "iso_hi_pins_swapped"
kind = "isolation"
function = "Y = A | !ISO_N"

[supplies]
VDD = 1.2
VSS = 0.0

[pins.A]
direction = "input"
domain = "VDD"
isolation = "data"

[pins.ISO_N]
direction = "input"
domain = "VDD"
isolation = "enable"

[pins.Y]
direction = "output"
domain = "VDD"
function = "A | !ISO_N"

[pins.VDD]
direction = "inout"
use = "power"

[pins.VSS]
direction = "inout"
use = "ground"

[[mode]]
name = "normal"
supplies = {VDD = 1.2, VSS = 0.0}

# A comes from a domain that may be off, so it floats while isolation is asserted
[[mode]]
name = "isolated"
supplies = {VDD = 1.2, VSS = 0.0}
held = {ISO_N = 0}
floating = ["A"]
