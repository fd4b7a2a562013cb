resolution: 5
kits:
  ihp-sg13g2:
    vdd: 1.2
    refn: 0.55
    refp: 0.95
