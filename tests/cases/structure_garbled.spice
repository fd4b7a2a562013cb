* pair with a line that is not SPICE: input of tests/test_structure.py
.subckt pair da db ga gb bias vss
XM1 da ga tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2
M2 db gb tail
XM2 db gb tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2
.ends pair
