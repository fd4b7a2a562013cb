* pair, written by hand in the form of signoff's RC netlist: net a's inner node eliminated
* (10, 10 and 20 Ohm star to a 25, 50, 50 Ohm triangle)
.subckt pair a b vss
X0 a__t0 b__t0 vss__t0 sky130_fd_pr__res_high_po_0p35 l=1
X1 a__t1 b vss__t1 sky130_fd_pr__res_high_po_0p35 l=1
Rw0 a a__t0 25
Rw1 a a__t1 50
Rw2 a__t0 a__t1 50
Rw3 b b__t0 5
Rw4 vss vss__t0 1
Rw5 vss vss__t1 1
.ends pair
