#!/usr/bin/env tclsh
# gorgeloops: the positive feedback loops of a SPICE netlist

namespace eval gorgeloops {
    variable home [file dirname [file normalize [info script]]]
}

proc gorgeloops::fail {message} {
    return -code error -errorcode GORGELOOPS $message
}

foreach part {netlist graph cycles feedback ngspice returnmap spans} {
    source [file join $gorgeloops::home $part.tcl]
}
namespace eval gorgeloops {
    namespace path {::gorgeloops::graph ::gorgeloops::feedback}
}

# command line

proc gorgeloops::options {arguments allowed {optional 0}} {
    set options [dict create max-loops $feedback::max_default]
    set files {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {[string match --* $word]} {
            set key [string range $word 2 end]
            if {$key ni $allowed} {
                fail "unknown option $word"
            }
            if {![llength $arguments]} {
                fail "$word needs a value"
            }
            set arguments [lassign $arguments value]
            if {$key eq "hold"} {
                dict lappend options hold $value
            } else {
                dict set options $key $value
            }
        } else {
            lappend files $word
        }
    }
    if {[llength $files] > 1 || (![llength $files] && !$optional)} {
        fail "give exactly one netlist"
    }
    check_limit [dict get $options max-loops]
    if {[llength $files]} {
        dict set options file [lindex $files 0]
    }
    return $options
}

namespace eval gorgeloops {
    variable reading {  --subckt NAME      the subcircuit to read (default: the top level, or the one
                     that no other instantiates)
  --schematic FILE   drain and source of each extracted MOS from this schematic
  --fixed NETS       held nets, joined by commas, merged into ground
                     (default: vdd,vss,en,iout)
  --max-loops N      stop with an error past N loops (default: 100000)}
    variable help [dict create \
        loops "usage: gorgeloops.tcl loops FILE \[options\]
Lists each positive feedback loop of FILE by its nodes and devices.
$reading" \
        graph "usage: gorgeloops.tcl graph FILE \[options\]
Prints the edges of the circuit graph of FILE, one a line.
$reading" \
        returnmap "usage: gorgeloops.tcl returnmap FILE --subckt NAME --header FILE \[options\]
Breaks every positive loop of the subcircuit, sweeps the break in ngspice up
and down, checks every doubtful span and each stable crossing by the closed
loop, and prints crossings, stable_crossings, op_v and gap_mv, a dead span
counting as one stable state.
  --header FILE      .lib lines, .temp and .param vdd of the corner
                     (default: \$SIGNOFF_HEADER)
  --hold NET=VALUE   a port held at VALUE (a number or an expression of vdd),
                     repeated; VDD is held at vdd and VSS at 0
  --dir FOLDER       where the decks and maps are written
                     (default: \$SIGNOFF_DIR, or returnmap_NAME)
  --design EXPR      the designed operating point of the break node, an
                     expression of vdd; op_v is the stable crossing nearest it
  --sweep MODE       refined (default): 20 mV steps, then 1 mV where the map
                     nears the diagonal; full: 1 mV steps everywhere (one break
                     node) or 2 mV by 20 mV (two)
$reading
FILE defaults to \$SIGNOFF_NETLIST." \
        compare "usage: gorgeloops.tcl compare EXPECTED ACTUAL
Compares two loop lists written by the loops command and fails on a new or a
missing loop." \
    ]
}

proc gorgeloops::main {arguments} {
    variable help
    set usage "usage: gorgeloops.tcl loops|graph|returnmap|compare ARGUMENTS, or COMMAND --help"
    set arguments [lassign $arguments command]
    if {[dict exists $help $command] && "--help" in $arguments} {
        puts [dict get $help $command]
        return
    }
    switch -- $command {
        loops {
            set options [options $arguments {subckt schematic fixed max-loops}]
            set edges [circuit [dict get $options file] $options]
            puts [format_loops [positive_loops $edges [dict get $options max-loops]]]
        }
        graph {
            set options [options $arguments {subckt schematic fixed max-loops}]
            set text [format_graph [circuit [dict get $options file] $options]]
            if {$text ne ""} {
                puts $text
            }
        }
        returnmap {
            set options [options $arguments {subckt schematic fixed max-loops header hold dir design sweep} 1]
            returnmap::run $options
        }
        compare {
            if {[llength $arguments] != 2} {
                fail "usage: gorgeloops.tcl compare EXPECTED ACTUAL"
            }
            set lines [compare {*}$arguments]
            if {[llength $lines]} {
                fail [join $lines "\n"]
            }
            puts "[llength [read_list [lindex $arguments 1]]] loops as listed in [lindex $arguments 0]"
        }
        help {
            if {[llength $arguments] != 1 || ![dict exists $help [lindex $arguments 0]]} {
                fail $usage
            }
            puts [dict get $help [lindex $arguments 0]]
        }
        default {
            fail $usage
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {gorgeloops::main $argv} message]} {
        puts stderr "gorgeloops: $message"
        exit 1
    }
}
