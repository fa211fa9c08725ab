# Two inverters inside child cells
cell = "child_labels"

[supplies]
vdd = 1.2
vss = 0.0

[pins.core]
direction = "input"
domain = "vdd"

[pins.ngate]
direction = "output"
domain = "vdd"

[pins.pgate]
direction = "output"
domain = "vdd"

[pins.vdd]
direction = "inout"
use = "power"

[pins.vss]
direction = "inout"
use = "ground"
