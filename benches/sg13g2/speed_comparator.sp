* comparator decision time at 1/4 LSB and preamp time constant
.param vdd=1.2
.param ibias=13u
.param vtap=0.75

* bias: diode nfet of the tail's size, as in benches/preamp.sp
Vdd vdd 0 {vdd}
Ibias vdd bias {ibias}
XMbias bias bias 0 0 sg13_lv_nmos w=32u l=3u ng=4

* sampling edges at 1 ns and 21 ns; vinp moves 1 ns after the first
Vclk clk 0 dc 0 pulse(0 {vdd} 1n 50p 50p 9.95n 20n)
Vn vinn 0 dc {vtap} ac 0.5 180
Vp vinp 0 dc {vtap} ac 0.5 pwl(0 {vtap} 2n {vtap} 2.05n {vtap})
Xdut vinp vinn clk out bias vdd 0 comparator

.control
* Every vector is made before the first analysis, so it lives in the constant
* plot and keeps its value when each analysis opens a new plot.
let lsb = 12.5m
let refn = 0.55
let refp = 0.95
compose taps values 0.5625 0.75 0.9375
let edge = 21.025n
let pi = 3.14159265
let tau_reset = 0
let tau_high = 0
let decision_worst = 0
let valid = 1
let tau_valid = 1
let k = 0
let index = 0
let gain = 0
let threshold = 0
let f3 = 0
let clock = 0
let phase = 0
let crossing = 0
let lo = 0
let hi = 0
let level = 0
let previous = 0
let test = 0
let from = 0
let vout = 0
let decision = 0
let last = 0
let wanted = 0
let tap = 0
let supply = 0
let freq = 0
let tau = 0
let time_out = 0

op
let supply = v(vdd)
destroy $curplot

* preamp time constant from the -3 dB frequency of pre_p - pre_n
* vinp sits 1/4 LSB above the tap, so the latch is decided while clk is high.
while k lt 3
  let level = taps[k]
  let from = level + lsb / 4
  alter vn dc = $&level
  alter vp dc = $&from
  let phase = 0
  while phase lt 2
    let clock = phase * supply
    alter vclk dc = $&clock
    ac dec 40 1meg 10g
    let gain = mag(v(xdut.pre_p) - v(xdut.pre_n))
    let freq = real(frequency)
    let threshold = gain[0] / sqrt(2)
    let f3 = 0
    let index = 1
    while index lt length(gain)
      if f3 eq 0
        if gain[index] lt threshold
          let f3 = freq[index - 1] * (freq[index] / freq[index - 1]) ^ ((gain[index - 1] - threshold) / (gain[index - 1] - gain[index]))
        end
      end
      let index = index + 1
    end
    if f3 eq 0
      let tau_valid = 0
    else
      let tau = 1 / (2 * pi * f3) * 1e9
      echo "tau at $&level V, clk $&phase: $&tau ns"
      if phase eq 0
        if tau gt tau_reset
          let tau_reset = tau
        end
      else
        if tau gt tau_high
          let tau_high = tau
        end
      end
    end
    destroy $curplot
    let phase = phase + 1
  end
  let k = k + 1
end
alter vclk dc = 0

* trip point of comparators 1, 16 and 31 by bisection to 1/16 LSB, then one
* decision at 1/4 LSB past it after a step from each end of the range
let k = 0
while k lt 3
  let tap = taps[k]
  let lo = taps[k] - 4 * lsb
  let hi = taps[k] + 4 * lsb
  let previous = taps[k]
  alter vn dc = taps[k]
  let test = 0
  while test lt 9
    if test lt 7
      let level = (lo + hi) / 2
      let from = previous
      let wanted = 2
    end
    if test eq 7
      let level = hi + lsb / 4
      let from = refn
      let wanted = 1
    end
    if test eq 8
      let level = lo - lsb / 4
      let from = refp
      let wanted = 0
    end
    alter @vp[pwl] = [ 0 $&from 2n $&from 2.05n $&level ]
    tran 50p 30.4n 0 500p
    let last = length(time) - 1
    let vout = v(out)[last]
    let decision = vout gt supply / 2
    if test lt 7
      if decision
        let hi = level
      else
        let lo = level
      end
    else
      if decision ne wanted
        let valid = 0
      end
      let crossing = 0
      let index = 1
      while index le last
        if crossing eq 0
          if time[index] gt edge
            if (v(out)[index - 1] - supply / 2) * (v(out)[index] - supply / 2) le 0
              let crossing = time[index - 1] + (time[index] - time[index - 1]) * (supply / 2 - v(out)[index - 1]) / (v(out)[index] - v(out)[index - 1])
            end
          end
        end
        let index = index + 1
      end
      if crossing eq 0
        let valid = 0
      else
        let time_out = (crossing - edge) * 1e9
        echo "decision at tap $&tap V from $&from V: $&time_out ns"
        if time_out gt decision_worst
          let decision_worst = time_out
        end
      end
    end
    let previous = level
    destroy $curplot
    let test = test + 1
  end
  let k = k + 1
end

* a wrong decision or a missing crossing prints no decision time, and a
* response that never falls 3 dB (a clocked preamp in reset) no time constant
if valid
  let decision_ns = decision_worst
  print decision_ns
else
  echo "decision_ns = nan"
end
if tau_valid
  let preamp_tau_ns = tau_reset
  let preamp_tau_clk_high_ns = tau_high
  print preamp_tau_ns
  print preamp_tau_clk_high_ns
else
  echo "preamp_tau_ns = nan"
  echo "preamp_tau_clk_high_ns = nan"
end
.endc
.end
