# M10 drawn as two 4 um fingers, where the netlist has one of 8 um

[[arrangement]]
kit = "sky130A"
candidate = "pload"
name = "sink in two fingers"
netlist = "../../../benches/study/sky130A/pload.spice"
mirror = [["vinp", "vinn"], ["pre_p", "pre_n"]]
rings = [["ring bottom", "ring top"]]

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
row = "n"
right = [{ name = "pre_M10", drain = "pre_feedback", gate = "bias", source = "vss", w = 4.0, l = 1.0, fingers = 2 }]

[[arrangement.latch]]
row = "n logic"
left = [{ name = "pre_M9", drain = "vdd", gate = "pre_cm", source = "pre_feedback", w = 1.0, l = 1.0 }]

[[arrangement.latch]]
row = "p"
middle = [{ devices = ["pre_M5", "pre_M6"], strips = ["pre_p", "vdd", "pre_n"], gates = ["pre_feedback", "pre_feedback"], w = 4.0, l = 1.0 }]

[[arrangement.latch]]
row = "p logic"
middle = [{ devices = ["pre_M7", "pre_M8"], strips = ["pre_p", "pre_cm", "pre_n"], gates = ["vss", "vss"], w = 0.42, l = 2.0 }]
