#!/usr/bin/env tclsh
# fallback.tcl BENCH ?--header FILE? ?--netlist FILE? ?--dir DIR?
# Each strategy is its own ngspice run, so that the errors of one that
# failed stay in its own log and never void the run that served.

namespace eval fallback {
    variable home [file dirname [file normalize [info script]]]

    # strategies of each bench, tried in this order
    variable strategies [dict create \
        dc {written opiter free ramp} \
        line {written opiter free ramp} \
        pd {written opiter ramp} \
        ramp {written uic} \
        enable {written ramp} \
    ]

    # figures that tell the running core from the dead one
    variable running [dict create \
        dc {iout_ua iout_low_ua iout_high_ua} \
        line {iout_2v8_ua iout_3v0_ua iout_3v3_ua iout_3v6_ua} \
    ]
    variable least_running_ua 1.0

    variable described [dict create \
        written "the deck as written" \
        opiter "without noopiter" \
        free "without the nodeset" \
        ramp "from the state at the end of a supply ramp" \
        uic "from the zero state, without an operating point" \
    ]
}

source [file join $fallback::home .. .. loops ngspice.tcl]

# the deck's lines after its title, split at .control
proc fallback::read_deck {path} {
    if {![file exists $path]} {
        error "no bench deck $path"
    }
    set handle [open $path]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    set title [lindex $lines 0]
    set control [lsearch -regexp $lines {^\.control\s*$}]
    if {$control < 0} {
        error "$path has no .control block"
    }
    return [list $title [lrange $lines 1 $control-1] [lrange $lines $control end]]
}

# the circuit of one strategy, started from a state on card where given
proc fallback::circuit_lines {strategy circuit {state {}} {card .nodeset}} {
    set lines {}
    foreach line $circuit {
        if {[regexp -nocase {^\.option\s+noopiter\s*$} $line] && $strategy eq "opiter"} {
            continue
        }
        if {[regexp -nocase {^\.nodeset\M} $line] && $strategy in {free ramp}} {
            continue
        }
        lappend lines $line
    }
    if {[llength $state]} {
        set words {}
        dict for {node value} $state {
            lappend words "v($node)=$value"
        }
        lappend lines "$card [join $words { }]"
    }
    return $lines
}

proc fallback::transient {control} {
    return [expr {[lsearch -regexp $control {^\s*tran\M}] >= 0}]
}

# a transient bench starts its ramp strategy from .ic with uic
proc fallback::control_lines {strategy control} {
    if {$strategy ni {uic ramp} || ![transient $control]} {
        return $control
    }
    return [lmap line $control {
        expr {[regexp {^\s*tran\M} $line] ? "$line uic" : $line}
    }]
}

# the supply, and every source fed from it, ramped from 0 over 1 us while
# each piecewise-linear source keeps its value at time 0; the node voltages
# 20 us later as a dict
proc fallback::ramp_state {folder title header netlist circuit} {
    set lines {}
    foreach line $circuit {
        if {[regexp -nocase {^\.(nodeset|ic)\M} $line] || [regexp -nocase {^\.option\s+noopiter\s*$} $line]} {
            continue
        }
        if {[regexp -nocase {^(v\S*\s+\S+\s+\S+\s+)(dc\s+)?\{vdd\}\s*$} $line -> head]} {
            set line "${head}pwl(0 0 1u {vdd})"
        } elseif {[regexp -nocase {^(v\S*\s+\S+\s+\S+\s+)pwl\(\s*0\s+([^ )]+)} $line -> head start]} {
            set line "${head}$start"
        }
        lappend lines $line
    }
    set deck [file join $folder ramp_state.sp]
    set handle [open $deck w]
    puts $handle "$title, state at the end of a supply ramp"
    puts $handle ".include $header"
    puts $handle ".include $netlist"
    puts $handle [join $lines \n]
    puts $handle ".option method=gear klu"
    puts $handle ".control"
    puts $handle "set wr_vecnames"
    puts $handle "set wr_singlescale"
    puts $handle "tran 5n 20u 0 10n"
    puts $handle "wrdata ramp_state.txt all"
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
    ::gorgeloops::ngspice::run $folder ramp_state.sp
    return [last_row [file join $folder ramp_state.txt]]
}

# the netlist without its capacitors, for the static benches: they carry
# nothing at dc, and the coupling capacitors of an extracted netlist slowed
# the solver a hundredfold
proc fallback::without_capacitors {netlist path} {
    set handle [open $netlist]
    set lines [split [read $handle] \n]
    close $handle
    set kept {}
    set dropped 0
    foreach line $lines {
        set first [string index [string trimleft $line] 0]
        if {$first eq "+"} {
            if {!$dropped} {
                lappend kept $line
            }
            continue
        }
        set dropped [expr {[string tolower $first] eq "c"}]
        if {!$dropped} {
            lappend kept $line
        }
    }
    set handle [open $path w]
    puts $handle [join $kept \n]
    close $handle
    return $path
}

# a finite number as ngspice prints it
proc fallback::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# node voltages of the last row of a wrdata file, nets of the circuit only
proc fallback::last_row {path} {
    if {![file exists $path]} {
        error "no ramp state $path"
    }
    set handle [open $path]
    set rows [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $rows] < 2} {
        error "$path holds no time point"
    }
    set names [lindex $rows 0]
    set values [lindex $rows end]
    if {[llength $names] != [llength $values]} {
        error "$path: [llength $names] names but [llength $values] values in its last row"
    }
    set state [dict create]
    foreach name $names value $values {
        if {![number $value]} {
            error "$path: '$value' under $name is no number"
        }
        if {[regexp -nocase {^v\(([a-z0-9_.]+)\)$} $name -> node] || [regexp -nocase {^([a-z0-9_.]+)$} $name -> node]} {
            if {$node ni {time vdd 0}} {
                dict set state $node $value
            }
        }
    }
    if {![dict size $state]} {
        error "$path holds no node voltage"
    }
    return $state
}

# figures printed as "name = number"
proc fallback::figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$} $line -> name value]} {
            if {![number $value]} {
                error "figure $name is '$value', no number"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

# the first result on the running core, else the first that converged on
# the dead one; each result is {strategy outcome figures-or-message}
proc fallback::choose {bench results} {
    variable running
    variable least_running_ua
    set first_dead ""
    foreach result $results {
        lassign $result strategy outcome detail
        if {$outcome ne "converged"} {
            continue
        }
        set dead 0
        if {[dict exists $running $bench]} {
            foreach name [dict get $running $bench] {
                if {![dict exists $detail $name]} {
                    error "strategy $strategy printed no $name"
                }
                if {[dict get $detail $name] < $least_running_ua} {
                    set dead 1
                }
            }
        }
        if {!$dead} {
            return [list $strategy running $detail]
        }
        if {$first_dead eq ""} {
            set first_dead [list $strategy dead $detail]
        }
    }
    if {$first_dead ne ""} {
        return $first_dead
    }
    error "every strategy failed: [join [lmap result $results {
        lassign $result strategy outcome detail
        string cat $strategy ": " $detail
    }] {; }]"
}

proc fallback::run {bench options} {
    variable home
    variable strategies
    variable described
    variable running
    if {![dict exists $strategies $bench]} {
        error "no bench $bench, only [dict keys $strategies]"
    }
    foreach {key variable} {header SIGNOFF_HEADER netlist SIGNOFF_NETLIST dir SIGNOFF_DIR} {
        if {![dict exists $options $key] && [info exists ::env($variable)]} {
            dict set options $key $::env($variable)
        }
    }
    foreach key {header netlist} {
        if {![dict exists $options $key]} {
            error "fallback.tcl needs --$key"
        }
        if {![file exists [dict get $options $key]]} {
            error "no $key [dict get $options $key]"
        }
    }
    set header [file normalize [dict get $options header]]
    set netlist [file normalize [dict get $options netlist]]
    set folder [file normalize [expr {[dict exists $options dir] ? [dict get $options dir] : "fallback_$bench"}]]
    file mkdir $folder
    lassign [read_deck [file join $home $bench.sp]] title circuit control
    foreach include [glob -nocomplain -directory $home *.inc] {
        file copy -force $include $folder
    }

    # a transient bench sets its starting state with .ic and uic
    set card [expr {[transient $control] ? ".ic" : ".nodeset"}]
    set included $netlist
    if {![transient $control]} {
        set included [without_capacitors $netlist [file join $folder static.spice]]
    }
    set results {}
    foreach strategy [dict get $strategies $bench] {
        set code [catch {
            set start {}
            if {$strategy eq "ramp"} {
                set start [ramp_state $folder $title $header $netlist $circuit]
            }
            set deck $strategy.sp
            set handle [open [file join $folder $deck] w]
            puts $handle $title
            puts $handle ".include $header"
            puts $handle ".include $included"
            puts $handle [join [circuit_lines $strategy $circuit $start $card] \n]
            puts $handle [join [control_lines $strategy $control] \n]
            puts $handle ".end"
            close $handle
            figures [::gorgeloops::ngspice::run $folder $deck]
        } detail]
        lappend results [list $strategy [expr {$code ? "failed" : "converged"}] $detail]
        if {!$code} {
            set chosen [choose $bench $results]
            if {[lindex $chosen 1] eq "running"} {
                break
            }
        }
    }

    lassign [choose $bench $results] strategy core figures
    foreach result $results {
        lassign $result tried outcome detail
        if {$tried ne $strategy} {
            puts "strategy $tried ([dict get $described $tried]) [expr {$outcome eq "failed" ? "failed: $detail" : "found the dead core"}]"
        }
    }
    set line "strategy $strategy ([dict get $described $strategy]) served"
    if {[dict exists $running $bench]} {
        append line ", core $core"
    }
    puts $line
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set bench [lindex $argv 0]
    set options [dict create]
    foreach {flag value} [lrange $argv 1 end] {
        if {$flag ni {--header --netlist --dir} || $value eq ""} {
            puts stderr "fallback.tcl: usage: fallback.tcl BENCH ?--header FILE? ?--netlist FILE? ?--dir DIR?"
            exit 2
        }
        dict set options [string range $flag 2 end] $value
    }
    if {[catch {fallback::run $bench $options} message]} {
        puts "Error: fallback.tcl $bench: $message"
        exit 1
    }
}
