[[arrangement]]
kit = "sky130A"
candidate = "small"
mirror = [["vinp", "vinn"], ["pre_p", "pre_n"]]
rings = [["ring bottom", "ring top"]]
name = "latch row that is not there"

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

[[arrangement.latch]]
row = "p middle"
right = [{ name = "M4", drain = "pre_tail", gate = "clk", source = "vss", w = 2.0, l = 0.15, fingers = 2 }]
