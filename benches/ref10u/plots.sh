#!/usr/bin/env bash
# run from the project's root after make schematics
set -euo pipefail
export OMP_NUM_THREADS=1

fail() {
    echo "plots.sh: $1" >&2
    exit 1
}

command -v gnuplot > /dev/null || fail "gnuplot is not installed"
netlist=build/netlist/ref10u.spice
[ -f "$netlist" ] || fail "no $netlist, run make schematics first"
stamp="make plots on commit $(git rev-parse --short HEAD), $(date +%F)"
rm -rf build/plots

maps=() corners=() temperatures=() nodes=() ops=()
for point in "tt 27" "slow -40"; do
    read -r corner temperature <<< "$point"
    folder=build/plots/${corner}_$temperature
    mkdir -p "$folder"

    # header and map
    tclsh benches/ref10u/header.tcl "$corner" "$temperature" "$folder/header.spice"
    tclsh loops/gorgeloops.tcl returnmap "$netlist" --subckt ref10u --header "$folder/header.spice" \
        --hold EN=vdd --hold IOUT=1.0 --design vdd-1.1 --sweep full --dir "$folder" | tee "$folder/returnmap.txt"

    # figures for the plot
    # map.txt holds the swept voltage, Vx and V1 in 1 mV steps, up and back down, only when the loops open at one node, so a second break node stops the plot
    [ "$(grep -c '^break node ' "$folder/returnmap.txt" || true)" -eq 1 ] || fail "$corner at $temperature C needs more than one break node"
    node=$(sed -n 's/^break node \([^:]*\):.*/\1/p' "$folder/returnmap.txt")
    op=$(sed -n 's/^op_v = //p' "$folder/returnmap.txt")
    [ -n "$op" ] || fail "$corner at $temperature C has no stable crossing"
    maps+=("$folder/map.txt") corners+=("$corner") temperatures+=("$temperature") nodes+=("$node") ops+=("$op")

    gnuplot -e "out='build/plots/returnmap_${corner}_$temperature.png'; maps='$folder/map.txt'; corners='$corner'; temperatures='$temperature'; nodes='$node'; ops='$op'; stamp='$stamp'" \
        benches/ref10u/returnmap.gp
done

# both maps in one small picture for the documents
combined=build/plots/returnmap_ref10u.png
gnuplot -e "out='$combined'; maps='${maps[*]}'; corners='${corners[*]}'; temperatures='${temperatures[*]}'; nodes='${nodes[*]}'; ops='${ops[*]}'; stamp='$stamp'; width=640; height=400" \
    benches/ref10u/returnmap.gp
size=$(stat -c %s "$combined")
[ "$size" -le 61440 ] || fail "$combined is $size bytes, more than 60 kB"
echo "$combined, $size bytes"
