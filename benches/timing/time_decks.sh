#!/bin/sh
# Seconds a 50 MS/s clock cycle of the extracted comparator, alone and as 31 copies.
# Usage: benches/timing/time_decks.sh RUN_FOLDER [NEW_SCRATCH_FOLDER]
# RUN_FOLDER is a signoff sim run folder of a deck that instantiates the comparator
# (its run.sp gives the kit, models, corner, seed and bias diode, its cells.spice the netlist).
set -eu

run=$1
scratch=${2:-$(mktemp -u /tmp/eucrest_timing.XXXXXX)}
cycles_one=20
cycles_block=10
parallel=8

test -f "$run/run.sp" && test -f "$run/cells.spice" || { echo "no run.sp or cells.spice in $run" >&2; exit 1; }
test -e "$scratch" && { echo "$scratch exists; give a new folder" >&2; exit 1; }
mkdir -p "$scratch"
sed -n '1,/^\.include cells.spice/p' "$run/run.sp" > "$scratch/header.sp"
grep -q '^\.include cells.spice' "$scratch/header.sp" || { echo "no cells include in $run/run.sp" >&2; exit 1; }
cp "$run/cells.spice" "$scratch/"

# Take the bias diode and its current from the run's deck, which sizes the diode as the tail.
grep -E '^(\.param ibias=|Ibias |XMbias )' "$run/run.sp" > "$scratch/bias.sp"
[ "$(wc -l < "$scratch/bias.sp")" -eq 3 ] || { echo "no ibias, Ibias and XMbias lines in $run/run.sp" >&2; exit 1; }

# kit from the model paths
if grep -q '/sky130A/' "$scratch/header.sp"; then
    kit=sky130A
    mos=fet_01v8
    resistor=sky130_fd_pr__res_high_po_0p35
    unit='l=1'
    refn=0.80
    lsb=0.015
    overdrive=0.002
    init='set ngbehavior=hsa'
elif grep -q '/ihp-sg13g2/' "$scratch/header.sp"; then
    kit=ihp-sg13g2
    mos=sg13_lv_
    resistor=rppd
    unit='w=0.5u l=1u'
    refn=0.55
    lsb=0.0125
    # The latch held one state at 2 mV on comparator 1 (mismatch seed 1), so we step by 20 mV to make it decide both ways.
    overdrive=0.02
    init=$(for model in psp103 psp103_nqs r3_cmc mosvar; do
        echo "osdi ${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/$model.osdi"; done)
else
    echo "no sky130A or ihp-sg13g2 models in $run/run.sp" >&2; exit 1
fi
printf 'set num_threads=1\nset ng_nomodcheck\n%s\n' "$init" > "$scratch/.spiceinit"

# device counts of the extraction
# A dummy has every terminal on one net (vss on both kits).
awk -v mos="$mos" -v resistor="$resistor" -v kit="$kit" '
     /^\.subckt comparator/ {on = 1}
     on && /^X/ {
        for (model = 2; model <= NF && $model !~ mos && $model != resistor; model++) ;
        dummy = 1
        for (pin = 3; pin < model; pin++) if ($pin != $2) dummy = 0
        if ($model == resistor) { res++; res_dummies += dummy }
        else if ($model ~ mos) { transistors++; mos_dummies += dummy }
        else other++ }
     on && /^\.ends/ {on = 0}
     END {printf "kit %s\ntransistors %d\ntransistor_dummies %d\nresistors %d\nresistor_dummies %d\nother %d\n",
                 kit, transistors, mos_dummies, res, res_dummies, other + 0}' \
    "$scratch/cells.spice" > "$scratch/devices.txt"

# decks
bias="$(cat "$scratch/bias.sp")
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 1n 50p 50p 9.95n 20n)"

deck() {
    # name, copies, ladder strips a segment (0: none), analysis
    name=$1 copies=$2 strips=$3 analysis=$4
    {
        cat "$scratch/header.sp"
        echo "$bias"
        k=1
        while [ "$k" -le "$copies" ]; do
            tap=$(echo "$refn + $lsb * $k" | bc -l)
            swing=$(echo "$overdrive + 0.0002 * $k" | bc -l)
            echo "Vn$k n$k 0 $tap"
            echo "Vp$k p$k 0 pulse($(echo "$tap - $swing" | bc -l) $(echo "$tap + $swing" | bc -l) 2n 50p 50p 19.95n 40n)"
            echo "X$k p$k n$k clk out$k bias vdd 0 comparator"
            k=$((k + 1))
        done
        if [ "$strips" -gt 0 ]; then
            echo "Vrefp refp 0 $(echo "$refn + 32 * $lsb" | bc -l)"
            echo "Vrefn refn 0 $refn"
            segment=0
            while [ "$segment" -lt 32 ]; do
                strip=0
                while [ "$strip" -lt "$strips" ]; do
                    echo "XR${segment}_$strip t$((segment + 1)) t$segment 0 $resistor $unit"
                    strip=$((strip + 1))
                done
                segment=$((segment + 1))
            done
            echo "Rtop t32 refp 1m"
            echo "Rbottom t0 refn 1m"
        fi
        echo ".control"
        echo "$analysis"
        echo ".endc"
        echo ".end"
    } > "$scratch/$name.sp"
}

seconds() {
    # folder, deck: wall seconds of one ngspice run in its own folder
    mkdir -p "$scratch/$1"
    cp "$scratch/.spiceinit" "$scratch/cells.spice" "$scratch/$2.sp" "$scratch/$1/"
    start=$(date +%s.%N)
    (cd "$scratch/$1" && ngspice -b "$2.sp" > run.log 2>&1) || { echo "ngspice failed in $scratch/$1" >&2; exit 1; }
    grep -q -i 'error' "$scratch/$1/run.log" && { echo "ngspice error in $scratch/$1/run.log" >&2; exit 1; }
    echo "$(date +%s.%N) - $start" | bc -l
}

together() {
    # deck: mean wall seconds of $parallel runs started at once
    pids=""
    i=1
    while [ "$i" -le "$parallel" ]; do
        ( seconds "$1_x$i" "$1" > "$scratch/$1_x$i.seconds" ) &
        pids="$pids $!"
        i=$((i + 1))
    done
    for pid in $pids; do wait "$pid"; done
    cat "$scratch/$1"_x*.seconds | awk '{s += $1; n++} END {if (n != '"$parallel"') exit 1; printf "%.3f\n", s / n}'
}

deck models 0 0 "op"
deck one_op 1 0 "op"
deck one_tran 1 0 "tran 50p $((cycles_one * 20))n 0 500p"
deck block_op 31 0 "op"
deck block_tran 31 0 "tran 50p $((cycles_block * 20))n 0 500p"
deck ladder_op 31 12 "op"
deck ladder_tran 31 12 "tran 50p $((cycles_block * 20))n 0 500p"

cp "$scratch/devices.txt" "$scratch/timing.txt"
start=$(seconds models models)
echo "start_models $start" >> "$scratch/timing.txt"
for name in one block ladder; do
    cycles=$cycles_one
    [ "$name" = one ] || cycles=$cycles_block
    op=$(seconds "${name}_op" "${name}_op")
    tran=$(seconds "${name}_tran" "${name}_tran")
    op8=$(together "${name}_op")
    tran8=$(together "${name}_tran")
    {
        echo "${name}_start_op $op"
        printf '%s_cycle_alone %.4f\n' "$name" "$(echo "($tran - $op) / $cycles" | bc -l)"
        printf '%s_cycle_8_at_once %.4f\n' "$name" "$(echo "($tran8 - $op8) / $cycles" | bc -l)"
    } >> "$scratch/timing.txt"
done
cat "$scratch/timing.txt"
