* p-load preamp with common-mode feedback, StrongARM latch and set-reset latch:
* comparator study candidate
.subckt comparator vinp vinn clk out bias vdd vss
* input pair on the bias mirror's tail
Xpre_M1 pre_n vinp pre_tail vss sg13_lv_nmos w=32u l=1u ng=4
Xpre_M2 pre_p vinn pre_tail vss sg13_lv_nmos w=32u l=1u ng=4
Xpre_M3 pre_tail bias vss vss sg13_lv_nmos w=32u l=3u ng=4
* current-source loads on the common-mode feedback line
Xpre_M5 pre_p pre_feedback vdd vdd sg13_lv_pmos w=4u l=1u ng=1
Xpre_M6 pre_n pre_feedback vdd vdd sg13_lv_pmos w=4u l=1u ng=1
* common-mode sense: pmos in triode, gates on vss; they carry no current at
* balance, so their mismatch adds no offset, and they set the differential load
Xpre_M7 pre_p vss pre_cm vdd sg13_lv_pmos w=0.3u l=2u ng=1
Xpre_M8 pre_n vss pre_cm vdd sg13_lv_pmos w=0.3u l=2u ng=1
* level shift: the loads' gates follow the sensed common mode down by an nmos
* gate-source voltage, which puts the outputs near vdd less the loads' saturation
Xpre_M9 vdd pre_cm pre_feedback vss sg13_lv_nmos w=4u l=1u ng=1
Xpre_M10 pre_feedback bias vss vss sg13_lv_nmos w=8u l=3u ng=1
* StrongARM latch
Xlatch_MT latch_x clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2
Xlatch_M1 latch_p pre_p latch_x vss sg13_lv_nmos w=8u l=0.5u ng=2
Xlatch_M2 latch_q pre_n latch_x vss sg13_lv_nmos w=8u l=0.5u ng=2
Xlatch_M3 latch_lo latch_hi latch_p vss sg13_lv_nmos w=8u l=0.3u ng=1
Xlatch_M4 latch_hi latch_lo latch_q vss sg13_lv_nmos w=8u l=0.3u ng=1
Xlatch_M5 latch_lo latch_hi vdd vdd sg13_lv_pmos w=8u l=0.3u ng=1
Xlatch_M6 latch_hi latch_lo vdd vdd sg13_lv_pmos w=8u l=0.3u ng=1
Xlatch_MR1 latch_lo clk vdd vdd sg13_lv_pmos w=0.5u l=0.3u ng=1
Xlatch_MR2 latch_hi clk vdd vdd sg13_lv_pmos w=0.5u l=0.3u ng=1
Xlatch_MR3 latch_p clk vdd vdd sg13_lv_pmos w=0.5u l=0.3u ng=1
Xlatch_MR4 latch_q clk vdd vdd sg13_lv_pmos w=0.5u l=0.3u ng=1
* set-reset latch
Xlatch_MN1 out outb latch_s1 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
Xlatch_MN2 latch_s1 latch_lo vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1
Xlatch_MN3 outb out latch_s2 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
Xlatch_MN4 latch_s2 latch_hi vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1
Xlatch_MP1 out latch_lo vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1
Xlatch_MP2 out outb vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1
Xlatch_MP3 outb latch_hi vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1
Xlatch_MP4 outb out vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1
.ends comparator

* the preamp alone, for its gain bench
.subckt preamp inp inn outp outn bias vdd vss
* input pair on the bias mirror's tail
Xpre_M1 outn inp pre_tail vss sg13_lv_nmos w=32u l=1u ng=4
Xpre_M2 outp inn pre_tail vss sg13_lv_nmos w=32u l=1u ng=4
Xpre_M3 pre_tail bias vss vss sg13_lv_nmos w=32u l=3u ng=4
* current-source loads on the common-mode feedback line
Xpre_M5 outp pre_feedback vdd vdd sg13_lv_pmos w=4u l=1u ng=1
Xpre_M6 outn pre_feedback vdd vdd sg13_lv_pmos w=4u l=1u ng=1
* common-mode sense: pmos in triode, gates on vss; they carry no current at
* balance, so their mismatch adds no offset, and they set the differential load
Xpre_M7 outp vss pre_cm vdd sg13_lv_pmos w=0.3u l=2u ng=1
Xpre_M8 outn vss pre_cm vdd sg13_lv_pmos w=0.3u l=2u ng=1
* level shift: the loads' gates follow the sensed common mode down by an nmos
* gate-source voltage, which puts the outputs near vdd less the loads' saturation
Xpre_M9 vdd pre_cm pre_feedback vss sg13_lv_nmos w=4u l=1u ng=1
Xpre_M10 pre_feedback bias vss vss sg13_lv_nmos w=8u l=3u ng=1
.ends preamp
