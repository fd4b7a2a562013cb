* comparator input-referred noise over the preamp noise bandwidth, clk low, mid-scale
.param vdd=1.8
.param ibias=15u

* bias: diode nfet of the tail's size, w and l as preamp tail in specs/flash5.yaml
Vdd vdd 0 {vdd}
Ibias vdd bias {ibias}
XMbias bias bias 0 0 sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4

* clk low holds the latch in reset, so its input devices load pre_p and pre_n
Vclk clk 0 0
Vcm cm 0 1.04
Vd vd 0 dc 0 ac 1
Einp inp cm vd 0 0.5
Einn inn cm vd 0 -0.5
Xdut inp inn clk out bias vdd 0 comparator

.control
set num_threads=1

op
let pre_p_mv = v(xdut.pre_p) * 1e3
let pre_n_mv = v(xdut.pre_n) * 1e3
print pre_p_mv pre_n_mv

* gain and -3 dB frequency of pre_p - pre_n
ac dec 50 1k 10g
let response = abs(v(xdut.pre_p) - v(xdut.pre_n))
let gain = response[0]
meas ac f3db when response=$&gain*0.7071068 fall=1
let noise_bw = pi / 2 * f3db
set noise_bw = $&noise_bw
let f3db_mhz = f3db / 1e6
let noise_bw_mhz = noise_bw / 1e6
print gain f3db_mhz noise_bw_mhz

* Input-referred density from 100 kHz to the noise bandwidth. Flicker noise below
* 100 kHz is slower than a transition search and counts as offset.
noise v(xdut.pre_p, xdut.pre_n) vd dec 200 100k $noise_bw 1
setplot noise1
let power = integ(inoise_spectrum * inoise_spectrum)
let input_uv = sqrt(power[length(power) - 1]) * 1e6
let floor_nv = inoise_spectrum[length(inoise_spectrum) - 1] * 1e9
print floor_nv input_uv
.endc
.end
