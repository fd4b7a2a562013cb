# the second arrangement makes the latch's top row wider than the column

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
name = "wide latch row"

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
row = "p logic"
right = [{ devices = ["M7", "M8", "M8", "M7", "M7", "M8"], strips = ["pre_p", "pre_cm", "pre_n", "pre_cm", "pre_p", "pre_cm", "pre_n"], gates = ["vss", "vss", "vss", "vss", "vss", "vss"], w = 0.42, l = 1.0 }]
