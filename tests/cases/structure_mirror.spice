* mirror, sky130A: input of tests/test_structure.py, drawn by tests/structure_layouts.py (MIRROR_ROWS)
.subckt mirror bias out1 out2 vss
XMR bias bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2
XMO1 out1 bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2
XMO2 out2 bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2
XMD1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1
XMD2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1
XMD3 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1
XMD4 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1
.ends mirror
