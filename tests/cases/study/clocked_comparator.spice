* ideal clocked comparator with a trip point at zero, for tests/test_study_benches.py
* stuck is a global parameter that the test sets; with stuck = 1 out never leaves vss

* bias diodes of both kits
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 nf=1
R1 d s 10k
.ends
.subckt sg13_lv_nmos d g s b w=1 l=1 ng=1
R1 d s 10k
.ends

* next follows the decision while clk is low, and out takes it over while clk is high;
* the preamp outputs and the latch clock are resistors to vss, so they never respond
.subckt comparator vinp vinn clk out bias vdd vss
Bnext next vss i = (v(clk, vss) < v(vdd, vss) / 2) * 10m * (v(next, vss) - (v(vinp, vinn) > 0 ? v(vdd, vss) : 0))
Cnext next vss 1p
Rnext next vss 1T
Bout out vss i = (v(clk, vss) > v(vdd, vss) / 2) * 10m * (v(out, vss) - (1 - {stuck}) * v(next, vss))
Cout out vss 1p
Rout out vss 1T
Rpre_p pre_p vss 1k
Rpre_n pre_n vss 1k
Rpre_clk pre_clk vss 1k
.ends
