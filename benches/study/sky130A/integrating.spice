* integrating preamp, StrongARM latch and set-reset latch: comparator study candidate
.subckt comparator vinp vinn clk out bias vdd vss
* input pair; the tail runs all the time, so no switch kicks the bias line or
* the pair's source at the clock edge
Xpre_M1 pre_n vinp pre_tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2
Xpre_M2 pre_p vinn pre_tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2
Xpre_M3 pre_tail bias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2
* precharge while clk is low
Xpre_MP1 pre_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
Xpre_MP2 pre_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
* timer: a small copy of the tail discharges its own node, and the latch fires
* when that node crosses the inverters' threshold, so the preamp's drop at the
* decision follows the tail current and node capacitance over corners
Xpre_M7 pre_timer bias vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1
Xpre_MP3 pre_timer clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
Xpre_MI1 pre_timerb pre_timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
Xpre_MI2 pre_timerb pre_timer vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
Xpre_MI3 pre_timerc pre_timerb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
Xpre_MI4 pre_timerc pre_timerb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
Xpre_MI5 pre_clk pre_timerc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
Xpre_MI6 pre_clk pre_timerc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
* StrongARM latch
Xlatch_MT latch_x pre_clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
Xlatch_M1 latch_p pre_p latch_x vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2
Xlatch_M2 latch_q pre_n latch_x vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2
Xlatch_M3 latch_lo latch_hi latch_p vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1
Xlatch_M4 latch_hi latch_lo latch_q vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1
Xlatch_M5 latch_lo latch_hi vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1
Xlatch_M6 latch_hi latch_lo vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1
Xlatch_MR1 latch_lo pre_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1
Xlatch_MR2 latch_hi pre_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1
Xlatch_MR3 latch_p pre_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1
Xlatch_MR4 latch_q pre_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1
* set-reset latch
Xlatch_MN1 out outb latch_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
Xlatch_MN2 latch_s1 latch_lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
Xlatch_MN3 outb out latch_s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
Xlatch_MN4 latch_s2 latch_hi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
Xlatch_MP1 out latch_lo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
Xlatch_MP2 out outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
Xlatch_MP3 outb latch_hi vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
Xlatch_MP4 outb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
.ends comparator
