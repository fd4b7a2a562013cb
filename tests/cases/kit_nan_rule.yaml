grid: 0.005
layers:
  poly: [66, 20]
devices:
  nmos: sky130_fd_pr__nfet_01v8
rules:
  poly.1a: 0.15
  poly.2: .nan
  licon.1: 0.17
