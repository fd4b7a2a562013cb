* comparator input offset at mid-scale, bisection at 50 MS/s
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
* Each test is one decision: the operating point holds the previous level, the
* edge at 1 ns decides it, and the edge at 21 ns decides the new level.
* alter rewrites the PWL without a reset, which halves the run time.
let lsb = 15m
let vtap = 1.04
let lo = -4 * lsb
let hi = 4 * lsb
let level = 0
let previous = 0
let decision = 0
let valid = 1
let edge_lo = lo
let edge_hi = hi
let test = 0
let tests = 0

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
    let previous = level
    let tests = tests + 1
    destroy $curplot
  end
  let test = test + 1
end

* a trip outside the range or an undecided output prints no number
if valid
  let offset_mv = (lo + hi) / 2 * 1000
  print offset_mv
else
  echo "offset_mv = nan"
end
print tests
.endc
.end
