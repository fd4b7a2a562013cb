#!/bin/sh
# Start cost and seconds a 50 MS/s clock cycle of the extracted flash5 block, at tt, one thread.
# Usage: benches/timing/flash5_tran.sh [SIGNOFF_RUN] [NEW_SCRATCH_FOLDER]
# SIGNOFF_RUN is the folder of a signoff run of signoff/flash5_sky130.toml (default
# build/signoff/flash5_sky130): its netlists/flash5.spice is the extracted block and the tt
# run.sp of its preamp bench gives the models. This runs outside CI.
set -eu

run=${1:-build/signoff/flash5_sky130}
scratch=${2:-$(mktemp -u /tmp/eucrest_flash5.XXXXXX)}
cycles=10
netlist=$run/netlists/flash5.spice
models=$run/spec/preamp/tt/run.sp

test -f "$netlist" || { echo "no extracted block at $netlist" >&2; exit 1; }
test -f "$models" || { echo "no tt deck at $models" >&2; exit 1; }
test -e "$scratch" && { echo "$scratch exists; give a new folder" >&2; exit 1; }
mkdir -p "$scratch"
sed -n '1,/^\.include cells.spice/p' "$models" | sed '$d' > "$scratch/header.sp"
grep -q '^\.temp 27' "$scratch/header.sp" || { echo "$models is not a tt deck at 27 C" >&2; exit 1; }
cp "$netlist" "$scratch/flash5.spice"
printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > "$scratch/.spiceinit"

# instances of the extraction
awk '
    /^\.subckt flash5 / {on = 1; next}
    on && /^\.ends/ {on = 0}
    on && /^[Xx]/ {
        if ($0 ~ /res_high_po/) { res++; if ($0 ~ /l=0\.55/) strips++ }
        else if ($0 ~ /[np]fet_01v8/) mos++
        else other++ }
    on && /^[Rr]/ {wires++}
    on && /^[Cc]/ {caps++}
    END {printf "transistors %d\nresistors %d\nladder_strips %d\nother_instances %d\nwire_resistors %d\ncapacitors %d\n",
                mos, res, strips, other + 0, wires, caps}' "$scratch/flash5.spice" > "$scratch/devices.txt"

# vin alternates 1 ns after each rising edge between just under tap 1 and just over tap 31
ports=$(awk '/^\.subckt flash5 /{for (i = 3; i <= NF; i++) printf "%s ", $i; exit}' "$scratch/flash5.spice")
deck() {
    # name, analysis
    {
        cat "$scratch/header.sp"
        echo ".include flash5.spice"
        echo "Xdut $ports flash5"
        echo "Vdd vdd 0 1.8"
        echo "Vss vss 0 0"
        echo "Vrefp refp 0 1.28"
        echo "Vrefn refn 0 0.80"
        echo "Ibias vdd ibias 15u"
        echo "Vclk clk 0 pulse(0 1.8 1n 50p 50p 9.95n 20n)"
        echo "Vin vin 0 pwl(0 0.81$steps)"
        echo ".save v(d1) v(d16) v(d31) v(vin) v(clk)"
        echo ".control"
        echo "$2"
        echo ".endc"
        echo ".end"
    } > "$scratch/$1.sp"
}

previous=0.81
steps=""
k=0
while [ "$k" -lt "$cycles" ]; do
    t=$((k * 20 + 2))
    if [ $((k % 2)) -eq 0 ]; then level=1.27; else level=0.81; fi
    steps="$steps ${t}n $previous ${t}.05n $level"
    previous=$level
    k=$((k + 1))
done

deck start "op"
deck tran "tran 50p $((cycles * 20))n 0 500p
meas tran d31_high find v(d31) at=$(((cycles - 1) * 20 + 19))n
meas tran d1_high find v(d1) at=$(((cycles - 1) * 20 + 19))n
meas tran d16_after_low find v(d16) at=$(((cycles - 2) * 20 + 19))n"

seconds() {
    begin=$(date +%s.%N)
    (cd "$scratch" && ngspice -b "$1.sp" > "$1.log" 2>&1) || { echo "ngspice failed on $1.sp, see $scratch/$1.log" >&2; exit 1; }
    grep -qi 'error' "$scratch/$1.log" && { echo "ngspice reported an error in $scratch/$1.log" >&2; exit 1; }
    end=$(date +%s.%N)
    echo "$end - $begin" | bc -l
}

start=$(seconds start)
tran=$(seconds tran)
cat "$scratch/devices.txt"
grep -E '^(d31_high|d1_high|d16_after_low) ' "$scratch/tran.log" || { echo "no decisions measured in $scratch/tran.log" >&2; exit 1; }
printf 'start_s %.2f\ntran_s %.2f\nseconds_a_cycle %.2f\nscratch %s\n' "$start" "$tran" \
    "$(echo "($tran - $start) / $cycles" | bc -l)" "$scratch"
