* ladder settling: the ladder loaded by 31 comparators, vin stepped full scale both ways
.param vdd=1.8
.param ibias=15u
.param refn=0.80
.param refp=1.28
.options reltol=1e-4

* bias: one diode nfet of the tail's size feeds every preamp tail, as in the block
Vdd vdd 0 {vdd}
Ibias vdd bias {ibias}
XMbias bias bias 0 0 sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4

* references and ladder
Vrefp refp 0 {refp}
Vrefn refn 0 {refn}
Xladder refp refn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 0 ladder

* sampling edges every 20 ns from 1 ns; vin moves 1 ns after the edges at 21 ns and 61 ns
Vclk clk 0 dc 0 pulse(0 {vdd} 1n 50p 50p 9.95n 20n)
Vin vin 0 dc {refn} pwl(0 {refn} 22n {refn} 22.05n {refp} 62n {refp} 62.05n {refn})

Xc1 vin tap1 clk d1 bias vdd 0 comparator
Xc2 vin tap2 clk d2 bias vdd 0 comparator
Xc3 vin tap3 clk d3 bias vdd 0 comparator
Xc4 vin tap4 clk d4 bias vdd 0 comparator
Xc5 vin tap5 clk d5 bias vdd 0 comparator
Xc6 vin tap6 clk d6 bias vdd 0 comparator
Xc7 vin tap7 clk d7 bias vdd 0 comparator
Xc8 vin tap8 clk d8 bias vdd 0 comparator
Xc9 vin tap9 clk d9 bias vdd 0 comparator
Xc10 vin tap10 clk d10 bias vdd 0 comparator
Xc11 vin tap11 clk d11 bias vdd 0 comparator
Xc12 vin tap12 clk d12 bias vdd 0 comparator
Xc13 vin tap13 clk d13 bias vdd 0 comparator
Xc14 vin tap14 clk d14 bias vdd 0 comparator
Xc15 vin tap15 clk d15 bias vdd 0 comparator
Xc16 vin tap16 clk d16 bias vdd 0 comparator
Xc17 vin tap17 clk d17 bias vdd 0 comparator
Xc18 vin tap18 clk d18 bias vdd 0 comparator
Xc19 vin tap19 clk d19 bias vdd 0 comparator
Xc20 vin tap20 clk d20 bias vdd 0 comparator
Xc21 vin tap21 clk d21 bias vdd 0 comparator
Xc22 vin tap22 clk d22 bias vdd 0 comparator
Xc23 vin tap23 clk d23 bias vdd 0 comparator
Xc24 vin tap24 clk d24 bias vdd 0 comparator
Xc25 vin tap25 clk d25 bias vdd 0 comparator
Xc26 vin tap26 clk d26 bias vdd 0 comparator
Xc27 vin tap27 clk d27 bias vdd 0 comparator
Xc28 vin tap28 clk d28 bias vdd 0 comparator
Xc29 vin tap29 clk d29 bias vdd 0 comparator
Xc30 vin tap30 clk d30 bias vdd 0 comparator
Xc31 vin tap31 clk d31 bias vdd 0 comparator

.control
let lsb = 15m
let limit = lsb / 16
let k = 1
let worst = 0
let worst_tap = 0
let error = 0
let segment = 0
let smallest = 1e9
let largest = 0
let current = 0
let valid = 1
let ladder_ohm = 0
compose times values 21n 32n 41n 72n 81n
compose settled values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose errors values 0 0 0 0 0
compose where values 0 0 0 0 0

* Every vector is made before the first analysis, so it lives in the constant plot.

* segment resistance from the operating point; no current flows into a comparator input
op
let current = -i(vrefp)
let settled[0] = v(refn)
let settled[32] = v(refp)
while k le 31
  let settled[k] = v(tap$&k)
  let k = k + 1
end
let k = 1
while k le 32
  let segment = (settled[k] - settled[k - 1]) / current
  if segment le 0
    let valid = 0
  end
  if segment gt largest
    let largest = segment
  end
  if segment lt smallest
    let smallest = segment
  end
  let k = k + 1
end
let ladder_ohm = (v(refp) - v(refn)) / current
destroy $curplot

* largest tap error against its operating point, before the step (21 ns), 10 and 19 ns
* after the step up (32 and 41 ns) and after the step down (72 and 81 ns)
tran 10p 82n 0 100p
let index = 0
while index lt 5
  let when = times[index]
  let k = 1
  let worst = 0
  let worst_tap = 0
  while k le 31
    meas tran level find v(tap$&k) at=$&when
    let error = abs(level - settled[k])
    if error gt worst
      let worst = error
      let worst_tap = k
    end
    let k = k + 1
  end
  let errors[index] = worst
  let where[index] = worst_tap
  let index = index + 1
end
* taps out of order, such as a tap the ladder does not reach, print no number
if valid
  let segment_max_ohm = largest
  let segment_min_ohm = smallest
  let steady_mv = errors[0] * 1e3
  let up_10ns_mv = errors[1] * 1e3
  let up_19ns_mv = errors[2] * 1e3
  let down_10ns_mv = errors[3] * 1e3
  let down_19ns_mv = errors[4] * 1e3
  let steady_tap = where[0]
  let up_10ns_tap = where[1]
  let up_19ns_tap = where[2]
  let down_10ns_tap = where[3]
  let down_19ns_tap = where[4]
  let limit_mv = limit * 1e3
  print ladder_ohm
  print segment_max_ohm
  print segment_min_ohm
  print limit_mv
  print steady_mv
  print steady_tap
  print up_10ns_mv
  print up_10ns_tap
  print up_19ns_mv
  print up_19ns_tap
  print down_10ns_mv
  print down_10ns_tap
  print down_19ns_mv
  print down_19ns_tap
else
  echo "segment_max_ohm = nan"
  echo "segment_min_ohm = nan"
  echo "up_19ns_mv = nan"
  echo "down_19ns_mv = nan"
end
.endc
.end
