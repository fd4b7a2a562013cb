* pair: input of tests/test_structure.py, drawn by tests/structure_layouts.py (PAIR_ROWS)
.subckt pair da db ga gb bias vss
XM1 da ga tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2
XM2 db gb tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2
XMT tail bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1
XMD1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1
XMD2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1
XMD3 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1
XMD4 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1
.ends pair
