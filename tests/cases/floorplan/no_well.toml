[[arrangement]]
kit = "sky130A"
candidate = "small"
mirror = [["vinp", "vinn"], ["pre_p", "pre_n"]]
rings = [["ring bottom", "ring top"]]
name = "p row without a well"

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

[[arrangement.row]]
name = "loads"
kind = "p"
islands = [{ devices = ["M6", "M5"], strips = ["pre_n", "vdd", "pre_p"], gates = ["bias", "bias"], w = 2.0, l = 1.0 }]

[[arrangement.row]]
name = "top tap"
tap = "p"
net = "vss"
