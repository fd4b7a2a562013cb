* clocked preamp gain into the latch, read as the latch clock passes a tenth of
* the supply, before the latch input pair kicks its own inputs
.param vdd=1.8
.param ibias=15u
.param vtap=1.04

* bias: diode nfet of the tail's size, as in benches/preamp.sp
Vdd vdd 0 {vdd}
Ibias vdd bias {ibias}
XMbias bias bias 0 0 sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4

* sampling edges at 1, 21 and 41 ns; vinp sits 0.5 mV above the tap for the
* second decision and 0.5 mV below it for the third
Vclk clk 0 pulse(0 {vdd} 1n 50p 50p 9.95n 20n)
Vn vinn 0 {vtap}
Vp vinp 0 pwl(0 {vtap} 2n {vtap} 2.05n {vtap} 22n {vtap} 22.05n {vtap})
Xdut vinp vinn clk out bias vdd 0 comparator

.control
let step = 0.5m
compose taps values 0.815 1.04 1.265
let gains = vector(3)
let fire_worst = 0
let valid = 1
let k = 0
let threshold = 0
let level = 0
let above = 0
let below = 0
let fire_high = 0
let fire_low = 0
let spread_high = 0
let spread_low = 0
let gain_here = 0
let spread = 0
let middle = 0
let start_mid = 0
let fire_mid = 0
let drop_mv = 0
while k lt 3
  let level = taps[k]
  let above = level + step
  let below = level - step
  alter vn dc = $&level
  alter @vp[pwl] = [ 0 $&level 2n $&level 2.05n $&above 22n $&above 22.05n $&below ]
  tran 20p 46n 0 200p
  let threshold = v(vdd)[length(time) - 1] / 10
  let fire_high = -1
  let fire_low = -1
  meas tran fire_high when v(xdut.pre_clk)=$&threshold rise=1 td=21n
  meas tran fire_low when v(xdut.pre_clk)=$&threshold rise=1 td=41n
  if fire_high lt 0
    let valid = 0
  end
  if fire_low lt 0
    let valid = 0
  end
  if valid
    let spread = v(xdut.pre_p) - v(xdut.pre_n)
    meas tran spread_high find spread at=fire_high
    meas tran spread_low find spread at=fire_low
    let gain_here = (spread_high - spread_low) / (2 * step)
    let gains[k] = gain_here
    if k eq 1
      let middle = (v(xdut.pre_p) + v(xdut.pre_n)) / 2
      meas tran start_mid find middle at=21n
      meas tran fire_mid find middle at=fire_high
      let drop_mv = (start_mid - fire_mid) * 1000
    end
    echo "gain at $&level V: $&gain_here, fire $&fire_high s"
    if fire_high - 21n gt fire_worst
      let fire_worst = fire_high - 21n
    end
  end
  destroy $curplot
  let k = k + 1
end

* a latch that never fires prints no gain
if valid
  let gain_refn = gains[0]
  let gain_mid = gains[1]
  let gain_refp = gains[2]
  let gain = vecmin(gains)
  let fire_ns = fire_worst * 1e9
  print gain_refn gain_mid gain_refp gain fire_ns drop_mv
else
  echo "gain = nan"
end
.endc
.end
