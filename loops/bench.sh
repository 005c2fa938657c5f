#!/usr/bin/env bash
# loop tool against networkx on the benchmark netlists; run from the project's root
set -euo pipefail
export LC_ALL=C

folder=build/bench-loops
runs=3
tool=(tclsh loops/gorgeloops.tcl)
reference=(python3 tests/loops_nx.py)

fail() {
    echo "bench.sh: $*" >&2
    exit 1
}

# wall time of one whole process, output kept
timed() {
    local output=$1 start end
    shift
    start=$(date +%s.%N)
    "$@" > "$output" || fail "failed: $*"
    end=$(date +%s.%N)
    echo "$end - $start" | bc
}

median() {
    printf '%s\n' "$@" | sort -g | sed -n "$(( ($# + 1) / 2 ))p"
}

rm -rf "$folder"
mkdir -p "$folder"
tclsh loops/bench_netlists.tcl "$folder"

table=("netlist devices positive_loops tool_s networkx_s tool/networkx")
for name in beta_1k beta_10k chain_1k chain_10k; do
    netlist=$folder/$name.spice
    graph=$folder/$name.graph
    "${tool[@]}" graph "$netlist" > "$graph" || fail "no graph for $netlist"

    tool_times=()
    reference_times=()
    for run in $(seq $runs); do
        tool_times+=("$(timed "$folder/$name.loops" "${tool[@]}" loops "$netlist")")
        reference_times+=("$(timed "$folder/$name.nx" "${reference[@]}" "$graph")")
    done

    grep -E '^(loop [0-9]+ weight|positive_loops =)' "$folder/$name.loops" > "$folder/$name.headers"
    if ! diff "$folder/$name.headers" "$folder/$name.nx" > "$folder/$name.diff"; then
        head -20 "$folder/$name.diff" >&2
        fail "$name: the tool and networkx disagree, see $folder/$name.diff"
    fi

    devices=$(grep -c '^X' "$netlist")
    loops=$(sed -n 's/^positive_loops = //p' "$folder/$name.nx")
    tool_median=$(median "${tool_times[@]}")
    reference_median=$(median "${reference_times[@]}")
    ratio=$(echo "scale=2; $tool_median / $reference_median" | bc)
    table+=("$(printf '%s %s %s %.3f %.3f %.2f' "$name" "$devices" "$loops" \
        "$tool_median" "$reference_median" "$ratio")")
done

printf '%s\n' "${table[@]}" | column -t
