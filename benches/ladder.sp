* ladder segment resistance at the operating point
.param vdd=1.8
.param ibias=15u
.param refn=0.80
.param refp=1.28

* the block's bias diode, which every bench carries; nothing here draws on it
Vdd vdd 0 {vdd}
Ibias vdd bias {ibias}
XMbias bias bias 0 0 sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4

Vrefp refp 0 {refp}
Vrefn refn 0 {refn}
Xladder refp refn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 0 ladder

.control
let k = 1
let segment = 0
let smallest = 1e9
let largest = 0
let valid = 1
compose settled values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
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

* taps out of order, such as a tap the ladder does not reach, print no number
if valid
  let ladder_ohm = (v(refp) - v(refn)) / current
  let segment_max_ohm = largest
  let segment_min_ohm = smallest
  print ladder_ohm
  print segment_max_ohm
  print segment_min_ohm
else
  echo "ladder_ohm = nan"
  echo "segment_max_ohm = nan"
  echo "segment_min_ohm = nan"
end
.endc
.end
