* flash5 transitions: staircase, then bisection of every bracket to 1/16 LSB at 50 MS/s
.param vdd=1.8
.param ibias=15u
.param refn=0.80
.param refp=1.28

* KLU, because the RC extraction joins 3873 vss nodes by 119,617 resistors, and Sparse 1.3
* had not finished the operating point after 19 minutes
.option klu

* the block's own mirror diode, of the tail's size, takes ibias
Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
Vrefp refp 0 {refp}
Vrefn refn 0 {refn}

* sampling edges at 1 ns + 20 ns n; vin moves 1 ns after each edge, as the control loop sets it
Vclk clk 0 pulse(0 {vdd} 1n 50p 50p 9.95n 20n)
Vin vin 0 pwl(0 {refn} 1n {refn})
Xdut vin refp refn ibias clk d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 vdd 0 flash5

.control
set num_threads=1
save v(vin) v(vdd) v(refp) v(refn) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(d16) v(d17) v(d18) v(d19) v(d20) v(d21) v(d22) v(d23) v(d24) v(d25) v(d26) v(d27) v(d28) v(d29) v(d30) v(d31)

* Levels are whole numbers of 1/1024 LSB above refn, so every bracket edge prints exactly.
* The staircase has 34 levels, from half an LSB below refn to half an LSB above refp.
let comparators = 31
let grid = 1024
let stairs = 34
let target = grid / 16
let rounds = 6
let limit = 240
let period = 20n
let edge = 1n
let move = 1n
let ramp = 50p
let read = 9n

* every vector is made before the first analysis, so it keeps its value in the constant plot
let lo = vector(comparators) * 0 - 1e9
let hi = vector(comparators) * 0 + 1e9
let levels = vector(limit + 2) * 0
let tested = vector(limit + 2) * 0
let order = vector(rounds * comparators) * 0
let out = vector(comparators) * 0
let supply = 0
let bottom = 0
let top = 0
let lsb = 0
let n = 0
let m = 0
let p = 0
let k = 0
let q = 0
let r = 0
let i = 0
let last = 0
let done = 0
let chosen = 0
let committed = 1
let vnow = 0
let vnext = 0
let tmove = 0
let tramp = 0
let tstop = 0
let overshoot = 0
let tend = edge + (limit + 2) * period

* test order: odd rounds down from 31, even rounds up from 1; at each turn the first two
* comparators swap, so that no comparator is tested in two cycles running
while r lt rounds
  let i = 0
  while i lt comparators
    if r - 2 * floor(r / 2) eq 0
      let order[r * comparators + i] = comparators - i
    else
      let order[r * comparators + i] = i + 1
    end
    let i = i + 1
  end
  if r gt 0
    let k = order[r * comparators]
    let order[r * comparators] = order[r * comparators + 1]
    let order[r * comparators + 1] = k
  end
  let r = r + 1
end

op
let supply = v(vdd)
let bottom = v(refn)
let top = v(refp)
let lsb = (top - bottom) / 32
destroy $curplot

* Cycle n is decided at its edge and read 9 ns later. By then vin already holds the level of
* cycle n + 1, so each stop chooses the level of cycle n + 2. The records go to trip.txt,
* because ngspice writes its stop messages into the middle of lines on the log.
* Each stop takes the first step at or past the read time. A stop at an exact time is
* missed when the step lands a few ULP off it, and the run then goes on to its end, so a
* read far past its time prints no figure.
let levels[0] = -grid / 2
let levels[1] = grid / 2
let vnow = bottom + levels[0] * lsb / grid
let vnext = bottom + levels[1] * lsb / grid
let tmove = edge + move
let tramp = tmove + ramp
alter @vin[pwl] = [ 0 $&vnow $&tmove $&vnow $&tramp $&vnext ]
let tstop = edge + read
stop when time ge $&tstop
echo "trip records: cycle, comparator tested (0 for a stair or a hold), level, d1 to d31" > trip.txt
tran 50p $&tend 0 500p

while done eq 0
  * decisions of cycle n; every comparator narrows its own bracket
  let last = length(time) - 1
  if time[last] gt tstop + period / 2
    echo "trip: the transient ran past the read of cycle $&n, so no figure is printed"
    let overshoot = 1
    break
  end
  let q = levels[n]
  let i = 0
  while i lt comparators
    let k = i + 1
    let out[i] = v(d$&k)[last]
    if out[i] gt supply / 2
      if q lt hi[i]
        let hi[i] = q
      end
    else
      if q gt lo[i]
        let lo[i] = q
      end
    end
    let i = i + 1
  end
  let k = tested[n]
  echo "trip_cycle $&n $&k $&q $&out" >> trip.txt

  if committed eq n
    let done = 1
  else
    * level of cycle m = n + 2: a stair, a hold, a test, or none when the search is over
    let m = n + 2
    let chosen = 0
    if m lt stairs
      let levels[m] = m * grid - grid / 2
      let chosen = 1
    end
    if m ge limit
      let chosen = 2
    end
    if chosen eq 0
      if n lt stairs - 1
        let levels[m] = levels[n + 1]
        let chosen = 1
      end
    end
    while chosen eq 0
      if p ge rounds * comparators
        let chosen = 2
      else
        let k = order[p]
        let i = k - 1
        if lo[i] lt -1e8
          let p = p + 1
        else
          if hi[i] gt 1e8
            let p = p + 1
          else
            if hi[i] - lo[i] le target
              let p = p + 1
            else
              if tested[n + 1] eq k
                * this comparator's last test is still unread: it is held, or passed over
                * when that test leaves the bracket narrow enough
                if hi[i] - lo[i] le 2 * target
                  let p = p + 1
                else
                  let levels[m] = levels[n + 1]
                  let chosen = 1
                end
              else
                let levels[m] = floor((lo[i] + hi[i]) / 2)
                let tested[m] = k
                let p = p + 1
                let chosen = 1
              end
            end
          end
        end
      end
    end

    let vnow = bottom + levels[n + 1] * lsb / grid
    let vnext = vnow
    if chosen eq 1
      let committed = m
      let vnext = bottom + levels[m] * lsb / grid
    end
    let n = n + 1
    let tmove = edge + n * period + move
    let tramp = tmove + ramp
    alter @vin[pwl] = [ 0 $&vnow $&tmove $&vnow $&tramp $&vnext ]
    let tstop = edge + n * period + read
    delete all
    stop when time ge $&tstop
    resume
  end
end

let trip_cycles = n + 1
let trip_grid = grid
let trip_lsb_v = lsb
let trip_refn_v = bottom
let trip_refp_v = top
let trip_supply_v = supply
if overshoot eq 0
  print trip_cycles trip_grid trip_lsb_v trip_refn_v trip_refp_v trip_supply_v
end
.endc
.end
