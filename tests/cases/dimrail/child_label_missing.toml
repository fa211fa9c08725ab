# Two inverters inside child cells, one output without a parent label
cell = "child_label_missing"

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
