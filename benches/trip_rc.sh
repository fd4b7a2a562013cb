#!/bin/sh
# Trip bench on the RC-extracted flash5 at one corner, outside CI, optionally with a fault patch.
# Usage: benches/trip_rc.sh CORNER NEW_FOLDER [PATCH]
#   EXTRACTION=own in the environment runs the bench on our own RC extraction (make rc) instead
#   of signoff's RC netlist
#   CORNER      a corner of signoff/flash5_sky130.limits.toml, for example ss_hot_low
#   NEW_FOLDER  scratch folder for the copy of the project; it must not exist yet
#   PATCH       optional file under tests/faults/, applied to the copy only
# The copy is a clone of this project's HEAD, with ../shared beside it for the lock. Its
# configuration lists flash5 alone with parasitics = "rc" and the trip bench with its post
# script, as signoff/flash5_sky130.toml would if the bench were in CI. signoff sim prints the
# figures on one line, kept in NEW_FOLDER/sim.log and repeated here; the records stay under the copy's
# build/signoff/trip_rc.sim.trip/spec/trip/CORNER/. One run takes about two hours on one core
# (see CI time budget, section "The RC netlist with KLU").
set -eu

corner=${1:?corner}
folder=${2:?new folder}
patch=${3:-}
root=$(cd "$(dirname "$0")/.." && pwd)

test -e "$folder" && { echo "$folder exists; give a new folder" >&2; exit 1; }
grep -q "^name = \"$corner\"" "$root/signoff/flash5_sky130.limits.toml" ||
    { echo "no corner $corner in signoff/flash5_sky130.limits.toml" >&2; exit 1; }
if [ -n "$patch" ]; then
    test -f "$root/tests/faults/$patch" || { echo "no patch tests/faults/$patch" >&2; exit 1; }
fi

mkdir -p "$folder"
git clone -q "$root" "$folder/project"
test -d "$root/../shared" && cp -r "$root/../shared" "$folder/shared"
cd "$folder/project"
git rev-parse --short HEAD > ../commit
if [ -n "$patch" ]; then
    patch -p1 < "tests/faults/$patch" > ../patch.log
fi
make build KIT=sky130A EUCREST='python3 -m eucrest.cli' > ../build.log 2>&1
if [ "${EXTRACTION:-rc}" = own ]; then
    make rc-only PYTHON=python3 > ../rc.log 2>&1
    extraction='extracted = "build/sky130A/rc/flash5.spice"'
else
    extraction='parasitics = "rc"'
fi

cat > signoff/trip_rc.toml <<EOF
include = "signoff/flash5_sky130.limits.toml"

[library]
cells = ["flash5"]
layout = "build/sky130A/gds/{cell}.gds"
schematic = "build/sky130A/spice/{cell}.spice"

[[cell]]
name = "flash5"
$extraction

[[bench]]
name = "trip"
deck = "benches/trip.sp"
post = "python3 -m eucrest.benches.trip"
minutes = 600
EOF

date -u +%FT%TZ > ../start
status=0
signoff sim signoff/trip_rc.toml trip --corner "$corner" > ../sim.log 2>&1 || status=$?
date -u +%FT%TZ > ../end
echo "signoff sim exit $status" >> ../sim.log
grep "^trip $corner:" ../sim.log || echo "no figures in $folder/sim.log" >&2
exit "$status"
