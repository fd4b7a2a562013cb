#!/bin/sh
# Seconds a 50 MS/s cycle of extracted flash5 netlists at tt, one ngspice thread each, all run side
# by side with KLU: ngspice's own transient analysis time of 2.5 cycles, over 2.5. The start (models,
# netlist and operating point) is printed apart, because parsing the model library varies by seconds.
# Usage: benches/timing/rc_cycle.sh NEW_SCRATCH_FOLDER NAME=NETLIST ...
# The first netlist is the one the others are divided by. This runs outside CI.
set -eu

scratch=$1
shift
test -e "$scratch" && { echo "$scratch exists; give a new folder" >&2; exit 1; }
test $# -ge 1 || { echo "give at least one NAME=NETLIST" >&2; exit 1; }
models=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice
test -f "$models" || { echo "no models at $models" >&2; exit 1; }
mkdir -p "$scratch"
printf 'set num_threads=1\nset ng_nomodcheck\n' > "$scratch/.spiceinit"

deck() {
    # netlist, ports, analysis
    cat <<DECK
* flash5 at tt, vin stepping across the range 1 ns after each rising edge
.lib $models tt
.temp 27
.option klu
.include $1
Xdut $2 flash5
Vdd vdd 0 1.8
Vss vss 0 0
Vrefp refp 0 1.28
Vrefn refn 0 0.80
Ibias vdd ibias 15u
Vclk clk 0 pulse(0 1.8 1n 50p 50p 9.95n 20n)
Vin vin 0 pwl(0 0.81 2n 0.81 2.05n 1.27 22n 1.27 22.05n 0.81 42n 0.81 42.05n 1.27)
.save v(d1) v(d16) v(d31) v(vin)
.control
$3
.endc
.end
DECK
}

names=""
for pair in "$@"; do
    name=${pair%%=*}
    netlist=$(readlink -f "${pair#*=}")
    test -f "$netlist" || { echo "no netlist $netlist" >&2; exit 1; }
    ports=$(awk '/^\.subckt flash5 /{for (i = 3; i <= NF; i++) printf "%s ", $i; exit}' "$netlist")
    test -n "$ports" || { echo "$netlist holds no .subckt flash5" >&2; exit 1; }
    deck "$netlist" "$ports" "tran 50p 50n 0 500p
meas tran d31_high find v(d31) at=39n
meas tran d1_low find v(d1) at=19n
meas tran d16_high find v(d16) at=39n
rusage all" > "$scratch/$name.sp"
    names="$names $name"
done

for name in $names; do
    (cd "$scratch" && ngspice -b "$name.sp" > "$name.log" 2>&1; echo $? > "$name.rc") &
done
wait

echo "load average at the end: $(cut -d' ' -f1-3 /proc/loadavg)"
printf '%-12s %9s %10s %10s %8s   %s\n' netlist start_s cycle_s factor_s ratio decisions
first=""
for name in $names; do
    log=$scratch/$name.log
    [ "$(cat "$scratch/$name.rc")" = 0 ] || { echo "ngspice failed on $scratch/$name.sp" >&2; exit 1; }
    grep -qi "error" "$log" && { echo "ngspice reported an error in $log" >&2; exit 1; }
    total=$(awk -F= '/^Total elapsed time/ {print $2 + 0}' "$log")
    tran=$(awk -F= '/^Transient analysis time/ {print $2 + 0}' "$log")
    factor=$(awk -F= '/^Transient factor time/ {print $2 + 0}' "$log")
    test -n "$tran" && test -n "$total" && test -n "$factor" || { echo "no rusage figures in $log" >&2; exit 1; }
    cycle=$(echo "scale=3; $tran / 2.5" | bc)
    test -n "$first" || first=$cycle
    ratio=$(echo "scale=2; $cycle / $first" | bc)
    decisions=$(grep -E "^(d31_high|d1_low|d16_high) *=" "$log" | awk '{printf "%s=%.2f ", $1, $3}')
    printf '%-12s %9.1f %10.2f %10.2f %8s   %s\n' "$name" "$(echo "$total - $tran" | bc)" "$cycle" "$(echo "scale=3; $factor / 2.5" | bc)" "$ratio" "$decisions"
done
