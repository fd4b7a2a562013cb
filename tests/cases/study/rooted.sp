* supply current of one resistor included from the project's root
.param vdd=1.0
.include $ROOT/tests/cases/study/load.spice
Vdd vdd 0 {vdd}
Xload vdd 0 load

.control
op
let current_ma = -i(vdd) * 1000
print current_ma
.endc
.end
