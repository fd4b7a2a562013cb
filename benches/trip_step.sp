* flash5 decisions over two cycles of a trip run, at the bench's 500 ps step and at 10 ps with reltol 1e-4
.param vdd=1.8
.param ibias=15u
.param refn=0.80
.param refp=1.28
.param lsb={(refp - refn) / 32}

* levels of two cycles of the tt trip run named in the results document, in 1/1024 LSB above
* refn: cycles 142 and 143, the last tests of comparators 15 and 16
.param first=15296
.param second=16192

* KLU for the RC extraction, as in benches/trip.sp
.option klu

* the block's own mirror diode, of the tail's size, takes ibias
Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
Vrefp refp 0 {refp}
Vrefn refn 0 {refn}

* edges at 1 and 21 ns; vin moves 1 ns after the first
Vclk clk 0 pulse(0 {vdd} 1n 50p 50p 9.95n 20n)
Vin vin 0 pwl(0 {refn + first * lsb / 1024} 2n {refn + first * lsb / 1024} 2.05n {refn + second * lsb / 1024})
Xdut vin refp refn ibias clk d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 vdd 0 flash5

.control
set num_threads=1
save v(vdd) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(d16) v(d17) v(d18) v(d19) v(d20) v(d21) v(d22) v(d23) v(d24) v(d25) v(d26) v(d27) v(d28) v(d29) v(d30) v(d31)

* every vector is made before the first analysis, so it keeps its value in the constant plot
let comparators = 31
let cycles = 2
let coarse = vector(cycles * comparators)
let fine = vector(cycles * comparators)
let supply = 0
let cycle = 0
let k = 0
let i = 0
let last = 0
let tstop = 0
let differ = 0
let out = vector(comparators)

* each decision is read 9 ns after its edge, as in the trip bench; pass 2 is the tight one
echo "trip_step records: pass, cycle, d1 to d31" > trip_step.txt
foreach pass 1 2
  if $pass eq 2
    option reltol=1e-4
  end
  let cycle = 0
  let tstop = 10n
  stop when time = $&tstop
  if $pass eq 1
    tran 50p 41n 0 500p
  else
    tran 10p 41n 0 10p
  end
  while cycle lt cycles
    let last = length(time) - 1
    let supply = v(vdd)[last]
    let i = 0
    while i lt comparators
      let k = i + 1
      let out[i] = v(d$&k)[last]
      if $pass eq 1
        let coarse[cycle * comparators + i] = out[i] gt supply / 2
      else
        let fine[cycle * comparators + i] = out[i] gt supply / 2
      end
      let i = i + 1
    end
    echo "trip_step $pass $&cycle $&out" >> trip_step.txt
    let cycle = cycle + 1
    if cycle lt cycles
      let tstop = tstop + 20n
      delete all
      stop when time = $&tstop
      resume
    end
  end
  delete all
  destroy $curplot
end

let i = 0
while i lt cycles * comparators
  if coarse[i] ne fine[i]
    let differ = differ + 1
  end
  let i = i + 1
end
let step_decisions = cycles * comparators
let step_differ = differ
let step_high_coarse = mean(coarse) * length(coarse)
let step_high_fine = mean(fine) * length(fine)
print step_decisions step_differ step_high_coarse step_high_fine
.endc
.end
