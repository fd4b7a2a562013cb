* kickback: the extracted ladder loaded by 31 comparators, vin held half an LSB above tap 16
.param vdd=1.8
.param ibias=15u
.param refn=0.80
.param refp=1.28
.param vhold=1.0475
.options reltol=1e-4

* extracted ladder; the study's runner puts the project's root in for $ROOT
.include $ROOT/build/sky130A/rc/ladder.spice

* bias: one diode nfet of the tail's size feeds every preamp tail, as in the block
Vdd vdd 0 {vdd}
Ibias vdd bias {ibias}
XMbias bias bias 0 0 sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4

* references and ladder
Vrefp refp 0 {refp}
Vrefn refn 0 {refn}
Xladder refp refn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 0 ladder

* sampling edges every 20 ns from 1 ns, vin still
Vclk clk 0 dc 0 pulse(0 {vdd} 1n 50p 50p 9.95n 20n)
Vin vin 0 dc {vhold}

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

* taps only, which keeps the 31 comparators' inner nodes out of memory
.save i(vrefp) v(clk) v(refn) v(refp) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10)
+ v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16) v(tap17) v(tap18) v(tap19) v(tap20)
+ v(tap21) v(tap22) v(tap23) v(tap24) v(tap25) v(tap26) v(tap27) v(tap28) v(tap29) v(tap30) v(tap31)

.control
let cycles = 4
let edge = 61n
compose delays values 0 0.5n 1n 1.5n 2n 3n 5n
let settled = vector(33) * 0
let row = vector(7) * 0
let k = 1
let j = 0
let when = 0
let index = 0
let level = 0
let error = 0
let worst = 0
let worst_tap = 0
let worst_delay = 0
let worst_edge = 0
let valid = 1
let ladder_ohm = 0
let tran_s = -1
let cycle_s = 0

* Every vector is made before the first analysis, so it lives in the constant plot.

* settled taps from the operating point; no DC current flows into a comparator input
op
let settled[0] = v(refn)
let settled[32] = v(refp)
while k le 31
  let settled[k] = v(tap$&k)
  let k = k + 1
end
let k = 1
while k le 32
  if settled[k] le settled[k - 1]
    let valid = 0
  end
  let k = k + 1
end
let ladder_ohm = (v(refp) - v(refn)) / -i(vrefp)
destroy $curplot

* four cycles; the fourth rising edge is at 61 ns
tran 10p 80n 0 50p
rusage tranTime > kickback_rusage.txt

* tap error at the edge and after it, read off a 10 ps grid
linearize
echo tap_mv: move of each tap from its operating point in mV at 61 ns and 0.5 1 1.5 2 3 5 ns after
let k = 1
while k le 31
  let j = 0
  while j lt 7
    let when = edge + delays[j]
    let index = floor(when / 10p + 0.5)
    if abs(time[index] - when) gt 1p
      let valid = 0
    end
    let level = 1e30
    let level = v(tap$&k)[index]
    if level gt 1e29
      let valid = 0
    end
    let error = level - settled[k]
    let row[j] = error * 1e3
    if abs(error) gt worst
      let worst = abs(error)
      let worst_tap = k
      let worst_delay = delays[j]
    end
    if j eq 0
      if abs(error) gt worst_edge
        let worst_edge = abs(error)
      end
    end
    let j = j + 1
  end
  echo tap$&k $&row
  let k = k + 1
end

* ngspice keeps the analysis time out of its vectors, so we read back rusage's own line
set usage = ( `cat kickback_rusage.txt` )
let tran_s = $usage[5]
if tran_s gt 0
  let cycle_s = tran_s / cycles
  print cycle_s
else
  echo "cycle_s = nan"
end

* taps out of order, or a tap with no number, print no figures
if valid
  let tap_error_mv = worst * 1e3
  let tap_error_tap = worst_tap
  let tap_error_at_ns = worst_delay * 1e9
  let tap_error_edge_mv = worst_edge * 1e3
  print ladder_ohm
  print tap_error_mv
  print tap_error_tap
  print tap_error_at_ns
  print tap_error_edge_mv
else
  echo "ladder_ohm = nan"
  echo "tap_error_mv = nan"
  echo "tap_error_tap = nan"
  echo "tap_error_at_ns = nan"
  echo "tap_error_edge_mv = nan"
end
.endc
.end
