* comparator trip point after a high and after a low decision, mid-scale, 50 MS/s
.param vdd=1.8
.param ibias=15u
.param vtap=1.04

* bias: diode nfet of the tail's size, as in benches/preamp.sp
Vdd vdd 0 {vdd}
Ibias vdd bias {ibias}
XMbias bias bias 0 0 sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4

* sampling edges at 1 ns and 21 ns; vinp moves 1 ns after the first
Vclk clk 0 pulse(0 {vdd} 1n 50p 50p 9.95n 20n)
Vn vinn 0 {vtap}
Vp vinp 0 pwl(0 {vtap} 2n {vtap} 2.05n {vtap})
Xdut vinp vinn clk out bias vdd 0 comparator

.control
* As in benches/offset.sp, the edge at 1 ns decides the level that the operating point
* holds and the edge at 21 ns the test level. Here the first level is always 1 LSB above
* the tap (side 1) or 1 LSB below it (side 2), so every test follows a known decision.
let lsb = 15m
let vtap = 1.04
let side = 1
let tests = 0
let valid_high = 0
let valid_low = 0
let trip_high = 0
let trip_low = 0

while side lt 3
  let previous = lsb
  if side eq 2
    let previous = -lsb
  end
  let lo = -4 * lsb
  let hi = 4 * lsb
  let edge_lo = lo
  let edge_hi = hi
  let level = 0
  let decision = 0
  let valid = 1
  let test = 0

  * bisection to 1/16 LSB, then a test at a range end the bracket reached
  while test lt 9
    if test lt 7
      let level = (lo + hi) / 2
    end
    if test eq 7
      let level = edge_lo
    end
    if test eq 8
      let level = edge_hi
    end
    let run = 1
    if test eq 7
      if lo gt edge_lo
        let run = 0
      end
    end
    if test eq 8
      if hi lt edge_hi
        let run = 0
      end
    end
    if run eq 1
      let from = vtap + previous
      let to = vtap + level
      alter @vp[pwl] = [ 0 $&from 2n $&from 2.05n $&to ]
      tran 50p 30.4n 0 500p
      let last = length(time) - 1
      let vout = v(out)[last]
      let vsupply = v(vdd)[last]
      let decision = vout gt vsupply / 2

      * the first decision must have landed on its side
      let window = (time gt 19n) * (time lt 20.9n)
      let vfirst = mean(v(out) * window) / mean(window)
      if side eq 1
        if vfirst lt 0.75 * vsupply
          let valid = 0
        end
      else
        if vfirst gt 0.25 * vsupply
          let valid = 0
        end
      end

      if vout gt 0.25 * vsupply
        if vout lt 0.75 * vsupply
          let valid = 0
        end
      end
      if test lt 7
        if decision
          let hi = level
        else
          let lo = level
        end
      end
      if test eq 7
        if decision
          let valid = 0
        end
      end
      if test eq 8
        if decision eq 0
          let valid = 0
        end
      end
      let tests = tests + 1
      destroy $curplot
    end
    let test = test + 1
  end

  if side eq 1
    let valid_high = valid
    let trip_high = (lo + hi) / 2
  else
    let valid_low = valid
    let trip_low = (lo + hi) / 2
  end
  let side = side + 1
end

* a trip outside the range, an undecided output or a first decision on the wrong side
* prints no number
if valid_high
  let trip_after_high_mv = trip_high * 1000
  print trip_after_high_mv
else
  echo "trip_after_high_mv = nan"
end
if valid_low
  let trip_after_low_mv = trip_low * 1000
  print trip_after_low_mv
else
  echo "trip_after_low_mv = nan"
end
if valid_high * valid_low
  let hysteresis_mv = (trip_high - trip_low) * 1000
  print hysteresis_mv
else
  echo "hysteresis_mv = nan"
end
print tests
.endc
.end
