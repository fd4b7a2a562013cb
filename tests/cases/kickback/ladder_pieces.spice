* ladder pieces: tap 16 in three pieces with 9 fF to other nets, and 7 fF between its own pieces
.subckt ladder refp refn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 vss
R1 tap15 tap16 100
R2 tap16 tap16__1 1
R3 tap16__1 tap16__2 1
R4 tap16 tap17 100
C1 tap15 vss 4e-15
C2 tap16 vss 3e-15
C3 tap16__1 vss 2e-15
C4 tap16__2 tap17 1.5e-15
C5 tap16 tap16__2 7e-15
C6 tap15 tap16__1 2.5e-15
C7 tap17 vss 1e-15
.ends ladder
