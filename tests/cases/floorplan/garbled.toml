[[arrangement]
kit = "sky130A"
