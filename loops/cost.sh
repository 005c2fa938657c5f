#!/usr/bin/env bash
# cost of the return map against one ramp transient of ref10u at tt, 27 C,
# outside CI; run from the project's root, on an idle machine
# usage: bash loops/cost.sh [TOOL]   (default loops/gorgeloops.tcl)
set -euo pipefail
export LC_ALL=C OMP_NUM_THREADS=1 PDK=ihp-sg13g2

tool=${1:-loops/gorgeloops.tcl}
folder=build/cost
runs=3
netlist=build/netlist/ref10u.spice

fail() {
    echo "cost.sh: $*" >&2
    exit 1
}

[ -f "$tool" ] || fail "no tool $tool"
[ -f "$netlist" ] || fail "no $netlist; run make schematics"
rm -rf "$folder"
mkdir -p "$folder/ramp"
tclsh benches/ref10u/header.tcl tt 27 "$folder/header.spice"
header=$(pwd)/$folder/header.spice

# the ramp bench with the header and netlist that the sign-off command would give
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/ramp/"
echo "set num_threads=1" >> "$folder/ramp/.spiceinit"
cp benches/ref10u/settle.inc benches/ref10u/vce.inc "$folder/ramp/"
{
    echo "* ramp bench of ref10u at tt, 27 C, written by loops/cost.sh"
    echo ".include $header"
    echo ".include $(pwd)/$netlist"
    tail -n +2 benches/ref10u/ramp.sp
} > "$folder/ramp/run.sp"

seconds() {
    local start end
    start=$(date +%s.%N)
    "$@" > /dev/null 2>&1 || fail "failed: $*"
    end=$(date +%s.%N)
    echo "$end - $start" | bc
}

median() {
    printf '%s\n' "$@" | sort -g | sed -n "$(( ($# + 1) / 2 ))p"
}

measure() {
    local name=$1 times=() run
    shift
    for run in $(seq $runs); do
        times+=("$(seconds "$@")")
    done
    median "${times[@]}"
}

ramp=$(measure ramp bash -c "cd $folder/ramp && ngspice -b run.sp")
one=$(measure one tclsh "$tool" returnmap "$netlist" --subckt ref10u --schematic "$netlist" \
    --hold EN=vdd --hold IOUT=1.0 --design vdd-1.1 --header "$header" --dir "$folder/one")
two=$(measure two tclsh "$tool" returnmap tests/cases/loops_s1_latch.spice --subckt s1_latch \
    --hold IOUT=1.0 --header "$header" --dir "$folder/two")

printf 'ramp transient      %6.2f s\n' "$ramp"
printf 'one break (ref10u)  %6.2f s  %.2f ramps\n' "$one" "$(echo "$one / $ramp" | bc -l)"
printf 'two breaks (s1)     %6.2f s  %.2f ramps\n' "$two" "$(echo "$two / $ramp" | bc -l)"
