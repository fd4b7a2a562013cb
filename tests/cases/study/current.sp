* supply current of one resistor
.param vdd=1.0
Vdd vdd 0 {vdd}
Xload vdd 0 load

.control
op
let current_ma = -i(vdd) * 1000
print current_ma
.endc
.end
