# the second arrangement has a row of eight 1 um fingers, wider than the column

[[arrangement]]
kit = "sky130A"
candidate = "small"
mirror = [["vinp", "vinn"], ["pre_p", "pre_n"]]
rings = [["ring bottom", "ring top"]]
name = "pair and latch"

[[arrangement.row]]
name = "ring bottom"
tap = "p"
net = "vss"

[[arrangement.row]]
name = "pair"
pair = { da = "pre_n", db = "pre_p", ga = "vinp", gb = "vinn", s = "pre_tail" }
w = 8.0
l = 1.0
fingers = 2
dummies = 1
rows = 2
tail = "bias"

[[arrangement.row]]
name = "ring top"
tap = "p"
net = "vss"

[[arrangement]]
kit = "sky130A"
candidate = "small"
mirror = [["vinp", "vinn"], ["pre_p", "pre_n"]]
rings = [["ring bottom", "ring top"]]
name = "wide row in the ring"

[[arrangement.row]]
name = "ring bottom"
tap = "p"
net = "vss"

[[arrangement.row]]
name = "wide"
kind = "n"
islands = [{ name = "M9", drain = "pre_tail", gate = "bias", source = "vss", w = 1.0, l = 1.0, fingers = 8 }]

[[arrangement.row]]
name = "pair"
pair = { da = "pre_n", db = "pre_p", ga = "vinp", gb = "vinn", s = "pre_tail" }
w = 8.0
l = 1.0
fingers = 2
dummies = 1
rows = 2
tail = "bias"

[[arrangement.row]]
name = "ring top"
tap = "p"
net = "vss"
