* comparator power at 50 MS/s, deciding high and low in turn
.param vdd=1.2
.param ibias=13u
.param vtap=0.75
.param overdrive=3.125m

* bias: diode nmos of the tail's size, on a supply of its own
Vbias vddbias 0 {vdd}
Ibias vddbias bias {ibias}
XMbias bias bias 0 0 sg13_lv_nmos w=32u l=3u ng=4

* vinp steps 1 ns after each sampling edge, 1/4 LSB above and below the tap
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 1n 50p 50p 9.95n 20n)
Vn vinn 0 {vtap}
Vp vinp 0 pulse({vtap+overdrive} {vtap-overdrive} 2n 50p 50p 19.95n 40n)
Xdut vinp vinn clk out bias vdd 0 comparator

.control
tran 20p 101n 0 200p
* static: the last 4 ns before the edge at 81 ns, with clk low and every node settled
meas tran supply_static avg i(vdd) from=77n to=81n
* total: four whole periods after the first decision
meas tran supply_total avg i(vdd) from=21n to=101n
let clock_power = v(clk) * i(vclk)
meas tran clock_total avg clock_power from=21n to=101n
meas tran out_high find v(out) at=100n
meas tran out_low find v(out) at=80n
let supply = v(vdd)[length(time) - 1]
let static_uw = -supply_static * supply * 1e6
let total_uw = -supply_total * supply * 1e6
let clock_uw = -clock_total * 1e6
let switching_uw = total_uw - static_uw

* both decisions must be right, or the power belongs to a comparator that is not working
if out_high gt 0.75 * supply
  if out_low lt 0.25 * supply
    print static_uw total_uw switching_uw clock_uw
  else
    echo "total_uw = nan"
  end
else
  echo "total_uw = nan"
end
.endc
.end
