resolution: 5
kits:
  sky130A:
    vdd: 1.8
    refn: 0.80
    refp: high
