* preamp DC gain and tail current at refn, mid-scale and refp
.param vdd=1.8
.param ibias=15u

* bias: diode nfet of the tail's size, w and l as preamp tail in specs/flash5.yaml
Vdd vdd 0 {vdd}
Ibias vdd bias {ibias}
XMbias bias bias 0 0 sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4

* the preamp has its own supply source, so its current is the tail current
Vpre vddpre 0 {vdd}
Vcm cm 0 1.04
Vd vd 0 0
Einp inp cm vd 0 0.5
Einn inn cm vd 0 -0.5
Xdut inp inn outp outn bias vddpre 0 preamp

.control
* inner sweep: differential input -0.5, 0 and +0.5 mV; outer: common mode 0.80, 1.04 and 1.28 V
dc vd -0.5m 0.6m 0.5m vcm 0.80 1.29 0.24
let vout = v(outp) - v(outn)
let gain_refn = (vout[2] - vout[0]) / 1m
let gain_mid = (vout[5] - vout[3]) / 1m
let gain_refp = (vout[8] - vout[6]) / 1m
let gain = min(gain_refn, min(gain_mid, gain_refp))
let tail_ua_refn = -i(vpre)[1] * 1e6
let tail_ua = -i(vpre)[4] * 1e6
let tail_ua_refp = -i(vpre)[7] * 1e6
print gain_refn
print gain_mid
print gain_refp
print gain
print tail_ua_refn
print tail_ua
print tail_ua_refp
.endc
.end
