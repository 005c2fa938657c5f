# runs benches/ref10u/fallback.tcl with one strategy only: BENCH STRATEGY HEADER NETLIST DIR
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches ref10u fallback.tcl]
lassign $argv bench strategy header netlist folder
dict set fallback::strategies $bench [list $strategy]
if {[catch {fallback::run $bench [dict create header $header netlist $netlist dir $folder]} message]} {
    puts "Error: $message"
    exit 1
}
