# A small rule file with two layers, two devices and three rules.
grid: 0.005
layers:
  diff: [65, 20]
  poly: [66, 20]
devices:
  nmos: sky130_fd_pr__nfet_01v8
  pmos: sky130_fd_pr__pfet_01v8
rules:
  poly.1a: 0.15
  poly.2: 0.21
  licon.1: 0.17
