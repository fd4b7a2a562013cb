resolution: 5
kits:
  sky130A:
    refn: 0.80
    refp: 1.28
