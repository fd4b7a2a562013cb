* ideal clocked comparator whose trip point follows its last decision, for tests/test_hysteresis.py

* bias diodes of both kits
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 nf=1
R1 d s 10k
.ends
.subckt sg13_lv_nmos d g s b w=1 l=1 ng=1
R1 d s 10k
.ends

* next follows the decision while clk is low, and out takes it over while clk is high;
* trip_high and trip_low are global parameters that the test sets
.subckt comparator vinp vinn clk out bias vdd vss
Btrip trip vss v = v(out, vss) > v(vdd, vss) / 2 ? {trip_high} : {trip_low}
Bnext next vss i = (v(clk, vss) < v(vdd, vss) / 2) * 10m * (v(next, vss) - (v(vinp, vinn) > v(trip, vss) ? v(vdd, vss) : 0))
Cnext next vss 1p
Rnext next vss 1T
Bout out vss i = (v(clk, vss) > v(vdd, vss) / 2) * 10m * (v(out, vss) - v(next, vss))
Cout out vss 1p
Rout out vss 1T
.ends
