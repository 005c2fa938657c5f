#!/usr/bin/env tclsh
# header.tcl CORNER TEMP OUT ?SEED?: a model header like the sign-off command's, for runs outside it
# The corner mapping is copied from the sign-off runs' headers and does not follow a change there.
# A seed selects the kit's mismatch sections and sets .option seed, as a sign-off sample does.

set corners {
    tt {tt 3.3 typ}
    slow {ss 3.0 wcs}
    fast {ff 3.6 bcs}
}

proc write_header {corner temperature path {seed ""}} {
    global corners
    if {![dict exists $corners $corner] || ![string is double -strict $temperature]} {
        error "no corner $corner at $temperature C"
    }
    if {$seed ne "" && (![string is entier -strict $seed] || $seed < 1)} {
        error "seed must be a positive whole number, not '$seed'"
    }
    lassign [dict get $corners $corner] process vdd passive
    set mismatch [expr {$seed eq "" ? "" : "_mismatch"}]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set handle [open $path w]
    puts $handle "* run at $corner, $vdd V, $temperature C, written by benches/ref10u/header.tcl"
    foreach {file section} [list MOSlv mos_$process$mismatch MOShv mos_$process$mismatch RES res_$passive$mismatch \
        CAP cap_$passive$mismatch HBT hbt_$passive$mismatch DIO dio_$process] {
        puts $handle ".lib $models/corner$file.lib $section"
    }
    if {$seed ne ""} {
        puts $handle ".option seed=$seed"
    }
    puts $handle ".temp $temperature"
    puts $handle ".param vdd=$vdd"
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {3 4} || [catch {write_header {*}$argv} message]} {
        puts stderr "header.tcl: [expr {[info exists message] ? $message : "usage: header.tcl CORNER TEMP OUT ?SEED?"}]"
        exit 1
    }
}
