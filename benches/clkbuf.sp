* clock buffer driving the clk inputs of 31 comparators over the feed and the clk strap
.param vdd=1.8
.param ibias=15u
.param refn=0.80 refp=1.28
.param lsb={(refp - refn) / 32}
* wire as flash5 draws it: a met5 feed from the buffer past the row's end to the
* clk strap at comparator 16, and the strap both ways from there, all 1.6 um wide and over
* met4; typical sheet resistance and capacitance to met4 (area and each edge) from the
* kit's Magic tech file
.param sheet=0.029 width=1.6 area=68.33e-18 fringe=82.82e-18
.param pitch=12 feed=196.5
.param rseg={sheet * pitch / width}
.param cseg={(area * width + 2 * fringe) * pitch}
.param rfeed={sheet * feed / 4 / width}
.param cfeed={(area * width + 2 * fringe) * feed / 4}

* the buffer has a supply of its own, so its power is read alone
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}

* bias: diode nfet of the tail's size, as in benches/preamp.sp
Ibias vdd bias {ibias}
XMbias bias bias 0 0 sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4

* 50 MS/s with 100 ps edges, rising at 1 ns and 21 ns
Vclk clk 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
Xbuf clk clkout vbuf 0 clkbuf
Vsense clkout column 0

* ladder taps; vin half an LSB over mid-scale, so comparators 1 to 16 decide high
Vin vin 0 {(refn + refp) / 2 + lsb / 2}
Vtap1 tap1 0 {refn + 1 * lsb}
Vtap2 tap2 0 {refn + 2 * lsb}
Vtap3 tap3 0 {refn + 3 * lsb}
Vtap4 tap4 0 {refn + 4 * lsb}
Vtap5 tap5 0 {refn + 5 * lsb}
Vtap6 tap6 0 {refn + 6 * lsb}
Vtap7 tap7 0 {refn + 7 * lsb}
Vtap8 tap8 0 {refn + 8 * lsb}
Vtap9 tap9 0 {refn + 9 * lsb}
Vtap10 tap10 0 {refn + 10 * lsb}
Vtap11 tap11 0 {refn + 11 * lsb}
Vtap12 tap12 0 {refn + 12 * lsb}
Vtap13 tap13 0 {refn + 13 * lsb}
Vtap14 tap14 0 {refn + 14 * lsb}
Vtap15 tap15 0 {refn + 15 * lsb}
Vtap16 tap16 0 {refn + 16 * lsb}
Vtap17 tap17 0 {refn + 17 * lsb}
Vtap18 tap18 0 {refn + 18 * lsb}
Vtap19 tap19 0 {refn + 19 * lsb}
Vtap20 tap20 0 {refn + 20 * lsb}
Vtap21 tap21 0 {refn + 21 * lsb}
Vtap22 tap22 0 {refn + 22 * lsb}
Vtap23 tap23 0 {refn + 23 * lsb}
Vtap24 tap24 0 {refn + 24 * lsb}
Vtap25 tap25 0 {refn + 25 * lsb}
Vtap26 tap26 0 {refn + 26 * lsb}
Vtap27 tap27 0 {refn + 27 * lsb}
Vtap28 tap28 0 {refn + 28 * lsb}
Vtap29 tap29 0 {refn + 29 * lsb}
Vtap30 tap30 0 {refn + 30 * lsb}
Vtap31 tap31 0 {refn + 31 * lsb}

* feed in four sections, then the strap; comparators 1 and 31 are the farthest
Rfeed1 column feed1 {rfeed}
Cfeed1 feed1 0 {cfeed}
Rfeed2 feed1 feed2 {rfeed}
Cfeed2 feed2 0 {cfeed}
Rfeed3 feed2 feed3 {rfeed}
Cfeed3 feed3 0 {cfeed}
Rfeed4 feed3 clk16 {rfeed}
Cfeed4 clk16 0 {cfeed}
Cwire16 clk16 0 {cseg}
Rwire17 clk16 clk17 {rseg}
Cwire17 clk17 0 {cseg}
Rwire18 clk17 clk18 {rseg}
Cwire18 clk18 0 {cseg}
Rwire19 clk18 clk19 {rseg}
Cwire19 clk19 0 {cseg}
Rwire20 clk19 clk20 {rseg}
Cwire20 clk20 0 {cseg}
Rwire21 clk20 clk21 {rseg}
Cwire21 clk21 0 {cseg}
Rwire22 clk21 clk22 {rseg}
Cwire22 clk22 0 {cseg}
Rwire23 clk22 clk23 {rseg}
Cwire23 clk23 0 {cseg}
Rwire24 clk23 clk24 {rseg}
Cwire24 clk24 0 {cseg}
Rwire25 clk24 clk25 {rseg}
Cwire25 clk25 0 {cseg}
Rwire26 clk25 clk26 {rseg}
Cwire26 clk26 0 {cseg}
Rwire27 clk26 clk27 {rseg}
Cwire27 clk27 0 {cseg}
Rwire28 clk27 clk28 {rseg}
Cwire28 clk28 0 {cseg}
Rwire29 clk28 clk29 {rseg}
Cwire29 clk29 0 {cseg}
Rwire30 clk29 clk30 {rseg}
Cwire30 clk30 0 {cseg}
Rwire31 clk30 clk31 {rseg}
Cwire31 clk31 0 {cseg}
Rwire15 clk16 clk15 {rseg}
Cwire15 clk15 0 {cseg}
Rwire14 clk15 clk14 {rseg}
Cwire14 clk14 0 {cseg}
Rwire13 clk14 clk13 {rseg}
Cwire13 clk13 0 {cseg}
Rwire12 clk13 clk12 {rseg}
Cwire12 clk12 0 {cseg}
Rwire11 clk12 clk11 {rseg}
Cwire11 clk11 0 {cseg}
Rwire10 clk11 clk10 {rseg}
Cwire10 clk10 0 {cseg}
Rwire9 clk10 clk9 {rseg}
Cwire9 clk9 0 {cseg}
Rwire8 clk9 clk8 {rseg}
Cwire8 clk8 0 {cseg}
Rwire7 clk8 clk7 {rseg}
Cwire7 clk7 0 {cseg}
Rwire6 clk7 clk6 {rseg}
Cwire6 clk6 0 {cseg}
Rwire5 clk6 clk5 {rseg}
Cwire5 clk5 0 {cseg}
Rwire4 clk5 clk4 {rseg}
Cwire4 clk4 0 {cseg}
Rwire3 clk4 clk3 {rseg}
Cwire3 clk3 0 {cseg}
Rwire2 clk3 clk2 {rseg}
Cwire2 clk2 0 {cseg}
Rwire1 clk2 clk1 {rseg}
Cwire1 clk1 0 {cseg}

* comparators
Xcomp1 vin tap1 clk1 out1 bias vdd 0 comparator
Xcomp2 vin tap2 clk2 out2 bias vdd 0 comparator
Xcomp3 vin tap3 clk3 out3 bias vdd 0 comparator
Xcomp4 vin tap4 clk4 out4 bias vdd 0 comparator
Xcomp5 vin tap5 clk5 out5 bias vdd 0 comparator
Xcomp6 vin tap6 clk6 out6 bias vdd 0 comparator
Xcomp7 vin tap7 clk7 out7 bias vdd 0 comparator
Xcomp8 vin tap8 clk8 out8 bias vdd 0 comparator
Xcomp9 vin tap9 clk9 out9 bias vdd 0 comparator
Xcomp10 vin tap10 clk10 out10 bias vdd 0 comparator
Xcomp11 vin tap11 clk11 out11 bias vdd 0 comparator
Xcomp12 vin tap12 clk12 out12 bias vdd 0 comparator
Xcomp13 vin tap13 clk13 out13 bias vdd 0 comparator
Xcomp14 vin tap14 clk14 out14 bias vdd 0 comparator
Xcomp15 vin tap15 clk15 out15 bias vdd 0 comparator
Xcomp16 vin tap16 clk16 out16 bias vdd 0 comparator
Xcomp17 vin tap17 clk17 out17 bias vdd 0 comparator
Xcomp18 vin tap18 clk18 out18 bias vdd 0 comparator
Xcomp19 vin tap19 clk19 out19 bias vdd 0 comparator
Xcomp20 vin tap20 clk20 out20 bias vdd 0 comparator
Xcomp21 vin tap21 clk21 out21 bias vdd 0 comparator
Xcomp22 vin tap22 clk22 out22 bias vdd 0 comparator
Xcomp23 vin tap23 clk23 out23 bias vdd 0 comparator
Xcomp24 vin tap24 clk24 out24 bias vdd 0 comparator
Xcomp25 vin tap25 clk25 out25 bias vdd 0 comparator
Xcomp26 vin tap26 clk26 out26 bias vdd 0 comparator
Xcomp27 vin tap27 clk27 out27 bias vdd 0 comparator
Xcomp28 vin tap28 clk28 out28 bias vdd 0 comparator
Xcomp29 vin tap29 clk29 out29 bias vdd 0 comparator
Xcomp30 vin tap30 clk30 out30 bias vdd 0 comparator
Xcomp31 vin tap31 clk31 out31 bias vdd 0 comparator

.control
tran 10p 23n 0 50p
let supply = v(vdd)[0]
let low = 0.1 * supply
let half = 0.5 * supply
let high = 0.9 * supply

* rise and delay at the edge of 21 ns, after a whole cycle; fall at the edge of 11 ns
meas tran rise_s trig v(clk31) val=$&low rise=2 targ v(clk31) val=$&high rise=2
meas tran fall_s trig v(clk31) val=$&high fall=1 targ v(clk31) val=$&low fall=1
meas tran delay_rise_s trig v(clk) val=$&half rise=2 targ v(clk31) val=$&half rise=2
meas tran delay_fall_s trig v(clk) val=$&half fall=1 targ v(clk31) val=$&half fall=1
meas tran high_s trig v(clk31) val=$&half rise=1 targ v(clk31) val=$&half fall=1

* skew: the area between the edges at comparators 16 and 31 over the supply, which is their
* mean lag; a crossing time at half supply moved by half a picosecond with the time step
let lag = v(clk16) - v(clk31)
meas tran lag_area integ lag from=20.9n to=22.5n

* load: charge into the wire over the rising edge; power: the buffer's supply over one period
meas tran charge integ i(vsense) from=20.9n to=23n
meas tran current avg i(vbuf) from=1n to=21n

let rise_ns = rise_s * 1e9
let fall_ns = fall_s * 1e9
let delay_rise_ns = delay_rise_s * 1e9
let delay_fall_ns = delay_fall_s * 1e9
let skew_ps = lag_area / supply * 1e12
let duty_pct = high_s / 20n * 100
let load_ff = charge / supply * 1e15
let power_uw = -current * supply * 1e6
print rise_ns fall_ns delay_rise_ns delay_fall_ns skew_ps duty_pct load_ff power_uw
.endc
.end
