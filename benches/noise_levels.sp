* comparator transition sigma from the shares of high decisions at two input levels, 50 MS/s
.param vdd=1.8
.param ibias=15u
.param start=0
.param step=0
.param center=0
.param half=0
.param na=0
.param nt=0.5n

* bias: diode nfet of the tail's size, w and l as preamp tail in specs/flash5.yaml
Vdd vdd 0 {vdd}
Ibias vdd bias {ibias}
XMbias bias bias 0 0 sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4

* Every source edge sits a quarter ns off the trnoise sample grid. ngspice 45 stops with
* "timestep too small" when a trnoise sample lands on the clock edge.
Vclk clk 0 pulse(0 {vdd} 10.25n 100p 100p 9.9n 20n)
Vcm cm 0 1.04

* search: a ramp of step a cycle, start at the first rising edge
* levels: center - half at even edges, center + half at odd ones, moved 1 ns after the edge
Vramp ramp 0 pwl(0 {start - step * 10.25 / 20} 650n {start + step * 639.75 / 20})
Vlevel level ramp dc 0 ac 1 pulse({center - half} {center + half} 11.25n 100p 100p 19.9n 40n)
Vnoise vd level dc 0 trnoise({na} {nt} 0 0)
Einp inp cm vd 0 0.5
Einn inn cm vd 0 -0.5
Xdut inp inn clk out bias vdd 0 comparator

* the set-reset latch has no DC state of its own with clk low
.ic v(out)=0 v(xdut.outb)={vdd}

.control
set num_threads=1
set decisions = 250
let nt = 0.5e-9

* preamp response, latch input in reset as load
ac dec 50 1k 10g
let response = abs(v(xdut.pre_p) - v(xdut.pre_n))
let gain = response[0]
meas ac f3db when response=$&gain*0.7071068 fall=1
let noise_bw = pi / 2 * f3db
set noise_bw = $&noise_bw

* input-referred noise over the noise bandwidth, as the noise bench forms it
noise v(xdut.pre_p, xdut.pre_n) vlevel dec 200 100k $&noise_bw 1
setplot noise1
let power = integ(inoise_spectrum * inoise_spectrum)
let target = sqrt(power[length(power) - 1])
set target = $&target

* trnoise share inside the preamp band: linear interpolation gives 2 na^2 nt sinc^4(f nt)
setplot ac1
let x = pi * frequency * nt
let shape = 2 * nt * (sin(x) / x)^4 * (response / gain)^2
let band = integ(real(shape))
let na = $target / sqrt(band[length(band) - 1])
set na = $&na

* search without noise: 0.5 mV steps over +-8 mV, then 50 uV steps around the first high edge
alterparam na=0
set start = -7.75e-3
set step = 0.5e-3
set found = 0
foreach round 1 2
  alterparam start=$start
  alterparam step=$step
  reset
  tran 1n 650n 0 500p
  linearize v(out)
  let k = 0
  let found = 0
  while k < 32
    if v(out)[19 + 20 * k] > 0.9
      let found = 1
      break
    end
    let k = k + 1
  end
  let center = $start + $step * (k - 0.5)
  let start = center - 15.5 * $step / 10
  let step = $step / 10
  set center = $&center
  set start = $&start
  set step = $&step
  let found = $found + found * (k gt 0)
  set found = $&found
end

* two levels with noise, decisions sampled 8.75 ns after each rising edge
alterparam start=0
alterparam step=0
alterparam center=$center
alterparam half=$target
alterparam na=$na
reset
let cycles = 2 * $decisions + 2
let stop = 10.25e-9 + 20e-9 * cycles
set cycles = $&cycles
tran 1n $&stop 0 500p
linearize v(out)
let high_low = 0
let high_high = 0
let k = 2
while k < $cycles
  let high = v(out)[19 + 20 * k] gt 0.9
  if k - 2 * floor(k / 2) > 0.5
    let high_high = high_high + high
  else
    let high_low = high_low + high
  end
  let k = k + 1
end

let searches_found = $found
let decisions = $decisions
let center_uv = $center * 1e6
let delta_uv = 2 * $target * 1e6
let trnoise_sigma_uv = $target * 1e6
let trnoise_rms_uv = $na * 1e6
let noise_bw_mhz = $noise_bw / 1e6
print searches_found center_uv delta_uv trnoise_sigma_uv trnoise_rms_uv noise_bw_mhz
print decisions
print high_low
print high_high
.endc
.end
