# di_lsup_x1 with its supplies named vdd, iovdd and vss

cell = "renamed_supplies"

[supplies]
vdd = 1.2
iovdd = 3.3
vss = 0.0

[pins.a]
direction = "input"
domain = "vdd"

[pins.y]
direction = "output"
domain = "iovdd"

[pins.vdd]
direction = "inout"
use = "power"

[pins.iovdd]
direction = "inout"
use = "power"

[pins.vss]
direction = "inout"
use = "ground"
